Track-and-hold for the diagnostics-monitor ADC
==============================================

A single-ended track-and-hold on SKY130 at 1.8 V that samples laser-bias and photodiode monitor
voltages of 0.5 to 1.3 V at 5 MS/s and drives the ADC's 2 pF sampling capacitor. Bottom-plate
flip-around sampling on a 1 pF MIM capacitor cancels the amplifier's offset in every track
phase. The two-stage amplifier uses separate-stage compensation: Cc sits across a compensation
stage of two copies of the output stage, so vout carries no Miller capacitor, Cc tracks the load
from one MIM unit cell, and a replica sampler gives c the charge steps of vout. The amplifier core
with its compensation stage and Cc is drawn in Magic (37437 um2); the bias mirror, the sampler and
the phase generator are schematics. The IP has no logic: the enables are pins.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - range
     - use
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - one vss for the whole block
   * - vin
     - input
     - 0.5 to 1.3 V
     - monitor voltage, loaded in track by Cs and its replica (2 pF in all)
   * - vref
     - input
     - 0.5 V
     - quiet reference, the track level and the input common mode
   * - iref
     - input
     - 10 uA into the pin
     - reference current
   * - clk
     - input
     - CMOS, 5 MHz, 50% duty
     - high is track, low is hold
   * - en
     - input
     - CMOS
     - low stops every bias current and parks the phases in track
   * - vout
     - output
     - 0.5 to 1.3 V
     - drives the ADC's 2 pF capacitor, valid from the hold started by the second falling clk edge after en rises

The ADC's capacitor may leave vout to convert, but it must rejoin vout in track, precharged to
vref, before clk falls.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - sample rate
     - 5 MS/s, 100 ns of hold
   * - load
     - 2 pF MIM, the ADC's sampling capacitor
   * - source
     - 1 kOhm in every bench
   * - supply power
     - 1.73 mW at tt, 5 MS/s

Results
-------

The figures come from ``signoff run signoff/track_hold.toml`` on this revision, which CI also
runs. amp_core is the extracted layout (capacitance only) and the other blocks are schematics,
except where a row says model. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C) and ff_hot (1.98 V, 85 C). Mismatch is 20 fixed seeds at tt and both slow
corners, the worst seed shown. Noise is an estimate from .noise in hold and in track plus
sampled kT/C at 85 C, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - source
   * - 0.1% settling of the 0.8 V hold step, ns
     - at most 80
     - 43.1
     - 51.8
     - 57.7
     - 34.4
     - extracted core
   * - the same under mismatch, ns
     - at most 80
     - 47.8
     - 56.3
     - 62.2
     - not drawn
     - extracted core
   * - overshoot, %
     - at most 2
     - 0.00002
     - 0.00002
     - 0.00001
     - 0.0048
     - extracted core
   * - hold phase margin, deg
     - at least 70
     - 82.4
     - 83.9
     - 83.8
     - 80.7
     - extracted core
   * - track phase margin, deg
     - at least 60
     - 73.7
     - 74.1
     - 72.7
     - 73.3
     - extracted core
   * - DC gain, dB
     - at least 66
     - 84.5
     - 91.4
     - 80.6
     - 74.7
     - extracted core
   * - ground rejection at 100 kHz, dB
     - at least 35
     - 28.5
     - 25.0
     - 37.9
     - 34.7
     - extracted core, missed
   * - held output noise at 85 C, uV rms
     - at most 200
     - 278.1
     - 264.7
     - 264.7
     - 292.2
     - extracted core, estimate, missed
   * - held error, holds at 1.3, 0.5, 0.9, 1.3 V, mV
     - at most 4
     - 1.94
     - 1.51
     - 1.13
     - 2.55
     - extracted core
   * - held error with the ADC's switch, mV
     - at most 4
     - 1.61
     - 0.98
     - 0.48
     - 2.22
     - extracted core
   * - settling with the ADC's switch, ns
     - at most 80
     - 47.9
     - 50.3
     - 58.4
     - 45.8
     - extracted core
   * - model's settling, ns
     - at most 80
     - 44.2
     - 52.1
     - 60.9
     - 37.6
     - model
   * - model against transistors, %
     - at most 10
     - 2.6
     - 0.6
     - 5.6
     - 9.4
     - model and extracted core
   * - SFDR at 2.490 MHz, 0.8 V peak to peak, dB (stretch)
     - at least 66
     - 83.8
     - 68.7
     - 77.5
     - 91.2
     - model
   * - input-referred offset, sigma of 30 seeds, mV (stretch)
     - at most 2
     - 0.044
     -
     -
     -
     - extracted core

The first-stage gain A1, a row of the design review, is 47.4, 54.3, 43.9 and 37.7 dB against
46 dB. The open rows, ground rejection, noise and A1, are listed with their attempts in the
design failures. doc/model.rst gives the model's equations, its parameters and its long records.

Curves
------

The plots are made by ``make plots`` (tools/plots.tcl) from the same run; each names the run and
the checkout in its title.

.. figure:: plots/step_response.png

   vout after the clk edge that starts hold, at the four corners on the extracted core, with the
   model's step at tt dashed.

.. figure:: plots/hold_loop.png

   Hold-loop gain and phase from the loop bench's double injection at the amplifier input,
   extracted core.

.. figure:: plots/noise_terms.png

   Held output noise terms at tt and 85 C, hold and track, with sampled kT/C and the total,
   extracted core, an estimate from .noise.

.. figure:: plots/model_spectrum.png

   Spectrum of the model's held samples for a 0.4 V sine about 0.9 V at 2.490 MHz (255 cycles in
   512 samples), with the ADC's switch acting, at tt.

.. figure:: amp_core_layout.png

   amp_core as drawn by layout/amp_core.tcl.
