.. ---------------------------------------------------------------------------
.. crossings.rst   blocks at the crossings of the specification's ranges
.. ---------------------------------------------------------------------------

===================
osastim crossings
===================

1. Crossings
============

The sign-off corners pair slow devices with the low supply and 0 C, and fast
devices with the high supply and 70 C. The specification's ranges (vdd 3.0
to 3.6 V, vdd_logic 1.08 to 1.32 V, 0 to 70 C) also allow the crossings
below, which those corners leave out. Each block's shortest bench is run
once at every crossing, outside CI, before the corners are taken as closed.

The table below lists the five crossings beside the three sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 22 10 16 10 12 12 30

   * - Name
     - Devices
     - Resistors, capacitors, hbt
     - vdd (V)
     - vdd_logic (V)
     - Temperature (C)
     - Case
   * - slow_cold_high
     - ss
     - wcs
     - 3.6
     - 1.08
     - 0
     - widest shift for the level shifters
   * - fast_hot_low
     - ff
     - bcs
     - 3.0
     - 1.08
     - 70
     - fast and hot at the low supply
   * - slow_hot_low
     - ss
     - wcs
     - 3.0
     - 1.08
     - 70
     - headroom when slow and hot
   * - slow_bcs_passives
     - ss
     - bcs
     - 3.0
     - 1.08
     - 0
     - passives against transistors
   * - fast_wcs_passives
     - ff
     - wcs
     - 3.6
     - 1.32
     - 70
     - passives against transistors
   * - typical
     - tt
     - typical
     - 3.3
     - 1.2
     - 27
     - sign-off corner
   * - slow
     - ss
     - wcs
     - 3.0
     - 1.08
     - 0
     - sign-off corner
   * - fast
     - ff
     - bcs
     - 3.6
     - 1.32
     - 70
     - sign-off corner

The first three crossings keep the passives that the sign-off corners pair
with their devices. The last two turn them round.

2. Benches
==========

Every block bench of ``design/blocks.toml`` and three benches of the
sign-off configuration are run at each crossing and at the three sign-off
corners. The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Bench
     - Holds
     - Measures
   * - block_level_shifter
     - level_shifter
     - delays, output levels and idle current of a code-bit shifter
   * - block_control_shifter
     - control_shifter
     - delays, edges and current, output with allow low and with no
       vdd_logic
   * - block_phase_control
     - phase_control
     - truth table, delays, idle current and gate overlap at a direct swap
   * - block_output_stage
     - output_stage
     - gain, compliance drift, settling, power-down leakage and wake-up
   * - block_test_path
     - test_path
     - load gate resistance, load value, sense error and leakage
   * - block_generator
     - multibias_generator, multibias_core
     - dc DAC current and bit-7 bias voltages
   * - full_scale
     - channel
     - rows ``full_scale_cathodic``, ``full_scale_anodic`` and
       ``phase_mismatch``
   * - wakeup
     - channel
     - row ``wakeup``, the worst of four wakes
   * - test_path
     - channel
     - rows ``test_path_current`` and ``test_path_sense``

The crossings are corners of ``design/crossings.toml``, which includes the
sign-off configuration. They therefore use its cells, decks and limits, and
signoff judges each row at a crossing as it does at a corner.
``make crossings`` runs ``design/crossings.py``, which calls
``signoff sim design/crossings.toml BENCH --corner NAME --samples 0 -j 1``
for every bench and corner, two runs at a time, each in its own folder under
``build/crossings/runs``. No mismatch is drawn. The script reads every
figure from each run's ngspice log and the row values from signoff's
``values.csv``, writes ``build/crossings/crossings.csv`` and
``build/crossings/rows.csv``, and prints both as the tables of sections 3
and 4. A run that stops shows as ``stopped`` in each of its cells, a figure
that a run leaves out shows as ``missing``, and the script then exits
non-zero.

The circuits change from commit to commit, so the figures below hold for
the commit named with them. ``make crossings`` regenerates both tables.

3. Results
==========

Every figure in this document comes from one ``make crossings`` at commit
7b4de40208de, which took 25 minutes of wall time. Two of its 72 runs stopped
and gave no figures.

3.1 Specification rows
----------------------

The table below gives each row that the three channel benches carry, as
judged by signoff. Every figure that was measured meets its limit. The
limits are those of the specification (full scale 57 to 63 uA, phase
mismatch at most 2%, wake-up at most 20 us) and of the project (test-path
current error at most 0.25 LSB, sense error at most 0.1 LSB).

==========  ===================  ==============  ============  ============  =================  =================  ========  ========  ========
bench       row                  slow_cold_high  fast_hot_low  slow_hot_low  slow_bcs_passives  fast_wcs_passives  typical   slow      fast
==========  ===================  ==============  ============  ============  =================  =================  ========  ========  ========
wakeup      wakeup               stopped         8.622         9.128         8.965              8.469              8.762     8.968     8.472
test_path   test_path_current    0.01088         0.009229      0.00995       stopped            0.01083            0.01002   0.009758  0.01029
test_path   test_path_sense      0.00278         0.002367      0.003326      stopped            0.00212            0.002499  0.003035  0.001926
full_scale  full_scale_cathodic  60.2            60.2          60.13         60.09              60.3               60.19     60.08     60.3
full_scale  full_scale_anodic    60.31           60.25         60.18         60.14              60.45              60.26     60.14     60.45
full_scale  phase_mismatch       0.1785          0.08213       0.0767        0.0757             0.2537             0.1112    0.08588   0.2466
==========  ===================  ==============  ============  ============  =================  =================  ========  ========  ========

