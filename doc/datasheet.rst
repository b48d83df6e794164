.. ---------------------------------------------------------------------------
.. datasheet.rst   osastim channel datasheet
.. ---------------------------------------------------------------------------

===========================================
osastim 8-bit biphasic stimulator channel
===========================================

1. Description
==============

osastim is an 8-bit biphasic current stimulator channel for implantable
neural stimulators on IHP SG13G2. It sinks a cathodic and sources an anodic
current of up to 60 uA, 235 nA a step, into an electrode of 10 kOhm returned
to VDD/2. A 4-bit gain scales full scale from 3.75 to 60 uA, and a 4-bit
offset adds up to 60 steps ahead of the gain (section 5). The channel is powered down between pulses, wakes within 10 us,
and a production tester reads its whole transfer curve through one analog
test pin.

The amplitude is set by a multibias DAC. Eight identical, fully cascoded
sg13_hv PMOS branches are each biased from the gate of a diode-connected
twin in a shared generator. The generator is a cascoded binary-weighted NMOS
current DAC that forces 2^k/17 uA into twin k, so the binary weighting lives
in the bias voltages and not in device size. A complementary switch moves
each branch gate between its bias line and VDD. An NMOS cascode mirror of
gain 4 sinks the cathodic phase, and outside that phase its current feeds a
PMOS mirror of gain 1, which sources the anodic phase. Both mirrors stay
biased while the channel is enabled, and a phase only steers a settled
current onto the electrode. Cross-coupled sg13_hv level shifters raise the
1.2 V code, gain and offset bits and come up at zero as vdd rises, and
ratioed shifters, which are off without the 1.2 V supply, raise enable,
cathodic, anodic and test.

The block diagram below shows the signal path.

::

   code[7:0] cathodic anodic enable test gain[3:0] offset[3:0]    1.2 V inputs
        |            |                       |         |
   [level_shifter x8]  [control_shifter x4]  [level_shifter x8]
        |            |                       |         |
        |      [phase_control]               |    [gate_switch x4] <-- bias_source[5:2]
        v            |                       |         v
   [gate_switch x8] <-- bias_source[7:0]     |    [offset_dac] 4 to 32 steps a bit
        | gate[7:0]      ^                   |         | dac                +--> electrode
        v                |                   v         v                    |
   [multibias_core, drawn] --dac--> [output_stage + gain_prescaler, drawn] +--> [test_path] --> test_pin
        ^ bias_cascode[7:0]           1 always-on and 15 switched sink units     10 kOhm rppd load
        |
   [multibias_generator]  iref 1 uA, held gate line, 255-unit binary DAC

2. Pins
=======

The channel's pins are listed below, in the order of the top-level
subcircuit ``osastim_channel`` and of the behavioural model.

=========== ====== ========= ==================================================
Pin         Type   Domain    Function
=========== ====== ========= ==================================================
vdd         supply 3.3 V     channel supply, 3.0 to 3.6 V
vdd_logic   supply 1.2 V     logic supply of the input stages
vss         supply           ground
vmid        input  analog    electrode return, VDD/2, supplied by the chip
iref        input  analog    reference current, 1 uA into the channel
electrode   output analog    stimulation output
test_pin    output analog    test-load voltage in test mode, one input of the chip's test mux
code[7:0]   input  1.2 V     amplitude, 235 nA a step
cathodic    input  1.2 V     cathodic phase, asserted high
anodic      input  1.2 V     anodic phase, asserted high
enable      input  1.2 V     channel awake when high, powered down when low
test        input  1.2 V     output to the on-chip test load when high
gain[3:0]   input  1.2 V     gain G, full scale (G+1)/16 x 60 uA, changed only in power-down
offset[3:0] input  1.2 V     offset O, 4·O steps added to the code, changed only in power-down
=========== ====== ========= ==================================================

3. Operating conditions
=======================

The channel is specified over the conditions below. The three sign-off
corners lie at their ends.

=================== ======================================= ================================
Condition           Range                                   Corners
=================== ======================================= ================================
vdd                 3.0 to 3.6 V                            3.3 V typical, 3.0 V slow, 3.6 V fast
vdd_logic           1.08 to 1.32 V                          1.2, 1.08, 1.32 V
temperature         0 to 70 C                               27, 0, 70 C
process             tt, ss, ff                              resistors and capacitors wcs at slow, bcs at fast
electrode           10 kOhm to VDD/2
reference           1 uA from a PMOS mirror at the iref pin
=================== ======================================= ================================

A pulse is a sequence of input states. enable rises at least 20 us before
the cathodic phase, cathodic is held for the phase width, both phases stay
low for an interphase gap, anodic is held for the same width, and enable
falls. The code may change only while both phases are low. With both
phases high the interlock blocks both.

