Design failures
===============

Each note gives what failed, the cause found, and the fix or the attempts so far. Figures come from ``signoff run signoff/track_hold.toml`` or from ``signoff sim`` of the named bench, on the schematic.

Amplifier
---------

Common-mode and ground rejection
   The first whole run gave a ground rejection of 24.5 dB at tt and 6.9 dB at ff_hot. With nfet_01v8 in the mirror, d2 sat well away from n1, so M1 and M2 ran at different V_SD and their output conductances differed. A common-mode change on the pair then moved n1 by about v_cm (1 - gds2/gds1). M3 and M4 became nfet_01v8_lvt, which puts d2 close to n1.

   The row is still missed (31.9 dB at tt, 24.4 dB at ff_hot). A transient of the ground deck at tt with more nodes saved shows vout moving 435 uV for 20 mV on vss while inn moves 50 uV, and the tail node moving 330 uV. Two attempts were run at tt and not kept: M5 at L = 2 (W = 80 for the same saturation voltage) gave 34.4 dB, and the C_B copy tied to vss in place of vdd left the figure at 32.3 dB. The path is taken apart under the ground return split below.

DC gain at ff_hot
   The first whole run gave 55.6 dB at ff_hot. M1 had little V_SD left, because the tail sits at vref plus V_SG1 and n1 at V_GS6, and M4 was near triode. M1 and M2 went to L = 2 (W = 80), the mirror to lvt and vbnc was raised, which gave 63.1 dB, and with M5, M7 and M7c at L = 1 it was 65.5 dB. The gain bench at ff_hot still gave only 30.4 dB for the first stage, and its operating point showed M1 at 0.45 V V_SD against a saturation voltage of 0.30 V. Widening M6 and M6c from 6 um to 8 um a unit lowers n1, and the gain at ff_hot is now 67.5 dB.

Noise at 85 C
   The first circuit estimated 342 to 494 uV over the corners (440 uV at tt), with the output and comp stages in front (M6 164 uV, M6c 158 uV, M7 109 uV, M7c 105 uV of a 340 uV hold total), then the bias input device MI1 (119 uV). The noise bench of that circuit also took beta as 0.97 from a vref that moved the pair's tail, where plate B's own capacitance gives 0.72. The bench now drives vout with an ac current, with vref and vin at ac ground, and prints every term of the plan's table from ngspice's per-device totals. The plan's levers were tried in their order, each with ``signoff sim signoff/track_hold.toml noise --corner tt`` (85 C) on the schematic.

   Attempt 1, a smaller pair and N = 0.5. The pair went to 80/0.5 (beta 0.909), the comp stage to two copies of the output stage with Cc of 4 pF, the tail to 200 uA. The estimate fell from 440 to 311 uV: kT/(beta Cs) 72.7 uV, first stage 91.7 uV in hold and 100.2 uV in track (divided by beta), second stages 152.5 and 145.2 uV, Rd 39.6 and 37.2 uV, bias through vbp 76.8 and 84.1 uV and through vbpc 69.3 and 73.2 uV. The second stages stay in front. M6 and M6c run at a gm/Id of about 16, because n1 must sit low for the cascode (see the first-stage gain below).

   Attempt 2, the bias filter. A 10 kOhm poly resistor between the PMOS master and vbp, with the gates of every PMOS unit as its capacitor (about 40 ns), made the first valid sample after en rising 5 ns before a falling edge -4.05 mV, against the 4 mV of function_typical. At 5 kOhm (about 20 ns) the sequence was met, but the estimate rose to 325.5 uV: the resistor added 38 uV of its own and MI1's share rose. A 40 kOhm and 1 pF filter on the gate of the vbpc sink MNS left MI1 out but added 73.5 uV from its own resistor (329.2 uV) and broke the sequence again (4.11 mV). Neither was kept. A sink of four times the length looked quieter (270 uV), but its current put M1c in triode and the first stage fell to 35.9 dB, so that figure is not a real one.

   Attempt 3, the output stage. M6 and M6c at 4/1 a unit (gm/Id about 7) gave 234 uV at tt and 247 uV at ff_hot, but n1 rose, the cascode lost its headroom and the DC gain fell to 60.2 dB at tt and 52.5 dB at ff_hot, against 66 dB. A tail of 300 uA raised the loop bandwidth and gave 262 uV, with the first stage at 36.8 dB at tt. A mirror of 32/2 gave 274 uV. None was kept.

   The best figure that kept every other row on the schematic was 313.6 uV at tt, from attempt 1 with Rz split into two units. The dominant term is the second stages' (159 uV in hold, 151 uV in track): M6 alone gives 120 uV in hold, M7 70 uV and M6c 66 uV. The faster replica branch of vbpc (see the tail from the cascode bias, extracted) halved the vbpc term to 32 uV in hold, and ``signoff run signoff/track_hold.toml`` with amp_core extracted gives 278.1 uV at tt, 264.7 uV at both ss corners and 292.2 uV at ff_hot, all at 85 C, with the second stages still in front (143 uV in hold and 149 uV in track at tt). The noise row stays pending with 292.2 uV at ff_hot.

Noise, second attempt
   The comp stage is one copy of the output stage (N = 1), Cc is 25 MIM units, Cl 15 units from vout to vss, the replica sampler is halved and M3 and M4 are at L = 2. Every figure below comes from ``signoff sim signoff/track_hold.toml BENCH --corner C --schematic``, with the noise bench at 85 C. As first netlisted, with Rz still sized for the old gm6c (two units of L = 4.5, Rz times gm6c 0.46 at ff_hot), the estimate was 210.7 uV at tt, and the step settled in 68.0 ns at tt and 85.5 ns at ss_hot with a 1.25 mV tail.

   The estimate's form was corrected first. When p1a falls, the charge on plate B is Cs (v(B) - v(A)) + C_B v(B). In hold plate B is back at virtual ground and plate A is on vout, so the same charge gives vout the noise of v(A) - v(B)/beta at that instant. The noise bench now takes the track term from .noise of that combination, formed by two controlled sources with the gain set from the measured beta. The old form adds kT/(beta Cs) to vout's track noise divided by beta, which counts S2's noise twice (once as kT/C and once in the switches' 24.8 uV of the track term at tt), so the post keeps the charge form and prints both. On the first netlist the charge form gave 193.1 uV at tt against 210.7 uV for the old one. It keeps the 1 kOhm source's noise on plate A (29 uV at tt).

   Rz at two units of L = 8 set Rz times gm6c to 0.74 to 1.24 and gave 204.1 uV at ff_hot, but the step at ss_hot still took 82.1 ns with a 0.91 mV tail. After the slew the error decayed with about 14 ns, the c to vout difference through Rd at 3.4 kOhm. Rd at L = 9.2 (2.07 to 2.71 kOhm) with the tail at 300 uA and the output stages unchanged overshot by 5.6% at tt and 8.3% at ss_cold, because M7 no longer slewed the load as fast as the tail slewed Cc.

   These sizes were each run at ff_hot and ss_hot (noise, step without mismatch, loop_ends), with M7 and M7c scaled with the tail:

   =====================================  ==================  ==============  ===============
   tail and output stages, a unit         noise at ff_hot     step at ss_hot  tail at ss_hot
   =====================================  ==================  ==============  ===============
   225 and 281 uA (45/1)                  203.4 uV            73.6 ns         0.43 mV
   250 and 312 uA (50/1), kept            208.5 uV            67.4 ns         0.19 mV
   300 and 375 uA (60/1)                  221.1 uV            53.8 ns         0.16 mV
   =====================================  ==================  ==============  ===============

   Two changes of the first stage were worse and were not kept. M3 and M4 at W = 16 gave 233.2 uV at ff_hot, A1 of 30.9 dB and an 80.9 ns step at ff_hot. M1 and M2 at L = 0.35 gave 281.8 uV and a DC gain of 60.5 dB at ff_hot.

   With the kept sizes the estimate is 196.0 uV at tt, 183.6 uV at ss_cold and ss_hot, and 208.5 uV at ff_hot. At ff_hot the hold term is 142.5 uV and the sampled term 152.2 uV. Their power is about 47% from the second stages (104.6 and 96.7 uV), 22% from the first stage (71.7 and 67.9 uV), 8% from the switches, S2 in front (60.7 uV), 8% from vbp (36.6 and 44.0 uV), 4% from vbpc and 4% from Rd. The second stages' share goes with (gm6 + gm7) over the loop's unity-gain frequency, so more current settles faster but is noisier, as the table shows. Less current settles too slowly at ss_hot, where 70 ns without mismatch is needed. Rd is already at 2.07 kOhm at ff_hot, the lowest that its range allows. The first-stage term 2kT gamma (1 + gm3/gm1)/(beta Cc) is fixed by the 25 units of Cc, and S2's term by Cs and C_B. At 67 ns at ss_hot the bound is therefore about 208 uV at ff_hot. Without the vbp term, which only a bias filter could remove, it would be 200.5 uV. With MNV lengthened for the mirror's saturation (see the bias) and amp_core extracted, ``signoff run signoff/track_hold.toml`` gives 193.5 uV at tt, 181.8 uV at ss_cold and ss_hot and 204.5 uV at ff_hot, and the noise row stays pending with 204.5 uV at ff_hot.

   The extracted core settles faster than its schematic (45.0 against 67.4 ns at ss_hot), so less current was tried once more on the drawn core, each with ``signoff sim signoff/track_hold.toml step noise loop_ends`` at the four corners on a copy with the layout redrawn to the unit. The tail, M7 and M7c units at 45/1 gave 200.5 uV at ff_hot and Rz times gm6c of 0.697 there. At 44/1 with Rz at L = 7.2 the estimate was 199.7 uV at ff_hot, the step 66.4 ns at ss_hot with a 0.185 mV tail, and Rz times gm6c 0.72 to 1.20. At 42/1 it was 198.2 uV, but the tail at ss_hot was 0.33 mV. A whole ``signoff run`` of the 44/1 copy met the noise row, with 73.0 ns at worst over the 20 seeds at ss_hot, but missed model_settling with 29.8% at ss_hot: at that current the transistors' step lingers near the 0.1% band (66.4 ns) where the model, which holds the bias static, settles in 46.6 ns. 44/1 was not kept, because it trades a met binding row for the noise row, and 50/1 stays.

