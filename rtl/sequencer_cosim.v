// ---------------------------------------------------------------------------
// sequencer_cosim.v   d_cosim wrapper of the sequencer, one vector each way
// ---------------------------------------------------------------------------

// vlnggen reorders ports, so the sequencer is seen through one input and one
// output vector. The d_cosim instance lists each vector from its top bit.
module sequencer_cosim (
    input  wire [2:0]  pins_in,    // start rst_n clk
    output wire [21:0] pins_out    // code[7:0] gain[3:0] offset[3:0] cathodic anodic enable test sample done
);

    sequencer sequencer (
        .clk      (pins_in[0]),
        .rst_n    (pins_in[1]),
        .start    (pins_in[2]),
        .code     (pins_out[21:14]),
        .gain     (pins_out[13:10]),
        .offset   (pins_out[9:6]),
        .cathodic (pins_out[5]),
        .anodic   (pins_out[4]),
        .enable   (pins_out[3]),
        .test     (pins_out[2]),
        .sample   (pins_out[1]),
        .done     (pins_out[0])
    );

endmodule