4. Electrical characteristics
=============================

The table below gives every limit of the specification, and the project's
two peak rows, with the figure at each corner. The figures come from the
CI run of commit 14f6b48 (``signoff run signoff/osastim.toml`` in ``bash
.ci/run`` on a fresh clone), except the INL, which comes from the 256-code
bench outside CI (``make linearity-full CORNER=...`` on commit f6338fc,
whose 256-code deck is unchanged).
Every figure is simulated with the multibias core, output stage, gain
prescaler and offset DAC taken from their extracted layouts and the other
blocks from their schematics with estimated wire loads, all with nominal
devices unless seeds are named.

========================== ============= ====== ========= ========= ========= ==========
Parameter                  Limit         Unit   Typical   Slow      Fast      Source
========================== ============= ====== ========= ========= ========= ==========
Full scale, cathodic       57 to 63      uA     60.189    60.113    60.265    extracted
Full scale, anodic         57 to 63      uA     60.207    60.120    60.348    extracted
Phase mismatch             at most 2     %      0.031     0.012     0.139     extracted
DNL, most negative         at least -0.9 LSB    -0.098    -0.113    -0.084    schematic
INL, largest magnitude                   LSB    0.062     0.071     0.124     schematic
Compliance drift           at most 2     %      0.022     0.019     0.024     schematic
Wake-up to 1 %             at most 20    us     8.96      9.16      8.94      schematic
Power-down current         at most 200   nA     1.14      0.35      42.4      schematic
Active power, full scale   at most 0.8   mW     0.520     0.471     0.570     schematic
Charge error of a phase    at most 5     %      0.38      0.23      0.65      schematic
Phase-start peak           at most 110   %      100.87    100.96    100.76    schematic
Wake peak                  at most 110   %      100.01    100.01    100.01    schematic
========================== ============= ====== ========= ========= ========= ==========

The DNL row reads the lowest step of each carry length in each phase, and
the 256-code bench reads every step (failures document, section 2.23).

The specification judges compliance at the slow corner, power-down current
at the fast corner and active power at the typical corner. The other
corners' figures are printed beside them. Compliance is the largest change
of full scale as the forced electrode moves from VDD/2 to within 0.7 V of
the rail that the phase drives toward. The power-down current is the sum of
the vdd and vdd_logic currents. At the fast corner 40.66 nA of the 42.45
nA flows in vdd_logic, through the thin-oxide input inverters of the
sixteen code, gain and offset shifters (supply bench, same run).

The kit's mismatch was drawn on every device of the channel in 20 fixed
seeds at the typical corner, in the same run. The table below gives the
range over the seeds.

=============================== ============= ====== ================== ==========
Parameter                       Limit         Unit   20 seeds           Source
=============================== ============= ====== ================== ==========
Full scale, cathodic            57 to 63      uA     59.48 to 61.01     extracted
Full scale, anodic              57 to 63      uA     59.51 to 61.29     extracted
Phase mismatch                  at most 2     %      0.007 to 0.522     extracted
DNL, largest magnitude          at most 1     LSB    0.155 to 1.438     schematic
=============================== ============= ====== ================== ==========

The DNL over mismatch is a stretch row of the specification, which gates
nothing. It is missed at seed 12, whose step from 127 to 128 reads
-1.437 LSB in both phases, and stands on the pending list. The other 19
seeds read at most 0.790 LSB (failures document, section 2.23).

5. Gain and offset
==================

Two static 4-bit settings set the channel's range. The gain G
(gain[3:0]) scales the whole output by (G+1)/16, so gain 0 still gives
1/16 of full scale. The offset O (offset[3:0]) adds 4·O steps to the code
ahead of the gain. The phase current is

::

   I = (G+1)/16 x (code + 4·O) x 235.3 nA

Full scale at code 255 and offset 0 runs from 3.75 uA at gain 0 to 60 uA
at gain 15, and the offset reaches 60 steps at every gain. The largest
current is 74.1 uA, at gain 15, offset 15 and code 255. Gain and offset
may change only while enable is low, like the code. Gain 15 and offset 0
give the function of sections 1 to 4.

The gain prescaler sits in the NMOS sink, after the DAC, so the generator,
the core and the wake-up chain keep their currents at every gain. The sink
is a mirror of equal units of 22.5 x 6 um, bottom and cascode alike. Four
units form its input and sixteen its output, each output unit a copy of a
quarter of the DAC current. One output unit is always on, and groups of 1,
2, 4 and 8 units are switched by gain bits 0 to 3. Each group has its own
cascode mid node, and an off group has its cascode gate pulled to vss. The
PMOS mirror copies whatever the sink delivers, so both phases scale
together. The offset DAC is four branches identical to the core's, on bias
lines 2 to 5, whose gates are switched like the code bits. Their drains
join the DAC's, so the offset adds to the code and scales with the gain.

