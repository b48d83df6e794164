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

