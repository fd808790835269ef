Design review
=============

The plan was reviewed against the specification by hand calculation before any circuit was drawn. Each fault below came with a failing case, the plan was changed, and the circuit was built to the changed plan. The last column names the bench figure that covers the fault and what the whole run of ``signoff run signoff/track_hold.toml`` on this revision shows, from the schematic.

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
     - step.settle_ns and step.tail_mv at four corners. Settling is met (38.96 ns at tt, 74.97 ns at ss_hot); the tail is 0.20 mV at tt and 0.70 mV at ss_hot, where the row settling_tail is pending.
   * - R2
     - Previous sample 1.3 V, next 0.5 V at tt. S1 puts Cs times the input change onto vout in track and B is still 5.5 to 6 mV off when p1a falls, so the held value depends on the sample before.
     - blocks function
     - The replica sampler (Cs, a copy of plate B's load, S1r to S3r) replaces the switched Cct, since no fixed capacitor can cancel a charge that depends on the input change.
     - Sample bench in the order 1.3, 0.5, 0.9, 1.3 V (1.47, 1.86, 1.77, 1.81 mV at tt); sequence bench alternating the ends (1.91 mV worst at tt); step bench after a hold at 0.5 V. All met.
   * - R3
     - After a 1.3 V hold at tt the switched Cct returns with the track-phase charge, c drops 0.22 V and about 6.7 mV reaches the next sample. Cct also left plate B's load out of the track load.
     - blocks function
     - Cct is removed (see R2).
     - As R2.
   * - R4
     - k off by 2% at ss_hot leaves a tail of 0.28% of the step with a 55 ns time constant, settling 79 to 88 ns. About 0.2 pF of the load is not MIM and drifts against the capacitor corners.
     - risks settling and overshoot
     - k within 1% at ss_hot with corner drift. Cc, the replica Cs and the bench load come from one MIM unit cell. R2 times C_out at most 30 ns.
     - gain.k_pct (own row doublet_match) is met at every corner (0.00% at tt, -0.92% at ss_cold). The mismatch rows of the step bench fail, and R2 times C_out is 50 to 61 ns, so the fault stands open under settling_mismatch and settling_tail.
   * - R5
     - 20 seeds at ss_cold, vout 1.3 V. c has no DC feedback and a 2% current-ratio error puts it 0.12 V from vout. M7c leaves saturation in about one seed in four and the overshoot reaches 4.6%. After en, c floats.
     - blocks the mismatch rows
     - Ratio error at most 0.7% sigma by area, with a full-copy comp stage of separate unit instances. R2c at most 14 kOhm, so c stays within 100 mV. vout valid from the second hold after en.
     - gain.c_offset_mv (own row comp_offset, 20 seeds): mean and three sigma span -373 to +314 mV at tt, so the row is pending. Sequence bench from en rising: met.
   * - R6
     - At ss_cold the pfet_01v8 threshold is near 1 V, so vref plus the pair's V_SG plus the tail's saturation voltage exceeds 1.62 V. A tail cascode adds another saturation voltage.
     - blocks the ss_cold rows
     - pfet_01v8_lvt pair in its own well tied to the common source, one tail device, pair at gm/Id of 6.5 or more.
     - switches.headroom_mv (own row headroom): 83.6 mV least margin at ss_cold, on M5. Met. The margin while the pair is fully switched at the start of track is not measured yet.
   * - R7
     - S3 at 0.9 V at ss_cold. Body-biased NMOS and PMOS are both below threshold, the on-resistance is tens of kOhm, and its pole falls on the hold loop's crossover.
     - blocks function and phase margin
     - nfet_01v8_lvt and pfet_01v8_lvt in S1, S3 and their replicas, on-resistance at most 3 kOhm over 0.5 to 1.3 V.
     - switches.ron_max_kohm (own row switch_resistance): 2.13 kOhm at ss_cold, 0.67 kOhm at tt. Met.
   * - R8
     - At 85 C the noise budget left out most of the amplifier noise. With gm3 near gm1 the estimate is 177 to 210 uV.
     - risks noise
     - Terms written out, N = 1 (Cc about 2 pF), gm3/gm1 at most 0.7.
     - noise.out_noise_uv with its hold, track and kT/C terms at four corners: 440 uV at tt, pending. The lvt mirror puts gm3/gm1 near 1.2, and the output and comp stages dominate (see R14).
   * - R9
     - On the old pole floors the hold phase margin is 64.6 to 73 degrees once the S3 feedback pole (3 kOhm, 0.165 pF) is included.
     - risks phase margin
     - n1 pole at least 10 times beta fu, mirror pole at least 8 times, S3 pole at least 20 times.
     - loop.pm_hold_deg and loop.pm_track_deg at four corners: hold 80.8 deg and track 70.2 deg at tt, 69.2 deg track at ss_hot. Met.
   * - R10
     - vout at 1.3 V with a 1.62 V supply at ss_hot. M7's saturation voltage grows to about 0.34 V against 0.32 V left, and the gain drops 10 to 12 dB on that sample.
     - risks function
     - M7 and M7c saturation voltage at most 0.2 V at ss_hot.
     - gain.gain_1v3_db (own row gain_high): 70.0 dB at ss_hot, 68.4 dB at ff_hot. Met.
   * - R11
     - A model built from two AC measurements predicts about 32 ns where the transistors give 100 ns, and leaves out S1's input-dependent on-resistance, which alone gives HD3 near -55 dBc at 2.5 MHz.
     - risks model agreement and SFDR
     - The model carries vout and c as states with charge steps at each edge, and S1's on-resistance.
     - model.settle_error_pct at four corners. The model is not built yet, so the row is pending.
   * - R12
     - The 25 us ground-rejection transient at a clock-edge time step takes about 40 minutes a corner, and a 10 mV tone gives only about 90 uV at the output.
     - risks CI time
     - 20 mV over two periods of one hold, with the time step bounded only at the edges.
     - ground bench: 14.0 s of CPU at tt and 15.9 s at ss_cold, measured by running its deck alone.
   * - R13
     - Slew at the old 120 uA tail needed gm/Id of 4.5, which does not fit the headroom.
     - minor
     - 160 uA tail at N = 1 with gm/Id of 6.5 or more.
     - As R6. The tail is built as three master units, 150 uA, with the pair at gm/Id 7.2 at tt (operating point of the gain bench); settling at ss_hot is met at 74.97 ns.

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
     - None yet. More capacitance at vout and in Cc with gm1 raised to suit, within the power margin (1.26 mW used of 2.5 mW).
     - The noise deck at tt and 85 C, run once with per-device output: M6 164 uV, M6c 158 uV, M7 109 uV and M7c 105 uV of a 340 uV hold total (the bench's own hold term is 352 uV). The case holds; noise is pending.
   * - R15
     - The ADC's sampling capacitor must leave vout to convert. If it rejoins vout at the start of a hold with the old sample on it, vout jumps while c does not, and the difference decays with R2 times C_out, leaving 10 to 19 mV after 75 ns.
     - blocks function in the system
     - The port rule in the README: the ADC's capacitor rejoins vout in track, precharged to vref.
     - Not simulated. The benches with the ADC's switch, and track stability with the load disconnected, are pending as adc_switch.
   * - R16
     - settle_ns had no defined final value. Taking vout at the end of a 100 ns hold hides a slow tail, which can pass the 80 ns row while 0.1% of the true final value is reached only near 101 ns.
     - blocks settling as a measure
     - The step bench keeps clk low for 345 ns after the measured edge and takes the final value as the mean of the last 5 ns. The model bench will use the same definition.
     - step bench: hold from 300 ns, final value at 645 ns. Built this way from the start.
   * - R17
     - The second hold after en can follow a single track phase that includes bias start-up, and whether a short first hold counts was left open.
     - risks function after enable
     - vout is valid from the hold started by the second falling clk edge after en rises. The sequence bench raises en 2 ns before a rising edge and 5 ns before a falling edge.
     - sequence bench: first valid sample 1.50 mV and -0.54 mV at tt. Run once outside CI at ss_hot (-0.45 and -1.15 mV) and ss_cold (0.96 and -0.79 mV) with ``signoff sim signoff/track_hold.toml sequence --corner ss_hot``, all within 4 mV.
