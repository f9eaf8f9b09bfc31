// ============================================================================
// cal_sar.sv
// Successive-approximation search for the cutoff trim code
// ============================================================================

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       charge,
    output logic       strobe_en,
    output logic       done
);

    // Reset synchroniser
    // Assertion is asynchronous, release waits two clock edges so that no
    // flop of the search leaves reset close to a clock edge.
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // Search state
    // phase counts the edges since the trial bit was set, trial is one-hot
    logic [1:0] phase;
    logic [4:0] trial;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            phase     <= 2'd0;
            trial     <= 5'd0;
            code      <= 5'd0;
            charge    <= 1'b0;
            strobe_en <= 1'b0;
            done      <= 1'b0;
        end else if (!done) begin
            if (trial == 5'd0) begin
                // first trial bit, replica held discharged
                trial <= 5'b10000;
                code  <= 5'b10000;
                phase <= 2'd0;
            end else begin
                case (phase)
                    2'd0: charge    <= 1'b1;
                    2'd1: strobe_en <= 1'b1;
                    2'd2: strobe_en <= 1'b0;
                    2'd3: begin
                        // cmp high: replica crossed within one period, keep
                        code <= (cmp ? code : code & ~trial) | (trial >> 1);
                        if (trial[0]) begin
                            done <= 1'b1;
                        end else begin
                            trial  <= trial >> 1;
                            charge <= 1'b0;
                        end
                    end
                endcase
                phase <= phase + 2'd1;
            end
        end
    end

endmodule
