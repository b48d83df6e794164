model blocks, operating points of the channel model's parameters
* ---------------------------------------------------------------------------
* model_blocks.sp   branch currents, sink gains and resistances
* ---------------------------------------------------------------------------

.include ../cells/multibias_generator.spice
.include ../cells/multibias_core.spice
.include ../cells/gate_switch.spice
.include ../cells/offset_dac.spice
.include ../cells/output_stage.spice
.include ../cells/gain_prescaler.spice
.include ../cells/test_path.spice

* The generator and the core are the first devices of the deck, so that a
* mismatch seed draws for them what it draws in a deck that places them
* first in the channel.

* ---------------------------------------------------------------------------
* Multibias DAC
* ---------------------------------------------------------------------------
* Every branch gate goes through its own gate switch. The DAC output is held
* by vdac at the output stage's input voltage, and each branch is read alone.
xgenerator iref enable enable_b
+ bias_cascode0 bias_cascode1 bias_cascode2 bias_cascode3
+ bias_cascode4 bias_cascode5 bias_cascode6 bias_cascode7
+ bias_output0 bias_output1 vdd 0 multibias_generator

xcore
+ bias_source0 bias_source1 bias_source2 bias_source3 bias_source4 bias_source5 bias_source6 bias_source7
+ bias_cascode0 bias_cascode1 bias_cascode2 bias_cascode3 bias_cascode4 bias_cascode5 bias_cascode6 bias_cascode7
+ gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+ dac_core vdd multibias_core

xselect0 bias_source0 gate0 bit0 bit0_b vdd 0 gate_switch
xselect1 bias_source1 gate1 bit1 bit1_b vdd 0 gate_switch
xselect2 bias_source2 gate2 bit2 bit2_b vdd 0 gate_switch
xselect3 bias_source3 gate3 bit3 bit3_b vdd 0 gate_switch
xselect4 bias_source4 gate4 bit4 bit4_b vdd 0 gate_switch
xselect5 bias_source5 gate5 bit5 bit5_b vdd 0 gate_switch
xselect6 bias_source6 gate6 bit6 bit6_b vdd 0 gate_switch
xselect7 bias_source7 gate7 bit7 bit7_b vdd 0 gate_switch

* ---------------------------------------------------------------------------
* Offset DAC
* ---------------------------------------------------------------------------
* On lines 2 to 5 and the held DAC node, as in the channel.
xoffset bias_cascode2 bias_cascode3 bias_cascode4 bias_cascode5
+ offset_gate0 offset_gate1 offset_gate2 offset_gate3 dac_core vdd offset_dac

xoffset_select0 bias_source2 offset_gate0 offset_bit0 offset_bit0_b vdd 0 gate_switch
xoffset_select1 bias_source3 offset_gate1 offset_bit1 offset_bit1_b vdd 0 gate_switch
xoffset_select2 bias_source4 offset_gate2 offset_bit2 offset_bit2_b vdd 0 gate_switch
xoffset_select3 bias_source5 offset_gate3 offset_bit3 offset_bit3_b vdd 0 gate_switch

* ---------------------------------------------------------------------------
* Output stage and gain prescaler
* ---------------------------------------------------------------------------
* Fed by an ideal source at the DAC's full-scale current and biased by the
* generator, at gain 15 unless a step says otherwise. The electrode goes
* through vmeter and rload to vmid.
xoutput dac ncascode sink_drain electrode cathodic_on cathodic_on_b anodic_on anodic_on_b
+ bias_output0 bias_output1 enable enable_b vdd vmid 0 output_stage
xprescaler dac ncascode sink_drain
+ gain_bit0 gain_bit1 gain_bit2 gain_bit3 gain_bit0_b gain_bit1_b gain_bit2_b gain_bit3_b
+ vdd 0 gain_prescaler

