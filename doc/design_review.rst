.. ---------------------------------------------------------------------------
.. design_review.rst   review findings and the runs that cover them
.. ---------------------------------------------------------------------------

==========================
osastim design review
==========================

1. Findings
===========

The channel plan was reviewed before any circuit was designed, by reading and
hand calculation only. A second reading of the plan added three cases (D1 to
D3). Every finding below was accepted. No requirement was eased to close one.
The table lists each failing case with its severity, the fix that the design
carries, and the bench, row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow corner, any code with bit 7 set. With a shared n-well the twin
       cascode source sits 1.12 V below its well, its threshold rises by about
       0.35 V, and the generator's bit-7 unit is left about 0.4 V against
       0.6 V needed. A 0.7% loss of bit 7 already gives -0.9 LSB at 127 to 128.
     - high
     - Each twin and branch cascode sits in its own n-well tied to its source,
       short and wide (8u/0.5u), and equal in twin and branch.
     - ``dnl`` row at every corner. The linearity bench prints the bit-7 unit
       and cascode headroom (``bit7_unit_headroom_v``,
       ``bit7_cascode_headroom_v``) and the 127 to 128 DNL (``dnl_mid_lsb``).
   * - R2
     - Wake after 9.5 ms of power-down. The generator's shared NMOS gate line
       (several pF, recharged by 1 uA alone) and the twin cascode lines were
       left out of the wake-up budget, which then misses 20 us.
     - high
     - The gate line is held through power-down by a switched diode link, a
       series switch cuts each generator branch, and the reference is gated.
       Twin cascodes are small and the source devices are capped at 150 um2.
     - ``wakeup`` row at every corner. The bench also prints the settling of
       the gate line and of the bit-1 lines for each wake.
   * - R3
     - vdd rises with vdd_logic absent, or vdd_logic is lost during a cathodic
       phase at code 255. A cross-coupled shifter holds or picks a state, so
       60 uA can flow into the electrode as DC.
     - high
     - Enable, cathodic, anodic and test use ratioed control shifters whose
       output is off when the input is low or vdd_logic is absent.
     - ``sequencing`` row (at most 10 nA 20 us after each event) at every
       corner.
   * - R4
     - Fast corner, vdd at 3.6 V. Full-swing hv gates see 0.3 V more than the
       3.3 V rating of the process specification.
     - medium
     - Every full-swing hv device uses at least the rated length (0.6 um
       NMOS, 0.5 um PMOS). The supply range stands and the overstress is
       stated in the datasheet, section 7.
     - The pulse bench prints ``hv_gate_max_v`` at every corner (3.75 V at
       fast in the CI run of commit 5fab7ee).
   * - R5
     - Test mode with an electrode attached. Half the current flows into the
       electrode, and INL, DNL and mismatch, being ratios, still pass. A load
       switch stuck open gives a flat ramp whose DNL is not a number.
     - medium
     - The tester procedure checks each phase's code-255 reading against
       60 uA times the nominal load within 15% and fails on any non-finite
       result. The sequencer alternates phases at each code.
     - The tester procedure refuses a code-255 reading outside the window,
       a flat or reversed ramp and any non-finite reading, with tests on
       ramps scaled by 0.5 and 2, swapped phases and flat ramps
       (``tests/test_tester.py``).
   * - R6
     - Twenty mismatch seeds at the typical corner. Counting all eight pairs
       and the width spread, the sigma at 127 to 128 is about 0.45 to 0.6 LSB
       against about 0.35 LSB needed for the stretch row.
     - medium (stretch)
     - The row is expected to be reported with its best figure. The way to
       reach it is a switched diode link in each twin, so that 500 um2 source
       devices cost no wake-up time.
     - ``dnl_mismatch`` stretch row, 20 seeds, with ``dnl_mid_lsb`` printed
       for each seed.
   * - R7
     - Fast corner power-down. hv off-current rises 20 to 40 times from 27 C
       to 70 C at ff, so leakage is nearer 60 to 100 nA than 25 nA.
     - low
     - Budget corrected. The output devices use L = 2 um, which the
       compliance budget allows.
     - ``power_down_current`` row at the fast corner.
   * - R8
     - CI time. The wake-up bench needs several 9.5 ms power-downs and the
       linearity bench runs 23 times, so CPU time is 45 to 70 minutes.
     - low
     - Budget corrected, and runs spread over 8 cores.
     - The CI wall time recorded in the README.
   * - D1
     - Slow corner, first wake after power-up or a long idle. The gate line
       and every twin line start from their rails, and the low bits need more
       than 20 us, while the row judged only a wake after 9.5 ms with code
       255 held.
     - high
     - ``wakeup.time_us`` is the worst of four wakes: the first after
       power-up, after 9.5 ms in each phase, and after a code change made in
       power-down. The generator units are 0.5u x 6u, which keeps the gate
       line near 5 pF.
     - ``wakeup`` row at every corner, with each wake printed
       (``time_us_first``, ``time_us_cathodic``, ``time_us_anodic``,
       ``time_us_code``).
   * - D2
     - No transistor bench drives the test path. A load gate with too much
       resistance compresses the top codes, and a sense gate tapped on the
       wrong side of the load gate or with reversed control goes unseen.
     - medium
     - The sense gate taps the resistor side of the load gate. A test-path
       bench compares test mode with normal mode.
     - Project rows ``test_path_current`` (at most 0.25 LSB) and
       ``test_path_sense`` (at most 0.1 LSB) at every corner, codes 15 to
       255 in both phases. Every corner gives its figures in CI.
   * - D3
     - Power-down with a phase or test input left high. Each ratioed shifter
       draws up to 2 uA while its input is high, ten times the 200 nA limit.
     - high
     - The cathodic, anodic and test shifters have an ``allow`` input driven
       by the enable shifter, which cuts their pull-down stack while enable
       is low.
     - ``power_down_current`` row at the fast corner. The supply bench takes
       the worse of a power-down with every input low and one with cathodic,
       anodic and test high.

