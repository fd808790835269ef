Design failures
===============

Each note gives what failed, the cause found, and the fix or the attempts so far. Figures come from ``signoff run signoff/track_hold.toml`` or from ``signoff sim`` of the named bench, on the schematic.

Amplifier
---------

Common-mode and ground rejection
   The first whole run gave a ground rejection of 24.5 dB at tt and 6.9 dB at ff_hot. With nfet_01v8 in the mirror, d2 sat well away from n1, so M1 and M2 ran at different V_SD and their output conductances differed. A common-mode change on the pair then moved n1 by about v_cm (1 - gds2/gds1). M3 and M4 became nfet_01v8_lvt, which puts d2 close to n1.

   The row is still missed (31.9 dB at tt, 24.4 dB at ff_hot). A transient of the ground deck at tt with more nodes saved shows vout moving 435 uV for 20 mV on vss while inn moves 50 uV, and the tail node moving 330 uV. Two attempts were run at tt and not kept: M5 at L = 2 (W = 80 for the same saturation voltage) gave 34.4 dB, and the C_B copy tied to vss in place of vdd left the figure at 32.3 dB. The path from vss to plate B is still being taken apart.

DC gain at ff_hot
   The first whole run gave 55.6 dB at ff_hot. M1 had little V_SD left, because the tail sits at vref plus V_SG1 and n1 at V_GS6, and M4 was near triode. M1 and M2 went to L = 2 (W = 80), the mirror to lvt and vbnc was raised, which gave 63.1 dB, and with M5, M7 and M7c at L = 1 it was 65.5 dB. The gain bench at ff_hot still gave only 30.4 dB for the first stage, and its operating point showed M1 at 0.45 V V_SD against a saturation voltage of 0.30 V. Widening M6 and M6c from 6 um to 8 um a unit lowers n1, and the gain at ff_hot is now 67.5 dB.

Noise at 85 C
   The first whole run estimated 342 to 451 uV, and the sizes since have left it between 394 and 494 uV over the corners (440 uV at tt now). A per-device run of the noise deck at tt shows the output and comp stages in front (M6 164 uV, M6c 158 uV, M7 109 uV, M7c 105 uV), then the bias input device MI1 (119 uV) and the mirror (M3, M4 about 84 uV each). The plan's budget counted only the first stage, and the lvt mirror puts gm3/gm1 near 1.2. No attempt aimed at noise has been made yet.

Compensation stage
------------------

Doublet mismatch from the C_B copy
   The copy of plate B's load in the replica sampler was first sized as a full copy of M2's gate (L = 1.5, W = 36), which made k 9.2% at tt. M2's gate is bootstrapped by the tail, so plate B sees only about 30 fF (beta is 0.97 in the noise bench), while the copy, with its source and body on vdd, showed its whole gate. At W = 4 the copy gave k = -0.96%, and at W = 8 (L = 1) k is 0.00% at tt and within 1% at every corner.

Settling at ss_hot
   The first whole run gave 100.2 ns at ss_hot. With the C_B copy at W = 4 it was 81.3 ns, with a tail of 0.82 mV at 80 ns. With k centred and the wider M6 it is 75.0 ns. The tail is still 0.70 mV at 80 ns, because the doublet's time constant is 50 to 61 ns where the plan allows 30 ns.

Settling under mismatch
   The mismatch rows fail at every drawn corner (up to 181.9 ns at ss_hot). c has no DC feedback, so its offset from vout is the comp stage's input offset (M6 to M6c, M7 to M7c) times its own gain of about 35 dB, and the 20 tt seeds of the step bench put c up to 0.31 V from vout. The largest tail at 80 ns (4.9 mV) goes with that largest offset, because the conductances at c no longer match those at vout and k moves (the gain bench's k_pct spans -11% to +5% over its seeds). The first whole run gave up to 217 ns. The whole run before the C_B copy went to W = 8 and M6 to W = 8 gave 197.3 ns at ss_hot with the c offset spanning -428 to +359 mV at three sigma. After those two changes it is 181.9 ns and -383 to +321 mV. Neither change aimed at mismatch, and none that does has been tried yet. The plan's route is more area in M6, M6c, M7 and M7c and a lower R2.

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

Layout of amp_core
------------------

Floating dummy capacitors
   The first extracted netlist had the ring of dummy MIM units shorted plate to plate but tied to nothing, and ngspice found a singular matrix at the ring's net in the operating point of the core's gain deck. The ring is now joined on metal4 from unit to unit and tied to vss at the channel, so both plates of every dummy sit on vss and LVS still drops them.

Tap distance in tall rows
   With one tap strip above each row, Magic's full rules reported p-diffusion more than 15 um from an n-tap (LU.3) in the PMOS switch row, whose 12 um fingers put the bottom of the diffusion far below the tap. A trial with other sizes gave the same for n-diffusion in the output row (LU.2), where the 12 um resistor Rd sets the row's height. Every row now has a second tap strip under its devices, joined to the upper tap by local interconnect at the row's left end.