First-stage gain with the n1-side cascode
   The plan asks for A1 of at least 46 dB at every corner from a PMOS cascode M1c on the n1 side. Between the tail (vref plus V_SG1) and n1 (V_GS6) four devices share the room, M1 and M1c above n1 and M4c and M4 below it. M1's own overdrive cancels from the upper budget, which leaves 0.5 V plus the pair's threshold less M6's V_GS, its overdrive and M1c's, about 0.1 V at tt for two margins. With the 80/0.5 pair, M1c of 80/0.5 and the pair's bodies on the tail, A1 was 32 dB at tt, because M1 (gm/gds 6.4) and M1c sat at the edge of saturation. These changes, each run with ``signoff sim`` gain at the four corners, brought it to 47.5 dB at tt, 54.4 dB at ss_cold, 43.8 dB at ss_hot and 37.9 dB at ff_hot:

   - the pair's bodies on vdd, which lifts the tail by about 0.1 V through the body effect (A1 from 34.6 to 38.3 dB at tt);
   - M6 and M6c at 16/0.5 a unit, which lowers n1 to about 0.6 V;
   - vbpc from a replica of n1 plus 0.25 V less M1c's V_SG (MNR, Rq, MPR), in place of 10 uA into a fixed resistor, which had put M1c in triode at ff_hot and M1 at ss_hot;
   - M1c at 160/1, since 320/2 gave 50.0 dB at tt but its gate capacitance on the source node cut the hold PM to 72.5 deg;
   - a vbnc diode of the cascodes' own type (nfet_01v8, 0.42/0.8), which keeps about 0.25 V across M4 at every corner where the old weak diode squeezed M4c at ff_hot.

   At ff_hot tail minus n1 is 0.50 V against saturation voltages of 0.19 V for M1 and 0.19 V for M1c, so neither has the margin for a high output resistance, and the first_stage_gain row stays pending at ss_hot and ff_hot. ``signoff run signoff/track_hold.toml`` with amp_core extracted gives 47.4 dB at tt, 54.3 dB at ss_cold, 43.9 dB at ss_hot and 37.7 dB at ff_hot. With the bodies back on the tail the room at ff_hot is 0.41 V and M1 goes into triode (25.1 dB).

   After the second noise attempt M6 carries 4.9 uA/um while vbpc's replica MNR still carries 3.1 uA/um (40 uA on 12.8 um), so d1 sits lower against n1 than the replica intends. Two widths of MNR were tried on a copy with ``signoff sim signoff/track_hold.toml gain switches`` at the four corners, amp_core extracted. At 8.2 um, M6's density, A1 rose by 0.3 to 0.5 dB but M1 lost its room (19.4 mV at ss_hot, 13.1 mV at ff_hot) and the step's tail at ss_hot rose to 0.34 mV against 0.3 mV. At 10.24 um A1 rose by 0.1 to 0.4 dB (44.2, 52.6, 40.4 and 33.2 dB), short of 46 dB at three corners as before. Neither reaches the row, and 12.8 um stays.

Cascode gate kicked at the hold edge
   With vbpc from a 10 uA diode, the step overshot by 6.3% at tt and 16.7% with a 300 uA tail, where the first circuit gave 0.05%. When S3 closes, plate B drops to about -0.1 V, M1 turns off and its drain d1 falls, and M1c's gate capacitance pulled vbpc from 0.32 V down to -0.04 V and then up to 0.70 V as M1 came back. The replica branch now carries 50 uA, so that vbpc sees about 1 kOhm, and 1 pF of MIM holds it. The overshoot is 0.04% at tt and 0.14% at ff_hot.

Bias
----

Reference pin fed from a PMOS mirror
   The benches first fed iref from an ideal 10 uA source, which let the pin rise as far as the input stack needed. Fed from a kit PMOS mirror on vdd (benches/fixture.spice, pfet_01v8 20/2, its diode at 10 uA), as the SoC's bias generator would feed it, ``signoff sim signoff/track_hold.toml step --corner ss_cold`` with the bias_mirror of that revision and amp_core extracted ended the hold step at 1.161 V instead of 1.3 V, settle_ns 205.1 ns and tail_mv 951 mV. MI2's diode sits on top of MI1's, so the pin needs two V_GS of a long nfet_01v8 above vss, more than the mirror's output can reach below 1.62 V at -40 C.

   The input is now one diode at the pin: MI1's gate sits on the pin, its cascode MI2 between the pin and MI1's drain, so the pin is one V_GS above vss and MI1 works at the V_DS of MO1. The cascode gate vcn comes from a low branch of its own (MB1, MPB, MPB2 at 10 uA into MNC and the poly resistor Rc), driven forward from the pin, so it has no state of its own to start. With the new bias ``signoff sim`` gave reference_margin_mv 879 mV at ss_cold (1108 mV at tt), the master MPM at 49.9 to 50.1 uA, the step at ss_cold 52.2 ns and at ss_hot 58.6 ns, and the sequence bench 1.98 mV at tt and 1.53 mV at ss_cold, all with amp_core extracted. vbp leaves only 0.33 V at ss_cold for MO1 and MO2 together, so MO2 is short and wide (40/0.5) and MO1 has W/L of 4 (40/2), and Rc is set so that both keep V_DS above V_DS,sat at the four corners.