2. Findings on the first transistor-level channel
=================================================

The first transistor-level channel was reviewed from its netlists, the
logs of a complete CI run and a 20-seed mismatch probe of the full_scale
bench. The table lists each finding with its fix and the row or run that
covers it now. Figures in the Fix column come from the CI run named in the
README, unless a bench run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Twenty mismatch seeds at typical. Anodic/cathodic mismatch had a
       sigma of 0.64 % and a worst seed of 2.04 %, over the 2 % limit.
     - high
     - The anodic phase copies the sink current through a PMOS mirror of
       four units into four, so the NMOS copy path and its mismatch are
       gone. The mismatch budget puts phase mismatch at 0.26 % one sigma.
     - Project row ``phase_mismatch_seeds`` (20 seeds, extracted core), and
       ``phase_mismatch`` at every corner. Budget in the mismatch document.
   * - M2
     - Same seeds. The anodic full scale spread from 57.73 to 63.11 uA,
       partly from the bench's own reference mirror drawing mismatch.
     - high
     - The bench reference and drivers draw no mismatch. Generator units
       are stacks of two 0.3u x 10u devices (gm/ID 6.5 instead of 12), and
       the output stage's NMOS units are 45u x 3u.
     - Project rows ``full_scale_cathodic_seeds`` and
       ``full_scale_anodic_seeds`` (20 seeds, extracted core).
   * - M3
     - Nine linearity seeds and the slow test-path run stopped with a time
       step too small at a channel input.
     - high
     - The bench drivers are plain 1 kOhm resistors, because the kit's rppd
       stalled Newton at an input held near 0 V. The supplies ramp in 1 us
       with the time step held short through each ramp, and the linearity
       bench holds it short after each edge (osastim failures, notes 2.10,
       2.12 and 2.13).
     - Every seed and corner prints its figures in CI.
   * - M4
     - DNL at 127 to 128 over eleven seeds from -2.56 to +0.50 LSB, sigma
       near 1 LSB.
     - medium (stretch)
     - Generator units at gm/ID 6.5, core source devices at W/L 2 and
       L = 10 um. Block sigma 0.40 LSB. Three attempts are recorded in
       osastim failures, section 3.
     - ``dnl_mismatch`` stretch row over 20 seeds.
   * - M5
     - Every phase start overshot to more than twice its current, because
       the output cascode gates were switched against bias lines held by
       1 uA.
     - high
     - The output stage was rebuilt (M8): the mirrors stay biased while
       the channel is enabled and each phase only steers a settled current.
     - Project row ``phase_start`` (at most 110 %, codes 255 and 90, both
       phases, 100 ns step limit) at every corner.
   * - M6
     - The power-down figure counted vdd alone. vdd_logic added 20 nA at
       the fast corner.
     - low
     - The supply bench sums both supplies and prints the vdd_logic share.
     - ``power_down_current`` row.
   * - M7
     - The linearity bench took 6 to 13 minutes a run, so CI would pass 30
       minutes with every seed running.
     - medium
     - A faster linearity bench (osastim failures, notes 2.13 and 2.14). The README
       gives the CI run's wall and CPU times.
     - CI wall and CPU time in the README.

