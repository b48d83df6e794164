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
8c88ecfee57d. All 72 runs gave their figures. An earlier run, before the
bench supplies were ramped in 1 us and the time step was held short during
the ramp, lost five channel runs of ss devices in the power-up ramp
(osastim failures, note 2.12).

3.1 Specification rows
----------------------

The table below gives each row that the three channel benches carry, as
judged by signoff. Every figure meets its limit. The limits are those of the
specification (full scale 57 to 63 uA, phase mismatch at most 2 %, wake-up
at most 20 us) and of the project (test-path current error at most
0.25 LSB, sense error at most 0.1 LSB).

==========  ===================  ==============  ============  ============  =================  =================  ========  ========  ========
bench       row                  slow_cold_high  fast_hot_low  slow_hot_low  slow_bcs_passives  fast_wcs_passives  typical   slow      fast
==========  ===================  ==============  ============  ============  =================  =================  ========  ========  ========
wakeup      wakeup               5.351           8.51          8.978         5.383              8.517              8.688     5.436     8.514
test_path   test_path_current    0.01089         0.009229      0.009985      0.00928            0.01083            0.01004   0.009787  0.01028
test_path   test_path_sense      0.002782        0.002367      0.003326      0.003036           0.002119           0.002501  0.003038  0.001925
full_scale  full_scale_cathodic  60.2            60.2          60.14         60.12              60.27              60.19     60.11     60.27
full_scale  full_scale_anodic    60.26           60.22         60.17         60.14              60.38              60.23     60.14     60.38
full_scale  phase_mismatch       0.1091          0.04058       0.036         0.0359             0.176              0.05986   0.04074   0.173
==========  ===================  ==============  ============  ============  =================  =================  ========  ========  ========

The full-scale currents at the crossings (60.12 to 60.38 uA) lie within the
range of the corners, and phase mismatch is largest at fast_wcs_passives
(0.176 %, against 0.173 % at fast). Wake-up is slowest at slow_hot_low
(8.98 us, against 5.44 to 8.69 us at the corners), set by the first wake
after power-up. The test-path errors stay below 0.011 LSB of current and
0.0034 LSB of sense.

Note that at fast_wcs_passives the test pin lies 0.678 V from vmid in the
cathodic phase at code 255, 13 % above 60 uA times 10 kOhm, because the
load resistor is at its high end (11.0 kOhm). The tester procedure is to
accept a full-scale reading within 15 % of that product (osastim design
review, finding R5), so this crossing leaves 2 % of margin, where the slow
corner leaves 3.5 %.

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
     - Gain error at most 0.20 % and phase mismatch at most 0.18 %, as at
       fast. Compliance drift is at most 0.040 % (slow_cold_high), against
       0.032 to 0.035 % at the corners and the specification's 2 %.
       Power-down leakage is at most 1.9 nA, as at fast, against 200 nA,
       and each phase wakes in 1.43 to 1.52 us. One-LSB settling of the
       anodic phase straight after a cathodic one takes up to 6.3 us
       (fast_hot_low), against 6.1 us at fast.
   * - test_path
     - all five
     - The load gate's on resistance at 2.1 V reaches 674 Ohm at
       slow_hot_low and 677 Ohm at slow_bcs_passives, against 368 to 601 Ohm
       at the corners. The load resistor spans 8.94 kOhm
       (slow_bcs_passives) to 11.04 kOhm (slow_hot_low, fast_wcs_passives),
       against 9.04 to 10.91 kOhm. Sense error is at most 0.72 mV against
       0.64 mV, and leakage at most 0.18 nA.
   * - multibias_generator, multibias_core
     - all five
     - DAC current 15.03 to 15.06 uA and the bit-7 unit's drain at 0.449
       to 0.496 V, both within the range of the corners.

