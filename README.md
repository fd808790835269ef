# Track-and-hold for the diagnostics-monitor ADC

A single-ended track-and-hold on SKY130 at 1.8 V for the diagnostics-monitor ADC of an optical-transceiver SoC. It samples laser-bias and photodiode monitor voltages between 0.5 and 1.3 V at 5 MS/s and drives the ADC's 2 pF sampling capacitor, settling to 0.1% within 80 ns of the edge that starts hold.

The amplifier uses separate-stage compensation. A compensation stage, one separate copy of the output stage (N = 1), carries Cc from its drain c back to the first-stage output n1, so vout is free of Cc. Rz in series with Cc removes the comp stage's Miller zero, and Rd from c to vout gives c a DC path, so the comp stage's offset stays small and the doublet is damped under mismatch. The loop has no right-half-plane zero, and the output pole is cancelled by the zero at the compensation node c. Cc (5 pF) is built from the same MIM unit cell as the 2 pF load and as Cl, 3 pF from vout to vss inside the core, so Cc equals the whole 5 pF load and tracks it by a fixed ratio. A replica sampler on c gives c the same charge steps that the flip-around sampler gives vout, so the pole and zero stay matched through every phase edge.

```
            iref    en                       clk
              |      |                        |
        +-----v------v----+          +--------v--------+
        |   bias_mirror   |          |    phase_gen    |  p1 p1b p1a p1ab p2 p2b
        +--+-----+-----+--+          +--------+--------+
       vbp |vbnc | vbpc|                      | to every switch
   +-------v-----v-----v------------------------------------------+
   | amp_core (drawn)                                             |
   |  +----------------------+   n1    +------------------------+ |
   |  | ota                  +-------->| comp_stage             | |
   |  | M1, M2 lvt pair, M1c |         | M6c, M7c, Cc 5 pF      | |
   |  | M3, M4 cascoded load |<--------+ Rz, Rd, Cl 3 pF on out |<---- vin
   |  | M6, M7 output        |   Cc    | replica 1 pF, S1r-S3r  | |
   |  +--+---------+------+--+         +------------------------+ |
   +-----|---------|------|---------------------------------------+
    vref |     inn |  out |
         |    +----+------+------------------------+
         |    | sampler: Cs 1 pF, S1 vin to A (p1) |
         |    | S2 B to out (p1a), S3 A to out (p2)|
 vin ----|--->+------------------------------------+----> vout ---- 2 pF (ADC)
```

![amp_core as drawn by layout/amp_core.tcl: replica switches, mirror, output and comp stages with Rz and Rd, PMOS sources, input pair, n1 cascode, PMOS switches and the MIM array of Cc, Cl and the replica](doc/amp_core_layout.png)

In track (clk high) S1 joins plate A to vin and S2 closes the amplifier in unity gain with plate B on its inverting input, so B settles to vref plus the amplifier's offset. p1a falls first and opens S2, which fixes the charge on B, then p1 opens S1. After the non-overlap gap p2 closes S3, which joins plate A to vout, and the loop drives vout to the sampled vin with the offset cancelled. vout returns to vref in every track phase, so every hold is a rising step of up to 0.8 V.

## Ports

| port | direction | range | use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one vss for the whole block |
| vin | input | 0.5 to 1.3 V | monitor voltage; in track it carries Cs, the replica's 1 pF and the channels of S1 and S1r, 3.4 to 6.2 pF over the range and the corners, more at 1.3 V, where the PMOS channels are fully on; 0.45 to 0.55 pF in hold |
| vref | input | 0.5 V | quiet reference from the ADC's low reference; track level and input common mode |
| iref | input | 10 uA into the pin | reference current from a PMOS source on vdd; the pin sits one V_GS above vss, at least 0.88 V below vdd |
| clk | input | CMOS, 5 MHz, 50% duty | high is track, low is hold |
| en | input | CMOS | low stops every bias current and parks the phases in track; vout is valid from the hold started by the second falling clk edge after en rises |
| vout | output | 0.5 to 1.3 V | drives the ADC's 2 pF sampling capacitor |

