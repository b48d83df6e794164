offset bench, offset steps at gain 15 and the largest current
* ---------------------------------------------------------------------------
* offset.sp   offset steps and largest current
* ---------------------------------------------------------------------------

* A transient from power-up that steps the offset while the phase is on, for
* the same reason as the gain bench (failures document, section 2.20).

* Every cell is included, so that the deck also serves the offset DAC's own
* configuration, which lists the offset DAC alone. Signoff replaces the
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
* At code 0 the cathodic phase visits the offsets in a Gray order that ends
* at offset 15, where code 255 gives the largest current. The phase changes
* there, and the anodic phase reads the largest current first and then the
* offsets in the reverse order. Every offset step flips one shifter.
.csparam high    = {high}
.csparam edge    = {edge}
.csparam start   = 10u      $ cathodic on
.csparam first   = 30u      $ first hold of a phase, after the wake or the gap
.csparam hold    = 10u
.csparam largest = 20u      $ code 255 at offset 15
.csparam gap     = 2u
.csparam window  = 2u

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* gain 15; code, offsets and phases written by the schedule
vcode       code_in     0  0
vtest       test_in     0  0
venable     enable_in   0  pwl(0 0 5u 0 {5u + edge} {high})
vcathodic   cathodic_in 0  0
vanodic     anodic_in   0  0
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
xreference iref vref_supply bench_reference
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

.option method=gear reltol=1e-4 itl4=100

.control
* offset, code and end of hold of each step, cathodic steps first; steps 16
* and 17 are code 255 at offset 15
let sequence = vector(34)
let codes = vector(34)
let finish = vector(34)
let index = 0
while index < 34
  let position = index
  if index > 17
    let position = 33 - index
  end
  if index = 16 | index = 17
    let sequence[index] = 15
    let codes[index] = 255
  else
    * the Gray code of the position with its low three bits inverted
    let gray = 0
    let bit = 0
    while bit < 4
      let gray = gray + 2^bit * ((floor(position / 2^bit) + floor(position / 2^(bit + 1))) % 2)
      let bit = bit + 1
    end
    let sequence[index] = gray + 7 - 2*(gray % 8)
    let codes[index] = 0
  end
  if index = 0
    let finish[index] = start + first
  else
    if index = 17
      let finish[index] = finish[16] + gap + first
    else
      if index = 16 | index = 18
        let finish[index] = finish[index - 1] + largest
      else
        let finish[index] = finish[index - 1] + hold
      end
    end
  end
  let index = index + 1
end
let swap = finish[16]
let stop = finish[33]

* offset sources, each edge at the end of the previous hold
let points = 0 * vector(160)
foreach bit 0 1 2 3
  let count = 2
  let level = floor(sequence[0] / 2^$bit) % 2
  let points[1] = level * high
  let index = 1
  while index < 34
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
  alter @voffset{$bit}[pwl] = wave
end

* code source, 255 over steps 16 and 17
let wave = 0 * vector(10)
let wave[2] = finish[15]
let wave[4] = finish[15] + edge
let wave[5] = high
let wave[6] = finish[17]
let wave[7] = high
let wave[8] = finish[17] + edge
alter @vcode[pwl] = wave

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

* offsets 1 to 15 against four steps of 60 uA / 255 each
let step = 60e-6/255
let worst = 0
let index = 0
while index < 34
  let offset = sequence[index]
  let to = finish[index]
  let from = to - window
  let phase = 1
  if index < 17
    let phase = 0
  end
  meas tran current avg magnitude from=$&from to=$&to
  if codes[index] = 255
    let largest_ua = 1e6*current
    if phase = 0
      echo "largest_cathodic_ua = $&largest_ua"
    else
      echo "largest_anodic_ua = $&largest_ua"
    end
  else
    * offset 0 is passed on the way and not judged
    if offset > 0
      let error = abs(current/step - 4*offset)
      echo "offset $&offset phase $&phase current $&current error $&error"
      let worst = (worst + error + abs(worst - error))/2
    else
      echo "passing offset 0, phase $&phase current $&current"
    end
  end
  let index = index + 1
end
echo "error_lsb = $&worst"
.endc
.end
