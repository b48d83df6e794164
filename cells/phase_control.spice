* ---------------------------------------------------------------------------
* phase_control.spice   interlock gates for the two phases
* ---------------------------------------------------------------------------

* enable_b loads nothing. It is kept so that every control pair arrives whole.

.subckt phase_control cathodic cathodic_b anodic anodic_b enable enable_b
+ cathodic_on cathodic_on_b anodic_on anodic_on_b vdd vss

* cathodic
xmn_cat1    cathodic_on_b cathodic      node_cat1 vss sg13_hv_nmos w=3u l=0.6u ng=1 ; stack of three, 0.2 pF in about 1 ns
xmn_cat2    node_cat1     enable        node_cat2 vss sg13_hv_nmos w=3u l=0.6u ng=1 ; as xmn_cat1
xmn_cat3    node_cat2     anodic_b      vss       vss sg13_hv_nmos w=3u l=0.6u ng=1 ; as xmn_cat1
xmp_cat1    cathodic_on_b cathodic      vdd       vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; one alone lifts 0.2 pF in 1 ns
xmp_cat2    cathodic_on_b enable        vdd       vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; as xmp_cat1
xmp_cat3    cathodic_on_b anodic_b      vdd       vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; as xmp_cat1
xmn_cat_out cathodic_on   cathodic_on_b vss       vss sg13_hv_nmos w=1u l=0.6u ng=1 ; 0.2 pF in about 2 ns
xmp_cat_out cathodic_on   cathodic_on_b vdd       vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; matches the nmos

* anodic
xmn_an1     anodic_on_b   anodic        node_an1  vss sg13_hv_nmos w=3u l=0.6u ng=1 ; as xmn_cat1
xmn_an2     node_an1      enable        node_an2  vss sg13_hv_nmos w=3u l=0.6u ng=1 ; as xmn_cat1
xmn_an3     node_an2      cathodic_b    vss       vss sg13_hv_nmos w=3u l=0.6u ng=1 ; as xmn_cat1
xmp_an1     anodic_on_b   anodic        vdd       vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; as xmp_cat1
xmp_an2     anodic_on_b   enable        vdd       vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; as xmp_cat1
xmp_an3     anodic_on_b   cathodic_b    vdd       vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; as xmp_cat1
xmn_an_out  anodic_on     anodic_on_b   vss       vss sg13_hv_nmos w=1u l=0.6u ng=1 ; as xmn_cat_out
xmp_an_out  anodic_on     anodic_on_b   vdd       vdd sg13_hv_pmos w=2u l=0.5u ng=1 ; as xmp_cat_out

.ends phase_control
