# osastim

osastim is an 8-bit biphasic current stimulator channel for implantable neural stimulators on IHP SG13G2. It sinks a cathodic and sources an anodic current of up to 60 uA, 235 nA a step, into an electrode of 10 kOhm returned to VDD/2. The channel is powered down between pulses and wakes within 10 us, and a production tester reads its whole transfer curve through one analog test pin.

The amplitude is set by a multibias DAC. Eight identical, fully cascoded sg13_hv PMOS branches are each biased from the gate of a diode-connected twin in a shared generator. The generator is a cascoded binary-weighted NMOS current DAC that forces 2^k/17 uA into twin k, so the binary weighting lives in the bias voltages and not in device size. A complementary switch moves each branch gate between its bias line and VDD. Wide-swing cascode mirrors deliver the DAC current to the electrode. An NMOS mirror of gain 4 sinks the cathodic phase, and outside that phase its current feeds a PMOS mirror of gain 1, which sources the anodic phase. Both mirrors stay biased while the channel is enabled, and a phase only steers a settled current onto the electrode, so no phase starts with an overshoot.

Two static 4-bit settings set the range, so that I = (G+1)/16 x (code + 4·O) x 235.3 nA. The gain prescaler switches groups of 1, 2, 4 and 8 of the sink's sixteen equal output units beside one that is always on, so full scale runs from 3.75 uA at gain 0 to 60 uA at gain 15 while the generator and core keep their currents. The offset DAC is four more branches like the core's on bias lines 2 to 5, which add 4 to 60 steps ahead of the gain, up to 74.1 uA at the largest setting.

The twins and branches are drawn by a gdstk script from the kit's PCells, each bit's twin and branch placed common-centroid, and every bench of the channel simulates that core from its extraction.

## 1. Block diagram

```
 code[7:0] cathodic anodic enable test gain[3:0] offset[3:0]     1.2 V inputs
      |            |                       |         |
 [level_shifter x8]  [control_shifter x4]  [level_shifter x8]   ratioed control shifters, off without vdd_logic
      |            |                       |         |
      |      [phase_control]               |    [gate_switch x4] <-- bias_source[5:2]
      v            |                       |         | offset gate[3:0]
 [gate_switch x8] <-- bias_source[7:0]     |         v
      | gate[7:0]      ^              [offset_dac] 4 branches on lines 2 to 5, 4 to 32 steps
      v                |                   | dac                            +--> electrode (10 kOhm to vmid)
 [multibias_core, drawn] --dac--+----------+                                |
      ^ bias_cascode[7:0]       v                                           |
      |                  [output_stage] + [gain_prescaler] ----------------+--> [test_path] --> test_pin
 [multibias_generator]    NMOS sink, 4 input units, 1 always-on   10 kOhm rppd load
  iref 1 uA, 17-unit      and 15 switched output units (1+2+4+8) --> electrode, or PMOS mirror
  reference, 255-unit     PMOS source x1 --> electrode, or vss
  binary DAC
```

## 2. Results

Every figure below comes from one `signoff run signoff/osastim.toml`, made by `bash .ci/run` in a fresh clone of commit 37b8c05. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C) and fast (ff, 3.6 V, 70 C). The rows on full scale and phase mismatch, and their rows over 20 seeds, are simulated with the multibias core taken from its extracted layout. Every other block, and every other row, is simulated from its schematic with estimated wire loads. signoff's own table for this configuration marks every row "met on the schematic", those on the extracted core included.

The table below gives every row of the specification and of the project, with the figure at each corner.

