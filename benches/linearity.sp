linearity bench, DNL at gain 15 at every carry
* ---------------------------------------------------------------------------
* linearity.sp   DNL of both phases at every carry length
* ---------------------------------------------------------------------------

* Every cell is included, so that the deck also serves the generator's own
* configuration, which lists the generator alone. Signoff replaces the
* copies of the cells that a configuration lists.
.include ../cells/osastim_channel.spice
.include ../cells/level_shifter.spice
.include ../cells/control_shifter.spice
.include ../cells/phase_control.spice
.include ../cells/gate_switch.spice
.include ../cells/multibias_generator.spice
.include ../cells/multibias_core.spice
.include ../cells/output_stage.spice
.include ../cells/gain_prescaler.spice
.include ../cells/offset_dac.spice
.include ../cells/test_path.spice
.include bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* Each code bit drives its own branch, so a step's DNL is set by the number
* of low bits that it clears. The deck reads the lowest step of each carry
* length (0 to 1, 1 to 2, 3 to 4 and on to 127 to 128) and the end points,
* in each phase. Every phase opens at code 0 and then steps down from 255
* (255, 128, 127, 64, 63 ... 2, 1), so each low code is reached from a
* larger current. Reached from code 0, code 1 read 3 nA instead of 236 nA
* after 20 us, because the sink's gates charge from no current. Code 0 is
* held 600 us, because after the previous phase the mirrors let their last
* few nA go only as 1/t, and 100 us left 0.035 LSB in the anodic step from
* 0 to 1.
.csparam high  = {high}
.csparam edge  = {edge}
.csparam start = 30u      $ first code edge
.csparam first = 600u     $ code 0
.csparam hold  = 20u
.csparam gap   = 2u       $ cathodic off to anodic on
.csparam lead  = 0.1u     $ reading ahead of the next edge

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* code bits and phases, written by the schedule in the control section
vcode0      code0_in    0  0
vcode1      code1_in    0  0
vcode2      code2_in    0  0
vcode3      code3_in    0  0
vcode4      code4_in    0  0
vcode5      code5_in    0  0
vcode6      code6_in    0  0
vcode7      code7_in    0  0
vcathodic   cathodic_in 0  0
vanodic     anodic_in   0  0
venable     enable_in   0  pwl(0 0 15u 0 {15u + edge} {high})
vtest       test_in     0  0

xdrivers code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers

* gain 15, offset 0
vgain       gain_in     0  {high}
voffset     offset_in   0  0
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

* ---------------------------------------------------------------------------
* Simulation
* ---------------------------------------------------------------------------
.option method=gear reltol=1e-4 itl4=100 klu

.control
save i(v.xload.vmeter)
save v(xchannel.xgenerator.bit7_unit) v(xchannel.xgenerator.bit7_stack) v(xchannel.xgenerator.bit7_switched) v(xchannel.bias_cascode7)
save @n.xchannel.xgenerator.xbit7_unit.nsg13_hv_nmos[vdss] @n.xchannel.xgenerator.xbit7_cascode.nsg13_hv_nmos[vdss]

* codes of each phase in the order read, and the start of each
compose codes values 0 255 128 127 64 63 32 31 16 15 8 7 4 3 2 1
let points = length(codes)
let steps = 2*points
let sequence = vector(steps)
let begin = vector(steps + 1)
let time = start
let index = 0
while index < steps
  let sequence[index] = codes[index % points]
  let begin[index] = time
  if index % points = 0
    let time = time + first
  else
    let time = time + hold
  end
  let index = index + 1
end
let begin[steps] = time
let swap = begin[points]

* code sources
let knots = 0 * vector(4*steps + 2)
foreach bit 0 1 2 3 4 5 6 7
  let count = 2
  let level = 0
  let index = 1
  while index < steps
    let next = floor(sequence[index] / 2^$bit) % 2
    if next <> level
      let knots[count] = begin[index]
      let knots[count + 1] = level * high
      let knots[count + 2] = begin[index] + edge
      let knots[count + 3] = next * high
      let count = count + 4
      let level = next
    end
    let index = index + 1
  end
  let wave = knots[0, count - 1]
  alter @vcode{$bit}[pwl] = wave
