gain_zero bench, full scale of both phases at gain 0
* ---------------------------------------------------------------------------
* gain_zero.sp   full scale and phase mismatch at gain 0
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}
.csparam high = {high}

* supplies and inputs held, so that each phase is one operating point
vdd         vdd         0  {vdd}
vdd_logic   vdd_logic   0  {vdd_logic}
vref_supply vref_supply 0  {vdd}
vmid        vmid_source 0  {vdd/2}

vcode       code_in     0  {high}
venable     enable_in   0  {high}
vcathodic   cathodic_in 0  {high}
vanodic     anodic_in   0  0
vtest       test_in     0  0
vsetting    setting_in  0  0

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers
xsettings setting_in setting_in setting_in setting_in setting_in setting_in setting_in setting_in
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
let cathodic_current = 0
let anodic_current = 0
op
let cathodic_current = abs(i(v.xload.vmeter))
destroy

alter vcathodic dc = 0
alter vanodic dc = $&high
op
let anodic_current = abs(i(v.xload.vmeter))

let cathodic_ua = 1e6*cathodic_current
let anodic_ua = 1e6*anodic_current
let mismatch_pct = 100*abs(anodic_current/cathodic_current - 1)
echo "cathodic_ua = $&cathodic_ua"
echo "anodic_ua = $&anodic_ua"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
