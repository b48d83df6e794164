// ---------------------------------------------------------------------------
// osastim_channel.va   behavioural model of the stimulator channel
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module osastim_channel(vdd, vdd_logic, vss, vmid, iref, electrode, test_pin,
                       code0, code1, code2, code3, code4, code5, code6, code7,
                       cathodic, anodic, enable, test,
                       gain0, gain1, gain2, gain3, offset0, offset1, offset2, offset3);

    inout vdd, vdd_logic, vss, vmid, iref, electrode, test_pin;
    input code0, code1, code2, code3, code4, code5, code6, code7;
    input cathodic, anodic, enable, test;
    input gain0, gain1, gain2, gain3, offset0, offset1, offset2, offset3;
    electrical vdd, vdd_logic, vss, vmid, iref, electrode, test_pin;
    electrical code0, code1, code2, code3, code4, code5, code6, code7;
    electrical cathodic, anodic, enable, test;
    electrical gain0, gain1, gain2, gain3, offset0, offset1, offset2, offset3;
    electrical load, awake;

    // DAC branch currents at the nominal reference, bit 0 first
    parameter real weight0 = 15e-6 *   1 / 255 from (0:inf);
    parameter real weight1 = 15e-6 *   2 / 255 from (0:inf);
    parameter real weight2 = 15e-6 *   4 / 255 from (0:inf);
    parameter real weight3 = 15e-6 *   8 / 255 from (0:inf);
    parameter real weight4 = 15e-6 *  16 / 255 from (0:inf);
    parameter real weight5 = 15e-6 *  32 / 255 from (0:inf);
    parameter real weight6 = 15e-6 *  64 / 255 from (0:inf);
    parameter real weight7 = 15e-6 * 128 / 255 from (0:inf);

    // offset branches on lines 2 to 5, offset bit 0 first
    parameter real offset_weight0 = 15e-6 *  4 / 255 from (0:inf);
    parameter real offset_weight1 = 15e-6 *  8 / 255 from (0:inf);
    parameter real offset_weight2 = 15e-6 * 16 / 255 from (0:inf);
    parameter real offset_weight3 = 15e-6 * 32 / 255 from (0:inf);

    // sink units against the DAC input, the always-on unit and the gain groups
    parameter real gain_unit     = 0.25   from (0:inf);
    parameter real gain_group0   = 0.25   from (0:inf);
    parameter real gain_group1   = 0.5    from (0:inf);
    parameter real gain_group2   = 1      from (0:inf);
    parameter real gain_group3   = 2      from (0:inf);

    // outputs
    parameter real mirror_anodic = 1      from (0:inf);   // source current against the sink's
    parameter real rout_cathodic = 1e9    from (0:inf);   // at the cathodic output
    parameter real rout_anodic   = 1e9    from (0:inf);   // at the anodic output
    parameter real vsat_cathodic = 0.05   from (0:inf);   // headroom of the sink
    parameter real vsat_anodic   = 0.05   from (0:inf);   // headroom of the source

    // reference input, a diode at its nominal point
    parameter real iref_nominal  = 1e-6   from (0:inf);
    parameter real vref_nominal  = 0.9    from (0:inf);

    // wake-up from power-down, and the fall into it
    parameter real tau_wake      = 2e-6   from (0:inf);
    parameter real tau_sleep     = 20e-9  from (0:inf);

    // test path
    parameter real rload         = 9.96e3 from (0:inf);
    parameter real ron_load      = 600    from (0:inf);
    parameter real ron_sense     = 3e3    from (0:inf);
    parameter real roff          = 1e12   from (0:inf);

    // logic inputs
    parameter real vswing        = 20e-3  from (0:inf);   // width of the input threshold

    real threshold, scale, dac, sink, state, target, rate;
    real bit0, bit1, bit2, bit3, bit4, bit5, bit6, bit7;
    real gain_bit0, gain_bit1, gain_bit2, gain_bit3;
    real offset_bit0, offset_bit1, offset_bit2, offset_bit3;
    real on_enable, on_cathodic, on_anodic, on_test;
    real on_sink, on_source, g_load, g_sense;

    analog function real level;
        input v, vt, vs;
        real v, vt, vs;
        level = 0.5 * (1 + tanh((v - vt) / vs));
    endfunction

    analog begin
        // inputs against half the logic supply
        threshold = V(vdd_logic, vss) / 2;
        bit0 = level(V(code0, vss), threshold, vswing);
        bit1 = level(V(code1, vss), threshold, vswing);
        bit2 = level(V(code2, vss), threshold, vswing);
        bit3 = level(V(code3, vss), threshold, vswing);
        bit4 = level(V(code4, vss), threshold, vswing);
        bit5 = level(V(code5, vss), threshold, vswing);
        bit6 = level(V(code6, vss), threshold, vswing);
        bit7 = level(V(code7, vss), threshold, vswing);
        gain_bit0   = level(V(gain0, vss),   threshold, vswing);
        gain_bit1   = level(V(gain1, vss),   threshold, vswing);
        gain_bit2   = level(V(gain2, vss),   threshold, vswing);
        gain_bit3   = level(V(gain3, vss),   threshold, vswing);
        offset_bit0 = level(V(offset0, vss), threshold, vswing);
        offset_bit1 = level(V(offset1, vss), threshold, vswing);
        offset_bit2 = level(V(offset2, vss), threshold, vswing);
        offset_bit3 = level(V(offset3, vss), threshold, vswing);
        on_enable   = level(V(enable, vss),   threshold, vswing);
        on_cathodic = level(V(cathodic, vss), threshold, vswing);
        on_anodic   = level(V(anodic, vss),   threshold, vswing);
        on_test     = on_enable * level(V(test, vss), threshold, vswing);

        // reference
        I(iref, vss) <+ V(iref, vss) * iref_nominal / vref_nominal;
        scale = V(iref, vss) / vref_nominal;

        // multibias DAC, code and offset branches
        dac = scale * (bit0 * weight0 + bit1 * weight1 + bit2 * weight2 + bit3 * weight3
                     + bit4 * weight4 + bit5 * weight5 + bit6 * weight6 + bit7 * weight7
                     + offset_bit0 * offset_weight0 + offset_bit1 * offset_weight1
                     + offset_bit2 * offset_weight2 + offset_bit3 * offset_weight3);

        // sink gain, the always-on unit and the groups switched on
        sink = gain_unit + gain_bit0 * gain_group0 + gain_bit1 * gain_group1
             + gain_bit2 * gain_group2 + gain_bit3 * gain_group3;

        // wake-up, a first-order state that follows enable
        target = on_enable;
        rate = on_enable + (1 - on_enable) * tau_wake / tau_sleep;
        I(awake) <+ (V(awake) - target) * rate;
        I(awake) <+ ddt(tau_wake * V(awake));
        state = max(V(awake), 0);

        // phase interlock, one phase at a time
        on_sink   = state * on_cathodic * (1 - on_anodic);
        on_source = state * on_anodic * (1 - on_cathodic);

        // outputs with their output resistance and headroom
        I(electrode, vss) <+ on_sink * (sink * dac + V(electrode, vmid) / rout_cathodic)
                             * (1 - exp(-V(electrode, vss) / vsat_cathodic));
        I(vdd, electrode) <+ on_source * (mirror_anodic * sink * dac - V(electrode, vmid) / rout_anodic)
                             * (1 - exp(-V(vdd, electrode) / vsat_anodic));

        // test load and sense gates
        g_load  = on_test / ron_load  + 1 / roff;
        g_sense = on_test / ron_sense + 1 / roff;
        I(electrode, load) <+ V(electrode, load) * g_load;
        I(load, vmid)      <+ V(load, vmid) / rload;
        I(load, test_pin)  <+ V(load, test_pin) * g_sense;
    end

endmodule
