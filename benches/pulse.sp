pulse bench, two biphasic pulses at codes 255 and 90
* ---------------------------------------------------------------------------
* pulse.sp   charge of two biphasic pulses
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* Each pulse: enable 20 us ahead, 500 us cathodic, 20 us gap, 500 us anodic,
* enable low 1 us after. The code changes from 255 to 90 in the power-down.
.param t_wake1 = 50u
.param t_wake2 = 1.3m
.param phase = 500u
.param gap = 20u
.param c1 = {t_wake1 + 20u}
.param a1 = {c1 + phase + gap}
.param c2 = {t_wake2 + 20u}
.param a2 = {c2 + phase + gap}

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* stimulus, code 90 is 0101 1010
vcode_set   code_set    0  {high}
vcode_clear code_clear  0  pwl(0 {high} 1.2m {high} {1.2m+edge} 0)
venable     enable_in   0  pwl(0 0 {t_wake1} 0 {t_wake1+edge} {high} {a1+phase+1u} {high} {a1+phase+1u+edge} 0
+                              {t_wake2} 0 {t_wake2+edge} {high} {a2+phase+1u} {high} {a2+phase+1u+edge} 0)
vcathodic   cathodic_in 0  pwl(0 0 {c1} 0 {c1+edge} {high} {c1+phase} {high} {c1+phase+edge} 0
+                              {c2} 0 {c2+edge} {high} {c2+phase} {high} {c2+phase+edge} 0)
vanodic     anodic_in   0  pwl(0 0 {a1} 0 {a1+edge} {high} {a1+phase} {high} {a1+phase+edge} 0
+                              {a2} 0 {a2+edge} {high} {a2+phase} {high} {a2+phase+edge} 0)
vtest       test_in     0  0

xdrivers code_clear code_set code_clear code_set code_set code_clear code_set code_clear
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

vmark_c1 mark_c1 0 {c1}
vmark_a1 mark_a1 0 {a1}
vmark_c2 mark_c2 0 {c2}
vmark_a2 mark_a2 0 {a2}

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter) v(vdd)
save v(mark_c1) v(mark_a1) v(mark_c2) v(mark_a2)
save v(xchannel.en) v(xchannel.en_b) v(xchannel.cat_on) v(xchannel.cat_on_b)
save v(xchannel.ano_on) v(xchannel.ano_on_b) v(xchannel.tst) v(xchannel.tst_b)
save v(xchannel.bit0) v(xchannel.bit0_b) v(xchannel.bit7) v(xchannel.bit7_b)
tran 0.5u 2.4m

* charge of each phase against code/255 x 60 uA x 500 us, tail of 20 us
let current = i(v.xload.vmeter)
let worst = 0
foreach name c1 a1 c2 a2
  let start = v(mark_$name)[0]
  let stop = start + 520e-6
  meas tran charge_$name integ current from=$&start to=$&stop
end
let q255 = 60e-6*500e-6
let q90 = 90/255*q255
let error_c1 = 100*abs(charge_c1/q255 - 1)
let error_a1 = 100*abs(-charge_a1/q255 - 1)
let error_c2 = 100*abs(charge_c2/q90 - 1)
let error_a2 = 100*abs(-charge_a2/q90 - 1)
foreach name c1 a1 c2 a2
  let value = error_$name
  echo "error_pct_$name = $&value"
  let worst = (worst + value + abs(worst - value))/2
end
echo "charge_error_pct = $&worst"

* largest gate voltage seen by an hv device, from the full-swing nets to either rail
let gate_max = 0
foreach net en en_b cat_on cat_on_b ano_on ano_on_b tst tst_b bit0 bit0_b bit7 bit7_b
  let to_vss = vecmax(v(xchannel.$net))
  let to_vdd = vecmax(v(vdd) - v(xchannel.$net))
  let gate_max = (gate_max + to_vss + abs(gate_max - to_vss))/2
  let gate_max = (gate_max + to_vdd + abs(gate_max - to_vdd))/2
end
echo "hv_gate_max_v = $&gate_max"

set wr_singlescale
set wr_vecnames
let electrode_ua = 1e6*current
wrdata pulse.dat electrode_ua
.endc
.end
