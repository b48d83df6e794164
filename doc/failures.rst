.. ---------------------------------------------------------------------------
.. failures.rst   design and bench failures met, with cause and fix
.. ---------------------------------------------------------------------------

======================
osastim failures
======================

1. Circuits
===========

Figures in section 1 come from the block benches in ``design/blocks.toml``,
run once at the corner named. Figures in section 2 come from the sign-off
benches run with ``signoff sim`` at the typical corner unless a corner is
named, and from the CI run of this commit where a row is named.

1.1 Control shifter current at the fast corner
   With two 0.3u/10u PMOS loads in series the ratioed shifter drew 1.72 uA
   at ff, 3.6 V, 70 C, too close to its 2 uA budget. A third load device in
   series brought it to 1.15 uA.

1.2 Output stage bottoms in triode
   With the NMOS cascode-bias diode at 1u/4u the output bottoms sat at about
   0.10 V, in triode, which gave a 2% anodic gain error and 1.4% compliance
   drift. A 1u/10u diode puts 0.27 V across them at the slow corner.

1.3 Phase mismatch from cascode DIBL
   The unity copy works with its drain 1.4 V above that of the input diode.
   With 1 um NMOS cascodes the drain-induced barrier lowering left 0.37%
   phase mismatch at the fast corner. 2 um cascodes bring it to 0.25%.

1.4 Test load outside 1%
   An rppd of 1u x 38u measured 9.86 kOhm at the typical corner. 38.5 um
   gives 9.96 kOhm.

1.5 Current overshoot at each phase start
   Each phase used to switch the gates of its output cascodes from a rail
   to their bias line. The gates dumped their charge on bias lines held by
   a 1 uA diode, ncascode fell from 1.08 V to 0.27 V within 4 ns, the dac
   node rose to 2.42 V, and the electrode current peaked at 137 uA at code
   255 and at 2.7 times its value at code 90. The output stage now keeps
   both mirrors biased while the channel is enabled and steers a settled
   current. The sink's drain goes to the electrode in the cathodic phase
   and into the PMOS mirror otherwise, and the PMOS output goes to the
   electrode in the anodic phase and to vss otherwise. No bias line moves
   at a phase edge, and the phase_start bench reads a peak of 100.3 % at
   the typical corner (``signoff sim`` on the commit that added it).

1.6 Phase mismatch from the unity copy
   The anodic path used a one-unit NMOS copy of 30u x 2u and a PMOS mirror
   of gain 4. Over 20 seeds the output stage alone gave a mismatch sigma of
   1.2 %, mostly from the copy unit against the input unit. The anodic
   phase now copies the sink's own current through a PMOS mirror of four
   units into four, so the NMOS mismatch is common to both phases, and the
   sigma is 0.34 % (design/mismatch.py, 20 seeds on the output stage).

1.7 Full-scale spread from the generator reference
   Generator units of 0.5u x 6u carry 59 nA at a gm/ID of 12, and the
   17-unit reference then sets full scale with a sigma near 1.2 %. Units
   are now stacks of two 0.3u x 10u devices at a gm/ID of 6.5, which gives
   0.62 % for the generator over 20 seeds and halves its DNL sigma. The
   bench's reference mirror had drawn mismatch too, although it stands for
   a reference outside the channel. It now takes mm_ok=0.

1.8 Current overshoot on a wake with a phase already asserted
   The wake-up curves of the CI run of commit c25efee showed that a wake
   with a phase held high while enable rose overshot. After 9.5 ms of
   power-down the electrode current peaked at 143 uA at typical and 163 to
   167 uA at fast about 1.3 us after enable, and on the first wake at 114
   to 123 uA about 5 us after enable. The wakeup row read only the time to
   the 1 % band, so it passed. In power-down the output stage clamped
   ncascode to vss and the PMOS cascode line to vdd. On a wake the DAC
   current arrived within 0.2 us, but the input cascode stayed off until
   its 1 uA had recharged ncascode, so the dac node, the gate of every
   sink bottom, charged up to 3.3 V. Once ncascode passed threshold the
   sink cascodes opened onto bottoms driven far above their 0.72 V until
   the input diode pulled dac back. The PMOS mirror did the same in the
   anodic phase. Each cascode line is now cut from its diode in power-down
   and held at vmid, above the NMOS line's working level (1.1 V) and below
   the PMOS line's (2.2 V), so both mirror inputs conduct from the first
   instant of a wake. Holding ncascode at vdd instead also removed the
   overshoot, but its fall of 2.2 V at the wake coupled the still floating
   dac node down to -0.5 V on the first wake (a one-off copy of the
   typical wakeup deck of the CI run of commit c25efee, with the stage
   changed).
   The wakeup bench now prints the peak of each wake against its settled
   current, held by the project row wakeup_peak (at most 110 %), which
   reads at most 100.01 % at every corner in the CI run of commit 37b8c05.

