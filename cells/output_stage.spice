* ---------------------------------------------------------------------------
* output_stage.spice   gain-of-four cascode mirrors to the electrode
* ---------------------------------------------------------------------------

.subckt output_stage dac ncascode sink_drain electrode cathodic_on cathodic_on_b anodic_on anodic_on_b
+ bias_output0 bias_output1 enable enable_b vdd vmid vss

* The mirrors run whenever the channel is enabled, and a phase only steers
* a settled output current between the electrode and a dump node. No bias
* line or mirror gate moves at a phase edge, so a phase starts without
* overshoot. The NMOS sink feeds the PMOS mirror outside the cathodic
* phase, so the two phases differ only by the PMOS mirror's mismatch.
* cathodic_on_b and anodic_on load nothing. They keep every control pair
* whole at the port list.
*
* In power-down both cascode bias lines are cut from their diodes and held
* at vmid, on the side where the mirror inputs conduct: the NMOS cascode
* line above its working level and the PMOS one below it. A wake then finds
* each mirror input open, so the DAC current sets its diode at once and no
* output gate is left charged high while a cascode bias line builds up.
* Clamped to the rails instead, the wake of a channel with a phase already
* asserted reached up to 2.8 times full scale (failures document, section 1.8).

* ---------------------------------------------------------------------------
* Cascode biases
* ---------------------------------------------------------------------------

* PMOS cascode bias
xpcas_diode     bias_output0  bias_output0  pcas_top      vdd           sg13_hv_pmos w=1u    l=3u    ng=1    $ 0.22 V on PMOS bottoms
xpcas_link      pcas_top      enable_b      vdd           vdd           sg13_hv_pmos w=2u    l=0.5u  ng=1    $ cuts the diode in power-down, 3 mV at 1 uA

* NMOS cascode bias
xncas_diode_p   bias_output1  bias_output1  vdd           vdd           sg13_hv_pmos w=4u    l=4u    ng=1    $ long L copies the sink
xncas_copy_p    ncascode      bias_output1  vdd           vdd           sg13_hv_pmos w=4u    l=4u    ng=1    $ matches its diode
xncas_diode     ncascode      ncascode      ncas_foot     vss           sg13_hv_nmos w=1u    l=10u   ng=1    $ 0.27 V on NMOS bottoms
xncas_link      ncas_foot     enable        vss           vss           sg13_hv_nmos w=1u    l=0.6u  ng=1    $ cuts the diode in power-down, 2 mV at 1 uA

* ---------------------------------------------------------------------------
* NMOS input and sink, gain 4
* ---------------------------------------------------------------------------

* Every NMOS unit is 22.5u/6u at 3.75 uA, bottom and cascode alike. Four
* units form the input and sixteen the output, one of them here and always
* on, the other fifteen switched in groups by the gain prescaler on
* sink_drain. W/L 3.75 at a quarter of the current keeps the built current
* density, so Vdsat stays near 0.16 V at the slow corner for compliance,
* and 135 um2 a unit holds the one-unit full scale of gain 0 to about 0.7 %
* sigma.
xin_bottom1     input_mid     dac           vss           vss           sg13_hv_nmos w=22.5u l=6u    ng=3    $ W/L 3.75, Vdsat 0.16 V at slow
xin_bottom2     input_mid     dac           vss           vss           sg13_hv_nmos w=22.5u l=6u    ng=3    $ unit NMOS bottom
xin_bottom3     input_mid     dac           vss           vss           sg13_hv_nmos w=22.5u l=6u    ng=3    $ unit NMOS bottom
xin_bottom4     input_mid     dac           vss           vss           sg13_hv_nmos w=22.5u l=6u    ng=3    $ unit NMOS bottom
xin_cas1        dac           ncascode      input_mid     vss           sg13_hv_nmos w=22.5u l=6u    ng=3    $ long, low DIBL
xin_cas2        dac           ncascode      input_mid     vss           sg13_hv_nmos w=22.5u l=6u    ng=3    $ unit NMOS cascode
xin_cas3        dac           ncascode      input_mid     vss           sg13_hv_nmos w=22.5u l=6u    ng=3    $ unit NMOS cascode
xin_cas4        dac           ncascode      input_mid     vss           sg13_hv_nmos w=22.5u l=6u    ng=3    $ unit NMOS cascode

* always-on output unit, which sets full scale at gain 0
xsink_bottom    sink_mid      dac           vss           vss           sg13_hv_nmos w=22.5u l=6u    ng=3    $ unit NMOS bottom
xsink_cas       sink_drain    ncascode      sink_mid      vss           sg13_hv_nmos w=22.5u l=6u    ng=3    $ unit NMOS cascode