The full-scale currents at the crossings (60.09 to 60.45 uA) lie within the
range of the corners, and phase mismatch is largest at fast_wcs_passives
(0.254%, against 0.247% at fast). Wake-up is slowest at slow_hot_low
(9.13 us, against 8.47 to 8.97 us at the corners), set by the first wake
after power-up. The test-path errors stay below 0.011 LSB of current and
0.0034 LSB of sense.

Note that at fast_wcs_passives the test pin lies 0.679 V from vmid in the
cathodic phase at code 255, 13% above 60 uA times 10 kOhm, because the load
resistor is at its high end (11.0 kOhm) while the current is at its fast
value. The tester procedure is to accept a full-scale reading within 15% of
that product (osastim design review, finding R5), so this crossing leaves
2% of margin where the slow corner leaves 3.6%.

3.2 Blocks
----------

The block benches have no limits of their own, so each block is judged by
whether its bench runs to the end, its levels and truth table are right, and
its figures stay near their range over the three corners. Where a figure
maps to a limit of the specification, it is compared with that limit. The
table below gives the verdict for each block.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Block
     - Works at the crossings
     - Figures against the corners
   * - level_shifter
     - all five
     - Outputs settle within 53 nV of each rail. The widest shift
       (slow_cold_high) gives the slowest rising delay, 1.34 ns against 0.47
       to 1.13 ns, and slow_hot_low the slowest falling delay, 3.11 ns
       against 1.75 to 2.68 ns. Idle current stays below 2.6 nA from
       vdd_logic and 0.04 nA from vdd, as at the corners.
   * - control_shifter
     - all five
     - The output stays off with allow low and with no vdd_logic. The
       current while on is 1.24 uA at slow_cold_high (0.82 to 1.15 uA at the
       corners), under the 2 uA budgeted for each shifter. Turn-off delay
       is 24.5 ns at slow_hot_low and 22.3 ns at fast_hot_low, against 18.4
       to 19.3 ns, and the slowest edge is 7.4 ns against 6.3 ns.
   * - phase_control
     - all five
     - No truth-table error at any crossing, and idle current at most
       0.69 nA. Delays reach 3.6 ns at slow_hot_low against 3.1 ns at the
       corners. Both phase gates overlap up to 1.52 V at a direct swap at
       slow_cold_high, against 1.19 to 1.44 V.
   * - output_stage
     - all five
     - Gain error at most 0.30% and phase mismatch at most 0.25%, as at
       fast. Compliance drift is 0.081% at slow_cold_high (0.064 to 0.072%
       at the corners) against the specification's 2%. Power-down leakage
       is at most 0.16 nA against 200 nA, and each phase wakes in 0.79 to
       0.84 us. One-LSB settling of the anodic phase takes up to 13.4 us
       (fast_hot_low), as at fast.
   * - test_path
     - all five
     - The load gate's on resistance at 2.1 V reaches 674 Ohm at
       slow_hot_low and 677 Ohm at slow_bcs_passives, against 368 to 601 Ohm
       at the corners. The load resistor spans
       8.94 kOhm (slow_bcs_passives) to 11.04 kOhm (slow_hot_low,
       fast_wcs_passives), against 9.04 to 10.91 kOhm. Sense error is at
       most 0.72 mV against 0.64 mV, and leakage at most 0.18 nA.
   * - multibias_generator, multibias_core
     - all five
     - DAC current 15.02 to 15.07 uA and the bit-7 unit's drain at 0.317
       to 0.358 V, both within the range of the corners.

Every block works at every crossing. The figures that leave the range of the
corners are delays, edges and on resistances at slow_hot_low and
slow_cold_high, and the load value at the two crossings of passives against
transistors, and none of them reaches a limit.

3.3 Failures
------------

Two channel runs stopped with a time step too small during the power-up
ramp, so their rows are not measured at those crossings. The table below
lists them.

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Bench
     - Crossing
     - Failure
   * - wakeup
     - slow_cold_high
     - Stopped at 0.97 us, with the trouble at the channel input
       ``cathodic``. The row ``wakeup`` has no figure there. A one-off rerun
       outside the project, with the bench's input drivers as plain 1 kOhm
       resistors in place of rppd, ran to the end and gave 8.90 us, so the
       stop points at the rppd drivers. Stops of the same kind are recorded
       in osastim failures, section 2.8.
   * - test_path
     - slow_bcs_passives
     - Stopped at 1.57 us, with the trouble at the channel input
       ``cathodic``. The rows ``test_path_current`` and
       ``test_path_sense`` have no figures there. The same one-off rerun
       with plain 1 kOhm drivers stopped at the same time, with the trouble
       at ``code0``, so the drivers are not the cause. The block bench of
       the test path ran at this crossing.

Both failures stand until the benches run at these crossings.

4. Figures
==========

The table below gives every figure that the benches printed, rounded to four
significant digits. A name printed more than once in a run shows its least
and greatest value. Figures whose name gives no unit are in seconds, amperes
or volts, as ngspice measured them. Note that the generator bench prints
``idac_ua`` in amperes despite its name, and ``ua`` in microamperes.

