gain_zero bench, full scale of both phases at gain 0
* ---------------------------------------------------------------------------
* gain_zero.sp   full scale and phase mismatch at gain 0
* ---------------------------------------------------------------------------

* A transient from power-up and not an operating point, because one or two
* of 20 mismatch seeds found no operating point at gain 0 (failures
* document, section 2.20).
.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* stimulus: wake at 5 us, cathodic 25 to 55 us, anodic 60 to 90 us
vcode       code_in     0  {high}
vtest       test_in     0  0
venable     enable_in   0  pwl(0 0 5u 0 5.001u {high})
vcathodic   cathodic_in 0  pwl(0 0 25u 0 25.001u {high} 55u {high} 55.001u 0)
vanodic     anodic_in   0  pwl(0 0 60u 0 60.001u {high} 90u {high} 90.001u 0)

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers

* gain 0, offset 0
vgain       gain_in     0  0
voffset     offset_in   0  0
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter)
tran 0.2u 92u
meas tran cathodic_a avg i(v.xload.vmeter) from=45u to=55u
meas tran anodic_a avg i(v.xload.vmeter) from=80u to=90u
let cathodic_ua = 1e6*cathodic_a
let anodic_ua = -1e6*anodic_a
let mismatch_pct = 100*abs(anodic_ua - cathodic_ua)/cathodic_ua
echo "cathodic_ua = $&cathodic_ua"
echo "anodic_ua = $&anodic_ua"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