Gain and offset are static settings, but operating points of the whole
channel failed or were false at some settings and seeds, so each of their
benches runs one transient from power-up (failures document, section
2.20). The gain bench holds code 255 and steps the gain with the phase on,
10 us a gain in a Gray order, and the offset bench steps the offset at
code 0 and gain 15 the same way and reads code 255 at offset 15 between
the phases. Each reading is the mean of the last 2 us of its hold. At
typical they read within 0.001 % and 0.005 LSB of converged operating
points (``signoff sim`` of each bench on commit 64e5ddf, against the
operating points of the fresh-clone run of commit fe814e4).

The table below gives the rows of the gain and offset settings from the
CI run of commit 14f6b48 (``signoff run signoff/osastim.toml`` in ``bash
.ci/run`` on a fresh clone), simulated as in section 4.

=============================== ============== ====== ========= ========= =========
Parameter                       Limit          Unit   Typical   Slow      Fast
=============================== ============== ====== ========= ========= =========
Gain error, 16 gains            at most 5      %      0.390     0.209     0.761
Offset error, offsets 1 to 15   at most 1      LSB    0.264     0.175     0.433
Largest current, cathodic       70.4 to 77.8   uA     74.36     74.27     74.45
Largest current, anodic         70.4 to 77.8   uA     74.38     74.28     74.55
DNL at gain 0, most negative    at least -0.9  LSB    -0.126    -0.114    -0.159
Active power, largest setting   at most 0.8    mW     0.625     0.567     0.685
Phase-start peak, three pulses  at most 110    %      100.87    100.96    100.76
Wake-up, seven wakes            at most 20     us     8.96      9.16      8.94
Wake peak at gain 0             at most 110    %      851       630       1055
=============================== ============== ====== ========= ========= =========

The wake peak at gain 0 is not met and stands on the pending list. It is
a spike against the phase's direction at the wake's first nanoseconds
(section 7). The current in the phase's own direction peaks at 100.006 %
of its settled value in both wakes at gain 0 at typical. Each wake at gain
0 settles within 2.08 to 3.46 us, and the wake after a gain and offset
change in power-down within 3.19 to 3.93 us, over the three corners.

The gain error is the largest deviation of the code-255 current at
offset 0, over all sixteen gains and both phases, from (G+1)/16 x 60 uA.
The offset error is the largest deviation of the code-0 current at gain 15,
over offsets 1 to 15 and both phases, from 4·O steps of 235.3 nA. The
gain-0 DNL is read at the lowest step of each carry length (0 to 1, 1 to
2, 3 to 4 and on to 127 to 128) and at the end points of each phase, each
code held 100 us. Because every code bit drives its own branch, steps of
equal carry length differ only through the output resistance of the
branches. Read with the upper bits set they agree with the lowest ones
within 0.001 LSB at gain 0 and within 0.0011 LSB at gain 15 (``signoff
sim design/carry_check.toml carry_check`` at typical on commits 1283aec
and 766fd6b).

The table below gives the gain-0 rows over 20 fixed mismatch seeds at the
typical corner, in the same CI run.

=============================== ============== ====== ==================
Parameter                       Limit          Unit   20 seeds
=============================== ============== ====== ==================
Full scale, cathodic            3.5625 to      uA     3.685 to 3.861
                                3.9375
Full scale, anodic              same           uA     3.662 to 3.886
Phase mismatch                  at most 2      %      0.013 to 0.925
=============================== ============== ====== ==================

The plots below were drawn by ``design/plot_curves.py``, which ``make
plots`` runs, from the gain and offset benches at typical in the same CI
run.

.. image:: plots/gain.png

.. image:: plots/offset.png

6. Typical curves
=================

The curves below come from the run folders of the CI run of commit
eeb3f45 (``make plots`` after ``make test``), and the transfer curve from
``make linearity-full CORNER=typical`` on commit f6338fc, with nominal
devices. The pulse plot was made by ``make pulse`` in the clone of the
CI run of commit 37b8c05.

.. image:: plots/linearity.png

The biphasic pulse shows two pulses at codes 255 and 90, 500 us a phase.

.. image:: plots/pulse.png

The wake-up plot shows the first wake after power-up and a wake after
9.5 ms of power-down, at code 255, each with cathodic asserted together
with enable. Neither rises above its settled current after the first few
nanoseconds (section 7).

.. image:: plots/wakeup.png

The compliance plot shows the full-scale current of each phase as the
forced electrode moves toward the rail that the phase drives.

.. image:: plots/compliance.png

7. Power-down and wake-up
=========================