=====================  ========================  ======================  ======================  ======================  ======================  ======================  ======================  =====================  ======================
bench                  figure                    slow_cold_high          fast_hot_low            slow_hot_low            slow_bcs_passives       fast_wcs_passives       typical                 slow                   fast
=====================  ========================  ======================  ======================  ======================  ======================  ======================  ======================  =====================  ======================
wakeup                 settled_first             stopped                 6.02e-05                6.013e-05               6.009e-05               6.03e-05                6.019e-05               6.008e-05              6.03e-05
wakeup                 line_final_first          stopped                 0.8125                  0.9157                  0.9606                  0.8126                  0.8933                  0.9606                 0.8126
wakeup                 source1_final_first       stopped                 2.44                    2.34                    2.247                   3.039                   2.632                   2.247                  3.039
wakeup                 cascode1_final_first      stopped                 2.043                   1.826                   1.629                   2.642                   2.111                   1.629                  2.642
wakeup                 band_first                stopped                 0.0001086               0.0001091               0.000109                0.0001085               0.0001088               0.000109               0.0001085
wakeup                 line_first                stopped                 0.0001088               0.0001092               0.0001087               0.0001087               0.0001087               0.0001087              0.0001087
wakeup                 bit1_first                stopped                 0.0001088               0.0001093               0.0001094               0.0001086               0.0001089               0.0001094              0.0001085
wakeup                 time_us_first             stopped                 8.622                   9.128                   8.965                   8.469                   8.762                   8.968                  8.472
wakeup                 line_us_first             stopped                 8.816                   9.195                   8.685                   8.718                   8.686                   8.685                  8.704
wakeup                 bit1_us_first             stopped                 8.751                   9.319                   9.428                   8.553                   8.901                   9.428                  8.523
wakeup                 settled_cathodic          stopped                 6.02e-05                6.013e-05               6.009e-05               6.03e-05                6.019e-05               6.008e-05              6.03e-05
wakeup                 line_final_cathodic       stopped                 0.8125                  0.9157                  0.9606                  0.8126                  0.8933                  0.9606                 0.8126
wakeup                 source1_final_cathodic    stopped                 2.44                    2.34                    2.247                   3.039                   2.632                   2.247                  3.039
wakeup                 cascode1_final_cathodic   stopped                 2.043                   1.826                   1.629                   2.642                   2.111                   1.629                  2.642
wakeup                 band_cathodic             stopped                 0.009803                0.009803                0.009802                0.009803                0.009802                0.009802               0.009803
wakeup                 line_cathodic             stopped                 0.009802                0.009802                0.009802                0.009802                0.009802                0.009802               0.009802
wakeup                 bit1_cathodic             stopped                 0.009805                0.009805                0.009804                0.009805                0.009805                0.009804               0.009805
wakeup                 time_us_cathodic          stopped                 2.885                   2.621                   1.868                   2.923                   2.17                    1.86                   2.909
wakeup                 line_us_cathodic          stopped                 1.655                   1.897                   1.606                   1.712                   1.682                   1.606                  1.713
wakeup                 bit1_us_cathodic          stopped                 5.41                    5.351                   4.126                   5.439                   4.616                   4.151                  5.447
wakeup                 settled_anodic            stopped                 6.025e-05               6.018e-05               6.014e-05               6.045e-05               6.026e-05               6.014e-05              6.045e-05
wakeup                 line_final_anodic         stopped                 0.8125                  0.9157                  0.9606                  0.8126                  0.8933                  0.9606                 0.8126
wakeup                 source1_final_anodic      stopped                 2.44                    2.34                    2.247                   3.039                   2.632                   2.247                  3.039
wakeup                 cascode1_final_anodic     stopped                 2.043                   1.826                   1.629                   2.642                   2.111                   1.629                  2.642
wakeup                 band_anodic               stopped                 0.0195                  0.0195                  0.0195                  0.0195                  0.0195                  0.0195                 0.0195
wakeup                 line_anodic               stopped                 0.0195                  0.0195                  0.0195                  0.0195                  0.0195                  0.0195                 0.0195
wakeup                 bit1_anodic               stopped                 0.01951                 0.01951                 0.0195                  0.01951                 0.0195                  0.0195                 0.01951
wakeup                 time_us_anodic            stopped                 2.95                    2.64                    1.87                    3.03                    2.18                    1.88                   3.03
wakeup                 line_us_anodic            stopped                 1.65                    1.89                    1.6                     1.71                    1.68                    1.6                    1.71
wakeup                 bit1_us_anodic            stopped                 5.43                    5.33                    4.19                    5.41                    4.62                    4.18                   5.4
wakeup                 settled_code              stopped                 6.025e-05               6.018e-05               6.014e-05               6.045e-05               6.026e-05               6.014e-05              6.045e-05
wakeup                 line_final_code           stopped                 0.8125                  0.9157                  0.9606                  0.8126                  0.8933                  0.9606                 0.8126
wakeup                 source1_final_code        stopped                 2.44                    2.34                    2.247                   3.039                   2.632                   2.247                  3.039
wakeup                 cascode1_final_code       stopped                 2.043                   1.826                   1.629                   2.642                   2.111                   1.629                  2.642
wakeup                 band_code                 stopped                 0.0292                  0.0292                  0.0292                  0.0292                  0.0292                  0.0292                 0.0292
wakeup                 line_code                 stopped                 0.0292                  0.0292                  0.0292                  0.0292                  0.0292                  0.0292                 0.0292
wakeup                 bit1_code                 stopped                 0.02921                 0.02921                 0.02921                 0.02921                 0.02921                 0.02921                0.02921
wakeup                 time_us_code              stopped                 3.34                    3.59                    3.55                    3.34                    3.44                    3.55                   3.34
wakeup                 line_us_code              stopped                 1.66                    1.89                    1.59                    1.71                    1.68                    1.59                   1.71
wakeup                 bit1_us_code              stopped                 5.72                    5.9                     5.25                    5.71                    5.34                    5.25                   5.71
wakeup                 time_us                   stopped                 8.622                   9.128                   8.965                   8.469                   8.762                   8.968                  8.472
test_path              current_step              0.002442..0.01088       0.0003379..0.009229     0.0001278..0.00995      stopped                 0.002466..0.01083       0.001531..0.01002       0.000103..0.009758     0.002837..0.01029
test_path              sense_step                0.0006161..0.00278      0.0007115..0.002367     0.00068..0.003326       stopped                 0.0006965..0.00212      0.0006426..0.002499     0.0005044..0.003035    0.0008168..0.001926
test_path              cathodic_pin              1.137                   0.9502                  0.8298                  stopped                 1.128                   1.044                   0.8382                 1.249
test_path              anodic_pin                2.464                   2.05                    2.171                   stopped                 2.474                   2.256                   2.162                  2.352
test_path              vmid_level                1.807                   1.506                   1.507                   stopped                 1.807                   1.656                   1.507                  1.806
test_path              cathodic_full_scale_v     0.6697                  0.5553                  0.6768                  stopped                 0.6787                  0.6117                  0.6684                 0.5563
test_path              anodic_full_scale_v       0.6576                  0.5447                  0.664                   stopped                 0.6671                  0.6003                  0.6558                 0.5465
test_path              current_error_lsb         0.01088                 0.009229                0.00995                 stopped                 0.01083                 0.01002                 0.009758               0.01029
test_path              sense_error_lsb           0.00278                 0.002367                0.003326                stopped                 0.00212                 0.002499                0.003035               0.001926
full_scale             cathodic_a                6.02e-05                6.02e-05                6.013e-05               6.009e-05               6.03e-05                6.019e-05               6.008e-05              6.03e-05
full_scale             anodic_a                  -6.031e-05              -6.025e-05              -6.018e-05              -6.014e-05              -6.045e-05              -6.026e-05              -6.014e-05             -6.045e-05
full_scale             cathodic_ua               60.2                    60.2                    60.13                   60.09                   60.3                    60.19                   60.08                  60.3
full_scale             anodic_ua                 60.31                   60.25                   60.18                   60.14                   60.45                   60.26                   60.14                  60.45
full_scale             mismatch_pct              0.1785                  0.08213                 0.0767                  0.0757                  0.2537                  0.1112                  0.08588                0.2466
block_level_shifter    t_in_rise                 1.001e-06               1.001e-06               1.001e-06               1.001e-06               1.001e-06               1.001e-06               1.001e-06              1.001e-06
block_level_shifter    t_in_fall                 3.001e-06               3.001e-06               3.001e-06               3.001e-06               3.001e-06               3.001e-06               3.001e-06              3.001e-06
block_level_shifter    t_out_rise                1.002e-06               1.001e-06               1.002e-06               1.002e-06               1.001e-06               1.001e-06               1.002e-06              1.001e-06
block_level_shifter    t_out_fall                3.003e-06               3.003e-06               3.004e-06               3.004e-06               3.002e-06               3.003e-06               3.004e-06              3.002e-06
block_level_shifter    t_outb_fall               1.003e-06               1.003e-06               1.004e-06               1.003e-06               1.002e-06               1.003e-06               1.003e-06              1.002e-06
block_level_shifter    t_outb_rise               3.002e-06               3.001e-06               3.002e-06               3.002e-06               3.001e-06               3.001e-06               3.002e-06              3.001e-06
block_level_shifter    out_in_high_v             3.6                     3                       3                       3                       3.6                     3.3                     3                      3.6
block_level_shifter    out_b_in_high_v           1.791e-11               3.277e-08               2.241e-09               1.04e-11                5.26e-08                9.098e-10               1.04e-11               5.26e-08
block_level_shifter    out_in_low_v              1.791e-11               3.277e-08               2.241e-09               1.04e-11                5.26e-08                9.098e-10               1.04e-11               5.26e-08
block_level_shifter    out_b_in_low_v            3.6                     3                       3                       3                       3.6                     3.3                     3                      3.6
block_level_shifter    i_high                    -3.826e-14              -2.207e-11              -1.508e-12              -2.182e-14              -3.635e-11              -6.183e-13              -2.182e-14             -3.635e-11
block_level_shifter    i_low                     -3.828e-14              -2.207e-11              -1.508e-12              -2.181e-14              -3.635e-11              -6.183e-13              -2.181e-14             -3.635e-11
block_level_shifter    i_logic_high              -4.33e-13               -2.104e-09              -2.623e-11              -4.33e-13               -2.541e-09              -4.544e-11              -4.33e-13              -2.541e-09
block_level_shifter    i_logic_low               -3.012e-12              -4.771e-10              -9.212e-12              -3.012e-12              -5.847e-10              -2.66e-11               -3.012e-12             -5.847e-10
block_level_shifter    delay_rise_ns             1.339                   0.723                   1.169                   1.134                   0.465                   0.638                   1.134                  0.465
block_level_shifter    delay_fall_ns             2.656                   2.301                   3.109                   2.679                   1.747                   1.969                   2.679                  1.747
block_level_shifter    delay_outb_fall_ns        2.537                   2.228                   2.988                   2.562                   1.693                   1.894                   2.562                  1.693
block_level_shifter    delay_outb_rise_ns        1.451                   0.79                    1.282                   1.245                   0.513                   0.707                   1.245                  0.513
block_level_shifter    idle_vdd_high_na          3.826e-05               0.02207                 0.001508                2.182e-05               0.03635                 0.0006183               2.182e-05              0.03635
block_level_shifter    idle_vdd_low_na           3.828e-05               0.02207                 0.001508                2.181e-05               0.03635                 0.0006183               2.181e-05              0.03635
block_level_shifter    idle_logic_high_na        0.000433                2.104                   0.02623                 0.000433                2.541                   0.04544                 0.000433               2.541
block_level_shifter    idle_logic_low_na         0.003012                0.4771                  0.009212                0.003012                0.5847                  0.0266                  0.003012               0.5847
block_control_shifter  t_in_rise                 2.001e-06               2.001e-06               2.001e-06               2.001e-06               2.001e-06               2.001e-06               2.001e-06              2.001e-06
block_control_shifter  t_out_rise                2.007e-06               2.005e-06               2.007e-06               2.007e-06               2.004e-06               2.005e-06               2.007e-06              2.004e-06
block_control_shifter  t_in_fall                 6.001e-06               6.001e-06               6.001e-06               6.001e-06               6.001e-06               6.001e-06               6.001e-06              6.001e-06
block_control_shifter  t_out_fall                6.016e-06               6.023e-06               6.025e-06               6.02e-06                6.02e-06                6.019e-06               6.02e-06               6.02e-06
block_control_shifter  t_allow_rise              1.6e-05                 1.6e-05                 1.6e-05                 1.6e-05                 1.6e-05                 1.6e-05                 1.6e-05                1.6e-05
block_control_shifter  t_out_allow               1.601e-05               1.6e-05                 1.601e-05               1.601e-05               1.6e-05                 1.6e-05                 1.601e-05              1.6e-05
block_control_shifter  out_rise                  5.307e-09               4.931e-09               6.864e-09               6.017e-09               4.152e-09               4.829e-09               6.019e-09              4.151e-09
block_control_shifter  out_fall                  3.845e-09               4.312e-09               5.278e-09               4.236e-09               3.827e-09               3.922e-09               4.228e-09              3.842e-09
block_control_shifter  outb_rise                 5.653e-09               5.703e-09               7.377e-09               6.314e-09               4.931e-09               5.333e-09               6.314e-09              4.939e-09
block_control_shifter  outb_fall                 3.854e-09               4.279e-09               5.26e-09                4.25e-09                3.795e-09               3.912e-09               4.25e-09               3.806e-09
block_control_shifter  i_off                     -3.963e-14              -2.427e-11              -1.539e-12              -2.292e-14              -3.988e-11              -6.806e-13              -2.296e-14             -3.988e-11
block_control_shifter  i_on                      -1.244e-06              -7.736e-07              -6.574e-07              -8.216e-07              -1.151e-06              -1.016e-06              -8.216e-07             -1.151e-06
block_control_shifter  i_off_again               -2.249e-11              -5.086e-11              -3.004e-11              -2.28e-11               -6.585e-11              -2.478e-11              -2.281e-11             -6.585e-11
block_control_shifter  i_blocked                 -3.928e-14              -2.499e-11              -1.575e-12              -2.361e-14              -4.09e-11               -6.893e-13              -2.362e-14             -4.09e-11
block_control_shifter  out_allow_low_v           1.791e-11               3.277e-08               2.241e-09               1.04e-11                5.26e-08                9.098e-10               1.04e-11               5.26e-08
block_control_shifter  out_b_allow_low_v         3.6                     3                       3                       3                       3.6                     3.3                     3                      3.6
block_control_shifter  out_no_logic_v            1.791e-11               3.277e-08               2.241e-09               1.04e-11                5.26e-08                9.098e-10               1.04e-11               5.26e-08
block_control_shifter  out_b_no_logic_v          3.6                     3                       3                       3                       3.6                     3.3                     3                      3.6
block_control_shifter  i_no_logic                -4.015e-14              -2.432e-11              -1.529e-12              -2.338e-14              -4.003e-11              -6.801e-13              -2.338e-14             -4.003e-11
block_control_shifter  delay_on_ns               6.124                   4.564                   6.671                   5.789                   3.363                   4.082                   5.791                  3.363
block_control_shifter  delay_off_ns              15.47                   22.34                   24.54                   19.28                   19.08                   18.39                   19.28                  19.09
block_control_shifter  delay_allow_ns            5.55                    4.16                    6.13                    5.31                    3.05                    3.72                    5.31                   3.05
block_control_shifter  edge_out_rise_ns          5.307                   4.931                   6.864                   6.017                   4.152                   4.829                   6.019                  4.151
block_control_shifter  edge_out_fall_ns          3.845                   4.312                   5.278                   4.236                   3.827                   3.922                   4.228                  3.842
block_control_shifter  edge_outb_rise_ns         5.653                   5.703                   7.377                   6.314                   4.931                   5.333                   6.314                  4.939
block_control_shifter  edge_outb_fall_ns         3.854                   4.279                   5.26                    4.25                    3.795                   3.912                   4.25                   3.806
block_control_shifter  idle_off_na               3.963e-05               0.02427                 0.001539                2.292e-05               0.03988                 0.0006806               2.296e-05              0.03988
block_control_shifter  idle_on_ua                1.244                   0.7736                  0.6574                  0.8216                  1.151                   1.016                   0.8216                 1.151
block_control_shifter  idle_off_again_na         0.02249                 0.05086                 0.03004                 0.0228                  0.06585                 0.02478                 0.02281                0.06585
block_control_shifter  idle_allow_low_na         3.928e-05               0.02499                 0.001575                2.361e-05               0.0409                  0.0006893               2.362e-05              0.0409
block_control_shifter  idle_no_logic_na          4.015e-05               0.02432                 0.001529                2.338e-05               0.04003                 0.0006801               2.338e-05              0.04003
block_phase_control    cat_now                   1.791e-11..3.6          3.277e-08..3            2.241e-09..3            1.04e-11..3             5.26e-08..3.6           9.098e-10..3.3          1.04e-11..3            5.26e-08..3.6
block_phase_control    cat_b_now                 5.134e-11..3.6          9.361e-08..3            6.399e-09..3            2.979e-11..3            1.506e-07..3.6          2.603e-09..3.3          2.979e-11..3           1.506e-07..3.6
block_phase_control    an_now                    1.791e-11..3.6          3.277e-08..3            2.241e-09..3            1.04e-11..3             5.26e-08..3.6           9.098e-10..3.3          1.04e-11..3            5.26e-08..3.6
block_phase_control    an_b_now                  5.134e-11..3.6          9.361e-08..3            6.399e-09..3            2.979e-11..3            1.506e-07..3.6          2.603e-09..3.3          2.979e-11..3           1.506e-07..3.6
block_phase_control    i_state                   -5.257e-10..-4.194e-14  -6.764e-10..-3.078e-11  -6.732e-10..-1.944e-12  -5.366e-10..-2.168e-14  -6.861e-10..-5.348e-11  -5.721e-10..-9.508e-13  -5.373e-10..-2.17e-14  -6.864e-10..-5.348e-11
block_phase_control    cat_rise                  2.08e-09                2.306e-09               2.917e-09               2.451e-09               1.932e-09               2.11e-09                2.451e-09              1.932e-09
block_phase_control    cat_fall                  1.839e-09               1.91e-09                2.457e-09               2.117e-09               1.639e-09               1.806e-09               2.117e-09              1.639e-09
block_phase_control    cat_b_fall                7.126e-10               8.464e-10               1.015e-09               8.272e-10               7.256e-10               7.534e-10               8.274e-10              7.253e-10
block_phase_control    cat_b_rise                7.407e-10               7.423e-10               9.351e-10               8.521e-10               6.4e-10                 7.199e-10               8.518e-10              6.403e-10
block_phase_control    an_rise                   2.126e-09               2.362e-09               2.974e-09               2.499e-09               1.987e-09               2.161e-09               2.5e-09                1.987e-09
block_phase_control    an_fall                   2.698e-09               2.785e-09               3.645e-09               3.139e-09               2.359e-09               2.632e-09               3.139e-09              2.358e-09
block_phase_control    en_off                    2.633e-09               2.722e-09               3.564e-09               3.067e-09               2.303e-09               2.57e-09                3.067e-09              2.303e-09
block_phase_control    swap_overlap_v            1.524                   1.118                   1.189                   1.196                   1.441                   1.302                   1.194                  1.436
block_phase_control    phase_errors              0                       0                       0                       0                       0                       0                       0                      0
block_phase_control    idle_max_na               0.5257                  0.6764                  0.6732                  0.5366                  0.6861                  0.5721                  0.5373                 0.6864
block_phase_control    delay_cathodic_rise_ns    2.08                    2.306                   2.917                   2.451                   1.932                   2.11                    2.451                  1.932
block_phase_control    delay_cathodic_fall_ns    1.839                   1.91                    2.457                   2.117                   1.639                   1.806                   2.117                  1.639
block_phase_control    delay_cathodic_b_rise_ns  0.7407                  0.7423                  0.9351                  0.8521                  0.64                    0.7199                  0.8518                 0.6403
block_phase_control    delay_cathodic_b_fall_ns  0.7126                  0.8464                  1.015                   0.8272                  0.7256                  0.7534                  0.8274                 0.7253
block_phase_control    delay_anodic_rise_ns      2.126                   2.362                   2.974                   2.499                   1.987                   2.161                   2.5                    1.987
block_phase_control    delay_anodic_fall_ns      2.698                   2.785                   3.645                   3.139                   2.359                   2.632                   3.139                  2.358
block_phase_control    delay_enable_off_ns       2.633                   2.722                   3.564                   3.067                   2.303                   2.57                    3.067                  2.303
block_output_stage     input_ua                  15                      15                      15                      15                      15                      15                      15                     15
block_output_stage     cathodic_ua               60.02                   60.01                   60.01                   60.01                   60.03                   60.02                   60.01                  60.03
block_output_stage     cathodic_gain_error_pct   0.03366                 0.02458                 0.01325                 0.009958                0.04536                 0.02847                 0.009958               0.04536
block_output_stage     dac_v                     0.7912                  0.645                   0.7412                  0.7912                  0.645                   0.7256                  0.7912                 0.645
block_output_stage     ncascode_v                1.136                   1.011                   1.128                   1.136                   1.011                   1.076                   1.136                  1.011
block_output_stage     anodic_ua                 60.13                   60.07                   60.05                   60.05                   60.18                   60.08                   60.05                  60.18
block_output_stage     anodic_gain_error_pct     0.2091                  0.1108                  0.0852                  0.09092                 0.2965                  0.14                    0.09092                0.2965
block_output_stage     mismatch_pct              0.1754                  0.08622                 0.07198                 0.08092                 0.251                   0.1115                  0.08092                0.251
block_output_stage     pcascode_v                2.434                   1.971                   1.849                   1.834                   2.571                   2.2                     1.834                  2.571
block_output_stage     bias1_v                   2.612                   2.172                   2.061                   2.012                   2.772                   2.386                   2.012                  2.772
block_output_stage     input_lsb_na              58.8                    58.8                    58.8                    58.8                    58.81                   58.8                    58.8                   58.81
block_output_stage     anodic_lsb_na             235.7                   237.8                   236.6                   235.3                   238.5                   236                     235.3                  238.5
block_output_stage     input_2lsb_na             117.6                   117.6                   117.6                   117.6                   117.6                   117.6                   117.6                  117.6
block_output_stage     anodic_2lsb_na            471.4                   474.1                   472                     470.6                   475.5                   471.2                   470.6                  475.5
block_output_stage     cathodic_2lsb_na          470.5                   473.6                   471.8                   470.5                   473.7                   470.8                   470.5                  473.7
block_output_stage     cathodic_lsb_na           235.3                   237.4                   236.5                   235.3                   237.4                   235.8                   235.3                  237.4
block_output_stage     cathodic_drift_pct        0.0806                  0.05668                 0.05405                 0.06369                 0.07222                 0.06921                 0.06369                0.07222
block_output_stage     anodic_drift_pct          0.005698                0.004785                0.004725                0.00443                 0.006145                0.005303                0.00443                0.006145
block_output_stage     drift_pct                 0.0806                  0.05668                 0.05405                 0.06369                 0.07222                 0.06921                 0.06369                0.07222
block_output_stage     cathodic_final            6.002e-05               6.001e-05               6.001e-05               6.001e-05               6.003e-05               6.002e-05               6.001e-05              6.003e-05
block_output_stage     anodic_final              6.013e-05               6.007e-05               6.005e-05               6.005e-05               6.018e-05               6.008e-05               6.005e-05              6.018e-05
block_output_stage     anodic_next_final         6.013e-05               6.007e-05               6.005e-05               6.005e-05               6.018e-05               6.008e-05               6.005e-05              6.018e-05
block_output_stage     cathodic_settled          2.054e-05               2.051e-05               2.054e-05               2.054e-05               2.051e-05               2.053e-05               2.054e-05              2.051e-05
block_output_stage     anodic_settled            9.059e-05               9.055e-05               9.059e-05               9.059e-05               9.055e-05               9.057e-05               9.059e-05              9.055e-05
block_output_stage     anodic_next_settled       0.0002106               0.0002105               0.0002106               0.0002106               0.0002105               0.0002106               0.0002106              0.0002105
block_output_stage     settle_cathodic_us        0.5419                  0.5116                  0.542                   0.5436                  0.5113                  0.5279                  0.5435                 0.5113
block_output_stage     settle_anodic_us          0.5889                  0.5514                  0.587                   0.5924                  0.5501                  0.5716                  0.5924                 0.5497
block_output_stage     settle_anodic_next_us     0.6018                  0.5233                  0.576                   0.604                   0.5241                  0.5784                  0.604                  0.5244
block_output_stage     settle_us                 0.5889                  0.5514                  0.587                   0.5924                  0.5501                  0.5716                  0.5924                 0.5497
block_output_stage     cathodic_released         7.001e-05               7.001e-05               7.001e-05               7.001e-05               7.001e-05               7.001e-05               7.001e-05              7.001e-05
block_output_stage     anodic_released           0.00014                 0.00014                 0.00014                 0.00014                 0.00014                 0.00014                 0.00014                0.00014
block_output_stage     cathodic_residual         3.362e-15               8.997e-11               1.867e-11               5.159e-15               1.058e-10               1.086e-12               5.159e-15              1.058e-10
block_output_stage     anodic_residual           3.362e-15               8.997e-11               1.867e-11               5.159e-15               1.058e-10               1.086e-12               5.159e-15              1.058e-10
block_output_stage     turn_off_cathodic_us      0.00552                 0.00586                 0.00637                 0.00576                 0.00543                 0.00556                 0.00577                0.00553
block_output_stage     turn_off_anodic_us        0.006                   0.0059                  0.0069                  0.0065                  0.0055                  0.0057                  0.0065                 0.0055
block_output_stage     off_cathodic_na           3.362e-06               0.08997                 0.01867                 5.159e-06               0.1058                  0.001086                5.159e-06              0.1058
block_output_stage     off_anodic_na             3.362e-06               0.08997                 0.01867                 5.159e-06               0.1058                  0.001086                5.159e-06              0.1058
block_output_stage     cathodic_lsb_final        2.353e-07               2.373e-07               2.365e-07               2.353e-07               2.373e-07               2.358e-07               2.353e-07              2.373e-07
block_output_stage     anodic_lsb_final          2.357e-07               2.378e-07               2.366e-07               2.353e-07               2.385e-07               2.36e-07                2.353e-07              2.385e-07
block_output_stage     cathodic_lsb_settled      2.154e-05               2.272e-05               2.23e-05                2.154e-05               2.272e-05               2.18e-05                2.154e-05              2.272e-05
block_output_stage     anodic_lsb_settled        0.0002292               0.0002334               0.0002326               0.0002293               0.0002333               0.0002305               0.0002293              0.0002333
block_output_stage     anodic_lsb_charge         1.168e-10               1.173e-10               1.168e-10               1.166e-10               1.177e-10               1.167e-10               1.166e-10              1.177e-10
block_output_stage     settle_cathodic_lsb_us    1.541                   2.715                   2.295                   1.539                   2.721                   1.794                   1.538                  2.721
block_output_stage     settle_anodic_lsb_us      9.24                    13.39                   12.65                   9.27                    13.33                   10.54                   9.27                   13.33
block_output_stage     anodic_lsb_charge_pct     -0.9175                 -1.334                  -1.265                  -0.9202                 -1.327                  -1.057                  -0.9206                -1.327
block_output_stage     supply_off                -7.039e-12              -1.171e-10              -2.988e-11              -6.922e-12              -1.564e-10              -1.032e-11              -6.922e-12             -1.564e-10
block_output_stage     cathodic_awake            6.002e-05               6.001e-05               6.001e-05               6.001e-05               6.003e-05               6.002e-05               6.001e-05              6.003e-05
block_output_stage     cathodic_woken            0.001211                0.001211                0.001211                0.001211                0.001211                0.001211                0.001211               0.001211
block_output_stage     power_down_na             0.007039                0.1171                  0.02988                 0.006922                0.1564                  0.01032                 0.006922               0.1564
block_output_stage     wake_cathodic_us          0.838                   0.821                   0.844                   0.824                   0.838                   0.827                   0.824                  0.838
block_output_stage     anodic_awake              6.013e-05               6.007e-05               6.005e-05               6.005e-05               6.018e-05               6.008e-05               6.005e-05              6.018e-05
block_output_stage     anodic_woken              0.001211                0.001211                0.001211                0.001211                0.001211                0.001211                0.001211               0.001211
block_output_stage     wake_anodic_us            0.801                   0.786                   0.811                   0.789                   0.791                   0.793                   0.789                  0.791
block_test_path        ron_0v9_ohm               223                     350.4                   383.5                   321.2                   249.2                   265.2                   290.1                  262.4
block_test_path        load_0v9_v                0.8447                  0.9567                  0.837                   0.963                   0.837                   0.9014                  0.8447                 0.9567
block_test_path        ron_1v5_ohm               317.5                   488.1                   672.1                   623                     318.9                   386                     560.9                  324.7
block_test_path        load_1v5_v                1.444                   1.556                   1.436                   1.562                   1.436                   1.501                   1.444                  1.556
block_test_path        resistor_kohm             10.91                   9.041                   11.04                   8.936                   11.04                   9.961                   10.91                  9.041
block_test_path        sense_error_mv            -0.2197                 -0.3587                 -0.4541                 -0.416                  -0.2284                 -0.274                  -0.3528                -0.2496
block_test_path        ron_2v1_ohm               472.4                   563.1                   673.8                   677                     383.9                   533.5                   600.6                  367.5
block_test_path        load_2v1_v                2.152                   2.041                   2.16                    2.034                   2.16                    2.096                   2.152                  2.041
block_test_path        cathodic_load_v           1.144                   0.9567                  0.837                   0.963                   1.137                   1.051                   0.8447                 1.256
block_test_path        cathodic_drop_mv          15.52                   21.03                   23.01                   19.27                   17.21                   17.48                   17.41                  18.3
block_test_path        cathodic_sense_error_mv   -0.1465                 -0.1693                 -0.1622                 -0.1496                 -0.1659                 -0.1528                 -0.1201                -0.1938
block_test_path        anodic_load_v             2.452                   2.041                   2.16                    2.034                   2.459                   2.245                   2.152                  2.34
block_test_path        anodic_drop_mv            32.95                   33.78                   40.43                   40.62                   25.5                    32.39                   36.03                  24.67
block_test_path        anodic_sense_error_mv     -0.6499                 -0.5552                 -0.7233                 -0.6857                 -0.4935                 -0.5854                 -0.6401                -0.4487
block_test_path        leak_electrode_low_na     -4.52e-05               -0.07097                -0.001852               -7.431e-06              -0.1797                 -0.003609               -7.431e-06             -0.1797
block_test_path        leak_pin_low_na           1.217e-05               0.0148                  0.0004336               4.095e-06               0.03661                 0.0007333               4.095e-06              0.03661
block_test_path        leak_electrode_high_na    2.265e-05               0.05693                 0.005688                2.043e-05               0.05822                 0.0007261               2.043e-05              0.05822
block_test_path        leak_pin_high_na          -1.377e-05              -0.01224                -0.001201               -7.994e-06              -0.01254                -0.0001603              -7.994e-06             -0.01254
block_test_path        leakage_na                4.52e-05                0.07097                 0.005688                2.043e-05               0.1797                  0.003609                2.043e-05              0.1797
block_generator        idac_ua                   -1.505e-05              -1.505e-05              -1.503e-05              -1.502e-05              -1.507e-05              -1.504e-05              -1.502e-05             -1.507e-05
block_generator        ua                        -15.05                  -15.05                  -15.03                  -15.02                  -15.07                  -15.04                  -15.02                 -15.07
block_generator        bc7                       1.494                   1.215                   0.9664                  0.8946                  1.815                   1.344                   0.8946                 1.815
block_generator        bs7                       2.346                   1.879                   1.756                   1.746                   2.479                   2.111                   1.746                  2.479
block_generator        bc0                       2.288                   2.114                   1.899                   1.688                   2.714                   2.174                   1.688                  2.714
block_generator        bs0                       2.881                   2.479                   2.381                   2.281                   3.079                   2.667                   2.281                  3.079
block_generator        ng                        0.9607                  0.8125                  0.9157                  0.9606                  0.8126                  0.8933                  0.9606                 0.8126
block_generator        cg                        1.182                   1.063                   1.181                   1.18                    1.065                   1.124                   1.18                   1.065
block_generator        u7                        0.3263                  0.3482                  0.3468                  0.3167                  0.3575                  0.3338                  0.3167                 0.3575
block_generator        sw7                       0.3281                  0.3505                  0.3495                  0.3187                  0.3595                  0.3357                  0.3187                 0.3595
block_generator        iref                      0.9619                  0.8141                  0.9178                  0.9622                  0.8139                  0.8946                  0.9622                 0.8139
block_generator        ibo0                      1.004e-06               1.004e-06               1.003e-06               1.003e-06               1.005e-06               1.004e-06               1.003e-06              1.005e-06
=====================  ========================  ======================  ======================  ======================  ======================  ======================  ======================  =====================  ======================
