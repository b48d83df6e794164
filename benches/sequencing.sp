sequencing bench, supply order and loss of the logic supply
* ---------------------------------------------------------------------------
* sequencing.sp   electrode current through supply events
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* vdd rises over 10 us with the logic supply absent and every input asked
* high. The logic supply comes up at 100 us, enable rises at 120 us and
* cathodic at 140 us, code 255. The logic supply falls to zero from 300 us
* to 310 us while every input is still driven high.
vdd         vdd         0  pwl(0 0 10u {vdd})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 10u {vdd/2})
vdd_logic   vdd_logic   0  pwl(0 0 100u 0 110u {vdd_logic} 300u {vdd_logic} 310u 0)

vcode       code_in     0  {high}
venable     enable_in   0  pwl(0 {high} 100u {high} {100u+edge} 0 120u 0 {120u+edge} {high})
vcathodic   cathodic_in 0  pwl(0 {high} 100u {high} {100u+edge} 0 140u 0 {140u+edge} {high})
vanodic     anodic_in   0  0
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
* The slow run stopped with a time step too small at code1 as vdd_logic
* fell at 303 us without breakpoints there, and ran through both supply
* rises without them.
xsteps_lost   bench_steps from=300u until=12u
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter)
tran 0.2u 340u

let current = i(v.xload.vmeter)
meas tran power_up_a find current at=30u
meas tran phase_a avg current from=280u to=300u
meas tran logic_lost_a find current at=330u
let power_up_na = 1e9*abs(power_up_a)
let logic_lost_na = 1e9*abs(logic_lost_a)
let phase_ua = 1e6*phase_a
let electrode_na = (power_up_na + logic_lost_na + abs(power_up_na - logic_lost_na))/2
echo "power_up_na = $&power_up_na"
echo "phase_ua = $&phase_ua"
echo "logic_lost_na = $&logic_lost_na"
echo "electrode_na = $&electrode_na"
.endc
.end
