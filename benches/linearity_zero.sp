linearity_zero bench, DNL at gain 0 at every carry
* ---------------------------------------------------------------------------
* linearity_zero.sp   DNL at gain 0 at every carry
* ---------------------------------------------------------------------------

* Each code bit has its own branch, so a step's DNL is set by the number of
* bits that it clears. The deck reads the lowest step of each carry length
* (0 to 1, 1 to 2, 3 to 4 and on to 127 to 128) and the end points, each
* code held 100 us, which covers every step up to the branches' output
* resistance. Operating points were tried first and found false solutions
* for two anodic codes at the fast corner (failures document, section
* 2.21).

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* gain 0, the row's setting
.param gain_level = 0

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* Codes 255, 128, 127, 64, 63, 32, 31, 16, 15, 8, 7, 4, 3, 2, 1 and 0,
* 100 us each, from 10 us in the cathodic phase and from 1620 us in the
* anodic phase. Code 255 comes first and takes the wake and the phase
* change.
vcode0      code0_in    0  pwl(0 {high} 110u {high} {110u+edge} 0 210u 0 {210u+edge} {high} 310u {high} {310u+edge} 0 410u 0 {410u+edge} {high} 510u {high} {510u+edge} 0 610u 0 {610u+edge} {high} 710u {high} {710u+edge} 0 810u 0 {810u+edge} {high} 910u {high} {910u+edge} 0 1010u 0 {1010u+edge} {high} 1110u {high} {1110u+edge} 0 1210u 0 {1210u+edge} {high} 1310u {high} {1310u+edge} 0 1410u 0 {1410u+edge} {high} 1510u {high} {1510u+edge} 0 1620u 0 {1620u+edge} {high} 1720u {high} {1720u+edge} 0 1820u 0 {1820u+edge} {high} 1920u {high} {1920u+edge} 0 2020u 0 {2020u+edge} {high} 2120u {high} {2120u+edge} 0 2220u 0 {2220u+edge} {high} 2320u {high} {2320u+edge} 0 2420u 0 {2420u+edge} {high} 2520u {high} {2520u+edge} 0 2620u 0 {2620u+edge} {high} 2720u {high} {2720u+edge} 0 2820u 0 {2820u+edge} {high} 2920u {high} {2920u+edge} 0 3020u 0 {3020u+edge} {high} 3120u {high} {3120u+edge} 0)
vcode1      code1_in    0  pwl(0 {high} 110u {high} {110u+edge} 0 210u 0 {210u+edge} {high} 310u {high} {310u+edge} 0 410u 0 {410u+edge} {high} 510u {high} {510u+edge} 0 610u 0 {610u+edge} {high} 710u {high} {710u+edge} 0 810u 0 {810u+edge} {high} 910u {high} {910u+edge} 0 1010u 0 {1010u+edge} {high} 1110u {high} {1110u+edge} 0 1210u 0 {1210u+edge} {high} 1410u {high} {1410u+edge} 0 1620u 0 {1620u+edge} {high} 1720u {high} {1720u+edge} 0 1820u 0 {1820u+edge} {high} 1920u {high} {1920u+edge} 0 2020u 0 {2020u+edge} {high} 2120u {high} {2120u+edge} 0 2220u 0 {2220u+edge} {high} 2320u {high} {2320u+edge} 0 2420u 0 {2420u+edge} {high} 2520u {high} {2520u+edge} 0 2620u 0 {2620u+edge} {high} 2720u {high} {2720u+edge} 0 2820u 0 {2820u+edge} {high} 3020u {high} {3020u+edge} 0)
vcode2      code2_in    0  pwl(0 {high} 110u {high} {110u+edge} 0 210u 0 {210u+edge} {high} 310u {high} {310u+edge} 0 410u 0 {410u+edge} {high} 510u {high} {510u+edge} 0 610u 0 {610u+edge} {high} 710u {high} {710u+edge} 0 810u 0 {810u+edge} {high} 910u {high} {910u+edge} 0 1010u 0 {1010u+edge} {high} 1210u {high} {1210u+edge} 0 1620u 0 {1620u+edge} {high} 1720u {high} {1720u+edge} 0 1820u 0 {1820u+edge} {high} 1920u {high} {1920u+edge} 0 2020u 0 {2020u+edge} {high} 2120u {high} {2120u+edge} 0 2220u 0 {2220u+edge} {high} 2320u {high} {2320u+edge} 0 2420u 0 {2420u+edge} {high} 2520u {high} {2520u+edge} 0 2620u 0 {2620u+edge} {high} 2820u {high} {2820u+edge} 0)
vcode3      code3_in    0  pwl(0 {high} 110u {high} {110u+edge} 0 210u 0 {210u+edge} {high} 310u {high} {310u+edge} 0 410u 0 {410u+edge} {high} 510u {high} {510u+edge} 0 610u 0 {610u+edge} {high} 710u {high} {710u+edge} 0 810u 0 {810u+edge} {high} 1010u {high} {1010u+edge} 0 1620u 0 {1620u+edge} {high} 1720u {high} {1720u+edge} 0 1820u 0 {1820u+edge} {high} 1920u {high} {1920u+edge} 0 2020u 0 {2020u+edge} {high} 2120u {high} {2120u+edge} 0 2220u 0 {2220u+edge} {high} 2320u {high} {2320u+edge} 0 2420u 0 {2420u+edge} {high} 2620u {high} {2620u+edge} 0)
vcode4      code4_in    0  pwl(0 {high} 110u {high} {110u+edge} 0 210u 0 {210u+edge} {high} 310u {high} {310u+edge} 0 410u 0 {410u+edge} {high} 510u {high} {510u+edge} 0 610u 0 {610u+edge} {high} 810u {high} {810u+edge} 0 1620u 0 {1620u+edge} {high} 1720u {high} {1720u+edge} 0 1820u 0 {1820u+edge} {high} 1920u {high} {1920u+edge} 0 2020u 0 {2020u+edge} {high} 2120u {high} {2120u+edge} 0 2220u 0 {2220u+edge} {high} 2420u {high} {2420u+edge} 0)
vcode5      code5_in    0  pwl(0 {high} 110u {high} {110u+edge} 0 210u 0 {210u+edge} {high} 310u {high} {310u+edge} 0 410u 0 {410u+edge} {high} 610u {high} {610u+edge} 0 1620u 0 {1620u+edge} {high} 1720u {high} {1720u+edge} 0 1820u 0 {1820u+edge} {high} 1920u {high} {1920u+edge} 0 2020u 0 {2020u+edge} {high} 2220u {high} {2220u+edge} 0)
vcode6      code6_in    0  pwl(0 {high} 110u {high} {110u+edge} 0 210u 0 {210u+edge} {high} 410u {high} {410u+edge} 0 1620u 0 {1620u+edge} {high} 1720u {high} {1720u+edge} 0 1820u 0 {1820u+edge} {high} 2020u {high} {2020u+edge} 0)
vcode7      code7_in    0  pwl(0 {high} 210u {high} {210u+edge} 0 1620u 0 {1620u+edge} {high} 1820u {high} {1820u+edge} 0)
venable     enable_in   0  pwl(0 0 5u 0 {5u+edge} {high})
vcathodic   cathodic_in 0  pwl(0 0 10u 0 {10u+edge} {high} 1610u {high} {1610u+edge} 0)
vanodic     anodic_in   0  pwl(0 0 1620u 0 {1620u+edge} {high})
vtest       test_in     0  0
vgain       gain_in     0  {gain_level}
voffset     offset_in   0  0