| Row | Limit | Unit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| full_scale_cathodic | >= 57, <= 63 | uA | 60.194 | 60.113 | 60.275 | met, extracted core |
| full_scale_anodic | >= 57, <= 63 | uA | 60.230 | 60.138 | 60.379 | met, extracted core |
| dnl | >= -0.9 | LSB | -0.101 | -0.117 | -0.092 | met |
| phase_mismatch | <= 2 | % | 0.059 | 0.040 | 0.171 | met, extracted core |
| compliance | <= 2 | % |  | 0.039 |  | met |
| wakeup | <= 20 | us | 8.91 | 9.11 | 8.89 | met |
| power_down_current | <= 200 | nA |  |  | 21.7 | met |
| active_power | <= 0.8 | mW | 0.520 |  |  | met |
| dnl_mismatch (stretch) | <= 1 | LSB | 0.185 to 0.537 over 20 seeds |  |  | met |
| tester_inl (stretch) | <= 0.25 | LSB | 0.00047 | 0.00047 | 0.00039 | met, model |
| function_typical | <= 5 | % | 0.408 |  |  | met |
| function | <= 5 | % | 0.408 | 0.250 | 0.692 | met |
| model_full_scale | <= 1 | % | 0 | 0.0005 | 0.0017 | met, model against extracted core |
| sequencer_failures | <= 0 |  | 0 |  |  | met, around the model |
| sequencer_steps | >= 512 |  | 512 |  |  | met, around the model |
| sequencer_reset | <= 0 |  | 0 |  |  | met, Icarus |
| sequencer_route | <= 0 |  | 0 |  |  | met, stock ORFS flow |
| sequencer_setup | >= 0 | ns | 798.4 |  |  | met, slow and fast libraries, 5 % derate |
| sequencer_hold | >= 0 | ns | 0.145 |  |  | met, slow and fast libraries, 5 % derate |
| sequencing | <= 10 | nA | 0.0000043 | 0.0000060 | 0.0061 | met |
| test_path_current | <= 0.25 | LSB | 0.0100 | 0.0098 | 0.0103 | met |
| test_path_sense | <= 0.1 | LSB | 0.0025 | 0.0030 | 0.0019 | met |
| phase_mismatch_seeds | <= 2 | % | 0.000 to 0.754 over 20 seeds |  |  | met, extracted core |
| full_scale_cathodic_seeds | >= 57, <= 63 | uA | 59.15 to 61.57 over 20 seeds |  |  | met, extracted core |
| full_scale_anodic_seeds | >= 57, <= 63 | uA | 59.20 to 61.41 over 20 seeds |  |  | met, extracted core |
| wakeup_peak | <= 110 | % | 100.01 | 100.01 | 100.01 | met |
| phase_start | <= 110 | % | 100.29 | 100.25 | 100.35 | met |
| compliance_every_corner (stretch) | <= 2 | % | 0.043 | 0.039 | 0.045 | met |
| power_down_every_corner (stretch) | <= 200 | nA | 0.55 | 0.15 | 21.7 | met |
| active_power_every_corner (stretch) | <= 0.8 | mW | 0.520 | 0.471 | 0.570 | met |

The gain and offset rows were added with the gain prescaler and offset DAC. The table below gives their figures from development runs (`signoff sim signoff/osastim.toml BENCH --corner CORNER --samples 0`, once at each corner on the cells of commits 48215e6 to 367c82b, before the repairs of the generator and level shifters were merged), which the datasheet's section 5 names in full. The two model rows come from the model bench at each corner on commit 191712d (datasheet, section 9). The CI run of commit fe814e4 runs every row at every corner on the merged cells. It had not finished when this was written, and the failures seen in it by then are on the pending list (gain_error, dnl_mismatch and wakeup_peak_gain_zero).

| Row | Limit | Unit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| gain_error | <= 5 | % | 0.390 | 0.423 | 0.761 | met |
| offset_error | <= 1 | LSB | 0.260 | 0.166 | 0.427 | met |
| largest_cathodic | >= 70.395, <= 77.805 | uA | 74.36 | 74.27 | 74.45 | met |
| largest_anodic | >= 70.395, <= 77.805 | uA | 74.38 | 74.28 | 74.55 | met |
| dnl_gain_zero | >= -0.9 | LSB | -0.101 | -0.115 | -0.157 | met |
| gain_zero_cathodic_seeds | >= 3.5625, <= 3.9375 | uA | 3.709 to 3.811 over 20 seeds |  |  | met, operating points |
| gain_zero_anodic_seeds | >= 3.5625, <= 3.9375 | uA | 3.673 to 3.803 over 19 seeds |  |  | one seed without an operating point |
| gain_zero_mismatch_seeds | <= 2 | % | 0.097 to 1.013 over 19 seeds |  |  | one seed without an operating point |
| active_power_largest | <= 0.8 | mW | 0.625 |  |  | met |
| wakeup_peak_gain_zero | <= 110 | % | 724 |  |  | not met, pending |
| model_gain_zero | <= 1 | % | 0.042 | 0.0069 | 0.174 | met, model |
| model_largest | <= 1 | % | 0.0048 | 0.0077 | 0.0102 | met, model |

The gain-0 seeds now run a transient from power-up, because operating points failed for one or two seeds (failures document, section 2.20). The gain-0 DNL at typical and slow comes from operating points and at fast from 100 us holds, which replaced them after false solutions at fast (section 2.21). The wake peak at gain 0 is a spike against the phase's direction in the first nanoseconds of the wake, about 27 uA at every gain, and stands on the pending list with three attempts (section 1.11).

