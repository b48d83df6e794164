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
* Codes 0 to 255 in order, one slot each, at gain 15 and offset 0. The code
* changes at the start of its slot, while both phases are low, and each
* slot holds a cathodic and then an anodic pulse. Then one frame for each
* gain 0 to 15 at code 255 and each offset 0 to 15 at code 0: enable is
* low for down, the setting changes halfway through it, and the slot
* follows enable by wake as code 0's does. Both channels see the same
* schedule. The last field of a pulse source is its number of pulses,
* after which it rests at its first value.
.param wake     = 30u       $ enable to the first slot of a power cycle
.param start    = {10u + wake}
.param slot     = 4u
.param gap      = 0.25u     $ code edge to a phase, and phase to phase
.param width    = 1.5u
.param lead     = 0.05u     $ reading ahead of the phase's end
.param down     = 2u
.param frame    = {down + wake + slot}
.param settings = {start + 256*slot}
.param offsets  = {settings + 16*frame}
.param stop     = {settings + 32*frame}
.csparam stop     = {stop}
.csparam start    = {start}
.csparam slot     = {slot}
.csparam settings = {settings}
.csparam frame    = {frame}
.csparam first    = {down + wake}
.csparam cathodic_read = {gap + width - lead}
.csparam anodic_read   = {2*gap + 2*width - lead}

vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vmid        vmid        0  pwl(0 0 1u {vdd/2})

* Code bit k rises at slot 2^k and toggles every 2^k slots, on top of a
* hold that takes over from the sweep's last pulses, so the code stays at
* 255 through the gain frames, and falls in the first offset frame's
* power-down.
vcode0      code0_in    code_hold  pulse(0 {high} {start +   1*slot} {edge} {edge} {  1*slot - edge} {  2*slot} 128)
vcode1      code1_in    code_hold  pulse(0 {high} {start +   2*slot} {edge} {edge} {  2*slot - edge} {  4*slot}  64)
vcode2      code2_in    code_hold  pulse(0 {high} {start +   4*slot} {edge} {edge} {  4*slot - edge} {  8*slot}  32)
vcode3      code3_in    code_hold  pulse(0 {high} {start +   8*slot} {edge} {edge} {  8*slot - edge} { 16*slot}  16)
vcode4      code4_in    code_hold  pulse(0 {high} {start +  16*slot} {edge} {edge} { 16*slot - edge} { 32*slot}   8)
vcode5      code5_in    code_hold  pulse(0 {high} {start +  32*slot} {edge} {edge} { 32*slot - edge} { 64*slot}   4)
vcode6      code6_in    code_hold  pulse(0 {high} {start +  64*slot} {edge} {edge} { 64*slot - edge} {128*slot}   2)
vcode7      code7_in    code_hold  pulse(0 {high} {start + 128*slot} {edge} {edge} {128*slot - edge} {256*slot}   1)
vcode_hold  code_hold   0          pwl(0 0 {settings} 0 {settings + edge} {high}
+                                      {offsets + down/2} {high} {offsets + down/2 + edge} 0)

* one phase pair in each code slot, then one in each frame
vcathodic   cathodic_in cathodic_frames  pulse(0 {high} {start + gap} {edge} {edge} {width - edge} {slot} 256)
vcathodic_frames cathodic_frames 0
+ pulse(0 {high} {settings + down + wake + gap} {edge} {edge} {width - edge} {frame} 32)
vanodic     anodic_in   anodic_frames    pulse(0 {high} {start + 2*gap + width} {edge} {edge} {width - edge} {slot} 256)
vanodic_frames anodic_frames 0
+ pulse(0 {high} {settings + down + wake + 2*gap + width} {edge} {edge} {width - edge} {frame} 32)

* enable through the code sweep, then through each frame after its down
venable     enable_in   enable_frames    pwl(0 0 10u 0 {10u + edge} {high} {settings} {high} {settings + edge} 0)
venable_frames enable_frames 0
+ pulse(0 {high} {settings + down} {edge} {edge} {frame - down - edge} {frame} 32)
vtest_low   test_low    0  0