* sink steering
xsink_out       sink_drain    cathodic_on   electrode     vss           sg13_hv_nmos w=10u   l=0.6u  ng=2    $ 200 ohm, 12 mV at 60 uA
xsink_feed      pmirror       cathodic_on   sink_drain    vdd           sg13_hv_pmos w=10u   l=0.5u  ng=2    $ feeds the PMOS mirror off-phase

* ---------------------------------------------------------------------------
* PMOS mirror and source, gain 1
* ---------------------------------------------------------------------------

* Input and output have four equal units each, so the anodic current is the
* sink current copied once. Vdsat 0.14 V at slow at W/L 45.
xpin_bottom1    pin_mid       pmirror       vdd           vdd           sg13_hv_pmos w=90u   l=2u    ng=10   $ unit PMOS bottom
xpin_bottom2    pin_mid       pmirror       vdd           vdd           sg13_hv_pmos w=90u   l=2u    ng=10   $ unit PMOS bottom
xpin_bottom3    pin_mid       pmirror       vdd           vdd           sg13_hv_pmos w=90u   l=2u    ng=10   $ unit PMOS bottom
xpin_bottom4    pin_mid       pmirror       vdd           vdd           sg13_hv_pmos w=90u   l=2u    ng=10   $ unit PMOS bottom
xpin_cas1       pmirror       bias_output0  pin_mid       vdd           sg13_hv_pmos w=45u   l=1u    ng=5    $ unit PMOS cascode
xpin_cas2       pmirror       bias_output0  pin_mid       vdd           sg13_hv_pmos w=45u   l=1u    ng=5    $ unit PMOS cascode
xpin_cas3       pmirror       bias_output0  pin_mid       vdd           sg13_hv_pmos w=45u   l=1u    ng=5    $ unit PMOS cascode
xpin_cas4       pmirror       bias_output0  pin_mid       vdd           sg13_hv_pmos w=45u   l=1u    ng=5    $ unit PMOS cascode

xsource_bottom1 source_mid    pmirror       vdd           vdd           sg13_hv_pmos w=90u   l=2u    ng=10   $ unit PMOS bottom
xsource_bottom2 source_mid    pmirror       vdd           vdd           sg13_hv_pmos w=90u   l=2u    ng=10   $ unit PMOS bottom
xsource_bottom3 source_mid    pmirror       vdd           vdd           sg13_hv_pmos w=90u   l=2u    ng=10   $ unit PMOS bottom
xsource_bottom4 source_mid    pmirror       vdd           vdd           sg13_hv_pmos w=90u   l=2u    ng=10   $ unit PMOS bottom
xsource_cas1    source_drain  bias_output0  source_mid    vdd           sg13_hv_pmos w=45u   l=1u    ng=5    $ unit PMOS cascode
xsource_cas2    source_drain  bias_output0  source_mid    vdd           sg13_hv_pmos w=45u   l=1u    ng=5    $ unit PMOS cascode
xsource_cas3    source_drain  bias_output0  source_mid    vdd           sg13_hv_pmos w=45u   l=1u    ng=5    $ unit PMOS cascode
xsource_cas4    source_drain  bias_output0  source_mid    vdd           sg13_hv_pmos w=45u   l=1u    ng=5    $ unit PMOS cascode

* source steering
xsource_out     source_drain  anodic_on_b   electrode     vdd           sg13_hv_pmos w=20u   l=0.5u  ng=2    $ 200 ohm, 12 mV at 60 uA
xsource_dump    source_drain  anodic_on_b   vss           vss           sg13_hv_nmos w=4u    l=0.6u  ng=1    $ dumps to vss off-phase

* ---------------------------------------------------------------------------
* Power-down clamps
* ---------------------------------------------------------------------------

xncas_hold      ncascode      enable_b      vmid          vss           sg13_hv_nmos w=1u    l=0.6u  ng=1    $ vmid, 0.6 V above the line's 1.1 V
xpcas_hold      bias_output0  enable_b      vmid          vss           sg13_hv_nmos w=1u    l=0.6u  ng=1    $ vmid, 0.5 V below the line's 2.2 V
xncas_p_off     bias_output1  enable        vdd           vdd           sg13_hv_pmos w=2u    l=0.5u  ng=1    $ shortest full-swing clamp
xpmirror_off    pmirror       enable        vdd           vdd           sg13_hv_pmos w=2u    l=0.5u  ng=1    $ shortest full-swing clamp

.ends output_stage
