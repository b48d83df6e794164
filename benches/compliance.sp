compliance bench, full scale against a forced electrode
* ---------------------------------------------------------------------------
* compliance.sp   full-scale drift over the electrode range
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid        0  pwl(0 0 1u {vdd/2})

* Code 255. Cathodic from 30 us with the electrode at vdd/2, ramped to
* 0.7 V over 200 us from 60 us. Anodic from 300 us, ramped to vdd - 0.7 V
* from 340 us. A slow ramp keeps the pad's displacement current below 5 nA.
.param edge = 1n
vcode       code_in     0  {high}
venable     enable_in   0  pwl(0 0 15u 0 {15u+edge} {high})
vcathodic   cathodic_in 0  pwl(0 0 30u 0 {30u+edge} {high} 280u {high} {280u+edge} 0)
vanodic     anodic_in   0  pwl(0 0 300u 0 {300u+edge} {high})
vtest       test_in     0  0

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers

* gain 15, offset 0
vgain       gain_in     0  {high}
voffset     offset_in   0  0
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference

* forced electrode
vforce      force       0  pwl(0 0 1u {vdd/2} 60u {vdd/2} 260u 0.7 280u 0.7 290u {vdd/2}
+                              340u {vdd/2} 540u {vdd - 0.7})
vmeter      force       electrode 0

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

.option method=gear reltol=1e-5 itl4=100
.control
save i(vmeter) v(electrode)
tran 0.2u 545u

let current = abs(i(vmeter))
meas tran cathodic_start avg current from=50u to=60u
meas tran cathodic_low min current from=60u to=265u
meas tran cathodic_high max current from=60u to=265u
meas tran anodic_start avg current from=330u to=340u
meas tran anodic_low min current from=340u to=545u
meas tran anodic_high max current from=340u to=545u

let cathodic_ua = 1e6*cathodic_start
let anodic_ua = 1e6*anodic_start
let cathodic_down = 100*abs(cathodic_low/cathodic_start - 1)
let cathodic_up = 100*abs(cathodic_high/cathodic_start - 1)
let anodic_down = 100*abs(anodic_low/anodic_start - 1)
let anodic_up = 100*abs(anodic_high/anodic_start - 1)
let cathodic_pct = (cathodic_down + cathodic_up + abs(cathodic_down - cathodic_up))/2
let anodic_pct = (anodic_down + anodic_up + abs(anodic_down - anodic_up))/2
let drift_pct = (anodic_pct + cathodic_pct + abs(anodic_pct - cathodic_pct))/2
echo "cathodic_ua = $&cathodic_ua"
echo "anodic_ua = $&anodic_ua"
echo "cathodic_drift_pct = $&cathodic_pct"
echo "anodic_drift_pct = $&anodic_pct"
echo "drift_pct = $&drift_pct"

* curve for the datasheet
let electrode = v(electrode)
set wr_singlescale
set wr_vecnames
wrdata compliance.dat current electrode
.endc
.end
