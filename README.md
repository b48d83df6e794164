# osastim

osastim is an 8-bit biphasic current stimulator channel for implantable neural stimulators on IHP SG13G2. It sinks a cathodic and sources an anodic current of up to 60 uA, 235 nA a step, into an electrode of 10 kOhm returned to VDD/2. The channel is powered down between pulses and wakes within 10 us, and a production tester reads its whole transfer curve through one analog test pin.

The amplitude is set by a multibias DAC. Eight identical, fully cascoded sg13_hv PMOS branches are each biased from the gate of a diode-connected twin in a shared generator. The generator is a cascoded binary-weighted NMOS current DAC that forces 2^k/17 uA into twin k, so the binary weighting lives in the bias voltages and not in device size. A complementary switch moves each branch gate between its bias line and VDD. Wide-swing cascode mirrors deliver the DAC current to the electrode. An NMOS mirror of gain 4 sinks the cathodic phase, and outside that phase its current feeds a PMOS mirror of gain 1, which sources the anodic phase. Both mirrors stay biased while the channel is enabled, and a phase only steers a settled current onto the electrode, so no phase starts with an overshoot.

The twins and branches are drawn by a gdstk script from the kit's PCells, each bit's twin and branch placed common-centroid, and every bench of the channel simulates that core from its extraction.

## 1. Block diagram

```
 code[7:0] cathodic anodic enable test          1.2 V inputs
      |            |
 [level_shifter x8]  [control_shifter x4]        ratioed, off without vdd_logic
      |            |
      |      [phase_control]                      one phase at a time, only when enabled
      v            |
 [gate_switch x8] <-- bias_source[7:0]
      | gate[7:0]      ^                                  +--> electrode (10 kOhm to vmid)
      v                |                                  |
 [multibias_core, drawn] --dac--> [output_stage] ---------+--> [test_path] --> test_pin
      ^ bias_cascode[7:0]          NMOS sink x4 --> electrode, or PMOS mirror    10 kOhm rppd load
      |                            PMOS source x1 --> electrode, or vss
 [multibias_generator]  iref 1 uA, 17-unit reference with held gate line, 255-unit binary DAC
```

## 2. Results

RESULTS_SECTION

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

On a fresh machine, `bash .ci/run` installs the packages the project uses (make and patch from Debian, and pytest, matplotlib and gdstk from PyPI), prints the pending list and runs `make test`. The machine must provide ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, a Python with the klayout module in `$PYTHON_EXE` for the kit's PCells, and the `signoff` command.

## 4. Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs every bench at the three corners, with 20 fixed mismatch seeds where a row asks for them, and holds each figure to its limit. For the drawn core it also requires zero DRC errors and an LVS match, and simulates the extracted netlist. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not yet met and every part of the specification not yet built.

Two configurations are signed off. `signoff/osastim.toml` holds every row of the specification and of the project on the whole channel, with the core taken from its layout. `signoff/multibias_core.toml` holds the drawn core alone, with its DRC, LVS and one full-scale row on the channel built around the extracted core.

Two planted faults are caught in CI. `tests/faults/anodic_gain_three.patch` drops one output unit of the PMOS mirror, which the anodic full-scale row catches. `tests/faults/core_cascode_well_vdd.patch` ties every branch cascode's n-well to vdd in the layout script, which LVS catches.

CI_TIMES

## 5. Files

The table below lists where things are.

| Path | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `osastim_channel` with its estimated wire loads |
| `benches/` | sign-off benches, plain ngspice decks that include the top level, and their fixture |
| `design/layout/` | the core's layout script, its PCell helper and its picture |
| `design/` | block benches (`design/blocks.toml`), crossings (`design/crossings.toml`), mismatch budget, gm/ID sweep, the linearity hold comparison and the pulse plot |
| `tester/` | linearity arithmetic shared by the benches and the tester procedure |
| `tests/` | pytest tests, test cases and the planted faults |
| `signoff/` | the locked limits, both configurations and the pending list |
| `doc/` | design review, failures, mismatch budget, crossings and plots |
