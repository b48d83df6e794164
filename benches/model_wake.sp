model wake, first wake of the DAC and output stage after power-up
* ---------------------------------------------------------------------------
* model_wake.sp   wake-up of the DAC and output stage at code 255, gain 15
* ---------------------------------------------------------------------------

.include ../cells/multibias_generator.spice
.include ../cells/multibias_core.spice
.include ../cells/gate_switch.spice
.include ../cells/offset_dac.spice
.include ../cells/output_stage.spice
.include ../cells/gain_prescaler.spice
.include bench_fixture.spice

* The supplies ramp as in the wakeup bench, and enable rises together with
* the cathodic phase at t_wake. The gate lines start from 0 V, which makes
* this the slowest wake of the channel.
.param t_wake = 20u
.param t_end  = {t_wake + 40u}
.param edge   = 1n
.csparam t_wake = {t_wake}
.csparam t_end  = {t_end}

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
xgenerator iref enable enable_b
+ bias_cascode0 bias_cascode1 bias_cascode2 bias_cascode3
+ bias_cascode4 bias_cascode5 bias_cascode6 bias_cascode7
+ bias_output0 bias_output1 vdd 0 multibias_generator

xcore
+ bias_source0 bias_source1 bias_source2 bias_source3 bias_source4 bias_source5 bias_source6 bias_source7
+ bias_cascode0 bias_cascode1 bias_cascode2 bias_cascode3 bias_cascode4 bias_cascode5 bias_cascode6 bias_cascode7
+ gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+ dac vdd multibias_core

* every bit on
xselect0 bias_source0 gate0 vdd 0 vdd 0 gate_switch
xselect1 bias_source1 gate1 vdd 0 vdd 0 gate_switch
xselect2 bias_source2 gate2 vdd 0 vdd 0 gate_switch
xselect3 bias_source3 gate3 vdd 0 vdd 0 gate_switch
xselect4 bias_source4 gate4 vdd 0 vdd 0 gate_switch
xselect5 bias_source5 gate5 vdd 0 vdd 0 gate_switch
xselect6 bias_source6 gate6 vdd 0 vdd 0 gate_switch
xselect7 bias_source7 gate7 vdd 0 vdd 0 gate_switch

* offset 0, every offset branch parked
xoffset bias_cascode2 bias_cascode3 bias_cascode4 bias_cascode5
+ offset_gate0 offset_gate1 offset_gate2 offset_gate3 dac vdd offset_dac
xoffset_select0 bias_source2 offset_gate0 0 vdd vdd 0 gate_switch
xoffset_select1 bias_source3 offset_gate1 0 vdd vdd 0 gate_switch
xoffset_select2 bias_source4 offset_gate2 0 vdd vdd 0 gate_switch
xoffset_select3 bias_source5 offset_gate3 0 vdd vdd 0 gate_switch

* gain 15, every group on
xoutput dac ncascode sink_drain electrode enable enable_b 0 vdd
+ bias_output0 bias_output1 enable enable_b vdd vmid 0 output_stage
xprescaler dac ncascode sink_drain vdd vdd vdd vdd 0 0 0 0 vdd 0 gain_prescaler

* ---------------------------------------------------------------------------
* Supplies, reference, enable and electrode
* ---------------------------------------------------------------------------
vdd         vdd         0  pwl(0 0 1u {vdd})
vref_supply vref_supply 0  pwl(0 0 1u {vdd})
vmid        vmid_source 0  pwl(0 0 1u {vdd/2})
venable     enable      0  pwl(0 0 {t_wake} 0 {t_wake + edge} {vdd})
venable_b   enable_b    0  pwl(0 0 1u {vdd} {t_wake} {vdd} {t_wake + edge} 0)

xreference iref vref_supply bench_reference
xwake bench_steps from={t_wake} until=200n
xload electrode vmid vmid_source 0 bench_electrode

.option method=gear reltol=1e-4 itl4=100
.control
save i(v.xload.vmeter)
tran 0.1u $&t_end

* settled over the last 5 us, and the last time outside 1 % of it
let current = abs(i(v.xload.vmeter))
let settle_from = t_end - 5u
meas tran settled avg current from=$&settle_from to=$&t_end
let error = abs(current/settled - 1)
meas tran band when error=0.01 cross=last from=$&t_wake to=$&t_end
let wake = band - t_wake
echo "R settled $&settled"
echo "R wake $&wake"
.endc
.end
