Track-and-hold for the diagnostics-monitor ADC
==============================================

A single-ended track-and-hold on SKY130 at 1.8 V that samples laser-bias and photodiode monitor
voltages of 0.5 to 1.3 V at 5 MS/s and drives the ADC's 2 pF sampling capacitor. Bottom-plate
flip-around sampling on a 1 pF MIM capacitor cancels the amplifier's offset in every track
phase. The two-stage amplifier uses separate-stage compensation: Cc sits across a compensation
stage that is one copy of the output stage, so vout carries no Miller capacitor. Cc (5 pF) is
built from the same MIM unit cell as the load and as Cl, 3 pF from vout to vss inside the core,
so Cc equals the whole 5 pF load and tracks it, and a replica sampler gives c the charge steps of
vout. The amplifier core with its compensation stage, Cc and Cl is drawn in Magic (37597 um2);
the bias mirror, the sampler and the phase generator are schematics. The IP has no logic: the
enables are pins.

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
     - monitor voltage; in track it carries Cs, the replica's 1 pF and the channels of S1 and
       S1r, 3.4 to 6.2 pF over the range and the corners (more toward 1.3 V), and 0.45 to
       0.55 pF in hold
   * - vref
     - input
     - 0.5 V
     - quiet reference, the track level and the input common mode
   * - iref
     - input
     - 10 uA into the pin
     - reference current from a PMOS source on vdd; the pin sits one V_GS above vss, at least
       0.88 V below vdd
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
vref, before clk falls. The figures with the ADC's switch hold for the switch of the step_adc and
sample_adc benches: an lvt transmission gate of NMOS 20/0.15 um and PMOS 40/0.35 um, each gate
driven by a kit inv_2 and inv_8 in series, which leaves vout 1 ns after clk rises and rejoins it
25 ns before clk falls. A weaker switch lengthens the settling. Its resistance in series with the
2 pF moves the load that vout sees away from the one that Cc and Cl track, and the doublet's tail
then sets the settling, so an lvt gate of an eighth of that width (NMOS 2.5/0.15 um, PMOS
5/0.35 um) misses 80 ns at ss_hot in a trial run outside the benches, amp_core extracted, though
plain RC sizing would accept it for an 80 ns window. The benches run only the switch named here.

vin's load comes from the vin_load bench, a 1 MHz AC run at nine levels of vin, run as
``signoff sim signoff/track_hold.toml vin_load`` at the four corners with amp_core extracted. The
bench has no row, so the whole sign-off run does not include it. Input through the source gives
the load against vin and the SFDR against the source resistance.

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
     - 1 kOhm on vin, and iref from a kit PMOS mirror on vdd, in every bench
   * - supply power
     - 1.91 mW at tt, 5 MS/s

Results
-------

