# Track-and-hold for the diagnostics-monitor ADC

A single-ended track-and-hold on SKY130 at 1.8 V for the diagnostics-monitor ADC of an optical-transceiver SoC. It samples laser-bias and photodiode monitor voltages between 0.5 and 1.3 V at 5 MS/s and drives the ADC's 2 pF sampling capacitor, settling to 0.1% within 80 ns of the edge that starts hold.

The amplifier uses separate-stage compensation. A compensation stage, two separate copies of the output stage (N = 0.5), carries Cc from its drain c back to the first-stage output n1, so vout is free of Cc. Rz in series with Cc removes the comp stage's Miller zero, and Rd from c to vout gives c a DC path, so the comp stage's offset stays small and the doublet is damped under mismatch. The loop has no right-half-plane zero, and the output pole is cancelled by the zero at the compensation node c. Cc is built from the same MIM unit cell as the 2 pF load and tracks it by a fixed ratio. A replica sampler on c gives c the same charge steps that the flip-around sampler gives vout, so the pole and zero stay matched through every phase edge.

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
   |  | M1, M2 lvt pair, M1c |         | M6c, M7c, Cc (4 pF)    | |
   |  | M3, M4 cascoded load |<--------+ Rz, Rd from c to vout  |<---- vin
   |  | M6, M7 output        |   Cc    | replica 2 pF, S1r-S3r  | |
   |  +--+---------+------+--+         +------------------------+ |
   +-----|---------|------|---------------------------------------+
    vref |     inn |  out |
         |    +----+------+------------------------+
         |    | sampler: Cs 1 pF, S1 vin to A (p1) |
         |    | S2 B to out (p1a), S3 A to out (p2)|
 vin ----|--->+------------------------------------+----> vout ---- 2 pF (ADC)
