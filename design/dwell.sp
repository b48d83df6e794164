dwell bench, the sequencer's timing on the transistor channel
* ---------------------------------------------------------------------------
* dwell.sp   sequencer timing on the transistor channel in test mode
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include ../benches/bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* ---------------------------------------------------------------------------
* Sequencer timing
* ---------------------------------------------------------------------------
* As rtl/sequencer.sv at 1 MHz: enable and test 30 us ahead of code 0, then
* for each code 20 us cathodic, 2 us gap, 20 us anodic and 2 us gap, the
* code stepping 1 us into the second gap. Each phase is read 0.5 us before
* its end, inside the sample cycle, and again 2 us earlier.
.param wake   = 10u
.param first  = {wake + 30u}
.param slot   = 44u
.param dwell  = 20u
.param gap    = 2u
.param stop   = {first + 256*slot - gap}
.csparam wake  = {wake}
.csparam first = {first}
.csparam slot  = {slot}
.csparam stop  = {stop}
.csparam cathodic_read = {dwell - 0.5u}
.csparam anodic_read   = {dwell + gap + dwell - 0.5u}
.csparam early         = 2u

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* code bit k rises 1 us before slot 2^k and toggles every 2^k slots
vcode0      code0_in    0  pulse(0 {high} {first +   1*slot - 1u} {edge} {edge} {  1*slot - edge} {  2*slot})
vcode1      code1_in    0  pulse(0 {high} {first +   2*slot - 1u} {edge} {edge} {  2*slot - edge} {  4*slot})
vcode2      code2_in    0  pulse(0 {high} {first +   4*slot - 1u} {edge} {edge} {  4*slot - edge} {  8*slot})
vcode3      code3_in    0  pulse(0 {high} {first +   8*slot - 1u} {edge} {edge} {  8*slot - edge} { 16*slot})
vcode4      code4_in    0  pulse(0 {high} {first +  16*slot - 1u} {edge} {edge} { 16*slot - edge} { 32*slot})
vcode5      code5_in    0  pulse(0 {high} {first +  32*slot - 1u} {edge} {edge} { 32*slot - edge} { 64*slot})
vcode6      code6_in    0  pulse(0 {high} {first +  64*slot - 1u} {edge} {edge} { 64*slot - edge} {128*slot})
vcode7      code7_in    0  pulse(0 {high} {first + 128*slot - 1u} {edge} {edge} {128*slot - edge} {256*slot})
vcathodic   cathodic_in 0  pulse(0 {high} {first} {edge} {edge} {dwell - edge} {slot})
vanodic     anodic_in   0  pulse(0 {high} {first + dwell + gap} {edge} {edge} {dwell - edge} {slot})
venable     enable_in   0  pwl(0 0 {wake} 0 {wake + edge} {high})

* test mode, no electrode, the tester's voltmeter on the pin
xdrivers code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in enable_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers

* gain 15, offset 0
vgain       gain_in     0  {high}
voffset     offset_in   0  0
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference
xsteps_up bench_steps until=3u
xvmid       vmid        vmid_source 0 rppd w=10u l=3.6u b=0 mm_ok=0
vpace       pace        0  0
rpace       pace        0  1meg
ctester     test_pin    0  10p
rtester     test_pin    0  1g

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

* ---------------------------------------------------------------------------
* Simulation
* ---------------------------------------------------------------------------
* The step limit and the breakpoints after each edge are the linearity
* bench's. With its trtol of 300 the typical run stopped with a time step
* too small at the end of an anodic phase (code 161), so trtol is 100.
.option method=gear reltol=1e-4 itl4=100 trtol=100 klu

.control
save v(test_pin)

* breakpoints 1, 2, 4 ... 256 ns after the wake and every phase and code edge
let edges = vector(1281)
let edges[0] = wake
let index = 0
while index < 256
  let base = first + index*slot
  let edges[5*index + 1] = base
  let edges[5*index + 2] = base + 20u
  let edges[5*index + 3] = base + 22u
  let edges[5*index + 4] = base + 42u
  let edges[5*index + 5] = base + 43u
  let index = index + 1
end
let pace = vector(23058)
let count = 0
let index = 0
while index < 1281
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

tran 0.1u $&stop 0 0.1u

* A failed measure leaves 1e30, which design/dwell.py refuses.
let cathodic_v = vector(256)
let anodic_v = vector(256)
let cathodic_early_v = vector(256)
let anodic_early_v = vector(256)
let index = 0
while index < 256
  let at = first + index*slot + cathodic_read
  let reading = 1e30
  meas tran reading find v(test_pin) at=$&at
  let cathodic_v[index] = reading
  let at = at - early
  let reading = 1e30
  meas tran reading find v(test_pin) at=$&at
  let cathodic_early_v[index] = reading
  let at = first + index*slot + anodic_read
  let reading = 1e30
  meas tran reading find v(test_pin) at=$&at
  let anodic_v[index] = reading
  let at = at - early
  let reading = 1e30
  meas tran reading find v(test_pin) at=$&at
  let anodic_early_v[index] = reading
  let index = index + 1
end
let code = vector(256)
setscale code
set wr_singlescale
set wr_vecnames
wrdata dwell.dat cathodic_v anodic_v cathodic_early_v anodic_early_v
.endc
.end