* ---------------------------------------------------------------------------
* Test path
* ---------------------------------------------------------------------------
* Its electrode carries the output current from an ideal source, and a
* small current into the test pin reads the sense gate.
xtest probe vmid test_pin test test_b vdd 0 test_path

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
vdd         vdd         0  {vdd}
venable     enable      0  {vdd}
venable_b   enable_b    0  0
iref        vdd         iref  1u

vbit0       bit0        0  0
vbit1       bit1        0  0
vbit2       bit2        0  0
vbit3       bit3        0  0
vbit4       bit4        0  0
vbit5       bit5        0  0
vbit6       bit6        0  0
vbit7       bit7        0  0
vbit0_b     bit0_b      0  {vdd}
vbit1_b     bit1_b      0  {vdd}
vbit2_b     bit2_b      0  {vdd}
vbit3_b     bit3_b      0  {vdd}
vbit4_b     bit4_b      0  {vdd}
vbit5_b     bit5_b      0  {vdd}
vbit6_b     bit6_b      0  {vdd}
vbit7_b     bit7_b      0  {vdd}
voffset0    offset_bit0   0  0
voffset1    offset_bit1   0  0
voffset2    offset_bit2   0  0
voffset3    offset_bit3   0  0
voffset0_b  offset_bit0_b 0  {vdd}
voffset1_b  offset_bit1_b 0  {vdd}
voffset2_b  offset_bit2_b 0  {vdd}
voffset3_b  offset_bit3_b 0  {vdd}
vdac        dac_core    0  1

vgain0      gain_bit0     0  {vdd}
vgain1      gain_bit1     0  {vdd}
vgain2      gain_bit2     0  {vdd}
vgain3      gain_bit3     0  {vdd}
vgain0_b    gain_bit0_b   0  0
vgain1_b    gain_bit1_b   0  0
vgain2_b    gain_bit2_b   0  0
vgain3_b    gain_bit3_b   0  0

iinput      vdd         dac  15u
vcathodic   cathodic_on   0  {vdd}
vcathodic_b cathodic_on_b 0  0
vanodic     anodic_on     0  0
vanodic_b   anodic_on_b   0  {vdd}
vmeter      vmid_return electrode  0
rload       vmid_return vmid  10k
vmid        vmid        0  {vdd/2}

vtest       test        0  {vdd}
vtest_b     test_b      0  0
iprobe      probe       0  60u
isense      0           test_pin  0

.option reltol=1e-4
.csparam supply = {vdd}

.control
* ---------------------------------------------------------------------------
* Branch currents
* ---------------------------------------------------------------------------
* The first pass holds the DAC at the stage input's voltage at the design's
* 15 uA, and the second at its voltage at the summed branches. Every vector
* that outlives an op is made before the first op, in the constant plot,
* because one made after it belongs to that op's plot alone.
let pass = 0
let total = 0
let held = 0
let branch0 = 0
let branch1 = 0
let branch2 = 0
let branch3 = 0
let branch4 = 0
let branch5 = 0
let branch6 = 0
let branch7 = 0
let electrode_v = 0
let current = 0
let upper = 0
let lower = 0
let middle = supply / 2
let step = 50m
while pass < 2
  op
  let held = v(dac)
  alter @vdac[dc] = held
  let total = 0
  foreach bit 0 1 2 3 4 5 6 7
    alter @vbit{$bit}[dc] = supply
    alter @vbit{$bit}_b[dc] = 0
    op
    let branch{$bit} = i(vdac)
    let total = total + branch{$bit}
    alter @vbit{$bit}[dc] = 0
    alter @vbit{$bit}_b[dc] = supply
  end
  alter @iinput[dc] = total
  let pass = pass + 1
end
op
let dac_v = v(dac)
let reference_v = v(iref)
foreach bit 0 1 2 3 4 5 6 7
  let value = branch{$bit}
  echo "R weight{$bit} $&value"
end
echo "R dac_full_scale $&total"
echo "R dac_held_v $&held"
echo "R dac_v $&dac_v"
echo "R reference_v $&reference_v"
echo "R middle_v $&middle"