Every block works at every crossing. The figures that leave the range of the
corners are delays, edges and on resistances at slow_hot_low and
slow_cold_high, and the load value at the two crossings of passives against
transistors, and none of them reaches a limit.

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
wakeup                 settled_first             6.02e-05                6.02e-05                6.014e-05               6.012e-05               6.027e-05               6.019e-05               6.011e-05              6.027e-05
wakeup                 line_final_first          0.9597                  0.8114                  0.9145                  0.9595                  0.8116                  0.8922                  0.9595                 0.8116
wakeup                 source1_final_first       2.847                   2.44                    2.34                    2.247                   3.04                    2.632                   2.247                  3.04
wakeup                 cascode1_final_first      2.229                   2.043                   1.826                   1.629                   2.643                   2.111                   1.629                  2.643
wakeup                 band_first                0.0001054               0.0001085               0.000109                0.0001054               0.0001085               0.0001087               0.0001054              0.0001085
wakeup                 line_first                0.0001056               0.0001084               0.0001089               0.0001057               0.0001084               0.0001084               0.0001057              0.0001084
wakeup                 bit1_first                0.0001053               0.0001085               0.0001093               0.0001053               0.0001085               0.0001091               0.0001054              0.0001085
wakeup                 time_us_first             5.351                   8.51                    8.978                   5.383                   8.517                   8.688                   5.436                  8.514
wakeup                 line_us_first             5.625                   8.416                   8.855                   5.66                    8.42                    8.437                   5.663                  8.413
wakeup                 bit1_us_first             5.295                   8.477                   9.34                    5.318                   8.533                   9.102                   5.36                   8.549
wakeup                 settled_cathodic          6.02e-05                6.02e-05                6.014e-05               6.012e-05               6.027e-05               6.019e-05               6.011e-05              6.027e-05
wakeup                 line_final_cathodic       0.9597                  0.8114                  0.9145                  0.9595                  0.8116                  0.8922                  0.9595                 0.8116
wakeup                 source1_final_cathodic    2.847                   2.44                    2.34                    2.247                   3.04                    2.632                   2.247                  3.04
wakeup                 cascode1_final_cathodic   2.229                   2.043                   1.826                   1.629                   2.643                   2.111                   1.629                  2.643
wakeup                 band_cathodic             0.009803                0.009802                0.009802                0.009803                0.009802                0.009803                0.009803               0.009802
wakeup                 line_cathodic             0.009803                0.009802                0.009802                0.009803                0.009802                0.009803                0.009803               0.009802
wakeup                 bit1_cathodic             0.009804                0.009805                0.009805                0.009804                0.009805                0.009804                0.009804               0.009805
wakeup                 time_us_cathodic          3.273                   2.343                   2.068                   3.283                   2.337                   3.366                   3.282                  2.324
wakeup                 line_us_cathodic          3.235                   1.722                   1.979                   3.241                   1.763                   3.251                   3.241                  1.763
wakeup                 bit1_us_cathodic          3.6                     4.779                   4.721                   3.569                   4.873                   3.907                   3.578                  4.815
wakeup                 settled_anodic            6.026e-05               6.022e-05               6.017e-05               6.014e-05               6.038e-05               6.023e-05               6.014e-05              6.038e-05
wakeup                 line_final_anodic         0.9597                  0.8114                  0.9145                  0.9595                  0.8116                  0.8922                  0.9595                 0.8116
wakeup                 source1_final_anodic      2.847                   2.44                    2.34                    2.247                   3.04                    2.632                   2.247                  3.04
wakeup                 cascode1_final_anodic     2.229                   2.043                   1.826                   1.629                   2.643                   2.111                   1.629                  2.643
wakeup                 band_anodic               0.0195                  0.0195                  0.0195                  0.0195                  0.0195                  0.0195                  0.0195                 0.0195
wakeup                 line_anodic               0.0195                  0.0195                  0.0195                  0.0195                  0.0195                  0.0195                  0.0195                 0.0195
wakeup                 bit1_anodic               0.0195                  0.0195                  0.0195                  0.0195                  0.0195                  0.0195                  0.0195                 0.0195
wakeup                 time_us_anodic            3.27                    2.36                    2.08                    3.29                    2.35                    3.37                    3.29                   2.35
wakeup                 line_us_anodic            3.23                    1.72                    1.98                    3.24                    1.76                    3.25                    3.23                   1.76
wakeup                 bit1_us_anodic            3.57                    4.79                    4.72                    3.61                    4.86                    3.91                    3.58                   4.85
wakeup                 settled_code              6.026e-05               6.022e-05               6.017e-05               6.014e-05               6.038e-05               6.023e-05               6.014e-05              6.038e-05
wakeup                 line_final_code           0.9597                  0.8114                  0.9145                  0.9595                  0.8116                  0.8922                  0.9595                 0.8116
wakeup                 source1_final_code        2.847                   2.44                    2.34                    2.247                   3.04                    2.632                   2.247                  3.04
wakeup                 cascode1_final_code       2.229                   2.043                   1.826                   1.629                   2.643                   2.111                   1.629                  2.643
wakeup                 band_code                 0.0292                  0.0292                  0.0292                  0.0292                  0.0292                  0.0292                  0.0292                 0.0292
wakeup                 line_code                 0.0292                  0.0292                  0.0292                  0.0292                  0.0292                  0.0292                  0.0292                 0.0292
wakeup                 bit1_code                 0.0292                  0.02921                 0.02921                 0.0292                  0.02921                 0.0292                  0.0292                 0.02921
wakeup                 time_us_code              3.97                    2.62                    2.59                    3.93                    2.6                     3.92                    3.94                   2.6
wakeup                 line_us_code              3.24                    1.72                    1.97                    3.25                    1.76                    3.26                    3.25                   1.76
wakeup                 bit1_us_code              4.83                    5.06                    5.28                    4.84                    5.11                    4.91                    4.88                   5.11
wakeup                 time_us                   5.351                   8.51                    8.978                   5.383                   8.517                   8.688                   5.436                  8.514
test_path              current_step              0.00365..0.01089        0.002209..0.009229      0.001257..0.009985      0.002152..0.00928       0.003708..0.01083       0.002998..0.01004       0.001667..0.009787     0.004157..0.01028
test_path              sense_step                0.0006167..0.002782     0.0007115..0.002367     0.0006798..0.003326     0.0006298..0.003036     0.0006968..0.002119     0.0006433..0.002501     0.0005046..0.003038    0.000817..0.001925
test_path              cathodic_pin              1.137                   0.9502                  0.8297                  0.9573                  1.128                   1.044                   0.8379                 1.25
test_path              anodic_pin                2.464                   2.05                    2.171                   2.043                   2.473                   2.256                   2.162                  2.351
test_path              vmid_level                1.807                   1.506                   1.507                   1.505                   1.807                   1.656                   1.507                  1.806
test_path              cathodic_full_scale_v     0.6697                  0.5553                  0.677                   0.5481                  0.6784                  0.6117                  0.6687                 0.556
test_path              anodic_full_scale_v       0.6572                  0.5444                  0.6639                  0.5373                  0.6663                  0.5999                  0.6558                 0.5459
test_path              current_error_lsb         0.01089                 0.009229                0.009985                0.00928                 0.01083                 0.01004                 0.009787               0.01028
test_path              sense_error_lsb           0.002782                0.002367                0.003326                0.003036                0.002119                0.002501                0.003038               0.001925
full_scale             cathodic_a                6.02e-05                6.02e-05                6.014e-05               6.012e-05               6.027e-05               6.019e-05               6.011e-05              6.027e-05
full_scale             anodic_a                  -6.026e-05              -6.022e-05              -6.017e-05              -6.014e-05              -6.038e-05              -6.023e-05              -6.014e-05             -6.038e-05
full_scale             cathodic_ua               60.2                    60.2                    60.14                   60.12                   60.27                   60.19                   60.11                  60.27
full_scale             anodic_ua                 60.26                   60.22                   60.17                   60.14                   60.38                   60.23                   60.14                  60.38
full_scale             mismatch_pct              0.1091                  0.04058                 0.036                   0.0359                  0.176                   0.05986                 0.04074                0.173
full_scale             error_pct                 0.44                    0.3684                  0.2767                  0.2287                  0.6306                  0.3831                  0.228                  0.6312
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
block_output_stage     cathodic_ua               60.01                   60.01                   60                      60                      60.01                   60.01                   60                     60.01
block_output_stage     cathodic_gain_error_pct   0.01682                 0.01236                 0.006227                0.004673                0.02284                 0.01422                 0.004673               0.02284
block_output_stage     dac_v                     0.7831                  0.6345                  0.7312                  0.7831                  0.6345                  0.7165                  0.7831                 0.6345
block_output_stage     ncascode_v                1.136                   1.011                   1.128                   1.136                   1.011                   1.076                   1.136                  1.011
block_output_stage     anodic_ua                 60.07                   60.03                   60.02                   60.03                   60.12                   60.04                   60.03                  60.12
block_output_stage     anodic_gain_error_pct     0.1246                  0.05487                 0.04003                 0.04301                 0.1982                  0.07425                 0.04301                0.1982
block_output_stage     mismatch_pct              0.1078                  0.04249                 0.03382                 0.03835                 0.1753                  0.06009                 0.03835                0.1753
block_output_stage     pcascode_v                2.434                   1.971                   1.849                   1.834                   2.571                   2.2                     1.834                  2.571
block_output_stage     bias1_v                   2.612                   2.172                   2.061                   2.012                   2.772                   2.386                   2.012                  2.772
block_output_stage     input_lsb_na              58.8                    58.8                    58.8                    58.8                    58.81                   58.8                    58.8                   58.81
block_output_stage     anodic_lsb_na             235.6                   237                     236.2                   235.3                   237.7                   235.8                   235.3                  237.7
block_output_stage     input_2lsb_na             117.6                   117.6                   117.6                   117.6                   117.6                   117.6                   117.6                  117.6
block_output_stage     anodic_2lsb_na            471.2                   473.1                   471.7                   470.5                   474.5                   471.1                   470.5                  474.5
block_output_stage     cathodic_2lsb_na          470.4                   472.7                   471.5                   470.4                   472.7                   470.8                   470.4                  472.7
block_output_stage     cathodic_lsb_na           235.2                   236.6                   236.1                   235.2                   236.7                   235.7                   235.2                  236.7
block_output_stage     cathodic_drift_pct        0.04008                 0.02768                 0.02644                 0.03167                 0.03488                 0.03416                 0.03167                0.03488
block_output_stage     anodic_drift_pct          0.005587                0.004595                0.004654                0.004211                0.005984                0.005082                0.004211               0.005984
block_output_stage     drift_pct                 0.04008                 0.02768                 0.02644                 0.03167                 0.03488                 0.03416                 0.03167                0.03488
block_output_stage     cathodic_final            6.001e-05               6.001e-05               6e-05                   6e-05                   6.001e-05               6.001e-05               6e-05                  6.001e-05
block_output_stage     anodic_final              6.007e-05               6.003e-05               6.002e-05               6.003e-05               6.012e-05               6.004e-05               6.003e-05              6.012e-05
block_output_stage     anodic_next_final         6.007e-05               6.003e-05               6.002e-05               6.003e-05               6.012e-05               6.004e-05               6.003e-05              6.012e-05
block_output_stage     cathodic_settled          2.002e-05               2.002e-05               2.002e-05               2.002e-05               2.002e-05               2.002e-05               2.002e-05              2.002e-05
block_output_stage     anodic_settled            9.001e-05               9.001e-05               9.001e-05               9.001e-05               9.001e-05               9.001e-05               9.001e-05              9.001e-05
block_output_stage     anodic_next_settled       0.0002101               0.0002101               0.0002101               0.0002101               0.0002101               0.0002101               0.0002101              0.0002101
block_output_stage     settle_cathodic_us        0.01914                 0.02054                 0.01769                 0.01727                 0.02209                 0.0197                  0.01727                0.02211
block_output_stage     settle_anodic_us          0.0103                  0.0099                  0.00912                 0.00938                 0.01106                 0.01013                 0.0094                 0.0109
block_output_stage     settle_anodic_next_us     0.1164                  0.0501                  0.0493                  0.1081                  0.0493                  0.0876                  0.1075                 0.0492
block_output_stage     settle_us                 0.01914                 0.02054                 0.01769                 0.01727                 0.02209                 0.0197                  0.01727                0.02211
block_output_stage     cathodic_released         7e-05                   7e-05                   7e-05                   7e-05                   7e-05                   7e-05                   7e-05                  7e-05
block_output_stage     anodic_released           0.00014                 0.00014                 0.00014                 0.00014                 0.00014                 0.00014                 0.00014                0.00014
block_output_stage     cathodic_residual         3.315e-15               1.287e-12               6.75e-13                2.838e-15               3.081e-12               2.622e-15               2.838e-15              3.081e-12
block_output_stage     anodic_residual           3.315e-15               1.287e-12               6.75e-13                2.838e-15               3.081e-12               2.622e-15               2.838e-15              3.081e-12
block_output_stage     turn_off_cathodic_us      0.00048                 0.00043                 0.00049                 0.00048                 0.00044                 0.00046                 0.0005                 0.00043
block_output_stage     turn_off_anodic_us        0.0005                  0.0004                  0.0005                  0.0005                  0.0004                  0.0004                  0.0005                 0.0004
block_output_stage     off_cathodic_na           3.315e-06               0.001287                0.000675                2.838e-06               0.003081                2.622e-06               2.838e-06              0.003081
block_output_stage     off_anodic_na             3.315e-06               0.001287                0.000675                2.838e-06               0.003081                2.622e-06               2.838e-06              0.003081
block_output_stage     cathodic_lsb_final        2.352e-07               2.367e-07               2.361e-07               2.352e-07               2.367e-07               2.357e-07               2.352e-07              2.367e-07
block_output_stage     anodic_lsb_final          2.356e-07               2.37e-07                2.362e-07               2.353e-07               2.377e-07               2.358e-07               2.353e-07              2.377e-07
block_output_stage     cathodic_lsb_settled      2.09e-05                2.265e-05               2.213e-05               2.076e-05               2.283e-05               2.154e-05               2.076e-05              2.283e-05
block_output_stage     anodic_lsb_settled        0.0002234               0.0002263               0.0002256               0.0002236               0.0002261               0.0002242               0.0002236              0.0002261
block_output_stage     anodic_lsb_charge         1.175e-10               1.178e-10               1.175e-10               1.173e-10               1.183e-10               1.175e-10               1.173e-10              1.183e-10
block_output_stage     settle_cathodic_lsb_us    0.8976                  2.644                   2.126                   0.7545                  2.829                   1.534                   0.7548                 2.829
block_output_stage     settle_anodic_lsb_us      3.431                   6.295                   5.598                   3.613                   6.127                   4.244                   3.609                  6.127
block_output_stage     anodic_lsb_charge_pct     -0.2316                 -0.576                  -0.5302                 -0.2912                 -0.5152                 -0.3491                 -0.2907                -0.5152
block_output_stage     supply_off                -7.378e-12              -7.502e-10              -2.708e-11              -6.906e-12              -1.857e-09              -4.451e-11              -6.905e-12             -1.857e-09
block_output_stage     cathodic_awake            6.001e-05               6.001e-05               6e-05                   6e-05                   6.001e-05               6.001e-05               6e-05                  6.001e-05
block_output_stage     cathodic_woken            0.001212                0.001211                0.001212                0.001211                0.001212                0.001211                0.001211               0.001212
block_output_stage     power_down_na             0.007378                0.7502                  0.02708                 0.006906                1.857                   0.04451                 0.006905               1.857
block_output_stage     wake_cathodic_us          1.52                    1.465                   1.51                    1.487                   1.5                     1.49                    1.487                  1.5
block_output_stage     anodic_awake              6.007e-05               6.003e-05               6.002e-05               6.003e-05               6.012e-05               6.004e-05               6.003e-05              6.012e-05
block_output_stage     anodic_woken              0.001211                0.001211                0.001211                0.001211                0.001211                0.001211                0.001211               0.001211
block_output_stage     wake_anodic_us            1.493                   1.429                   1.488                   1.465                   1.462                   1.459                   1.465                  1.462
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
block_generator        idac_ua                   -1.505e-05              -1.505e-05              -1.504e-05              -1.503e-05              -1.506e-05              -1.505e-05              -1.503e-05             -1.506e-05
block_generator        ua                        -15.05                  -15.05                  -15.04                  -15.03                  -15.06                  -15.05                  -15.03                 -15.06
block_generator        bc7                       1.494                   1.215                   0.9661                  0.8943                  1.815                   1.344                   0.8943                 1.815
block_generator        bs7                       2.346                   1.879                   1.756                   1.746                   2.479                   2.11                    1.746                  2.479
block_generator        bc0                       2.288                   2.114                   1.899                   1.688                   2.714                   2.174                   1.688                  2.714
block_generator        bs0                       2.881                   2.479                   2.381                   2.281                   3.079                   2.667                   2.281                  3.079
block_generator        ng                        0.9597                  0.8114                  0.9145                  0.9595                  0.8116                  0.8922                  0.9595                 0.8116
block_generator        cg                        1.347                   1.233                   1.362                   1.344                   1.236                   1.289                   1.344                  1.236
block_generator        u7                        0.4595                  0.4855                  0.4912                  0.4487                  0.4958                  0.4674                  0.4487                 0.4958
block_generator        sw7                       0.4613                  0.4879                  0.4941                  0.4509                  0.4978                  0.4694                  0.4509                 0.4978
block_generator        iref                      0.9608                  0.813                   0.9166                  0.9611                  0.8128                  0.8936                  0.9611                 0.8128
block_generator        ibo0                      1.004e-06               1.003e-06               1.003e-06               1.003e-06               1.004e-06               1.003e-06               1.003e-06              1.004e-06
=====================  ========================  ======================  ======================  ======================  ======================  ======================  ======================  =====================  ======================