3. Review of the steered output stage
=====================================

The output stage changed its architecture to close M1 and M5, so it was
worked through again with concrete cases. The table lists what was found.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - No.
     - Case
     - Severity
     - Result
     - Covered by
   * - M8
     - Steered output. Both mirrors run whenever the channel is enabled.
       The sink feeds the PMOS mirror outside the cathodic phase, and the
       PMOS output dumps to vss outside the anodic phase. Worked cases:
       a phase start at codes 255 and 90; an anodic phase straight after a
       cathodic one, when the PMOS mirror has had no current; the power
       drawn while both mirrors run; compliance with a series switch in
       each output; power-down leakage through the dump paths.
     - medium
     - Phase starts peak at 100.3 % of the settled current. Anodic straight
       after cathodic settles to 1 % within 0.09 us at full scale and 4.2 us
       at one LSB, a charge error of -0.35 % over 500 us (output stage
       block bench, typical). Active power rises to 0.52 mW at typical.
       Compliance drifts 0.04 % at slow. Each output switch drops 12 mV.
     - ``phase_start``, ``active_power``, ``compliance`` and
       ``power_down_current`` rows; ``block_output_stage`` bench.
   * - M9
     - Test mode at the crossing of ff devices with wcs passives. The test
       pin reads 0.678 V from vmid at code 255 in the cathodic phase, 13 %
       above 60 uA times the nominal 10 kOhm, because the load resistor sits
       at 11.0 kOhm while the current is at its fast value.
     - medium
     - No change to the channel. The tester procedure's 15 % window on the
       full-scale reading (R5) keeps 2 % of margin there.
     - osastim crossings, section 3.1; the window's tests in
       ``tests/test_tester.py``.

4. Findings while building the model, sequencer and tester
==========================================================

The model, the sequencer and the tester were worked through with their
benches. The table lists the cases found and what covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - No.
     - Case
     - Severity
     - Result
     - Covered by
   * - S1
     - A model card of one mismatch seed is only a record of that seed if
       the transistor channel with the same seed draws the same devices.
       The kit draws mismatch with agauss in netlist order.
     - medium
     - Devices with mm_ok=0 draw nothing, so the block deck and the
       linearity deck draw the same offsets for the generator and core
       devices at one seed (checked on six devices). The record agrees
       with the transistor curve within 0.0116 LSB of INL.
     - ``design/model_compare.py`` at commit ef8e7a7, outside CI.
   * - S2
     - The sequencer bench's clock through an adc bridge moved clock edges
       by up to 9 ns, and the dwell checks failed on a correct sequencer.
     - low
     - The clock is a digital oscillator inside the co-simulation.
     - ``sequencer_failures`` row; the planted gap fault gave 1283
       failures (``signoff sim`` of the patched copy of commit be1d53b).
   * - S3
     - The tester bench at reltol 1e-4 read 0.05 LSB of INL difference
       from integration error alone, a fifth of the stretch row.
     - low
     - The tester bench runs at reltol 1e-6 with a 0.1 us step limit.
     - ``tester_inl`` stretch row, 0.00046 LSB at typical in the CI run of
       commit c25efee.
   * - S4
     - A model whose parameters are fitted to the transistors cannot catch
       a slip in the blocks it characterises by its full-scale row alone,
       because model and transistors move together.
     - medium
     - The planted model fault is a slip in the top-level wiring of a gate
       switch, which the block characterisation does not see.
     - ``model_full_scale`` row under
       ``tests/faults/gate_switch_bit3_swapped.patch`` (3.24 % at every
       corner).
   * - S5
     - The sequencer's dwell and sample point are judged only around the
       model, which settles at once after a code change.
     - medium
     - The 20 us dwell leaves 4.5 us over the linearity bench's longest
       hold after a code edge (14.5 us). ``make dwell`` runs the
       sequencer's timing on the transistor channel, outside CI.
     - ``make dwell`` on commit 7092d9f: procedure PASS and readings within
       0.019 LSB of their value 2 us earlier at every corner (fast with
       trtol 300); pending list (sequencer_dwell).
   * - S6
     - Wake with a phase already asserted, code 255. The electrode current
       overshot to 143 uA at typical and 163 uA at fast about 1.4 us after
       enable (wakeup bench curves, CI run of commit c25efee). The wakeup
       row read only the time to the 1 % band.
     - high
     - Fixed. The output stage's cascode bias lines are cut from their
       diodes and held at vmid in power-down, so both mirror inputs conduct
       from the start of a wake (failures document, section 1.8).
     - ``wakeup_peak`` row at every corner, at most 100.01 % in the CI run
       of commit 37b8c05.

