* ---------------------------------------------------------------------------
* phase_control.sp   truth table, delay and idle current of the interlock
* ---------------------------------------------------------------------------

vdd vdd 0 {vdd}

* eight input states of 1 us, then cathodic alone with enable dropped
vcat    cathodic_src   0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd})
vcat_b  cathodic_b_src 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd} 7u {vdd} 7.001u 0)
van     anodic_src     0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0)
van_b   anodic_b_src   0 pwl(0 {vdd} 2u {vdd} 2.001u 0 4u 0 4.001u {vdd} 6u {vdd} 6.001u 0 8u 0 8.001u {vdd})
ven     enable_src     0 pwl(0 0 4u 0 4.001u {vdd} 9u {vdd} 9.001u 0)
ven_b   enable_b_src   0 pwl(0 {vdd} 4u {vdd} 4.001u 0 9u 0 9.001u {vdd})

* source impedance
xr_cat   cathodic_src   cathodic   0 rppd w=1u l=4u b=0
xr_cat_b cathodic_b_src cathodic_b 0 rppd w=1u l=4u b=0
xr_an    anodic_src     anodic     0 rppd w=1u l=4u b=0
xr_an_b  anodic_b_src   anodic_b   0 rppd w=1u l=4u b=0
xr_en    enable_src     enable     0 rppd w=1u l=4u b=0
xr_en_b  enable_b_src   enable_b   0 rppd w=1u l=4u b=0

xdut cathodic cathodic_b anodic anodic_b enable enable_b
+ cathodic_on cathodic_on_b anodic_on anodic_on_b vdd 0 phase_control

cload_cat   cathodic_on   0 0.2p
cload_cat_b cathodic_on_b 0 0.2p
cload_an    anodic_on     0 0.2p
cload_an_b  anodic_on_b   0 0.2p

.option method=gear reltol=1e-4
.save v(vdd) v(cathodic) v(anodic) v(enable) v(cathodic_on) v(cathodic_on_b)
+ v(anodic_on) v(anodic_on_b) i(vdd)

.control
tran 1n 10u

let half_vdd = v(vdd)[0]/2
let low_vdd  = v(vdd)[0]*0.1
let high_vdd = v(vdd)[0]*0.9

* truth table
compose expect_cat values 0 0 0 0 0 1 0 0
compose expect_an  values 0 0 0 0 0 0 1 0
let phase_errors = 0
let idle_max_na  = 0
let state = 0
while state < 8
  let t_check = (state + 0.9)*1e-6
  let t_quiet = (state + 0.5)*1e-6
  meas tran cat_now   find v(cathodic_on)   at=$&t_check
  meas tran cat_b_now find v(cathodic_on_b) at=$&t_check
  meas tran an_now    find v(anodic_on)     at=$&t_check
  meas tran an_b_now  find v(anodic_on_b)   at=$&t_check
  meas tran i_state   avg  i(vdd) from=$&t_quiet to=$&t_check
  let want_cat = expect_cat[state]
  let want_an  = expect_an[state]
  let good_cat = (want_cat*(cat_now gt high_vdd)*(cat_b_now lt low_vdd)) + ((1-want_cat)*(cat_now lt low_vdd)*(cat_b_now gt high_vdd))
  let good_an  = (want_an*(an_now gt high_vdd)*(an_b_now lt low_vdd)) + ((1-want_an)*(an_now lt low_vdd)*(an_b_now gt high_vdd))
  if good_cat*good_an = 0
    let phase_errors = phase_errors + 1
  end
  if -i_state*1e9 > idle_max_na
    let idle_max_na = -i_state*1e9
  end
  let state = state + 1
end

* delays
meas tran cat_rise   trig v(cathodic) val=$&half_vdd rise=3 targ v(cathodic_on)   val=$&half_vdd rise=1
meas tran cat_fall   trig v(cathodic) val=$&half_vdd fall=3 targ v(cathodic_on)   val=$&half_vdd fall=1
meas tran cat_b_fall trig v(cathodic) val=$&half_vdd rise=3 targ v(cathodic_on_b) val=$&half_vdd fall=1
meas tran cat_b_rise trig v(cathodic) val=$&half_vdd fall=3 targ v(cathodic_on_b) val=$&half_vdd rise=1
meas tran an_rise    trig v(anodic)   val=$&half_vdd rise=2 targ v(anodic_on)     val=$&half_vdd rise=1
meas tran an_fall    trig v(cathodic) val=$&half_vdd rise=4 targ v(anodic_on)     val=$&half_vdd fall=1
meas tran en_off     trig v(enable)   val=$&half_vdd fall=1 targ v(cathodic_on)   val=$&half_vdd fall=2
let delay_cathodic_rise_ns   = cat_rise*1e9
let delay_cathodic_fall_ns   = cat_fall*1e9
let delay_cathodic_b_rise_ns = cat_b_rise*1e9
let delay_cathodic_b_fall_ns = cat_b_fall*1e9
let delay_anodic_rise_ns     = an_rise*1e9
let delay_anodic_fall_ns     = an_fall*1e9
let delay_enable_off_ns      = en_off*1e9

* both phases on at a direct swap
let both_on = (v(cathodic_on) + v(anodic_on) - abs(v(cathodic_on) - v(anodic_on)))/2
meas tran swap_overlap_v max both_on from=5.9u to=6.2u

print phase_errors idle_max_na
print delay_cathodic_rise_ns delay_cathodic_fall_ns delay_cathodic_b_rise_ns delay_cathodic_b_fall_ns
print delay_anodic_rise_ns delay_anodic_fall_ns delay_enable_off_ns
.endc

.end
