supply bench, active power and power-down current
* ---------------------------------------------------------------------------
* supply.sp   active power and power-down current
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* Code 255 at gain 15. Cathodic 40 to 240 us, anodic 260 to 460 us at
* offset 0, then 9.5 ms of power-down with every control input low. Offset
* 15 is set 5 us before a second wake, whose anodic phase runs at the
* largest setting. Enable drops at its end while anodic stays high and
* cathodic and test rise, for another 9.5 ms of power-down with all sixteen
* code, gain and offset inputs high.
.param t_down1 = 480u
.param t_wake2 = {t_down1 + 9.5m}
.param t_down2 = {t_wake2 + 220u}
.param t_end = {t_down2 + 9.5m}

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* stimulus
vcode       code_in     0  {high}
venable     enable_in   0  pwl(0 0 20u 0 {20u+edge} {high} {t_down1} {high} {t_down1+edge} 0
+                              {t_wake2} 0 {t_wake2+edge} {high} {t_down2} {high} {t_down2+edge} 0)
vcathodic   cathodic_in 0  pwl(0 0 40u 0 {40u+edge} {high} 240u {high} {240u+edge} 0
+                              {t_down2} 0 {t_down2+edge} {high})
vanodic     anodic_in   0  pwl(0 0 260u 0 {260u+edge} {high} 460u {high} {460u+edge} 0
+                              {t_wake2+20u} 0 {t_wake2+20u+edge} {high})
vtest       test_in     0  pwl(0 0 {t_down2} 0 {t_down2+edge} {high})

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers

* gain 15, offset 0 and then 15
vgain       gain_in     0  {high}
voffset     offset_in   0  pwl(0 0 {t_wake2-5u} 0 {t_wake2-5u+edge} {high})
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

vmark_down1 mark_down1 0 {t_down1}
vmark_down2 mark_down2 0 {t_down2}

.option method=gear reltol=1e-4 itl4=100
.control
save i(vdd) i(vdd_logic) v(vdd) v(vdd_logic) v(mark_down1) v(mark_down2)
* steps of up to 10 us through the quiet power-downs
tran 1u 19.7m 0 10u

* active power from both channel supplies
let power = -i(vdd)*v(vdd) - i(vdd_logic)*v(vdd_logic)
meas tran cathodic_w avg power from=40u to=240u
meas tran anodic_w avg power from=260u to=460u
let cathodic_mw = 1e3*cathodic_w
let anodic_mw = 1e3*anodic_w
let active_mw = (cathodic_mw + anodic_mw + abs(cathodic_mw - anodic_mw))/2
echo "cathodic_mw = $&cathodic_mw"
echo "anodic_mw = $&anodic_mw"
echo "active_mw = $&active_mw"

* active power at the largest setting, anodic at offset 15
let largest_from = v(mark_down2)[0] - 180e-6
let largest_to = v(mark_down2)[0]
meas tran largest_w avg power from=$&largest_from to=$&largest_to
let largest_mw = 1e3*largest_w
echo "largest_mw = $&largest_mw"

* power-down from both channel supplies, last 1 ms of each 9.5 ms, the
* first ending ahead of the offset change
let down1_end = v(mark_down1)[0] + 9.5e-3 - 10e-6
let down1_from = down1_end - 1e-3
let down2_end = v(mark_down2)[0] + 9.5e-3
let down2_from = down2_end - 1e-3
let channel_current = -i(vdd)
let logic_current = -i(vdd_logic)
meas tran inputs_low_vdd_a avg channel_current from=$&down1_from to=$&down1_end
meas tran inputs_low_logic_a avg logic_current from=$&down1_from to=$&down1_end
meas tran inputs_high_vdd_a avg channel_current from=$&down2_from to=$&down2_end
meas tran inputs_high_logic_a avg logic_current from=$&down2_from to=$&down2_end
let inputs_low_na = 1e9*(inputs_low_vdd_a + inputs_low_logic_a)
let inputs_high_na = 1e9*(inputs_high_vdd_a + inputs_high_logic_a)
let inputs_low_logic_na = 1e9*inputs_low_logic_a
let inputs_high_logic_na = 1e9*inputs_high_logic_a
let power_down_na = (inputs_low_na + inputs_high_na + abs(inputs_low_na - inputs_high_na))/2
echo "power_down_inputs_low_na = $&inputs_low_na"
echo "power_down_inputs_high_na = $&inputs_high_na"
echo "power_down_logic_inputs_low_na = $&inputs_low_logic_na"
echo "power_down_logic_inputs_high_na = $&inputs_high_logic_na"
echo "power_down_na = $&power_down_na"
.endc
.end
