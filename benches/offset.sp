offset bench, offset steps at gain 15 and the largest current
* ---------------------------------------------------------------------------
* offset.sp   offset steps and largest current, from operating points
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice
.include bench_fixture.spice

.param high = {vdd_logic}
.csparam high = {high}

* supplies and inputs held, so that each setting is one operating point
vdd         vdd         0  {vdd}
vdd_logic   vdd_logic   0  {vdd_logic}
vref_supply vref_supply 0  {vdd}
vmid        vmid_source 0  {vdd/2}

vcode       code_in     0  0
venable     enable_in   0  {high}
vcathodic   cathodic_in 0  0
vanodic     anodic_in   0  0
vtest       test_in     0  0
vgain       gain_in     0  {high}
voffset0    offset0_in  0  0
voffset1    offset1_in  0  0
voffset2    offset2_in  0  0
voffset3    offset3_in  0  0

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers
xsettings gain_in gain_in gain_in gain_in offset0_in offset1_in offset2_in offset3_in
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
* step of the specification, 60 uA / 255
let step = 60e-6/255
let worst = 0
let phase = 0
while phase < 2
  if phase = 0
    alter vcathodic dc = $&high
    alter vanodic dc = 0
  else
    alter vcathodic dc = 0
    alter vanodic dc = $&high
  end

  * code 0, offsets 1 to 15
  alter vcode dc = 0
  let offset = 1
  while offset < 16
    let bit = 0
    while bit < 4
      let level = high*(floor(offset/2^bit) % 2)
      alter voffset$&bit dc = $&level
      let bit = bit + 1
    end
    op
    let current = abs(i(v.xload.vmeter))
    let error = abs(current/step - 4*offset)
    echo "offset $&offset phase $&phase current $&current error $&error"
    let worst = (worst + error + abs(worst - error))/2
    destroy
    let offset = offset + 1
  end

  * largest setting, offset 15 and code 255
  alter vcode dc = $&high
  op
  let largest = 1e6*abs(i(v.xload.vmeter))
  if phase = 0
    echo "largest_cathodic_ua = $&largest"
  else
    echo "largest_anodic_ua = $&largest"
  end
  destroy
  let phase = phase + 1
end
echo "error_lsb = $&worst"
.endc
.end
