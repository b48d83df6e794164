carry_check, DNL at gain 0 at steps of equal carry length
* ---------------------------------------------------------------------------
* carry_check.sp   superposition check of the carry readings
* ---------------------------------------------------------------------------

* The linearity_zero bench reads only the lowest step of each carry
* length. This deck reads steps of the same carry length with the upper
* bits set (254 to 255, 143 to 144, 223 to 224, 191 to 192) beside the
* lowest ones, in the cathodic phase, to show how far DNL moves with the
* upper bits. Sign-off never runs it, design/carry_check.toml does.

.include ../cells/osastim_channel.spice
.include ../benches/bench_fixture.spice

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
vcathodic   cathodic_in 0  {high}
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
* codes read, in pairs below and above each step
compose codes values 0 1 254 255 15 16 143 144 31 32 223 224 63 64 191 192
let points = length(codes)
let current = vector(points)
let worst = 1

let index = 0
while index < points
  let code = codes[index]
  let bit = 0
  while bit < 8
    let level = high*(floor(code/2^bit) % 2)
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let current[index] = abs(i(v.xload.vmeter))
  destroy
  let index = index + 1
end

* DNL in LSB of the end-point line, codes 0 and 255
let lsb = (current[3] - current[0])/255
let pair = 0
while pair < 8
  let low = codes[2*pair]
  let dnl = (current[2*pair + 1] - current[2*pair])/lsb - 1
  echo "step $&low dnl $&dnl"
  let worst = (worst + dnl - abs(worst - dnl))/2
  let pair = pair + 1
end
echo "carry_dnl_min_lsb = $&worst"
.endc
.end
