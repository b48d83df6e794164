gain bench, code-255 current at every gain in both phases
* ---------------------------------------------------------------------------
* gain.sp   full scale against the gain setting, from operating points
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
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
vcathodic   cathodic_in 0  0
vanodic     anodic_in   0  0
vtest       test_in     0  0
vgain0      gain0_in    0  0
vgain1      gain1_in    0  0
vgain2      gain2_in    0  0
vgain3      gain3_in    0  0
voffset     offset_in   0  0

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers
xsettings gain0_in gain1_in gain2_in gain3_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference_static
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

.option method=gear reltol=1e-4 itl4=100
.options acct
.control
alter vcathodic dc = $&high
op
print abs(i(v.xload.vmeter))
rusage time
.endc
.end