* ---------------------------------------------------------------------------
* Offset branches
* ---------------------------------------------------------------------------
* Each read alone, at the voltage the code branches were read at.
foreach bit 0 1 2 3
  alter @voffset{$bit}[dc] = supply
  alter @voffset{$bit}_b[dc] = 0
  op
  let value = i(vdac)
  echo "R offset_weight{$bit} $&value"
  alter @voffset{$bit}[dc] = 0
  alter @voffset{$bit}_b[dc] = supply
end

* ---------------------------------------------------------------------------
* Gain groups
* ---------------------------------------------------------------------------
* Cathodic into 10 kOhm at the DAC's full scale, first with the always-on
* unit alone (gain 0) and then with each group beside it.
foreach bit 0 1 2 3
  alter @vgain{$bit}[dc] = 0
  alter @vgain{$bit}_b[dc] = supply
end
op
let current = i(vmeter)
let electrode_v = v(electrode)
echo "R unit_current $&current"
echo "R unit_electrode_v $&electrode_v"
foreach bit 0 1 2 3
  alter @vgain{$bit}[dc] = supply
  alter @vgain{$bit}_b[dc] = 0
  op
  let current = i(vmeter)
  let electrode_v = v(electrode)
  echo "R group{$bit}_current $&current"
  echo "R group{$bit}_electrode_v $&electrode_v"
  alter @vgain{$bit}[dc] = 0
  alter @vgain{$bit}_b[dc] = supply
end
foreach bit 0 1 2 3
  alter @vgain{$bit}[dc] = supply
  alter @vgain{$bit}_b[dc] = 0
end

* ---------------------------------------------------------------------------
* Phase currents and output resistances
* ---------------------------------------------------------------------------
* Gain 15, read into 10 kOhm to vmid. The electrode is then forced 50 mV
* either side of that point through 1 mOhm.
foreach phase cathodic anodic
  strcmp other $phase anodic
  if $other <> 0
    alter @vcathodic[dc] = supply
    alter @vcathodic_b[dc] = 0
    alter @vanodic[dc] = 0
    alter @vanodic_b[dc] = supply
  else
    alter @vcathodic[dc] = 0
    alter @vcathodic_b[dc] = supply
    alter @vanodic[dc] = supply
    alter @vanodic_b[dc] = 0
  end
  alter @rload[resistance] = 10k
  alter @vmid[dc] = middle
  op
  let current = i(vmeter)
  let electrode_v = v(electrode)
  echo "R {$phase}_current $&current"
  echo "R {$phase}_electrode_v $&electrode_v"
  alter @rload[resistance] = 1m
  alter @vmid[dc] = electrode_v + step
  op
  let upper = i(vmeter)
  alter @vmid[dc] = electrode_v - step
  op
  let lower = i(vmeter)
  let slope = (upper - lower) / (2 * step)
  echo "R {$phase}_slope $&slope"
end
alter @rload[resistance] = 10k
alter @vmid[dc] = middle

* ---------------------------------------------------------------------------
* Test load and gates
* ---------------------------------------------------------------------------
* The probe sinks the cathodic current and sources the anodic one. The
* sense gate is read with 1 uA into the test pin.
foreach phase cathodic anodic
  strcmp other $phase anodic
  if $other <> 0
    alter @iprobe[dc] = 60u
  else
    alter @iprobe[dc] = -60u
  end
  alter @isense[dc] = 0
  op
  let load_drop = v(vmid) - v(xtest.load)
  let gate_drop = v(xtest.load) - v(probe)
  echo "R {$phase}_load_drop $&load_drop"
  echo "R {$phase}_gate_drop $&gate_drop"
  alter @isense[dc] = 1u
  op
  let sense_drop = v(test_pin) - v(xtest.load)
  echo "R {$phase}_sense_drop $&sense_drop"
end
.endc
.end