Saturation of M3 and M4 at ff_hot
   The first whole run with the sizes of the second noise attempt and amp_core extracted gave switches.headroom_mv of -10.4 mV at ff_hot, M4 (-10.4 mV) and M3 (-9.1 mV) in hold with vout at 1.3 V. At L = 2 and 125 uA each the mirror's saturation voltage had grown past the 0.25 V that the vbnc diode left across it. MNV went from 0.42/0.8 to 0.42/1, which raises vbnc and moves the room from M4c, which kept at least 166 mV, to M4. ``signoff sim signoff/track_hold.toml switches`` at the four corners then gave at least 17.6 mV (M1c at ff_hot), and the gain bench a DC gain of 69.4 dB at ff_hot against 69.1 dB before.

Saturation of MNS and M1 at the skewed crossings
   With the headroom figure widened to every device meant to saturate, ``signoff sim crossings/track_hold.toml reference switches --corner ss_cold_high,ff_hot_low,ff_cold_high,sf,fs,ss_passives_low,ff_passives_high --schematic`` gave switches.headroom_mv of -1.2 mV at sf (MNS, vout at 1.3 V) and -12.7 mV at fs (M1, vout at 0.5 V), and at least 15.7 mV at the other crossings. The four corners of the specification keep at least 26.0 mV (M4 at ff_hot). vbpc is MNR's V_GS plus the drop across Rq, less the V_SG of MPR, so it moves with the PMOS threshold against vss while the tail moves with it against vref. At sf vbpc falls to 0.135 V, at MNS's saturation voltage, and MNS carries 46.4 uA for 50 uA. At fs vbpc rises to 0.42 V, d1 to 0.90 V and the tail falls to 1.07 V, which leaves M1 0.168 V against 0.179 V. A vbpc branch referenced to the pair's source, not to vss, would follow both, and needs a change of bias_mirror that has not been tried.

   ``make crossings`` with the sizes of the second noise attempt and amp_core extracted gave -32.9 mV at fs (M1, vout at 0.5 V) and -1.2 mV at sf (MNS), and at least 5.97 mV (M1c at ff_hot_low) at the other crossings. Both are listed as crossing_headroom.

Compensation stage
------------------

Doublet mismatch from the C_B copy
   The copy of plate B's load in the replica sampler was first sized as a full copy of M2's gate (L = 1.5, W = 36), which made k 9.2% at tt. M2's gate is bootstrapped by the tail, so plate B sees only about 30 fF (beta is 0.97 in the noise bench), while the copy, with its source and body on vdd, showed its whole gate. At W = 4 the copy gave k = -0.96%, and at W = 8 (L = 1) k is 0.00% at tt and within 1% at every corner.

Settling at ss_hot
   The first whole run gave 100.2 ns at ss_hot, and after the C_B copy and M6 changes 75.0 ns with a tail of 0.70 mV at 80 ns, from a doublet of 50 to 61 ns. Rd damps the difference between c and vout, and with N = 0.5 the step settles in 42 ns at ss_hot (``signoff sim`` step, no mismatch).

Tail from the cascode bias
   With the wider S1 the tail at 80 ns was 0.45 mV at ss_hot. The hold edge kicks vbpc through M1c's gate, and vbpc's replica node q recovered through Rq (25 kOhm) in about 50 ns, which moved M1's V_SD and so the pair's offset while vout settled. 1 pF of MIM from q to vss holds the replica level, and the tail is 0.13 mV at ss_hot.

Tail from the cascode bias, extracted
   With amp_core extracted the step's tail at 80 ns was 0.37 mV at tt, where the schematic gave 0.05 mV. Both dropped vbpc by about 45 mV at the hold edge, but the extracted core slews a little longer, and q then came back through Rq with the 50 ns of Rq (25 kOhm) against the 2 pF of Cq and Cbc, so at 80 ns q was still 4.2 mV low against 1.2 mV on the schematic. The replica branch now carries 40 uA in place of 10 uA, with Rq at a quarter (L = 6.75), MNR four times as wide and MPQ at 72/1, which costs 54 uW. ``signoff sim`` step with the extracted core then gave 0.08 mV at tt, 0.05 mV at ss_cold, 0.25 mV at ss_hot and 0.14 mV at ff_hot.

Settling under mismatch
   The first circuit failed the mismatch rows at every drawn corner (up to 181.9 ns at ss_hot). c had no DC feedback, so its offset from vout was the comp stage's input offset times its own gain of about 35 dB, and the gain bench's k_pct spanned -11% to +5% over its seeds. The fix is Rd from c to vout and Rz in series with Cc, both kit poly resistors. Measured before any other change (N = 1, ``signoff sim`` of gain and step, 20 seeds): the c offset at three sigma went from -373 to +314 mV to -26 to +22 mV at tt, the worst settling under mismatch from 166.5 to 46.4 ns at tt and from 181.9 to 55.3 ns at ss_hot, the worst overshoot under mismatch from 1.25% to 0.30% at tt, and the tail at 80 ns from 0.20 to 0.004 mV at tt and from 0.70 to 0.031 mV at ss_hot. Hold PM moved from 80.8 to 79.5 deg at tt.

Phase generator
---------------

p1a lead and complement skew
   The first phase generator gave too short a lead of p1a over p1 and let the complements lag their phases. The lead now comes from its own slow stage (long channel and gate load), which delays only the fall of p1, and each complement passes an always-on pass gate that matches the predriver delay. The lead is 0.71 to 1.32 ns over the corners.

Benches
-------

Vectors lost between analyses
   ngspice frees the vectors of a control block's plot when the next analysis starts a new plot, so a figure computed after the first analysis was lost. Each figure is now copied into a shell variable (``set name = "$&vector"``) as soon as it is computed, and echoed at the end.

On-resistance probe
   The on-resistance sweep divides a small voltage by a small probe current, and the default tolerances left it noisy. The switches bench sets reltol, vntol and abstol tighter for its sweeps.

Quoting in post steps
   A post step names columns such as v(vout), which the shell reads as a subshell. The columns are quoted in signoff/track_hold.toml.

Noise terms of the extracted core
   The first noise run with amp_core extracted stopped in its post step, because the extracted devices are numbered (xcore.x0 onwards) and fell in no noise group, and the resistor check named the schematic's instances. The post step now reads the run's netlist and groups the extracted devices by their own nets (the gate on n1 for the output and comp drivers, for example), and every kit poly resistor in the netlist must show noise. ``signoff sim`` noise at tt then gave 278.1 uV extracted and 278.4 uV with ``--schematic``.

Crossing figure renamed
   The first ``make crossings`` on the drawn core left seven cells of its table empty, because the gain bench prints a1_db where the Makefile still asked for first_stage_db. The table tool failed on them as it should, the name was corrected, and the run was repeated.

vin's load bench
   The first vin_load deck read the meter's current with the wrong sign and stopped on a negative capacitance, then started its least value at 1 pF, below every track reading, so it printed 1 pF as the least. Both were corrected before its figures were used. Its hold state first left plate B with no DC path, so the operating point depended on gmin. A DC servo of 1 MH from vout to plate B, open at the 1 MHz of the measure, now holds the loop, and the deck stops unless vout sits within 0.1 V of vref in both states. ``signoff sim signoff/track_hold.toml vin_load`` at the four corners gave the same figures to three digits before and after.

Model bench with the halved replica
   The first whole run after the comp stage went to N = 1 failed the model bench at ff_hot, because its sampler deck still required the replica Cs to lie between 1 and 4 pF and the five units give 0.97 pF with the capacitors low. The range is now that of Cs, 0.5 to 2 pF.

Lag tests of vin's load
   The first tests of the model's vin node held each sample of a slow sine to the source times the added load times the signal's slope, and missed it through 2 kOhm with 10 pF by up to 1.6 mV. Plate A, still at the last held value, pulls vin at the start of track, and with about 27 ns of time constant that step had not died out by p1a; the lag's second-order part, along the signal itself, added to it. The tests now take loads whose step dies out by p1a (5 pF through 1 kOhm, 2.5 pF through 2 kOhm) and compare the part of the difference along the slope over a whole cycle, 5 ns in both.

