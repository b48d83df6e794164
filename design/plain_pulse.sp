plain pulse deck, five biphasic pulses as an integrator would run them
* ---------------------------------------------------------------------------
* plain_pulse.sp   five pulses with plain drivers and kit options
* ---------------------------------------------------------------------------

.include ../cells/osastim_channel.spice

* Nothing of the benches' fixture is used. The drivers and the electrode
* are ideal resistors, and the print step is the only step limit.

.param high            = {vdd_logic}
.param edge            = 1n
.param ramp            = 10u

* ---------------------------------------------------------------------------
* Pulse timing
* ---------------------------------------------------------------------------
* Every 600 us: enable, 20 us lead, 200 us cathodic, 20 us gap, 200 us
* anodic, enable low 1 us later. The code changes 80 us ahead of each wake.
.param period          = 600u
.param lead            = 20u
.param phase           = 200u
.param gap             = 20u
.param wake1           = 50u
.param wake2           = {wake1 + period}
.param wake3           = {wake2 + period}
.param wake4           = {wake3 + period}
.param wake5           = {wake4 + period}
.param change2         = {wake2 - 80u}
.param change3         = {wake3 - 80u}
.param change4         = {wake4 - 80u}
.param change5         = {wake5 - 80u}
.param cathodic_start  = {lead}
.param anodic_start    = {lead + phase + gap}
.param enable_end      = {lead + 2*phase + gap + 1u}
.param stop_time       = {wake5 + period - 80u}

.csparam wake1           = {wake1}
.csparam period          = {period}
.csparam phase           = {phase}
.csparam gap             = {gap}
.csparam cathodic_start  = {cathodic_start}
.csparam anodic_start    = {anodic_start}
.csparam stop_time       = {stop_time}

* supplies
vdd         vdd         0  pwl(0 0 {ramp} {vdd})
vdd_logic   vdd_logic   0  pwl(0 0 {ramp} {vdd_logic})
vref_supply vref_supply 0  pwl(0 0 {ramp} {vdd})
vmid        vmid_source 0  pwl(0 0 {ramp} {vdd/2})

* ---------------------------------------------------------------------------
* Codes 255, 90, 165, 1 and 128
* ---------------------------------------------------------------------------
vcode0 code0_in 0 pwl(0 {high} {change2} {high} {change2+edge} 0 {change3} 0 {change3+edge} {high}
+                     {change5} {high} {change5+edge} 0)
vcode1 code1_in 0 pwl(0 {high} {change3} {high} {change3+edge} 0)
vcode2 code2_in 0 pwl(0 {high} {change2} {high} {change2+edge} 0 {change3} 0 {change3+edge} {high}
+                     {change4} {high} {change4+edge} 0)
vcode3 code3_in 0 pwl(0 {high} {change3} {high} {change3+edge} 0)
vcode4 code4_in 0 pwl(0 {high} {change3} {high} {change3+edge} 0)
vcode5 code5_in 0 pwl(0 {high} {change2} {high} {change2+edge} 0 {change3} 0 {change3+edge} {high}
+                     {change4} {high} {change4+edge} 0)
vcode6 code6_in 0 pwl(0 {high} {change3} {high} {change3+edge} 0)
vcode7 code7_in 0 pwl(0 {high} {change2} {high} {change2+edge} 0 {change3} 0 {change3+edge} {high}
+                     {change4} {high} {change4+edge} 0 {change5} 0 {change5+edge} {high})

