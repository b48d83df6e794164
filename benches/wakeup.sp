wakeup bench, seven wakes at code 255
* ---------------------------------------------------------------------------
* wakeup.sp   wake-up time after power-up and power-down
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}

* Wakes, each with its phase raised together with enable:
*   first      100 us after power-up, cathodic
*   cathodic   after 9.5 ms of power-down
*   anodic     after 9.5 ms of power-down
*   code       after 9.5 ms of power-down at code 0, code 255 set 5 us ahead, anodic
*   zero_cathodic  after 9.5 ms of power-down at gain 0, cathodic
*   zero_anodic    after 9.5 ms of power-down at gain 0, anodic
*   setting    after 9.5 ms of power-down at gain 0 and offset 0, gain 15
*              and offset 15 set 5 us ahead, anodic
.param t_first = 100u
.param t_cathodic = {t_first + 200u + 9.5m}
.param t_anodic = {t_cathodic + 200u + 9.5m}
.param t_code = {t_anodic + 200u + 9.5m}
.param t_zero_cathodic = {t_code + 200u + 9.5m}
.param t_zero_anodic = {t_zero_cathodic + 200u + 9.5m}
.param t_setting = {t_zero_anodic + 200u + 9.5m}
.param t_end = {t_setting + 200u}
.param edge = 1n

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* stimulus
vcode       code_in     0  pwl(0 {high} {t_anodic+201u} {high} {t_anodic+201u+edge} 0
+                              {t_code-5u} 0 {t_code-5u+edge} {high})
venable     enable_in   0  pwl(0 0
+ {t_first} 0 {t_first+edge} {high} {t_first+200u} {high} {t_first+200u+edge} 0
+ {t_cathodic} 0 {t_cathodic+edge} {high} {t_cathodic+200u} {high} {t_cathodic+200u+edge} 0
+ {t_anodic} 0 {t_anodic+edge} {high} {t_anodic+200u} {high} {t_anodic+200u+edge} 0
+ {t_code} 0 {t_code+edge} {high} {t_code+200u} {high} {t_code+200u+edge} 0
+ {t_zero_cathodic} 0 {t_zero_cathodic+edge} {high} {t_zero_cathodic+200u} {high} {t_zero_cathodic+200u+edge} 0
+ {t_zero_anodic} 0 {t_zero_anodic+edge} {high} {t_zero_anodic+200u} {high} {t_zero_anodic+200u+edge} 0
+ {t_setting} 0 {t_setting+edge} {high})
vcathodic   cathodic_in 0  pwl(0 0
+ {t_first} 0 {t_first+edge} {high} {t_first+200u} {high} {t_first+200u+edge} 0
+ {t_cathodic} 0 {t_cathodic+edge} {high} {t_cathodic+200u} {high} {t_cathodic+200u+edge} 0
+ {t_zero_cathodic} 0 {t_zero_cathodic+edge} {high} {t_zero_cathodic+200u} {high} {t_zero_cathodic+200u+edge} 0)
vanodic     anodic_in   0  pwl(0 0
+ {t_anodic} 0 {t_anodic+edge} {high} {t_anodic+200u} {high} {t_anodic+200u+edge} 0
+ {t_code} 0 {t_code+edge} {high} {t_code+200u} {high} {t_code+200u+edge} 0
+ {t_zero_anodic} 0 {t_zero_anodic+edge} {high} {t_zero_anodic+200u} {high} {t_zero_anodic+200u+edge} 0
+ {t_setting} 0 {t_setting+edge} {high})
vtest       test_in     0  0

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers

* gain 15 and offset 0, gain 0 after the code wake, gain 15 and offset 15
* before the last
vgain       gain_in     0  pwl(0 {high} {t_code+201u} {high} {t_code+201u+edge} 0
+                              {t_setting-5u} 0 {t_setting-5u+edge} {high})
voffset     offset_in   0  pwl(0 0 {t_setting-5u} 0 {t_setting-5u+edge} {high})
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

