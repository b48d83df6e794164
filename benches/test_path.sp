test_path bench, test-pin reading against normal output
* ---------------------------------------------------------------------------
* test_path.sp   test-pin reading against the normal output
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}

* Two channels share supplies and code. One drives its electrode in normal
* mode. The other is in test mode with no electrode and a tester on its pin.
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* Codes 15, 31, ... 255 (bits 0 to 3 high, bits 4 to 7 a binary count),
* each held 20 us, cathodic from 30 us and anodic for the next 16 steps.
* Both channels see the same steps, so they are compared 0.5 us before the
* end of each step, whether or not the low bits have fully settled.
.param edge = 1n
.param step = 20u
.param start = 30u
.param swap = {start + 16*step}
.param stop = {start + 32*step}
vcode_low   code_low    0  pwl(0 0 20u 0 {20u + edge} {high})
vcode4      code4_in    0  pulse(0 {high} {start + 1*step} {edge} {edge} {1*step - edge} {2*step})
vcode5      code5_in    0  pulse(0 {high} {start + 2*step} {edge} {edge} {2*step - edge} {4*step})
vcode6      code6_in    0  pulse(0 {high} {start + 4*step} {edge} {edge} {4*step - edge} {8*step})
vcode7      code7_in    0  pulse(0 {high} {start + 8*step} {edge} {edge} {8*step - edge} {16*step})
venable     enable_in   0  pwl(0 0 15u 0 {15u + edge} {high})
vcathodic   cathodic_in 0  pwl(0 0 {start} 0 {start + edge} {high} {swap} {high} {swap + edge} 0)
vanodic     anodic_in   0  pwl(0 0 {swap + 2u} 0 {swap + 2u + edge} {high} {stop} {high} {stop + edge} 0)
vtest_low   test_low    0  0
vtest_high  test_high   0  {high}

* normal mode
xdrivers code_low code_low code_low code_low code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in test_low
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

* test mode, load current read at its own vmid
xdrivers_test code_low code_low code_low code_low code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in test_high
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7
+ tcathodic tanodic tenable ttest 0 bench_drivers
xsettings_test gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ tgain0 tgain1 tgain2 tgain3 toffset0 toffset1 toffset2 toffset3 bench_settings
xreference_test tiref vref_supply bench_reference
vmeter_test vmid_test tvmid 0
xvmid_test  vmid_test vmid_source 0 rppd w=10u l=3.6u b=0 mm_ok=0
xchannel_test vdd vdd_logic 0 tvmid tiref telectrode ttest_pin
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7
+ tcathodic tanodic tenable ttest
+ tgain0 tgain1 tgain2 tgain3 toffset0 toffset1 toffset2 toffset3 osastim_channel

* tester input on the pin, a high-impedance voltmeter and not part of the chip
ctester     ttest_pin   0  10p
rtester     ttest_pin   0  1g

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter) i(vmeter_test) v(ttest_pin) v(xchannel_test.xtest.load) v(tvmid)
tran 1u 672u

let lsb = 60e-6/255
let current_error = abs(abs(i(vmeter_test)) - abs(i(v.xload.vmeter)))/lsb
let sense_error = abs(v(ttest_pin) - v(xchannel_test.xtest.load))/(lsb*1e4)
let current_worst = 0
let sense_worst = 0
let index = 0
while index < 32
  let at = 30e-6 + (index + 1)*20e-6 - 0.5e-6
  meas tran current_step find current_error at=$&at
  meas tran sense_step find sense_error at=$&at
  let current_worst = (current_worst + current_step + abs(current_worst - current_step))/2
  let sense_worst = (sense_worst + sense_step + abs(sense_worst - sense_step))/2
  let index = index + 1
end

* full-scale pin voltage against vmid, both phases
meas tran cathodic_pin find v(ttest_pin) at=349.5u
meas tran anodic_pin find v(ttest_pin) at=669.5u
meas tran vmid_level find v(tvmid) at=669.5u
let cathodic_full_scale_v = vmid_level - cathodic_pin
let anodic_full_scale_v = anodic_pin - vmid_level
echo "cathodic_full_scale_v = $&cathodic_full_scale_v"
echo "anodic_full_scale_v = $&anodic_full_scale_v"
echo "current_error_lsb = $&current_worst"
echo "sense_error_lsb = $&sense_worst"
.endc
.end
