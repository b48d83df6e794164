# osastim

osastim is an 8-bit biphasic current stimulator channel for implantable neural stimulators on IHP SG13G2. It sinks a cathodic and sources an anodic current of up to 60 uA, 235 nA a step, into an electrode of 10 kOhm returned to VDD/2. The channel is powered down between pulses and wakes within 10 us, and a production tester reads its whole transfer curve through one analog test pin.

The amplitude is set by a multibias DAC. Eight identical, fully cascoded sg13_hv PMOS branches are each biased from the gate of a diode-connected twin in a shared generator. The generator is a cascoded binary-weighted NMOS current DAC that forces 2^k/17 uA into twin k, so the binary weighting lives in the bias voltages and not in device size. A complementary switch moves each branch gate between its bias line and VDD. Wide-swing cascode mirrors deliver the DAC current to the electrode. An NMOS mirror of gain 4 sinks the cathodic phase, and outside that phase its current feeds a PMOS mirror of gain 1, which sources the anodic phase. Both mirrors stay biased while the channel is enabled, and a phase only steers a settled current onto the electrode, so no phase starts with an overshoot.

Two static 4-bit settings set the range, so that I = (G+1)/16 x (code + 4·O) x 235.3 nA. The gain prescaler switches groups of 1, 2, 4 and 8 of the sink's sixteen equal output units beside one that is always on, so full scale runs from 3.75 uA at gain 0 to 60 uA at gain 15 while the generator and core keep their currents. The offset DAC is four more branches like the core's on bias lines 2 to 5, which add 4 to 60 steps ahead of the gain, up to 74.1 uA at the largest setting.

The multibias core, the output stage and the gain prescaler are drawn by gdstk scripts from the kit's PCells, with each block's matched units placed common-centroid, and every bench of the channel simulates the three from their extraction.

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
      |                  [output_stage, drawn] + [gain_prescaler, drawn] --+--> [test_path] --> test_pin
 [multibias_generator]    NMOS sink, 4 input units, 1 always-on   10 kOhm rppd load
  iref 1 uA, 17-unit      and 15 switched output units (1+2+4+8) --> electrode, or PMOS mirror
  reference, 255-unit     PMOS source x1 --> electrode, or vss
  binary DAC
