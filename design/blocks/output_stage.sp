output_stage block bench
* ---------------------------------------------------------------------------
* output_stage.sp   gain, compliance, settling and leakage of the stage
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4
.csparam vsupply = {vdd}

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------

vsupply  vdd       0  {vdd}
vbench   vdd_bench 0  {vdd}

* ---------------------------------------------------------------------------
* DAC current, cascoded PMOS mirror
* ---------------------------------------------------------------------------

iin      dac_ref   0  pwl(0 15u 1 15u)
xdac_d1  dac_cas   dac_cas   vdd_bench vdd_bench sg13_hv_pmos w=10u l=4u ng=2
xdac_d2  dac_ref   dac_ref   dac_cas   vdd_bench sg13_hv_pmos w=10u l=4u ng=2
xdac_m1  dac_mid   dac_cas   vdd_bench vdd_bench sg13_hv_pmos w=10u l=4u ng=2
xdac_m2  dac_out   dac_ref   dac_mid   vdd_bench sg13_hv_pmos w=10u l=4u ng=2
vdac     dac_out   dac       0

* ---------------------------------------------------------------------------
* Bias sinks, cascoded NMOS mirror
* ---------------------------------------------------------------------------

ibias    vdd_bench sink_ref   pwl(0 1u 1 1u)
xsink_d1 sink_cas  sink_cas   0        0 sg13_hv_nmos w=2u l=4u ng=1
xsink_d2 sink_ref  sink_ref   sink_cas 0 sg13_hv_nmos w=2u l=4u ng=1
xsink_a1 sink_mid0 sink_cas   0        0 sg13_hv_nmos w=2u l=4u ng=1
xsink_a2 bias0     sink_ref   sink_mid0 0 sg13_hv_nmos w=2u l=4u ng=1
xsink_b1 sink_mid1 sink_cas   0        0 sg13_hv_nmos w=2u l=4u ng=1
xsink_b2 bias1     sink_ref   sink_mid1 0 sg13_hv_nmos w=2u l=4u ng=1

* ---------------------------------------------------------------------------
* Control drive, 1 ns edges through 1 kOhm
* ---------------------------------------------------------------------------

vcat     cat_drive   0 pwl(0 0 1 0)
vcat_b   cat_b_drive 0 pwl(0 {vdd} 1 {vdd})
vano     ano_drive   0 pwl(0 0 1 0)
vano_b   ano_b_drive 0 pwl(0 {vdd} 1 {vdd})
ven      en_drive    0 pwl(0 {vdd} 1 {vdd})
ven_b    en_b_drive  0 pwl(0 0 1 0)
xrcat    cat_drive   cathodic_on   0 rppd w=1u l=3.8u b=0
xrcat_b  cat_b_drive cathodic_on_b 0 rppd w=1u l=3.8u b=0
xrano    ano_drive   anodic_on     0 rppd w=1u l=3.8u b=0
xrano_b  ano_b_drive anodic_on_b   0 rppd w=1u l=3.8u b=0
xren     en_drive    enable        0 rppd w=1u l=3.8u b=0
xren_b   en_b_drive  enable_b      0 rppd w=1u l=3.8u b=0

* gain 15
vgain0   gain0_drive   0 pwl(0 {vdd} 1 {vdd})
vgain1   gain1_drive   0 pwl(0 {vdd} 1 {vdd})
vgain2   gain2_drive   0 pwl(0 {vdd} 1 {vdd})
vgain3   gain3_drive   0 pwl(0 {vdd} 1 {vdd})
vgain_b0 gain_b0_drive 0 pwl(0 0 1 0)
vgain_b1 gain_b1_drive 0 pwl(0 0 1 0)
vgain_b2 gain_b2_drive 0 pwl(0 0 1 0)
vgain_b3 gain_b3_drive 0 pwl(0 0 1 0)
xrgain0   gain0_drive   gain0   0 rppd w=1u l=3.8u b=0
xrgain1   gain1_drive   gain1   0 rppd w=1u l=3.8u b=0
xrgain2   gain2_drive   gain2   0 rppd w=1u l=3.8u b=0
xrgain3   gain3_drive   gain3   0 rppd w=1u l=3.8u b=0
xrgain_b0 gain_b0_drive gain_b0 0 rppd w=1u l=3.8u b=0
xrgain_b1 gain_b1_drive gain_b1 0 rppd w=1u l=3.8u b=0
xrgain_b2 gain_b2_drive gain_b2 0 rppd w=1u l=3.8u b=0
xrgain_b3 gain_b3_drive gain_b3 0 rppd w=1u l=3.8u b=0

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xdut dac ncascode sink_drain electrode cathodic_on cathodic_on_b anodic_on anodic_on_b
+ bias0 bias1 enable enable_b vdd vmid 0 output_stage

