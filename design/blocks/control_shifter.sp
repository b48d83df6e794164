* ---------------------------------------------------------------------------
* control_shifter.sp   delay, edges and idle current of the control shifter
* ---------------------------------------------------------------------------

vdd       vdd       0 {vdd}
vlogic    vdd_logic 0 {vdd_logic}
vlogic_in vdd_drive 0 {vdd_logic}

* stimulus
vcode  code      0 pwl(0 0 2u 0 2.001u {vdd_logic} 6u {vdd_logic} 6.001u 0 11u 0 11.001u {vdd_logic})
vallow allow_src 0 pwl(0 {vdd} 10u {vdd} 10.001u 0 16u 0 16.001u {vdd})
xdrive in    code      vdd_drive 0 sg13g2_buf_1
xallow allow_src allow 0         rppd w=1u l=4u b=0

xdut in allow out out_b vdd vdd_logic 0 control_shifter
cout  out   0 0.5p
coutb out_b 0 0.5p

* second shifter with no logic supply and its input forced high
vdd_alone   vdd_alone   0 {vdd}
vlogic_off  logic_off   0 0
vforce      force_src   0 pwl(0 0 1u 0 1.001u {vdd_logic})
xforce      force_src   in_forced 0 rppd w=1u l=4u b=0

xalone in_forced vdd_alone out_alone out_b_alone vdd_alone logic_off 0 control_shifter
cout_alone  out_alone   0 0.5p
coutb_alone out_b_alone 0 0.5p

.option method=gear reltol=1e-4
.save v(vdd) v(vdd_logic) v(in) v(allow) v(out) v(out_b) v(out_alone) v(out_b_alone)
+ i(vdd) i(vdd_alone)

.control
tran 1n 20u

let half_logic = v(vdd_logic)[0]/2
let half_vdd   = v(vdd)[0]/2
let low_vdd    = v(vdd)[0]*0.1
let high_vdd   = v(vdd)[0]*0.9

* delays
meas tran t_in_rise    when v(in)=$&half_logic rise=1
meas tran t_out_rise   when v(out)=$&half_vdd  rise=1
meas tran t_in_fall    when v(in)=$&half_logic fall=1
meas tran t_out_fall   when v(out)=$&half_vdd  fall=1
meas tran t_allow_rise when v(allow)=$&half_vdd rise=1
meas tran t_out_allow  when v(out)=$&half_vdd  rise=2
let delay_on_ns    = (t_out_rise - t_in_rise)*1e9
let delay_off_ns   = (t_out_fall - t_in_fall)*1e9
let delay_allow_ns = (t_out_allow - t_allow_rise)*1e9

* edges into the load
meas tran out_rise  trig v(out)   val=$&low_vdd  rise=1 targ v(out)   val=$&high_vdd rise=1
meas tran out_fall  trig v(out)   val=$&high_vdd fall=1 targ v(out)   val=$&low_vdd  fall=1
meas tran outb_rise trig v(out_b) val=$&low_vdd  rise=1 targ v(out_b) val=$&high_vdd rise=1
meas tran outb_fall trig v(out_b) val=$&high_vdd fall=1 targ v(out_b) val=$&low_vdd  fall=1
let edge_out_rise_ns  = out_rise*1e9
let edge_out_fall_ns  = out_fall*1e9
let edge_outb_rise_ns = outb_rise*1e9
let edge_outb_fall_ns = outb_fall*1e9

* idle supply current
meas tran i_off       avg i(vdd) from=1u  to=1.9u
meas tran i_on        avg i(vdd) from=4u  to=5.9u
meas tran i_off_again avg i(vdd) from=8u  to=9.9u
meas tran i_blocked   avg i(vdd) from=13u to=15.9u
let idle_off_na       = -i_off*1e9
let idle_on_ua        = -i_on*1e6
let idle_off_again_na = -i_off_again*1e9
let idle_allow_low_na = -i_blocked*1e9

* allow low with the input high
meas tran out_allow_low_v   avg v(out)   from=13u to=15.9u
meas tran out_b_allow_low_v avg v(out_b) from=13u to=15.9u

* no logic supply
meas tran out_no_logic_v   avg v(out_alone)   from=13u to=19.9u
meas tran out_b_no_logic_v avg v(out_b_alone) from=13u to=19.9u
meas tran i_no_logic       avg i(vdd_alone)   from=13u to=19.9u
let idle_no_logic_na = -i_no_logic*1e9

print delay_on_ns delay_off_ns delay_allow_ns
print edge_out_rise_ns edge_out_fall_ns edge_outb_rise_ns edge_outb_fall_ns
print idle_off_na idle_on_ua idle_off_again_na idle_allow_low_na idle_no_logic_na
.endc

.end