Netlists with overlapping labels
   A lab_pin placed on the same point as another pin joins both nets, and xschem then exits with status 10 while still writing a netlist. The Makefile stops on that status. It happened once while the leaves were resized (an output unit placed on a tail unit), and the netlist had joined out and tail.

Track copies for the source delay
   The first deck for the source delay put the track-state copies into the switches bench. It read the source's 1 kOhm from a .param, which the control block cannot see, and its delay figures came out empty. Its operating point also diverged to NaN at 0.81 V at tt, with plate b and out of the plate copy on two sources joined by the closed S2, and the whole circuit's copy made the switches bench's 81-level loop take about 8 minutes a corner. The copies now form the source_delay bench of their own, 33 levels, with plate b and out of the plate copy on one source and S1's resistance read from plate A's admittance. It stops when the delay from the loads and from the network's phase differ by more than 10% and 5 ps. On the starting sizes the two gave 2410 and 2409 ps at tt, in 38 s (``signoff sim signoff/track_hold.toml source_delay --corner tt``), with no failed operating point at any corner.

Ground return split
-------------------

Split of the ground path
   Before any device change the ground path was taken apart on a scratch copy of the leaf netlists, which was not kept. Each device group had its vss pins on a node of its own and its vdd pins on a node that rides on that node by the supply, as vdd rides on vss in the ground bench, so a PMOS group's return is its vdd connection. Each return had its own DC source on the common vss. The circuit was held in hold, with the phases at their hold levels from DC sources on a return of their own and vout servoed to 0.9 V through the inductor and shift source of the gain bench. At DC the servo closes the loop at unity gain, so the change of vout is the input-referred sensitivity. Each return was swept over ±5 mV alone, then vss as a whole. The same deck then drove each return with 1 V at 100 kHz, where the servo is open and plate B floats as in hold. That column is read at vout, the quantity that the ground row measures, and its phase is given because the terms cancel. The runs were at tt and at ff_hot (ff, 1.98 V, 85 C).

   .. list-table::
      :header-rows: 1
      :widths: 34 12 12 21 21

      * - return
        - DC, tt (%)
        - DC, ff_hot (%)
        - 100 kHz at vout, tt (%)
        - 100 kHz at vout, ff_hot (%)
      * - pair and tail (M5 sources and bodies)
        - -1.49
        - -4.17
        - 115 at 180 deg
        - 145 at 180 deg
      * - NMOS mirror (M3, M4, M3c, M4c)
        - -1.29
        - -3.81
        - 2.53 at 180 deg
        - 7.76 at 180 deg
      * - output stage (M6, M7)
        - +2.00
        - +4.57
        - 42.0 at 85 deg
        - 45.0 at 82 deg
      * - comp stage (M6c, M7c)
        - 0.00
        - 0.00
        - 40.9 at -92 deg
        - 43.4 at -92 deg
      * - bias_mirror, NMOS side
        - +0.04
        - +0.11
        - 1.25 at 3 deg
        - 0.68 at 4 deg
      * - bias_mirror, PMOS master (MPM, MPV, MEP, MSP)
        - +0.59
        - +2.15
        - 112 at -1 deg
        - 142 at -1 deg
      * - sampler switch bodies
        - 0.00
        - 0.00
        - 0.11 at 180 deg
        - 0.11 at 180 deg
      * - replica switch bodies and the C_B copy
        - 0.00
        - 0.00
        - below 0.001
        - below 0.001
      * - phases
        - 0.00
        - 0.00
        - 0.05 at 180 deg
        - 0.06 at 180 deg
      * - whole vss
        - -0.14
        - -1.14
        - 2.53 at 171 deg
        - 6.02 at 176 deg

   The whole-vss figures at 100 kHz are 31.9 dB and 24.4 dB, the ground bench's transient figures at both corners, so the split accounts for the row. The groups add up to the whole at DC. At 100 kHz they leave -0.50% at tt and -0.60% at ff_hot to what stays on the common vss, which is the size of the 5 fF wire-load estimate on plate B against the 1 pF Cs.

   At DC three terms nearly cancel, and each follows from the operating point. The output stage's term is (1 + gm7/gm6)/A1, because n1 must follow its return while M7's current moves with its own V_SG (1.98% at tt from gm7/gm6 = 0.79 and A1 = 39.1 dB). The mirror's term is close to gds2/gm1, because d2 follows the mirror's return while n1 is held (1.17% at tt). The tail's term is the tail node's move gm5/(2·gm1) per volt times the pair's common-mode rejection (gds1 + gds2)/(2·gm1) (1.54% at tt). The comp stage has no DC path to vout and reads zero there.

   At 100 kHz with plate B floating, the tail node's move reaches plate B through M2's gate capacitance, so the tail return alone moves vout by more than itself. The PMOS master moves vbp by nearly the same amount in the other sense, and on one vss only the difference acts on M5 (2.8% at tt, 3.2% at ff_hot). The output and comp stages cancel in the same way (2.4% and 5.1%), because c follows n1 when both stages move together. The mirror's path is flat in frequency, about twice its input-referred DC figure at vout, and at ff_hot it is the largest single term.

   ff_hot is worse because the first stage loses its gain there. The lvt pair's V_SG falls from 0.73 V to 0.59 V, so the tail sits at 1.09 V, while n1 (V_GS6) falls only from 0.65 V to 0.61 V. M1's V_SD drops from 0.58 V to 0.48 V while its saturation voltage rises from 0.24 V to 0.29 V at 85 C, and M2 keeps 0.14 V of margin (0.43 V against 0.29 V). The pair's output conductances rise from 5.1 and 5.9 uS to 9.9 and 15.0 uS, gm1 falls from 502 to 435 uS, and the gain bench's first_stage_db falls from 39.1 dB to 32.0 dB. The three main terms rest on gds/gm of the pair or on 1/A1, so each grows 2.3 to 3 times.

   The mirror and tail terms have the opposite sign to the output and comp stages' term. A cascode on the n1 side alone divides the output term by the rise of A1 but leaves gds2/gm1. Adding the split's terms with the output and comp stages' term cut five times gives about 10% at vout at ff_hot, worse than now. This is a sum of the figures above, not a simulation. M2's drain needs the same treatment as M1's, or the mirror term must be cut otherwise.

Ground rejection after the split
   The plan's cure was then built: M1c on the pair's n1 side for A1 (see the first-stage gain above), the NMOS side of bias_mirror cascoded (MO2 over MO1), and one vss return. Each attempt ran ``signoff sim signoff/track_hold.toml ground`` at tt, ss_cold, ss_hot and ff_hot, in that order below.

   Attempt 1, M1c alone with the pair's bodies on vdd, on the schematic: 29.7, 26.2, 34.4 and 37.3 dB. ff_hot, the worst corner before, now passes, and ss_cold becomes the worst.

   Attempt 2, a second cascode M2c on the d2 side, so that both pair drains see the same V_SD, on the schematic. With the bodies on the tail it gave 26.9, 35.8, 24.3 and 15.3 dB, with the bodies on vdd 23.3, 24.1, 23.5 and 21.4 dB. The single cascode with the bodies on the tail gave 17.5, 37.9, 12.5 and 7.3 dB. The stack between the tail and n1 has no room for a second cascode (see the first-stage gain above), and none of these was kept.

   Attempt 3, the NMOS side filtered: 25 kOhm of res_high_po_0p35 and 1 pF of MIM on the gate of MO1, on a copy of the bias_mirror netlist with amp_core extracted. It gave 28.47 dB at tt and 25.01 dB at ss_cold, against 28.49 and 25.01 dB without it, so the NMOS side carries no share of the row, as the split found (1.25% at tt). It was not kept.

   The kept circuit is attempt 1 with the later sizes. ``signoff run signoff/track_hold.toml`` with amp_core extracted gives 28.5 dB at tt, 25.0 dB at ss_cold, 37.9 dB at ss_hot and 34.7 dB at ff_hot, so the row stays pending with 25.0 dB at ss_cold. The extracted core loses about 3.7 dB at tt against its schematic (see the layout notes).

   The cause at ss_cold was read from the run folder's ground deck with more nodes saved (ngspice alone, amp_core extracted), fitting the 100 kHz tone over the hold. vout moves 1088 uV against the bench ground, opposite to vss, and the pair's tail node 3980 uV, in phase with vss, while inn moves 293 uV and n1 350 uV against vss. The pair's bodies sit on vdd, which rides on vss, so the body effect moves V_SG1 and the tail by a fifth of the disturbance, and M2's gate capacitance carries that move onto the floating plate B. Bodies on the tail stop that move but cost the room that A1 needs at ss_hot and ff_hot (attempt 2). A body potential that follows the tail from above, which would keep both, was not tried.