vin's load is printed by the vin_load bench, a 1 MHz AC run with vin driven stiffly through an ammeter at nine levels, and the figures above are from `signoff sim signoff/track_hold.toml vin_load` at the four corners on this revision, amp_core extracted. The bench has no row, so the whole run does not run it.

The ADC's sampling capacitor may leave vout to convert, but only to come back in track: it must reconnect before clk falls, precharged to vref. A jump on vout that does not reach c decays with the doublet time constant, not with the loop, so a capacitor that rejoins vout in hold at its old value spoils that sample. The step_adc and sample_adc benches drive the load through such a switch, and the rows with the ADC's switch hold for it alone: an lvt transmission gate of NMOS 20/0.15 um and PMOS 40/0.35 um, each gate driven by a kit inv_2 and inv_8 in series, which leaves vout 1 ns after clk rises and rejoins it 25 ns before clk falls. A weaker switch lengthens the settling, because its resistance in series with the 2 pF moves the load that vout sees away from the one that Cc and Cl track, and the doublet's tail then sets the settling. An lvt gate of an eighth of that width (NMOS 2.5/0.15 um, PMOS 5/0.35 um) misses 80 ns at ss_hot in a trial run outside the benches, amp_core extracted, though plain RC sizing would accept it for an 80 ns window. The benches run only the switch named here.

## Results

Every figure below comes from the whole run of `signoff run signoff/track_hold.toml` on this revision, the run that `make sim` and CI make. amp_core is simulated extracted from its layout (capacitance only), and bias_mirror, sampler and phase_gen from their schematics. Every bench feeds iref from a kit PMOS mirror on vdd, the way the SoC's bias generator does. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors at the kit's corners as the specification sets them. Mismatch figures are the worst of 20 fixed seeds at each drawn corner. The noise row is an estimate from .noise in hold and in track at 85 C, because ngspice has no periodic noise analysis. The limits are the specification's.

| row | bench figure | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| settling | step.settle_ns | at most 80 ns | 51.7 | 40.1 | 45.0 | 49.3 | met |
| overshoot | step.overshoot_pct | at most 2% | 0.323 | 0.0171 | 0.0771 | 0.308 | met |
| settling under mismatch | step.settle_ns, 20 seeds | at most 80 ns | 54.5 | 46.3 | 59.2 | not drawn | met |
| overshoot under mismatch | step.overshoot_pct, 20 seeds | at most 2% | 0.457 | 0.104 | 0.151 | not drawn | met |
| hold phase margin | loop.pm_hold_deg | at least 70 deg | 79.3 | 81.1 | 81.3 | 77.6 | met |
| track phase margin | loop.pm_track_deg | at least 60 deg | 71.5 | 71.7 | 70.9 | 71.0 | met |
| DC gain, vout at 0.9 V | gain.gain_db | at least 66 dB | 80.3 | 89.0 | 76.5 | 69.4 | met |
| ground rejection, vdd moving with vss | ground.rejection_db | at least 35 dB | 27.2 | 24.9 | 40.2 | 41.3 | missed at tt and ss_cold, and at ss_hot and ff_hot with vdd held |
| noise at 85 C | noise.out_noise_uv | at most 200 uV | 193.5 | 181.8 | 181.8 | 204.5 | missed at ff_hot |
| power | power.supply_mw | at most 2.5 mW | 1.91 | | | | met |
| function | sample.held_error_mv | at most 4 mV | 2.01 | 1.52 | 1.09 | 2.50 | met |
| function from enable | sequence.held_error_mv | at most 4 mV | 2.11 | | | | met |
| offset (stretch) | offset.offset_mv, sigma of 30 seeds | at most 2 mV | 0.077 | | | | met |
| model settling | model.settle_error_pct | at most 10% | 0.25 | 9.6 | 2.2 | 1.1 | met |
| SFDR (stretch) | model.sfdr_db | at least 66 dB | 40.5 | 36.8 | 41.3 | 47.7 | missed, gates nothing |