```

![amp_core as drawn by layout/amp_core.tcl: replica switches, mirror, output and comp stages with Rz and Rd, PMOS sources, input pair, n1 cascode, PMOS switches and the MIM array of Cc and the replica](doc/amp_core_layout.png)

In track (clk high) S1 joins plate A to vin and S2 closes the amplifier in unity gain with plate B on its inverting input, so B settles to vref plus the amplifier's offset. p1a falls first and opens S2, which fixes the charge on B, then p1 opens S1. After the non-overlap gap p2 closes S3, which joins plate A to vout, and the loop drives vout to the sampled vin with the offset cancelled. vout returns to vref in every track phase, so every hold is a rising step of up to 0.8 V.

## Ports

| port | direction | range | use |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one vss for the whole block |
| vin | input | 0.5 to 1.3 V | monitor voltage; loaded in track by Cs and its replica, 2 pF in all |
| vref | input | 0.5 V | quiet reference from the ADC's low reference; track level and input common mode |
| iref | input | 10 uA into the pin | reference current |
| clk | input | CMOS, 5 MHz, 50% duty | high is track, low is hold |
| en | input | CMOS | low stops every bias current and parks the phases in track; vout is valid from the hold started by the second falling clk edge after en rises |
| vout | output | 0.5 to 1.3 V | drives the ADC's 2 pF sampling capacitor |

The ADC's sampling capacitor may leave vout to convert, but only to come back in track: it must reconnect before clk falls, precharged to vref. A jump on vout that does not reach c decays with the doublet time constant, not with the loop, so a capacitor that rejoins vout in hold at its old value spoils that sample. The step_adc and sample_adc benches drive the load through such a switch.

## Results

Every figure below comes from the whole run of `signoff run signoff/track_hold.toml` on this revision, the run that `make sim` and CI make. amp_core is simulated extracted from its layout (capacitance only), and bias_mirror, sampler and phase_gen from their schematics. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors at the kit's corners as the specification sets them. Mismatch figures are the worst of 20 fixed seeds at each drawn corner. The noise row is an estimate from .noise in hold and in track plus sampled kT/C at 85 C, because ngspice has no periodic noise analysis. The limits are the specification's.

| row | bench figure | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| settling | step.settle_ns | at most 80 ns | 43.1 | 51.8 | 57.7 | 34.4 | met |
| overshoot | step.overshoot_pct | at most 2% | 0.00002 | 0.00002 | 0.00001 | 0.0048 | met |
| settling under mismatch | step.settle_ns, 20 seeds | at most 80 ns | 47.8 | 56.3 | 62.2 | not drawn | met |
| overshoot under mismatch | step.overshoot_pct, 20 seeds | at most 2% | 0.0001 | 0.00003 | 0.0005 | not drawn | met |
| hold phase margin | loop.pm_hold_deg | at least 70 deg | 82.4 | 83.9 | 83.8 | 80.7 | met |
| track phase margin | loop.pm_track_deg | at least 60 deg | 73.7 | 74.1 | 72.7 | 73.3 | met |
| DC gain | gain.gain_db | at least 66 dB | 84.5 | 91.4 | 80.6 | 74.7 | met |
| ground rejection | ground.rejection_db | at least 35 dB | 28.5 | 25.0 | 37.9 | 34.7 | missed |
| noise at 85 C | noise.out_noise_uv | at most 200 uV | 278.1 | 264.7 | 264.7 | 292.2 | missed |
| power | power.supply_mw | at most 2.5 mW | 1.73 | | | | met |
| function | sample.held_error_mv | at most 4 mV | 1.94 | 1.51 | 1.13 | 2.55 | met |
| function from enable | sequence.held_error_mv | at most 4 mV | 1.98 | | | | met |
| offset (stretch) | offset.offset_mv, sigma of 30 seeds | at most 2 mV | 0.044 | | | | met |
| model settling | model.settle_error_pct | at most 10% | 2.6 | 0.6 | 5.6 | 9.4 | met |
| SFDR (stretch) | model.sfdr_db | at least 66 dB | 83.8 | 68.7 | 77.5 | 91.2 | met |

The model rows come from the model bench: block simulations on the extracted core and the schematics set the real-number model's parameters at each corner, the step bench's deck runs on the transistors beside it, and the model runs the same step (44.2, 52.1, 60.9 and 37.6 ns against 43.1, 51.8, 57.7 and 34.4 ns) and a 0.4 V sine at 2.490 MHz through the ADC's switch. [doc/model.rst](doc/model.rst) describes the model and its long records, and [doc/datasheet.rst](doc/datasheet.rst) is the datasheet.

The project's own rows, from the design review:

| row | bench figure | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|---|
| switch resistance | switches.ron_max_kohm | at most 3 kOhm | 0.10 | 0.32 | 0.17 | 0.07 | met |
| change of S1's resistance | switches.s1_change_ohm | at most 70 Ohm | 9.2 | 61.8 | 17.9 | 4.3 | met |
| S3 time constant | switches.s3_tau_ps | at most 265 ps | 41.0 | 118.9 | 72.5 | 26.8 | met |
| headroom of M5, M7, M7c | switches.headroom_mv | at least 0 mV | 322.7 | 109.1 | 122.0 | 484.4 | met |
| gain at vout 1.3 V | gain.gain_1v3_db | at least 60 dB | 84.7 | 90.3 | 78.2 | 75.4 | met |
| first-stage gain A1 | gain.a1_db | at least 46 dB | 47.4 | 54.3 | 43.9 | 37.7 | missed at ss_hot and ff_hot |
| doublet match k | gain.k_pct | within 1% | 0.07 | 0.14 | 0.09 | 0.03 | met |
| c offset, three sigma, 20 seeds | gain.c_offset_mv | within 100 mV | 17.4 | 21.1 | 18.0 | not drawn | met |
| settling tail at 80 ns | step.tail_mv | at most 0.3 mV | 0.08 | 0.05 | 0.25 | 0.14 | met |
| Rd | loop_ends.rd_ohm | 2 to 4 kOhm | 3046 | 3438 | 3438 | 2621 | met |
| Rz times gm6c | loop_ends.rz_gm6c | 0.7 to 1.3 | 1.00 | 1.28 | 1.01 | 0.78 | met |
| hold PM, Rd at 2 kOhm | loop_ends.pm_hold_rd_2k_deg | at least 75 deg | 80.4 | 82.8 | 81.9 | 78.2 | met |
| hold PM, Rd at 4 kOhm | loop_ends.pm_hold_rd_4k_deg | at least 75 deg | 80.9 | 82.7 | 82.2 | 79.1 | met |
| hold PM, Rz at 0.7/gm6c | loop_ends.pm_hold_rz_low_deg | at least 75 deg | 79.4 | 80.8 | 80.8 | 78.1 | met |
| hold PM, Rz at 1.3/gm6c | loop_ends.pm_hold_rz_high_deg | at least 75 deg | 81.9 | 82.8 | 83.3 | 80.9 | met |
| track PM, ADC's capacitor away | loop.pm_track_unloaded_deg | at least 60 deg | 86.5 | 85.8 | 88.5 | 90.1 | met |
| settling, ADC's switch on vout | step_adc.settle_ns | at most 80 ns | 47.9 | 50.3 | 58.4 | 45.8 | met |
| overshoot, ADC's switch on vout | step_adc.overshoot_pct | at most 2% | 0.18 | 0.12 | 0.16 | 0.36 | met |
| function, ADC's switch on vout | sample_adc.held_error_mv | at most 4 mV | 1.61 | 0.98 | 0.48 | 2.22 | met |
| model's settling | model.settle_ns | at most 80 ns | 44.2 | 52.1 | 60.9 | 37.6 | met |
| p1a lead | phases.lead_min_ns | 0.3 to 2 ns | 1.01 | 1.23 | 1.58 | 0.85 | met |
| non-overlap, p1 to p2 | phases.nonoverlap_fall_min_ns | 0.5 to 3 ns | 1.09 | 1.57 | 1.62 | 0.89 | met |
| non-overlap, p2 to p1 | phases.nonoverlap_rise_min_ns | at least 0.5 ns | 1.06 | 1.48 | 1.61 | 0.87 | met |
| clk fall to p2 | phases.delay_max_ns | at most 5 ns | 2.72 | 3.73 | 4.10 | 2.22 | met |

loop_ends runs on the core's schematic leaves, because it alters Rd and Rz by name. The mismatch rows are drawn at tt and both slow corners, as the specification sets them.

`signoff run signoff/amp_core.toml` judges the drawn core alone: KLayout's DRC and Magic's DRC with no error, netgen LVS with 82 devices and 15 ports matched, and dc_gain extracted from 74.6 dB (ff_hot) to 91.6 dB against 66 dB. The core measures 37437 um2.

Each planted fault is a patch applied to a copy. In track_hold.toml the p1a predriver wired to p1's source is caught by the phase lead row, and the PMOS master drawn at the tail's full size (the tail mirror ratio 1 in place of 4, every vbp branch at about a quarter of its current) moves the model's parameters and is caught by the model's settling row (114 to 144 ns over the corners). In amp_core.toml the tap strips' diffusion contacts left out of the layout script are caught by LVS.

Every row that is not met stands in signoff/pending with its worst figure and the reason, and the run prints that list. doc/failures.rst records what was tried, doc/design_review.rst the faults found in the plan and the run that covers each, and doc/crossings.rst the runs at the crossing corners outside CI.

## Release

`signoff run signoff/track_hold.toml --release`, run once on this revision, ends in SIGNOFF FAIL. The release bars allow nothing open, and three rows of the specification stand open. Each has three recorded attempts in doc/failures.rst, but none has the out_of_reach entry in the locked limits that would let it stand at a release, which only a review can add.

| row | worst figure | limit | reason |
|---|---|---|---|
| ground_rejection | 25.0 dB at ss_cold, 28.5 dB at tt | at least 35 dB | the pair's bodies on vdd move the tail by a fifth of vss, and M2's gate capacitance couples it to plate B; the n1-side cascode, a second cascode on d2 and a filtered NMOS bias were tried |
| noise | 292.2 uV at ff_hot, 278.1 uV at tt, 85 C | at most 200 uV | the second stages give 143 uV in hold at tt; a smaller pair with N = 0.5, bias filters and M6 at lower gm/Id were tried, and none kept the other rows |
| first_stage_gain | 37.7 dB at ff_hot, 43.9 dB at ss_hot | at least 46 dB | M1 and M1c share 0.50 V between the tail and n1 at ff_hot against saturation voltages of 0.19 V each |

signoff/pending also lists two items of the project's own, from `make crossings` outside CI: the settling tail at fs (0.40 mV) and the first-stage gain at the fast-PMOS crossings.

## Running it

The project needs ngspice, xschem, Magic, netgen, KLayout, Verilator, tclsh with tcllib, make, gnuplot for the plots, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command, which is installed with the machine and not part of this repository. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole sign-off (netlists from the schematics, the drawn core from layout/amp_core.tcl, then every configuration in signoff/ with every bench at every corner):

    make sim

Run the unit tests of the measurement scripts:

    make test

`signoff sim signoff/track_hold.toml BENCH --corner tt` runs one bench at one corner while designing. `make layout` builds build/layout/amp_core.gds alone. `make model` runs the model bench at the four corners and then the model's long records, outside CI (see doc/model.rst). `make plots` draws the datasheet's plots into doc/plots from the last `make sim`. `make crossings` runs each block's shortest bench at the crossing corners of crossings/track_hold.toml, outside CI, and prints their table (see doc/crossings.rst). .ci/run installs what is missing, builds every netlist, runs the tests and then the whole sign-off. On a clean clone with an empty HOME on 8 cores, .ci/run took 8 min 23 s in all, of which the benches of signoff/track_hold.toml took 324 s and its planted faults 133 s. .ci/run prints signoff/pending at the end, the list of what is still open.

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