Ground rejection, fourth attempt
   The pair M1, M2 sits in a well of its own (net well). Its DC comes from vdd through MWR_1 to MWR_3, three pfet_01v8 of 0.42/20 in series with their gates on vbp, which conduct in triode at a copy of the PMOS master's overdrive, about 7 MOhm at every corner. vbp goes to vdd while en is low, so two antiparallel lvt diodes MWD and MWU (0.42/1) hold the well near vdd then. At 100 kHz the well is divided by MIM units, 15 to vdd (Cwv) and 5 to the quiet inp (Cwq), so that three quarters of the body effect of a well on vdd remain. In the layout the feed sits in a second piece of the well below the MIM array, and the divider takes three rows of that array. The shield under plate B's bus in the pair row is tied to inp instead of the tail, which now moves with a ground disturbance. The cascode gate of M1c stays on vbpc and no M2c was added, for the reasons below.

   The divider's corner was taken from a short AC deck of the feed and divider alone (the master at 50 uA, the chain, the diodes and the 20 MIM units, ngspice with each corner's models): 5.8 kHz at tt, 6.1 kHz at ss_cold, 3.8 kHz at ss_hot and 8.4 kHz at ff_hot. The well's own junctions and wiring add capacitance and lower it further. The switches bench now reads the pair's body from the well and prints its drop from vdd in hold (well_drop_mv), at most 0.41 mV (ss_hot, vout at 0.5 or 1.3 V).

   Ground rejection at 100 kHz, each figure from ``signoff sim signoff/track_hold.toml ground --corner C``, on the schematic with ``--schematic`` and otherwise with amp_core extracted:

   ==========================  ======  =======  ======  ======
   ground_rejection, dB        tt      ss_cold  ss_hot  ff_hot
   ==========================  ======  =======  ======  ======
   before, schematic           29.1    26.2     35.5    51.0
   before, extracted           27.2    24.9     40.2    41.3
   fourth attempt, schematic   34.6    29.6     29.2    34.4
   fourth attempt, extracted   32.6    28.3     28.7    37.9
   ==========================  ======  =======  ======  ======

   The schematic figures before at tt and ss_cold are ``signoff sim`` runs of the previous revision; those at ss_hot and ff_hot come from a copy of that deck run with ngspice alone, and the extracted ones before are the last whole run's (27.2 dB at tt again with ``signoff sim`` on the previous revision). The worst corner rises from 24.9 to 28.3 dB extracted, and the row stays under 35 dB.

   What was built first and not kept, each with ``signoff sim`` of the ground bench unless said otherwise:

   - Coupling from the tail, as planned, ten MIM units from the tail to the well and five from the tail to a new gate node of M1c fed from vbpc, both fed by diodes alone. en rises 2 ns into every bench, which lifts the tail from 0.11 V to about 1 V. At ss_hot the well followed to 2.8 V and the cascode gate to 1.0 V, and both return only through gigaohms, so the hold measured a start-up and not the disturbance (25.2 dB at ss_hot, droop -1.46 mV/us). A capacitor to inp keeps its charge through en, because inp does not move.
   - The diodes alone as the DC path. Their resistance about zero bias is 17.5 MOhm at ff_hot and about 350 GOhm at ss_cold (10 mV across a pair in a small deck), so a corner under 10 kHz at ff_hot leaves the well at ss_cold to the junctions' leakage. With them at 0.42 um the switches bench's operating point failed at ss_cold (``signoff sim``, schematic), and a copy of that deck with 0.84 um put the well 167 mV below vdd and failed as well. The chain on vbp holds the well within a millivolt once en is high.
   - All the well's AC on inp, an ideal quiet well on a copy of the schematic deck: 32.6, 44.4, 22.1 and 23.3 dB. The body term then no longer offsets the drains' term, which is largest at the hot corners.
   - The cascode gate of M1c following the tail. On copies of the extracted deck an ideal gate at vbpc without its move on vss gave 19.0, 19.7, 18.7 and 17.8 dB, and no split of the well between vdd and inp lifts its worst corner above 21.4 dB. An ideal gate that adds the tail's move to vbpc gave 19.8 and 20.4 dB at tt and ss_cold. On a copy of the schematic deck with a quiet well, the quiet gate gave 24.3, 25.4, 24.3 and 23.0 dB. With d1 held, d2 still rides on vss through the mirror, so the drains' currents no longer cancel through gds1 - gds2 and gds2 alone is left. A gate that follows the tail helps only together with M2c.

   M2c needs both rooms, tail to n1 and tail to d2, of at least the two saturation voltages plus 0.1 V. The switches bench prints each room's margin in hold with vout at 0.5 and 1.3 V (cascode_room_n1_mv and cascode_room_d2_mv, M1c's saturation voltage standing for M2c's). At ff_hot they are -35.7 mV (n1) and -113.1 mV (d2), and at ss_hot 52.5 mV and -10.3 mV, from ``signoff sim signoff/track_hold.toml switches`` with amp_core extracted, so M2c was not added.

   Plate B's coupling in the drawn core, printed by ``tclsh tools/coupling.tcl -net inn -subckt amp_core`` from the extracted netlists of the ground runs at tt, on the previous revision and on this one:

   =========  ===========  ====================
   net        before (fF)  fourth attempt (fF)
   =========  ===========  ====================
   vdd        4.65         0
   well       (on vdd)     4.63
   tail       4.42         3.00
   d2         3.18         3.18
   vss        0.33         0.29
   d1         0.01         0.01
   inp        2.65         4.01
   =========  ===========  ====================

   To the nets that move with vss it is 11.1 fF, 1.1% of the 1 pF Cs, against the 0.5% that this attempt aimed at. Re-tying the shield moved 1.4 fF from the tail to inp. The rest is read as M2's own: the tail and d2 terms are nearly equal, as are the source and drain stripes beside each of its fingers, and the well's term is its gate poly over its own well. This was read from the figures and not traced shape by shape in the layout. No change of routing reaches 0.5% with this pair, and the sampler's 5 fF wire-load estimate on plate B adds 0.5% more on vss.

   The other rows were run with amp_core extracted. ``signoff sim signoff/track_hold.toml gain switches`` at the four corners gives the same dc_gain as before (80.3, 89.0, 76.5 and 69.4 dB) and the same A1 (43.6, 52.2, 40.3 and 32.8 dB), and the headroom row's least margin stays 17.6 mV (M1c, ff_hot). ``signoff sim signoff/track_hold.toml step --corner tt,ss_hot`` gives 51.2 and 46.3 ns, 0.31 and 0.04% overshoot, and a tail of 0.12 and 0.29 mV, against 51.7 and 45.0 ns and 0.05 and 0.15 mV on the previous revision, so the tail at ss_hot keeps only 13 uV of the 0.3 mV of settling_tail. With ``--samples 20`` at ss_hot the worst settling is 62.0 ns (sample 18) and the worst overshoot 0.19%. The sequence bench meets function_typical with 2.13 mV at tt and function_from_enable_cold with 1.52 mV at ss_cold, and the noise bench gives 193.2 uV at tt and 204.2 uV at ff_hot (193.5 and 204.5 uV before). ``signoff sim signoff/track_hold.toml loop`` at the four corners gives a hold margin of 77.6 deg and a track margin of 70.8 deg at worst. The crossings were not run.

   The tail's rise was looked at once, on a copy of the step deck at ss_hot run with ngspice alone. With the well tied to vdd in that copy, vout still moves 0.22 mV between 80 ns into the hold and the end, against 0.29 mV as built, so part of the rise comes with the layout's other changes and part with the well. While en is low the well hangs on the diodes, 88 mV under vdd at ss_hot, and after en it returns through the chain with about 28 us, which is also the droop that the ground bench fits at the slow corners (-337 uV/us at ss_cold). Neither was cured. Two layout changes were tried against the tail on the step bench at ss_hot and not kept, the well's MIM rows all at the top of the array and the shield tied to the tail again (0.286 mV both).

   The analysis comes from copies of the extracted ground deck at each corner, run with ngspice alone, with the well's 20 MIM units all on inp (a quiet well), all on vdd, and with plate B's extracted couplings in the core moved to inp. The 100 kHz tone of each was fitted as a phasor, and each term is the difference of two runs, in percent of the 20 mV at vout. The phase is against the built figure.

   ==========================================  ==============  ==============  ==============  ==============
   term at vout                                tt              ss_cold         ss_hot          ff_hot
   ==========================================  ==============  ==============  ==============  ==============
   quiet well: drains on vss, rest             1.86% at -147   0.69% at -98    8.07% at -4     5.67% at -15
   body effect of a well wholly on vdd         5.39% at 14     5.33% at 10     5.90% at 173    5.95% at 161
   plate B's coupling in the drawn core        0.72% at 11     0.63% at 7      0.65% at 171    0.84% at 156
   built, three quarters of the body term      2.35%, 32.6 dB  3.85%, 28.3 dB  3.66%, 28.7 dB  1.27%, 37.9 dB
   ==========================================  ==============  ==============  ==============  ==============

   The row needs 1.78% or less. The body term is 5.3 to 6.0% at every corner, while the drains' term runs from 0.69% at ss_cold to 8.07% at ss_hot, so any fixed fraction of the body term offsets one end of that range only. The runs are linear in the fraction (the built figure is predicted to 0.1 dB), and the best fraction, 0.735, gives 28.5 dB at worst. With plate B's couplings in the core removed and the fraction set afresh (0.85), the worst corner is still 28.5 dB, so the floor from plate B's coupling is not what bounds the row. With ideal elements on M1's side alone the row is further off: a quiet well gives 34.6, 43.2, 21.9 and 24.9 dB extracted (the first row of the table), and a quiet or tail-following gate on M1c is worse still (above). Elements that hold both drains to the tail need M2c, which has no room at the hot corners. The drift from en does not change this bound. With the well held at vdd by an ideal switch until 0.5 us, in the same copies, the droop vanishes and the built divider gives 31.5, 27.7, 31.4 and 37.9 dB. The terms are then 1.44, 0.70, 6.92 and 5.68% for the quiet well and 5.25, 4.97, 5.66 and 5.94% for the body effect, and the best fixed fraction, 0.62, gives 29.2 dB at worst. The divided well reached 28.3 dB at worst, its best figure.

   The attempt was not kept. It raised the worst corner by 3.4 dB on a row that stays unmet, and in exchange the settling tail at ss_hot rose from 0.15 to 0.29 mV against the 0.3 mV of settling_tail, ground rejection at ss_hot fell from 40.2 to 28.7 dB, and the well needed about 28 us after en to come back to vdd. The well, its feed, the divider and the shield's tie to inp were taken out again, so ota and the drawn core are those of the previous revision. The switches bench keeps the two cascode rooms as printed figures (cascode_room_n1_mv and cascode_room_d2_mv) for the first stage's room at the fast corners. The row stays unmet after four recorded attempts.