* Wake times come from the breakpoints
vmark_first    mark_first    0 {t_first}
vmark_cathodic mark_cathodic 0 {t_cathodic}
vmark_anodic   mark_anodic   0 {t_anodic}
vmark_code     mark_code     0 {t_code}
vmark_zero_cathodic mark_zero_cathodic 0 {t_zero_cathodic}
vmark_zero_anodic   mark_zero_anodic   0 {t_zero_anodic}
vmark_setting       mark_setting       0 {t_setting}

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter) v(xchannel.xgenerator.unit_gate) v(xchannel.bias_source1) v(xchannel.bias_cascode1)
save v(mark_first) v(mark_cathodic) v(mark_anodic) v(mark_code)
save v(mark_zero_cathodic) v(mark_zero_anodic) v(mark_setting)
* steps of up to 10 us through the quiet power-downs
tran 1u 58.51m 0 10u

let current = abs(i(v.xload.vmeter))
let line = v(xchannel.xgenerator.unit_gate)
let source1 = v(xchannel.bias_source1)
let cascode1 = v(xchannel.bias_cascode1)

* Current in the wake's own direction, sinking for cathodic and sourcing
* for anodic, and the gain of each wake
let signed = i(v.xload.vmeter)
let sign_first = 1
let sign_cathodic = 1
let sign_anodic = -1
let sign_code = -1
let sign_zero_cathodic = 1
let sign_zero_anodic = -1
let sign_setting = -1
let gain_zero_first = 0
let gain_zero_cathodic = 0
let gain_zero_anodic = 0
let gain_zero_code = 0
let gain_zero_zero_cathodic = 1
let gain_zero_zero_anodic = 1
let gain_zero_setting = 0

* settled values over the last 20 us of each wake's 200 us phase, and the
* largest current of either sign in each wake against its settled value,
* gain 15 and gain 0 apart
let worst = 0
let highest = 0
let highest_zero = 0
foreach wake first cathodic anodic code zero_cathodic zero_anodic setting
  let start = v(mark_$wake)[0]
  let settle_from = start + 180e-6
  let stop = start + 200e-6
  meas tran settled_$wake avg current from=$&settle_from to=$&stop
  meas tran line_final_$wake avg line from=$&settle_from to=$&stop
  meas tran source1_final_$wake avg source1 from=$&settle_from to=$&stop
  meas tran cascode1_final_$wake avg cascode1 from=$&settle_from to=$&stop
  let error_$wake = abs(current/settled_$wake - 1)
  let line_error_$wake = abs(line - line_final_$wake)
  let bit1_error_$wake = abs(source1 - source1_final_$wake) + abs(cascode1 - cascode1_final_$wake)
  let along_$wake = sign_$wake*signed
  meas tran band_$wake when error_$wake=0.01 cross=last from=$&start to=$&stop
  meas tran line_$wake when line_error_$wake=1m cross=last from=$&start to=$&stop
  meas tran bit1_$wake when bit1_error_$wake=2m cross=last from=$&start to=$&stop
  meas tran peak_$wake max current from=$&start to=$&stop
  meas tran forward_$wake max along_$wake from=$&start to=$&stop
  meas tran reverse_$wake min along_$wake from=$&start to=$&stop
  let time_$wake = 1e6*(band_$wake - start)
  let line_us_$wake = 1e6*(line_$wake - start)
  let bit1_us_$wake = 1e6*(bit1_$wake - start)
  let value = time_$wake
  echo "time_us_$wake = $&value"
  let value = line_us_$wake
  echo "line_us_$wake = $&value"
  let value = bit1_us_$wake
  echo "bit1_us_$wake = $&value"
  let value = 100*forward_$wake/settled_$wake
  echo "forward_pct_$wake = $&value"
  let value = -100*reverse_$wake/settled_$wake
  echo "reverse_pct_$wake = $&value"
  let value = 100*peak_$wake/settled_$wake
  echo "peak_pct_$wake = $&value"
  if gain_zero_$wake = 1
    let highest_zero = (highest_zero + value + abs(highest_zero - value))/2
  else
    let highest = (highest + value + abs(highest - value))/2
  end
  let value = time_$wake
  let worst = (worst + value + abs(worst - value))/2
end
echo "time_us = $&worst"
echo "peak_pct = $&highest"
echo "peak_zero_pct = $&highest_zero"

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat current line v(mark_first) v(mark_cathodic)
.endc
.end
