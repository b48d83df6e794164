* ---------------------------------------------------------------------------
* bench_fixture.spice   reference mirror, input drivers and electrode
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Bench reference
* ---------------------------------------------------------------------------
* 1 uA from a PMOS mirror on its own supply, so iref sees a real output
* impedance and the reference current is not counted as channel current.
* The mirror stands for a reference outside the channel, so it draws no
* mismatch (mm_ok=0) and a mismatch run varies the channel alone. Its
* current ramps with the supplies, so the first operating point is the
* trivial one with every node at 0 V.
.subckt bench_reference iref supply
iset        diode 0      pwl(0 0 1u 1u)
xref_diode  diode diode  supply supply sg13_hv_pmos w=2u l=4u mm_ok=0
xref_copy   iref  diode  supply supply sg13_hv_pmos w=2u l=4u mm_ok=0
.ends bench_reference

* The same mirror at its full current from the start, for operating points
.subckt bench_reference_static iref supply
iset        diode 0      1u
xref_diode  diode diode  supply supply sg13_hv_pmos w=2u l=4u mm_ok=0
xref_copy   iref  diode  supply supply sg13_hv_pmos w=2u l=4u mm_ok=0
.ends bench_reference_static

* ---------------------------------------------------------------------------
* Input drivers
* ---------------------------------------------------------------------------
* Every 1.2 V input comes from its source through 1 kOhm. The drivers stand
* for the chip's controller, outside the channel, so they are plain
* resistors and draw no mismatch. The kit's buffers stopped transients
* whenever their supply ramped or collapsed, and the kit's rppd stalled the
* time step at an input held near 0 V while an edge arrived elsewhere.
.subckt bench_drivers
+ code0_in code1_in code2_in code3_in code4_in code5_in code6_in code7_in
+ cathodic_in anodic_in enable_in test_in
+ code0 code1 code2 code3 code4 code5 code6 code7
+ cathodic anodic enable test vss
rdrive_code0     code0     code0_in     1k
rdrive_code1     code1     code1_in     1k
rdrive_code2     code2     code2_in     1k
rdrive_code3     code3     code3_in     1k
rdrive_code4     code4     code4_in     1k
rdrive_code5     code5     code5_in     1k
rdrive_code6     code6     code6_in     1k
rdrive_code7     code7     code7_in     1k
rdrive_cathodic  cathodic  cathodic_in  1k
rdrive_anodic    anodic    anodic_in    1k
rdrive_enable    enable    enable_in    1k
rdrive_test      test      test_in      1k
.ends bench_drivers

* Gain and offset inputs, from the same controller
.subckt bench_settings
+ gain0_in gain1_in gain2_in gain3_in offset0_in offset1_in offset2_in offset3_in
+ gain0 gain1 gain2 gain3 offset0 offset1 offset2 offset3
rdrive_gain0     gain0     gain0_in     1k
rdrive_gain1     gain1     gain1_in     1k
rdrive_gain2     gain2     gain2_in     1k
rdrive_gain3     gain3     gain3_in     1k
rdrive_offset0   offset0   offset0_in   1k
rdrive_offset1   offset1   offset1_in   1k
rdrive_offset2   offset2   offset2_in   1k
rdrive_offset3   offset3   offset3_in   1k
.ends bench_settings

* ---------------------------------------------------------------------------
* Electrode and vmid
* ---------------------------------------------------------------------------
* 10 kOhm to vmid, which is held at vdd/2 through 100 Ohm. The meter reads
* the current from vmid into the channel, positive while it sinks. Both
* resistors are the electrode and its return, outside the channel, and draw
* no mismatch.
.subckt bench_electrode electrode vmid vmid_source vss
xelectrode  electrode meter   vss rppd w=2u  l=77.12u b=0 mm_ok=0
vmeter      vmid      meter   0
xvmid       vmid      vmid_source vss rppd w=10u l=3.6u b=0 mm_ok=0
.ends bench_electrode

* ---------------------------------------------------------------------------
* Short steps through a supply event
* ---------------------------------------------------------------------------
* Breakpoints every few ns, for a time until from a time from, hold the
* time step short while a supply ramps and devices are off. A longer step
* there that failed to converge stalled the run with a time step too small.
* The channel now powers up without them at every corner and seed that CI
* runs (failures document, section 2.24), so they stay only where a deck
* stopped without them: the loss of the logic supply in the sequencing
* bench, the wakes of the model bench's decks and the first wake of the
* gain-0 linearity bench.
.subckt bench_steps params: from=0 until=3u
vpace       pace  0      pulse(0 1 {from} 4n 4n 2n 10n {until/10n})
rpace       pace  0      1meg
.ends bench_steps