With enable low the reference is gated, the generator's gate line is held
by its opened diode link and each generator branch is cut. The generator's
cascode gate is left on its own diode, near threshold, so no cascode is
deep off when the channel wakes. The output stage's two cascode bias lines
are cut from their diodes and held at vmid, above the NMOS line's working
level and below the PMOS line's, so each mirror input conducts as soon as
the DAC current returns. The phase and test shifters are allowed by the
enable shifter, so inputs left high draw no current.

The held gate line steps 65 to 71 mV below its operating point as the
generator branches stop conducting, and a wake brings it back within about
60 ns (``signoff sim`` of the wakeup bench at each corner on commit
48215e6). The diode link and the reference switch open and close together.
Opening the link before the reference is gated and closing it after the
reference returns was tried, and left the step within 1.4 mV of its value.
It slowed every wake after power-down by 0.04 to 0.48 us and stopped the
slow wakeup run, so it was not kept (failures document, section 1.10).

A wake after 9.5 ms of power-down settles within 2.07 to 3.42 us. The
first wake after power-up, when every line charges from its rail, takes
8.94 to 9.16 us, and a wake after a code change made in power-down takes
3.11 to 3.97 us (wakeup bench, CI run of commit 14f6b48). The 20 us lead of
section 3 covers each of them. In each of these wakes the phase is
asserted together with enable, and the electrode current in the phase's
direction never exceeds its settled value by more than 0.01 % (row
wakeup_peak, at most 110 %). The wake figures hold for a reference from a
PMOS mirror at the iref pin. Charge left on a longer reference line in
power-down flows into the generator at the wake and lengthens it, and with
a phase asserted together with enable it reaches the electrode as an
overshoot.

The wakeup bench adds a cathodic and an anodic wake at gain 0 and a wake
after gain 15 and offset 15 are set in power-down. They settle in 2.08 to
3.46 us and 3.19 to 3.93 us over the three corners (same run). In the phase's own
direction none rises above 100.006 % of its settled current.
Each wake, at every gain, starts with a spike against the phase's
direction about 7 ns after enable, about 32 uA in a cathodic wake and
14 uA in an anodic one for about 5 ns at typical. At gain 15 that is 54 %
and 23 % of full scale, and at gain 0 it is 8.5 and 3.7 times the settled
3.76 uA (same run), so the wake-peak row at gain 0 is not met. The spike is the
charge of the output switch's node, which waits at vdd (sink) or vss
(source) in power-down, passing through the electrode as the switch
closes. Three attempts to remove it are in the failures document, section
1.11.

These wakes run at code 255. At code 1, after a wake whose code was
changed in power-down, the current has not settled 20 us after enable,
and the first phase delivers 1.7 % (slow) to 15.2 % (fast) less charge
than nominal (plain deck, same section).

When vdd rises with vdd_logic absent, and when vdd_logic is lost during a
cathodic phase at code 255, the electrode current 20 us later is at most
0.0047 nA (sequencing bench, same run).

The process specification rates hv gates at 3.3 V. Full-swing gates see
the whole supply, so at 3.6 V they are overstressed. The largest gate
voltage of any full-swing hv device is 3.45 V at typical, 3.15 V at slow and
3.75 V at fast (pulse bench, same run). Every full-swing hv device uses at
least the rated length (0.6 um NMOS, 0.5 um PMOS), and the specification's
supply range stands.

When a phase ends the electrode current holds its value for 22 to 25 ns
after the phase input falls. It then rises for under 2 ns, by up to 21.2 %
at code 90 at the fast corner (phase_start bench, CI run of commit
14f6b48, 100 ns step limit), and falls to 1 % of the phase current 68 to
80 ns after the edge. At gain 0 the same rise reaches 204 % of the 3.76 uA
phase current at typical and 230 % at fast (same run). Each phase starts
with a spike against its own direction, 3 to 14 ns after the phase input
rises, of up to 20.2 uA at typical and 28.4 uA at fast, both at code 90.
These times and the start spikes' peaks come from the edge-charge runs
of the table below.

The table below gives the charge of each spike in one biphasic pulse at
code 255 and one at code 90, run with a 1 ns step limit (``make
edge-charge`` at each corner, on commit 14f6b48). The start
charge is the current against the phase in its first 200 ns. The release
charge flows from the falling edge of the phase input until the current
stays under 1 % of the phase current, and the excess is its part above the
phase current. Charges are in pC, and the share is the largest of the three
corners in ppm of a 100 us phase at the phase's settled current.

