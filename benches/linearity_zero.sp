linearity_zero bench, DNL at gain 0 from operating points
* ---------------------------------------------------------------------------
* linearity_zero.sp   DNL at gain 0 at every carry
* ---------------------------------------------------------------------------

* Each code bit has its own branch, so a step's DNL is set by the number of
* bits that it clears. The deck reads the lowest step of each carry length
* (0 to 1, 1 to 2, 3 to 4 and on to 127 to 128) and the end points, which
* covers every step up to the branches' output resistance. Operating points
* avoid the slow tail of the PMOS mirror at 1/16 of its current.

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}
.csparam high = {high}

* gain 0, the row's setting
.param gain_level = 0

* supplies and inputs held, so that each code is one operating point
vdd         vdd         0  {vdd}
vdd_logic   vdd_logic   0  {vdd_logic}
vref_supply vref_supply 0  {vdd}
vmid        vmid_source 0  {vdd/2}

vcode0      code0_in    0  0
vcode1      code1_in    0  0
vcode2      code2_in    0  0
vcode3      code3_in    0  0
vcode4      code4_in    0  0
vcode5      code5_in    0  0
vcode6      code6_in    0  0
vcode7      code7_in    0  0
venable     enable_in   0  {high}
vcathodic   cathodic_in 0  0
vanodic     anodic_in   0  0
vtest       test_in     0  0
vgain       gain_in     0  {gain_level}
voffset     offset_in   0  0

xdrivers code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers
xsettings gain_in gain_in gain_in gain_in offset_in offset_in offset_in offset_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference_static
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

* Every operating point goes through gmin stepping, and some settings and
* seeds need far more than its default 50 iterations a step.
.option method=gear reltol=1e-4 itl4=100 itl2=500
.control
* codes read, in pairs below and above each carry, then the end point
compose codes values 0 1 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255
let points = length(codes)
let current = vector(points)
let worst = 1

let phase = 0
while phase < 2
  if phase = 0
    alter vcathodic dc = $&high
    alter vanodic dc = 0
  else
    alter vcathodic dc = 0
    alter vanodic dc = $&high
  end

  * the pair 0 to 1 shares code 1 with the pair 1 to 2
  let index = 0
  while index < points
    let code = codes[index]
    if index = 2
      let current[2] = current[1]
    else
      let bit = 0
      while bit < 8
        let level = high*(floor(code/2^bit) % 2)
        alter vcode$&bit dc = $&level
        let bit = bit + 1
      end
      op
      let current[index] = abs(i(v.xload.vmeter))
      destroy
    end
    let index = index + 1
  end

  * DNL in LSB of the end-point line
  let lsb = (current[points - 1] - current[0])/255
  echo "phase $&phase lsb $&lsb"
  let pair = 0
  while pair < 8
    let low = codes[2*pair]
    let dnl = (current[2*pair + 1] - current[2*pair])/lsb - 1
    echo "phase $&phase step $&low dnl $&dnl"
    let worst = (worst + dnl - abs(worst - dnl))/2
    let pair = pair + 1
  end
  let phase = phase + 1
end
echo "dnl_min_lsb = $&worst"
.endc
.end
