linearity reference, every code held for 20 us
* ---------------------------------------------------------------------------
* linearity_reference.sp   transfer curve with 20 us holds, for comparison
* ---------------------------------------------------------------------------
* The linearity bench as it stood before its schedule was shortened, kept to
* check the shortened bench code by code. It is no sign-off bench.

.include ../cells/osastim_channel.spice
.include ../benches/bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* Each code is held for one step and read 0.5 us before its end. The code
* bits are a binary count of pulse sources. Cathodic takes the first 256
* steps and anodic the next 256, so the count wraps to 0 as the phases swap.
.param step = 20u
.param start = 30u
.param swap = {start + 256*step}
.param stop = {start + 512*step}

* supplies, ramped up at power-up
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  {vdd}
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* code count
vcode0      code0_in    0  pulse(0 {high} {start +   1*step} {edge} {edge} {  1*step - edge} {  2*step})
vcode1      code1_in    0  pulse(0 {high} {start +   2*step} {edge} {edge} {  2*step - edge} {  4*step})
vcode2      code2_in    0  pulse(0 {high} {start +   4*step} {edge} {edge} {  4*step - edge} {  8*step})
vcode3      code3_in    0  pulse(0 {high} {start +   8*step} {edge} {edge} {  8*step - edge} { 16*step})
vcode4      code4_in    0  pulse(0 {high} {start +  16*step} {edge} {edge} { 16*step - edge} { 32*step})
vcode5      code5_in    0  pulse(0 {high} {start +  32*step} {edge} {edge} { 32*step - edge} { 64*step})
vcode6      code6_in    0  pulse(0 {high} {start +  64*step} {edge} {edge} { 64*step - edge} {128*step})
vcode7      code7_in    0  pulse(0 {high} {start + 128*step} {edge} {edge} {128*step - edge} {256*step})

* phases
venable     enable_in   0  pwl(0 0 15u 0 {15u + edge} {high})
vcathodic   cathodic_in 0  pwl(0 0 {start - 10u} 0 {start - 10u + edge} {high} {swap} {high} {swap + edge} 0)
vanodic     anodic_in   0  pwl(0 0 {swap + 2u} 0 {swap + 2u + edge} {high})
vtest       test_in     0  0

xdrivers code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers
xreference iref vref_supply bench_reference
xpower_up bench_power_up until=3u
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test osastim_channel

vmark_start mark_start 0 {start}
vmark_step  mark_step  0 {step}

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter) v(mark_start) v(mark_step)
save v(xchannel.xgenerator.bit7_unit) v(xchannel.xgenerator.bit7_stack) v(xchannel.xgenerator.bit7_switched) v(xchannel.bias_cascode7)
save @n.xchannel.xgenerator.xbit7_unit.nsg13_hv_nmos[vdss] @n.xchannel.xgenerator.xbit7_cascode.nsg13_hv_nmos[vdss]
* The time step is held to 0.1 us. With the 2 us print step as its only
* limit the run stopped with a time step too small at a code edge.
tran 2u 10.27m 0 0.1u

let start = v(mark_start)[0]
let step = v(mark_step)[0]
let current = abs(i(v.xload.vmeter))

* headroom of the generator bit 7 at code 255, cathodic; the unit is the
* upper device of the stack, whose lower device works in triode
let at = start + 256*step - 1e-6
let unit_headroom = v(xchannel.xgenerator.bit7_unit) - v(xchannel.xgenerator.bit7_stack) - @n.xchannel.xgenerator.xbit7_unit.nsg13_hv_nmos[vdss]
let cascode_headroom = v(xchannel.bias_cascode7) - v(xchannel.xgenerator.bit7_switched) - @n.xchannel.xgenerator.xbit7_cascode.nsg13_hv_nmos[vdss]
meas tran bit7_unit_headroom_v find unit_headroom at=$&at
meas tran bit7_cascode_headroom_v find cascode_headroom at=$&at

* reading of every code
let cathodic = vector(256)
let anodic = vector(256)
let index = 0
while index < 256
  let at = start + (index + 1)*step - 0.5e-6
  meas tran cathodic_reading find current at=$&at
  let cathodic[index] = cathodic_reading
  let at = at + 256*step
  meas tran anodic_reading find current at=$&at
  let anodic[index] = anodic_reading
  let index = index + 1
end
let code = vector(256)
setscale code
set wr_singlescale
set wr_vecnames
wrdata linearity.dat cathodic anodic
.endc
.end