========= ========= ===== ======== ======== ======== =======
Spike     Phase     Code  Typical  Slow     Fast     Share
========= ========= ===== ======== ======== ======== =======
start     cathodic  255   0.0370   0.0174   0.0631   10.5
start     anodic    255   0.0140   0.0074   0.0211   3.5
start     cathodic  90    0.1049   0.0631   0.1554   73.0
start     anodic    90    0.0421   0.0266   0.0563   26.4
release   cathodic  255   2.060    2.232    2.012    371
release   anodic    255   2.034    2.210    1.987    368
release   cathodic  90    0.755    0.811    0.743    382
release   anodic    90    0.728    0.785    0.716    370
excess    any       both  0.0043   0.0030   0.0061   2.9
========= ========= ===== ======== ======== ======== =======

The release charge is the phase current flowing on after the input edge,
32.9 to 38.2 ns of it at each code and corner. The part above the phase
current stays under 0.007 pC.

8. Test mode and tester procedure
=================================

In test mode the load gate connects the output to an on-chip 10 kOhm rppd
load (9.96 kOhm at typical) returned to vmid, and the sense gate passes the
load voltage to the test pin. The test pin reads the load current to within
0.0103 LSB and the load voltage to within 0.0030 LSB at every corner into a
tester input of 1 GOhm and 10 pF (test_path bench, CI run of commit
37b8c05). An electrode left attached
takes half the current, which the tester procedure detects.

8.1 Test sequencer
------------------

``rtl/sequencer.sv`` steps every code in both phases onto the test load,
then every gain at code 255 and offset 0, then every offset at code 0 and
gain 15, each setting in both phases. The code sweep runs in one power
cycle, and each gain or offset step in a power cycle of its own. The
sequencer lowers enable, changes the setting one cycle later, raises
enable again after one more cycle and waits the same lead as at the start
before the cathodic phase, so a setting never changes while the channel
is awake. It runs on a 1 MHz clock at 1.2 V, and every output comes
straight from a register. Its ports are listed below.

=========== ===== ==========================================================
Port        Dir   Function
=========== ===== ==========================================================
clk         in    1 MHz clock
rst_n       in    reset, asserted low, asynchronous, released through two synchroniser stages
start       in    a rising edge starts a sweep while the sequencer is idle
code[7:0]   out   DAC code, changes only while both phases are low, 255 through the gain steps, 0 from the offset steps on
gain[3:0]   out   gain, 15 through the code sweep, 0 to 15 in the gain steps, changes only while enable is low
offset[3:0] out   offset, 0 through the code and gain steps, 0 to 15 in the offset steps, changes only while enable is low
cathodic    out   cathodic phase request
anodic      out   anodic phase request, never high with cathodic
enable      out   high through the code sweep and through each gain or offset step, low between them
test        out   test mode, high from the start of the sweep to the end of the last step
sample      out   high in the last cycle of each dwell, when the tester reads the pin
done        out   rises after the channel powers down, held until the next start or reset
=========== ===== ==========================================================

The timing below is set by the parameters LEAD, DWELL and GAP, in clock
cycles. A start edge passes two synchroniser stages, so enable rises 2 to
3 cycles after it.

====================================== ====== =========== ================================
Interval                               Cycles At 1 MHz    Reason
====================================== ====== =========== ================================
enable to the first phase (LEAD)       30     30 us       over the 20 us wake-up limit, in every power cycle
each phase (DWELL)                     20     20 us       equal for both phases
both phases low between phases (GAP)   2      2 us        the interlock is combinational
enable low between power cycles (GAP)  2      2 us        gain or offset changes in its middle
sample window                          1      19 to 20 us after the phase starts
last phase to enable low               2      2 us
enable low to done                     2      2 us
each gain or offset step               76     76 us
whole sweep, enable to done            13,728 13.728 ms
====================================== ====== =========== ================================

The channel settles within 14.5 us after a code edge in the linearity
bench, so the sample falls 4.5 us later. ``make dwell`` runs the transistor
channel in test mode through the sequencer's timing at one corner, outside
CI (``design/dwell.sp``), reads the test pin 0.5 us before the end of each
phase and 2 us before that, and runs the code-sweep part of the tester
procedure on the readings. Its deck steps the codes only, at gain 15 and
offset 0. The table below gives the runs that went through, on the
sources of commit 7092d9f. The fast run with the committed deck stopped
with a time step too small at the end of an anodic phase, so the fast
figures come from the same deck with the linearity bench's trtol of 300.

=============================== ========= ========= =========
Figure                          Typical   Slow      Fast
=============================== ========= ========= =========
procedure verdict               PASS      PASS      PASS
DNL, most negative (LSB)        -0.100    -0.114    -0.086
INL, largest magnitude (LSB)    0.059     0.074     0.080
phase mismatch (%)              0.060     0.041     0.168
change over the last 2 us (LSB) 0.0004    0.0004    0.019
=============================== ========= ========= =========

The DNL agrees within 0.006 LSB with the -0.101, -0.117 and -0.092 LSB
that the linearity bench of that commit, then a 256-code bench, read.

