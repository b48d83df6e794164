wake_spike, the spike against the phase at two wakes at gain 0
* ---------------------------------------------------------------------------
* wake_spike.sp   reverse spikes at wakes at gain 0
* ---------------------------------------------------------------------------

* A cathodic wake at 100 us and an anodic wake at 400 us, each with its
* phase raised together with enable, code 255, gain 0. Sign-off never runs
* this deck. design/wake_spike.toml runs it at one corner, on the cells as
* they stand or on a copy patched with one of the attempts in
* design/wake_spike/.

.include ../cells/osastim_channel.spice
.include ../benches/bench_fixture.spice

.param high = {vdd_logic}
.param edge = 1n

* supplies, ramped up in 1 us
vdd         vdd         0  pwl(0 0 1u {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 1u {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})

* stimulus
vcode       code_in     0  {high}
venable     enable_in   0  pwl(0 0 100u 0 {100u+edge} {high} 300u {high} {300u+edge} 0
+                              400u 0 {400u+edge} {high})
vcathodic   cathodic_in 0  pwl(0 0 100u 0 {100u+edge} {high} 300u {high} {300u+edge} 0)
vanodic     anodic_in   0  pwl(0 0 400u 0 {400u+edge} {high})
vtest       test_in     0  0

xdrivers code_in code_in code_in code_in code_in code_in code_in code_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test 0 bench_drivers

* gain 0, offset 0
vsetting    setting_in  0  0
xsettings setting_in setting_in setting_in setting_in setting_in setting_in setting_in setting_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 bench_settings
xreference iref vref_supply bench_reference
xsteps_up bench_steps until=3u
xload electrode vmid vmid_source 0 bench_electrode

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter) v(xchannel.sink_drain) v(xchannel.xoutput.source_drain)
tran 1u 600u 0 10u

* positive current sinks into the channel, as in a cathodic phase
let signed = i(v.xload.vmeter)
meas tran cathodic_reverse min signed from=100u to=100.5u
meas tran cathodic_forward max signed from=100u to=100.5u
meas tran cathodic_settled avg signed from=280u to=300u
meas tran anodic_reverse max signed from=400u to=400.5u
meas tran anodic_forward min signed from=400u to=400.5u
meas tran anodic_settled avg signed from=580u to=600u
meas tran sink_drain_before find v(xchannel.sink_drain) at=99.9u
meas tran source_drain_before find v(xchannel.xoutput.source_drain) at=399.9u
let value = 100*abs(cathodic_reverse)/cathodic_settled
echo "cathodic_reverse_pct = $&value"
let value = 100*anodic_reverse/abs(anodic_settled)
echo "anodic_reverse_pct = $&value"
.endc
.end
