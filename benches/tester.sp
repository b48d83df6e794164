tester bench, test-pin procedure against the output current, on the model
* ---------------------------------------------------------------------------
* tester.sp   test-pin readings and output current, on the model
* ---------------------------------------------------------------------------

.include ../models/osastim_record.inc
.include bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* Codes 0 to 255 in order, one slot each. The code changes at the start of
* its slot, while both phases are low, and each slot holds a cathodic and
* then an anodic pulse. Both channels see the same schedule.
.param start   = 40u       $ code 0, 30 us after enable
.param slot    = 4u
.param gap     = 0.25u     $ code edge to a phase, and phase to phase
.param width   = 1.5u
.param lead    = 0.05u     $ reading ahead of the phase's end
.param stop    = {start + 256*slot}
.csparam stop  = {stop}
.csparam start = {start}
.csparam slot  = {slot}
.csparam cathodic_read = {gap + width - lead}
.csparam anodic_read   = {2*gap + 2*width - lead}

vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vmid        vmid        0  pwl(0 0 1u {vdd/2})

* code bit k rises at slot 2^k and toggles every 2^k slots
vcode0      code0_in    0  pulse(0 {high} {start +   1*slot} {edge} {edge} {  1*slot - edge} {  2*slot})
vcode1      code1_in    0  pulse(0 {high} {start +   2*slot} {edge} {edge} {  2*slot - edge} {  4*slot})
vcode2      code2_in    0  pulse(0 {high} {start +   4*slot} {edge} {edge} {  4*slot - edge} {  8*slot})
vcode3      code3_in    0  pulse(0 {high} {start +   8*slot} {edge} {edge} {  8*slot - edge} { 16*slot})
vcode4      code4_in    0  pulse(0 {high} {start +  16*slot} {edge} {edge} { 16*slot - edge} { 32*slot})
vcode5      code5_in    0  pulse(0 {high} {start +  32*slot} {edge} {edge} { 32*slot - edge} { 64*slot})
vcode6      code6_in    0  pulse(0 {high} {start +  64*slot} {edge} {edge} { 64*slot - edge} {128*slot})
vcode7      code7_in    0  pulse(0 {high} {start + 128*slot} {edge} {edge} {128*slot - edge} {256*slot})
vcathodic   cathodic_in 0  pulse(0 {high} {start + gap} {edge} {edge} {width - edge} {slot})
vanodic     anodic_in   0  pulse(0 {high} {start + 2*gap + width} {edge} {edge} {width - edge} {slot})
venable     enable_in   0  pwl(0 0 10u 0 {10u + edge} {high})
vtest_low   test_low    0  0

* gain 15, offset 0
vgain       gain_in     0  {high}
voffset     offset_in   0  0

* ---------------------------------------------------------------------------
* Test mode, no electrode
* ---------------------------------------------------------------------------
* The tester's voltmeter on the pin, 10 pF and 1 GOhm, is not part of the chip.
xdrivers_test code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in enable_in
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7
+ tcathodic tanodic tenable ttest 0 bench_drivers
xsettings_test gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ tgain0 tgain1 tgain2 tgain3 toffset0 toffset1 toffset2 toffset3 bench_settings
iref_test   0           tiref  pwl(0 0 1u 1u)
ntest vdd vdd_logic 0 vmid tiref telectrode test_pin
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7
+ tcathodic tanodic tenable ttest
+ tgain0 tgain1 tgain2 tgain3 toffset0 toffset1 toffset2 toffset3 osastim_record
ctester     test_pin    0      10p
rtester     test_pin    0      1g

* ---------------------------------------------------------------------------
* Normal mode, electrode and ammeter
* ---------------------------------------------------------------------------
* The meter reads the current from vmid into the channel, positive while
* it sinks.
xdrivers code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in test_low
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
iref        0           iref   pwl(0 0 1u 1u)
nchannel vdd vdd_logic 0 vmid iref electrode idle_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_record
relectrode  electrode   meter  10k
vmeter      vmid        meter  0
ridle       idle_pin    0      1g

.option method=gear reltol=1e-6
.control
save v(test_pin) i(vmeter)
tran 0.1u $&stop 0 0.1u

* A failed measure leaves 1e30, which the bench script refuses.
let cathodic_v = vector(256)
let anodic_v = vector(256)
let cathodic_a = vector(256)
let anodic_a = vector(256)
let index = 0
while index < 256
  let at = start + index*slot + cathodic_read
  let reading = 1e30
  meas tran reading find v(test_pin) at=$&at
  let cathodic_v[index] = reading
  let reading = 1e30
  meas tran reading find i(vmeter) at=$&at
  let cathodic_a[index] = reading
  let at = start + index*slot + anodic_read
  let reading = 1e30
  meas tran reading find v(test_pin) at=$&at
  let anodic_v[index] = reading
  let reading = 1e30
  meas tran reading find i(vmeter) at=$&at
  let anodic_a[index] = reading
  let index = index + 1
end
let code = vector(256)
setscale code
set wr_singlescale
set wr_vecnames
wrdata tester.dat cathodic_v anodic_v cathodic_a anodic_a
.endc
.end