The sequencer was checked three ways (``signoff sim`` of each bench at
commit 10a71f4). A d_cosim bench runs the Verilator build of the RTL around
the behavioural model and its test load, and checks all 576 steps with no
failure: each test-pin reading against the model card and against the
nominal transfer at its code, gain and offset, every step once and in
order, no overlap of the phases, a gap between them, no code change during
a phase, no gain or offset change while enable is above 10 % of its swing,
equal dwells, one power cycle for the code sweep and one for each setting
with the same lead of over 20 us, and power-down at the end with the
code sweep's settings restored. An Icarus reset test finds no unknown
output bit, during reset or after it. The stock ORFS flow on
sg13g2_stdcell routes it with no violation (41 flip-flops, 4011 um2 after
synthesis), with a worst setup slack of 798.4 ns and a worst hold slack
of 0.131 ns over the slow and fast libraries with a 5 % derate.

8.2 Tester procedure
--------------------

``python3 -m tester READINGS`` reads the test-pin voltages from a CSV file
whose first line is ``setting,phase,step,volts``. Each further line holds
one reading: the setting that its step varies, the phase (``cathodic`` or
``anodic``), the step as a decimal number and the pin voltage in V, for
example ``gain,anodic,7,1.9243``. The readings of the file are listed
below. Lines may come in any order, and every one of the 576 readings
must appear exactly once.

======= =========== ===== ==========================================
setting step        Lines Taken at
======= =========== ===== ==========================================
code    0 to 255    512   gain 15, offset 0, both phases
gain    0 to 15     32    code 255, offset 0, both phases
offset  0 to 15     32    code 0, gain 15, both phases
======= =========== ===== ==========================================

Each reading is taken as its distance from the same phase's code-0
reading, below vmid for cathodic and above it for anodic. The code ramp
must rise in magnitude, and the code-255 reading must lie within 15 % of
60 uA times the nominal load (0.5976 V). DNL and INL are computed for each
phase on the end-point line, and the mismatch compares the anodic with
the cathodic full scale. The error of gain G is
100 x (d(G) / d(255) x 16 / (G+1) - 1) in %, where d(G) is the distance of
the gain reading and d(255) that of the code-255 reading of the same
phase. The error of offset O is d(O) / LSB - 4·O in LSB, where the LSB is
the slope of the phase's end-point line. The gain distances must rise
from gain to gain, and offsets 1 to 15 must read on the phase's side of
code 0. The command prints the figures, then each gain's and offset's
error in both phases with its verdict, then the verdict of the part. The
exit codes are listed below.

==== ===============================================================
Exit Meaning
==== ===============================================================
0    PASS: worst DNL of either phase at least -0.9 LSB, mismatch at most 2 %, every gain error within 5 % and every offset error within 1 LSB
1    FAIL: a limit is not met
2    refused, no verdict: a missing, repeated, garbled or non-finite reading, a flat or reversed code ramp (swapped phases give one), a full scale outside the 15 % window (an electrode left attached), a gain curve that does not rise (two gains exchanged give one), an offset reading on the wrong side of code 0, an unreadable file
==== ===============================================================

The tester bench runs the behavioural model with the record seed's card
through the sequence, once in test mode with no electrode and once into a
10 kOhm electrode with an ammeter. After the 256 code slots it runs one
frame for each gain and each offset, in which enable is low for 2 us, the
setting changes 1 us into that time, and the phases follow enable by
30 us as in the code sweep. The procedure's errors from the test-pin
readings are compared with the same errors of the output current. The
table below gives the largest differences (``signoff sim`` of the tester
bench at each corner on commit 10a71f4).

=============================== ======= ====== ========= ========= =========
Difference                      Limit   Unit   Typical   Slow      Fast
=============================== ======= ====== ========= ========= =========
INL, 256 codes (stretch)        0.25    LSB    0.00044   0.00046   0.00038
Gain error, 16 gains            0.5     %      0.00083   0.00083   0.00076
Offset error, 16 offsets        0.25    LSB    0.00035   0.00027   0.00036
=============================== ======= ====== ========= ========= =========

On that card the procedure reads gain errors within 0.0025 % and offset
errors within 0.229 LSB. The offset error is the card's own. Its offset
weights are nominal, while its code weights carry the record seed's
mismatch and set the LSB.

9. Behavioural model
====================

``models/osastim_channel.va`` is compiled with OpenVAF and has the pins of
section 2. The code selects eight
branch currents (weight0 to weight7), scaled by the reference current, and
the sink gain scales their sum. Each phase has an output resistance and a
headroom term, the wake-up is a first-order state with the constant
tau_wake, and the test load and its gates are resistors switched by test.
The model bench characterises every parameter from block simulations at
the corner it runs at, then runs the full-scale deck and a transient deck
of the gain and offset settings on the model and on the transistor
channel.