The model rows come from the model bench: block simulations on the extracted core and the schematics set the real-number model's parameters at each corner, the step bench's deck runs on the transistors beside it, and the model runs the same step (51.6, 36.3, 46.0 and 49.8 ns against 51.7, 40.1, 45.0 and 49.3 ns) and a 0.4 V sine at 2.490 MHz through the 1 kOhm source and the ADC's switch.

The model's vin node now carries vin's own load from a block simulation, so model.sfdr_db through the benches' 1 kOhm source prints below the stretch figure of 66 dB at every corner, where it gave 84.0, 68.3, 77.3 and 91.9 dB while vin had no load. The row is a stretch row and gates nothing, as the design review (R33) accepts; what limits it is the input's nonlinear charge through the source, not the amplifier, and the datasheet gives SFDR against the source resistance. [doc/model.rst](doc/model.rst) describes the model and its long records, and [doc/datasheet.rst](doc/datasheet.rst) is the datasheet.

The noise figure keeps the form in which the charge frozen on plate B when p1a falls, v(A) - v(B)/beta, is taken from .noise in track, because the older form (sampled kT/(beta Cs) added to the track noise at vout) counts S2's noise twice. The noise bench prints both: at tt the kept form gives 193.5 uV and the older one 212.6 uV. The datasheet's noise section gives the derivation.

The project's own rows, from the design review:

| row | bench figure | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| switch resistance | switches.ron_max_kohm | at most 3 kOhm | 0.10 | 0.32 | 0.17 | 0.07 | met |
| change of S1's resistance | switches.s1_change_ohm | at most 70 Ohm | 9.2 | 61.8 | 17.9 | 4.3 | met |
| S3 time constant | switches.s3_tau_ps | at most 265 ps | 41.7 | 120.8 | 73.6 | 27.3 | met |
| saturation of every device meant to saturate | switches.headroom_mv | at least 0 mV | 55.5 (M4) | 53.2 (MNS) | 53.4 (M1) | 17.6 (M1c) | met |
| reference pin's margin | reference.reference_margin_mv | at least 350 mV | 1108 | 879 | 937 | 1328 | met |
| gain at vout 1.3 V | gain.gain_1v3_db | at least 60 dB | 80.6 | 87.8 | 74.0 | 70.3 | met |
| first-stage gain A1 | gain.a1_db | at least 46 dB | 43.6 | 52.2 | 40.3 | 32.8 | missed at tt, ss_hot and ff_hot |
| doublet match k | gain.k_pct | within 1% | 0.03 | 0.09 | 0.04 | -0.003 | met |
| c offset, three sigma, 20 seeds | gain.c_offset_mv | within 100 mV | -19.4 to 20.7 | -23.9 to 25.6 | -20.1 to 21.4 | not drawn | met |
| settling tail at 80 ns | step.tail_mv | at most 0.3 mV | 0.046 | 0.031 | 0.148 | 0.161 | met |
| Rd | loop_ends.rd_ohm | 2 to 4 kOhm | 2400 | 2708 | 2708 | 2067 | met |
| Rz times gm6c | loop_ends.rz_gm6c | 0.7 to 1.3 | 0.95 | 1.24 | 0.96 | 0.74 | met |
| hold PM, Rd at 2 kOhm | loop_ends.pm_hold_rd_2k_deg | at least 75 deg | 79.0 | 81.5 | 80.8 | 76.7 | met |
| hold PM, Rd at 4 kOhm | loop_ends.pm_hold_rd_4k_deg | at least 75 deg | 79.3 | 81.1 | 81.1 | 77.7 | met |
| hold PM, Rz at 0.7/gm6c | loop_ends.pm_hold_rz_low_deg | at least 75 deg | 77.9 | 79.5 | 79.7 | 76.5 | met |
| hold PM, Rz at 1.3/gm6c | loop_ends.pm_hold_rz_high_deg | at least 75 deg | 80.6 | 81.5 | 82.5 | 79.8 | met |
| track PM, ADC's capacitor away | loop.pm_track_unloaded_deg | at least 60 deg | 75.3 | 73.7 | 75.4 | 76.9 | met |
| settling, ADC's switch on vout (see Ports) | step_adc.settle_ns | at most 80 ns | 57.4 | 56.7 | 67.1 | 53.3 | met |
| overshoot, ADC's switch on vout (see Ports) | step_adc.overshoot_pct | at most 2% | 0.63 | 0.24 | 0.34 | 0.60 | met |
| function, ADC's switch on vout (see Ports) | sample_adc.held_error_mv | at most 4 mV | 1.94 | 1.27 | 0.70 | 2.45 | met |
| function from enable, ss_cold | sequence.held_error_mv | at most 4 mV | | 1.56 | | | met |
| model's settling | model.settle_ns | at most 80 ns | 51.6 | 36.3 | 46.0 | 49.8 | met |
| sine SFDR on the transistors (stretch) | sine.sfdr_db | at least 66 dB | 40.69 | | | | missed, gates nothing |
| model's SFDR against the transistors | model_sine.sine_agreement_db | at most 3 dB | 0.04 | | | | met |
| change of (R_source + R_on) C over vin's range (stretch) | source_delay.source_delay_change_ps | at most 33 ps | 2410 | 2553 | 2306 | 1525 | missed, gates nothing |
| p1a lead | phases.lead_min_ns | 0.3 to 2 ns | 1.01 | 1.23 | 1.58 | 0.85 | met |
| non-overlap, p1 to p2 | phases.nonoverlap_fall_min_ns | 0.5 to 3 ns | 1.09 | 1.57 | 1.62 | 0.89 | met |
| non-overlap, p2 to p1 | phases.nonoverlap_rise_min_ns | at least 0.5 ns | 1.06 | 1.48 | 1.61 | 0.87 | met |
| clk fall to p2 | phases.delay_max_ns | at most 5 ns | 2.72 | 3.73 | 4.10 | 2.22 | met |