Crossings
   The first run of ``make crossings``, on the schematic of an earlier revision, missed the settling tail row at ff with 85 C and 1.62 V (0.68 mV), at fs (0.59 mV) and at ff with res and cap high (0.41 mV), with settling 75.2, 65.2 and 45.9 ns. The cause is the slow doublet recorded under settling at ss_hot. At fs the first stage gave 30.4 dB and the DC gain 66.03 dB, against 66 dB, from the same lack of V_SD on M1 as at ff_hot.

   On the drawn core, ``make crossings`` met every crossing figure against the rows it stands for except A1 at the fast-PMOS cases (see the crossing runs) and the settling tail at fs (0.40 mV at 80 ns, settling 61.4 ns). The step deck of that run, with more nodes saved, shows the loop itself slower at fs (vout still 103 mV low 20 ns into the hold, against the hold crossover of 28.9 MHz), while vbpc and q come back from the hold edge's kick with about 24 ns. q is still 0.92 mV low at 80 ns, and at tt about a tenth of q's error reached vout, so q accounts for about 0.1 mV of the tail by that ratio.

   Three attempts on vbpc's decoupling Cbc, each run with ``signoff sim crossings/track_hold.toml step --corner fs``. Attempt 1, ten units (2 pF) in place of five, gave 0.69 mV and 76.1 ns: the kick is smaller but vbpc takes longer to return. Attempt 2, three units, gave 0.30 mV and 55.0 ns. Attempt 3, two units (0.4 pF), gave 0.27 mV and 52.6 ns. One unit gave 0.24 mV but settled later (53.1 ns). With two units the four corners of the specification gave settling of 42.1, 51.6, 55.8 and 32.2 ns and a tail of at most 0.19 mV (ss_hot), and the seven crossings a tail of at most 0.27 mV (fs), all with ``signoff sim`` of the step bench. Two units were not kept. The noise estimate at ff_hot rose from 292.2 to 295.7 uV (vbpc's term from 32 to 40 uV), against a row that is already missed, and the whole run of ``make sim`` then missed model_settling at ff_hot with 15.8%: the transistors settled in 32.2 ns and the model, which holds the bias static, in 37.3 ns (see the real-number model). Five units stay, and crossing_fs_tail stays pending with 0.40 mV.

   After the second noise attempt (N = 1, Cl on vout, 312 uA stages, M3 and M4 at L = 2) and the new bias input, ``make crossings`` on the drawn core gave a tail of 0.42 mV at fs and 0.32 mV at ff_hot_low, with hold crossovers of 25.4 and 25.1 MHz against 30.6 MHz at tt. The first stage lost room there too: A1 fell to 28.9 dB at ff_hot_low and 30.0 dB at fs, and the DC gain at ff_hot_low to 65.0 dB against the 66 dB of dc_gain (70.4 dB before the attempt). The second stage keeps 36.0 dB, so the loss is A1's, from n1 and d2 lifted by the larger M6 current and the longer mirror. A trial on a copy with M6 and M6c at 20/0.5 a unit, ``signoff sim signoff/track_hold.toml gain --schematic`` at tt, ss_hot and ff_hot, raised A1 by 1.1 to 1.2 dB (44.2, 41.0 and 34.0 dB), too little for either row, and it would have moved gm6c and Rz's range; it was not kept. These cases are listed as crossing_fs_tail, crossing_first_stage_gain and crossing_dc_gain.

Switches and phase lines
------------------------

