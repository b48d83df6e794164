full_scale bench, code 255 in both phases
* ---------------------------------------------------------------------------
* full_scale.sp   full-scale current of both phases
* ---------------------------------------------------------------------------

* Every cell is included, so that the deck also serves the core's own
* configuration, which lists the core alone. Signoff replaces the copies of
* the cells that a configuration lists.
.include ../cells/osastim_channel.spice
.include ../cells/level_shifter.spice
.include ../cells/control_shifter.spice
.include ../cells/phase_control.spice
.include ../cells/gate_switch.spice
.include ../cells/multibias_generator.spice
.include ../cells/multibias_core.spice
.include ../cells/output_stage.spice
.include ../cells/gain_prescaler.spice
.include ../cells/offset_dac.spice
.include ../cells/test_path.spice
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

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter)
tran 0.2u 92u
meas tran cathodic_a avg i(v.xload.vmeter) from=45u to=55u
meas tran anodic_a avg i(v.xload.vmeter) from=80u to=90u
let cathodic_ua = 1e6*cathodic_a
let anodic_ua = -1e6*anodic_a
let mismatch_pct = 100*abs(anodic_ua - cathodic_ua)/cathodic_ua
let cathodic_error = 100*abs(cathodic_ua/60 - 1)
let anodic_error = 100*abs(anodic_ua/60 - 1)
let error_pct = (cathodic_error + anodic_error + abs(cathodic_error - anodic_error))/2
echo "cathodic_ua = $&cathodic_ua"
echo "anodic_ua = $&anodic_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "error_pct = $&error_pct"
.endc
.end
