* ---------------------------------------------------------------------------
* multibias_generator.spice   binary NMOS current DAC feeding the twins
* ---------------------------------------------------------------------------

.subckt multibias_generator iref enable enable_b
+ bias_cascode0 bias_cascode1 bias_cascode2 bias_cascode3
+ bias_cascode4 bias_cascode5 bias_cascode6 bias_cascode7
+ bias_output0 bias_output1 vdd vss

* Every unit is two 0.3u x 10u devices in series and carries 1/17 uA. The
* long narrow stack keeps gm/ID near 8 at that current, which sets both the
* reference-to-bit ratio error and the DNL at mid-scale. A bit of 2^k units
* is a pair of devices of 2^k fingers. The shared gate line (323 units,
* about 10 pF) is held through power-down. It steps about 65 mV low as the
* branches stop conducting and back as they restart, so a wake restarts
* from the operating point within about 60 ns. enable_b loads nothing. It
* is kept so that every control pair arrives whole.

* ---------------------------------------------------------------------------
* Reference, 17 units
* ---------------------------------------------------------------------------
xref_gate      iref          enable        reference     vss  sg13_hv_nmos w=2u     l=0.6u           $ gates the reference
xref_cascode   reference     cascode_gate  ref_switched  vss  sg13_hv_nmos w=1u     l=0.6u           $ 1 uA
xref_switch    ref_switched  enable        ref_unit      vss  sg13_hv_nmos w=2u     l=0.6u           $ same drop as a branch switch
xref_unit      ref_unit      unit_gate     ref_stack     vss  sg13_hv_nmos w=5.1u   l=10u   ng=17    $ 17 units
xref_tail      ref_stack     unit_gate     vss           vss  sg13_hv_nmos w=5.1u   l=10u   ng=17

* Diode link opens in power-down and the line holds its charge
xlink          reference     enable        unit_gate     vss  sg13_hv_nmos w=0.5u   l=0.6u           $ small, little charge injection

* ---------------------------------------------------------------------------
* Cascode bias, 17 units
* ---------------------------------------------------------------------------
* Not cascoded itself, so that it starts while cascode_gate is still low.
xcas_unit      cas_unit      unit_gate     cas_stack     vss  sg13_hv_nmos w=5.1u   l=10u   ng=17    $ 1 uA
xcas_tail      cas_stack     unit_gate     vss           vss  sg13_hv_nmos w=5.1u   l=10u   ng=17
xcas_switch    cas_mirror    enable        cas_unit      vss  sg13_hv_nmos w=2u     l=0.6u
xcas_diode     cas_mirror    cas_mirror    vdd           vdd  sg13_hv_pmos w=2u     l=2u             $ 1 uA mirror
xcas_copy      cascode_gate  cas_mirror    vdd           vdd  sg13_hv_pmos w=2u     l=2u
xcas_bias      cascode_gate  cascode_gate  vss           vss  sg13_hv_nmos w=0.5u   l=10u            $ splits the room, 0.18 V on the units and 0.31 V on the cascodes at slow

* cascode_gate is left on xcas_bias in power-down and rests near threshold.
* Clamped to vss, it kept the reference cascode off after a wake while its
* source fell through its drain, where transients stopped with a time step
* too small (failures document, section 1.9).

* ---------------------------------------------------------------------------
* Binary DAC, 255 units
* ---------------------------------------------------------------------------
xbit7_cascode  bias_cascode7 cascode_gate  bit7_switched vss  sg13_hv_nmos w=8u     l=0.6u           $ Vov 0.1 V at 7.5 uA
xbit7_switch   bit7_switched enable        bit7_unit     vss  sg13_hv_nmos w=8u     l=0.6u           $ 10 mV drop at 7.5 uA
xbit7_unit     bit7_unit     unit_gate     bit7_stack    vss  sg13_hv_nmos w=38.4u  l=10u   ng=128
xbit7_tail     bit7_stack    unit_gate     vss           vss  sg13_hv_nmos w=38.4u  l=10u   ng=128

xbit6_cascode  bias_cascode6 cascode_gate  bit6_switched vss  sg13_hv_nmos w=4u     l=0.6u
xbit6_switch   bit6_switched enable        bit6_unit     vss  sg13_hv_nmos w=4u     l=0.6u
xbit6_unit     bit6_unit     unit_gate     bit6_stack    vss  sg13_hv_nmos w=19.2u  l=10u   ng=64
xbit6_tail     bit6_stack    unit_gate     vss           vss  sg13_hv_nmos w=19.2u  l=10u   ng=64

