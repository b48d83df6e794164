.. ---------------------------------------------------------------------------
.. mismatch.rst   mismatch budget of the channel, block by block
.. ---------------------------------------------------------------------------

===========================
osastim mismatch budget
===========================

1. Budget
=========

Every error of the channel is untrimmed, so the kit's random mismatch
counts against the full-scale, phase-mismatch and DNL limits. Three blocks
carry the signal current and draw mismatch that reaches the output:

* the generator, whose 17-unit reference and 255 binary units set the twin
  currents,
* the core, where each branch copies its twin,
* the output stage with the gain prescaler, whose NMOS sink of four input
  and sixteen output units has a gain of 4 at gain 15, and whose PMOS
  mirror copies the sink current once for the anodic phase.

The gate switches carry no current in a settled state, the shifters and the
phase interlock are digital, and the test path is in series with the load
only in test mode. The cascodes set the drain voltage of the device below
them and add nothing that the output resistance does not already show.

The table below gives one sigma of each block's contribution, estimated
from Pelgrom's rule and measured over 20 seeds with mismatch drawn in that
block alone. The estimate takes the kit's coefficients (hv NMOS 7 mV um and
0.5 % um, hv PMOS 4.5 mV um and 0.4 % um, over the square root of the whole
gate area) and the gm/ID of each device at its operating point at the
typical corner. A generator unit is a stack of two devices and counts with
the area of both and the gm/ID of the stack, taken from the change of its
gate voltage for 1 % more reference current. Full scale and phase mismatch
are in percent, DNL in LSB at the transition from code 127 to code 128.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Block
     - Full scale, estimate
     - Full scale, seeds
     - Phase mismatch, estimate
     - Phase mismatch, seeds
     - DNL, estimate
     - DNL, seeds
   * - Generator
     - 0.47
     - 0.61
     - 0
     - 0
     - 0.30
     - 0.23
   * - Core
     - 0.12
     - 0.10
     - 0
     - 0
     - 0.30
     - 0.30
   * - Output stage, gain 15
     - 0.44
     - 0.39
     - 0.26
     - 0.29
     - 0
     - 0
   * - Generator and core together
     - 0.48
     - 0.61
     - 0
     - 0
     - 0.42
     - 0.40
   * - All, root sum of squares
     - 0.65
     -
     - 0.26
     -
     - 0.42
     -

The figures come from ``make mismatch`` (design/mismatch.py) on the
commit that carries this file. It runs the generator and core with each
branch held at the output stage's input voltage (0.707 V at the typical
corner) and read alone, and the output stage and prescaler at gain 15 with an ideal 15 uA input,
so each block is seen without the others.

2. Consequences for the rows
============================

Phase mismatch depends on the PMOS mirror alone, because the anodic phase
copies the very sink current that the cathodic phase delivers. The four
input and four output units of 90u x 2u give 0.26 % to 0.29 %, so the
worst of 20 seeds stays well under the specification's 2 %.

Full scale spreads with the generator's reference-to-bit ratio and the
sink's gain of 4. The sink's gain is the mean of its sixteen output units
over the mean of its four input units, so at gain 15 it averages twenty
units of 135 um2. At 0.65 % one sigma (0.39 uA) the worst of 20 seeds is
expected within about 1 uA of 60 uA, against a margin of 3 uA. At gain 0
a single output unit carries the phase, and the sink alone adds about
0.74 % (gain-0 rows, section 5 of the datasheet). The bench's
reference mirror stands for a reference outside the channel and draws no
mismatch.

DNL over mismatch is set in equal parts by the generator and the core. The
core's part no longer falls with area at the longest length the model
allows (osastim failures, section 3.3), so about 0.4 LSB one sigma at
mid-scale is the floor of this sizing, and the worst of 20 seeds lies near
1 LSB. A seed's draws follow the order of the devices in the netlist, so
the prescaler's and offset DAC's devices changed the draws of every seed.
With them, the step from 127 to 128 spreads by 0.46 LSB one sigma over
the 20 seeds, and seed 12 reads -1.437 LSB there (CI run of commit
f6338fc), over the stretch row's
1 LSB (failures document, section 2.23).


3. Drawn generator against its schematic
========================================

The drawn generator was compared with its schematic in the linearity bench
over mismatch seeds at typical, outside CI. The extraction holds each of
the 646 unit devices apart, each with a mismatch draw of its own, where
the schematic draws once for each bit's device of 2^k fingers. The seeds
of the two runs are therefore different draws of the same statistics, and
only their spread can be compared. The extracted run was stopped after 9
of its 20 seeds, because each took about 4 minutes of CPU.

The table below gives the largest DNL magnitude of each seed, both phases,
from ``signoff sim signoff/multibias_generator.toml linearity --corner
typical --samples 20`` (extracted generator) and ``signoff sim
signoff/osastim.toml linearity --corner typical --samples 20`` (generator
from its schematic), both on commit d7b8b3c.

========= ============= =============
Seed      Extracted     Schematic
========= ============= =============
1         0.333         0.465
2         0.883         0.443
3         0.256         0.320
4         0.497         0.790
5         0.201         0.258
6         0.848         0.202
7         0.404         0.509
8         0.387         0.209
9         0.576         0.436
10 to 20  not run       0.157 to 1.438
========= ============= =============

Over seeds 1 to 9 the extracted generator reads 0.20 to 0.88 LSB, with a
mean of 0.49 LSB, and the schematic 0.20 to 0.79 LSB, with a mean of 0.40
LSB. The schematic's worst of 20 seeds is seed 12 at 1.438 LSB, the miss
of the stretch row. Nine seeds are too few to tell the two spreads apart,
and the comparison over all 20 seeds stays open on the pending list
(generator_seed_comparison).
