* ---------------------------------------------------------------------------
* level_shifter.sp   delay and idle current of the code-bit shifter
* ---------------------------------------------------------------------------

vdd       vdd       0 {vdd}
vlogic    vdd_logic 0 {vdd_logic}
vlogic_in vdd_drive 0 {vdd_logic}

* input from a standard cell
vcode  code 0 pwl(0 0 1u 0 1.001u {vdd_logic} 3u {vdd_logic} 3.001u 0)
xdrive in   code vdd_drive 0 sg13g2_buf_1

xdut in out out_b vdd vdd_logic 0 level_shifter

* switch gates and wire
cout  out   0 40f
coutb out_b 0 40f

.option method=gear reltol=1e-4
.save v(vdd) v(vdd_logic) v(in) v(out) v(out_b) i(vdd) i(vlogic)

.control
tran 0.5n 5u

let half_logic = v(vdd_logic)[0]/2
let half_vdd   = v(vdd)[0]/2

* delays
meas tran t_in_rise   when v(in)=$&half_logic rise=1
meas tran t_in_fall   when v(in)=$&half_logic fall=1
meas tran t_out_rise  when v(out)=$&half_vdd   rise=1
meas tran t_out_fall  when v(out)=$&half_vdd   fall=1
meas tran t_outb_fall when v(out_b)=$&half_vdd fall=1
meas tran t_outb_rise when v(out_b)=$&half_vdd rise=1
let delay_rise_ns      = (t_out_rise - t_in_rise)*1e9
let delay_fall_ns      = (t_out_fall - t_in_fall)*1e9
let delay_outb_fall_ns = (t_outb_fall - t_in_rise)*1e9
let delay_outb_rise_ns = (t_outb_rise - t_in_fall)*1e9

* settled levels
meas tran out_in_high_v   avg v(out)   from=2u to=2.9u
meas tran out_b_in_high_v avg v(out_b) from=2u to=2.9u
meas tran out_in_low_v    avg v(out)   from=4u to=4.9u
meas tran out_b_in_low_v  avg v(out_b) from=4u to=4.9u

* idle current, input high then low
meas tran i_high       avg i(vdd)    from=2u to=2.9u
meas tran i_low        avg i(vdd)    from=4u to=4.9u
meas tran i_logic_high avg i(vlogic) from=2u to=2.9u
meas tran i_logic_low  avg i(vlogic) from=4u to=4.9u
let idle_vdd_high_na   = -i_high*1e9
let idle_vdd_low_na    = -i_low*1e9
let idle_logic_high_na = -i_logic_high*1e9
let idle_logic_low_na  = -i_logic_low*1e9

print delay_rise_ns delay_fall_ns delay_outb_fall_ns delay_outb_rise_ns
print idle_vdd_high_na idle_vdd_low_na idle_logic_high_na idle_logic_low_na
.endc

.end