xgain dac ncascode sink_drain gain0 gain1 gain2 gain3
+ gain_b0 gain_b1 gain_b2 gain_b3 vdd 0 gain_prescaler

* ---------------------------------------------------------------------------
* Electrode load and forcing source
* ---------------------------------------------------------------------------

* Current into the stage reads positive in the ammeter, so cathodic is positive.
vload    load      electrode 0
rload    load      load_mid  10k
rseries  load_mid  vmid      100
vmid     vmid      0         {vdd/2}
rforce   load      force     1e12
vforce   force     0         {vdd/2}

.control
set noaskquit
save vload#branch vdac#branch vsupply#branch v(dac) v(ncascode) v(bias0) v(bias1)
let vh = vsupply
let vmid_dc = vh / 2
let high = vh - 0.7
set vh = "$&vh"
set vmid_dc = "$&vmid_dc"
set high = "$&high"

* ---------------------------------------------------------------------------
* Full scale, both phases
* ---------------------------------------------------------------------------

alter @vcat[pwl]   = [ 0 $vh 1 $vh ]
alter @vcat_b[pwl] = [ 0 0 1 0 ]
op
let input_ua    = vdac#branch * 1e6
let cathodic_ua = vload#branch * 1e6
let cathodic_gain_error_pct = (cathodic_ua / (4 * input_ua) - 1) * 100
let dac_v      = v(dac)
let ncascode_v = v(ncascode)
print input_ua cathodic_ua cathodic_gain_error_pct dac_v ncascode_v
set cathodic_ua = "$&cathodic_ua"

alter @vcat[pwl]   = [ 0 0 1 0 ]
alter @vcat_b[pwl] = [ 0 $vh 1 $vh ]
alter @vano[pwl]   = [ 0 $vh 1 $vh ]
alter @vano_b[pwl] = [ 0 0 1 0 ]
op
let input_ua  = vdac#branch * 1e6
let anodic_ua = -vload#branch * 1e6
let anodic_gain_error_pct = (anodic_ua / (4 * input_ua) - 1) * 100
let mismatch_pct = (anodic_ua - $cathodic_ua) / $cathodic_ua * 100
let pcascode_v = v(bias0)
let bias1_v = v(bias1)
print anodic_ua anodic_gain_error_pct mismatch_pct pcascode_v bias1_v

* ---------------------------------------------------------------------------
* One and two LSB
* ---------------------------------------------------------------------------

alter @iin[pwl] = [ 0 58.8e-9 1 58.8e-9 ]
op
let input_lsb_na  = vdac#branch * 1e9
let anodic_lsb_na = -vload#branch * 1e9
print input_lsb_na anodic_lsb_na

alter @iin[pwl] = [ 0 117.6e-9 1 117.6e-9 ]
op
let input_2lsb_na  = vdac#branch * 1e9
let anodic_2lsb_na = -vload#branch * 1e9
print input_2lsb_na anodic_2lsb_na

alter @vano[pwl]   = [ 0 0 1 0 ]
alter @vano_b[pwl] = [ 0 $vh 1 $vh ]
alter @vcat[pwl]   = [ 0 $vh 1 $vh ]
alter @vcat_b[pwl] = [ 0 0 1 0 ]
op
let cathodic_2lsb_na = vload#branch * 1e9
print cathodic_2lsb_na

alter @iin[pwl] = [ 0 58.8e-9 1 58.8e-9 ]
op
let cathodic_lsb_na = vload#branch * 1e9
print cathodic_lsb_na

* ---------------------------------------------------------------------------
* Compliance, electrode forced
* ---------------------------------------------------------------------------

alter @iin[pwl] = [ 0 15e-6 1 15e-6 ]
alter rload = 1e12
alter rforce = 1
alter vforce dc = $vmid_dc
op
let current = vload#branch
set cathodic_mid = "$&current"

