Design review
=============

The plan was reviewed against the specification by hand calculation before any circuit was drawn. Each fault below came with a failing case, the plan was changed, and the circuit was built to the changed plan. The last column names the bench figure that covers the fault and what the whole run of ``signoff run signoff/track_hold.toml`` on this revision shows, with amp_core extracted and the other blocks from their schematics. The figures span tt, ss_cold, ss_hot and ff_hot unless a corner is named.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and status
   * - R1
     - Hold step to 1.3 V at tt. S3 shares plate A's charge with vout (about 61 mV) but not with c, and the vout to c difference decays with the 55 ns doublet, so 0.1% takes about 100 ns.
     - blocks settling
     - Cc is matched to the 2 pF load plus vout's own parasitics, and a replica sampler on c gives c the same charge steps.
     - step.settle_ns and step.tail_mv: settling 34.4 to 57.7 ns (ss_hot), tail 0.05 to 0.25 mV (ss_hot). Met, with Rd from c to vout (R18).
   * - R2
     - Previous sample 1.3 V, next 0.5 V at tt. S1 puts Cs times the input change onto vout in track and B is still 5.5 to 6 mV off when p1a falls, so the held value depends on the sample before.
     - blocks function
     - The replica sampler (Cs, a copy of plate B's load, S1r to S3r) replaces the switched Cct, since no fixed capacitor can cancel a charge that depends on the input change.
     - Sample bench in the order 1.3, 0.5, 0.9, 1.3 V (1.13 to 2.55 mV, ff_hot the worst); sequence bench alternating the ends (1.98 mV at tt); step bench after a hold at 0.5 V. All met.
   * - R3
     - After a 1.3 V hold at tt the switched Cct returns with the track-phase charge, c drops 0.22 V and about 6.7 mV reaches the next sample. Cct also left plate B's load out of the track load.
     - blocks function
     - Cct is removed (see R2).
     - As R2.
   * - R4
     - k off by 2% at ss_hot leaves a tail of 0.28% of the step with a 55 ns time constant, settling 79 to 88 ns. About 0.2 pF of the load is not MIM and drifts against the capacitor corners.
     - risks settling and overshoot
     - k within 1% at ss_hot with corner drift. Cc, the replica Cs and the bench load come from one MIM unit cell. R2 times C_out at most 30 ns.
     - gain.k_pct (own row doublet_match): 0.03 to 0.14% (ss_cold). R2 times C_out (gain.tau_out_ns) is still 77 to 94 ns, but Rd damps the difference between c and vout, and settling under mismatch is at most 62.2 ns (ss_hot, 20 seeds). Met.
   * - R5
     - 20 seeds at ss_cold, vout 1.3 V. c has no DC feedback and a 2% current-ratio error puts it 0.12 V from vout. M7c leaves saturation in about one seed in four and the overshoot reaches 4.6%. After en, c floats.
     - blocks the mismatch rows
     - Ratio error at most 0.7% sigma by area, with a full-copy comp stage of separate unit instances. R2c at most 14 kOhm, so c stays within 100 mV. vout valid from the second hold after en.
     - gain.c_offset_mv (own row comp_offset, 20 seeds): mean and three sigma within -22.8 and +21.1 mV (ss_cold), with Rd giving c its DC path. Sequence bench from en rising: met.
   * - R6
     - At ss_cold the pfet_01v8 threshold is near 1 V, so vref plus the pair's V_SG plus the tail's saturation voltage exceeds 1.62 V. A tail cascode adds another saturation voltage.
     - blocks the ss_cold rows
     - pfet_01v8_lvt pair in its own well tied to the common source, one tail device, pair at gm/Id of 6.5 or more.
     - switches.headroom_mv (own row headroom): 109.1 mV least margin at ss_cold. switches.m5_switched_headroom_mv, with the pair fully switched at the start of track and vout at 1.3 V: 109.1 mV at ss_cold, 205.4 mV at ss_hot. Met.
   * - R7
     - S3 at 0.9 V at ss_cold. Body-biased NMOS and PMOS are both below threshold, the on-resistance is tens of kOhm, and its pole falls on the hold loop's crossover.
     - blocks function and phase margin
     - nfet_01v8_lvt and pfet_01v8_lvt in S1, S3 and their replicas, on-resistance at most 3 kOhm over 0.5 to 1.3 V.
     - switches.ron_max_kohm (own row switch_resistance): 0.07 to 0.32 kOhm (ss_cold), with S1 and S3 widened for R21. Met.
   * - R8
     - At 85 C the noise budget left out most of the amplifier noise. With gm3 near gm1 the estimate is 177 to 210 uV.
     - risks noise
     - Terms written out, N = 1 (Cc about 2 pF), gm3/gm1 at most 0.7.
     - noise.out_noise_uv with every term at 85 C: 264.7 to 292.2 uV (ff_hot), pending. The second stages dominate (see R14 and R19).
   * - R9
     - On the old pole floors the hold phase margin is 64.6 to 73 degrees once the S3 feedback pole (3 kOhm, 0.165 pF) is included.
     - risks phase margin
     - n1 pole at least 10 times beta fu, mirror pole at least 8 times, S3 pole at least 20 times.
     - loop.pm_hold_deg and loop.pm_track_deg: hold 80.7 (ff_hot) to 83.9 deg, track 72.7 (ss_hot) to 74.1 deg. Met.
   * - R10
     - vout at 1.3 V with a 1.62 V supply at ss_hot. M7's saturation voltage grows to about 0.34 V against 0.32 V left, and the gain drops 10 to 12 dB on that sample.
     - risks function
     - M7 and M7c saturation voltage at most 0.2 V at ss_hot.
     - gain.gain_1v3_db (own row gain_high): 75.4 (ff_hot) to 90.3 dB. Met.
   * - R11
     - A model built from two AC measurements predicts about 32 ns where the transistors give 100 ns, and leaves out S1's input-dependent on-resistance, which alone gives HD3 near -55 dBc at 2.5 MHz.
     - risks model agreement and SFDR
     - The model carries vout and c as states with charge steps at each edge, and S1's on-resistance.
     - model bench: model.settle_error_pct 0.6 (ss_cold) to 9.4% (ff_hot), with the stages as measured large-signal curves; model.sfdr_db 68.7 (ss_cold) to 91.2 dB with S1's resistance curve. Met.
   * - R12
     - The 25 us ground-rejection transient at a clock-edge time step takes about 40 minutes a corner, and a 10 mV tone gives only about 90 uV at the output.
     - risks CI time
     - 20 mV over two periods of one hold, with the time step bounded only at the edges.
     - ground bench: 14.0 s of CPU at tt and 15.9 s at ss_cold, measured on the first circuit by running its deck alone; not measured again.
   * - R13
     - Slew at the old 120 uA tail needed gm/Id of 4.5, which does not fit the headroom.
     - minor
     - 160 uA tail at N = 1 with gm/Id of 6.5 or more.
     - As R6. With N = 0.5 the tail is four master units, 200 uA, and settling at ss_hot is met at 57.7 ns.

Second review
-------------

A second reading of the plan gave four more cases. Each was checked by the shortest run that could show it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and status
   * - R14
     - The noise budget leaves out the output and compensation stages. Cc does not enclose M6 and M7, so only the outer loop suppresses their noise, and M6c and M7c reach vout through n1 as strongly. The estimate adds 150 to 190 uV in hold alone.
     - blocks noise
     - N = 0.5 (R19), and the levers recorded in the design failures under noise at 85 C.
     - noise bench, term by term from per-device totals: the second stages give 143 uV in hold and 149 uV in track at tt, of 278.1 uV. The case holds; noise is pending.
   * - R15
     - The ADC's sampling capacitor must leave vout to convert. If it rejoins vout at the start of a hold with the old sample on it, vout jumps while c does not, and the difference decays with R2 times C_out, leaving 10 to 19 mV after 75 ns.
     - blocks function in the system
     - The port rule in the README: the ADC's capacitor rejoins vout in track, precharged to vref.
     - step_adc and sample_adc, with the ADC's switch on vout: settling 45.8 to 58.4 ns (ss_hot), overshoot at most 0.36% (ff_hot), held error at most 2.22 mV (ff_hot). loop.pm_track_unloaded_deg: at least 85.8 deg (ss_cold). Met.
   * - R16
     - settle_ns had no defined final value. Taking vout at the end of a 100 ns hold hides a slow tail, which can pass the 80 ns row while 0.1% of the true final value is reached only near 101 ns.
     - blocks settling as a measure
     - The step bench keeps clk low for 345 ns after the measured edge and takes the final value as the mean of the last 5 ns. The model bench measures its transistor step and the model's with the same options.
     - step bench: hold from 300 ns, final value at 645 ns. Built this way from the start.
   * - R17
     - The second hold after en can follow a single track phase that includes bias start-up, and whether a short first hold counts was left open.
     - risks function after enable
     - vout is valid from the hold started by the second falling clk edge after en rises. The sequence bench raises en 2 ns before a rising edge and 5 ns before a falling edge.
     - sequence bench: 1.98 mV worst of twenty samples at tt. On the first circuit it was also run once outside CI at ss_hot and ss_cold with ``signoff sim signoff/track_hold.toml sequence --corner ss_hot``, all within 4 mV; that was not repeated on this circuit.

Third review
------------

The plan's section on changes after the first circuit was reviewed once more by hand calculation. Its findings are numbered from R18.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and status
   * - R18
     - tt, M6c at gm/Id 6 and Rd at 2 kOhm. c lags vout by the Miller zero gm6c/Cc, and Rd drives that difference into vout: hold PM falls from 81 to 68 deg, overshoot 3.3%, track PM 58 deg.
     - blocks phase margin and overshoot
     - Rz of about 1/gm6c in series with Cc, two res_high_po_5p73 units in parallel. Rd is one res_high_po_1p41 unit of 3.0 kOhm.
     - loop_ends, on the core's schematic leaves since it alters Rd and Rz by name: rz_gm6c 0.78 (ff_hot) to 1.28, rd_ohm 2621 to 3438 Ohm, hold PM with Rd at 2 and 4 kOhm and Rz at 0.7 and 1.3/gm6c at least 78.1 deg (ff_hot). step: overshoot at most 0.005%. Met.
   * - R19
     - 85 C, tt, N = 1, Rd 3 kOhm: the second stages give 89 uV in hold and 78 uV in track, Rd 48 and 41 uV with no line in the budget, 193 uV in all.
     - risks noise
     - A line for Rd, N = 0.5 with Cc of 4 pF.
     - noise bench at every corner and 85 C, every poly resistor shown noisy: Rd 36.8 uV and Rz 14.8 uV in hold at tt. Built with N = 0.5 (20 Cc units, replica sampler doubled). The second stages are larger than the plan's figure, and the row is pending at 292.2 uV (ff_hot).
   * - R20
     - ff_hot: M6 and M6c are referred to vss while n1 is set against the mirror, so the loop moves n1 at an input error of the ground disturbance over A1. At A1 of 39 dB this path alone gives 37 dB.
     - risks ground rejection
     - A1 of at least 46 dB at every corner by a PMOS cascode on the pair's n1 side.
     - gain.a1_db (own row first_stage_gain): 47.4 dB at tt, 54.3 dB at ss_cold, 43.9 dB at ss_hot, 37.7 dB at ff_hot. ground.rejection_db: 28.5, 25.0, 37.9 and 34.7 dB. Both pending after the attempts recorded in the design failures.
   * - R21
     - ss_cold with S1 widened for a 70 Ohm change: 0.1 to 0.2 pF more on plate A, and S3 at 3 kOhm puts the feedback pole at 150 to 180 MHz, hold PM 68 deg with Rd.
     - risks phase margin and overshoot
     - S3 sized so that R3 (C_A + Cs C_B / (Cs + C_B)) is at most 1/(2 pi 20 beta fu).
     - switches: s1_change_ohm 4.3 to 61.8 Ohm (ss_cold) against 70, s3_tau_ps 26.8 to 118.9 ps (ss_cold) against 265. Met.
   * - R22
     - Rd at 5 kOhm: the first circuit's 17 uA current error gives 70 mV between c and vout, which leaves M7c 0.25 V at vout 1.3 V and 1.62 V.
     - minor
     - Rd at most 4 kOhm at every corner.
     - loop_ends.rd_ohm (own row difference_resistor): 2621 to 3438 Ohm. gain.c_offset_mv under mismatch: within -22.8 and +21.1 mV. Met.
