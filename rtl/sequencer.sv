// ---------------------------------------------------------------------------
// sequencer.sv   test-mode code sweep of the stimulator channel
// ---------------------------------------------------------------------------

module sequencer #(
    parameter int LEAD  = 30,   // enable to first phase, clock cycles
    parameter int DWELL = 20,   // each phase, clock cycles
    parameter int GAP   = 2     // both phases low between phases, clock cycles
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [7:0] code,
    output logic       cathodic,
    output logic       anodic,
    output logic       enable,
    output logic       test,
    output logic       sample,
    output logic       done
);

    // The code steps one cycle after a phase ends and at least one cycle
    // before the next begins, so it never moves on a phase edge. That takes
    // a gap of two cycles. Sample needs a dwell of two.
    if (GAP < 2) begin : gap_check
        $error("GAP must be at least 2 clock cycles");
    end
    if (DWELL < 2) begin : dwell_check
        $error("DWELL must be at least 2 clock cycles");
    end
    if (LEAD < 1) begin : lead_check
        $error("LEAD must be at least 1 clock cycle");
    end

    localparam int LONGEST = (LEAD > DWELL) ? ((LEAD > GAP) ? LEAD : GAP)
                                            : ((DWELL > GAP) ? DWELL : GAP);
    localparam int WIDTH   = $clog2(LONGEST);

    localparam logic [WIDTH-1:0] LEAD_LAST  = WIDTH'(LEAD - 1);
    localparam logic [WIDTH-1:0] DWELL_LAST = WIDTH'(DWELL - 1);
    localparam logic [WIDTH-1:0] GAP_LAST   = WIDTH'(GAP - 1);
    localparam logic [WIDTH-1:0] ONE        = WIDTH'(1);

    localparam logic [1:0] IDLE  = 2'd0;
    localparam logic [1:0] WAKE  = 2'd1;
    localparam logic [1:0] DRIVE = 2'd2;
    localparam logic [1:0] REST  = 2'd3;

    logic [1:0]       state;
    logic [WIDTH-1:0] timer;
    logic             second;   // the anodic phase of the code is next or running
    logic             final_step;
    logic [2:0]       start_sync;
    logic [1:0]       reset_sync;

    // Reset is asserted at once and released on a clock edge, and start is
    // taken through two stages, because the tester drives both freely.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    wire reset_n    = reset_sync[1];
    wire start_rise = start_sync[1] & ~start_sync[2];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= '0;
            state      <= IDLE;
            timer      <= '0;
            second     <= 1'b0;
            final_step <= 1'b0;
            code       <= '0;
            cathodic   <= 1'b0;
            anodic     <= 1'b0;
            enable     <= 1'b0;
            test       <= 1'b0;
            sample     <= 1'b0;
            done       <= 1'b0;
        end else begin
            start_sync <= {start_sync[1:0], start};

            case (state)
                IDLE: begin
                    if (start_rise) begin
                        state      <= WAKE;
                        timer      <= LEAD_LAST;
                        second     <= 1'b0;
                        final_step <= 1'b0;
                        code       <= '0;
                        enable     <= 1'b1;
                        test       <= 1'b1;
                        done       <= 1'b0;
                    end
                end

                WAKE: begin
                    if (timer == '0) begin
                        state    <= DRIVE;
                        timer    <= DWELL_LAST;
                        cathodic <= 1'b1;
                    end else begin
                        timer <= timer - ONE;
                    end
                end

                DRIVE: begin
                    if (timer == ONE)
                        sample <= 1'b1;
                    if (timer == '0) begin
                        state      <= REST;
                        timer      <= GAP_LAST;
                        cathodic   <= 1'b0;
                        anodic     <= 1'b0;
                        sample     <= 1'b0;
                        second     <= ~second;
                        final_step <= second && code == 8'hff;
                    end else begin
                        timer <= timer - ONE;
                    end
                end

                REST: begin
                    if (timer == GAP_LAST && !second && !final_step)
                        code <= code + 8'd1;
                    if (timer == '0) begin
                        if (final_step) begin
                            state  <= IDLE;
                            code   <= '0;
                            enable <= 1'b0;
                            test   <= 1'b0;
                            done   <= 1'b1;
                        end else begin
                            state    <= DRIVE;
                            timer    <= DWELL_LAST;
                            cathodic <= ~second;
                            anodic   <= second;
                        end
                    end else begin
                        timer <= timer - ONE;
                    end
                end
            endcase
        end
    end

endmodule