The two sine rows run at tt alone, where the model's agreement is judged. On the sine bench's record the model's held samples lie within 0.65 mV of the transistors' and its second harmonic within 0.5 degrees of theirs.

The saturation row takes the core's devices (M1, M2, M1c, M3, M4, M3c, M4c, M5, M6, M6c, M7, M7c) by replicas of one unit each on copies of their node voltages, since the extracted core's devices cannot be read by name, and the bias devices by name, in hold with vout at 0.5 and at 1.3 V and for M5 also at the start of track. The device with the least margin is in parentheses. loop_ends runs on the core's schematic leaves, because it alters Rd and Rz by name. The mismatch rows are drawn at tt and both slow corners, as the specification sets them.

`signoff run signoff/amp_core.toml` judges the drawn core alone: KLayout's DRC and Magic's DRC with no error, netgen LVS with 84 devices and 15 ports matched, and dc_gain extracted from 70.2 dB (ff_hot) to 89.9 dB against 66 dB. The core measures 37597 um2.

Each planted fault is a patch applied to a copy. In track_hold.toml the p1a predriver wired to p1's source is caught by the phase lead row, and the PMOS master drawn at the tail's full size (the tail mirror ratio 1 in place of 5, every vbp branch at a fifth of its current) moves the model's parameters and is caught by the model's settling row. In amp_core.toml the tap strips' diffusion contacts left out of the layout script are caught by LVS.

Every row that is not met stands in signoff/pending with its worst figure and the reason, and the run prints that list. doc/failures.rst records what was tried, doc/design_review.rst the faults found in the plan and the run that covers each, and doc/crossings.rst the runs at the crossing corners outside CI.

## Release

`signoff run signoff/track_hold.toml --release` ends in SIGNOFF FAIL on this revision, because the release bars allow nothing open and three rows stand open. None has the out_of_reach entry in the locked limits that would let it stand at a release, which only a review can add.