* Gain bit k is high through the code sweep, low in the gain frames whose
* gain has bit k clear, and high again from the offset frames on. Offset
* bit k is high only in the offset frames whose offset has it set. Both
* change halfway through a frame's down.
vgain0      gain0_in    0  pulse({high} 0 {settings + down/2}             {edge} {edge} {1*frame - edge} {2*frame}  8)
vgain1      gain1_in    0  pulse({high} 0 {settings + down/2}             {edge} {edge} {2*frame - edge} {4*frame}  4)
vgain2      gain2_in    0  pulse({high} 0 {settings + down/2}             {edge} {edge} {4*frame - edge} {8*frame}  2)
vgain3      gain3_in    0  pulse({high} 0 {settings + down/2}             {edge} {edge} {8*frame - edge} {16*frame} 1)
voffset0    offset0_in  0  pulse(0 {high} {offsets + 1*frame + down/2} {edge} {edge} {1*frame - edge} {2*frame}  8)
voffset1    offset1_in  0  pulse(0 {high} {offsets + 2*frame + down/2} {edge} {edge} {2*frame - edge} {4*frame}  4)
voffset2    offset2_in  0  pulse(0 {high} {offsets + 4*frame + down/2} {edge} {edge} {4*frame - edge} {8*frame}  2)
voffset3    offset3_in  0  pulse(0 {high} {offsets + 8*frame + down/2} {edge} {edge} {8*frame - edge} {16*frame} 1)

* ---------------------------------------------------------------------------
* Test mode, no electrode
* ---------------------------------------------------------------------------
* The tester's voltmeter on the pin, 10 pF and 1 GOhm, is not part of the chip.
xdrivers_test code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in enable_in
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7
+ tcathodic tanodic tenable ttest 0 bench_drivers
xsettings_test gain0_in gain1_in gain2_in gain3_in offset0_in offset1_in offset2_in offset3_in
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
xsettings gain0_in gain1_in gain2_in gain3_in offset0_in offset1_in offset2_in offset3_in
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

* frames 0 to 15 step the gain, frames 16 to 31 the offset
let gain_cathodic_v = vector(16)
let gain_anodic_v = vector(16)
let gain_cathodic_a = vector(16)
let gain_anodic_a = vector(16)
let offset_cathodic_v = vector(16)
let offset_anodic_v = vector(16)
let offset_cathodic_a = vector(16)
let offset_anodic_a = vector(16)
let index = 0
while index < 16
  let at = settings + index*frame + first + cathodic_read
  let reading = 1e30
  meas tran reading find v(test_pin) at=$&at
  let gain_cathodic_v[index] = reading
  let reading = 1e30
  meas tran reading find i(vmeter) at=$&at
  let gain_cathodic_a[index] = reading
  let at = settings + index*frame + first + anodic_read
  let reading = 1e30
  meas tran reading find v(test_pin) at=$&at
  let gain_anodic_v[index] = reading
  let reading = 1e30
  meas tran reading find i(vmeter) at=$&at
  let gain_anodic_a[index] = reading
  let at = settings + (index + 16)*frame + first + cathodic_read
  let reading = 1e30
  meas tran reading find v(test_pin) at=$&at
  let offset_cathodic_v[index] = reading
  let reading = 1e30
  meas tran reading find i(vmeter) at=$&at
  let offset_cathodic_a[index] = reading
  let at = settings + (index + 16)*frame + first + anodic_read
  let reading = 1e30
  meas tran reading find v(test_pin) at=$&at
  let offset_anodic_v[index] = reading
  let reading = 1e30
  meas tran reading find i(vmeter) at=$&at
  let offset_anodic_a[index] = reading
  let index = index + 1
end

* Each table takes its own scale, which replaces time, so every measure
* comes first.
set wr_singlescale
set wr_vecnames
let code = vector(256)
setscale code
wrdata tester.dat cathodic_v anodic_v cathodic_a anodic_a
let step = vector(16)
setscale step
wrdata settings.dat gain_cathodic_v gain_anodic_v gain_cathodic_a gain_anodic_a
+ offset_cathodic_v offset_anodic_v offset_cathodic_a offset_anodic_a
.endc
.end