The benches print further figures beside the rows. The table below lists them for the same run.

| Figure | Bench | Typical | Slow | Fast |
|---|---|---|---|---|
| bit-7 generator unit headroom, VDS - Vdsat (V) | linearity | 0.188 | 0.178 | 0.199 |
| bit-7 generator cascode headroom, VDS - Vdsat (V) | linearity | 0.736 | 0.311 | 1.164 |
| INL, largest magnitude (LSB) | linearity | 0.059 | 0.076 | 0.070 |
| first wake after power-up (us) | wakeup | 8.91 | 9.11 | 8.89 |
| wake after 9.5 ms, cathodic / anodic (us) | wakeup | 1.70 / 1.72 | 1.46 / 1.47 | 2.55 / 2.51 |
| wake after a code change in power-down (us) | wakeup | 2.40 | 2.46 | 3.93 |
| power-down current, vdd / vdd_logic (nA) | supply | 0.184 / 0.364 | 0.146 / 0.0035 | 1.35 / 20.3 |
| active power, cathodic / anodic phase (mW) | supply | 0.123 / 0.520 | 0.110 / 0.471 | 0.135 / 0.570 |
| electrode current after vdd rises without vdd_logic / after vdd_logic is lost (nA) | sequencing | 0.0000028 / 0.0000043 | 0.0000049 / 0.0000060 | 0.0061 / 0.0061 |
| largest gate voltage on a full-swing net (V) | pulse | 3.46 | 3.16 | 3.75 |
| largest electrode current within 20 us after a phase ends, against the settled current (%) | phase_start | 109.1 | 106.1 | 113.9 |

The power-down figure is the sum of the vdd and vdd_logic currents, with every input low. With the phase and test inputs left high it is the same within 0.001 nA. At the fast corner the full-swing gates see up to 3.75 V, which is over the 3.3 V VGS rating of the process specification. Every full-swing hv device uses at least the rated length (0.6 um NMOS, 0.5 um PMOS), and the specification's supply range stands. When a phase ends the electrode current rises for about 20 ns, by up to 13.9 % at code 90 at the fast corner, before it falls to zero. That spike carries under 0.1 pC and is not judged by the phase-start row, which reads the start of each phase. In power-down the output stage holds both cascode bias lines at vmid, so a wake with its phase already asserted settles without overshoot (wakeup_peak). Before, such a wake reached 143 uA at typical and 163 uA at fast (the wakeup bench's curves in the CI run of commit c25efee).

The core's own configuration, `signoff/multibias_core.toml`, ended SIGNOFF PASS in the same run: zero DRC errors, an LVS match, and its full-scale row (error_pct, at most 5 %) at 0.384 % (typical), 0.229 % (slow) and 0.631 % (fast) on the extracted core. Its planted layout fault was caught.

## 3. Use

The main job draws the core and simulates two biphasic pulses at the typical corner, writing `doc/plots/pulse.png`. The test command runs the unit tests, draws the core and then runs `signoff run` on both configurations in `signoff/`, side by side.

```
make
make test
```

The table below lists the other targets.

| Target | Does |
|---|---|
| `make layout` | draws `build/gds/multibias_core.gds` with `design/layout/multibias_core.py` |
| `make layout-plot` | writes `doc/plots/multibias_core.png` from that GDS |
| `make mismatch` | the mismatch budget of `doc/mismatch.rst`, 20 seeds a block |
| `make crossings` | every block's bench at the crossings of `doc/crossings.rst`, outside CI |
| `make gmid` | gm/ID tables of the hv devices in `build/gmid/` |
| `make model` | compiles `models/osastim_channel.va` with OpenVAF into `build/models/` |
| `make record` | regenerates `models/osastim_record.inc`, the model card of the record seed |
| `make record-compare` | compares that record with the transistor linearity bench at the same seed, outside CI |
| `make plain-pulse` | runs five biphasic pulses from a plain deck, with the kit's options and no breakpoint source, at one corner (`CORNER=typical`, `slow` or `fast`), outside CI |
| `make edge-charge` | the charge of the spikes at each phase start and end with a 1 ns step limit, at one corner (`CORNER=...`), outside CI |
| `make dwell` | runs the transistor channel in test mode through the sequencer's timing at one corner (`CORNER=typical`, `slow` or `fast`) and the tester procedure on its readings, outside CI |
| `make plots` | writes the datasheet's curves from the run folders of the last `make test` |

