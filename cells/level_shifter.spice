* ---------------------------------------------------------------------------
* level_shifter.spice   cross-coupled shifter for the code bits
* ---------------------------------------------------------------------------

.subckt level_shifter in out out_b vdd vdd_logic vss

* input inverter
xmn_inv   in_b       in         vss       vss       sg13_lv_nmos w=0.5u l=0.13u ng=1 ; drives two hv gates only
xmp_inv   in_b       in         vdd_logic vdd_logic sg13_lv_pmos w=1u   l=0.13u ng=1 ; balances the nmos

* cross-coupled core
xmn_set   node_set   in         vss       vss       sg13_hv_nmos w=4u   l=0.6u  ng=1 ; 22x the pmos w/l, flips down to 5x
xmn_reset node_reset in_b       vss       vss       sg13_hv_nmos w=4u   l=0.6u  ng=1 ; as xmn_set
xmp_set   node_set   node_reset vdd       vdd       sg13_hv_pmos w=0.3u l=1u    ng=1 ; weak, loses at 1.08 V drive
xmp_reset node_reset node_set   vdd       vdd       sg13_hv_pmos w=0.3u l=1u    ng=1 ; as xmp_set

* output inverters
xmn_out   out        node_set   vss       vss       sg13_hv_nmos w=1u   l=0.6u  ng=1 ; 40 fF in about 1 ns
xmp_out   out        node_set   vdd       vdd       sg13_hv_pmos w=2u   l=0.5u  ng=1 ; matches the nmos
xmn_outb  out_b      node_reset vss       vss       sg13_hv_nmos w=1u   l=0.6u  ng=1 ; as xmn_out
xmp_outb  out_b      node_reset vdd       vdd       sg13_hv_pmos w=2u   l=0.5u  ng=1 ; as xmp_out

* power-up preset
* node_set follows vdd as it ramps, so the latch comes up at zero before
* vdd_logic can drive it. Left free, it could come up the other way and
* flip late against a barely driven pull-down, where transients stopped
* with a time step too small (failures document, section 1.9). The MIM's
* bottom plate (MINUS) sits on vdd, so its substrate capacitance loads the
* supply and not the latch. It draws no mismatch (mm_ok=0) because its
* 0.4 % spread sets no figure, and a draw of its own would renumber the
* draws of every channel device after the shifters.
xpreset   node_set   vdd        cap_cmim w=2.5u  l=2.5u  mm_ok=0 ; 9.8 fF, twice the node's wire load, wins the ramp

* estimated wire loads
cwire_in_b   in_b       vss 5f
cwire_set    node_set   vss 5f
cwire_reset  node_reset vss 5f

.ends level_shifter
