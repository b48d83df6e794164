phase_start bench, electrode current at the start of each phase
* ---------------------------------------------------------------------------
* phase_start.sp   overshoot at each phase start, three settings
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* Three pulses, each with enable 25 us ahead, 25 us cathodic, 10 us gap and
* 25 us anodic: code 255 and code 90 at gain 15, then code 255 at gain 0.
* Code and gain change in the power-down before each pulse. The run ends
* 5 us after the third anodic phase, at 325 us.
.param phase = 25u
.param gap = 10u
.param wake1 = 15u
.param c1 = {wake1 + 25u}
.param a1 = {c1 + phase + gap}
.param down = {a1 + phase + 5u}
.param wake2 = {down + 20u}
.param c2 = {wake2 + 25u}
.param a2 = {c2 + phase + gap}
.param down2 = {a2 + phase + 5u}
.param wake3 = {down2 + 20u}
.param c3 = {wake3 + 25u}
.param a3 = {c3 + phase + gap}

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* stimulus, code 90 is 0101 1010
vcode_set   code_set    0  {high}
vcode_clear code_clear  0  pwl(0 {high} {down + 5u} {high} {down + 5u + edge} 0
+                              {down2 + 5u} 0 {down2 + 5u + edge} {high})
venable     enable_in   0  pwl(0 0 {wake1} 0 {wake1 + edge} {high} {down} {high} {down + edge} 0
+                              {wake2} 0 {wake2 + edge} {high} {down2} {high} {down2 + edge} 0
+                              {wake3} 0 {wake3 + edge} {high})
vcathodic   cathodic_in 0  pwl(0 0 {c1} 0 {c1 + edge} {high} {c1 + phase} {high} {c1 + phase + edge} 0
+                              {c2} 0 {c2 + edge} {high} {c2 + phase} {high} {c2 + phase + edge} 0
+                              {c3} 0 {c3 + edge} {high} {c3 + phase} {high} {c3 + phase + edge} 0)
vanodic     anodic_in   0  pwl(0 0 {a1} 0 {a1 + edge} {high} {a1 + phase} {high} {a1 + phase + edge} 0
+                              {a2} 0 {a2 + edge} {high} {a2 + phase} {high} {a2 + phase + edge} 0
+                              {a3} 0 {a3 + edge} {high} {a3 + phase} {high} {a3 + phase + edge} 0)
vtest       test_in     0  0

xdrivers code_clear code_set code_clear code_set code_set code_clear code_set code_clear
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers

* gain 15, then gain 0 for the third pulse, offset 0
vgain       gain_in     0  pwl(0 {high} {down2 + 5u} {high} {down2 + 5u + edge} 0)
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
vmark_c3 mark_c3 0 {c3}
vmark_a3 mark_a3 0 {a3}

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter) v(mark_c1) v(mark_a1) v(mark_c2) v(mark_a2) v(mark_c3) v(mark_a3)
* The step is held to 100 ns, and each 1 ns input edge is a breakpoint of
* its own. A 10 ns limit read the worst peak 0.37 points lower at the
* typical corner and took about four times the CPU (failures document,
* section 2.24).
tran 10n 325u 0 100n

* Current in the phase's own direction, sinking for cathodic and sourcing
* for anodic. Each peak is taken over the first 20 us, against the mean of
* the phase's last 5 us. The peak in the 2 us after the phase ends is
* printed beside it.
let sign_c1 = 1
let sign_c2 = 1
let sign_a1 = -1
let sign_a2 = -1
let sign_c3 = 1
let sign_a3 = -1
let worst = 0
foreach name c1 a1 c2 a2 c3 a3
  let start = v(mark_$name)[0]
  let window = start + 20e-6
  let settle_from = start + 20e-6
  let stop = start + 25e-6
  let current = sign_$name*i(v.xload.vmeter)
  meas tran settled_$name avg current from=$&settle_from to=$&stop
  meas tran peak_$name max current from=$&start to=$&window
  let value = 100*peak_$name/settled_$name
  echo "peak_pct_$name = $&value"
  let worst = (worst + value + abs(worst - value))/2
  let release = stop + 2e-6
  meas tran release_$name max current from=$&stop to=$&release
  let value = 100*release_$name/settled_$name
  echo "release_peak_pct_$name = $&value"
end
echo "peak_pct = $&worst"
.endc
.end
