// ---------------------------------------------------------------------------
// sequencer.sv   test-mode sweep of codes, gains and offsets
// ---------------------------------------------------------------------------

module sequencer #(
    parameter int LEAD  = 30,   // enable to first phase, clock cycles
    parameter int DWELL = 20,   // each phase, clock cycles
    parameter int GAP   = 2     // phases low between phases, enable low between settings
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [7:0] code,
    output logic [3:0] gain,
    output logic [3:0] offset,
    output logic       cathodic,
    output logic       anodic,
    output logic       enable,
    output logic       test,
    output logic       sample,
    output logic       done
);

    // The code steps one cycle after a phase ends and at least one cycle
    // before the next begins, so it never moves on a phase edge. Gain and
    // offset step the same way inside a power-down. That takes a gap of two
    // cycles. Sample needs a dwell of two.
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

    localparam logic [2:0] IDLE  = 3'd0;
    localparam logic [2:0] WAKE  = 3'd1;
    localparam logic [2:0] DRIVE = 3'd2;
    localparam logic [2:0] REST  = 3'd3;
    localparam logic [2:0] DOWN  = 3'd4;

    // what the steps of the current power cycle vary
    localparam logic [1:0] CODES   = 2'd0;
    localparam logic [1:0] GAINS   = 2'd1;
    localparam logic [1:0] OFFSETS = 2'd2;
    localparam logic [1:0] FINISH  = 2'd3;

    // settings of the code sweep
    localparam logic [3:0] GAIN_FULL   = 4'hf;
    localparam logic [3:0] OFFSET_NONE = 4'h0;

    logic [2:0]       state;
    logic [1:0]       stage;
    logic [WIDTH-1:0] timer;
    logic             second;       // the anodic phase of the step is next or running
    logic             last_phase;   // enable falls after this gap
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
            stage      <= CODES;
            timer      <= '0;
            second     <= 1'b0;
            last_phase <= 1'b0;
            code       <= '0;
            gain       <= GAIN_FULL;
            offset     <= OFFSET_NONE;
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
                        stage      <= CODES;
                        timer      <= LEAD_LAST;
                        second     <= 1'b0;
                        last_phase <= 1'b0;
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
                        last_phase <= second && (stage != CODES || code == 8'hff);
                    end else begin
                        timer <= timer - ONE;
                    end
                end

                REST: begin
                    if (timer == GAP_LAST && !second && !last_phase)
                        code <= code + 8'd1;
                    if (timer == '0) begin
                        if (last_phase) begin
                            state  <= DOWN;
                            timer  <= GAP_LAST;
                            enable <= 1'b0;
                            if (stage == OFFSETS && offset == 4'hf)
                                test <= 1'b0;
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

                // Gain and offset move only here, one cycle after enable
                // falls and at least one before it rises again.
                DOWN: begin
                    if (timer == GAP_LAST) begin
                        case (stage)
                            CODES: begin
                                stage <= GAINS;
                                gain  <= 4'h0;
                            end
                            GAINS: begin
                                if (gain == 4'hf) begin
                                    stage <= OFFSETS;
                                    code  <= '0;
                                end else begin
                                    gain <= gain + 4'h1;
                                end
                            end
                            OFFSETS: begin
                                if (offset == 4'hf) begin
                                    stage  <= FINISH;
                                    offset <= OFFSET_NONE;
                                end else begin
                                    offset <= offset + 4'h1;
                                end
                            end
                            default: ;
                        endcase
                    end
                    if (timer == '0) begin
                        if (stage == FINISH) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            state      <= WAKE;
                            timer      <= LEAD_LAST;
                            last_phase <= 1'b0;
                            enable     <= 1'b1;
                        end
                    end else begin
                        timer <= timer - ONE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
