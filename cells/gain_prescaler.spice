* ---------------------------------------------------------------------------
* gain_prescaler.spice   switched sink units of the gain setting
* ---------------------------------------------------------------------------

.subckt gain_prescaler dac ncascode sink_drain
+ gain0 gain1 gain2 gain3 gain_b0 gain_b1 gain_b2 gain_b3 vdd vss

* Every unit equals the output stage's input units, 22.5u/6u for bottom and
* cascode, so each delivers a quarter of the DAC current. A group is turned
* off at its cascode gate, which is pulled to vss, and its own mid node then
* falls to vss with its bottoms, so an off group neither conducts nor loads
* the mid node of the units that are on. The group gates move only while
* the channel is powered down.

* ---------------------------------------------------------------------------
* Group of 1, gain bit 0
* ---------------------------------------------------------------------------
xpass_n0        group_gate0   gain0         ncascode      vss  sg13_hv_nmos w=1u    l=0.6u          $ no dc current, full-swing gate
xpass_p0        group_gate0   gain_b0       ncascode      vdd  sg13_hv_pmos w=1u    l=0.5u          $ passes the line in power-down too
xpull0          group_gate0   gain_b0       vss           vss  sg13_hv_nmos w=1u    l=0.6u          $ off group's cascode gate to vss

xunit_bottom0_1 group_mid0    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3     $ W/L 3.75 at 3.75 uA, 135 um2
xunit_cas0_1    sink_drain    group_gate0   group_mid0    vss  sg13_hv_nmos w=22.5u l=6u   ng=3     $ equal to the bottom

* ---------------------------------------------------------------------------
* Group of 2, gain bit 1
* ---------------------------------------------------------------------------
xpass_n1        group_gate1   gain1         ncascode      vss  sg13_hv_nmos w=1u    l=0.6u
xpass_p1        group_gate1   gain_b1       ncascode      vdd  sg13_hv_pmos w=1u    l=0.5u
xpull1          group_gate1   gain_b1       vss           vss  sg13_hv_nmos w=1u    l=0.6u

xunit_bottom1_1 group_mid1    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_bottom1_2 group_mid1    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas1_1    sink_drain    group_gate1   group_mid1    vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas1_2    sink_drain    group_gate1   group_mid1    vss  sg13_hv_nmos w=22.5u l=6u   ng=3

* ---------------------------------------------------------------------------
* Group of 4, gain bit 2
* ---------------------------------------------------------------------------
xpass_n2        group_gate2   gain2         ncascode      vss  sg13_hv_nmos w=1u    l=0.6u
xpass_p2        group_gate2   gain_b2       ncascode      vdd  sg13_hv_pmos w=1u    l=0.5u
xpull2          group_gate2   gain_b2       vss           vss  sg13_hv_nmos w=1u    l=0.6u

xunit_bottom2_1 group_mid2    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_bottom2_2 group_mid2    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_bottom2_3 group_mid2    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_bottom2_4 group_mid2    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas2_1    sink_drain    group_gate2   group_mid2    vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas2_2    sink_drain    group_gate2   group_mid2    vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas2_3    sink_drain    group_gate2   group_mid2    vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas2_4    sink_drain    group_gate2   group_mid2    vss  sg13_hv_nmos w=22.5u l=6u   ng=3

* ---------------------------------------------------------------------------
* Group of 8, gain bit 3
* ---------------------------------------------------------------------------
xpass_n3        group_gate3   gain3         ncascode      vss  sg13_hv_nmos w=1u    l=0.6u
xpass_p3        group_gate3   gain_b3       ncascode      vdd  sg13_hv_pmos w=1u    l=0.5u
xpull3          group_gate3   gain_b3       vss           vss  sg13_hv_nmos w=1u    l=0.6u

xunit_bottom3_1 group_mid3    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_bottom3_2 group_mid3    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_bottom3_3 group_mid3    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_bottom3_4 group_mid3    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_bottom3_5 group_mid3    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_bottom3_6 group_mid3    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_bottom3_7 group_mid3    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_bottom3_8 group_mid3    dac           vss           vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas3_1    sink_drain    group_gate3   group_mid3    vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas3_2    sink_drain    group_gate3   group_mid3    vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas3_3    sink_drain    group_gate3   group_mid3    vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas3_4    sink_drain    group_gate3   group_mid3    vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas3_5    sink_drain    group_gate3   group_mid3    vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas3_6    sink_drain    group_gate3   group_mid3    vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas3_7    sink_drain    group_gate3   group_mid3    vss  sg13_hv_nmos w=22.5u l=6u   ng=3
xunit_cas3_8    sink_drain    group_gate3   group_mid3    vss  sg13_hv_nmos w=22.5u l=6u   ng=3

.ends gain_prescaler
