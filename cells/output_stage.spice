* ---------------------------------------------------------------------------
* output_stage.spice   gain-of-four cascode mirrors to the electrode
* ---------------------------------------------------------------------------

.subckt output_stage dac electrode cathodic_on cathodic_on_b anodic_on anodic_on_b
+ bias_output0 bias_output1 enable enable_b vdd vss

* ---------------------------------------------------------------------------
* Cascode biases
* ---------------------------------------------------------------------------

* PMOS cascode bias
xpcas_diode   bias_output0  bias_output0  vdd           vdd sg13_hv_pmos w=1u  l=3u   ng=1   $ 0.22 V on PMOS bottoms

* NMOS cascode bias
xncas_diode_p bias_output1  bias_output1  vdd           vdd sg13_hv_pmos w=4u  l=4u   ng=1   $ long L copies the sink
xncas_copy_p  ncascode      bias_output1  vdd           vdd sg13_hv_pmos w=4u  l=4u   ng=1   $ matches its diode
xncas_diode   ncascode      ncascode      vss           vss sg13_hv_nmos w=1u  l=10u  ng=1   $ 0.27 V on NMOS bottoms

* ---------------------------------------------------------------------------
* NMOS input and cathodic output
* ---------------------------------------------------------------------------

* The cascodes take 2 um because the unity copy drives a drain 1.4 V above
* that of the input diode. At 1 um their DIBL left 0.37% phase mismatch at
* the fast corner.
xin_bottom    input_mid     dac           vss           vss sg13_hv_nmos w=30u l=2u   ng=4   $ W/L 15, Vdsat 0.16 V at slow
xin_cascode   dac           ncascode      input_mid     vss sg13_hv_nmos w=30u l=2u   ng=4   $ 2 um for low DIBL

xcat_bottom1  cathodic_mid  dac           vss           vss sg13_hv_nmos w=30u l=2u   ng=4   $ unit NMOS bottom
xcat_bottom2  cathodic_mid  dac           vss           vss sg13_hv_nmos w=30u l=2u   ng=4   $ unit NMOS bottom
xcat_bottom3  cathodic_mid  dac           vss           vss sg13_hv_nmos w=30u l=2u   ng=4   $ unit NMOS bottom
xcat_bottom4  cathodic_mid  dac           vss           vss sg13_hv_nmos w=30u l=2u   ng=4   $ unit NMOS bottom
xcat_cascode1 electrode     cathodic_gate cathodic_mid  vss sg13_hv_nmos w=30u l=2u   ng=4   $ unit NMOS cascode
xcat_cascode2 electrode     cathodic_gate cathodic_mid  vss sg13_hv_nmos w=30u l=2u   ng=4   $ unit NMOS cascode
xcat_cascode3 electrode     cathodic_gate cathodic_mid  vss sg13_hv_nmos w=30u l=2u   ng=4   $ unit NMOS cascode
xcat_cascode4 electrode     cathodic_gate cathodic_mid  vss sg13_hv_nmos w=30u l=2u   ng=4   $ unit NMOS cascode

* ---------------------------------------------------------------------------
* Unity copy to the PMOS mirror
* ---------------------------------------------------------------------------

xcopy_bottom  copy_mid      dac           vss           vss sg13_hv_nmos w=30u l=2u   ng=4   $ unit NMOS bottom
xcopy_cascode pmirror       copy_gate     copy_mid      vss sg13_hv_nmos w=30u l=2u   ng=4   $ unit NMOS cascode

* ---------------------------------------------------------------------------
* PMOS input and anodic output
* ---------------------------------------------------------------------------

xpin_bottom   pinput_mid    pmirror       vdd           vdd sg13_hv_pmos w=90u l=2u   ng=10  $ W/L 45, Vdsat 0.14 V at slow
xpin_cascode  pmirror       bias_output0  pinput_mid    vdd sg13_hv_pmos w=45u l=1u   ng=5   $ W/L 45, small gate charge

xano_bottom1  anodic_mid    pmirror       vdd           vdd sg13_hv_pmos w=90u l=2u   ng=10  $ unit PMOS bottom
xano_bottom2  anodic_mid    pmirror       vdd           vdd sg13_hv_pmos w=90u l=2u   ng=10  $ unit PMOS bottom
xano_bottom3  anodic_mid    pmirror       vdd           vdd sg13_hv_pmos w=90u l=2u   ng=10  $ unit PMOS bottom
xano_bottom4  anodic_mid    pmirror       vdd           vdd sg13_hv_pmos w=90u l=2u   ng=10  $ unit PMOS bottom
xano_cascode1 electrode     anodic_gate   anodic_mid    vdd sg13_hv_pmos w=45u l=1u   ng=5   $ unit PMOS cascode
xano_cascode2 electrode     anodic_gate   anodic_mid    vdd sg13_hv_pmos w=45u l=1u   ng=5   $ unit PMOS cascode
xano_cascode3 electrode     anodic_gate   anodic_mid    vdd sg13_hv_pmos w=45u l=1u   ng=5   $ unit PMOS cascode
xano_cascode4 electrode     anodic_gate   anodic_mid    vdd sg13_hv_pmos w=45u l=1u   ng=5   $ unit PMOS cascode

* ---------------------------------------------------------------------------
* Phase switches and clamps
* ---------------------------------------------------------------------------

xcat_pass     ncascode      cathodic_on   cathodic_gate vss sg13_hv_nmos w=1u  l=0.6u ng=1   $ shortest full-swing switch
xcat_clamp    cathodic_gate cathodic_on_b vss           vss sg13_hv_nmos w=1u  l=0.6u ng=1   $ shortest full-swing clamp
xcat_off      cathodic_gate enable_b      vss           vss sg13_hv_nmos w=1u  l=0.6u ng=1   $ shortest full-swing clamp

* The copy is off during the cathodic phase alone, so the PMOS mirror is
* already biased when an anodic phase starts from idle.
xcopy_pass    ncascode      cathodic_on_b copy_gate     vss sg13_hv_nmos w=1u  l=0.6u ng=1   $ shortest full-swing switch
xcopy_clamp   copy_gate     cathodic_on   vss           vss sg13_hv_nmos w=1u  l=0.6u ng=1   $ shortest full-swing clamp
xcopy_off     copy_gate     enable_b      vss           vss sg13_hv_nmos w=1u  l=0.6u ng=1   $ shortest full-swing clamp

xano_pass     bias_output0  anodic_on_b   anodic_gate   vdd sg13_hv_pmos w=2u  l=0.5u ng=1   $ shortest full-swing switch
xano_clamp    anodic_gate   anodic_on     vdd           vdd sg13_hv_pmos w=2u  l=0.5u ng=1   $ shortest full-swing clamp
xano_off      anodic_gate   enable        vdd           vdd sg13_hv_pmos w=2u  l=0.5u ng=1   $ shortest full-swing clamp

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------

xncas_off     ncascode      enable_b      vss           vss sg13_hv_nmos w=1u  l=0.6u ng=1   $ shortest full-swing clamp
xpcas_off     bias_output0  enable        vdd           vdd sg13_hv_pmos w=2u  l=0.5u ng=1   $ shortest full-swing clamp
xncas_p_off   bias_output1  enable        vdd           vdd sg13_hv_pmos w=2u  l=0.5u ng=1   $ shortest full-swing clamp
xpmirror_off  pmirror       enable        vdd           vdd sg13_hv_pmos w=2u  l=0.5u ng=1   $ shortest full-swing clamp

.ends output_stage
