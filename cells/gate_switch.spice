* ---------------------------------------------------------------------------
* gate_switch.spice   DAC branch gate select, bias or vdd
* ---------------------------------------------------------------------------

.subckt gate_switch bias gate bit bit_b vdd vss

* bias to gate
xpass_n bias bit   gate vss sg13_hv_nmos w=1u l=0.6u   $ full-swing gate, rated length
xpass_p bias bit_b gate vdd sg13_hv_pmos w=2u l=0.5u   $ carries the 2 V bias level

* gate to vdd
xpark   gate bit   vdd  vdd sg13_hv_pmos w=1u l=0.5u   $ parks the branch off

.ends gate_switch
