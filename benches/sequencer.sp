sequencer bench, the code, gain and offset sweep on the model's test load
* ---------------------------------------------------------------------------
* sequencer.sp   d_cosim sequencer driving the channel model
* ---------------------------------------------------------------------------

* benches/sequencer.py stages the corner header, the model card and the
* compiled sequencer into the run folder, and checks the waveforms.
.include header.spice
.include osastim_record.inc

.param period = 1u
.param edge   = 1n

* supplies and reference
vdd         vdd         0  {vdd}
vdd_logic   vdd_logic   0  {vdd_logic}
vmid        vmid        0  {vdd/2}
ireference  0           iref  1u

* reset released at 2.2 us, start pulse from 5.2 to 10.2 us
vreset      reset_in    0  pwl(0 0 2.2u 0 {2.2u+edge} {vdd_logic})
vstart      start_in    0  pwl(0 0 5.2u 0 {5.2u+edge} {vdd_logic} 10.2u {vdd_logic} {10.2u+edge} 0)

* ---------------------------------------------------------------------------
* Sequencer
* ---------------------------------------------------------------------------
.model logic_clock d_osc cntl_array=[0 1] freq_array=[{1/period} {1/period}]
+ duty_cycle=0.5 init_phase=180 rise_delay={edge} fall_delay={edge}
.model logic_in    adc_bridge in_low={0.3*vdd_logic} in_high={0.7*vdd_logic}
.model logic_out   dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+ t_rise={edge} t_fall={edge}
.model sequencer   d_cosim simulation="./sequencer_cosim.so"

* The clock is digital from the start. Through an adc bridge, which reads
* its input only at analog time points, its edges moved by up to 9 ns and
* the dwell times with them.
aclock      0  clock  logic_clock
abridge_in  [reset_in start_in] [reset_n start] logic_in

asequencer  [start reset_n clock]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_gain3 d_gain2 d_gain1 d_gain0 d_offset3 d_offset2 d_offset1 d_offset0
+  d_cathodic d_anodic d_enable d_test d_sample d_done] sequencer

abridge_out
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_gain3 d_gain2 d_gain1 d_gain0 d_offset3 d_offset2 d_offset1 d_offset0
+  d_cathodic d_anodic d_enable d_test d_sample d_done]
+ [code7 code6 code5 code4 code3 code2 code1 code0
+  gain3 gain2 gain1 gain0 offset3 offset2 offset1 offset0
+  cathodic anodic enable test sample done] logic_out

* ---------------------------------------------------------------------------
* Channel
* ---------------------------------------------------------------------------
* The model's own test load is the only load, and the test pin is left
* open as at a high-impedance tester input.
nchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_record

* Pad capacitance of the unconnected electrode pin. Without it, a phase
* left on while enable falls drives a node that has no load once the test
* gate opens, and the run stopped with a time step too small.
celectrode  electrode   0  2p

.control
set filetype=binary
* the default timing raises done at 13.74 ms
tran 0.1u 13.8m
write sequencer.raw v(test_pin) v(vmid) v(cathodic) v(anodic) v(enable) v(test)
+ v(sample) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(gain0) v(gain1) v(gain2) v(gain3)
+ v(offset0) v(offset1) v(offset2) v(offset3)
.endc
.end