The offset adds its four branch currents (offset_weight0 to
offset_weight3) to those of the code, ahead of the gain. The sink gain is
the always-on unit (gain_unit) plus each prescaler group that is switched
on (gain_group0 to gain_group3), and the anodic source copies the sink
current with the ratio mirror_anodic. The offset branches are read one at a
time at the DAC voltage of the code branches, and they equal weight2 to
weight5 to within 2 ppm at every corner. Each group is read as the cathodic
current with the group beside the always-on unit, less the current at gain
0, into 10 kOhm at the DAC's full scale. mirror_anodic is read at gain 15.
The table below gives the parameters at the typical corner (``signoff sim
signoff/osastim.toml model --corner typical --samples 0`` on the sources of
commit 191712d).

==================== ===================================================== ============
Parameter            Characterisation                                       Typical
==================== ===================================================== ============
weight0..weight7     generator, core and gate switches, each branch read   59.0 nA to 7526 nA
                     alone at the output stage's input voltage
offset_weight0..3    offset DAC and its gate switches on lines 2 to 5,     235.7 nA to 1883.6 nA
                     each branch read alone at the same voltage
vref_nominal         generator reference input at 1 uA                      0.893 V
gain_unit            output stage at gain 0, DAC full scale, 10 kOhm load   0.25004
gain_group0..3       each group beside the always-on unit, less gain 0      0.25004, 0.50008,
                                                                            1.00015, 2.00027
mirror_anodic        anodic current at gain 15 against the sink gain        1.00025
rout_cathodic        electrode forced +-50 mV at gain 15                    154.2 MOhm
rout_anodic          as above                                               318.2 MOhm
tau_wake             first wake after power-up, 1 % time / ln 100           1.952 us
rload, ron_load,     test path at +-60 uA                                   9.961 kOhm, 415 Ohm,
ron_sense                                                                   2035 Ohm
==================== ===================================================== ============

The next table gives the model's largest difference from the transistor
channel (extracted core) over both phases at code 255. Each row is limited
to 1 %, full scale by the specification and the other two settings by the
project. Full scale is read from the full-scale transient, the two other
settings from a transient that changes them with the phase on, because an
operating point failed at the fast corner (failures document, section
2.20). The figures come from the CI run of commit bb193a0.

=============================== ======= ======= ======= =======
Setting                         Unit    Typical Slow    Fast
=============================== ======= ======= ======= =======
Full scale, gain 15, offset 0   %       0.0027  0.0035  0.0027
Gain 0, offset 0                %       0.043   0.0075  0.175
Gain 15, offset 15              %       0.0047  0.0077  0.0102
=============================== ======= ======= ======= =======

The model's full scale is the sum of the group gains, each read at its own
current, and this sum exceeds the sink gain read at gain 15 by 0.002 to
0.004 %. At gain 0 the anodic phase differs most, because the transistor
channel's anodic-to-cathodic ratio at gain 0 (1.0031 at the fast corner)
differs from the ratio at gain 15 (1.0013 with offset 15), which
mirror_anodic follows.

``models/osastim_record.inc`` is the model card of the record seed,
generated by ``design/model_record.py`` at the typical corner with the
kit's mismatch on the generator and core at seed 7. It carries the
256-code INL and DNL record that follows from its branch weights: a largest
INL of 0.774 LSB and a largest DNL of 1.110 LSB, at the mid-code step. That
seed is a larger draw than any of the 20 seeds of section 4. The sequencer
and tester benches run on this card, through every code, gain and offset
step of the production test. A one-off comparison outside CI
(``design/model_compare.py`` at commit ef8e7a7) ran the transistor
linearity bench with the same seed, after checking that both decks draw
the same threshold and mobility offsets for the generator and core
devices. The record agrees with the transistor curve within 0.0116 LSB of
INL and 0.0105 LSB of DNL in both phases.

10. Layout
==========

The multibias core is drawn by ``design/layout/multibias_core.py`` from the
kit's PCells: the eight twins and eight branches interleaved, twin k beside
branch k, in an order that cancels a linear gradient, with dummies at the
ends, and every cascode in its own n-well tied to its source. It covers
7981 um2. Its configuration ends SIGNOFF PASS with zero DRC errors and an
LVS match (CI run of commit 37b8c05). The picture below was made by
``make layout-plot`` on the sources of commit f9c469d, and is the same file
as the one made at commit 5a54605.

.. image:: plots/multibias_core.png

The output stage is drawn by ``design/layout/output_stage.py``. The NMOS
input units and the always-on sink unit sit in one row as D A A B A A D,
each cascode over its bottom, and the PMOS mirror's input and output
units as A B B A A B B A, with dummies at the ends. The mirrors lie left
of a vertical port bus and the bias, steering and clamp devices right of
it. A ptap ring at vss surrounds each NMOS part and an ntap ring at vdd
each PMOS part, so rings stand between the NMOS and PMOS devices.