xbit5_cascode  bias_cascode5 cascode_gate  bit5_switched vss  sg13_hv_nmos w=2u     l=0.6u
xbit5_switch   bit5_switched enable        bit5_unit     vss  sg13_hv_nmos w=2u     l=0.6u
xbit5_unit     bit5_unit     unit_gate     bit5_stack    vss  sg13_hv_nmos w=9.6u   l=10u   ng=32
xbit5_tail     bit5_stack    unit_gate     vss           vss  sg13_hv_nmos w=9.6u   l=10u   ng=32

xbit4_cascode  bias_cascode4 cascode_gate  bit4_switched vss  sg13_hv_nmos w=1u     l=0.6u
xbit4_switch   bit4_switched enable        bit4_unit     vss  sg13_hv_nmos w=2u     l=0.6u
xbit4_unit     bit4_unit     unit_gate     bit4_stack    vss  sg13_hv_nmos w=4.8u   l=10u   ng=16
xbit4_tail     bit4_stack    unit_gate     vss           vss  sg13_hv_nmos w=4.8u   l=10u   ng=16

xbit3_cascode  bias_cascode3 cascode_gate  bit3_switched vss  sg13_hv_nmos w=0.5u   l=0.6u
xbit3_switch   bit3_switched enable        bit3_unit     vss  sg13_hv_nmos w=2u     l=0.6u
xbit3_unit     bit3_unit     unit_gate     bit3_stack    vss  sg13_hv_nmos w=2.4u   l=10u   ng=8
xbit3_tail     bit3_stack    unit_gate     vss           vss  sg13_hv_nmos w=2.4u   l=10u   ng=8

xbit2_cascode  bias_cascode2 cascode_gate  bit2_switched vss  sg13_hv_nmos w=0.5u   l=0.6u
xbit2_switch   bit2_switched enable        bit2_unit     vss  sg13_hv_nmos w=2u     l=0.6u
xbit2_unit     bit2_unit     unit_gate     bit2_stack    vss  sg13_hv_nmos w=1.2u   l=10u   ng=4
xbit2_tail     bit2_stack    unit_gate     vss           vss  sg13_hv_nmos w=1.2u   l=10u   ng=4

xbit1_cascode  bias_cascode1 cascode_gate  bit1_switched vss  sg13_hv_nmos w=0.5u   l=0.6u
xbit1_switch   bit1_switched enable        bit1_unit     vss  sg13_hv_nmos w=2u     l=0.6u
xbit1_unit     bit1_unit     unit_gate     bit1_stack    vss  sg13_hv_nmos w=0.6u   l=10u   ng=2
xbit1_tail     bit1_stack    unit_gate     vss           vss  sg13_hv_nmos w=0.6u   l=10u   ng=2

xbit0_cascode  bias_cascode0 cascode_gate  bit0_switched vss  sg13_hv_nmos w=0.5u   l=0.6u
xbit0_switch   bit0_switched enable        bit0_unit     vss  sg13_hv_nmos w=2u     l=0.6u
xbit0_unit     bit0_unit     unit_gate     bit0_stack    vss  sg13_hv_nmos w=0.3u   l=10u   ng=1
xbit0_tail     bit0_stack    unit_gate     vss           vss  sg13_hv_nmos w=0.3u   l=10u   ng=1

* ---------------------------------------------------------------------------
* Output-stage bias sinks, 17 units each
* ---------------------------------------------------------------------------
xout0_cascode  bias_output0  cascode_gate  out0_switched vss  sg13_hv_nmos w=1u     l=0.6u
xout0_switch   out0_switched enable        out0_unit     vss  sg13_hv_nmos w=2u     l=0.6u
xout0_unit     out0_unit     unit_gate     out0_stack    vss  sg13_hv_nmos w=5.1u   l=10u   ng=17
xout0_tail     out0_stack    unit_gate     vss           vss  sg13_hv_nmos w=5.1u   l=10u   ng=17

xout1_cascode  bias_output1  cascode_gate  out1_switched vss  sg13_hv_nmos w=1u     l=0.6u
xout1_switch   out1_switched enable        out1_unit     vss  sg13_hv_nmos w=2u     l=0.6u
xout1_unit     out1_unit     unit_gate     out1_stack    vss  sg13_hv_nmos w=5.1u   l=10u   ng=17
xout1_tail     out1_stack    unit_gate     vss           vss  sg13_hv_nmos w=5.1u   l=10u   ng=17

.ends multibias_generator
