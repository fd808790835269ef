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
     - step.settle_ns and step.tail_mv: settling 40.1 to 51.7 ns (tt), tail 0.031 to 0.161 mV (ff_hot). Met, with Rd from c to vout (R18).
   * - R2
     - Previous sample 1.3 V, next 0.5 V at tt. S1 puts Cs times the input change onto vout in track and B is still 5.5 to 6 mV off when p1a falls, so the held value depends on the sample before.
     - blocks function
     - The replica sampler (Cs, a copy of plate B's load, S1r to S3r) replaces the switched Cct, since no fixed capacitor can cancel a charge that depends on the input change.
     - Sample bench in the order 1.3, 0.5, 0.9, 1.3 V (1.09 to 2.50 mV, ff_hot the worst); sequence bench alternating the ends (2.11 mV at tt, 1.56 mV at ss_cold); step bench after a hold at 0.5 V. All met.
   * - R3
     - After a 1.3 V hold at tt the switched Cct returns with the track-phase charge, c drops 0.22 V and about 6.7 mV reaches the next sample. Cct also left plate B's load out of the track load.
     - blocks function
     - Cct is removed (see R2).
     - As R2.
   * - R4
     - k off by 2% at ss_hot leaves a tail of 0.28% of the step with a 55 ns time constant, settling 79 to 88 ns. About 0.2 pF of the load is not MIM and drifts against the capacitor corners.
     - risks settling and overshoot
     - k within 1% at ss_hot with corner drift. Cc, the replica Cs and the bench load come from one MIM unit cell. R2 times C_out at most 30 ns.
     - gain.k_pct (own row doublet_match): -0.003 to 0.09% (ss_cold). R2 times C_out (gain.tau_out_ns) is 112 to 134 ns with Cl on vout, but Rd damps the difference between c and vout, and settling under mismatch is at most 59.2 ns (ss_hot, 20 seeds). Met.
   * - R5
     - 20 seeds at ss_cold, vout 1.3 V. c has no DC feedback and a 2% current-ratio error puts it 0.12 V from vout. M7c leaves saturation in about one seed in four and the overshoot reaches 4.6%. After en, c floats.
     - blocks the mismatch rows
     - Ratio error at most 0.7% sigma by area, with a full-copy comp stage of separate unit instances. R2c at most 14 kOhm, so c stays within 100 mV. vout valid from the second hold after en.
     - gain.c_offset_mv (own row comp_offset, 20 seeds): mean and three sigma within -23.9 and +25.6 mV (both at ss_cold), with Rd giving c its DC path. Sequence bench from en rising at tt and ss_cold: met.
   * - R6
     - At ss_cold the pfet_01v8 threshold is near 1 V, so vref plus the pair's V_SG plus the tail's saturation voltage exceeds 1.62 V. A tail cascode adds another saturation voltage.
     - blocks the ss_cold rows
     - pfet_01v8_lvt pair in its own well tied to the common source, one tail device, pair at gm/Id of 6.5 or more.
     - switches.headroom_mv (own row headroom, now over every device meant to saturate, R24): at least 17.6 mV (M1c at ff_hot). switches.m5_switched_headroom_mv, with the pair fully switched at the start of track and vout at 1.3 V: 85.8 mV at ss_cold, 176.9 mV at ss_hot. Met.
   * - R7
     - S3 at 0.9 V at ss_cold. Body-biased NMOS and PMOS are both below threshold, the on-resistance is tens of kOhm, and its pole falls on the hold loop's crossover.
     - blocks function and phase margin
     - nfet_01v8_lvt and pfet_01v8_lvt in S1, S3 and their replicas, on-resistance at most 3 kOhm over 0.5 to 1.3 V.
     - switches.ron_max_kohm (own row switch_resistance): 0.07 to 0.32 kOhm (ss_cold), with S1 and S3 widened for R21. Met.
   * - R8
     - At 85 C the noise budget left out most of the amplifier noise. With gm3 near gm1 the estimate is 177 to 210 uV.
     - risks noise
     - Terms written out, N = 1 (Cc about 2 pF), gm3/gm1 at most 0.7.
     - noise.out_noise_uv with every term at 85 C: 181.8 to 204.5 uV (ff_hot), pending. The second stages dominate (see R14, R19 and R26).
   * - R9
     - On the old pole floors the hold phase margin is 64.6 to 73 degrees once the S3 feedback pole (3 kOhm, 0.165 pF) is included.
     - risks phase margin
     - n1 pole at least 10 times beta fu, mirror pole at least 8 times, S3 pole at least 20 times.
     - loop.pm_hold_deg and loop.pm_track_deg: hold 77.6 (ff_hot) to 81.3 deg, track 70.9 (ss_hot) to 71.7 deg. Met.
   * - R10
     - vout at 1.3 V with a 1.62 V supply at ss_hot. M7's saturation voltage grows to about 0.34 V against 0.32 V left, and the gain drops 10 to 12 dB on that sample.
     - risks function
     - M7 and M7c saturation voltage at most 0.2 V at ss_hot.
     - gain.gain_1v3_db (own row gain_high): 70.3 (ff_hot) to 87.8 dB. Met.
   * - R11
     - A model built from two AC measurements predicts about 32 ns where the transistors give 100 ns, and leaves out S1's input-dependent on-resistance, which alone gives HD3 near -55 dBc at 2.5 MHz.
     - risks model agreement and SFDR
     - The model carries vout and c as states with charge steps at each edge, and S1's on-resistance.
     - model bench: model.settle_error_pct 0.25 (tt) to 9.6% (ss_cold), with the stages as measured large-signal curves; model.sfdr_db 68.3 (ss_cold) to 91.9 dB with S1's resistance curve. Met.
   * - R12
     - The 25 us ground-rejection transient at a clock-edge time step takes about 40 minutes a corner, and a 10 mV tone gives only about 90 uV at the output.
     - risks CI time
     - 20 mV over two periods of one hold, with the time step bounded only at the edges.
     - ground bench: 14.0 s of CPU at tt and 15.9 s at ss_cold, measured on the first circuit by running its deck alone; not measured again.
   * - R13
     - Slew at the old 120 uA tail needed gm/Id of 4.5, which does not fit the headroom.
     - minor
     - 160 uA tail at N = 1 with gm/Id of 6.5 or more.
     - As R6. With N = 1 the tail is four units of 50/1 at 5/4 of the master's current, 250 uA, and settling at ss_hot is met at 45.0 ns.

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
     - noise bench, term by term from per-device totals: the second stages give 95.6 uV in hold and 88.2 uV in the sampled term at tt, of 193.5 uV, and 100.0 and 94.8 uV at ff_hot, of 204.5 uV. The case holds; noise is pending at ff_hot.
   * - R15
     - The ADC's sampling capacitor must leave vout to convert. If it rejoins vout at the start of a hold with the old sample on it, vout jumps while c does not, and the difference decays with R2 times C_out, leaving 10 to 19 mV after 75 ns.
     - blocks function in the system
     - The port rule in the README: the ADC's capacitor rejoins vout in track, precharged to vref.
     - step_adc and sample_adc, with the ADC's switch on vout: settling 53.3 to 67.1 ns (ss_hot), overshoot at most 0.63% (tt), held error at most 2.45 mV (ff_hot). loop.pm_track_unloaded_deg: at least 73.7 deg (ss_cold). Met.
   * - R16
     - settle_ns had no defined final value. Taking vout at the end of a 100 ns hold hides a slow tail, which can pass the 80 ns row while 0.1% of the true final value is reached only near 101 ns.
     - blocks settling as a measure
     - The step bench keeps clk low for 345 ns after the measured edge and takes the final value as the mean of the last 5 ns. The model bench measures its transistor step and the model's with the same options.
     - step bench: hold from 300 ns, final value at 645 ns. Built this way from the start.
   * - R17
     - The second hold after en can follow a single track phase that includes bias start-up, and whether a short first hold counts was left open.
     - risks function after enable
     - vout is valid from the hold started by the second falling clk edge after en rises. The sequence bench raises en 2 ns before a rising edge and 5 ns before a falling edge.
     - sequence bench: 2.11 mV worst of twenty samples at tt, and 1.56 mV at ss_cold as the own row function_from_enable_cold (R32). Met.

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
     - Rz of about 1/gm6c in series with Cc, two res_high_po_5p73 units in parallel. Rd is one res_high_po_1p41 unit of 2.4 kOhm at tt.
     - loop_ends, on the core's schematic leaves since it alters Rd and Rz by name, with gm6c from one unit's gm/Id and the comp stage's measured current, so that it needs no unit count: rz_gm6c 0.74 (ff_hot) to 1.24, rd_ohm 2067 to 2708 Ohm, hold PM with Rd at 2 and 4 kOhm and Rz at 0.7 and 1.3/gm6c at least 76.5 deg (ff_hot). step: overshoot at most 0.32%. Met.
   * - R19
     - 85 C, tt, N = 1, Rd 3 kOhm: the second stages give 89 uV in hold and 78 uV in track, Rd 48 and 41 uV with no line in the budget, 193 uV in all.
     - risks noise
     - A line for Rd, N = 0.5 with Cc of 4 pF.
     - noise bench at every corner and 85 C, every poly resistor shown noisy: Rd 26.6 uV and Rz 11.3 uV in hold at tt. First built with N = 0.5 (292.2 uV at ff_hot), now with N = 1, Cc of 25 units and Cl of 15 units on vout (R26): 204.5 uV at ff_hot, pending.
   * - R20
     - ff_hot: M6 and M6c are referred to vss while n1 is set against the mirror, so the loop moves n1 at an input error of the ground disturbance over A1. At A1 of 39 dB this path alone gives 37 dB.
     - risks ground rejection
     - A1 of at least 46 dB at every corner by a PMOS cascode on the pair's n1 side.
     - gain.a1_db (own row first_stage_gain): 43.6 dB at tt, 52.2 dB at ss_cold, 40.3 dB at ss_hot, 32.8 dB at ff_hot, about 4 dB less than before the second noise attempt lifted n1 and d2. ground.rejection_db: 27.2, 24.9, 40.2 and 41.3 dB. Both pending after the attempts recorded in the design failures.
   * - R21
     - ss_cold with S1 widened for a 70 Ohm change: 0.1 to 0.2 pF more on plate A, and S3 at 3 kOhm puts the feedback pole at 150 to 180 MHz, hold PM 68 deg with Rd.
     - risks phase margin and overshoot
     - S3 sized so that R3 (C_A + Cs C_B / (Cs + C_B)) is at most 1/(2 pi 20 beta fu).
     - switches: s1_change_ohm 4.3 to 61.8 Ohm (ss_cold) against 70, s3_tau_ps 27.3 to 120.8 ps (ss_cold) against 265. Met.
   * - R22
     - Rd at 5 kOhm: the first circuit's 17 uA current error gives 70 mV between c and vout, which leaves M7c 0.25 V at vout 1.3 V and 1.62 V.
     - minor
     - Rd at most 4 kOhm at every corner.
     - loop_ends.rd_ohm (own row difference_resistor): 2067 to 2708 Ohm. gain.c_offset_mv under mismatch: within -23.9 and +25.6 mV. Met.

Fourth review
-------------

The landed IP, with amp_core drawn, the model and the datasheet in place, was read again through its benches, netlists and run folders, with short operating-point runs and feasibility trials on copies of the schematics. Its findings are numbered from R23.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and status
   * - R23
     - ss_cold, 10 uA from the benches' ideal source: the iref pin sat at 1.80 V on a 1.62 V supply, because MI2's diode was stacked on MI1's. Fed from a kit PMOS mirror on vdd, the step ended at 1.161 V after 205 ns.
     - blocks every row with a real reference
     - One diode at the pin, MI1's gate on the pin with its cascode MI2 under it, the cascode gate vcn from a low branch of its own driven forward from the pin. Every bench feeds iref from a kit PMOS mirror on vdd.
     - reference.reference_margin_mv (own row reference_margin): 879 mV (ss_cold) to 1328 mV, and at least 968 mV at the seven crossings of ``make crossings``. Met.
   * - R24
     - Every corner: MO2, the input mirror's cascode, had 20 to 158 mV across it, so it did not cascode and MPM carried 52 uA for 50.
     - risks bias accuracy and noise
     - vcn from its own bias, MO2 short and wide (40/0.5) and MO1 at W/L of 4 (40/2), so both saturate in the 0.33 V that vbp leaves at ss_cold. Every device meant to saturate is checked.
     - switches.headroom_mv (own row headroom) over the bias devices and the core's M1 to M7c: at least 17.6 mV (M1c at ff_hot), MO2 at least 58 mV (ss_cold), the master at 49.9 to 50.1 uA (reference.master_ua). Met at the four corners. At the crossings fs and sf M1 and MNS leave saturation (-32.9 and -1.2 mV), listed as crossing_headroom.
   * - R25
     - tt, a 2.34 MHz sine through the 1 kOhm source: 38.2 dB SFDR on the transistors against 83.8 dB on the model, which puts no capacitance on vin. vin carries Cs, the replica and the channels of S1 and S1r, not the 2 pF of the port table.
     - misleads the datasheet, risks the SFDR row
     - vin's load stated over its range. The model's vin node carries vin's load in track and in hold from a block simulation, and the bench model_sine runs the sine bench's record on the transistors at tt beside the model (own row sine_agreement). S1 and S1r sized for the source were tried and not kept (see the design failures, S1 sized for the source); a bootstrapped S1 is the cure named there.
     - vin_load bench (printed, no row, run as ``signoff sim signoff/track_hold.toml vin_load`` at the four corners, amp_core extracted): 3.4 to 6.2 pF in track and 0.45 to 0.55 pF in hold. model_sine.sine_agreement_db 0.04 dB at tt, met. sine.sfdr_db 40.69 dB at tt through 1 kOhm against the 66 dB of the stretch row sine_sfdr, both from the whole run on this revision, and SFDR against the source resistance in the datasheet (``make sfdr``). Open for the input switch, listed in signoff/pending.
   * - R26
     - tt, 85 C: the only trial under 200 uV needed Rd at about 0.25 kOhm, which makes the amplifier the Miller amplifier with a nulling resistor that the specification rejects.
     - blocks noise with the technique kept
     - Rd stays 2 to 4 kOhm. N = 1 with Cc of 5 pF equal to the whole load (Cl of 3 pF on vout), both stages at 312 uA, M3 and M4 at L = 2, the bias input devices at eight times the area, the replica sampler halved.
     - noise.out_noise_uv: 193.5 uV at tt, 181.8 uV at both ss corners, 204.5 uV at ff_hot, pending with the bound in the design failures (noise, second attempt). loop_ends.rd_ohm 2067 to 2708 Ohm. Met for Rd, open for noise.
   * - R27
     - ff_hot, hold, 20 mV at 100 kHz on vss: the pair's output conductance and the body effect of the well on vdd give terms of opposite sign that spread over the corners, and plate B's coupling sets a floor.
     - blocks ground rejection
     - The bounded attempt was built as the fourth ground attempt: the pair in a well of its own, DC from vdd through a PMOS chain on vbp, divided at 100 kHz between vdd and the quiet inp, and the shield under plate B tied to inp. It reached 28.3 dB at worst and was not kept, since it took most of the settling tail's margin at ss_hot. A cascode gate on M1c that follows the tail made the row worse without M2c, which has no room (R29). Plate B's coupling to nets that move with vss stayed at 1.1% of Cs, and removing it in copies of the deck left the worst corner at 28.5 dB.
     - ground bench at the four corners, on the schematic and extracted, and the split of its terms on copies of the extracted deck, in the design failures (ground rejection, fourth attempt); tools/coupling.tcl prints plate B's extracted coupling. ground.rejection_db of the whole run on this revision: 27.2, 24.9, 40.2 and 41.3 dB (tt, ss_cold, ss_hot, ff_hot). Pending after four attempts.
   * - R28
     - The estimate added kT/(beta Cs) to the track noise at vout, which already holds S2's noise and the amplifier's on plate B, so the figure could be pessimistic or optimistic.
     - risks the noise figure either way
     - The track term from .noise of v(A) - v(B)/beta with the track phases, carried to vout by the hold's charge equation, beside the old form. The derivation is in the datasheet's noise section.
     - noise bench and tools/noise_sum.tcl with known-answer tests in tests/noise_sum.test: at tt the charge form gives 193.5 uV and the old form 212.6 uV. The old form counts S2 twice, so the charge form is kept. The source's noise stays in the figure (28.6 uV at tt). Met as a measurement.

Fifth review
------------

The plan's section on changes after the drawn core was read once more for faults at limits, mode changes and budgets, with single-device operating points of the kit's models. Its findings are numbered from R29.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by, and status
   * - R29
     - ff_hot: a well tied to the tail drops the tail by 0.18 V, and M3 and M4 at L = 2 raise d2, so M1 and a new M2c triode and the DC gain nears 62 dB.
     - blocks dc_gain at ff_hot and the ground attempt
     - The well's DC stays on vdd, following the tail only through a capacitor, and M2c only if an ff_hot operating point shows the room. The fourth ground attempt kept the well within 0.41 mV of vdd in hold with its corner at 3.8 to 8.4 kHz, and was not kept for its settling tail (R27). M2c was left out, because the room for it is short at ss_hot and ff_hot.
     - gain.gain_db with M3 and M4 at L = 2: 69.4 dB at ff_hot (70.2 dB for amp_core alone, extracted), met; 65.0 dB at the crossing ff_hot_low, listed as crossing_dc_gain. The switches bench prints the room for a cascode on each pair drain beyond both saturation voltages and 0.1 V, cascode_room_n1_mv and cascode_room_d2_mv: 120.3 and 63.4 mV at tt, 286.1 and 255.9 mV at ss_cold, 52.5 and -10.3 mV at ss_hot, -35.6 and -113.1 mV at ff_hot, from the whole run on this revision. Met for dc_gain.
   * - R30
     - Hold edge: vbpc is kicked by about 45 mV, and a filter slow enough to cut noise in the loop's band brings the settling tail back; 3 pF more on vout deepens plate A's drop.
     - blocks settling_tail, risks settling
     - No filter on vbpc, its term stays in the noise bound.
     - step.tail_mv 0.031 to 0.161 mV (ff_hot), settling under mismatch at most 59.2 ns. Met. At the crossings fs and ff_hot_low the tail is 0.42 and 0.32 mV, listed as crossing_fs_tail.
   * - R31
     - ss_hot: the noise trial settled in 74.2 ns without mismatch, and the landed mismatch penalty of 4.5 ns left nothing.
     - risks settling_mismatch at ss_hot
     - Sizes frozen on 20 seeds at ss_hot with the core extracted and the reference from the PMOS mirror, aiming at 70 ns without mismatch.
     - step.settle_ns at ss_hot: 45.0 ns without mismatch and at most 59.2 ns over 20 seeds, amp_core extracted. Met.
   * - R32
     - en rising: a filter's capacitor left on the reference node and charged by iref alone adds about 81 ns, and the sequence row ran at tt only.
     - risks the enable promise
     - No filter on the reference; the pin carries the gates of MI1, MO1, MNS and MB1. The sequence bench also runs at ss_cold with en rising before a rising and before a falling clk edge, as an own row.
     - sequence.held_error_mv: 2.11 mV at tt (function_typical) and 1.56 mV at ss_cold (function_from_enable_cold). The bench prints each bias current at the first valid hold against a settled cycle, within 0.1% at ss_cold. Met.
   * - R33
     - Replacing the met row s1_change by a row on (R_source + R_on) C would let S1 shrink fourfold, and a model that sees vin's load cannot keep model.sfdr_db at 84 dB.
     - would ease a gate
     - s1_change stays gated beside any new row; the model's SFDR through the source may print below the stretch figure.
     - switches.s1_change_ohm 4.3 to 61.8 Ohm, still gated, beside the stretch row source_delay_change, source_delay.source_delay_change_ps at 1525 to 2553 ps against 33 ps. With the model's vin node, model.sfdr_db through 1 kOhm prints 40.5, 36.8, 41.3 and 47.7 dB (tt, ss_cold, ss_hot, ff_hot), a stretch row that gates nothing. All from the whole run on this revision.