end

* phase sources
let wave = 0 * vector(10)
let wave[2] = start - 10u
let wave[4] = start - 10u + edge
let wave[5] = high
let wave[6] = swap
let wave[7] = high
let wave[8] = swap + edge
alter @vcathodic[pwl] = wave
let wave = 0 * vector(6)
let wave[2] = swap + gap
let wave[4] = swap + gap + edge
let wave[5] = high
alter @vanodic[pwl] = wave

tran 1u $&time 0 1u

let magnitude = abs(i(v.xload.vmeter))

* Headroom of the generator's bit 7 at code 255, cathodic. The unit is the
* upper device of the stack, whose lower device works in triode. A
* configuration that takes the generator from its layout sets
* generator_extracted and skips it, because the extraction renumbers the
* devices and has no xbit7_unit.
if $?generator_extracted = 0
  let index = 0
  while sequence[index] < 255
    let index = index + 1
  end
  let at = begin[index + 1] - lead
  let unit_headroom = v(xchannel.xgenerator.bit7_unit) - v(xchannel.xgenerator.bit7_stack) - @n.xchannel.xgenerator.xbit7_unit.nsg13_hv_nmos[vdss]
  let cascode_headroom = v(xchannel.bias_cascode7) - v(xchannel.xgenerator.bit7_switched) - @n.xchannel.xgenerator.xbit7_cascode.nsg13_hv_nmos[vdss]
  meas tran bit7_unit_headroom_v find unit_headroom at=$&at
  meas tran bit7_cascode_headroom_v find cascode_headroom at=$&at
end

* readings, by phase in the order taken
let cathodic = vector(points)
let anodic = vector(points)
let index = 0
while index < steps
  let at = begin[index + 1] - lead
  meas tran reading find magnitude at=$&at
  if index < points
    let cathodic[index] = reading
  else
    let anodic[index - points] = reading
  end
  let index = index + 1
end

* DNL in LSB of each phase's end-point line, lowest step of each carry
compose lower values 0 1 3 7 15 31 63 127
let worst = 1
let largest = 0
let middle = 1
let lsb_sum = 0
let phase = 0
while phase < 2
  let current = vector(256)
  let index = 0
  while index < points
    let code = codes[index]
    if phase = 0
      let current[code] = cathodic[index]
    else
      let current[code] = anodic[index]
    end
    let index = index + 1
  end
  let lsb = (current[255] - current[0])/255
  let lsb_sum = lsb_sum + lsb
  let phase_worst = 1
  let carry = 0
  while carry < 8
    let low = lower[carry]
    let dnl = (current[low + 1] - current[low])/lsb - 1
    if phase = 0
      echo "cathodic step $&low dnl $&dnl"
    else
      echo "anodic step $&low dnl $&dnl"
    end
    let phase_worst = (phase_worst + dnl - abs(phase_worst - dnl))/2
    let largest = (largest + abs(dnl) + abs(largest - abs(dnl)))/2
    if low = 127
      let middle = (middle + dnl - abs(middle - dnl))/2
    end
    let carry = carry + 1
  end
  if phase = 0
    echo "cathodic_dnl_min_lsb = $&phase_worst"
  else
    echo "anodic_dnl_min_lsb = $&phase_worst"
  end
  let worst = (worst + phase_worst - abs(worst - phase_worst))/2
  let phase = phase + 1
end
let lsb_na = lsb_sum/2*1e9
echo "dnl_min_lsb = $&worst"
echo "dnl_abs_max_lsb = $&largest"
echo "dnl_mid_lsb = $&middle"
echo "lsb_na = $&lsb_na"

* readings table
let code = codes
setscale code
set wr_singlescale
set wr_vecnames
wrdata carry.dat cathodic anodic
.endc
.end