| row | worst figure | limit | reason |
|---|---|---|---|
| ground_rejection | 24.9 dB at ss_cold, 27.2 dB at tt, vdd moving with vss | at least 35 dB | the body effect of the pair's well and the pair's drains riding on vss give terms of opposite sign whose balance moves with the corner; four attempts are recorded, and the last, the well divided between vdd and the quiet inp, reached 28.3 dB at worst but took most of the settling tail's margin and was not kept; a second drain cascode has no room at the hot corners |
| noise | 204.5 uV at ff_hot, 85 C | at most 200 uV | the second stages give about half the noise power; N = 1 with Cc equal to the whole 5 pF load cut the estimate from 292.2 uV, and the bound at the settling these sizes keep is about 208 uV |
| first_stage_gain | 32.8 dB at ff_hot, 40.3 dB at ss_hot, 43.6 dB at tt | at least 46 dB | M1 and M1c share the room between the tail and n1, and the second noise attempt lifted n1 and d2 |

signoff/pending also lists four items of the project's own, from `make crossings` outside CI: the settling tail at fs and ff_hot_low, the first-stage gain at five crossings, the DC gain at ff_hot_low (65.0 dB) and the saturation of M1 at fs and MNS at sf. It also lists the three stretch rows that the input's own load leaves unmet through the 1 kOhm source, sfdr, sine_sfdr and source_delay_change, which gate nothing. Transmission gates sized for the source reached about 50 dB in trials, and a bootstrapped S1 is the cure named in the design failures (S1 sized for the source).

## Running it

The project needs ngspice, xschem, Magic, netgen, KLayout, Verilator, tclsh with tcllib, make, gnuplot for the plots, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command, which is installed with the machine and not part of this repository. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole sign-off (netlists from the schematics, the drawn core from layout/amp_core.tcl, then every configuration in signoff/ with every bench at every corner):

    make sim

Run the unit tests of the measurement scripts:

    make test

`signoff sim signoff/track_hold.toml BENCH --corner tt` runs one bench at one corner while designing. `make layout` builds build/layout/amp_core.gds alone. `make model` runs the model bench at the four corners and then the model's long records, outside CI (see doc/model.rst). `make sfdr` runs the sine bench at tt through 1 kOhm, 300 and 100 Ohm and at ss_cold and ss_hot through 1 kOhm, and the vin_load bench at the four corners, outside CI, and writes their table to build/sfdr/results.txt (about 9 minutes with two simulations at a time; see the datasheet, input through the source). `make plots` draws the datasheet's plots into doc/plots from the last `make sim`. `make crossings` runs each block's shortest bench at the crossing corners of crossings/track_hold.toml, outside CI, and prints their table (see doc/crossings.rst). .ci/run installs what is missing, builds every netlist, runs the tests and then the whole sign-off. On a clean clone of 04bfdff with an empty HOME on 8 cores, .ci/run took 18 min 56 s in all, of which the benches of signoff/track_hold.toml took 727 s and its planted faults 228 s. Its longest single jobs in the whole run of `make sim` at 0402a81, whose benches and circuit 04bfdff keeps, were model_sine at tt (271 s), the model bench at ff_hot (196 s) and the sine bench (160 s). .ci/run prints signoff/pending at the end, the list of what is still open.

## Contents

| folder | contents |
|---|---|
| xschem | leaf schematics: bias_mirror, ota, comp_stage, sampler, phase_gen |
| spice | amp_core and track_hold, hand-written above the leaves |
| layout | the Magic script that draws amp_core, and the script that renders its snapshot |
| benches | one ngspice deck for each bench, the model bench's block decks in benches/model, the core-only gain deck, and the shared load and clock driver |
| model | the real-number SystemVerilog model and its Verilator bench |
| tools | Tcl measurement scripts that the benches' post steps run, the model bench, the model's runner and records, and the plot script |
| tests | tcltest tests of the measurement scripts and the model, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the sign-off configurations, the locked limits and the pending list |
| crossings | the configuration of the crossing corners run by `make crossings` |
| doc | datasheet with its plots, the model, design review, design failures, crossing runs and the layout snapshot |