The figures come from ``signoff run signoff/track_hold.toml`` on this revision, which CI also
runs. amp_core is the extracted layout (capacitance only) and the other blocks are schematics,
except where a row says model. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 85 C) and ff_hot (1.98 V, 85 C). Mismatch is 20 fixed seeds at tt and both slow
corners, the worst seed shown. Noise is an estimate from .noise in hold and in track at 85 C,
because ngspice has no periodic noise analysis (see Noise below).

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
     - 51.7
     - 40.1
     - 45.0
     - 49.3
     - extracted core
   * - the same under mismatch, ns
     - at most 80
     - 54.5
     - 46.3
     - 59.2
     - not drawn
     - extracted core
   * - overshoot, %
     - at most 2
     - 0.323
     - 0.0171
     - 0.0771
     - 0.308
     - extracted core
   * - hold phase margin, deg
     - at least 70
     - 79.3
     - 81.1
     - 81.3
     - 77.6
     - extracted core
   * - track phase margin, deg
     - at least 60
     - 71.5
     - 71.7
     - 70.9
     - 71.0
     - extracted core
   * - DC gain, vout at 0.9 V, dB
     - at least 66
     - 80.3
     - 89.0
     - 76.5
     - 69.4
     - extracted core
   * - ground rejection at 100 kHz, vdd moving with vss, dB
     - at least 35
     - 27.2
     - 24.9
     - 40.2
     - 41.3
     - extracted core, missed at tt and ss_cold
   * - held output noise at 85 C, uV rms
     - at most 200
     - 193.5
     - 181.8
     - 181.8
     - 204.5
     - extracted core, estimate, missed at ff_hot
   * - held error, holds at 1.3, 0.5, 0.9, 1.3 V, mV
     - at most 4
     - 2.01
     - 1.52
     - 1.09
     - 2.50
     - extracted core
   * - held error from enable, mV
     - at most 4
     - 2.11
     - 1.56
     -
     -
     - extracted core
   * - held error with the ADC's switch (see Pins), mV
     - at most 4
     - 1.94
     - 1.27
     - 0.70
     - 2.45
     - extracted core
   * - settling with the ADC's switch (see Pins), ns
     - at most 80
     - 57.4
     - 56.7
     - 67.1
     - 53.3
     - extracted core
   * - reference pin below vdd, mV
     - at least 350
     - 1108
     - 879
     - 937
     - 1328
     - schematic bias
   * - model's settling, ns
     - at most 80
     - 51.6
     - 36.3
     - 46.0
     - 49.8
     - model
   * - model against transistors, %
     - at most 10
     - 0.25
     - 9.6
     - 2.2
     - 1.1
     - model and extracted core
   * - SFDR at 2.490 MHz, 0.8 V peak to peak, through 1 kOhm, dB (stretch)
     - at least 66
     - 40.5
     - 36.8
     - 41.3
     - 47.7
     - model
   * - SFDR at 2.42 MHz, 0.8 V peak to peak, through 1 kOhm, dB (stretch)
     - at least 66
     - 40.7
     -
     -
     -
     - extracted core
   * - model's SFDR against the transistors', dB
     - at most 3
     - 0.04
     -
     -
     -
     - model and extracted core
   * - input-referred offset, sigma of 30 seeds, mV (stretch)
     - at most 2
     - 0.077
     -
     -
     -
     - extracted core

The ground bench moves vdd's source with vss, so the supply across the IP stays constant and
only its reference to vin, vref and vout moves. With vss alone moving and vdd held, the row also
misses at ss_hot and ff_hot, in trial runs on a copy of the ground bench with vdd held, amp_core
extracted.

Both SFDR rows are stretch rows and gate nothing. Through 1 kOhm the input's own load sets
them (see Input through the source).

The first-stage gain A1, a row of the design review, is 43.6, 52.2, 40.3 and 32.8 dB against
46 dB. The open rows, ground rejection, noise and A1, are listed with their attempts in the
design failures. doc/model.rst gives the model's equations, its parameters and its long records.

Input through the source
------------------------

In track vin carries Cs, the replica's plates and the channels and junctions of S1 and S1r. The
PMOS channels turn off toward 0.5 V, so this load rises with vin, and a source resistance turns
its charge into distortion of vin before the sample is taken. The spur is the second harmonic
at every source and corner below. The figures are from one run of ``make sfdr`` at 082d193
(build/sfdr/results.txt), whose circuit this revision keeps, whole circuit with amp_core extracted: the sine bench, a coherent
2.42 MHz sine of 0.5 to 1.3 V (31 cycles in 64 samples), each held sample read 5 ns before the
end of its hold, and the vin_load bench, a 1 MHz AC run with vin driven stiffly.

SFDR against the source resistance, dB:

.. list-table::
   :header-rows: 1

   * - source
     - tt
     - ss_cold
     - ss_hot
   * - 1 kOhm
     - 40.7
     - 37.0
     - 41.4
   * - 300 Ohm
     - 50.8
     -
     -
   * - 100 Ohm
     - 59.7
     -
     -

vin's load in track against vin, pF:

.. list-table::
   :header-rows: 1

   * - vin, V
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0.5
     - 3.45
     - 3.59
     - 3.93
     - 4.06
   * - 0.6
     - 3.87
     - 3.61
     - 4.41
     - 4.70
   * - 0.7
     - 4.64
     - 3.72
     - 5.10
     - 5.11
   * - 0.8
     - 5.30
     - 4.21
     - 5.64
     - 5.32
   * - 0.9
     - 5.61
     - 5.18
     - 5.94
     - 5.42
   * - 1.0
     - 5.74
     - 5.79
     - 6.07
     - 5.48
   * - 1.1
     - 5.79
     - 5.98
     - 6.14
     - 5.52
   * - 1.2
     - 5.82
     - 6.07
     - 6.19
     - 5.55
   * - 1.3
     - 5.84
     - 6.13
     - 6.23
     - 5.58

