* ---------------------------------------------------------------------------
* control_shifter.spice   ratioed shifter for enable and phase bits
* ---------------------------------------------------------------------------

.subckt control_shifter in allow out out_b vdd vdd_logic vss

* weak load
xmp_load1  node_load1  vss       vdd         vdd sg13_hv_pmos w=0.3u l=10u  ng=1 ; three in series, 1.2 uA at fast
xmp_load2  node_load2  vss       node_load1  vdd sg13_hv_pmos w=0.3u l=10u  ng=1 ; as xmp_load1
xmp_load3  node_pull   vss       node_load2  vdd sg13_hv_pmos w=0.3u l=10u  ng=1 ; as xmp_load1

* pull-down stack
* The output stays off while vdd_logic is absent or allow is low, so a held
* 1.2 V input can never leave the load current flowing in power-down.
xmn_allow  node_pull   allow     node_stack1 vss sg13_hv_nmos w=1u   l=0.6u ng=1 ; full gate drive
xmn_supply node_stack1 vdd_logic node_stack2 vss sg13_hv_nmos w=1u   l=0.6u ng=1 ; holds 16 mV at slow, 0.3u still works
xmn_in     node_stack2 in        vss         vss sg13_hv_nmos w=1u   l=0.6u ng=1 ; as xmn_supply

* output inverters
xmn_first  node_true   node_pull vss         vss sg13_hv_nmos w=0.3u l=0.6u ng=1 ; light load on the weak node
xmp_first  node_true   node_pull vdd         vdd sg13_hv_pmos w=0.6u l=0.5u ng=1 ; as xmn_first
xmn_second node_comp   node_true vss         vss sg13_hv_nmos w=1u   l=0.6u ng=1 ; drives one output stage
xmp_second node_comp   node_true vdd         vdd sg13_hv_pmos w=2u   l=0.5u ng=1 ; as xmn_second
xmn_out    out         node_comp vss         vss sg13_hv_nmos w=1u   l=0.6u ng=1 ; 0.5 pF edges under 10 ns at slow
xmp_out    out         node_comp vdd         vdd sg13_hv_pmos w=2u   l=0.5u ng=1 ; as xmn_out
xmn_outb   out_b       node_true vss         vss sg13_hv_nmos w=1u   l=0.6u ng=1 ; as xmn_out
xmp_outb   out_b       node_true vdd         vdd sg13_hv_pmos w=2u   l=0.5u ng=1 ; as xmn_out

* power-up preset
* node_pull follows vdd as it ramps, so every output comes up off. On the
* weak load alone it lagged a 1 us ramp, the outputs followed vdd high and
* all four shifters flipped together near 1.3 V, where transients stopped
* with a time step too small (failures document, section 1.12). The MIM's
* bottom plate sits on vdd, and it draws no mismatch (mm_ok=0) for the
* reason given in the level shifter.
xpreset    node_pull   vdd                   cap_cmim w=1.5u l=1.5u mm_ok=0 ; 3.6 fF, about the node's own load, 6 ns on the release

.ends control_shifter
