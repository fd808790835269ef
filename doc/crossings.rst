Crossing runs
=============

``make crossings`` runs the shortest bench of each block once at corners that the specification does not list, outside CI: phases for phase_gen, switches for the sampler, gain and loop for the amplifier and the bias, and step for the whole circuit. It uses crossings/track_hold.toml, which lists the same blocks as signoff/track_hold.toml with amp_core extracted from its layout, and runs two simulations at a time. The figures below come from one such run on this revision, which took 492 s. Where a figure stands for a row of the specification or an own row, the limit is given once in the last column.

Corners
-------

.. list-table::
   :header-rows: 1

   * - name
     - transistors
     - vdd (V)
     - temperature (C)
     - resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - low
   * - sf
     - sf
     - 1.8
     - 27
     - typical
   * - fs
     - fs
     - 1.8
     - 27
     - typical
   * - ss_passives_low
     - ss
     - 1.8
     - 27
     - low, against the transistors
   * - ff_passives_high
     - ff
     - 1.8
     - 27
     - high, against the transistors

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 15

   * - figure
     - ss_cold_high
     - ff_hot_low
     - ff_cold_high
     - sf
     - fs
     - ss_passives_low
     - ff_passives_high
     - limit
   * - phases.lead_min_ns
     - 0.86
     - 1.10
     - 0.63
     - 1.02
     - 1.00
     - 1.20
     - 0.85
     - 0.3 to 2 ns
   * - phases.nonoverlap_fall_min_ns
     - 1.02
     - 1.15
     - 0.74
     - 1.16
     - 1.04
     - 1.30
     - 0.93
     - 0.5 to 3 ns
   * - phases.nonoverlap_rise_min_ns
     - 0.98
     - 1.12
     - 0.72
     - 1.10
     - 1.04
     - 1.27
     - 0.91
     - at least 0.5 ns
   * - phases.delay_max_ns
     - 2.52
     - 2.86
     - 1.83
     - 2.81
     - 2.67
     - 3.26
     - 2.31
     - at most 5 ns
   * - phases.parked_ok
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - must be 1
   * - phases.phase_current_ua
     - 56.2
     - 48.6
     - 56.4
     - 51.2
     - 51.5
     - 51.2
     - 51.7
     -
   * - switches.ron_max_kohm
     - 0.102
     - 0.108
     - 0.064
     - 0.115
     - 0.097
     - 0.134
     - 0.084
     - at most 3 kOhm
   * - switches.headroom_mv
     - 409.7
     - 126.8
     - 529.1
     - 286.2
     - 320.3
     - 316.9
     - 325.1
     - at least 0 mV
   * - gain.gain_db
     - 93.1
     - 70.4
     - 87.0
     - 90.1
     - 70.6
     - 86.4
     - 80.2
     - at least 66 dB
   * - gain.gain_1v3_db
     - 93.6
     - 68.4
     - 87.7
     - 90.1
     - 70.9
     - 86.6
     - 80.4
     - at least 60 dB
   * - gain.a1_db
     - 55.6
     - 33.8
     - 49.6
     - 52.9
     - 33.5
     - 49.2
     - 43.1
     - at least 46 dB
   * - gain.k_pct
     - 0.16
     - 0.03
     - 0.07
     - 0.06
     - 0.08
     - 0.04
     - 0.11
     - within 1%
   * - gain.tau_out_ns
     - 75.1
     - 77.9
     - 64.8
     - 81.6
     - 77.7
     - 74.0
     - 86.0
     -
   * - loop.pm_hold_deg
     - 83.7
     - 81.0
     - 80.5
     - 82.1
     - 84.1
     - 80.4
     - 84.2
     - at least 70 deg
   * - loop.pm_track_deg
     - 76.6
     - 72.3
     - 72.6
     - 73.9
     - 75.9
     - 70.5
     - 76.9
     - at least 60 deg
   * - loop.crossover_hold_mhz
     - 41.2
     - 28.8
     - 46.8
     - 34.7
     - 28.9
     - 38.9
     - 28.8
     -
   * - step.settle_ns
     - 48.8
     - 38.7
     - 32.8
     - 42.4
     - 61.4
     - 34.2
     - 57.9
     - at most 80 ns
   * - step.overshoot_pct
     - 0.00001
     - 0.0027
     - 0.0002
     - 0.0002
     - 0.00002
     - 0.013
     - 0.00002
     - at most 2%
   * - step.tail_mv
     - 0.058
     - 0.221
     - 0.029
     - 0.006
     - 0.396
     - 0.017
     - 0.289
     - at most 0.3 mV

The run prints more figures than these (each switch's resistance, each device's headroom, the track crossover, the start of the step and c's gap to vout); ``make crossings`` writes them all to build/crossings/results.txt.

Misses
------

Two figures miss the row they stand for.

- step.tail_mv at fs, 0.40 mV. The hold loop is slowest there (28.9 MHz), and vbpc still recovers from the hold edge's kick. It is listed in signoff/pending as crossing_fs_tail, and the design failures give the cause under crossings.
- gain.a1_db at ff_hot_low (33.8 dB), fs (33.5 dB) and ff_passives_high (43.1 dB). These are the fast-PMOS-threshold cases of the first_stage_gain row, which is pending at ss_hot and ff_hot for want of room between the tail and n1. They are listed in signoff/pending as crossing_first_stage_gain.

ff_passives_high keeps the tail within its row by 11 uV (0.289 mV), and the DC gain at ff_hot_low and fs keeps 4.4 and 4.6 dB.