1.9 Time step too small after a wake and in the supply ramp
   A plain deck of the channel, as an integrator would write it, stopped at
   the slow corner with a time step too small. ``design/plain_pulse.sp``
   uses the kit's options (gear, reltol 1e-4, itl4 100), ideal 1 kOhm
   drivers, 1 ns input edges, 10 us supply ramps, no breakpoint source and
   a 0.1 us print step, and runs five biphasic pulses at codes 255, 90,
   165, 1 and 128, each code set in power-down. It is run by hand with
   ``signoff sim design/plain_pulse.toml plain_pulse --corner CORNER
   --samples 0``. On the cells of commit 48215e6 its slow run stopped
   within half a minute at 6.77 us, in the supply ramp, naming the input
   code0, and its typical and fast runs went through (4.6 and 4.3 minutes).
   Eighteen one-off copies of the slow deck, stopped at 700 us, varied the
   ramp (9.7, 10 and 10.3 us), the print step (0.097, 0.1 and 0.103 us) and
   the offset (0 and 15). Five stopped, one at 6.77 us and four at
   52.55 us, 2.55 us after the first wake. The node named changed from run
   to run (code0, code2, cathodic), because ngspice names the first node in
   its own order that fails the convergence test, and it did not locate the
   fault. The deck of the design review stopped at its second wake, 650 us
   in.

   The stop after a wake was located on twelve copies of the slow deck
   with every level and control shifter replaced by a behavioural source
   and the first wake moved between 48.6 and 51.1 us. Nine of the twelve
   stopped, each 2.546 us after its wake. In power-down the generator
   clamped cascode_gate to vss, so every cascode was off and the node
   between each cascode and its switch floated. The enable edge lifts
   those nodes to about 1.2 V through the switches' gate charge, and the
   units pull them down again while cascode_gate recharges from vss. The
   reference cascode was still off, with its gate at 0.13 V, when its
   source (ref_switched) fell through its drain (reference, 0.69 V), and
   that crossing came at 52.552 us in a copy of the deck with breakpoints
   every 1 ns, which went through. Three other changes to the reduced
   copies did not remove the stop: an ideal resistor for the test load
   (8 of 12 still stopped), 1 GOhm from the test pin to ground (the three
   copies tried still stopped), and the kit's impact ionization switched
   off in a copy of its model files (2 of 12 still stopped, naming the
   generator's reference node). The clamp is
   now removed, cascode_gate decays on its own diode in power-down and
   rests near threshold, and none of the twelve copies stopped.

   The stop in the ramp came from the offset shifters, whose inputs are
   low. Their pull-down is driven from vdd_logic, which at the slow corner
   reaches its threshold only near 0.73 V, when vdd is already at 2 V. The
   four latches came up in the other state and flipped together at
   6.77 us against that barely driven pull-down. A 10 fF capacitor from
   node_set to vdd now brings every code, gain and offset latch up at
   zero while vdd rises, and a latch whose input is high is held by its
   own pull-down from the start. The offset latches settle at zero by
   4 us, with vdd at 1.2 V, and no longer flip (a one-off dump of the slow
   ramp). Twelve one-off copies of the
   ramp alone (9.9 to 10.2 us, two print steps, stopped at 16 us) had one
   stop before the change and none after. Loads of 20 fF on both latch
   nodes also let the stopped ramp copy through, but left the state to the
   ramp, and were not kept.

   With both changes the plain deck runs its five pulses at every corner
   (12.2 minutes at slow, 3.9 at typical, 4.6 at fast), and all eighteen
   slow copies run to 700 us, through the second wake at 650 us. Its
   charge errors lie within 0.15 to 0.65 % at every corner for codes 255,
   90, 165 and 128. At code 1 the anodic phase reads up to 1.25 % high and
   the cathodic phase, the first after the wake, 1.7 % (slow), 8.1 %
   (typical) and 15.2 % (fast) low, because the one-LSB current has not
   settled 20 us after a wake whose code was changed in power-down. The
   typical and fast runs gave the same figures before the change (8.08 %
   and 15.18 %), and the deck has no row.

   The benches that share these cells were run before and after the
   change with ``signoff sim signoff/osastim.toml BENCH --corner CORNER
   --samples 0``, the pulse bench before with bench_steps and after
   without it (section 2.19). The table gives the figure of each row.

   ===========  =======  ==================  ==========  ==========
   Bench        Corner   Figure              Before      After
   ===========  =======  ==================  ==========  ==========
   pulse        typical  charge_error_pct    0.378       0.378
   pulse        slow     charge_error_pct    0.225       0.225
   pulse        fast     charge_error_pct    0.652       0.652
   wakeup       typical  time_us             8.916       8.915
   wakeup       typical  peak_pct            100.006     100.006
   wakeup       slow     time_us             9.133       9.130
   wakeup       slow     peak_pct            100.006     100.006
   wakeup       fast     time_us             8.903       8.892
   wakeup       fast     peak_pct            100.005     100.005
   supply       typical  power_down_na       0.9315      0.9311
   supply       typical  active_mw           0.520       0.520
   supply       fast     power_down_na       34.849      34.855
   supply       fast     active_mw           0.570       0.570
   phase_start  typical  peak_pct            100.248     100.247
   sequencing   typical  electrode_na        4.97e-06    5.00e-06
   sequencing   slow     electrode_na        1.342e-05   1.344e-05
   linearity    typical  dnl_min_lsb         -0.0752     -0.0739
   linearity    slow     dnl_min_lsb         -0.0850     -0.0851
   full_scale   typical  cathodic_ua         60.189      60.189
   full_scale   typical  anodic_ua           60.207      60.207
   full_scale   typical  mismatch_pct        0.0309      0.0309
   test_path    typical  current_error_lsb   0.0100      0.0100
   test_path    typical  sense_error_lsb     0.0025      0.0025
   compliance   slow     drift_pct           0.0186      0.0186
   ===========  =======  ==================  ==========  ==========

   The wakes after a power-down, which do not set the wakeup row, take
   0.19 to 0.26 us longer at typical and slow, at most 3.19 us, and the
   same within 0.01 us at fast, where they take up to 3.97 us.

1.10 Link-first order in the generator
   The plan had the generator's diode link open before the reference is
   gated and close after the reference returns. Commit 47f5289 built it:
   a current-starved inverter (0.3u x 10u devices) into a 5u x 5u MOS
   capacitor delays enable_b, a NOR of the two drives the link and a NAND
   drives the reference gate and switch. The link opened 21 to 24 ns
   before the reference was gated and closed 44 to 48 ns after it returned
   (a one-off deck of the delay cells alone at each corner). The slow
   wakeup run then stopped with a time step too small 2.6 us into the
   first wake, and an earlier sizing of the delay stopped 48 ns into it.
   The order also left the held line where it was. The line steps 65 to
   71 mV low at every power-down, and 64 to 69 mV with the order. With
   every generator branch kept conducting through power-down, a one-off
   copy of the typical deck showed a step of 5.9 mV, so the step comes from
   the unit devices, whose drains fall to vss as the branches stop and
   whose channel charge takes the line down. Closing the branches on a wake
   brings it back within about 60 ns, about 5 mV high, and while it stays
   high the twins carry more current and the core's bias lines settle
   sooner. With the link closed late the overshoot fell to 1 to 8 mV and
   the current reached its 1 % band later. The table
   below gives the wake times (``signoff sim`` of the wakeup bench on
   commits 48215e6 and 47f5289; at the slow corner, one-off copies of both
   decks with a breakpoint every 10 ns over the 5 us after each wake,
   which the ordered deck needed to run through).

   ========= ============= ================== ============= ==================
   Corner    First wake    Wakes after        First wake    Wakes after
             together (us) power-down (us)    ordered (us)  power-down (us)
   ========= ============= ================== ============= ==================
   typical   8.916         2.10, 2.12, 2.90   8.994         2.49, 2.50, 3.23
   slow      9.124         1.81, 1.82, 3.02   9.199         2.29, 2.30, 3.34
   fast      8.903         3.40, 3.39, 3.96   8.991         3.46, 3.46, 4.00
   ========= ============= ================== ============= ==================

   The wake peak stayed at 100.004 to 100.006 % in every run. The order
   was taken out again (commit 345f990), and the link and the reference
   switch open and close together.

1.11 Reverse spike at a wake at gain 0
   The wakeup bench's wakes at gain 0 read a peak of 724 % (cathodic) and
   289 % (anodic) of the settled 3.76 uA at typical. The current in the
   phase's own direction peaks at 100.004 %, so there is no overshoot. The
   peak is a spike against the phase's direction, about 27 uA (cathodic
   wake) and 11 uA (anodic wake) for about 5 ns, 6.8 ns after enable rises.
   It is the same spike at every gain, 47 % and 18 % of full scale at gain
   15, and it is the phase-start spike of the design review's finding L3.
   In power-down the sink's output node sink_drain sits at vdd, because the
   sink feeds the PMOS mirror's clamped gate off-phase, and the PMOS
   output's dump node sits at vss. When the phase switch closes, each node
   moves to the electrode's level and its charge passes through the
   electrode in about 5 ns. Three attempts were made with
   design/wake_spike.sp at the typical corner, each a patch in
   design/wake_spike/ applied to a copy of the channel at commit 367c82b:

   * sink_hold.patch: the sink no longer feeds the PMOS mirror in
     power-down and sink_drain is held at vmid there. Cathodic 755 %. At a
     wake the feed opens on enable about 7 ns before the cathodic switch
     closes, and recharges sink_drain to vdd in that time.
   * dummy.patch: a half-size dummy switch against the sink switch's
     charge injection. Cathodic 690 %, so injection is a small part.
   * dump_vmid.patch: the PMOS output dumps to vmid off-phase. Anodic 98 %
     and cathodic unchanged at 724 %. Not kept, because vmid would then sink
     up to 74 uA between the phases and the cathodic spike stays.

   The row wakeup_peak_gain_zero stays unmet on the pending list with its
   best figure. A cathodic wake without the spike needs sink_drain held
   near the electrode's level until the cathodic switch has closed, which
   asks for a delayed feed enable. The charge of each spike is in the
   datasheet, section 7.