5. Review of the gain and offset plan
=====================================

The plan for the gain prescaler in the sink and the offset DAC on lines 2
to 5 was reviewed before the circuits were designed. Placing the gain on
the reference was rejected, because every bias line would then recover 16
times slower in a wake. The table lists the findings and what covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - No.
     - Case
     - Severity
     - Result
     - Covered by
   * - G1
     - Gain 0 over twenty seeds. Sink units of 45u x 3u at 3.75 uA sit at
       gm/ID 17, and with the generator and the PMOS mirror at gain 0 the
       worst of 20 seeds would reach 3.9 to 4.7 % against 5 %.
     - medium
     - Every sink unit is 22.5u x 6u (W/L 3.75, 135 um2), four in the input
       and sixteen in the output, at the built current density. Over 20
       seeds at typical the gain-0 full scale read 3.673 to 3.811 uA and
       the phase mismatch at most 1.013 % (datasheet, section 5).
     - ``gain_zero_cathodic_seeds``, ``gain_zero_anodic_seeds`` and
       ``gain_zero_mismatch_seeds`` rows, 20 seeds at typical.
   * - G2
     - CI time. Read from transients, the twenty gain-0 seeds, the gain-0
       linearity at three corners, the gain and offset sweeps and the
       longer wake and supply benches would add 50 to 70 minutes of CPU.
     - medium
     - The gain, offset and gain-0 rows were first read from operating
       points, one deck a corner. Operating points of the whole channel
       failed or were false at some settings, seeds and corners, so every
       one of these decks now runs one transient from power-up that steps
       the settings with the phase on (failures document, sections 2.20
       and 2.21). The CPU that this adds is recorded in the README.
     - CI's wall and CPU time in the README.
   * - G3
     - Linearity at gain 0 read by holds. The PMOS mirror carries 14.7 nA
       at code 1 and settles 16 times slower, so the anodic reading after a
       code falls would be up to 0.25 LSB high at fast.
     - low
     - DNL at gain 0 is read at the lowest step of each carry length and
       the end points, each code held 100 us. Steps of equal carry length
       with the upper bits set agree with them within 0.001 LSB. Operating
       points were tried first and found false solutions at two anodic
       codes at fast (failures document, section 2.21).
     - ``dnl_gain_zero`` row at every corner; ``design/carry_check.sp`` at
       typical on commit 1283aec.

6. Review of the third landing
==============================