Phase timing with the wider switches
   With S1 widened to 100/400 and S3 to 40/80 and each phase line loaded by three times its main switch gates, the old drivers missed two rows: phases.delay_max_ns was 6.88 ns at tt and 10.44 ns at ss_cold, and phases.nonoverlap_fall_max_ns 5.0 to 8.0 ns, because p1b carries 3.35 pF and its complement lagged p1 by 2.9 ns. The p1 and p2 drivers were scaled to their loads, and each complement now passes three tapered inverters while its phase passes the matching pass gate and two inverters. Every phases row is met at the four corners (delay 2.22 to 4.10 ns, complement skew at most 0.11 ns). The generator's average current rose to 46 to 62 uA, against 20 uA in the current budget, since the lines alone take about 44 uA at 5 MS/s.

Settling with the wider switches
   With the new S1 and S3 the whole-circuit step gave 121.8 ns at tt and 95.1 ns at ss_hot, and the tail at 80 ns was 1.95 mV at tt. Plate A now holds about 0.3 pF, whose charge reaches vout when S3 closes but not c, and the difference decays with the 50 to 60 ns doublet of the comp stage without Rd. Copying the main S1 and S3 sizes into S1r and S3r did not help (129.9 ns at tt). The replica's copy of plate B's load is still sized for about 30 fF, where the switches deck measures C_B at 0.41 to 0.45 pF. In a trial run outside the benches, with an ideal 3 kOhm Rd from c to vout and an ideal 350 Ohm Rz in series with Cc, the same step gave 50.8 ns at tt and 60.5 ns at ss_hot. The kit resistors Rd and Rz and the replica at the new ratio must repeat this.

ADC's switch on vout
   The step and sample decks with the ADC's switch (step_adc, sample_adc) miss in this revision for the same doublet: step_adc.settle_ns 116.4 ns at ss_hot, sample_adc.held_error_mv 10.4 mV at tt and 14.1 mV at ss_hot, worst on the 0.5 V sample after a 1.3 V hold. The capacitance of the switch itself sits on vout and is not matched at c, so the overshoot grows with the switch: in the trial with ideal Rd and Rz, a 60/120 transmission gate gave 2.13% and a 180/360 gate 5.17%, against 0.73% with no switch. The bench switch is therefore 20/40 (about 0.2 kOhm at tt), which in that trial gave 52.9 ns and 1.26% at tt, 63.5 ns and 1.23% at ss_hot, and held errors of 1.95 mV at tt and 1.68 mV at ss_hot.

S1 sized for the source
   Through the benches' 1 kOhm source, vin's own track load distorts the sine before S1 samples it. With S1 and S1r both at NMOS lvt 100/0.15 and PMOS lvt 400/0.35, vin carried 3.45 pF at 0.5 V and 5.84 pF at 1.3 V at tt, mostly the two PMOS channels (140 um2 each) turning on between 0.5 and 0.9 V. The sine bench gave 40.69 dB, second harmonic largest, and the source_delay bench a source_delay_change_ps of 2410 ps, against 2409 ps read from the network's own phase. A delay that changes linearly by that much over the range gives a second harmonic of w dtau / 4, 40.8 dB, so the figure predicts the sine bench. 66 dB needs about 130 ps of change for a linear shape, and at most 33 ps for any shape, which is the source_delay_change row.

   Each trial below is ``signoff sim signoff/track_hold.toml sine --corner tt`` and ``signoff sim signoff/track_hold.toml switches`` at tt and ss_cold, where s1_change is largest, the delay then from track copies in the switches bench, which now form the source_delay bench, on the schematic of the sampler and amp_core extracted. The run folders are named in the last column.

   .. list-table::
      :header-rows: 1

      * - trial
        - S1 NMOS, PMOS
        - S1r NMOS, PMOS
        - sine.sfdr_db, tt
        - s1_change, ss_cold
        - source_delay_change, tt
        - runs
      * - start
        - 100/0.15, 400/0.35
        - as S1
        - 40.69 dB
        - 61.77 Ohm
        - 2410 ps
        - base_sine_tt, base_switches_tt, base_switches_cold
      * - 1
        - 100/0.15, 400/0.35
        - 10/0.15, 40/0.35
        - 45.73 dB
        - 61.77 Ohm
        - 1336 ps
        - t1_sine_tt, t1_switches
      * - 2
        - 400/0.15, 300/0.35
        - 40/0.15, 30/0.35
        - 50.28 dB
        - 64.27 Ohm
        - 862 ps
        - t3_sine_tt, t3_switches, t3_phases
      * - 3
        - 280/0.15, 320/0.35
        - 28/0.15, 32/0.35
        - 48.73 dB
        - 63.99 Ohm
        - 978 ps
        - f_sine_tt, f_switches, f_phases, f_step, f_sample, f_model, f_model3
      * - 4
        - 280/0.15, 320/0.35
        - as S1
        - 43.87 dB
        - 63.99 Ohm, as trial 3
        - not run
        - f2_sine_tt, f2_step, f2_model

   S1r at a tenth of S1 alone gained 5 dB (trial 1), since its channel then leaves vin. A wider NMOS lets the PMOS shrink for the same s1_change, which peaks at ss_cold near 0.85 V, where both channels are weak. Trial 2 was the best sine of all, but with each phase line loaded by three times the main switch's gates, p1's estimated load is 1.81 pF and phases.lead_max_ns was 2.08 ns at ss_hot against 2 ns. Trial 3 keeps p1's estimate at 1.29 pF and p1b's at 2.69 pF, and every phases row holds at the four corners (lead at most 1.89 ns at ss_hot, non-overlap at least 0.64 ns at ff_hot). Its switches rows hold at the four corners: s1_change 11.2 to 64.0 Ohm, S3's time constant at most 142 ps, and source_delay_change 605 to 978 ps against the stretch row's 33 ps. The step rows hold at tt and ss_hot (settling 54.0 and 60.4 ns, 68.3 ns at most over 20 seeds, tail 0.081 mV), and the sample bench gives 1.90 mV at tt and 1.10 mV at ss_hot, against 2.01 and 1.09 mV before (base_sample). sample_adc and step_adc at tt and ss_hot and sequence at tt and ss_cold hold as well (f_sample_adc, f_step_adc, f_sequence).

   Trial 3 was not kept, because the small S1r moves the model's agreement. The step at ss_hot settled in 60.4 ns against 45.0 ns before (base_step), 57.7 ns with trial 1's S1r (t1_step) and 57.6 ns with S1r at half of S1 (h_step), and 44.7 ns with S1r as large as S1 (trial 4). The likely cause is that a smaller S1r leaves less channel and junction charge on plate A' than S1 leaves on plate A, and the model, whose replica steps come from block simulations, does not follow it at every corner: model.settle_error_pct was 35.3% at ss_cold and 3.6% at ss_hot with trial 3, 21.8 and 23.3% with trial 1 (t1_model), against 9.6% at ss_cold before (base_model). With S1r as large as S1 (trial 4) the error at ss_cold was 10.8%, still over the 10% of model_settling, so S1 and S1r stay at the starting sizes.

   Two more ideas were tried outside the benches, on a deck of S1, S1r and both plates alone, which gave the sine bench's figure within 0.1 dB at the start and in trials 1 to 3. pfet_01v8 at L = 0.15 holds about a fifth of the lvt device's channel charge for the same conductance, but it turns on only near 1 V. With NMOS lvt 100/0.3 and PMOS 200/0.15 the sine gave 55.4 dB at tt, while S1's resistance rose to 1.86 kOhm near 0.95 V at ss_cold, where the NMOS is already off and the PMOS not yet on. None of 36 such sizes, NMOS lvt or standard from 300 to 1000 um with PMOS from 200 to 800 um, met 70 Ohm at ss_cold. Equal channel areas of lvt devices (NMOS 700/0.15 and PMOS 300/0.35, S1r 20/0.15 and 10/0.35) gave 53.5 dB with s1_change 59.5 Ohm, the second and third harmonics then about equal: vin's capacitance rises by about 0.7 pF where both channels conduct and falls only slowly as the NMOS turns off.

   A transmission gate therefore cannot reach 66 dB through 1 kOhm with s1_change at most 70 Ohm. Its channel capacitance on vin is that of every channel that conducts, and the lvt PMOS that s1_change needs at ss_cold turns on inside the input range. Trial 3's PMOS is 112 um2, 0.88 pF of gate at ff_hot. With both switches off, the junctions and overlaps of trial 3 change vin's load by only 5 fF over the range at tt (37 fF at the starting sizes, outside the benches), so the channels are the cause. The best sine bench figure was 50.3 dB (trial 2), 48.7 dB with the phase lines' load kept, and 43.9 dB with S1r as large as S1, which the model's agreement at ss_cold still did not allow. 53.5 dB outside the benches needed a 700 um NMOS, whose gates p1's driver is not sized for. The cure is a bootstrapped S1, whose gate follows vin so that its channel charge does not, drawn with small junctions, and S1r built the same way at S1's size, since a smaller S1r moves the settling away from the model. sine_sfdr and source_delay_change stay unmet, at 40.69 dB and 2410 ps at tt.

