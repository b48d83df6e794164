edge_charge bench, charge of the spikes at the phase edges
* ---------------------------------------------------------------------------
* edge_charge.sp   spike charges at phase edges, codes 255 and 90
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include ../benches/bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* ---------------------------------------------------------------------------
* Pulses
* ---------------------------------------------------------------------------
* Two biphasic pulses, each with enable 25 us ahead, 25 us cathodic, 10 us
* gap and 25 us anodic, and enable low 5 us after. The code changes from
* 255 to 90 in the power-down between them. The phases are as short as the
* phase_start bench's, because every nanosecond costs a time step, and each
* spike is set against the charge of a 100 us phase at the settled current.
.param phase = 25u
.param gap   = 10u
.param wake1 = 15u
.param c1    = {wake1 + 25u}
.param a1    = {c1 + phase + gap}
.param down1 = {a1 + phase + 5u}
.param wake2 = {down1 + 20u}
.param c2    = {wake2 + 25u}
.param a2    = {c2 + phase + gap}
.param down2 = {a2 + phase + 5u}
.param stop  = {down2 + 1u}
.csparam width = {phase}
.csparam reference_width = 100u
.csparam stop  = {stop}

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* stimulus, code 90 is 0101 1010
vcode_set   code_set    0  {high}
vcode_clear code_clear  0  pwl(0 {high} {down1 + 5u} {high} {down1 + 5u + edge} 0)
venable     enable_in   0  pwl(0 0 {wake1} 0 {wake1 + edge} {high} {down1} {high} {down1 + edge} 0
+                              {wake2} 0 {wake2 + edge} {high} {down2} {high} {down2 + edge} 0)
vcathodic   cathodic_in 0  pwl(0 0 {c1} 0 {c1 + edge} {high} {c1 + phase} {high} {c1 + phase + edge} 0
+                              {c2} 0 {c2 + edge} {high} {c2 + phase} {high} {c2 + phase + edge} 0)
vanodic     anodic_in   0  pwl(0 0 {a1} 0 {a1 + edge} {high} {a1 + phase} {high} {a1 + phase + edge} 0
+                              {a2} 0 {a2 + edge} {high} {a2 + phase} {high} {a2 + phase + edge} 0)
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
xsteps_up bench_steps until=3u
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

vmark_c1 mark_c1 0 {c1}
vmark_a1 mark_a1 0 {a1}
vmark_c2 mark_c2 0 {c2}
vmark_a2 mark_a2 0 {a2}

* ---------------------------------------------------------------------------
* Simulation
* ---------------------------------------------------------------------------
.option method=gear reltol=1e-4 itl4=100

.control
save i(v.xload.vmeter) v(mark_c1) v(mark_a1) v(mark_c2) v(mark_a2)
tran 1n $&stop 0 1n

* current in the phase's own direction, sinking for cathodic
let sign_c1 = 1
let sign_c2 = 1
let sign_a1 = -1
let sign_a2 = -1

* Windows
* start  the first 200 ns of the phase, current against the phase only
* end    from the phase input's falling edge until the current stays under
*        1 % of the phase current, within 2 us; the excess is the part
*        above the phase current
foreach name c1 a1 c2 a2
  let start = v(mark_$name)[0]
  let start_end = start + 200e-9
  let phase_end = start + width
  let settle_from = phase_end - 5e-6
  let end_limit = phase_end + 2e-6
  let current = sign_$name*i(v.xload.vmeter)
  let against = (abs(current) - current)/2
  meas tran settled_$name avg current from=$&settle_from to=$&phase_end
  meas tran against_peak_$name max against from=$&start to=$&start_end
  meas tran against_$name integ against from=$&start to=$&start_end
  let threshold = 0.01*settled_$name
  meas tran released_$name when current=$&threshold cross=last from=$&phase_end to=$&end_limit
  let released = released_$name
  let excess = (current - settled_$name + abs(current - settled_$name))/2
  meas tran release_$name integ current from=$&phase_end to=$&released
  meas tran excess_$name integ excess from=$&phase_end to=$&released
  meas tran release_peak_$name max current from=$&phase_end to=$&released

  let phase_charge = settled_$name*reference_width
  let value = 1e6*settled_$name
  echo "phase_ua_$name = $&value"
  let value = 1e12*phase_charge
  echo "phase_pc_$name = $&value"
  let value = 1e6*against_peak_$name
  echo "start_peak_ua_$name = $&value"
  let value = 1e12*against_$name
  echo "start_pc_$name = $&value"
  let value = 1e6*against_$name/phase_charge
  echo "start_ppm_$name = $&value"
  let value = 1e9*(released_$name - phase_end)
  echo "release_ns_$name = $&value"
  let value = 100*release_peak_$name/settled_$name
  echo "release_peak_pct_$name = $&value"
  let value = 1e12*release_$name
  echo "release_pc_$name = $&value"
  let value = 1e6*release_$name/phase_charge
  echo "release_ppm_$name = $&value"
  let value = 1e12*excess_$name
  echo "excess_pc_$name = $&value"
  let value = 1e6*excess_$name/phase_charge
  echo "excess_ppm_$name = $&value"
end

* electrode current for plots of the edges
set wr_singlescale
set wr_vecnames
let electrode_ua = 1e6*i(v.xload.vmeter)
wrdata edge_charge.dat electrode_ua
.endc
.end