The channel as signed off at commit ce163fa was read as a designer reads
it, with a fresh-clone CI run and three more benches at every corner. The
table lists the findings and what covers them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - No.
     - Case
     - Severity
     - Result
     - Covered by
   * - L1
     - A plain chip-level deck (the kit's usual options, 1 kOhm drivers,
       1 ns edges, 10 us supply ramps, no breakpoint source, five pulses
       with code changes in power-down) stopped at the slow corner with a
       time step too small at a code input. The project's benches passed
       only with a breakpoint source (bench_steps) around supply events.
     - medium
     - Fixed in the channel. The generator's cascode gate is no longer
       clamped to vss in power-down, and every level shifter is preset to
       code 0 as vdd ramps (failures document, section 1.9). The pulse
       bench runs without bench_steps.
     - ``pulse`` rows at every corner without bench_steps;
       ``make plain-pulse`` at every corner on commit 550b3ad, outside CI.
   * - L2
     - The generator's diode link and reference switch move together on
       enable, and the planned order (link opens first, closes last) was
       not built.
     - low
     - Built and measured, then taken out. Every wake after power-down
       became 0.04 to 0.48 us slower and the slow wakeup run stopped
       (failures document, section 1.10). The item left the pending list.
     - Wakeup bench at every corner on commits 48215e6 and 47f5289.
   * - L3
     - Phase edges: a spike against the phase's direction at each start
       and a release spike of up to 13.9 % for about 20 ns at the end of a
       phase. Neither is judged by a row.
     - low
     - Stated in the datasheet, section 7. A phase start carries 0.0045
       to 0.106 pC against the phase, and a phase end 0.60 to 1.78 pC, of
       which at most 0.003 pC lies above the phase current.
     - ``make edge-charge`` (design/edge_charge.sp, 1 ns step) at every
       corner, outside CI.
   * - L4
     - CI CPU time of 166 minutes against the 100 aimed at, 82 of them in
       the linearity runs.
     - medium
     - The new rows read transients, because operating points failed at
       some settings (finding G2). The linearity bench now reads carry
       steps (finding W4), and the benches power up without breakpoints
       (failures document, section 2.24). The CI run of commit eeb3f45
       took 1557 s of wall time and 173 minutes of CPU, and the CPU time
       stands on the pending list.
     - CI's CPU time in the README; pending list (ci_cpu_time).

7. Findings while building the gain and offset
==============================================

The table lists what the gain and offset benches found in the built
channel.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - No.
     - Case
     - Severity
     - Result
     - Covered by
   * - W1
     - Wakes at gain 0. A spike against the phase's direction, about
       27 uA in a cathodic wake and 11 uA in an anodic one for about 5 ns,
       is 7.2 and 2.9 times the 3.76 uA settled current at typical. It is
       the same at every gain. Before the prescaler it reached 13.9 uA at
       typical, and the sixteen sink units now on sink_drain are the likely
       cause of the rise. The current in the phase's direction peaks at
       100.004 %.
     - medium
     - Not fixed. Three attempts on the output stage did not remove the
       cathodic spike (failures document, section 1.11), and the row
       stands on the pending list with its best figure.
     - ``wakeup_peak_gain_zero`` row, unmet; ``design/wake_spike.sp``.
   * - W2
     - The linearity bench's holds read DNL at 127 to 128 as -0.075 LSB at
       typical, where operating points read -0.1008 LSB, 0.026 LSB apart.
     - low
     - Traced to the 256-code bench's holds, which were set at gain 0.
       The carry-step bench, with code 0 held 600 us and every other code
       20 us, reads -0.098 LSB at 127 to 128 at typical, and its copies
       with long holds agree within 0.006 LSB (failures document, section
       2.23).
     - ``dnl`` row at every corner; ``make linearity-full`` outside CI.
   * - W3
     - Mismatch seeds 2 and 3 stopped with a time step too small 2.3 us
       into the first wake of the 256-code linearity bench, in 12 of 50
       decks with the enable edge moved across one time step.
     - medium
     - Traced, not fixed. The generator's cascode gate line, left on its
       diode since the repair of finding L1, carries only 16 fF and meets
       the units' first start at the edge of conduction. A gate capacitor
       on the line took all 50 decks through at typical but stopped four
       runs at the slow corner in CI, and was taken out (failures
       document, section 2.22). The carry-step bench takes every seed
       through, and the item stands on the pending list.
     - ``dnl_mismatch`` stretch row, 20 seeds; the enable-edge decks of
       section 2.22, outside CI; pending list (first_wake_stop).
   * - W4
     - CI time. With 55 % more devices the 256-code linearity bench took
       about 440 s of CPU a run, about 170 minutes for its 23 runs.
     - medium
     - The linearity bench reads the lowest step of each carry length at
       gain 15, about 110 s a run, and the 256-code bench runs outside CI
       for the INL and the transfer curve (failures document, section
       2.23).
     - ``dnl`` and ``dnl_mismatch`` rows; CI's CPU time in the README.

