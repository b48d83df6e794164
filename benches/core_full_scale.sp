core_full_scale bench, code 255 in both phases with the drawn core
* ---------------------------------------------------------------------------
* core_full_scale.sp   full-scale current of both phases, extracted core
* ---------------------------------------------------------------------------
* The bench of signoff/multibias_core.toml. That configuration lists the
* core alone, so signoff supplies multibias_core (extracted from the layout)
* and this deck includes every other cell of the channel itself. It uses the
* channel by its ports only, and reads the electrode current through a
* meter of its own.

.include ../cells/osastim_channel.spice
.include ../cells/level_shifter.spice
.include ../cells/control_shifter.spice
.include ../cells/phase_control.spice
.include ../cells/gate_switch.spice
.include ../cells/multibias_generator.spice
.include ../cells/output_stage.spice
.include ../cells/test_path.spice
.include bench_fixture.spice

.param high = {vdd_logic}

* supplies, ramped up at power-up
vdd         vdd         0  pwl(0 0 10u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 10u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 10u {vdd})
vmid        vmid_source 0  pwl(0 0 10u {vdd/2})

* stimulus: wake at 15 us, cathodic 30 to 90 us, anodic 110 to 170 us
vcode       code_in     0  {high}
vtest       test_in     0  0
venable     enable_in   0  pwl(0 0 15u 0 15.001u {high})
vcathodic   cathodic_in 0  pwl(0 0 30u 0 30.001u {high} 90u {high} 90.001u 0)
vanodic     anodic_in   0  pwl(0 0 110u 0 110.001u {high} 170u {high} 170.001u 0)

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers
xreference iref vref_supply bench_reference

* electrode: 10 kOhm to vmid (vdd/2); the meter reads the current from the
* load into the channel, positive while the channel sinks
xload  load vmid vmid_source 0 bench_electrode
vsense load electrode 0

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test osastim_channel

.option method=gear reltol=1e-4 itl4=100
.control
save i(vsense)
tran 0.2u 175u
* A transient that stops early leaves windows that meas reads as zero, and a
* failed meas leaves no vector (a test of it is false): either ends the run
* with an error, and no figure is printed.
let valid = 0
if time[length(time) - 1] >= 174.9u
  meas tran cathodic_a avg i(vsense) from=80u to=90u
  meas tran anodic_a avg i(vsense) from=160u to=170u
  if length(cathodic_a) > 0
    if length(anodic_a) > 0
      let valid = 1
    end
  end
end
if valid = 0
  echo "core_full_scale: the transient stopped early or a measure failed"
  quit 1
end
let cathodic_ua = 1e6*cathodic_a
let anodic_ua = -1e6*anodic_a
let cathodic_err = 100*abs(cathodic_ua - 60)/60
let anodic_err = 100*abs(anodic_ua - 60)/60
let error_pct = (cathodic_err + anodic_err + abs(cathodic_err - anodic_err))/2
echo "cathodic_ua = $&cathodic_ua"
echo "anodic_ua = $&anodic_ua"
echo "error_pct = $&error_pct"
.endc
.end
