Real-number model
=================

model/track_hold.sv is a real-number SystemVerilog model of the whole track-and-hold, run under
Verilator on a fixed 2 ps step. It is the model of the specification's rows model_settling and
sfdr, and it carries the records that are too long for the transistors. It holds no figure of its
own: every parameter comes from block simulations of the same corner, made by the model bench in
the same run.

Equations
---------

The model keeps the circuit's nodes as states and integrates them by forward Euler, all but vin.

.. list-table::
   :header-rows: 1

   * - state
     - equation
   * - n1, as the deviation dn1 from rest
     - C1 d(dn1)/dt = -i1 - G1 dn1 - i_cc, where i1 is the first stage's current out of n1
   * - i1
     - tau_first di1/dt = i1(vid) - i1, with i1(vid) the measured curve and vid = vref - plate B
   * - vcc, across Cc
     - Cc d(vcc)/dt = i_cc, with i_cc = (n1 - vcc - c) / Rz through Rz into c
   * - vout
     - C d(vout)/dt = i6(dn1) - G2 (vout - 0.9 V) + (c - vout) / Rd + the S2 and S3 currents
   * - c
     - C_comp dc/dt = i6c(dn1) - G2c (c - 0.9 V - V_COMP) + i_cc + (vout - c) / Rd + the S2r and S3r currents
   * - plates A and B, A' and B'
     - the plate capacitance matrix of each sampler times the plates' rates equals the switch currents
   * - vin
     - C_vin(vin) dvin/dt = (signal - vin) / R_source + (A - vin) / R_S1 + (A' - vin) / R_S1r, the
       switch terms in track only

C on vout is its own capacitance plus the ADC's capacitor while that is joined. G2 varies
linearly between its values at 0.9 V and 1.3 V. V_COMP puts c at the measured offset from vout
with Rd in place.

vin is the node behind the source, 1 kOhm as in the benches unless the bench's +source gives
another. C_vin is a curve against vin, one for track and one for hold. In track it is the
channels and junctions of S1 and S1r, which the model would otherwise miss: the PMOS channels
turn off toward 0.5 V, so C_vin rises with vin, and through the source that charge distorts vin
before it is sampled. Cs and the plates behind S1 and S1r are left out of the track curve, since
the plate equations already carry them. In hold C_vin is the open switches' junctions and
overlaps. The model solves vin by backward Euler, because S1's 12 to 75 Ohm against C_vin, from 0.2 pF,
make time constants of a few picoseconds, too stiff for forward Euler on the 2 ps step.

The curves i1(vid), i6(dn1) and i6c(dn1) are measured with n1, c and vout held, so they carry
the slew limits (the tail into Cc, M7 into the load, M7c into c) and the square-law rise of M6 and
M6c. The model interpolates each curve quadratically through its three nearest points, so that
its slope at rest is the centred difference. S1, S1r, S3 and S3r are curves of resistance
against their level over 0.5 to 1.3 V, which is the track error that sets the SFDR. S2 and S2r
are taken at the track level.

Charge steps are instant charges into the plate capacitance matrices: into plate B (a quadratic
in vin) and plate B' as p1a opens S2 and S2r, and into vout and c as p2 closes S3 and S3r.
The phases follow the bench clock with the delays of phase_gen under its loads. The ADC's
switch leaves vout 1 ns after clk rises, precharges the capacitor to vref, and rejoins vout 25 ns
before clk falls, sharing charge as it does.

Parameters
----------

The model bench writes model_parameters.svh into its run folder, one name a line with the block
simulation it came from. The decks are in benches/model/.

.. list-table::
   :header-rows: 1

   * - deck
     - parameters
     - how
   * - core.sp
     - g1, c1, cc, rz, gm6, gm6c, g2_low, g2_high, g2c, c_out, c_comp, rd, c_offset, tau_first,
       the curves i1, i6, i6c, and the plate capacitances in hold
     - amp_core with its sampler, vout servoed to 0.9 V and 1.3 V, then n1, c and vout tied at
       their rest levels: conductances at 1 kHz, capacitances at 1 MHz, the Cc and Rz branch at
       30 MHz, the first stage's phase lag at 30 MHz, DC sweeps for the curves
   * - sampler.sp
     - cs, csr, c_br, the switch curves, r_s2, r_s2r, c_load
     - DC sweeps of each switch with a 1 uA test current, AC injections into the plates with
       each switch set in turn
   * - charges_b.sp
     - q_b_0 to q_b_2, q_br
     - the whole circuit with S1 held on and S3 held open: the step on plates B and B' when p1a
       opens S2 and S2r, at 0.5, 0.9 and 1.3 V
   * - charges_p2.sp
     - q_out_p2_0 to q_out_p2_2, q_c_p2_0 to q_c_p2_2, the phase delays
     - the whole circuit with vin, vout and c at one level, so no charge is shared: the charge
       drawn from vout and c over 20 ns after p2 rises, and each phase edge after clk
   * - vin.sp
     - the curves c_vin_track and c_vin_hold
     - the sampler and an unbiased amp_core with its replica, the phases held in track and then
       in hold, plate B, vout and c held at the track level: the capacitance at vin at 1 MHz
       over 0.5 to 1.3 V in 33 points, the track curve less Cs, C_A, Cs' and C_A'

The plate capacitances in hold take the closed switch's channel with them: plate A's is vout's
capacitance with S3 closed, less vout's own and less Cs in series with plate B.

Bench
-----

The model bench is the command tools/model_bench.tcl, run by signoff at each corner on the
extracted amp_core and the schematics of the other blocks. After the block simulations it runs
the step bench's own deck (benches/step.sp) on the transistors, runs the model on the same
stimulus, and measures both with tools/settle.tcl and the step bench's options. It then runs the
model on a coherent sine of 0.4 V about 0.9 V at 255 cycles in 512 samples (2.490 MHz) through
1 kOhm with the ADC's switch acting, and measures the held samples with tools/sfdr.tcl.

The bench model_sine is the same command with -record. After the same block simulations it runs
the sine bench's own deck (benches/sine.sp) on the transistors in place of the step, and the
model on the same record: the tone, phase, source resistance and clock come from the deck, and
the read instant (5 ns before track), the warm-up and the count from the sine bench's post, which
also measures both. It runs at tt alone, where its row sine_agreement is judged. It is a bench of
its own so that a circuit which spoils the sine record, as the planted fault tail_ratio does,
still leaves the model bench its settling figures.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - model.transistor_settle_ns
     - 0.1% settling of the transistor step
   * - model.settle_ns
     - 0.1% settling of the model's step; row model_settling_time, at most 80 ns
   * - model.settle_error_pct
     - the two settling times apart, as a share of the transistors'; row model_settling, at most 10%
   * - model.sfdr_db
     - SFDR of the held samples; stretch row sfdr, at least 66 dB
   * - model_sine.transistor_sine_sfdr_db
     - SFDR of the sine bench's record on the transistors
   * - model_sine.sine_sfdr_db
     - SFDR of the model on that record
   * - model_sine.sine_agreement_db
     - the two apart; row sine_agreement, at most 3 dB

Any failed simulation, measure or build makes either bench exit non-zero. The model bench takes
two to three minutes a corner, and model_sine about four.

Results
-------

From the whole run on this revision, the model bench at each corner and model_sine at tt, with
amp_core extracted:

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - transistor step, 0.1% settling, ns
     - at most 80 (settling)
     - 51.7
     - 40.1
     - 45.0
     - 49.3
   * - model step, 0.1% settling, ns
     - at most 80
     - 51.6
     - 36.3
     - 46.0
     - 49.8
   * - model against transistors, %
     - at most 10
     - 0.25
     - 9.6
     - 2.2
     - 1.1
   * - SFDR of the model at 2.490 MHz through 1 kOhm, dB
     - at least 66 (stretch)
     - 40.49
     - 36.82
     - 41.25
     - 47.72
   * - SFDR of the sine bench's record, transistors, dB
     -
     - 40.69
     -
     -
     -
   * - SFDR of the model on that record, dB
     -
     - 40.73
     -
     -
     -
   * - the two apart, dB
     - at most 3 (sine_agreement)
     - 0.04
     -
     -
     -

The model's SFDR through the source is set by vin's load, not by the amplifier: with no load on
vin it gave 84.0, 68.3, 77.3 and 91.9 dB. It prints below the stretch figure and gates nothing.
On the sine bench's record the model's held samples lie within 0.65 mV of the transistors', and
the second harmonic, the spur in both, agrees within 0.01 mV and 0.5 degrees. On the same record
through 300 and 100 Ohm, run with the parameters of that tt run and +source, the model gives
50.95 and 60.13 dB against the transistors' 50.81 and 59.72 dB from ``make sfdr``.

The model settles within 1 ns of the transistors at tt, ss_hot and ff_hot, and 3.9 ns early at
ss_cold, where the transistors' vout first dips as the replica's charge lifts c and n1 at p2 (see
the design failures, model settling at ss_cold with N = 1). The planted fault tail_ratio (the
PMOS master drawn at the tail's full size) moves the model's curves to a fifth of their
currents and is caught by model_settling_time.

Long records
------------

`make model` runs the model bench at the four corners, then tools/model_records.tcl: the SFDR over
input frequency up to 2.490 MHz and over amplitude at 2.490 MHz, and the held error over the
input range in 10 mV steps, each level after the far end of the range so that every sample is a
full step. All runs use 512 samples, the 1 kOhm source and the ADC's switch.

The figures below are from tools/model_records.tcl run on the parameters of the four model bench
runs of the results above, the second half of ``make model``, on this revision. No case failed.

SFDR in dB over input frequency, 0.4 V about 0.9 V:

.. list-table::
   :header-rows: 1

   * - corner
     - 0.049 MHz
     - 0.498 MHz
     - 0.986 MHz
     - 1.475 MHz
     - 1.963 MHz
     - 2.490 MHz
   * - tt
     - 74.58
     - 54.41
     - 48.46
     - 44.97
     - 42.51
     - 40.49
   * - ss_cold
     - 70.96
     - 50.81
     - 44.83
     - 41.31
     - 38.84
     - 36.82
   * - ss_hot
     - 74.83
     - 55.42
     - 49.33
     - 45.71
     - 43.23
     - 41.25
   * - ff_hot
     - 81.76
     - 61.59
     - 55.66
     - 52.19
     - 49.73
     - 47.72

SFDR in dB over amplitude at 2.490 MHz:

.. list-table::
   :header-rows: 1

   * - corner
     - 0.05 V
     - 0.1 V
     - 0.2 V
     - 0.3 V
     - 0.4 V
   * - tt
     - 62.23
     - 55.77
     - 48.33
     - 43.50
     - 40.49
   * - ss_cold
     - 49.77
     - 44.11
     - 39.43
     - 37.65
     - 36.82
   * - ss_hot
     - 62.46
     - 56.10
     - 48.97
     - 44.34
     - 41.25
   * - ff_hot
     - 70.73
     - 64.45
     - 57.40
     - 52.20
     - 47.72

Held error, held value less vin, over the input range:

.. list-table::
   :header-rows: 1

   * - corner
     - largest held error (mV)
     - at vin (V)
   * - tt
     - 1.673
     - 0.500
   * - ss_cold
     - 1.140
     - 0.900
   * - ss_hot
     - 1.210
     - 0.900
   * - ff_hot
     - 2.385
     - 0.500

Through the source the SFDR falls by about 6 dB for each doubling of frequency and by 6 to 8 dB
for each doubling of amplitude, as vin's lag is the source times its nonlinear load times the
slope of vin. ss_cold has the least, where vin's load rises most steeply (3.7 to 5.8 pF between
0.7 and 1.0 V), and ff_hot the most. The held error stays within the function row's 4 mV at
every level, since vin settles through the source long before p1a.

Failures
--------

The first model took the first stage as a tanh through its small-signal transconductance and the
second stages as linear with a limit at the M7 current, and missed model_settling by 24.6% at tt
(53.7 ns against 43.1 ns). Taking the plate capacitances in hold with the closed switches'
channels and adding the first stage's lag brought it to 13.2%. The measured large-signal curves
of the three stages brought it within 10% at every corner. The causes, and two changes that were
not kept, are recorded in the design failures under the real-number model.