8. Findings while drawing the output stage and prescaler and testing the settings
=================================================================================

The table lists what the drawn output stage and gain prescaler, the
production test of the settings and their CI runs found. The runs named
are the CI runs of commits 0d93431 and df1bb21.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 28 20

   * - No.
     - Case
     - Severity
     - Result
     - Covered by
   * - D1
     - The extracted output stage and prescaler give the full-scale and
       gain figures of their schematics to every printed digit, so rows
       on settled currents check their devices and wiring, not a
       gradient across them.
     - low
     - The output stage places its NMOS units as D A A B A A D and its
       PMOS mirror as A B B A A B B A, and the prescaler spreads every
       group about its centre slot (datasheet, section 10). Gradients
       are not simulated.
     - ``full_scale`` row of the output stage's configuration and
       ``gain`` row of the prescaler's, on Magic's extraction; LVS.
   * - D2
     - The prescaler's one-unit group sits one slot off its centre, and
       the always-on unit, which sets full scale at gain 0, is drawn in
       the output stage and not at the prescaler's centre slot, which
       holds a dummy. A gradient between the two blocks reaches the gain
       error.
     - low
     - Stated. Both blocks use the same unit, and the gain-0 rows over
       20 seeds hold with the kit's mismatch.
     - ``gain_error`` and ``gain_zero`` seed rows, not a gradient run.
   * - D3
     - Magic writes each finger as a device, which made every bench of
       the channel about 70 % slower and CI 2,531 s long (run of commit
       0d93431).
     - medium
     - The channel simulates each drawn block's extraction with its
       parallel fingers merged, every wiring capacitance kept (failures
       document, section 4.6).
     - CI's wall and CPU time in the README.
   * - D4
     - The planted faults that patch the schematics of the output stage
       and prescaler were not caught (run of commit 0d93431), because
       the channel takes both blocks from their layouts.
     - medium
     - Both stay as listed misses. The same unit dropped in schematic
       and layout alike is planted in each block's configuration
       (failures document, section 4.8).
     - Faults output_unit_dropped_drawn and gain_unit_dropped_drawn;
       pending list.
   * - D5
     - A gain or offset that changes while the channel is awake would
       reach the electrode unsettled.
     - medium
     - The sequencer changes a setting one cycle after enable falls and
       waits its full lead after enable rises. Its bench checks that no
       setting moves while enable is above 10 % of its swing.
     - ``sequencer_failures`` and ``sequencer_settings_steps`` rows; the
       wakeup bench's wake after a gain and offset change.
   * - D6
     - On the model card the tester reads offset errors of up to 0.229
       LSB, because the card's offset weights are nominal while its code
       step carries the record seed's mismatch.
     - low
     - Stated in the datasheet, section 8. The row compares the tester
       with the model's own currents.
     - ``tester_offset`` and ``tester_gain`` rows.
   * - D7
     - No bench runs the transistor channel through the sequencer's 2 us
       power-downs with a setting change inside them. ``make dwell``
       steps the codes alone.
     - low
     - Not built. The wakeup bench covers one wake after a gain and
       offset change made in power-down.
     - Pending list (settings_dwell); ``wakeup`` row.
   * - D8
     - Every code, gain and offset shifter's power-up preset was an ideal
       10 fF capacitor.
     - low
     - Kit MIMs now preset the level and control shifters (failures
       document, section 1.12).
     - ``test_cells.py``; ``power_up_latches`` and ``power_up_controls``
       rows.
   * - D9
     - Wake and test-pin figures omitted the reference source and tester
       input that they hold for.
     - low
     - Datasheet sections 3, 7, 8 and the README name both.
     - wakeup bench's PMOS mirror; test_path bench's 1 GOhm, 10 pF.
