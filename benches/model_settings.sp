model settings, code 255 at gain 0 and at gain 15 with offset 15, both phases
* ---------------------------------------------------------------------------
* model_settings.sp   phase currents at the end settings of gain and offset
* ---------------------------------------------------------------------------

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
.csparam high = {high}

* A transient from power-up, because an operating point of the transistor
* channel found no solution at the fast corner (failures document, section
* 2.20). Each setting is read over 5 us, 25 us into its phase or after the
* settings change.

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* gain 0 and offset 0 in both phases, then gain 15 and offset 15 from 72 us
vcode       code_in     0  {high}
vtest       test_in     0  0
venable     enable_in   0  pwl(0 0 5u 0 5.001u {high})
vcathodic   cathodic_in 0  pwl(0 0 10u 0 10.001u {high} 40u {high} 40.001u 0 99u 0 99.001u {high})
vanodic     anodic_in   0  pwl(0 0 42u 0 42.001u {high} 97u {high} 97.001u 0)
vgain       gain_in     0  pwl(0 0 72u 0 72.001u {high})
voffset     offset_in   0  pwl(0 0 72u 0 72.001u {high})

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference

* The first wake can stop a transient where the generator's cascodes start
* (pending list, first_wake_stop), and this deck stopped there at the slow
* corner, so the step is held short over that wake too.
xsteps_wake bench_steps from=5u until=5u
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter)
tran 0.5u 124u
let magnitude = abs(i(v.xload.vmeter))
meas tran current avg magnitude from=30u to=35u
echo "R gain_zero_cathodic $&current"
meas tran current avg magnitude from=62u to=67u
echo "R gain_zero_anodic $&current"
meas tran current avg magnitude from=92u to=97u
echo "R largest_anodic $&current"
meas tran current avg magnitude from=119u to=124u
echo "R largest_cathodic $&current"
.endc
.end
