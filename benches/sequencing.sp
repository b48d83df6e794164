sequencing bench, supply order, loss of the logic supply and power-up latch states
* ---------------------------------------------------------------------------
* sequencing.sp   electrode current and latch states through supply events
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* vdd rises over 10 us with the logic supply absent and every input asked
* high. The logic supply comes up at 100 us, enable rises at 120 us and
* cathodic at 140 us, code 255. The logic supply falls to zero from 300 us
* to 310 us while every input is still driven high.
*
* Three more runs ramp vdd over 1 us, 10 us and 1 ms with the logic supply
* absent and every input low, so that nothing but its preset sets each code,
* gain and offset latch. Each latch is read 20 us after vdd is up. A control
* output counts as raised if it is above half of vdd at any time from when
* vdd passes 1 V, where every hv device can conduct, until then.
.param ramp     = 10u
.param logic_on = 100u
.param inputs   = {high}

vdd         vdd         0  pwl(0 0 {ramp} {vdd})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 {ramp} {vdd/2})
vdd_logic   vdd_logic   0  pwl(0 0 {logic_on} 0 {logic_on+10u} {vdd_logic}
+                              {logic_on+200u} {vdd_logic} {logic_on+210u} 0)

vcode       code_in     0  {inputs}
venable     enable_in   0  pwl(0 {inputs} {logic_on} {inputs} {logic_on+edge} 0
+                              {logic_on+20u} 0 {logic_on+20u+edge} {inputs})
vcathodic   cathodic_in 0  pwl(0 {inputs} {logic_on} {inputs} {logic_on+edge} 0
+                              {logic_on+40u} 0 {logic_on+40u+edge} {inputs})
vanodic     anodic_in   0  0
vtest       test_in     0  0

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers

* gain 15, offset 0
vgain       gain_in     0  {inputs}
voffset     offset_in   0  0
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference
* The slow run stopped with a time step too small at code1 as vdd_logic
* fell at 303 us without breakpoints there, and ran through both supply
* rises without them.
xsteps_lost   bench_steps from={logic_on+200u} until=12u
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

.option method=gear reltol=1e-4 itl4=100
.control
set latches = ( bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
+ gain_bit0 gain_bit1 gain_bit2 gain_bit3 offset_bit0 offset_bit1 offset_bit2 offset_bit3 )
save i(v.xload.vmeter) v(vdd)
foreach latch $latches
  save v(xchannel.$latch) v(xchannel.{$latch}_b)
end
set controls = ( en cat ano tst )
foreach control $controls
  save v(xchannel.$control)
end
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

* power-up states
* Each run makes a new plot, so the totals are kept in variables.
alterparam inputs = 0
alterparam logic_on = 1
set worst = 0
set raised_worst = 0
foreach ramp_us 1 10 1000
  let ramp = $ramp_us*1e-6
  alterparam ramp = $&ramp
  let read_at = ramp + 20e-6
  let print_step = read_at/1000
  let run_end = read_at + print_step
  set read_at = $&read_at
  set print_step = $&print_step
  set run_end = $&run_end
  reset
  tran $print_step $run_end
  meas tran vdd_up find v(vdd) at=$read_at
  let count = 0
  foreach latch $latches
    meas tran true_v find v(xchannel.$latch) at=$read_at
    meas tran complement_v find v(xchannel.{$latch}_b) at=$read_at
    if complement_v - true_v < vdd_up/2
      let count = count + 1
    end
  end
  echo "latches_not_at_zero_{$ramp_us}us = $&count"
  let worst = ($worst + count + abs($worst - count))/2
  set worst = $&worst
  meas tran working_at when v(vdd)=1
  let raised = 0
  foreach control $controls
    let excess = v(xchannel.$control) - v(vdd)/2
    meas tran excess_v max excess from=$&working_at to=$read_at
    if excess_v > 0
      let raised = raised + 1
    end
  end
  echo "controls_raised_{$ramp_us}us = $&raised"
  let raised_worst = ($raised_worst + raised + abs($raised_worst - raised))/2
  set raised_worst = $&raised_worst
end
echo "latches_not_at_zero = $worst"
echo "controls_raised = $raised_worst"
.endc
.end
