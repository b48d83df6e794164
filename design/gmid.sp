gm/ID sweep of sg13_hv_nmos and sg13_hv_pmos
* ---------------------------------------------------------------------------
* gmid.sp   gm/ID sweep template of the hv MOS devices
* ---------------------------------------------------------------------------
* Template, filled in and run once per corner by design/gmid.py.

.lib ${model_lib} ${section}
.temp ${temp}

* gate drive
* The PMOS gate follows the NMOS gate with opposite sign, so one sweep
* covers both devices with source and bulk at ground.
vgs  gn 0 0
egp  gp 0 gn 0 -1

* drain supplies
${supplies}

* devices under test
${devices}

* operating point
.save
${saves}

.control
dc vgs 0 ${vgs_max} ${vgs_step}
set wr_singlescale
set wr_vecnames
${writes}
.endc

.end
