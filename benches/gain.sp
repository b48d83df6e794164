gain bench, code-255 current at every gain in both phases
* ---------------------------------------------------------------------------
* gain.sp   full scale against the gain setting
* ---------------------------------------------------------------------------

* A transient from power-up that steps the gain while the phase is on, and
* not one operating point a setting, because operating points of the whole
* channel found no solution at some settings (failures document, section
* 2.20).

* Every cell is included, so that the deck also serves the prescaler's own
* configuration, which lists the prescaler alone. Signoff replaces the
* copies of the cells that a configuration lists.
.include ../cells/osastim_channel.spice
.include ../cells/level_shifter.spice
.include ../cells/control_shifter.spice
.include ../cells/phase_control.spice
.include ../cells/gate_switch.spice
.include ../cells/multibias_generator.spice
.include ../cells/multibias_core.spice
.include ../cells/output_stage.spice
.include ../cells/gain_prescaler.spice
.include ../cells/offset_dac.spice
.include ../cells/test_path.spice
.include bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* The cathodic phase visits the gains in a Gray order and the anodic phase
* in the reverse order, so every step flips one gain shifter and the phase
* change keeps gain 8. Each gain is read over the last 2 us of its hold.
.csparam high    = {high}
.csparam edge    = {edge}
.csparam wake    = 5u
.csparam start   = 10u      $ cathodic on at gain 0
.csparam first   = 30u      $ first hold of a phase, after the wake or the gap
.csparam hold    = 10u
.csparam gap     = 2u
.csparam window  = 2u

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* code 255, offset 0; gains and phases written by the schedule
vcode       code_in     0  {high}
vtest       test_in     0  0
venable     enable_in   0  pwl(0 0 5u 0 {5u + edge} {high})
vcathodic   cathodic_in 0  0
vanodic     anodic_in   0  0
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
xreference iref vref_supply bench_reference
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

.option method=gear reltol=1e-4 itl4=100

.control
* gain and end of hold of each step, cathodic steps first
let sequence = vector(32)
let finish = vector(32)
let index = 0
while index < 32
  let position = index % 16
  if index > 15
    let position = 31 - index
  end
  let gray = 0
  let bit = 0
  while bit < 4
    let gray = gray + 2^bit * ((floor(position / 2^bit) + floor(position / 2^(bit + 1))) % 2)
    let bit = bit + 1
  end
  let sequence[index] = gray
  if index = 0
    let finish[index] = start + first
  else
    if index = 16
      let finish[index] = finish[15] + gap + first
    else
      let finish[index] = finish[index - 1] + hold
    end
  end
  let index = index + 1
end
let swap = finish[15]
let stop = finish[31]

* gain sources, each edge at the end of the previous hold
let points = 0 * vector(160)
foreach bit 0 1 2 3
  let count = 2
  let level = 0
  let index = 1
  while index < 32
    let next = floor(sequence[index] / 2^$bit) % 2
    if next <> level
      let points[count] = finish[index - 1]
      let points[count + 1] = level * high
      let points[count + 2] = finish[index - 1] + edge
      let points[count + 3] = next * high
      let count = count + 4
      let level = next
    end
    let index = index + 1
  end
  let points[count] = stop
  let points[count + 1] = level * high
  let wave = points[0, count + 1]
  alter @vgain{$bit}[pwl] = wave
end

* phase sources
let wave = 0 * vector(10)
let wave[2] = start
let wave[4] = start + edge
let wave[5] = high
let wave[6] = swap
let wave[7] = high
let wave[8] = swap + edge
alter @vcathodic[pwl] = wave
let wave = 0 * vector(6)
let wave[2] = swap + gap
let wave[4] = swap + gap + edge
let wave[5] = high
alter @vanodic[pwl] = wave

save i(v.xload.vmeter)
tran 0.5u $&stop
let magnitude = abs(i(v.xload.vmeter))

* every reading against (gain + 1)/16 of 60 uA
let worst = 0
let index = 0
while index < 32
  let gain = sequence[index]
  let to = finish[index]
  let from = to - window
  meas tran current avg magnitude from=$&from to=$&to
  let target = (gain + 1)/16*60e-6
  let error = 100*abs(current/target - 1)
  let phase = floor(index/16)
  echo "gain $&gain phase $&phase current $&current error $&error"
  let worst = (worst + error + abs(worst - error))/2
  let index = index + 1
end
echo "error_pct = $&worst"
.endc
.end