1.12 Power-up preset of the level and control shifters
   The level shifter's preset of section 1.9 was an ideal 10 fF capacitor,
   which no layout holds, and no check looked for it. tests/test_cells.py
   now fails on any ideal element of the cells other than an estimated
   wire load (cwire_*) to vss. The preset is now the kit's MIM capacitor,
   its bottom plate on vdd so that its substrate capacitance loads the
   supply and not the latch. It draws no mismatch (mm_ok=0): with a draw
   of its own every later device's draw is renumbered, and three seeds of
   the full-scale bench read differently; with mm_ok=0 they read as with
   the ideal capacitor (signoff sim of the full-scale bench, three seeds,
   on the sources of commit e48203c with the MIM). The sequencing bench
   now reads every latch after 1 us, 10 us and 1 ms supply ramps, with
   vdd_logic absent and with every input low (power_up_latches). A one-off
   copy of the level shifter without its preset left 16 latches at one
   there. Twenty mismatch seeds of a lone level shifter at typical, each
   with the MIM's own draw at 2.6 and 2.53 um, came up at zero after the
   three ramps, with vdd_logic absent or rising with vdd (one-off decks on
   the cells of commits d97dd1b and 059199d).

   At 2.53 um, 2.6 um and 2.5 um the MIM took every latch through the
   three ramps at every corner, but the CI runs of commits 059199d,
   d97dd1b and 3ef08c9 (each ``bash .ci/run`` in a fresh clone) stopped
   one, three and three other runs with a time step too small in the
   supply ramp: the linearity bench at typical (0.397 us, at code0); the
   test path at fast, the generator configuration's linearity bench at
   fast and the model bench under gate_switch_bit3_swapped at typical; the
   prescaler's gain bench and the core's full-scale bench at typical and
   gain_zero seed 5. Every stop fell where the first inverters of the four
   control shifters flip together, near vdd = 1.3 V. On its weak load
   alone the control shifter's node_pull lagged a 1 us ramp, so en, cat,
   ano and tst followed vdd up to about 1.3 V before they fell. The
   interlock kept both phase switches open, so the electrode was not
   driven. In a one-off deck of one control shifter on the cells of commit
   3ef08c9 the outputs reached about 1.34 V in a 1 us ramp, and 0.73 V in
   a 10 us ramp at fast.

   A MIM of 1.5 um from node_pull to vdd (3.6 fF at typical, about the
   node's own load) now holds every control output of that deck under 25
   mV through the ramps at every corner, as sizes from 1.2 to 1.8 um did,
   and the sequencing bench reads the four control outputs after the same
   ramps (power_up_controls). Copies of every bench of the six
   configurations at every corner on the sources of commit 3ef08c9, each
   stopped 2 us in, were run with the level shifter's MIM at ten sizes
   from 2.40 to 2.58 um: 12 of the 540 runs stopped without the control
   preset and none with a 1.8 um one, and with 1.5 um the 12 stopped cases
   and the 2.5 um size (64 runs) all went through. The preset adds about 6
   ns to the release of a control shifter, whose block bench reads 24.17
   ns at typical, 26.36 ns at slow and 24.17 ns at fast on commit 262b52e,
   against 18.39, 19.28 and 19.09 ns on commit 3ef08c9, and turn-on delays
   of 4.58, 6.76 and 3.68 ns, against 4.08, 5.79 and 3.36 ns. In ``make
   edge-charge`` (1 ns step limit, commit 14f6b48) the release charge of a
   phase is now 32.9 to 38.2 ns of its current at the three corners,
   against 27.5 to 29.8 ns on the deck of commit 8ccffa7 (datasheet,
   section 7). The output stage's planted fault of section 4.9, which had
   stopped in the ramp at 0.39 us, was caught at every corner in the CI
   runs of commits 059199d and 262b52e.

   In the CI run of commit 262b52e every drawn block's configuration
   signed off, and the gain-0 linearity bench stopped at slow 2.54 us
   after enable, at 7.54 us, in the first wake (section 2.22). In copies
   of linearity_zero and gain_zero at slow on the sources of commit
   262b52e, stopped at 40 us, with the level shifter's MIM at five sizes
   from 2.42 to 2.58 um, none of the ten stopped at the wake without the
   control preset and six did with it, all at 7.54 us. In diagnostic
   copies an ideal capacitor of the MIM's slow value (3.95 fF) in its
   place stopped three of four and 3.3 fF one of four, and 3.615 fF, the
   typical value, alone or behind the MIM's 55 mOhm, none of ten, so the
   stop follows where the time points land and not the kit's model. With
   the bench's breakpoint source from 5 to 10 us, as in the model bench's
   settings deck, all ten went through. The linearity_zero deck now
   carries it; the gain_zero bench, which CI runs only at typical, does
   not. Enable raised at 8 or 20 us, or gain 15, also went through in
   single copies.

   In the CI run of commit 14f6b48 no run stopped with a time step too
   small, and every drawn block's configuration signed off. dnl_gain_zero
   reads -0.114 LSB at slow, dnl_mismatch reads all 20 seeds (1.438 LSB at
   seed 12, as before), and wakeup_peak_gain_zero reads 629.76 to 1055.02
   %, against 628.20 to 1054.78 % in the run of commit bb193a0 with the
   ideal preset.

2. Benches
==========

2.1 Linearity as a dc sweep
   A dc sweep of the whole channel over its codes did not converge. At
   reltol 1e-6 no point converged by Newton iteration alone. At 3e-6 the
   generator, core and output stage swept all 256 codes in 6 s with the
   same DNL to six digits as at 1e-5 and 1e-4, but every flip of a
   cross-coupled code shifter fell into gmin stepping (0.5 s a code), and
   with the control shifters, the test path and the drivers added the
   sweep stopped at the first code change. The linearity bench therefore
   holds each code for 20 us in a transient at reltol 1e-4 and reads it
   0.5 us before the next. Its DNL at the typical corner (-0.227 LSB, CI
   run) agrees with a dc sweep of the generator, core and output stage
   alone (-0.231 LSB, a one-off deck outside the project). It takes
   7 to 14 minutes a corner in CI, against a target of 90 s, and the tolerance
   asked of it was 1e-6, so both stand as listed misses.

2.2 Kit buffers as drivers
   The benches first drove their inputs through the kit's buffers on the
   logic supply. Their thin-oxide devices stopped transients with a time
   step too small while the logic supply ramped up or collapsed (linearity
   and test path at the slow corner, sequencing at the loss of vdd_logic,
   and 12 of the 20 mismatch seeds). Every bench now drives its inputs from
   sources with 1 ns edges through 1 kOhm of rppd.

2.3 Kit buffers in dc benches
   Driven from the kit's buffers, the dc operating point stopped with NaN in
   the buffers' thin-oxide devices.

2.4 No dc solution in power-down
   In power-down the generator's gate line is held by its capacitance alone,
   so it has no dc solution, and any operating point taken with enable low
   fails or lands anywhere. Every bench starts from a power-up with its
   supplies ramped from zero, so that its first operating point is trivial.

2.5 Dc sweeps with a forced electrode
   A dc sweep of the forced electrode converged to states that broke
   Kirchhoff's current law (a drain at -0.5 V with 2.3 mA flowing), without
   an error from the simulator. The compliance bench ramps the electrode in
   a transient over 200 us instead, slow enough that the pad current stays
   below 5 nA.

2.6 Inputs through the middle of the logic range
   Ramping a phase input through 0.6 V in a dc sweep stopped the sweep.

2.7 Transient step limit
   ngspice limits the time step to the print step when no maximum is given,
   so a 50 ns print step made the 29 ms wake-up bench take more than 17
   minutes. The print steps are now 0.2 us to 1 us.

2.8 Time step too small at code steps
   With the inputs driven through 1 kOhm, transients still stopped with a
   time step too small at some code steps, during the power-up ramp and at
   the loss of vdd_logic, with the trouble reported at the channel's input
   nodes. Those nodes and the code shifters' latch nodes carried no wire
   load, so they were far faster than anything else in the deck. The top
   level now carries an estimated 50 fF on each 1.2 V input, the code
   shifter an estimated 5 fF on each inner node, and the benches allow 100
   Newton iterations a time point. Mismatch seeds of the linearity bench
   still stop at some code steps, which the sign-off run reports.

2.9 Tester load on the test pin
   The first test-path bench loaded the pin with 10 MOhm, which drew 100 to
   225 nA through the sense gate and showed up to 0.96 LSB of current
   error that was the instrument's own. The pin now sees 10 pF and 1 GOhm,
   a high-impedance voltmeter.

2.10 Time step too small at a quiet input
   Nine mismatch seeds of the linearity bench and the slow test-path run
   stopped with a time step too small at a channel input (code0 to code3,
   anodic, tcode0). The linearity seeds stopped at code steps and the
   test-path run during the power-up ramp. In seed 6 the named input sat
   at 17 nV, held low through its 1 kOhm rppd driver, when its rising edge
   began. Seed 6 was rerun with every random draw kept
   but the mismatch coefficients of the driver resistors set to zero, and
   it passed the point where it had stopped. The slow test-path deck of the
   same commit ran to its end with plain 1 kOhm drivers. The kit's rppd is
   an r3_cmc model with internal nodes, and near 0 V with a fast edge its
   Newton iteration failed for some draws. The drivers stand for the chip's
   controller, outside the channel, so they are now plain resistors. The
   IP's own resistors stay the kit's rppd.

2.11 Power-down current of one supply
   The supply bench took the power-down current from vdd alone. The code
   shifters' thin-oxide input inverters draw from vdd_logic, 20 nA at the
   fast corner, so the figure now sums both supplies and prints the
   vdd_logic share beside it.

2.12 Time step too small in the power-up ramp
   With the drivers made plain resistors, runs still stopped in the first
   2 us of the 10 us supply ramp, while every device was off: the slow
   linearity run at the bench reference's diode node, the typical pulse run
   at an input (code1), and at the crossings five wakeup and test-path runs
   of ss devices (at iref, code5, a generator unit and the cascode gate).
   The same pulse deck ran through when only its stop time changed, so the
   stop depended on where the time steps fell in that stretch. Supplies now
   ramp up in 1 us, and a bench source puts a breakpoint every few ns over
   the first 3 us, which holds the step short while every device is off.
   The 1 us ramp alone still let one crossing run stop (test path, ff with
   wcs passives, at 0.34 us). With the breakpoints, each of those six decks
   ran past the ramp, also with the 10 us ramp, and the typical pulse run
   gave the same charge error as before (0.417 %). The sequencing bench
   keeps its 10 us ramps, the events it judges, with breakpoints over each
   of them. With breakpoints over its first ramp alone, its slow run
   stopped as vdd_logic fell at 303 us. The bench reference's current and
   supply ramp with the others, so the first operating point is the
   trivial one. With its supply up from the start, signoff noted that
   every bench's first operating point needed ngspice's transient
   fallback. A floor conductance of 1 POhm on every node (rshunt) was
   tried first and did not hold the crossings.

2.13 Linearity bench time
   The linearity bench held each code for 20 us in a binary count. Its time
   went into the code edges: every shifter flip took about 100 time points
   at reltol 1e-4, at about 6.7 Newton iterations a point, and device
   evaluation took 84 % of the run. One run took 390 s of CPU at the
   typical corner and 988 s at slow. The bench now visits each phase's
   codes in a Gray order whose slowest bit is bit 0, so each step flips one
   shifter. It holds each code for 2.5 us plus 12 us / 2^k after bit k turns
   on, or plus 12 us / code after a bit turns off, because only the bit's
   own current pulls its line back after the gate charge. The step is held
   to 0.1 us with trtol 30. A trtol of 50 or more, a step limit of 0.25 us
   or more and 20 ns control edges each stopped some runs with a time step
   too small. Breakpoints every 10 ns over the 200 ns after each edge then
   let trtol rise to 300 without a stop: with them all 20 seeds and the
   nominal run went through at the typical corner, where two seeds of the
   first CI run on this bench had stopped (``signoff sim`` of the bench on
   commit d688a3e with the breakpoints added). One run takes 4.5 to 5.5
   minutes of CPU at each corner, so the 90 s target is missed and the
   linearity rows make up most of the CI's CPU time. Code 0 opens each
   phase with a 100 us hold, because the mirror of the previous phase lets
   its last few nA go only as 1/t, and a 20 us hold there read up to
   0.07 LSB apart in two orders of codes. A one-off comparison at the
   typical corner (design/linearity_holds.py at commit 0ef0562) ran the
   bench and the same bench with every code held 20 us. Every code agreed
   within 0.0054 LSB in both phases, and the runs took 261 s and 517 s of
   CPU.

2.14 CI CPU time
   The CI run of commit 5fab7ee took 166 minutes of CPU against the 100
   aimed at, 110 of them in the 23 linearity runs. A rerun of its typical
   linearity deck with ngspice's rusage showed 79,500 time points at 2.5
   Newton iterations each, and 85 % of the time in device evaluation. Most
   points came from the breakpoints every 10 ns after each edge, because
   ngspice cuts the step after a breakpoint to a tenth of the interval
   that follows it. Three changes were tried on single decks.

   1. A step limit of 0.5 us instead of 0.1 us, with the 10 ns grid, with
      breakpoints at doubling intervals and with none. All three stopped
      with a time step too small at a channel input (code0 at 17 us, during
      the wake, or code2 at 551 us). Not kept.
   2. Breakpoints 1, 2, 4 ... 256 ns after each edge, with the 0.1 us step
      limit kept. The typical deck took 188 s instead of 271 s with 51,600
      time points, and read every code within 0.0017 LSB of the 10 ns grid.
      Kept. With it the nominal run and all 20 mismatch seeds
      at the typical corner went through (``signoff sim`` of commit
      042fc53's linearity bench with 20 samples, 4180 s of CPU for the 21
      runs), and the largest DNL magnitude over the seeds stayed at 0.535
      LSB.
   3. The supply-event breakpoints of the other benches (bench_steps) every
      20 ns instead of four in every 10 ns. The slow sequencing deck stopped
      with a time step too small at the cathodic input as vdd_logic fell at
      303 us. Not kept.

   The CI run of commit c25efee, with change 2, took 1162 s of wall time
   and 142 minutes of CPU, of which the 23 linearity runs took 82 minutes
   (times from the run folders). Two more changes followed.

   4. A step limit of 10 us instead of the print step of 1 us in the
      wakeup and supply benches, whose power-downs last 9.5 ms each. The
      slow wakeup deck, on the cells of commit aa3ca66, took 75 s instead
      of 231 s with 9,800 time points instead of 36,200, and read every
      wake within 0.01 us (one-off copies of the deck). Kept. In the
      CI run of commit aba9d2e the two benches took 312 s for their six
      runs, against 807 s in that of commit c25efee.
   5. Breakpoints 1, 4, 16, 64 and 256 ns after each edge with a step
      limit of 0.2 us in the linearity bench. Twenty-two of its 23 runs
      stopped with a time step too small at a channel input, at the wake
      (17 us), at code steps, or at the first anodic step (``signoff sim``
      of the bench on commit aa95e18 with the change). Not kept.

   The CI run of commit aba9d2e, with change 4, took 1047 s of wall time
   and 126 minutes of CPU, but three linearity seeds stopped early there
   (section 2.17). The CI run of commit 37b8c05, with every seed through,
   took 1384 s and 168 minutes, of which the 23 linearity runs took 103
   minutes. Every bench took 18 to 38 % longer a run than in the run of
   commit aba9d2e, the compliance runs included, whose channel differs
   from that run's only by two 50 fF wire loads. The machine's load moves
   the figure by about that much (times from the run folders). The CI run
   of commit 7092d9f, which adds a test and an outside bench and gives the
   same figures, took 1138 s and 137 minutes, 82 of them in the linearity
   runs. The CPU time stays over the 100 minutes aimed at and on the
   pending list.

2.15 Clock edges through an adc bridge
   The first sequencer bench fed the clock from an analog source through an
   adc bridge into the co-simulation. Its edges moved by up to 9 ns against
   the analog time points, and the dwell checks failed on a correct
   sequencer. The clock is now a digital oscillator inside the event
   simulation (benches/sequencer.sp), and the bench gave no failure in
   ``signoff sim`` at commit d1f3bd8.

2.16 Tester bench at reltol 1e-4
   At reltol 1e-4 the tester bench, run before commit 8eb0b37, read 0.05
   LSB of difference between the two INLs from integration error alone, on
   a model card whose weights are exactly binary. The bench runs at reltol 1e-6 with a 0.1 us step
   limit, and gave 0.00046 LSB at typical in the CI run of commit c25efee.

2.17 Mismatch seeds stopping at the first anodic step
   After the output stage's cascode lines were held at vmid (section 1.8),
   the CI run of commit aba9d2e stopped three of the 20 linearity seeds (6,
   9 and 13) with a time step too small 200 ns after the first anodic code
   step. That step goes from code 0 to code 128 after 100 us at code 0, so
   the PMOS mirror starts from no current. The nominal runs went through.
   The two bias lines from the generator to the output stage carried no
   wire load, unlike the top level's other routed lines. With an estimated
   50 fF on each, seed 6 ran through the step (a one-off copy of that
   run's seed-6 deck, stopped at 976.5 us), and the linearity bench then ran its three
   corners and all 20 seeds through (``signoff sim`` of the bench on
   commit aa95e18, largest DNL magnitude 0.185 to 0.537 LSB over the
   seeds). A trtol of 100 or a step limit of 0.05 us also let seed 6
   through, at about 23 % more time, and with the diode links moved to the
   drain side seeds 9 and 13 went through but seed 6 still stopped. None
   of the three was kept.

2.18 Dwell bench stopping at the end of an anodic phase
   The dwell bench (``design/dwell.sp``, ``make dwell``) runs all 256 codes
   in both phases on the transistor channel, 512 phase edges in all. With
   the linearity bench's trtol of 300 (``make dwell`` on the sources of
   commit 7092d9f, trtol aside) its typical run stopped with a time
   step too small 10 ns after the end of code 161's anodic phase
   (7.166 ms), while the slow and fast runs went through. With trtol 100
   the typical and slow runs went through and the fast run stopped the
   same way after code 153's anodic phase (6.814 ms). A one-off copy of
   the fast deck with a step limit of 0.05 us as well stopped after code
   105's (4.702 ms). The deck keeps trtol 100, and its fast run stays a
   listed miss on the pending list (sequencer_dwell).

2.19 Pulse bench without breakpoints
   The pulse bench no longer instances bench_steps, so it runs as an
   integrator's deck would, with the print step as its only step limit.
   On the cells of commit 48215e6 it already ran at every corner without
   it, with the same figures to the last digit printed. After the changes
   of section 1.9 it reads again a charge error of 0.378 % at typical,
   0.225 % at slow and 0.652 % at fast, and hv_gate_max_v of 3.46, 3.16
   and 3.75 V. A run took 48 to 67 s at typical and fast and 3.1 to
   3.2 minutes at slow, against 80 to 82 s and 4 minutes with the
   breakpoints (``signoff sim signoff/osastim.toml pulse --corner CORNER
   --samples 0`` before and after the change). The other benches keep
   bench_steps.

2.20 Operating points of the whole channel
   The gain, offset and gain-zero benches read one operating point a
   setting. No operating point of the channel converges by Newton
   iteration alone, even with 1000 iterations, so each one goes through
   ngspice's dynamic gmin stepping and takes about 3 s at typical. With
   options klu or noopiter the operating point failed, and source stepping
   alone failed too. Node sets from a converged point at the same setting
   brought one point down to 0.3 s, but node sets of the bias lines and
   latches alone did not, and node sets cannot follow a setting inside one
   run. A dc sweep of a bench source decoded into the code inputs stopped
   at code 4 after 145 s. At reltol 1e-5 an operating point gave the same
   current to seven digits as at 1e-4, and at 1e-6 none converged. These
   runs used the gain bench's deck at the typical corner on commit 48215e6.
   Over 20 mismatch seeds at gain 0 the anodic point of seeds 2 and 7
   failed every fallback, with the trouble reported at the enable input,
   and at the fast corner the gain bench's anodic point at gain 2 failed
   the same way at a code input. With 500 iterations a gmin step (itl2, 50
   by default) all three converged, the failing one in 6 s. Seed 1 gave
   the same currents to six digits with 200 iterations as with 50, so
   every operating-point bench runs with itl2=500. A gmin factor of 3 also converged, a floor
   conductance of 1 TOhm (rshunt) did too but moves every node, and gmin
   1e-10, itl1 of 200 alone, method trap or 100 dynamic gmin steps did not.
   At the slow corner one point takes 13 s against 3 s at typical. Even
   with itl2=500, seed 10 of a second 20-seed run at gain 0 found no
   operating point, so the gain-zero bench runs a transient from power-up,
   as the full-scale bench does (38 s a run at typical). The gain and
   offset benches keep their operating points, which converged at every
   corner in development runs. In the CI run of commit fe814e4, after the
   repairs of section 1.9 were merged, the gain bench's anodic points at
   gain 5 at typical and gain 6 at slow found no operating point with
   itl2=500, so the gain row is void there and stands on the pending
   list. In the same run the model bench's settings deck, with the planted
   gate-switch fault, found no operating point at the fast corner, so that
   fault could not be judged.

   The gain, offset and model settings decks therefore run transients from
   power-up too. The gain deck holds code 255 and steps the gain with the
   phase on, in a Gray order so that each step flips one shifter, for
   10 us a gain after a first hold of 30 us. The offset deck does the same
   with the offset at code 0 and gain 15, and reads code 255 at offset 15
   between the phases. Each reading is the mean of the last 2 us of its
   hold. At the typical corner every gain current read within 0.001 % and
   every offset current within 0.005 LSB of the operating points of the
   CI run of commit fe814e4, and the model deck's four settings within
   0.01 %. At slow the offset error read 0.175 LSB, against 0.166 from
   operating points. One run took, in CPU seconds at typical, slow and
   fast, 86, 254 and 90 for the gain deck, 88, 244 and 94 for the offset
   deck, against 116, 706 and 421 and 71, 675 and 131 with operating
   points (``signoff sim signoff/osastim.toml BENCH --corner CORNER
   --samples 0`` on the sources of commit 64e5ddf).

2.21 Linearity at gain 0 from carry steps
   Each code bit drives its own branch, so the step from code c to c+1
   depends on how many low bits it clears, and steps of equal carry length
   differ only through the output resistance of the branches.
   design/carry_check.sp read steps of equal carry length with the upper
   bits set (254 to 255, 143 to 144, 223 to 224, 191 to 192) beside the
   lowest ones at gain 0 at typical on commit 1283aec. They agreed within
   0.001 LSB (0.0042 and 0.0032, -0.0095 and -0.0095, -0.0102 and -0.0102,
   -0.0547 and -0.0547 LSB). Read from operating points, the bench at
   the fast corner gave -3.49 and -6.24 LSB at the anodic steps 3 to 4 and
   7 to 8, where a one-off transient (the fast run's deck with its supplies
   ramped and codes 3, 4, 7 and 8 held 200 us each, outside the project) read both steps within 0.006 LSB of one LSB. The
   operating points at those codes had converged to false solutions at
   currents of 45 to 120 nA. The bench therefore holds each of its codes
   for 100 us in a transient and reads the last 10 us. The operating-point
   bench at gain 15 read -0.1008 LSB at 127 to 128, the same as at gain 0 to four digits, where the linearity
   bench's holds read -0.075 LSB on the same commit, 0.026 LSB short. The
   likely cause is the sink's larger input, twenty units of 135 um2 on the
   dac node, which settles a small step more slowly (the output stage block
   bench's one-LSB settling rose from 1.5 to 5.1 us at typical). It was not
   traced further. Both pass the specification's -0.9 LSB by far, and the
   linearity_method item on the pending list stands.

2.22 Linearity seeds stopping after the wake
   In the CI run of commit fe814e4 the linearity bench's runs of mismatch
   seeds 2 and 3 at the typical corner stopped with a time step too small
   at 17.26 us, with the trouble reported at a code input. The nominal
   runs at the three corners went through. That commit carries the gain
   prescaler's twenty-unit sink, the generator's unclamped cascode gate
   and the level shifters' power-up preset of section 1.9, and the seeds
   ran through in the CI run of commit 37b8c05, before all three. That run
   of commit fe814e4 was ``bash .ci/run`` in a fresh clone on this
   machine, and it was stopped after its spec runs, before the faults.

   The stop was traced on copies of the two seeds' decks from that run,
   stopped at 25 us. It comes in the first wake after power-up, the only
   wake in which the units' gate line starts from zero. The enable edge
   lifts the node between each generator cascode and its switch to about
   1.4 V through the switch's channel charge. cascode_gate has no current
   until the units conduct, so the cascodes stay off and these nodes float
   for about 2 us. When the units start, the nodes of bits 5 to 7 fall from
   1.4 V to 0.04 V within 0.3 us, and the cascodes then turn on. Clamped to
   vss in power-down, as at commit 37b8c05, cascode_gate met that fall
   near 0.22 V, with the cascodes well off. Left on its diode since
   section 1.9, the line carries only about 16 fF of gate. The supply ramp
   leaves it at 0.43 V and the enable edge kicks it to 0.71 V, so it met
   the fall at the edge of conduction. A time step of 0.1 us taken from a
   point inside the fall then failed to converge, ngspice reported a
   singular matrix, and every shorter step failed as well. As in section
   1.9, the code input named in the log is only the first node in
   ngspice's order that failed its test.

   Seed 2's deck went through with a breakpoint every 1 ns over the fall,
   so the stop depends on where the time points land. Each channel below
   was therefore run with the enable edge moved in 4 ns steps across one
   0.1 us step, 25 decks a seed for seeds 2 and 3, each stopped at 25 us.
   A device added to the channel or taken from it moves the random draws
   of every device after it, so the decks of the second row and of the
   last three are other samples of the same seeds. The ideal capacitors
   were diagnostic copies only.

   ================================================  =============
   Channel                                           Stopped of 50
   ================================================  =============
   cells of commit fe814e4                           12
   output stage as at commit 37b8c05, no prescaler   13
   cascode_gate clamped to vss in power-down         0
   ideal 50 fF from cascode_gate to vss              0
   ideal 100 fF from cascode_gate to vss             0
   kit MIM capacitor of 102 fF (8.2 x 8.2 um)        1, at the enable
                                                     edge (15.05 us)
   hv NMOS gate capacitor of 10 x 10 um              0
   ================================================  =============

   The gate capacitor went into the generator (xcas_hold), and the CI run
   of commit b73d2ca (``bash .ci/run`` in a fresh clone, shared with other
   work) then stopped the wakeup and gain-0 linearity runs at the slow
   corner, with a time step too small 2.5 us after the first enable edge
   (linearity_zero) and at 102.5 us (wakeup), and the slow runs of the
   gain and model benches with the planted gain and gate-switch faults
   the same way. The capacitor was taken out again, so the generator is
   as at commit fe814e4, where those runs went through in CI. The stop
   at the first wake stays open on the pending list (first_wake_stop).
   Three attempts are recorded: the clamp of section 1.9, which L1 had
   removed, the MIM capacitor and the gate capacitor. The carry-step
   bench of section 2.23, which CI runs, took every one of its 20 seeds
   through on these cells, and the 256-code bench runs outside CI.

   In the CI run of commit a766a92, on these cells, the model bench's
   transistor settings deck stopped the same way at the slow corner, 2.5
   us after its first enable edge, where the separate runs of the same
   deck had gone through. That deck now carries the bench's breakpoint
   source over its first wake (5 to 10 us), as every deck carries it over
   the supply ramp, and then went through at every corner, with and
   without the planted gate-switch fault (``signoff sim
   signoff/osastim.toml model --corner CORNER --samples 0`` on the
   sources of commit 4a1b63e).

2.23 Linearity bench time with the settings
   With the gain prescaler and offset DAC the channel has about 55 % more
   devices, and the 256-code linearity bench took 437 s of CPU a run at
   the typical corner (``make linearity-full CORNER=typical`` on commit
   766fd6b), near 170 minutes for the 23 runs of a CI run. The linearity
   bench now reads each phase at gain 15 as the gain-0 bench does (section
   2.21). It holds code 0 and then codes 255, 128, 127, 64, 63 and on to 2
   and 1, and gives the DNL of the lowest step of each carry length
   against the end-point LSB. The 256-code deck is now
   ``design/linearity_full.sp``, run by ``make linearity-full`` outside
   CI, and gives the INL and the transfer curve that ``make plots`` draws.
   The INL cannot come from the carry steps, because the error of a lowest
   step counts once for every step of its carry length (128 times for
   code bit 0).

   At gain 15 the carry check (``signoff sim design/carry_check.toml
   carry_check --corner typical --samples 0 --at gain_level=1.2``, 60.19
   uA at code 255) read steps of equal carry length with the upper bits
   set within 0.0011 LSB of the lowest ones (0.0042 and 0.0031, -0.0095
   and -0.0095, -0.0102 and -0.0102, -0.0547 and -0.0547 LSB).

   The holds were set by trial at typical. Reached from code 0, code 1
   read 3 nA instead of 236 nA after 20 us, because the sink's gates
   charge from no current, so each phase steps down from code 255. Code 0
   loses the previous phase's current only as 1/t. Held 100 us, it left
   the anodic step from 0 to 1 0.035 LSB below the reading after 1 ms, so
   code 0 is held 600 us and every other code 20 us. One-off copies of the
   bench with code 0 held 1 ms and every other code 200 us read every step
   within 0.0056 LSB of the bench at typical, 0.0020 LSB at slow, 0.0100
   LSB at fast, and 0.0053 and 0.0062 LSB in mismatch seeds 12 and 2. A
   step limit of 2 us or 5 us instead of 1 us moved readings by up to
   0.003 and 0.009 LSB and saved no time that stood out from the machine's
   load, so it was not kept.

   The runs of the bench on commit 766fd6b (``signoff sim
   signoff/osastim.toml linearity --corner CORNER --samples 0``, and with
   ``--samples 20 -j 2`` at typical) took 112, 103 and 106 s of CPU at
   typical, slow and fast and 93 to 130 s a seed, 43 minutes for the 23
   runs (times from the run folders). The machine was shared with other
   work, and one-off copies of the typical deck took 88 to 118 s at other
   times. The table below compares the runs with the 256-code records of
   the CI run of commit fe814e4, whose cells are those of this commit, in
   LSB. Seeds 2 and 3 have no complete record there and are left out.

   ================ ============= ============= ==================
   Run              dnl_min_lsb   dnl_min_lsb   Largest difference
                    carry steps   256 codes     of a lowest step
   ================ ============= ============= ==================
   typical          -0.0984       -0.0739       0.033 (127 to 128)
   slow             -0.1127       -0.0851       0.032 (127 to 128)
   fast             -0.0843       -0.1213       0.111 (15 to 16)
   18 seeds         -1.4373 to    -1.4137 to    0.030 to 0.035
                    -0.0612       -0.0540       (127 to 128)
   ================ ============= ============= ==================

   The differences come from the 256-code bench's holds, which were set at
   gain 0. Each differs by at most 0.006 LSB from one seed to another.
   Within one carry length the 256-code bench's steps swing between
   neighbouring codes by up to 0.06 LSB at typical and 0.23 LSB at fast
   (codes 8 to 26), where the operating points of the carry check agree
   within 0.0011 LSB. At 127 to 128 the carry bench reads -0.098 LSB at
   typical, near the operating point's -0.1008 (section 2.21), and the
   256-code bench reads -0.074. At fast the 256-code bench reads -0.121
   LSB at 15 to 16, where the carry bench reads -0.011 and its long-hold
   copy -0.012. Every other lowest step lies within 0.025 LSB of the
   256-code bench's at typical, at slow and in the seeds, and within 0.039
   LSB at fast. ``python3 design/carry_compare.py FULL CARRY`` prints every
   lowest step of both benches from their run folders.

   The largest DNL magnitude over the 18 seeds is 0.163 to 1.437 LSB in
   the carry bench and 0.170 to 1.414 LSB in the 256-code bench. Seeds 2
   and 3, which stopped in the 256-code bench (section 2.22), went through
   with 0.440 and 0.320 LSB. Seed 12 reads -1.437 LSB at 127 to 128 in
   both phases, over the 1 LSB of the dnl_mismatch stretch row, which
   stays on the pending list.

2.24 Bench time without the power-up breakpoints
   CI took 235 minutes of CPU in its run of commit
   f6338fc. A copy of the typical full-scale deck of that commit, with
   ngspice's rusage and every time point written out, took 5,392 points
   over its 92 us, and 4,251 of them in the first 3 us, where bench_steps
   puts four breakpoints in every 10 ns over the supply ramp (section
   2.12). Device evaluation took 60 of its 72 s. Since the repairs of
   section 1.9 the pulse bench powers up without those breakpoints at
   every corner (section 2.19), so they were taken out of the power-up of
   every bench.

   Without them every bench at every corner, and the full-scale,
   linearity and gain-0 benches over their 20 mismatch seeds at typical,
   went through (``signoff sim signoff/osastim.toml BENCH --corner CORNER
   --samples 0``, and ``--samples 20``, on this commit's sources), and
   printed the same figures as the CI run of commit f6338fc to the digits
   that the README gives in the full-scale, phase-mismatch, DNL (gain 15
   and gain 0), compliance, wake-peak, supply, gain, offset, test-path,
   model and sequencing rows. The first wake read 8.914 us and 9.132 us
   at typical and slow, against 8.915 us and 9.130 us. The typical
   full-scale run took 34 s instead of 80 s, with 1,342 time points. The
   planted faults of the channel run on these benches in every CI run.

   The sequencing bench keeps its breakpoints over the loss of the logic
   supply. Without any, its slow run stopped with a time step too small
   at code1 at 303.03 us, as vdd_logic fell, as in section 2.14; with the
   breakpoints there alone, all three corners went through with the same
   figures and the typical run took 262 s instead of 586 s. The model
   bench's decks keep theirs over their wakes (section 2.22).

   The phase-start bench held its step to 10 ns over all 325 us. With a
   limit of 100 ns, each 1 ns input edge still a breakpoint, the worst
   peak read 101.47 % instead of 101.10 % at typical (101.45 % at slow
   and 101.64 % at fast, against 101.02 % and 101.09 %), so the coarser
   step reads a little high and not low, and the run took 142 s instead
   of 551 s of CPU on a loaded machine. The release peaks after each phase
   moved by at most 0.02 points. The 1 ns step that the datasheet's edge
   charges need stays in the edge-charge deck outside CI.

   The decks outside CI (the 256-code linearity, dwell, edge-charge and
   wake-spike decks) keep their power-up breakpoints, as they were run.
   The CI run of commit eeb3f45 took 1557 s of wall time and 173 minutes
   of CPU, against 2832 s and 235 minutes for commit f6338fc, and printed
   the figures of the README. It caught all four planted faults of the
   channel by their rows: the sequencer's gap by 1283 failed checks, the
   missing anodic output unit by 45.09 uA of anodic full scale at slow,
   the missing gain unit by a gain error of 10.94 % at slow, and the
   exchanged gate-switch controls by a model error of 3.24 % at slow.

2.25 Sequencer bench stopping under its planted fault
   With the settings steps, the planted fault that removes the gap
   between the phases leaves a phase on while enable falls, so the model
   drove an electrode node with no load and ngspice stopped with a time
   step too small, which gave no figure. The bench now carries 2 pF of pad
   capacitance on the electrode, and the faulty run counts 1412 failed
   checks (``signoff sim`` of the sequencer bench on a copy of commit
   10a71f4 with the patch applied).

2.26 Sequencer bench exit under a caught fault
   The faulty run has 544 phases where 576 steps are expected, and the
   bench exited 1 whenever steps were missing, so the faulty run ended as
   a failed simulation and not with its figures. The bench now exits 0 once it has
   counted failed checks, and still exits 1 when steps are missing with no
   failed check.

2.27 Tester bench reading at the wrong points
   The tester deck's ``setscale code`` replaced time as the scale, so every
   later ``meas`` read at the wrong point. Every measure now comes first,
   then the scales and ``wrdata``.


3. DNL over mismatch
====================

The stretch row asks for at most 1 LSB of DNL in every one of 20 mismatch
seeds. The first landing gave up to 2.56 LSB at the transition from code
127 to code 128, with a sigma near 1 LSB there. The attempts below are
judged first at block level by design/mismatch.py (generator and core,
each branch read alone at the output stage's input voltage, 20 seeds),
and the one that was built is judged by the linearity bench in CI.

3.1 Attempt 1, built: lower gm/ID in the generator and the core
   Generator units became stacks of two 0.3u x 10u devices (gm/ID 6.5
   instead of 12) and the core's source devices 20u x 10u (W/L 2 instead
   of 6, 200 um2 instead of 150). The block sigma at mid-scale fell from
   1.03 LSB to 0.40 LSB, and the largest DNL magnitude over all codes and
   20 seeds to 1.11 LSB. The first wake after power-up at the slow corner
   grew from 3.5 us to 9.0 us with the larger generator line (wakeup
   bench). In the CI run of commit 5fab7ee the linearity bench gave a
   largest DNL magnitude from 0.19 to 0.54 LSB over the 20 seeds, so the
   stretch row is met.

3.2 Attempt 2, not kept: generator units of three devices
   Stacks of three 0.3u x 10u devices lowered the unit's gm/ID to 5.5 and
   the Pelgrom estimate of the generator's share from 0.30 to 0.25 LSB,
   but 20 seeds gave 0.30 LSB for the generator against 0.23 with two
   devices, 0.48 LSB for generator and core together, and up to 1.53 LSB.
   The stack also needs more room below the bit-7 cascode and adds half
   again to the gate line that the first wake must charge.

3.3 Attempt 3, not kept: core source devices of 1000 um2
   With 100u x 10u source devices (W/L 10) the core's share fell only from
   0.30 to 0.26 LSB, generator and core together gave 0.37 LSB, and the
   largest DNL over 20 seeds was 0.92 LSB. At a fixed current and a device
   in strong inversion the current mismatch falls with L alone, and 10 um
   is the longest length the model allows, so five times the gate area buys
   little. It would also need the switched twin link of the plan and a
   start-up path for the first wake, because each line would carry about
   10 pF. The built sizing stays at attempt 1, whose worst seed lies near
   1 LSB.


4. Layout
=========

4.1 Output stage, Via1 spacing at the port bus
   The first DRC run of the output stage found one V1.b error. A track of
   the small devices and a track of the mirror arrays on the same net met
   the same bus line 0.26 um apart in height, so their two Via1 cuts stood
   too close. Tracks of one net now share one height, and so one via, or
   keep at least 0.63 um apart.

4.2 Output stage, tracks crossing inside the bus
   With the vertical Metal1 bus in the port order of the schematic, no
   height of the small PMOS devices kept their Metal2 tracks clear of the
   PMOS array's tracks inside the bus. The bus now holds the arrays' nets
   first, then the nets that both parts share, then the small devices'
   nets, and the ring around the small devices grows by one track pitch
   until a clear height is found.

4.3 Output stage, floorplan
   Four bands of the full width, one a device group, came to 236 x 110
   um. The small devices were moved to the right of the bus, beside the
   mirrors, which gives 273 x 64 um.

4.4 Gain prescaler, pin shapes wider than their wires
   The first DRC run of the prescaler found eight Pin.e errors. The
   gain_b port pins were 0.3 um squares on 0.2 um Metal1 drops. The last
   0.5 um of each drop is now drawn 0.3 um wide.

4.5 Parallel PCell draws breaking each other
   In the CI run of commit 0d93431 the build of the core's planted fault
   failed. The kit's PCell library writes and deletes fixed file names in
   the temporary folder while it loads (bondpad_code_pre.py), and the
   prescaler's fault build loaded it at the same moment. ``pcell.py`` now
   gives each draw a temporary folder of its own.

4.6 Channel benches slowed by the extracted fingers
   In the same run every bench of the channel took about 70 % longer than
   in the run of commit eeb3f45 (14,554 s against 8,570 s over all runs,
   and 2,531 s of CI wall time), because Magic writes each gate finger as
   a device of its own. The output stage came to 175 devices against the
   schematic's 40, and the prescaler to 126 against 42. ``make extract``
   now takes Magic's netlist of each block from the block's own
   configuration and merges the fingers that share all four nets and
   their length (``design/layout/merge_fingers.py``), keeping every wiring
   capacitance, and the channel's configuration simulates that netlist.
   The merged output stage has 22 devices. signoff checks that it matches
   the schematic. The offset bench at the slow corner took 251 s with the
   merged netlists against 211 s from the schematics (``signoff sim`` on
   commit 8a6604e, one run each).

4.7 Offset bench stopping at the slow corner
   In the same run the offset bench stopped at the slow corner with a time
   step too small at code0, 7.51 us in, as the channel woke. That run took
   the output stage and prescaler from Magic's netlists, one device a
   finger. With the merged netlists the same bench went through at the
   slow corner
   (``signoff sim`` on commit 8a6604e). The cause was not traced further,
   and the stop belongs with the first-wake stops on the pending list
   (first_wake_stop).

4.8 Schematic faults of drawn blocks
   In the same run the planted faults that drop a unit from the
   schematics of the output stage (anodic_gain_three) and the prescaler
   (gain_group3_unit_missing) were not caught. The channel takes both
   blocks from their layouts, so a patched schematic no longer reaches its
   benches. Both stay in the channel's configuration as listed misses. The
   same unit dropped in the schematic and the layout script alike is
   planted in each block's own configuration (output_unit_dropped_drawn
   and gain_unit_dropped_drawn), where the block's row must catch it.

4.9 Output-stage fault stopping at power-up
   In the CI run of commit df1bb21 the output stage's planted fault
   (output_unit_dropped_drawn) read 45.26 uA and 45.09 uA of anodic full
   scale at slow and fast, but its typical run stopped with a time step
   too small at code2, 0.39 us into the supply ramp. The clean block ran
   at every corner. The full-scale deck no longer carries the power-up
   breakpoints (section 2.24), and the faulty netlist, with a dummy in
   place of a source unit, met the ramp differently. The stop fell with
   vdd near 1.3 V, where the control shifters then flipped late (section
   1.12). The fault was caught at every corner in the CI runs of commits
   059199d and 262b52e, after the level shifters' preset became a kit
   MIM.

4.10 Generator in the channel
   With the generator's extraction merged like the other blocks (1,138
   devices into 52) and taken by the channel's configuration, the linearity
   bench stopped at typical with a time step too small at code0, 0.40 us
   into the supply ramp. With Magic's netlist as it stands, one device a
   finger, the same bench went through at typical with the DNL of the
   schematic (-0.0983 LSB), but the generator would then hold more devices
   than the rest of the channel (``signoff sim`` of the linearity bench at
   typical, on the sources of commit a335353 with the generator's layout key
   added). The stop is not traced. The channel takes the generator from its
   schematic for now, and its own configuration judges the drawn generator
   on Magic's netlist.

4.11 Generator, Metal2 pads under the minimum area
   The first DRC run of the generator found 13 M2.d errors: the
   single-via tracks of bit 0 and the Via2 stacks on the switch sources
   left Metal2 pads under 0.144 um2. Every lone pad is now at least 0.45
   um long.

4.12 Linearity bench on the extracted generator
   The linearity bench reads the saturation voltage of xbit7_unit and
   xbit7_cascode by name. The extraction renumbers the devices, so ngspice
   stopped with no such vector and every run of the generator's own
   configuration was voided. The bench skips those two probes when
   generator_extracted is set, which the generator's configuration sets.