Layout of amp_core
------------------

Floating dummy capacitors
   The first extracted netlist had the ring of dummy MIM units shorted plate to plate but tied to nothing, and ngspice found a singular matrix at the ring's net in the operating point of the core's gain deck. The ring is now joined on metal4 from unit to unit and tied to vss at the channel, so both plates of every dummy sit on vss and LVS still drops them.

Tap distance in tall rows
   With one tap strip above each row, Magic's full rules reported p-diffusion more than 15 um from an n-tap (LU.3) in the PMOS switch row, whose 12 um fingers put the bottom of the diffusion far below the tap. A trial with other sizes gave the same for n-diffusion in the output row (LU.2), where the 12 um resistor Rd sets the row's height. Every row now has a second tap strip under its devices, joined to the upper tap by local interconnect at the row's left end.

Ground rejection with the extracted core
   With amp_core extracted, the ground bench gave 29.4 dB at tt, where the same branch's schematic (without the estimated wire loads) gives 32.2 dB. The extracted netlist put 5.6 fF from inn to vdd, 3.2 fF to d2, which follows vss through the mirror, and 0.6 fF to vss, together about 0.9% of Cs on plate B against the 0.4% that the plan allows for all of plate B's coupling. A local interconnect shield tied to the tail under M2's gate bus, with the inn track moved next to the rows, brought inn to vdd down to 4.7 fF and gave 29.6 dB. Most of what is left comes from the metal1 straps that join M2's gate contacts just above the source and drain stripes.

MIM array with Cl
   Cl's 15 units were first drawn in columns, like Cc and the replica, in an array of nine columns of five. Cl's tops needed a third bus above the array, and its metal3 riser began 1.0 um above the ring's plates, so ``signoff run signoff/amp_core.toml`` reported capm.2b_a in KLayout and capm.11 in Magic at all three risers. Starting the riser 3 um above the ring cleared both, but the array was then 150 um wide against 94 um for the widest row of devices, and the core measured 48724 um2. The array now has nine rows of five, each row's lines running left to the channel on metal5, and the core measures 37635 um2.

Bottom lines over the plates
   In the first drawing of the rows, each row's bottom line ran on metal5 over the units' top plates. ``signoff extract signoff/amp_core.toml`` then gave 349 fF of wiring from n1 to z in parallel with Cc, where the columns had given 273 fF, and 86 fF in place of 66 fF across the replica. Each bottom line now runs over the gap between rows, clear of the plates, and joins each unit through a via below the gap, because the bottom strip of the unit above leaves no room for one in it. The wiring from n1 to z is 310 fF and across the replica 77 fF.

Real-number model
-----------------

Model settling with linear stages
   The first model bench at tt gave 53.7 ns for the model's step against 43.1 ns on the transistors, 24.6% apart, with ``signoff sim signoff/track_hold.toml model --corner tt`` on the extracted core. The model's parameters of that run, taken as a linear network in python3, gave the hold-loop gain of ``signoff sim`` loop at tt within 2% and 2 degrees at 34 MHz, and the open-loop vout to c ratio with n1 driven within 0.3% of a core deck run the same way at 20 MHz, so the small-signal parts were right. Three causes were found. The plates' capacitances had been measured with every switch open, so the closed S3 and S3r channels were missing from vout and c in hold (0.31 pF on plate A, 0.32 pF on plate A'). The first stage's mirror and cascode poles were missing (6.5 degrees at 30 MHz, 0.63 ns). The pair was a tanh through its small-signal transconductance, and M6 and M6c were linear below the M7 limit, where the measured output stage sinks 1.28 mA at 0.2 V above rest against 0.61 mA for a linear one. M6 pulls vout down hard when the replica's charge lifts c and n1 at p2, and the linear stage missed that dip. The plate capacitances are now taken in hold and the lag is a parameter (13.2% at tt), and the three stages are measured curves on a grid of 33 points (2.6% at tt, 0.6% at ss_cold, 5.6% at ss_hot, 9.4% at ff_hot).

Model settling at ff_hot
   In ``signoff run signoff/track_hold.toml`` the model at ff_hot enters the 0.1% band 3.2 ns after the transistors (37.6 against 34.4 ns), although its hold-loop gain, worked out from the model's parameters of that run as a linear network in python3, is within 4% and 2 degrees of the loop bench's at 33.5 MHz (``signoff sim`` loop at ff_hot). Between 4 and 20 ns the model's c falls up to 32 mV below vout, where the transistors' falls 23 mV, and the difference decays through Rd with about 6 ns. At the hold edge the transistors' c rises 50 mV before vout moves, while in the model S3 and S3r close at one instant, so the model starts the slew without that head start. The row is met with 0.6% to spare. Two attempts to close the gap were not kept. M6's gate to drain (67 fF, measured as the current into vout with n1 driven) taken out of n1's and vout's capacitance and put between them made it 20.8% at ff_hot with the two-unit Cbc of the crossing attempts, against 15.8% without it. Left in both node capacitances as well, it gave 8.6%, which is only the extra 67 fF on vout and not a model of the circuit.

Model settling at ss_cold with N = 1
   With the comp stage at one copy, Cl on vout and the new bias, ``signoff run signoff/track_hold.toml`` gives model.settle_error_pct of 0.25, 9.6, 2.2 and 1.1% (tt, ss_cold, ss_hot, ff_hot). At ss_cold the model enters the 0.1% band 3.9 ns early (36.3 against 40.1 ns). The transistors' vout first dips by about 33 mV for 2 ns after p2 rises, when the replica's charge lifts c and n1 and M6 pulls vout down, and only then slews, at the same 36 V/us as the model. The model's vout does not dip, so its slew starts about 3 ns earlier. The row is met with 0.4% to spare; the dip is not modelled on this revision.

Model SFDR without vin's load
   The model put no capacitance on vin and gave 84.0 dB SFDR at tt for a near-Nyquist sine, where the transistors' held samples of the sine bench, through the same 1 kOhm source, give 40.7 dB with the second harmonic as the spur. The channels of S1 and S1r turn off toward 0.5 V, so vin's load in track rises with vin, and through the source that charge bends vin before it is sampled. The model's vin node now carries the measured load in track and in hold, and on the sine bench's own record it gives 40.73 dB against the transistors' 40.69 dB (``signoff sim signoff/track_hold.toml model_sine --corner tt``). The circuit itself stays far below the stretch figure through 1 kOhm; the datasheet gives its SFDR against the source resistance.

Sine record in the model bench
   The sine bench's record first ran inside the model bench at tt. With the planted fault tail_ratio applied to a copy, ``signoff sim signoff/track_hold.toml model --corner tt`` stopped in sfdr.tcl, because the slowed transistors' held samples were no longer coherent (bin 30 at -29.9 dBc), and the bench exited before printing its settling figures. model_settling_time then had no figure rather than a failing one, so the fault would not have been caught. The record is now the bench model_sine, the same command with -record, and the model bench under the fault prints its figures again.