5. Output stage with held bias lines
====================================

The output stage's cascode bias lines are held at vmid in power-down since
commit aa3ca66 (osastim failures, note 1.8), and the generator's two output
bias lines carry estimated wire loads since commit aa95e18. The wakeup
bench and the output stage's block bench were run again at the five
crossings on the sources of commit 37b8c05 (``signoff sim
design/crossings.toml BENCH --corner CROSSING --samples 0``). Sections 3
and 4 keep the figures of the earlier run. Both benches ran to their end
at every crossing, and the table below gives their main figures.

=================  =========  ==========  ===========  ===========  ========  ============  ==========
Crossing           Wake-up    Wake peak   Gain error   Mismatch     Drift     Leakage       Stage wake
                   (us)       (%)         (%)          (%)          (%)       (nA)          (us)
=================  =========  ==========  ===========  ===========  ========  ============  ==========
slow_cold_high     9.07       100.005     0.123        0.107        0.040     0.0073        0.15, 0.19
fast_hot_low       8.88       100.005     0.054        0.042        0.027     0.26          0.18, 0.21
slow_hot_low       9.30       100.006     0.039        0.033        0.026     0.054         0.16, 0.20
slow_bcs_passives  9.10       100.005     0.043        0.038        0.031     0.0070        0.14, 0.17
fast_wcs_passives  8.88       100.004     0.196        0.173        0.035     0.43          0.21, 0.26
=================  =========  ==========  ===========  ===========  ========  ============  ==========

Wake-up and wake peak are the rows of the wakeup bench. Gain error is the
larger of the two phases' errors against 4, drift is the compliance drift,
leakage is the stage's power-down current, and the stage wake is the time
to 1 % in the cathodic and the anodic phase. The slowest wake is again
at slow_hot_low, 9.30 us against the specification's 20 us, and no wake
rises above its settled current. With its bias lines held the stage alone
wakes in 0.14 to 0.26 us, against 1.43 to 1.52 us before, and leaks at
most 0.43 nA, against 1.9 nA.