```

## 2. Results

Every figure below comes from one `signoff run signoff/osastim.toml`, made by `bash .ci/run` in a fresh clone of commit 14f6b48. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C) and fast (ff, 3.6 V, 70 C). Every bench simulates the multibias core, the output stage, the gain prescaler and the offset DAC from their extracted layouts, the last three with their parallel fingers merged (section 4). The generator, the gate switches, the shifters, the phase control and the test path are simulated from their schematics with estimated wire loads. signoff's own table marks every row "met on the schematic", because part of the channel is still taken from its schematic. The benches that judge the function of the first landing run at gain 15 and offset 0.

The table below gives every row of the specification and of the project, with the figure at each corner.

| Row | Limit | Unit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| full_scale_cathodic | >= 57, <= 63 | uA | 60.189 | 60.113 | 60.265 | met |
| full_scale_anodic | >= 57, <= 63 | uA | 60.207 | 60.120 | 60.348 | met |
| dnl | >= -0.9 | LSB | -0.098 | -0.113 | -0.084 | met |
| phase_mismatch | <= 2 | % | 0.031 | 0.012 | 0.139 | met |
| compliance | <= 2 | % |  | 0.019 |  | met |
| wakeup | <= 20 | us | 8.959 | 9.164 | 8.935 | met |
| power_down_current | <= 200 | nA |  |  | 42.4 | met |
| active_power | <= 0.8 | mW | 0.520 |  |  | met |
| dnl_mismatch (stretch) | <= 1 | LSB | 0.155 to 1.438 over 20 seeds |  |  | missed at seed 12, stretch, pending |
| tester_inl (stretch) | <= 0.25 | LSB | 0.00044 | 0.00046 | 0.00038 | met, model |
| tester_gain | <= 0.5 | % | 0.00083 | 0.00083 | 0.00076 | met, model |
| tester_offset | <= 0.25 | LSB | 0.00035 | 0.00027 | 0.00036 | met, model |
| function_typical | <= 5 | % | 0.379 |  |  | met |
| function | <= 5 | % | 0.379 | 0.226 | 0.652 | met |
| model_full_scale | <= 1 | % | 0.0027 | 0.0035 | 0.0027 | met, model |
| sequencer_failures | <= 0 |  | 0 |  |  | met, around the model |
| sequencer_steps | >= 512 |  | 576 |  |  | met, around the model |
| sequencer_settings_steps | >= 576 |  | 576 |  |  | met, around the model |
| sequencer_reset | <= 0 |  | 0 |  |  | met, Icarus |
| sequencer_route | <= 0 |  | 0 |  |  | met, stock ORFS flow |
| sequencer_setup | >= 0 | ns | 798.4 |  |  | met, slow and fast libraries, 5 % derate |
| sequencer_hold | >= 0 | ns | 0.131 |  |  | met, slow and fast libraries, 5 % derate |
| model_gain_zero | <= 1 | % | 0.043 | 0.0075 | 0.175 | met, model |
| model_largest | <= 1 | % | 0.0047 | 0.0077 | 0.010 | met, model |
| sequencing | <= 10 | nA | 0.0001087 | 0.000100 | 0.0047 | met |
| power_up_latches | <= 0 |  | 0 | 0 | 0 | met |
| power_up_controls | <= 0 |  | 0 | 0 | 0 | met |
| test_path_current | <= 0.25 | LSB | 0.0100 | 0.0097 | 0.010 | met |
| test_path_sense | <= 0.1 | LSB | 0.0025 | 0.0030 | 0.0019 | met |
| phase_mismatch_seeds | <= 2 | % | 0.007 to 0.522 over 20 seeds |  |  | met |
| full_scale_cathodic_seeds | >= 57, <= 63 | uA | 59.478 to 61.005 over 20 seeds |  |  | met |
| full_scale_anodic_seeds | >= 57, <= 63 | uA | 59.506 to 61.290 over 20 seeds |  |  | met |
| wakeup_peak | <= 110 | % | 100.01 | 100.01 | 100.01 | met |
| wakeup_peak_gain_zero | <= 110 | % | 851.03 | 629.76 | 1055.02 | not met, pending |
| phase_start | <= 110 | % | 100.87 | 100.96 | 100.76 | met |
| gain_error | <= 5 | % | 0.390 | 0.209 | 0.761 | met |
| gain_zero_cathodic_seeds | >= 3.5625, <= 3.9375 | uA | 3.685 to 3.861 over 20 seeds |  |  | met |
| gain_zero_anodic_seeds | >= 3.5625, <= 3.9375 | uA | 3.662 to 3.886 over 20 seeds |  |  | met |
| gain_zero_mismatch_seeds | <= 2 | % | 0.013 to 0.925 over 20 seeds |  |  | met |
| offset_error | <= 1 | LSB | 0.264 | 0.175 | 0.433 | met |
| largest_cathodic | >= 70.395, <= 77.805 | uA | 74.360 | 74.266 | 74.453 | met |
| largest_anodic | >= 70.395, <= 77.805 | uA | 74.383 | 74.277 | 74.550 | met |
| dnl_gain_zero | >= -0.9 | LSB | -0.126 | -0.114 | -0.159 | met |
| active_power_largest | <= 0.8 | mW | 0.625 | 0.567 | 0.685 | met |
| compliance_every_corner (stretch) | <= 2 | % | 0.022 | 0.019 | 0.024 | met |
| power_down_every_corner (stretch) | <= 200 | nA | 1.14 | 0.35 | 42.4 | met |
| active_power_every_corner (stretch) | <= 0.8 | mW | 0.520 | 0.471 | 0.570 | met |

Two rows are not met. The wake peak at gain 0 is a spike against the phase's direction in the first nanoseconds of every wake, about 32 uA at every gain in a cathodic wake, which is 8.5 times the settled 3.76 uA at gain 0 at typical and 10.6 times at fast (failures document, section 1.11). The current in the phase's own direction does not overshoot, and the row stands on the pending list with three attempts. The stretch row dnl_mismatch, which gates nothing, reads 1.438 LSB at mismatch seed 12, at the step from 127 to 128, over its 20 seeds. The 256-code bench read that seed at -1.414 LSB in the fresh-clone run of commit fe814e4, within 0.03 LSB, so the miss is the draw and not the method (failures document, section 2.23). It stands on the pending list too.

The DNL rows read the lowest step of each carry length in each phase, which CI can afford, and the 256-code bench runs outside CI (`make linearity-full`). The gain, offset and gain-0 rows read transients from power-up, because operating points of the whole channel failed or were false at some settings (failures document, sections 2.20 and 2.21).

The benches print further figures beside the rows. The table below lists them for the same run. The INL comes from `make linearity-full` on commit f6338fc, whose 256-code deck this commit did not change.

| Figure | Bench | Typical | Slow | Fast |
|---|---|---|---|---|
| bit-7 generator unit headroom, VDS - Vdsat (V) | linearity | 0.1877 | 0.1776 | 0.1988 |
| bit-7 generator cascode headroom, VDS - Vdsat (V) | linearity | 0.7357 | 0.3115 | 1.164 |
| first wake after power-up (us) | wakeup | 8.959 | 9.164 | 8.935 |
| wake after 9.5 ms, cathodic / anodic (us) | wakeup | 2.329 / 2.34 | 2.074 / 2.08 | 3.408 / 3.42 |
| peak of those wakes, cathodic / anodic (%) | wakeup | 100 / 100 | 100 / 100 | 100 / 100 |
| wake after a code change in power-down (us) | wakeup | 3.11 | 3.2 | 3.97 |
| wake at gain 0, cathodic / anodic (us) | wakeup | 2.31 / 2.34 | 2.08 / 2.11 | 3.46 / 3.44 |
| wake after gain and offset change in power-down (us) | wakeup | 3.32 | 3.19 | 3.93 |
| power-down current, inputs low / phase and test inputs high (nA) | supply | 0.9324 / 1.143 | 0.2451 / 0.3543 | 34.51 / 42.45 |
| active power, cathodic / anodic phase (mW) | supply | 0.1228 / 0.5201 | 0.1103 / 0.471 | 0.1352 / 0.5696 |
| electrode current after vdd rises without vdd_logic / after vdd_logic is lost (nA) | sequencing | 0.0001087 / 4.171e-05 | 9.964e-05 / 2.905e-05 | 0.004504 / 0.004682 |
| largest gate voltage on a full-swing net (V) | pulse | 3.446 | 3.147 | 3.748 |
| INL, largest magnitude (LSB) | linearity-full | 0.062 | 0.071 | 0.124 |
| largest electrode current within 20 us after a phase ends, against the settled current, gain 15 / gain 0 (%) | phase_start | 116.6 / 203.8 | 112.7 / 181.8 | 121.2 / 230.3 |

The power-down row takes the larger of two readings, with every input low and with the phase and test inputs left high. At the fast corner 42.45 nA of it flows, 40.66 nA of it in vdd_logic through the thin-oxide input inverters of the sixteen code, gain and offset shifters (supply bench, CI run of commit 14f6b48). At the fast corner the full-swing gates see up to 3.75 V, which is over the 3.3 V VGS rating of the process specification. Every full-swing hv device uses at least the rated length (0.6 um NMOS, 0.5 um PMOS), and the specification's supply range stands. When a phase ends the electrode current rises for about 20 ns before it falls to zero, by up to 21.2 % at gain 15 and up to 130 % of the 3.76 uA phase at gain 0 at the fast corner (phase_start bench, same run). That spike is not judged by the phase-start row, which reads the start of each phase, and its charge is in the datasheet, section 7. In power-down the output stage holds both cascode bias lines at vmid, so with a reference from a PMOS mirror at the iref pin a wake with its phase already asserted settles without overshoot in its own direction (wakeup_peak).

The drawn blocks' own configurations ran in the same CI run. The table below gives each block's row on its extraction (Magic's netlist, one device a finger) and its area.

| Configuration | Row | Limit | Typical | Slow | Fast | Area (um2) | Verdict |
|---|---|---|---|---|---|---|---|
| multibias_core | full_scale.error_pct | <= 5 % | 0.346 | 0.200 | 0.580 | 7981 | SIGNOFF PASS |
| output_stage | full_scale.error_pct | <= 5 % | 0.346 | 0.200 | 0.580 | 17378 | SIGNOFF PASS |
| gain_prescaler | gain.error_pct | <= 5 % | 0.390 | 0.209 | 0.761 | 14124 | SIGNOFF PASS |
| offset_dac | offset.error_lsb | <= 1 LSB | 0.264 | 0.175 | 0.433 | 2507 | SIGNOFF PASS |
| multibias_generator | linearity.dnl_min_lsb | >= -0.9 LSB | -0.098 | -0.113 | -0.084 | 8108 | SIGNOFF PASS |

Each configuration had zero DRC errors and an LVS match.

## 3. Use

The main job draws the core and simulates two biphasic pulses at the typical corner, writing `doc/plots/pulse.png`. The test command runs the unit tests, draws the five blocks, merges the fingers of their extractions (`make extract`) and then runs `signoff run` on every configuration in `signoff/`, side by side.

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
| `make record-compare` | compares that record with the 256-code transistor linearity bench at the same seed, outside CI |
| `make linearity-full` | runs the 256-code linearity bench, with the INL and the transfer curve, at one corner (`CORNER=...`), outside CI |
| `make plain-pulse` | runs five biphasic pulses from a plain deck, with the kit's options and no breakpoint source, at one corner (`CORNER=typical`, `slow` or `fast`), outside CI |
| `make edge-charge` | the charge of the spikes at each phase start and end with a 1 ns step limit, at one corner (`CORNER=...`), outside CI |
| `make dwell` | runs the transistor channel in test mode through the sequencer's timing at one corner (`CORNER=typical`, `slow` or `fast`) and the tester procedure on its readings, outside CI |
| `make plots` | writes the datasheet's curves from the run folders of the last `make test` and of `make linearity-full CORNER=typical` |

A production tester reads the test pin while the sequencer (`rtl/sequencer.sv`) steps every code, then every gain at code 255 and every offset at code 0, each in both phases, and then runs `python3 -m tester READINGS` on the readings. The procedure reports INL, DNL, phase mismatch and each gain's and offset's error. The datasheet (`doc/datasheet.rst`, section 8) gives the sequencer's ports and timing, the CSV format and the exit codes.

On a fresh machine, `bash .ci/run` installs the packages the project uses (make and patch from Debian, and the Python packages of `requirements.txt` from PyPI), prints the pending list and runs `make test`. The machine must provide ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, a Python with the klayout module in `$PYTHON_EXE` for the kit's PCells, and the `signoff` command.

## 4. Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs every bench at the three corners, with 20 fixed mismatch seeds where a row asks for them, and holds each figure to its limit. For every drawn block it also requires zero DRC errors and an LVS match, and simulates the extracted netlist. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not yet met and every part of the specification not yet built.

Six configurations are signed off. `signoff/osastim.toml` holds every row of the specification and of the project on the whole channel, with the multibias core, the output stage, the gain prescaler and the offset DAC taken from their layouts. The last three are simulated from Magic's netlists with their parallel fingers merged (`make extract`, failures document, section 4.6). `signoff/multibias_core.toml`, `signoff/output_stage.toml`, `signoff/gain_prescaler.toml` and `signoff/offset_dac.toml` each hold one drawn block alone, with its DRC, LVS and one row (full scale, full scale, gain and offset) on the channel built around the block's extraction.

Nine planted faults are run in CI. The table below lists them with the check that must catch each, and their result in the CI run of commit 14f6b48.

| Fault | Configuration | Planted bug | Caught by | Result |
|---|---|---|---|---|
| `anodic_gain_three` | osastim | one PMOS output unit dropped from the output stage's schematic alone | full_scale_anodic | listed miss: no value, the merged netlist is no extraction of the patched schematic |
| `gain_group3_unit_missing` | osastim | one unit of gain group 3 dropped from the prescaler's schematic alone | gain_error | listed miss: no value, as above |
| `gate_switch_bit3_swapped` | osastim | the controls of bit 3's gate switch exchanged at the top level, so that branch stays off at code 255 (full scale 58.3 uA, still inside the full-scale rows) | model_full_scale, because the model's block runs do not see the top level's wiring | caught |
| `sequencer_no_gap` | osastim | no gap between the phases in the sequencer | sequencer_failures | caught |
| `core_cascode_well_vdd` | multibias_core | every branch cascode's n-well tied to vdd in the layout script | LVS | caught |
| `output_unit_dropped_drawn` | output_stage | one PMOS output unit dropped from the schematic and the layout script alike | full_scale | caught |
| `prescaler_unit_wrong_group` | gain_prescaler | one unit of group 3 wired into group 2 in the layout script | LVS | caught |
| `gain_unit_dropped_drawn` | gain_prescaler | one unit of group 3 dropped from the schematic and the layout script alike | gain | caught |
| `generator_bit6_unit_on_bit5` | multibias_generator | one unit of bit 6 wired into bit 5 in the layout script | LVS | caught |

The first two patch schematics that the channel no longer simulates, because it takes both blocks from their layouts, and they stand on the pending list as listed misses (failures document, section 4.8).

In the CI run of commit 14f6b48, `bash .ci/run` took 2144 s of wall time on 8 cores and 184 minutes of CPU time (10959 s user and 84 s system), while three runs of `make edge-charge` outside CI shared the machine, one of them throughout. Both are over the 30 minutes of wall time and the 100 minutes of CPU that the project aims at, and stand on the pending list. Six configurations run side by side, and the five drawn blocks each simulate the whole channel at three corners on Magic's netlist. In the run of commit eeb3f45, with two configurations, CI took 1557 s and 173 minutes. The channel's benches take the output stage, prescaler and offset DAC with their fingers merged, because Magic's netlists made every bench about 70 % slower (failures document, section 4.6).

## 5. Files

The table below lists where things are.

| Path | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `osastim_channel` with its estimated wire loads |
| `benches/` | sign-off benches, plain ngspice decks that include the top level, and their fixture |
| `design/layout/` | the layout scripts of the core, the output stage and the gain prescaler, the PCell helper and the picture script |
| `design/` | block benches (`design/blocks.toml`), crossings (`design/crossings.toml`), mismatch budget, gm/ID sweep, the linearity hold comparison, the sequencer-timing bench, the plain pulse deck, the edge-charge deck, the carry-step check (`design/carry_check.toml`), the 256-code linearity bench (`design/linearity_full.toml`) and its comparison with the carry-step bench (`design/carry_compare.py`), the wake-spike deck with its attempts (`design/wake_spike.toml`) and the pulse plot |
| `models/` | the Verilog-A model of the channel and the generated model card of the record seed |
| `rtl/` | the test sequencer and its co-simulation wrapper |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints |
| `tester/` | the tester procedure (`python3 -m tester`) and the linearity arithmetic that the benches share |
| `tests/` | pytest tests, test cases and the planted faults |
| `signoff/` | the locked limits, the four configurations and the pending list |
| `doc/` | datasheet, design review, failures, mismatch budget, crossings and plots |