In hold vin carries 0.45 to 0.55 pF, the open switches' junctions and overlaps, rising slowly
with vin. At tt the SFDR rises about 19 dB for each decade less of source resistance, and at
100 Ohm it is still 6 dB short of the stretch figure of 66 dB.

The source_delay bench of the whole run prints the change of (R_source + R_on)·C over 0.5 to
1.3 V through 1 kOhm, C being vin's whole track load and R_on·C plate A's through S1: 2410 ps at
tt and 1525 to 2553 ps over the corners. 66 dB at 2.42 MHz allows at most 33 ps whatever the
change's shape. Transmission gates that keep S1's resistance change within 70 Ohm reached about
50 dB through 1 kOhm in trials, and a bootstrapped S1 is the cure (design failures, S1 sized for
the source).

Noise
-----

The held output noise is an estimate, because ngspice has no periodic noise analysis, and its
figures here come from the noise bench of the same whole run as the results above, amp_core
extracted. The noise
bench holds the phases static and runs .noise at 85 C, once in hold and once in track, from
1 MHz to 10 GHz, since the autozero removes what lies below the sample rate. Plate B's own
capacitance C_B sets the feedback factor beta = Cs/(Cs + C_B), which the bench measures in hold
with vref and vin at AC ground (0.891 at tt).

In hold the output carries the noise of the closed hold loop, v_hold, read at vout.

The held value also keeps the noise that is frozen on plate B when p1a falls. At that instant
plate B holds the charge Cs (v_B - v_A) + C_B v_B. In hold plate B is back at the amplifier's
virtual ground and plate A sits on vout, so the same charge is -Cs v_out, and

    v_out = v_A - v_B / beta

for the noise values v_A and v_B at the sampling instant. This is the charge equation of the
flip-around sampler (Razavi, Design of Analog CMOS Integrated Circuits, chapter
Switched-Capacitor Circuits, section Unity-Gain Sampler/Buffer) applied to noise. The bench forms
v(A) - v(B)/beta with two noiseless controlled sources in the testbench and takes its .noise in
the track state. That term holds the sampled kT/C of S1 and S2, the amplifier's noise on plate B
and the correlation between the plates, and the estimate is

    v_out^2 = v_hold^2 + <(v_A - v_B / beta)^2>

The older form adds kT/(beta Cs) to the track noise at vout divided by beta. It counts S2's noise
twice, once in kT/C and once in the noise that plate B carries, so it is printed
(out_noise_added_uv) and not kept. At tt the kept form gives 193.5 uV and the older one
212.6 uV. The 1 kOhm source's noise on plate A is part of the figure (28.6 uV at tt), and so is the
noise of the PMOS reference source (14.1 uV in hold).

At ff_hot, the worst corner, the hold term is 138.3 uV and the sampled term 150.7 uV. The output
and comp stages give about half of the power (100.0 and 94.8 uV), the first stage 73.4 and
68.9 uV, S2 and the other switches 61.6 uV in the sampled term, vbp 36.8 and 44.4 uV, vbpc
30.1 uV and Rd 29.6 uV in hold. The second stages' share goes with gm6 + gm7 over the loop's
unity-gain frequency, so more current settles faster but is noisier. The design failures give
the attempts and the bound of about 208 uV at the settling these sizes keep.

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

   Held output noise terms at tt and 85 C, in hold and sampled on plate B in track, with the total,
   extracted core, an estimate from .noise.

.. figure:: plots/model_spectrum.png

   Spectrum of the model's held samples for a 0.4 V sine about 0.9 V at 2.490 MHz (255 cycles in
   512 samples), through the 1 kOhm source with vin's own load and with the ADC's switch acting,
   at tt (40.5 dB). The second harmonic from vin's load through the source is the spur.

.. figure:: amp_core_layout.png

   amp_core as drawn by layout/amp_core.tcl.
