# osastim

osastim is an 8-bit biphasic current stimulator channel for implantable neural stimulators on IHP SG13G2. It sinks a cathodic and sources an anodic current of up to 60 uA, 235 nA a step, into an electrode of 10 kOhm returned to VDD/2. The channel is powered down between pulses and wakes within a few microseconds, and a production tester reads its whole transfer curve through one analog test pin.

The amplitude is set by a multibias DAC. Eight identical, fully cascoded sg13_hv PMOS branches are each biased from the gate of a diode-connected twin in a shared generator. The generator is a cascoded binary-weighted NMOS current DAC that forces 2^k/17 uA into twin k, so the binary weighting lives in the bias voltages and not in device size. A complementary switch moves each branch gate between its bias line and VDD. Wide-swing cascode mirrors with a gain of 4 deliver the DAC current to the electrode: an NMOS mirror sinks the cathodic phase, and a unity NMOS copy feeds a PMOS mirror that sources the anodic phase.

## 1. Block diagram

```
 code[7:0] cathodic anodic enable test          1.2 V inputs
      |            |
 [level_shifter x8]  [control_shifter x4]        ratioed, off without vdd_logic
      |            |
      |      [phase_control]                      one phase at a time, only when enabled
      v            |
 [gate_switch x8] <-- bias_source[7:0]
      | gate[7:0]      ^                                   +--> electrode (10 kOhm to vmid)
      v                |                                   |
 [multibias_core: 8 twins, 8 branches] --dac--> [output_stage x4] --+--> [test_path] --> test_pin
      ^ bias_cascode[7:0]                                               10 kOhm rppd load
      |
 [multibias_generator]  iref 1 uA, 17-unit reference with held gate line, 255-unit binary DAC
```

## 2. Results

Every figure below comes from one `signoff run signoff/osastim.toml` on the schematic with estimated wire loads, made by `bash .ci/run` in a fresh clone of this commit. The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C) and fast (ff, 3.6 V, 70 C). The rows on full scale and phase mismatch are to be judged on the extracted core, which is not drawn yet, so they are judged on the schematic meanwhile.

The table below gives every row of the specification and of the project, with the figure at each corner.

| Row | Limit | Unit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|---|
| full_scale_cathodic | >= 57, <= 63 | uA | 60.2492 | 60.1337 | 60.367 | met on the schematic |
| full_scale_anodic | >= 57, <= 63 | uA | 60.3162 | 60.1853 | 60.5157 | met on the schematic |
| dnl | >= -0.9 | LSB | -0.227294 | -0.263071 | -0.19608 | met on the schematic |
| phase_mismatch | <= 2 | % | 0.111122 | 0.0858753 | 0.246376 | met on the schematic |
| compliance | <= 2 | % |  | 0.0710069 |  | met on the schematic |
| wakeup | <= 20 | us | 2.8764 | 3.4815 | 2.67 | met on the schematic |
| power_down_current | <= 200 | nA |  |  | 0.732085 | met on the schematic |
| active_power | <= 0.8 | mW | 0.371954 |  |  | met on the schematic |
| dnl_mismatch (stretch) | <= 1 | LSB | 0.34 to 2.56 (11 of 20 seeds) |  |  | missed, 9 seeds stopped |
| tester_inl (stretch) | <= 0.25 | LSB |  |  |  | not built |
| function_typical | <= 5 | % | 0.561044 |  |  | met on the schematic |
| function | <= 5 | % | 0.561044 | 0.34845 | 0.914361 | met on the schematic |
| model_full_scale | <= 1 | % |  |  |  | not built |
| sequencer_failures | <= 0 |  |  |  |  | not built |
| sequencer_steps | >= 512 |  |  |  |  | not built |
| sequencer_reset | <= 0 |  |  |  |  | not built |
| sequencer_route | <= 0 |  |  |  |  | not built |
| sequencer_setup | >= 0 | ns |  |  |  | not built |
| sequencer_hold | >= 0 | ns |  |  |  | not built |
| sequencing | <= 10 | nA | 0.0400703 | 0.00589474 | 0.109419 | met on the schematic |
| test_path_current | <= 0.25 | LSB | 0.0100 | stopped | 0.0103 | open, the slow run stops during power-up |
| test_path_sense | <= 0.1 | LSB | 0.0025 | stopped | 0.0019 | open, the slow run stops during power-up |
| compliance_every_corner (stretch) | <= 2 | % | 0.07793 | 0.0710069 | 0.0823222 | met on the schematic (stretch) |
| power_down_every_corner (stretch) | <= 200 | nA | 0.0409592 | 0.0270232 | 0.732085 | met on the schematic (stretch) |
| active_power_every_corner (stretch) | <= 0.8 | mW | 0.371954 | 0.336256 | 0.407899 | met on the schematic (stretch) |

