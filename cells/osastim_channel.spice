* ---------------------------------------------------------------------------
* osastim_channel.spice   stimulator channel top level with wire loads
* ---------------------------------------------------------------------------

.subckt osastim_channel vdd vdd_logic vss vmid iref electrode test_pin
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3

* ---------------------------------------------------------------------------
* Control shifters
* ---------------------------------------------------------------------------
* The phase and test shifters are allowed by the enable shifter, so a phase
* or test input left high in power-down draws no shifter current.
xshift_enable   enable   vdd          en   en_b   vdd vdd_logic vss control_shifter
xshift_cathodic cathodic en           cat  cat_b  vdd vdd_logic vss control_shifter
xshift_anodic   anodic   en           ano  ano_b  vdd vdd_logic vss control_shifter
xshift_test     test     en           tst  tst_b  vdd vdd_logic vss control_shifter

xinterlock cat cat_b ano ano_b en en_b cat_on cat_on_b ano_on ano_on_b vdd vss phase_control

* ---------------------------------------------------------------------------
* Code shifters
* ---------------------------------------------------------------------------
xshift_code0 code0 bit0 bit0_b vdd vdd_logic vss level_shifter
xshift_code1 code1 bit1 bit1_b vdd vdd_logic vss level_shifter
xshift_code2 code2 bit2 bit2_b vdd vdd_logic vss level_shifter
xshift_code3 code3 bit3 bit3_b vdd vdd_logic vss level_shifter
xshift_code4 code4 bit4 bit4_b vdd vdd_logic vss level_shifter
xshift_code5 code5 bit5 bit5_b vdd vdd_logic vss level_shifter
xshift_code6 code6 bit6 bit6_b vdd vdd_logic vss level_shifter
xshift_code7 code7 bit7 bit7_b vdd vdd_logic vss level_shifter

* ---------------------------------------------------------------------------
* Gain and offset shifters
* ---------------------------------------------------------------------------
xshift_gain0   gain0   gain_bit0   gain_bit0_b   vdd vdd_logic vss level_shifter
xshift_gain1   gain1   gain_bit1   gain_bit1_b   vdd vdd_logic vss level_shifter
xshift_gain2   gain2   gain_bit2   gain_bit2_b   vdd vdd_logic vss level_shifter
xshift_gain3   gain3   gain_bit3   gain_bit3_b   vdd vdd_logic vss level_shifter
xshift_offset0 offset0 offset_bit0 offset_bit0_b vdd vdd_logic vss level_shifter
xshift_offset1 offset1 offset_bit1 offset_bit1_b vdd vdd_logic vss level_shifter
xshift_offset2 offset2 offset_bit2 offset_bit2_b vdd vdd_logic vss level_shifter
xshift_offset3 offset3 offset_bit3 offset_bit3_b vdd vdd_logic vss level_shifter

* ---------------------------------------------------------------------------
* Multibias DAC
* ---------------------------------------------------------------------------
xgenerator iref en en_b
+ bias_cascode0 bias_cascode1 bias_cascode2 bias_cascode3
+ bias_cascode4 bias_cascode5 bias_cascode6 bias_cascode7
+ bias_output0 bias_output1 vdd vss multibias_generator

xcore
+ bias_source0 bias_source1 bias_source2 bias_source3 bias_source4 bias_source5 bias_source6 bias_source7
+ bias_cascode0 bias_cascode1 bias_cascode2 bias_cascode3 bias_cascode4 bias_cascode5 bias_cascode6 bias_cascode7
+ gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+ dac vdd multibias_core

xselect0 bias_source0 gate0 bit0 bit0_b vdd vss gate_switch
xselect1 bias_source1 gate1 bit1 bit1_b vdd vss gate_switch
xselect2 bias_source2 gate2 bit2 bit2_b vdd vss gate_switch
xselect3 bias_source3 gate3 bit3 bit3_b vdd vss gate_switch
xselect4 bias_source4 gate4 bit4 bit4_b vdd vss gate_switch
xselect5 bias_source5 gate5 bit5 bit5_b vdd vss gate_switch
xselect6 bias_source6 gate6 bit6 bit6_b vdd vss gate_switch
xselect7 bias_source7 gate7 bit7 bit7_b vdd vss gate_switch

* ---------------------------------------------------------------------------
* Offset DAC, on lines 2 to 5
* ---------------------------------------------------------------------------
xoffset bias_cascode2 bias_cascode3 bias_cascode4 bias_cascode5
+ offset_gate0 offset_gate1 offset_gate2 offset_gate3 dac vdd offset_dac

xoffset_select0 bias_source2 offset_gate0 offset_bit0 offset_bit0_b vdd vss gate_switch
xoffset_select1 bias_source3 offset_gate1 offset_bit1 offset_bit1_b vdd vss gate_switch
xoffset_select2 bias_source4 offset_gate2 offset_bit2 offset_bit2_b vdd vss gate_switch
xoffset_select3 bias_source5 offset_gate3 offset_bit3 offset_bit3_b vdd vss gate_switch

* ---------------------------------------------------------------------------
* Output and test
* ---------------------------------------------------------------------------
xoutput dac ncascode sink_drain electrode cat_on cat_on_b ano_on ano_on_b bias_output0 bias_output1 en en_b vdd vmid vss output_stage
xtest   electrode vmid test_pin tst tst_b vdd vss test_path

xprescaler dac ncascode sink_drain
+ gain_bit0 gain_bit1 gain_bit2 gain_bit3 gain_bit0_b gain_bit1_b gain_bit2_b gain_bit3_b
+ vdd vss gain_prescaler

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* The lines of the core, output stage, gain prescaler and offset DAC come
* from their extracted layouts. What is left is estimated from the floorplan.
* core lines 2 to 5 routed on to the offset DAC and its switches
cwire_source2  bias_source2  vss 30f
cwire_source3  bias_source3  vss 30f
cwire_source4  bias_source4  vss 30f
cwire_source5  bias_source5  vss 30f
cwire_cas2     bias_cascode2 vss 30f
cwire_cas3     bias_cascode3 vss 30f
cwire_cas4     bias_cascode4 vss 30f
cwire_cas5     bias_cascode5 vss 30f
* inputs routed from the controller
cwire_in_code0     code0     vss 50f
cwire_in_code1     code1     vss 50f
cwire_in_code2     code2     vss 50f
cwire_in_code3     code3     vss 50f
cwire_in_code4     code4     vss 50f
cwire_in_code5     code5     vss 50f
cwire_in_code6     code6     vss 50f
cwire_in_code7     code7     vss 50f
cwire_in_cathodic  cathodic  vss 50f
cwire_in_anodic    anodic    vss 50f
cwire_in_enable    enable    vss 50f
cwire_in_test      test      vss 50f
cwire_in_gain0     gain0     vss 50f
cwire_in_gain1     gain1     vss 50f
cwire_in_gain2     gain2     vss 50f
cwire_in_gain3     gain3     vss 50f
cwire_in_offset0   offset0   vss 50f
cwire_in_offset1   offset1   vss 50f
cwire_in_offset2   offset2   vss 50f
cwire_in_offset3   offset3   vss 50f
cwire_pad      electrode     vss 1p      $ electrode pad, its protection and route
cwire_test     test_pin      vss 200f

.ends osastim_channel
