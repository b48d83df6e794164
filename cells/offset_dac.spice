* ---------------------------------------------------------------------------
* offset_dac.spice   four multibias branches on lines 2 to 5
* ---------------------------------------------------------------------------

.subckt offset_dac bias_cascode0 bias_cascode1 bias_cascode2 bias_cascode3
+ gate0 gate1 gate2 gate3 dac vdd

* Each branch is a copy of a core branch, so it copies its twin on the
* generator's bias lines 2 to 5 and adds 4, 8, 16 and 32 steps to the DAC
* current ahead of the gain. Each cascode sits in its own n-well tied to
* its source, as in the core, so branch and twin see the same threshold.

* offset bit 0, line 2
xbranch_source0    branch0   gate0          vdd      vdd      sg13_hv_pmos w=20u l=10u ng=2    $ equal to the core's, 200 um2
xbranch_cascode0   dac       bias_cascode0  branch0  branch0  sg13_hv_pmos w=8u  l=0.5u        $ equal to the core's

* offset bit 1, line 3
xbranch_source1    branch1   gate1          vdd      vdd      sg13_hv_pmos w=20u l=10u ng=2
xbranch_cascode1   dac       bias_cascode1  branch1  branch1  sg13_hv_pmos w=8u  l=0.5u

* offset bit 2, line 4
xbranch_source2    branch2   gate2          vdd      vdd      sg13_hv_pmos w=20u l=10u ng=2
xbranch_cascode2   dac       bias_cascode2  branch2  branch2  sg13_hv_pmos w=8u  l=0.5u

* offset bit 3, line 5
xbranch_source3    branch3   gate3          vdd      vdd      sg13_hv_pmos w=20u l=10u ng=2
xbranch_cascode3   dac       bias_cascode3  branch3  branch3  sg13_hv_pmos w=8u  l=0.5u

.ends offset_dac
