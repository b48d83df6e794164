* ---------------------------------------------------------------------------
* multibias_core.spice   twins and DAC branches, interleaved
* ---------------------------------------------------------------------------

.subckt multibias_core
+ bias_source0 bias_source1 bias_source2 bias_source3 bias_source4 bias_source5 bias_source6 bias_source7
+ bias_cascode0 bias_cascode1 bias_cascode2 bias_cascode3 bias_cascode4 bias_cascode5 bias_cascode6 bias_cascode7
+ gate0 gate1 gate2 gate3 gate4 gate5 gate6 gate7
+ dac vdd

* Every twin and branch is the same stack. The source device runs at W/L 2
* and the longest length of the model, because at a fixed current its
* mismatch in current falls with L alone once it is in strong inversion.
* At 200 um2 its line (twin plus branch gate, about 2 pF) still recovers
* from a power-down within the wake-up budget. Each cascode sits in its own
* n-well tied to its source, so it has no body effect and the twin drain
* keeps its headroom at the slow corner.

* bit 0
xtwin_source0      bias_source0   bias_source0   vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2    $ Vov 0.45 V at 7.5 uA, 200 um2
xtwin_cascode0     bias_cascode0  bias_cascode0  bias_source0  bias_source0  sg13_hv_pmos w=8u l=0.5u           $ short and wide, Vov 0.2 V at 7.5 uA
xbranch_source0    branch0        gate0          vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2    $ equal to the twin
xbranch_cascode0   dac            bias_cascode0  branch0       branch0       sg13_hv_pmos w=8u l=0.5u           $ equal to the twin

* bit 1
xtwin_source1      bias_source1   bias_source1   vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xtwin_cascode1     bias_cascode1  bias_cascode1  bias_source1  bias_source1  sg13_hv_pmos w=8u l=0.5u
xbranch_source1    branch1        gate1          vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xbranch_cascode1   dac            bias_cascode1  branch1       branch1       sg13_hv_pmos w=8u l=0.5u

* bit 2
xtwin_source2      bias_source2   bias_source2   vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xtwin_cascode2     bias_cascode2  bias_cascode2  bias_source2  bias_source2  sg13_hv_pmos w=8u l=0.5u
xbranch_source2    branch2        gate2          vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xbranch_cascode2   dac            bias_cascode2  branch2       branch2       sg13_hv_pmos w=8u l=0.5u

* bit 3
xtwin_source3      bias_source3   bias_source3   vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xtwin_cascode3     bias_cascode3  bias_cascode3  bias_source3  bias_source3  sg13_hv_pmos w=8u l=0.5u
xbranch_source3    branch3        gate3          vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xbranch_cascode3   dac            bias_cascode3  branch3       branch3       sg13_hv_pmos w=8u l=0.5u

* bit 4
xtwin_source4      bias_source4   bias_source4   vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xtwin_cascode4     bias_cascode4  bias_cascode4  bias_source4  bias_source4  sg13_hv_pmos w=8u l=0.5u
xbranch_source4    branch4        gate4          vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xbranch_cascode4   dac            bias_cascode4  branch4       branch4       sg13_hv_pmos w=8u l=0.5u

* bit 5
xtwin_source5      bias_source5   bias_source5   vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xtwin_cascode5     bias_cascode5  bias_cascode5  bias_source5  bias_source5  sg13_hv_pmos w=8u l=0.5u
xbranch_source5    branch5        gate5          vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xbranch_cascode5   dac            bias_cascode5  branch5       branch5       sg13_hv_pmos w=8u l=0.5u

* bit 6
xtwin_source6      bias_source6   bias_source6   vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xtwin_cascode6     bias_cascode6  bias_cascode6  bias_source6  bias_source6  sg13_hv_pmos w=8u l=0.5u
xbranch_source6    branch6        gate6          vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xbranch_cascode6   dac            bias_cascode6  branch6       branch6       sg13_hv_pmos w=8u l=0.5u

* bit 7
xtwin_source7      bias_source7   bias_source7   vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xtwin_cascode7     bias_cascode7  bias_cascode7  bias_source7  bias_source7  sg13_hv_pmos w=8u l=0.5u
xbranch_source7    branch7        gate7          vdd           vdd           sg13_hv_pmos w=20u l=10u ng=2
xbranch_cascode7   dac            bias_cascode7  branch7       branch7       sg13_hv_pmos w=8u l=0.5u

.ends multibias_core
