gain bench, code-255 current at every gain in both phases
* ---------------------------------------------------------------------------
* gain.sp   full scale against the gain setting, from operating points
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

vcode       code_in     0  {high}
venable     enable_in   0  {high}
vcathodic   cathodic_in 0  0
vanodic     anodic_in   0  0
vtest       test_in     0  0
vgain0      gain0_in    0  0
vgain1      gain1_in    0  0
vgain2      gain2_in    0  0
vgain3      gain3_in    0  0
voffset     offset_in   0  0

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers
xsettings gain0_in gain1_in gain2_in gain3_in offset_in offset_in offset_in offset_in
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
  let gain = 0
  while gain < 16
    let bit = 0
    while bit < 4
      let level = high*(floor(gain/2^bit) % 2)
      alter vgain$&bit dc = $&level
      let bit = bit + 1
    end
    op
    let current = abs(i(v.xload.vmeter))
    let target = (gain + 1)/16*60e-6
    let error = 100*abs(current/target - 1)
    echo "gain $&gain phase $&phase current $&current error $&error"
    let worst = (worst + error + abs(worst - error))/2
    destroy
    let gain = gain + 1
  end
  let phase = phase + 1
end
echo "error_pct = $&worst"
.endc
.end
