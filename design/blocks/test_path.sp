test_path block bench
* ---------------------------------------------------------------------------
* test_path.sp   on resistance, load value, sense error and leakage
* ---------------------------------------------------------------------------

.option method=gear reltol=1e-4
.csparam vsupply = {vdd}

* ---------------------------------------------------------------------------
* Supplies and test drive
* ---------------------------------------------------------------------------

vsupply  vdd        0 {vdd}
vmid     vmid       0 {vdd/2}
vtest    test_drive 0 pwl(0 {vdd} 1 {vdd})
vtest_b  test_b_drive 0 pwl(0 0 1 0)
xrtest   test_drive   test   0 rppd w=1u l=3.8u b=0
xrtest_b test_b_drive test_b 0 rppd w=1u l=3.8u b=0

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------

xdut electrode vmid test_pin test test_b vdd 0 test_path

* ---------------------------------------------------------------------------
* Electrode drive and tester input
* ---------------------------------------------------------------------------

* The output stage is stood in for by a current source, and the ammeter reads
* the current into the electrode pin.
vmeter   electrode_drive electrode 0
iout     electrode_drive 0 dc 60u
rforce   electrode_drive force 1e12
vforce   force 0 0
vpin     test_pin tester 0
ctester  tester 0 10p
rtester  tester 0 10meg
rpin     tester pin_source 1e12
vpin_src pin_source 0 0

.control
set noaskquit
let vh = vsupply
set vh = "$&vh"

* ---------------------------------------------------------------------------
* Load gate on resistance, 60 uA through the load
* ---------------------------------------------------------------------------

* vmid is placed 0.6 V from each level, so 60 uA in or out of the electrode
* sets the load node there.
alter vmid dc = 1.5
alter iout dc = 60u
op
let ron_0v9_ohm = (v(xdut.load) - v(electrode)) / 60e-6
let load_0v9_v = v(xdut.load)
print ron_0v9_ohm load_0v9_v

alter vmid dc = 2.1
op
let ron_1v5_ohm = (v(xdut.load) - v(electrode)) / 60e-6
let load_1v5_v = v(xdut.load)
let resistor_kohm = (v(vmid) - v(xdut.load)) / (60e-6 + vpin#branch) / 1e3
let sense_error_mv = (v(test_pin) - v(xdut.load)) * 1e3
print ron_1v5_ohm load_1v5_v resistor_kohm sense_error_mv

alter vmid dc = 1.5
alter iout dc = -60u
op
let ron_2v1_ohm = (v(electrode) - v(xdut.load)) / 60e-6
let load_2v1_v = v(xdut.load)
print ron_2v1_ohm load_2v1_v

* ---------------------------------------------------------------------------
* Operating points at vmid, both phases
* ---------------------------------------------------------------------------

let vmid_dc = vh / 2
set vmid_dc = "$&vmid_dc"
alter vmid dc = $vmid_dc
alter iout dc = 60u
op
let cathodic_load_v = v(xdut.load)
let cathodic_drop_mv = (v(xdut.load) - v(electrode)) * 1e3
let cathodic_sense_error_mv = (v(test_pin) - v(xdut.load)) * 1e3
print cathodic_load_v cathodic_drop_mv cathodic_sense_error_mv

alter iout dc = -60u
op
let anodic_load_v = v(xdut.load)
let anodic_drop_mv = (v(electrode) - v(xdut.load)) * 1e3
let anodic_sense_error_mv = (v(test_pin) - v(xdut.load)) * 1e3
print anodic_load_v anodic_drop_mv anodic_sense_error_mv

* ---------------------------------------------------------------------------
* Off leakage, electrode and test pin forced to each rail
* ---------------------------------------------------------------------------

alter @vtest[pwl]   = [ 0 0 1 0 ]
alter @vtest_b[pwl] = [ 0 $vh 1 $vh ]
alter iout dc = 0
alter rforce = 1
alter rpin = 1
op
let leak_electrode_low_na = vmeter#branch * 1e9
let leak_pin_low_na = vpin#branch * 1e9
print leak_electrode_low_na leak_pin_low_na
let low = max(abs(leak_electrode_low_na), abs(leak_pin_low_na))
set low = "$&low"

alter vforce dc = $vh
alter vpin_src dc = $vh
op
let leak_electrode_high_na = vmeter#branch * 1e9
let leak_pin_high_na = vpin#branch * 1e9
let leakage_na = max(max(abs(leak_electrode_high_na), abs(leak_pin_high_na)), $low)
print leak_electrode_high_na leak_pin_high_na leakage_na
.endc

.end
