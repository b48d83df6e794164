test_path bench, test-pin reading against normal output
* ---------------------------------------------------------------------------
* test_path.sp   test-pin reading against the normal output
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}

* Two channels share supplies and code. One drives its electrode in normal
* mode. The other is in test mode with no electrode and a tester on its pin.
vdd         vdd         0  pwl(0 0 10u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 10u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 10u {vdd})
vmid        vmid_source 0  pwl(0 0 10u {vdd/2})
vdrive      vdrive      0  pwl(0 0 10u {vdd_logic})

* Codes 15, 31, ... 255, each held 20 us, cathodic from 30 us and anodic
* after a 20 us gap. Both channels see the same steps, so they are compared
* 0.5 us before the end of each step, whether or not the low bits have
* fully settled.
.param edge = 1n
vcode_value code_value  0  pwl(0 0 30.000u 0 30.001u 15 50.000u 15
+ 50.001u 31 70.000u 31 70.001u 47 90.000u 47
+ 90.001u 63 110.000u 63 110.001u 79 130.000u 79
+ 130.001u 95 150.000u 95 150.001u 111 170.000u 111
+ 170.001u 127 190.000u 127 190.001u 143 210.000u 143
+ 210.001u 159 230.000u 159 230.001u 175 250.000u 175
+ 250.001u 191 270.000u 191 270.001u 207 290.000u 207
+ 290.001u 223 310.000u 223 310.001u 239 330.000u 239
+ 330.001u 255 370.000u 255 370.001u 15 390.000u 15
+ 390.001u 31 410.000u 31 410.001u 47 430.000u 47
+ 430.001u 63 450.000u 63 450.001u 79 470.000u 79
+ 470.001u 95 490.000u 95 490.001u 111 510.000u 111
+ 510.001u 127 530.000u 127 530.001u 143 550.000u 143
+ 550.001u 159 570.000u 159 570.001u 175 590.000u 175
+ 590.001u 191 610.000u 191 610.001u 207 630.000u 207
+ 630.001u 223 650.000u 223 650.001u 239 670.000u 239
+ 670.001u 255)
bcode0      code0_in    0  v = {high}*(floor((v(code_value)+0.5)/1)   - 2*floor((v(code_value)+0.5)/2))
bcode1      code1_in    0  v = {high}*(floor((v(code_value)+0.5)/2)   - 2*floor((v(code_value)+0.5)/4))
bcode2      code2_in    0  v = {high}*(floor((v(code_value)+0.5)/4)   - 2*floor((v(code_value)+0.5)/8))
bcode3      code3_in    0  v = {high}*(floor((v(code_value)+0.5)/8)   - 2*floor((v(code_value)+0.5)/16))
bcode4      code4_in    0  v = {high}*(floor((v(code_value)+0.5)/16)  - 2*floor((v(code_value)+0.5)/32))
bcode5      code5_in    0  v = {high}*(floor((v(code_value)+0.5)/32)  - 2*floor((v(code_value)+0.5)/64))
bcode6      code6_in    0  v = {high}*(floor((v(code_value)+0.5)/64)  - 2*floor((v(code_value)+0.5)/128))
bcode7      code7_in    0  v = {high}*(floor((v(code_value)+0.5)/128) - 2*floor((v(code_value)+0.5)/256))
venable     enable_in   0  pwl(0 0 15u 0 {15u+edge} {high})
vcathodic   cathodic_in 0  pwl(0 0 30u 0 {30u+edge} {high} 350u {high} {350u+edge} 0)
vanodic     anodic_in   0  pwl(0 0 370u 0 {370u+edge} {high} 690u {high} {690u+edge} 0)
vtest_low   test_low    0  0
vtest_high  test_high   0  {high}

* normal mode
xdrivers code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in test_low
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test vdrive 0 bench_drivers
xreference iref vref_supply bench_reference
xload electrode vmid vmid_source 0 bench_electrode
xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test osastim_channel

* test mode, load current read at its own vmid
xdrivers_test code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in test_high
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7
+ tcathodic tanodic tenable ttest vdrive 0 bench_drivers
xreference_test tiref vref_supply bench_reference
vmeter_test vmid_test tvmid 0
xvmid_test  vmid_test vmid_source 0 rppd w=10u l=3.6u b=0
xchannel_test vdd vdd_logic 0 tvmid tiref telectrode ttest_pin
+ tcode0 tcode1 tcode2 tcode3 tcode4 tcode5 tcode6 tcode7
+ tcathodic tanodic tenable ttest osastim_channel

* tester input on the pin, a high-impedance voltmeter and not part of the chip
ctester     ttest_pin   0  10p
rtester     ttest_pin   0  1g

.option method=gear reltol=1e-4 trtol=20
.control
save i(v.xload.vmeter) i(vmeter_test) v(ttest_pin) v(xchannel_test.xtest.load) v(tvmid)
tran 1u 692u

let lsb = 60e-6/255
let current_error = abs(abs(i(vmeter_test)) - abs(i(v.xload.vmeter)))/lsb
let sense_error = abs(v(ttest_pin) - v(xchannel_test.xtest.load))/(lsb*1e4)
let current_worst = 0
let sense_worst = 0
let step = 0
while step < 32
  let stop = 3e-05 + step*2e-05 + 2e-05
  if step > 15
    let stop = 0.00037000000000000005 + (step - 16)*2e-05 + 2e-05
  end
  let at = stop - 0.5e-6
  meas tran current_step find current_error at=$&at
  meas tran sense_step find sense_error at=$&at
  let current_worst = (current_worst + current_step + abs(current_worst - current_step))/2
  let sense_worst = (sense_worst + sense_step + abs(sense_worst - sense_step))/2
  let step = step + 1
end

* full-scale pin voltage against vmid, both phases
meas tran cathodic_pin find v(ttest_pin) at=0.0003495
meas tran anodic_pin find v(ttest_pin) at=0.0006895
meas tran vmid_level find v(tvmid) at=0.0006895
let cathodic_full_scale_v = vmid_level - cathodic_pin
let anodic_full_scale_v = anodic_pin - vmid_level
echo "cathodic_full_scale_v = $&cathodic_full_scale_v"
echo "anodic_full_scale_v = $&anodic_full_scale_v"
echo "current_error_lsb = $&current_worst"
echo "sense_error_lsb = $&sense_worst"
.endc
.end
