* ---------------------------------------------------------------------------
* test_path.spice   switched test load and sense for production test
* ---------------------------------------------------------------------------

.subckt test_path electrode vmid test_pin test test_b vdd vss

* load gate
xload_n   electrode test   load     vss sg13_hv_nmos w=10u l=0.6u ng=2  $ 600 ohm worst at slow
xload_p   electrode test_b load     vdd sg13_hv_pmos w=20u l=0.5u ng=2  $ 600 ohm worst at slow

* test load
xload_res load      vmid   vss      rppd w=1u l=38.5u b=0               $ 9.96 kohm at typical

* sense gate
xsense_n  load      test   test_pin vss sg13_hv_nmos w=2u  l=0.6u ng=1  $ under 1 mV into 10 Mohm
xsense_p  load      test_b test_pin vdd sg13_hv_pmos w=4u  l=0.5u ng=1  $ under 1 mV into 10 Mohm

.ends test_path