.. image:: plots/output_stage.png

The gain prescaler is drawn by ``design/layout/gain_prescaler.py``. Its
fifteen units and four dummies sit in one row, each cascode over its
bottom, in the order below, where a number is a unit's gain group and D a
dummy. Groups 1 to 3 are mirrored about the centre slot, which is kept
for the output stage's always-on unit and holds a dummy here, and group
0 sits one slot beside it. A ptap ring at vss surrounds the row, and the
pass and pull-down devices of each group stand beside it.

::

   D 3 2 3 1 3 2 3 D D 0 3 2 3 1 3 2 3 D

.. image:: plots/gain_prescaler.png

The offset DAC is drawn by ``design/layout/offset_dac.py`` from the core's
branch stacks: its four branches in one row with a dummy at each end,
under one n-well at vdd, and each cascode in its own n-well tied to its
source.

.. image:: plots/offset_dac.png

The generator is drawn by ``design/layout/multibias_generator.py``. Its
323 unit stacks (255 binary, 17 reference, 17 cascode-bias and two
output sinks of 17) stand in three rows of 107, 109 and 107, each stack
one PCell of two 0.3 um fingers of 10 um in series, with a dummy at each
row end, dummy rows above and below, and ptap bands between the rows
inside a ptap ring. Bit 0 holds the centre slot, and every group's units
are placed in pairs mirrored through the centre, the 17-unit groups with
one triplet, so every group's centroid lies exactly at the centre in
both directions and a linear gradient moves every bit and the reference
alike. The script prints the placement map and asserts every centroid.
The switches, cascodes and bias devices stand in one row above the
array. The channel's configuration still takes the generator from its
schematic (section 11).

.. image:: plots/multibias_generator.png

The table below gives the area of each drawn block and its sign-off, each
configuration with zero DRC errors, an LVS match and its row at every
corner on the block's extraction.

=================== ========= ========================= ==================
Block               Area um2  Row on the extraction     Run
=================== ========= ========================= ==================
multibias_core      7981      full_scale, error_pct     CI, bb193a0
output_stage        17378     full_scale, error_pct     CI, bb193a0
gain_prescaler      14124     gain, error_pct           CI, bb193a0
offset_dac          2507      offset, error_lsb         CI, bb193a0
multibias_generator 8108      linearity, dnl_min_lsb    CI, bb193a0
=================== ========= ========================= ==================

The channel's configuration takes the output stage, prescaler and offset
DAC from Magic's netlists with their parallel fingers merged into one
device each (``make extract``), every wiring capacitance kept, because a
device a finger made every bench about 70 % slower (failures document,
section 4.6). The core is taken from Magic's netlist as it stands.

11. Open items
==============

The items below stand on the pending list.

- The wake peak at gain 0 is not met. A spike against the phase's
  direction of about 32 uA for about 5 ns reaches 8.5 times the settled
  3.76 uA in a cathodic wake at typical and 10.6 times at fast (section
  7). The current in the phase's own direction does not overshoot.
- The channel takes the generator from its schematic with estimated wire
  loads. With the generator's merged extraction the linearity bench
  stopped in the supply ramp (failures document, section 4.10).
- The comparison of the drawn generator with its schematic over 20
  mismatch seeds ran 9 seeds of the extracted generator (mismatch
  document, section 3).
- The stretch row on DNL over 20 mismatch seeds is missed at seed 12
  (1.438 LSB against 1 LSB, section 4).
- The first wake after power-up can stop a transient with a time step too
  small where the generator's cascodes start. Benches stopped there for
  some seeds and netlists (failures document, sections 1.12, 2.22 and
  4.7), and the model bench's settings deck and the gain-0 linearity deck
  hold their step short over that wake.
- Two planted faults that patch the schematics of the output stage and
  prescaler are no longer reached, because the channel takes both blocks
  from their layouts (failures document, section 4.8).
- The linearity bench reads the lowest step of each carry length from a
  transient at reltol 1e-4, not every code from a dc sweep, because no dc
  sweep of the whole channel converged and the 256 codes cost too much CPU
  time for CI.
- CI took 2144 s of wall time and 184 minutes of CPU time in the CI run
  of commit 14f6b48, with three edge-charge runs sharing the machine, and
  2287 s and 256 minutes alone in the run of commit bb193a0, over the 30
  minutes and 100 minutes aimed at.
- No bench runs the transistor channel through the sequencer's gain and
  offset steps with their 2 us power-downs (section 8.1).
- ``make dwell`` stops at the fast corner with its committed trtol of 100
  (section 8.1).