xdrivers code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference

* The first wake can stop a transient where the generator's cascodes start
* (pending list, first_wake_stop), and this deck stopped there at the slow
* corner, so the step is held short over that wake, as in the model bench.
xsteps_wake bench_steps from=5u until=5u
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter)
tran 1u 3220u 0 1u
let magnitude = abs(i(v.xload.vmeter))

* each code read over the last 10 us of its hold, by code
compose codes values 255 128 127 64 63 32 31 16 15 8 7 4 3 2 1 0
compose pairs values 0 1 1 2 3 4 7 8 15 16 31 32 63 64 127 128
let points = length(codes)
let current = vector(256)
let worst = 1

let phase = 0
while phase < 2
  let index = 0
  while index < points
    let code = codes[index]
    let stop = 10e-6 + phase*1610e-6 + (index + 1)*100e-6
    let start = stop - 10e-6
    meas tran reading avg magnitude from=$&start to=$&stop
    let current[code] = reading
    let index = index + 1
  end

  * DNL in LSB of the end-point line
  let lsb = (current[255] - current[0])/255
  echo "phase $&phase lsb $&lsb"
  let pair = 0
  while pair < 8
    let low = pairs[2*pair]
    let high_code = pairs[2*pair + 1]
    let dnl = (current[high_code] - current[low])/lsb - 1
    echo "phase $&phase step $&low dnl $&dnl"
    let worst = (worst + dnl - abs(worst - dnl))/2
    let pair = pair + 1
  end
  let phase = phase + 1
end
echo "dnl_min_lsb = $&worst"
.endc
.end