The benches print further figures beside the rows. The table below lists them for the same run.

| Figure | Bench | Typical | Slow | Fast |
|---|---|---|---|---|
| bit-7 generator unit headroom, VDS - Vdsat (V) | linearity | 0.189 | 0.179 | 0.199 |
| bit-7 generator cascode headroom, VDS - Vdsat (V) | linearity | 1.095 | 0.663 | 1.544 |
| DNL at 127 to 128, worse phase (LSB) | linearity | -0.227 | -0.263 | -0.196 |
| first wake after power-up (us) | wakeup | 2.88 | 3.48 | 2.65 |
| wake after 9.5 ms, cathodic / anodic (us) | wakeup | 2.31 / 2.33 | 2.06 / 2.07 | 2.65 / 2.67 |
| wake after a code change in power-down (us) | wakeup | 2.82 | 2.85 | 2.66 |
| power-down current, inputs low / cathodic, anodic and test high (nA) | supply | 0.041 / 0.041 | | 0.73 / 0.73 |
| active power, cathodic / anodic phase (mW) | supply | 0.123 / 0.372 | | 0.136 / 0.408 |
| electrode current after vdd rises without vdd_logic / after vdd_logic is lost (nA) | sequencing | 0.0017 / 0.040 | 0.00002 / 0.0059 | 0.057 / 0.109 |
| largest gate voltage on a full-swing net (V) | pulse | 3.45 | 3.16 | 3.74 |

At the fast corner the full-swing gates see up to 3.74 V, which is over the 3.3 V VGS rating of the process specification. Every full-swing hv device uses at least the rated length (0.6 um NMOS, 0.5 um PMOS), and the specification's supply range stands.

Twenty mismatch seeds at the typical corner give a worst DNL of up to 2.56 LSB at the 127 to 128 transition, so the mismatch stretch row is missed. The design review expected a miss, but with a sigma of 0.45 to 0.6 LSB, and these seeds spread wider. Nine of the twenty seeds stop with a time step too small at a code step and give no figure.

## 3. Use

The main job simulates two biphasic pulses at the typical corner and writes `doc/plots/pulse.png`. The tests run the linearity arithmetic's unit tests and the whole sign-off.

```
make
make test
```

On a fresh machine, `bash .ci/run` installs the packages the project uses (make, patch, pytest, matplotlib) and then runs `make test`. The machine must provide ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT` and the `signoff` command.

## 4. Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs every bench at the three corners, with 20 fixed mismatch seeds where the specification asks for them, and holds each figure to the specification's limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists every row not yet met and every part of the specification not yet built.

One planted fault (`tests/faults/anodic_gain_three.patch`) drops one unit of the anodic mirror, and the anodic full-scale row must catch it.

The whole CI run (`bash .ci/run`) took 18 minutes of wall time on 8 cores (1080 s for `make test`). The linearity bench took 7 to 14 minutes a corner on one thread in that run, against a target of 90 s, and stands on the pending list.

## 5. Files

The table below lists where things are.

| Path | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `osastim_channel` with its estimated wire loads |
| `benches/` | sign-off benches, plain ngspice decks that include the top level |
| `design/` | gm/ID sweep (`make gmid`, tables in `build/gmid/`), block benches (`design/blocks.toml`) and the pulse plot |
| `tester/` | linearity arithmetic shared by the benches and the tester procedure |
| `tests/` | pytest tests, test cases and the planted fault |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, failures and plots |
