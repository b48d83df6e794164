linearity_full bench, all 256 codes in both phases
* ---------------------------------------------------------------------------
* linearity_full.sp   transfer curve of both phases, code by code
* ---------------------------------------------------------------------------

* Sign-off reads the DNL from the carry steps of benches/linearity.sp. This
* deck reads every code for the transfer curve and its INL, and sign-off
* never runs it, design/linearity_full.toml does (make linearity-full).

.include ../cells/osastim_channel.spice
.include ../benches/bench_fixture.spice

.param high = {vdd_logic}

* 20 ns edges on the control inputs stopped mismatch seeds at the wake
.param edge = 1n

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* Each phase visits the codes in a Gray order whose slowest bit is code
* bit 0. Every step then changes one bit, and bit k changes 2^k times in the
* 256 steps of a phase. A bit that turns on dumps its gate charge on its bias
* line, which only that bit's own current pulls back, and the code is held
* for rise + settle / 2^k. A bit that turns off leaves its branch draining
* and, at low codes, the output stage settling at a small current, and the
* code is held for fall + recover / code. Code 0 opens each phase and is
* held for 100 us, because a mirror left with no current after the previous
* phase lets its last few nA go only as 1/t.
.csparam high    = {high}
.csparam edge    = {edge}
.csparam start   = 30u      $ first code edge
.csparam first   = 100u     $ code 0, read after the tail of the previous phase
.csparam rise    = 2.5u
.csparam settle  = 12u      $ bit 0's line after its gate charge
.csparam fall    = 2.5u
.csparam recover = 12u      $ output stage at code 1
.csparam gap     = 2u       $ cathodic off to anodic on
.csparam lead    = 0.1u     $ reading ahead of the next edge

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
xsteps_up bench_steps until=3u
vpace       pace        0  0
rpace       pace        0  1meg
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

* ---------------------------------------------------------------------------
* Simulation
* ---------------------------------------------------------------------------
* A step that fails to converge here ends the run with a time step too
* small. The step is held to 0.1 us, because 0.25 us or more stopped runs
* at code edges, and vpace puts breakpoints 1, 2, 4 ... 256 ns after each
* edge, where a bit that turned on stopped mismatch seeds. Each breakpoint
* cuts the next step to a tenth of the interval that follows it, so an
* even 10 ns grid cost far more time points (79,500 in all at the typical
* corner, against 51,600). Within those limits trtol 300 lets the step grow
* as the lines settle.
.option method=gear reltol=1e-4 itl4=100 trtol=300 klu

.control
save i(v.xload.vmeter)
save v(xchannel.xgenerator.bit7_unit) v(xchannel.xgenerator.bit7_stack) v(xchannel.xgenerator.bit7_switched) v(xchannel.bias_cascode7)
save @n.xchannel.xgenerator.xbit7_unit.nsg13_hv_nmos[vdss] @n.xchannel.xgenerator.xbit7_cascode.nsg13_hv_nmos[vdss]

* code of each step and its start, cathodic steps first
let sequence = vector(512)
let begin = vector(513)
let time = start
let index = 0
while index < 512
  let position = index % 256
  * code bit k is bit 7 - k of the Gray code of the position
  let gray = 0
  let bit = 0
  while bit < 8
    let gray = gray + 2^bit * ((floor(position / 2^(7 - bit)) + floor(position / 2^(8 - bit))) % 2)
    let bit = bit + 1
  end
  let sequence[index] = gray
  if position = 0
    let hold = first
  else
    let change = sequence[index] - sequence[index - 1]
    if change > 0
      let hold = rise + settle / change
    else
      let hold = fall + recover / sequence[index]
    end
  end
  let begin[index] = time
  let time = time + hold
  let index = index + 1
end
let begin[512] = time
let swap = begin[256]

* code sources
let points = 0 * vector(1200)
foreach bit 0 1 2 3 4 5 6 7
  let count = 2
  let level = 0
  let index = 1
  while index < 512
    let next = floor(sequence[index] / 2^$bit) % 2
    if next <> level
      let points[count] = begin[index]
      let points[count + 1] = level * high
      let points[count + 2] = begin[index] + edge
      let points[count + 3] = next * high
      let count = count + 4
      let level = next
    end
    let index = index + 1
  end
  let wave = points[0, count - 1]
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

* breakpoints at doubling intervals after each edge
let edges = vector(514)
let edges[0] = 15u
let edges[1] = start - 10u
let index = 1
while index < 512
  let slot = index + 1
  if index > 256
    let slot = index + 2
  end
  let edges[slot] = begin[index]
  let index = index + 1
end
let edges[258] = swap + gap
let pace = vector(9252)
let count = 0
let index = 0
while index < 514
  let step = 1
  while step < 10
    let pace[count] = edges[index] + 2^(step - 1)*1n
    let pace[count + 1] = step % 2
    let count = count + 2
    let step = step + 1
  end
  let index = index + 1
end
alter @vpace[pwl] = pace

tran 0.1u $&time 0 0.1u

let current = abs(i(v.xload.vmeter))

* headroom of the generator bit 7 at code 255, cathodic; the unit is the
* upper device of the stack, whose lower device works in triode
let index = 0
while sequence[index] < 255
  let index = index + 1
end
let at = begin[index + 1] - lead
let unit_headroom = v(xchannel.xgenerator.bit7_unit) - v(xchannel.xgenerator.bit7_stack) - @n.xchannel.xgenerator.xbit7_unit.nsg13_hv_nmos[vdss]
let cascode_headroom = v(xchannel.bias_cascode7) - v(xchannel.xgenerator.bit7_switched) - @n.xchannel.xgenerator.xbit7_cascode.nsg13_hv_nmos[vdss]
meas tran bit7_unit_headroom_v find unit_headroom at=$&at
meas tran bit7_cascode_headroom_v find cascode_headroom at=$&at

* reading of every code; a failed measure leaves -1, which the report refuses
let cathodic = -1 + 0 * vector(256)
let anodic = -1 + 0 * vector(256)
let index = 0
while index < 512
  let at = begin[index + 1] - lead
  let reading = -1
  meas tran reading find current at=$&at
  let slot = sequence[index]
  if index < 256
    let cathodic[slot] = reading
  else
    let anodic[slot] = reading
  end
  let index = index + 1
end
let code = vector(256)
setscale code
set wr_singlescale
set wr_vecnames
wrdata linearity.dat cathodic anodic
.endc
.end
