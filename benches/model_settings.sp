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

* supplies and inputs held, so that each setting is one operating point
vdd         vdd         0  {vdd}
vdd_logic   vdd_logic   0  {vdd_logic}
vref_supply vref_supply 0  {vdd}
vmid        vmid_source 0  {vdd/2}

vcode       code_in     0  {high}
venable     enable_in   0  {high}
vcathodic   cathodic_in 0  {high}
vanodic     anodic_in   0  0
vtest       test_in     0  0
vgain       gain_in     0  0
voffset     offset_in   0  0

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference_static
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

* Every operating point goes through gmin stepping, and some settings and
* seeds need far more than its default 50 iterations a step.
.option method=gear reltol=1e-4 itl4=100 itl2=500
.control
* gain 0, offset 0
op
let current = abs(i(v.xload.vmeter))
echo "R gain_zero_cathodic $&current"
alter @vcathodic[dc] = 0
alter @vanodic[dc] = high
op
let current = abs(i(v.xload.vmeter))
echo "R gain_zero_anodic $&current"

* gain 15, offset 15
alter @vgain[dc] = high
alter @voffset[dc] = high
op
let current = abs(i(v.xload.vmeter))
echo "R largest_anodic $&current"
alter @vcathodic[dc] = high
alter @vanodic[dc] = 0
op
let current = abs(i(v.xload.vmeter))
echo "R largest_cathodic $&current"
.endc
.end