A production tester reads the test pin while the sequencer (`rtl/sequencer.sv`) steps every code in both phases, and then runs `python3 -m tester READINGS` on the readings. The datasheet (`doc/datasheet.rst`, section 8) gives the sequencer's ports and timing, the CSV format and the exit codes.

On a fresh machine, `bash .ci/run` installs the packages the project uses (make and patch from Debian, and the Python packages of `requirements.txt` from PyPI), prints the pending list and runs `make test`. The machine must provide ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, a Python with the klayout module in `$PYTHON_EXE` for the kit's PCells, and the `signoff` command.

## 4. Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs every bench at the three corners, with 20 fixed mismatch seeds where a row asks for them, and holds each figure to its limit. For the drawn core it also requires zero DRC errors and an LVS match, and simulates the extracted netlist. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not yet met and every part of the specification not yet built.

Two configurations are signed off. `signoff/osastim.toml` holds every row of the specification and of the project on the whole channel, with the core taken from its layout. `signoff/multibias_core.toml` holds the drawn core alone, with its DRC, LVS and one full-scale row on the channel built around the extracted core.

Five planted faults are run in CI. `tests/faults/anodic_gain_three.patch` drops one output unit of the PMOS mirror, which the anodic full-scale row catches. `tests/faults/gate_switch_bit3_swapped.patch` exchanges the controls of bit 3's gate switch at the top level, so that branch stays off at code 255. The transistor full scale falls to 58.3 uA, still inside the full-scale rows, and the model's characterisation of the blocks does not see the top level's wiring, so the model row (model_full_scale) catches it. `tests/faults/core_cascode_well_vdd.patch` ties every branch cascode's n-well to vdd in the layout script, which LVS catches. `tests/faults/sequencer_no_gap.patch` removes the gap between the phases in the sequencer, which its d_cosim bench catches. `tests/faults/gain_group3_unit_missing.patch` drops one unit from the gain group of bit 3, so every gain from 8 to 15 loses a sixteenth of full scale, which the gain row (gain_error) must catch.

In that run `bash .ci/run` took 1384 s of wall time on 8 cores and 168 minutes of CPU time (10016 s user and 75 s system), with every bench 18 to 38 % slower a run than in the CI run of commit aba9d2e. The CI run of commit 7092d9f, which adds a unit test and a bench outside CI, gave the same figures in 1138 s of wall time and 137 minutes of CPU time (8128 s user and 63 s system). There the longest single run was the sequencing bench at the slow corner, at 328 s, and the 23 linearity runs took 82 of those minutes, at most 237 s each (times from the run folders). The CPU time is over the 100 minutes that the project aims at, and stands on the pending list. Both configurations ended SIGNOFF PASS in both runs, and all four planted faults were caught.

The gain and offset benches add CPU time that is over the 30 minutes allowed them. One development run a bench and corner, on the sources of commits 1283aec to fe814e4, took, in CPU seconds at typical, slow and fast: gain 116, 706 and 421, offset 71, 675 and 131 (operating points take 3 s at typical and about 13 s at slow), the gain-0 seeds about 38 a run for 21 runs, the gain-0 linearity 93 at fast, and the longer wakeup and phase-start benches about 45 and 100 more a corner, about 80 minutes in all with the planted gain fault's rerun of the gain row. These runs shared the machine with other work, so they read high. The CI run of commit fe814e4 had not finished when this was written, so its wall and CPU time are not recorded here, and both the CPU item and the 30-minute wall time stand on the pending list.

## 5. Files

The table below lists where things are.

| Path | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `osastim_channel` with its estimated wire loads |
| `benches/` | sign-off benches, plain ngspice decks that include the top level, and their fixture |
| `design/layout/` | the core's layout script, its PCell helper and its picture |
| `design/` | block benches (`design/blocks.toml`), crossings (`design/crossings.toml`), mismatch budget, gm/ID sweep, the linearity hold comparison, the sequencer-timing bench, the plain pulse deck, the edge-charge deck, the carry-step check (`design/carry_check.toml`), the wake-spike deck with its attempts (`design/wake_spike.toml`) and the pulse plot |
| `models/` | the Verilog-A model of the channel and the generated model card of the record seed |
| `rtl/` | the test sequencer and its co-simulation wrapper |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints |
| `tester/` | the tester procedure (`python3 -m tester`) and the linearity arithmetic that the benches share |
| `tests/` | pytest tests, test cases and the planted faults |
| `signoff/` | the locked limits, both configurations and the pending list |
| `doc/` | datasheet, design review, failures, mismatch budget, crossings and plots |