* ---------------------------------------------------------------------------
* Enable and phases
* ---------------------------------------------------------------------------
venable enable_in 0 pwl(0 0
+ {wake1} 0 {wake1+edge} {high} {wake1+enable_end} {high} {wake1+enable_end+edge} 0
+ {wake2} 0 {wake2+edge} {high} {wake2+enable_end} {high} {wake2+enable_end+edge} 0
+ {wake3} 0 {wake3+edge} {high} {wake3+enable_end} {high} {wake3+enable_end+edge} 0
+ {wake4} 0 {wake4+edge} {high} {wake4+enable_end} {high} {wake4+enable_end+edge} 0
+ {wake5} 0 {wake5+edge} {high} {wake5+enable_end} {high} {wake5+enable_end+edge} 0)
vcathodic cathodic_in 0 pwl(0 0
+ {wake1+cathodic_start} 0 {wake1+cathodic_start+edge} {high} {wake1+cathodic_start+phase} {high} {wake1+cathodic_start+phase+edge} 0
+ {wake2+cathodic_start} 0 {wake2+cathodic_start+edge} {high} {wake2+cathodic_start+phase} {high} {wake2+cathodic_start+phase+edge} 0
+ {wake3+cathodic_start} 0 {wake3+cathodic_start+edge} {high} {wake3+cathodic_start+phase} {high} {wake3+cathodic_start+phase+edge} 0
+ {wake4+cathodic_start} 0 {wake4+cathodic_start+edge} {high} {wake4+cathodic_start+phase} {high} {wake4+cathodic_start+phase+edge} 0
+ {wake5+cathodic_start} 0 {wake5+cathodic_start+edge} {high} {wake5+cathodic_start+phase} {high} {wake5+cathodic_start+phase+edge} 0)
vanodic anodic_in 0 pwl(0 0
+ {wake1+anodic_start} 0 {wake1+anodic_start+edge} {high} {wake1+anodic_start+phase} {high} {wake1+anodic_start+phase+edge} 0
+ {wake2+anodic_start} 0 {wake2+anodic_start+edge} {high} {wake2+anodic_start+phase} {high} {wake2+anodic_start+phase+edge} 0
+ {wake3+anodic_start} 0 {wake3+anodic_start+edge} {high} {wake3+anodic_start+phase} {high} {wake3+anodic_start+phase+edge} 0
+ {wake4+anodic_start} 0 {wake4+anodic_start+edge} {high} {wake4+anodic_start+phase} {high} {wake4+anodic_start+phase+edge} 0
+ {wake5+anodic_start} 0 {wake5+anodic_start+edge} {high} {wake5+anodic_start+phase} {high} {wake5+anodic_start+phase+edge} 0)

* gain 15, offset 0, test off
vgain   gain_in   0  {high}
voffset offset_in 0  0
vtest   test_in   0  0

* ---------------------------------------------------------------------------
* Drivers, 1 kOhm each
* ---------------------------------------------------------------------------
rcode0    code0    code0_in    1k
rcode1    code1    code1_in    1k
rcode2    code2    code2_in    1k
rcode3    code3    code3_in    1k
rcode4    code4    code4_in    1k
rcode5    code5    code5_in    1k
rcode6    code6    code6_in    1k
rcode7    code7    code7_in    1k
rcathodic cathodic cathodic_in 1k
ranodic   anodic   anodic_in   1k
renable   enable   enable_in   1k
rtest     test     test_in     1k
rgain0    gain0    gain_in     1k
rgain1    gain1    gain_in     1k
rgain2    gain2    gain_in     1k
rgain3    gain3    gain_in     1k
roffset0  offset0  offset_in   1k
roffset1  offset1  offset_in   1k
roffset2  offset2  offset_in   1k
roffset3  offset3  offset_in   1k

* ---------------------------------------------------------------------------
* Reference, electrode and vmid
* ---------------------------------------------------------------------------
iset       ref_diode  0          pwl(0 0 {ramp} 1u)
xref_diode ref_diode  ref_diode  vref_supply vref_supply sg13_hv_pmos w=2u l=4u mm_ok=0
xref_copy  iref       ref_diode  vref_supply vref_supply sg13_hv_pmos w=2u l=4u mm_ok=0
relectrode electrode  meter      10k
vmeter     vmid       meter      0
rvmid      vmid       vmid_source 100

xchannel vdd vdd_logic 0 vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3 osastim_channel

* ---------------------------------------------------------------------------
* Simulation
* ---------------------------------------------------------------------------
.option method=gear reltol=1e-4 itl4=100

.control
save i(vmeter)
tran 0.1u $&stop_time

* charge of each phase against code/255 x 60 uA x 200 us, 20 us tail
let current = i(vmeter)
let codes = vector(5)
let codes[0] = 255
let codes[1] = 90
let codes[2] = 165
let codes[3] = 1
let codes[4] = 128
let index = 0
while index < 5
  let number = index + 1
  let nominal = codes[index]/255*60e-6*phase
  let start = wake1 + index*period + cathodic_start
  let stop = start + phase + gap
  meas tran cathodic integ current from=$&start to=$&stop
  let error = 100*(cathodic/nominal - 1)
  echo "cathodic_error_pct_$&number = $&error"
  let start = wake1 + index*period + anodic_start
  let stop = start + phase + gap
  meas tran anodic integ current from=$&start to=$&stop
  let error = 100*(-anodic/nominal - 1)
  echo "anodic_error_pct_$&number = $&error"
  let index = index + 1
end
.endc
.end
