# Track-and-hold for the diagnostics-monitor ADC

A single-ended track-and-hold on SKY130 at 1.8 V for the diagnostics-monitor ADC of an optical-transceiver SoC. It samples laser-bias and photodiode monitor voltages between 0.5 and 1.3 V at 5 MS/s and drives the ADC's 2 pF sampling capacitor, settling to 0.1% within 80 ns of the edge that starts hold.

The amplifier uses separate-stage compensation. A compensation stage, a full copy of the output stage, carries Cc from its drain back to the first-stage output n1, so vout is free of Cc. The loop has no right-half-plane zero, and the output pole is cancelled by the zero at the compensation node c. Cc is built from the same MIM unit cell as the 2 pF load and tracks it by a fixed ratio. A replica sampler on c gives c the same charge steps that the flip-around sampler gives vout, so the pole and zero stay matched through every phase edge.

```
            iref    en                       clk
              |      |                        |
        +-----v------v----+          +--------v--------+
        |   bias_mirror   |          |    phase_gen    |  p1 p1b p1a p1ab p2 p2b
        +---+---------+---+          +--------+--------+
            | vbp     | vbnc                  | to every switch
   +--------v---------v-------------------------------------------+
   | amp_core                                                     |
   |  +----------------------+   n1    +------------------------+ |
   |  | ota                  +-------->| comp_stage             | |
   |  | M1, M2 lvt pair      |         | M6c, M7c, Cc (2 pF)    | |
   |  | M3, M4 cascoded load |<--------+ replica Cs, S1r to S3r |<---- vin
   |  | M6, M7 output        |   Cc    +------------------------+ |
   |  +--+---------+------+--+                                    |
   +-----|---------|------|---------------------------------------+
    vref |     inn |  out |
         |    +----+------+------------------------+
         |    | sampler: Cs 1 pF, S1 vin to A (p1) |
         |    | S2 B to out (p1a), S3 A to out (p2)|
 vin ----|--->+------------------------------------+----> vout ---- 2 pF (ADC)
```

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

The ADC's sampling capacitor may leave vout to convert, but only to come back in track: it must reconnect before clk falls, precharged to vref. A jump on vout that does not reach c decays with the doublet time constant, not with the loop, so a capacitor that rejoins vout in hold at its old value spoils that sample. No bench has the ADC's switch yet.

## Results

Figures at the typical corner (tt, 1.8 V, 27 C) from the whole run of `signoff run signoff/track_hold.toml` on this revision, every one from the schematic (no block is drawn yet), each named by its bench. The limits are the specification's. The noise row is an estimate from .noise in hold and in track plus sampled kT/C at 85 C, because ngspice has no periodic noise analysis.

| row | bench figure | limit | tt | status |
|---|---|---|---|---|
| settling | step.settle_ns | at most 80 ns | 38.96 ns | met |
| overshoot | step.overshoot_pct | at most 2% | 0.049% | met |
| settling under mismatch | step.settle_ns, 20 seeds | at most 80 ns | 38.6 to 166.5 ns, 10 seeds over | missed |
| overshoot under mismatch | step.overshoot_pct, 20 seeds | at most 2% | up to 1.25% | met at tt, missed at ss_hot |
| hold phase margin | loop.pm_hold_deg | at least 70 deg | 80.8 deg | met |
| track phase margin | loop.pm_track_deg | at least 60 deg | 70.2 deg | met |
| DC gain | gain.gain_db | at least 66 dB | 74.9 dB | met |
| ground rejection | ground.rejection_db | at least 35 dB | 31.9 dB | missed |
| noise at 85 C | noise.out_noise_uv | at most 200 uV | 440 uV | missed |
| power | power.supply_mw | at most 2.5 mW | 1.26 mW | met |
| function | sample.held_error_mv | at most 4 mV | 1.86 mV | met |
| function from enable | sequence.held_error_mv | at most 4 mV | 1.91 mV | met |
| offset (stretch) | offset.offset_mv, sigma of 30 seeds | at most 2 mV | 0.89 mV | met |
| model settling | model.settle_error_pct | at most 10% | none | no model yet |
| SFDR (stretch) | model.sfdr_db | at least 66 dB | none | no model yet |

The project's own rows, from the design review:

| row | bench figure | limit | tt | status |
|---|---|---|---|---|
| switch resistance | switches.ron_max_kohm | at most 3 kOhm | 0.67 kOhm | met |
| headroom of M5, M7, M7c | switches.headroom_mv | at least 0 mV | 323 mV | met |
| gain at vout 1.3 V | gain.gain_1v3_db | at least 60 dB | 75.0 dB | met |
| doublet match k | gain.k_pct | within 1% | 0.00% | met |
| c offset, three sigma | gain.c_offset_mv, 20 seeds | within 100 mV | -373 to +314 mV | missed |
| settling tail at 80 ns | step.tail_mv | at most 0.3 mV | 0.20 mV | met at tt, missed at ss_hot and ff_hot |
| p1a lead | phases.lead_min_ns | 0.3 to 2 ns | 0.83 ns | met |
| non-overlap | phases.nonoverlap_fall_min_ns | 0.5 to 3 ns | 1.03 ns | met |
| clk fall to p2 | phases.delay_max_ns | at most 5 ns | 2.56 ns | met |

Every row that is not met stands in signoff/pending with its worst figure and the reason, and the run prints that list. doc/failures.rst records what was tried, and doc/design_review.rst records the faults found in the plan and the run that covers each.

## Running it

The project needs ngspice, xschem, tclsh, make, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command, which is installed with the machine and not part of this repository. signoff's last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole sign-off (netlists from the schematics, then every bench at every corner):

    make sim

Run the unit tests of the measurement scripts:

    make test

`signoff sim signoff/track_hold.toml BENCH --corner tt` runs one bench at one corner while designing. .ci/run installs what is missing, builds every netlist, runs the tests and then the whole sign-off. In CI on 8 cores the whole signoff run took 81 s and .ci/run 1 min 24 s in all. .ci/run prints signoff/pending at the end, the list of what is still open.

## Contents

| folder | contents |
|---|---|
| xschem | leaf schematics: bias_mirror, ota, comp_stage, sampler, phase_gen |
| spice | amp_core and track_hold, hand-written above the leaves |
| benches | one ngspice deck for each bench, and the shared load and clock driver |
| tools | Tcl measurement scripts that the benches' post steps run |
| tests | tcltest tests of the measurement scripts, with their inputs in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design failures |
