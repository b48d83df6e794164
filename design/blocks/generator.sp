generator and core, dc currents per bit
* ---------------------------------------------------------------------------
* generator.sp   generator and core, dc bit currents
* ---------------------------------------------------------------------------

* supplies
vdd       vdd      0  {vdd}
vref_sup  vref_sup 0  {vdd}
venable   enable   0  {vdd}
venable_b enable_b 0  0

* bench reference mirror
iref_in   ref_diode 0  1u
xref_d    ref_diode ref_diode vref_sup vref_sup sg13_hv_pmos w=2u l=4u
xref_c    iref      ref_diode vref_sup vref_sup sg13_hv_pmos w=2u l=4u

xgen iref enable enable_b bc0 bc1 bc2 bc3 bc4 bc5 bc6 bc7 bo0 bo1 vdd 0 multibias_generator
xcore bs0 bs1 bs2 bs3 bs4 bs5 bs6 bs7 bc0 bc1 bc2 bc3 bc4 bc5 bc6 bc7
+ bs0 bs1 bs2 bs3 bs4 bs5 bs6 bs7 dac vdd multibias_core

* output stage input held by the bench
vdac dac 0 1.0
vbo0 bo0 0 1.5
vbo1 bo1 0 1.5

.control
op
let idac = -i(vdac)
echo "idac_ua = $&idac"
let ua = 1e6*idac
print ua
echo "bc7 = $&v(bc7)"
echo "bs7 = $&v(bs7)"
echo "bc0 = $&v(bc0)"
echo "bs0 = $&v(bs0)"
echo "ng = $&v(xgen.unit_gate)"
echo "cg = $&v(xgen.cascode_gate)"
echo "u7 = $&v(xgen.bit7_unit)"
echo "sw7 = $&v(xgen.bit7_switched)"
echo "iref = $&v(iref)"
let ib0 = -i(vbo0)
echo "ibo0 = $&ib0"
show n.xgen.xbit7_unit.nsg13_hv_nmos : vdss vds vgs ids gm
show n.xgen.xbit7_cascode.nsg13_hv_nmos : vdss vds vgs ids
.endc
.end