alter vforce dc = 0.7
op
let cathodic_drift_pct = abs(vload#branch / $cathodic_mid - 1) * 100
print cathodic_drift_pct
set cathodic_drift = "$&cathodic_drift_pct"

alter @vcat[pwl]   = [ 0 0 1 0 ]
alter @vcat_b[pwl] = [ 0 $vh 1 $vh ]
alter @vano[pwl]   = [ 0 $vh 1 $vh ]
alter @vano_b[pwl] = [ 0 0 1 0 ]
alter vforce dc = $vmid_dc
op
let current = vload#branch
set anodic_mid = "$&current"

alter vforce dc = $high
op
let anodic_drift_pct = abs(vload#branch / $anodic_mid - 1) * 100
let drift_pct = max(anodic_drift_pct, $cathodic_drift)
print anodic_drift_pct drift_pct

alter rload = 10k
alter rforce = 1e12

* ---------------------------------------------------------------------------
* Settling at full scale
* ---------------------------------------------------------------------------

* Cathodic 20 us to 70 us, anodic 90 us to 140 us, then a cathodic phase from
* 160 us followed at once by an anodic one from 210 us to 260 us.
alter @vcat[pwl]   = [ 0 0 20e-6 0 20.001e-6 $vh 70e-6 $vh 70.001e-6 0 160e-6 0 160.001e-6 $vh 210e-6 $vh 210.001e-6 0 ]
alter @vcat_b[pwl] = [ 0 $vh 20e-6 $vh 20.001e-6 0 70e-6 0 70.001e-6 $vh 160e-6 $vh 160.001e-6 0 210e-6 0 210.001e-6 $vh ]
alter @vano[pwl]   = [ 0 0 90e-6 0 90.001e-6 $vh 140e-6 $vh 140.001e-6 0 210e-6 0 210.001e-6 $vh 260e-6 $vh 260.001e-6 0 ]
alter @vano_b[pwl] = [ 0 $vh 90e-6 $vh 90.001e-6 0 140e-6 0 140.001e-6 $vh 210e-6 $vh 210.001e-6 0 260e-6 0 260.001e-6 $vh ]
tran 20n 280u
let iout = abs(vload#branch)
meas tran cathodic_final avg iout from=60u to=70u
meas tran anodic_final avg iout from=130u to=140u
meas tran anodic_next_final avg iout from=250u to=260u
let cathodic_error = abs(iout / cathodic_final - 1)
let anodic_error = abs(iout / anodic_final - 1)
let anodic_next_error = abs(iout / anodic_next_final - 1)
meas tran cathodic_settled when cathodic_error=0.01 cross=last from=20u to=70u
meas tran anodic_settled when anodic_error=0.01 cross=last from=90u to=140u
meas tran anodic_next_settled when anodic_next_error=0.01 cross=last from=210u to=260u
let settle_cathodic_us = (cathodic_settled - 20.001e-6) * 1e6
let settle_anodic_us = (anodic_settled - 90.001e-6) * 1e6
let settle_anodic_next_us = (anodic_next_settled - 210.001e-6) * 1e6
let settle_us = max(settle_cathodic_us, settle_anodic_us)
print settle_cathodic_us settle_anodic_us settle_anodic_next_us settle_us

let cathodic_gone = iout / cathodic_final
let anodic_gone = iout / anodic_final
meas tran cathodic_released when cathodic_gone=0.01 cross=last from=70u to=90u
meas tran anodic_released when anodic_gone=0.01 cross=last from=140u to=160u
meas tran cathodic_residual avg iout from=80u to=90u
meas tran anodic_residual avg iout from=150u to=160u
let turn_off_cathodic_us = (cathodic_released - 70.001e-6) * 1e6
let turn_off_anodic_us = (anodic_released - 140.001e-6) * 1e6
let off_cathodic_na = cathodic_residual * 1e9
let off_anodic_na = anodic_residual * 1e9
print turn_off_cathodic_us turn_off_anodic_us off_cathodic_na off_anodic_na

* ---------------------------------------------------------------------------
* Settling at one LSB, anodic straight after cathodic
* ---------------------------------------------------------------------------

alter @iin[pwl]    = [ 0 58.8e-9 1 58.8e-9 ]
alter @vcat[pwl]   = [ 0 0 20e-6 0 20.001e-6 $vh 220e-6 $vh 220.001e-6 0 ]
alter @vcat_b[pwl] = [ 0 $vh 20e-6 $vh 20.001e-6 0 220e-6 0 220.001e-6 $vh ]
alter @vano[pwl]   = [ 0 0 220e-6 0 220.001e-6 $vh 720e-6 $vh 720.001e-6 0 ]
alter @vano_b[pwl] = [ 0 $vh 220e-6 $vh 220.001e-6 0 720e-6 0 720.001e-6 $vh ]
tran 50n 740u
let iout = abs(vload#branch)
meas tran cathodic_lsb_final avg iout from=200u to=220u
meas tran anodic_lsb_final avg iout from=700u to=720u
let cathodic_lsb_error = abs(iout / cathodic_lsb_final - 1)
let anodic_lsb_error = abs(iout / anodic_lsb_final - 1)
meas tran cathodic_lsb_settled when cathodic_lsb_error=0.01 cross=last from=20u to=220u
meas tran anodic_lsb_settled when anodic_lsb_error=0.01 cross=last from=220u to=720u
meas tran anodic_lsb_charge integ iout from=220u to=720u
let settle_cathodic_lsb_us = (cathodic_lsb_settled - 20.001e-6) * 1e6
let settle_anodic_lsb_us = (anodic_lsb_settled - 220.001e-6) * 1e6
let anodic_lsb_charge_pct = (anodic_lsb_charge / (anodic_lsb_final * 500e-6) - 1) * 100
print settle_cathodic_lsb_us settle_anodic_lsb_us anodic_lsb_charge_pct

* ---------------------------------------------------------------------------
* Power-down leakage, then wake-up in each phase
* ---------------------------------------------------------------------------

* The stage powers down from a settled full-scale phase at 10 us, so the
* transient starts from an operating point that converges. DAC current, bias
* sinks and enable return together at 1.21 ms.
alter @iin[pwl]    = [ 0 15e-6 10e-6 15e-6 10.001e-6 0 1.21e-3 0 1.210001e-3 15e-6 ]
alter @ibias[pwl]  = [ 0 1e-6 10e-6 1e-6 10.001e-6 0 1.21e-3 0 1.210001e-3 1e-6 ]
alter @ven[pwl]    = [ 0 $vh 10e-6 $vh 10.001e-6 0 1.21e-3 0 1.210001e-3 $vh ]
alter @ven_b[pwl]  = [ 0 0 10e-6 0 10.001e-6 $vh 1.21e-3 $vh 1.210001e-3 0 ]
alter @vcat[pwl]   = [ 0 $vh 1 $vh ]
alter @vcat_b[pwl] = [ 0 0 1 0 ]
alter @vano[pwl]   = [ 0 0 1 0 ]
alter @vano_b[pwl] = [ 0 $vh 1 $vh ]
tran 1u 1.25e-3
let iout = abs(vload#branch)
meas tran supply_off avg vsupply#branch from=0.71m to=1.21m
meas tran cathodic_awake avg iout from=1.24m to=1.25m
let cathodic_wake_error = abs(iout / cathodic_awake - 1)
meas tran cathodic_woken when cathodic_wake_error=0.01 cross=last from=1.21m to=1.25m
let power_down_na = -supply_off * 1e9
let wake_cathodic_us = (cathodic_woken - 1.210001e-3) * 1e6
print power_down_na wake_cathodic_us

alter @vcat[pwl]   = [ 0 0 1 0 ]
alter @vcat_b[pwl] = [ 0 $vh 1 $vh ]
alter @vano[pwl]   = [ 0 $vh 1 $vh ]
alter @vano_b[pwl] = [ 0 0 1 0 ]
tran 1u 1.25e-3
let iout = abs(vload#branch)
meas tran anodic_awake avg iout from=1.24m to=1.25m
let anodic_wake_error = abs(iout / anodic_awake - 1)
meas tran anodic_woken when anodic_wake_error=0.01 cross=last from=1.21m to=1.25m
let wake_anodic_us = (anodic_woken - 1.210001e-3) * 1e6
print wake_anodic_us
.endc

.end
