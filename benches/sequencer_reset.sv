// ---------------------------------------------------------------------------
// sequencer_reset.sv   unknown sequencer outputs around reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [7:0] code;
    logic [3:0] gain, offset;
    logic       cathodic, anodic, enable, test, sample, done;
    int         in_reset, after_reset;

    sequencer sequencer (.*);

    function automatic int unknown_bits(input logic [21:0] outputs);
        int count = 0;
        for (int bit_index = 0; bit_index < 22; bit_index++)
            if ($isunknown(outputs[bit_index]))
                count++;
        return count;
    endfunction

    task automatic cycle;
        #500 clk = 1'b1;
        #500 clk = 1'b0;
    endtask

    initial begin
        // reset with the clock stopped, to show it is asynchronous
        #100 rst_n = 1'b0;
        #100 in_reset = unknown_bits({code, gain, offset, cathodic, anodic, enable, test, sample, done});

        repeat (3) cycle();
        #250 rst_n = 1'b1;
        repeat (4) cycle();
        after_reset = unknown_bits({code, gain, offset, cathodic, anodic, enable, test, sample, done});

        $display("unknown bits: %0d while reset is held, %0d four cycles after release",
                 in_reset, after_reset);
        $display("unknown_outputs = %0d", in_reset + after_reset);
        $finish;
    end

endmodule
