// ============================================================================
// reset_tb.sv
// Reset test of cal_sar from unknown inputs
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------
    localparam real HIGH_NS       = 9.615;
    localparam real LOW_NS        = 9.616;
    localparam real ASSERT_NS     = 2.0;
    localparam real START_NS      = 160.0;  // first edge of the stopped clock
    localparam real RELEASE_NS    = 300.3;
    localparam real DECISION_NS   = 0.65;   // strobe flop and comparator
    localparam int  MIDDLE_STROBE = 3;      // strobe that the second reset cuts
    localparam int  RESET_CYCLES  = 3;
    localparam int  HOLD_CYCLES   = 40;
    localparam int  TIMEOUT       = 200;
    localparam int  LISTED        = 10;     // unknowns printed

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------
    // One instance has its clock running from power-up, the other an unknown
    // clock that stands still until START_NS. Both see the same rst_n.
    logic rst_n;
    logic clk_running;
    logic clk_stopped;

    initial begin
        clk_running = 1'bx;
        #0.5;
        forever begin
            clk_running = 1'b1;
            #HIGH_NS clk_running = 1'b0;
            #LOW_NS;
        end
    end

    initial begin
        clk_stopped = 1'bx;
        #(START_NS - 5.0) clk_stopped = 1'b0;
        #5.0;
        forever begin
            clk_stopped = 1'b1;
            #HIGH_NS clk_stopped = 1'b0;
            #LOW_NS;
        end
    end

    // ------------------------------------------------------------------------
    // Instances
    // ------------------------------------------------------------------------
    // A real comparator's latch is unknown only until its first strobe, and a
    // late decision settles within the cycle that the search waits before it
    // reads cmp. The bench therefore makes cmp unknown at power-up and at
    // every reset, which is harsher than the latch that holds its level, and
    // gives it a random level from a fixed seed after each strobe.
    int   unknown_outputs = 0;
    int   listed          = 0;
    int   checks          = 0;
    int   unknown_cmp     = 0;
    logic checking        = 1'b0;
    logic finished        = 1'b0;

    for (genvar index = 0; index < 2; index++) begin : instances
        wire        clk = index == 0 ? clk_running : clk_stopped;
        logic [4:0] code;
        logic       charge;
        logic       strobe_en;
        logic       done;
        logic       cmp;
        logic       strobe_q;
        int         seed = 4241 + 13 * index;

        cal_sar search (
            .clk       (clk),
            .rst_n     (rst_n),
            .cmp       (cmp),
            .code      (code),
            .charge    (charge),
            .strobe_en (strobe_en),
            .done      (done)
        );

        // Bench comparator
        initial cmp = 1'bx;

        always @(posedge clk) strobe_q <= strobe_en;
        always @(posedge strobe_q) cmp <= #(DECISION_NS) ($random(seed) & 1);
        always @(negedge rst_n) cmp = 1'bx;

        // Output checks
        // Every output bit is read 1 ps after each clock edge and every
        // nanosecond, from the assertion of reset to the end.
        task automatic check(input string when);
            logic  [7:0] outputs;
            string       names [8];
            outputs = {code, charge, strobe_en, done};
            names   = '{"done", "strobe_en", "charge", "code[0]", "code[1]", "code[2]", "code[3]", "code[4]"};
            checks++;
            for (int bit_index = 0; bit_index < 8; bit_index++) begin
                if ($isunknown(outputs[bit_index])) begin
                    unknown_outputs++;
                    if (listed < LISTED) begin
                        $display("unknown: instance %0d, %s at %.3f ns, %s",
                                 index, names[bit_index], $realtime, when);
                        listed++;
                    end
                end
            end
        endtask

        always @(clk) if (checking) #0.001 check("clock edge");

        initial begin
            wait (checking);
            while (!finished) begin
                #0.001 check("timer");
                #0.999;
            end
        end

        // Complete search after the last release
        int edges   = 0;
        int strobes = 0;
        int after   = -1;

        always @(posedge clk) if (checking && $isunknown(cmp)) unknown_cmp++;

        always @(posedge clk) if (rst_n === 1'b1) begin
            edges++;
            if (strobe_en === 1'b1) strobes++;
            if (after >= 0) after++;
            else if (done === 1'b1) after = 0;
        end

        always @(negedge rst_n) begin
            edges   = 0;
            strobes = 0;
            after   = -1;
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Power-up with every input unknown, reset, release between edges, reset
    // again while the third strobe_en of a search is high, then a whole
    // search and HOLD_CYCLES cycles after done.
    initial begin
        rst_n = 1'bx;

        #ASSERT_NS;
        rst_n    = 1'b0;
        checking = 1'b1;

        #(RELEASE_NS - ASSERT_NS) rst_n = 1'b1;

        wait (instances[0].strobes == MIDDLE_STROBE - 1);
        @(posedge instances[0].strobe_en);
        #3.1 rst_n = 1'b0;
        #(RESET_CYCLES * (HIGH_NS + LOW_NS) + 5.7) rst_n = 1'b1;

        wait (instances[0].after >= HOLD_CYCLES && instances[1].after >= HOLD_CYCLES);
        finished = 1'b1;

        $display("checks = %0d", checks);
        $display("unknown_cmp_edges = %0d", unknown_cmp);
        if (unknown_cmp == 0) begin
            $display("miss: cmp was never unknown at a clock edge");
        end else begin
            $display("unknown_outputs = %0d", unknown_outputs);
        end
        $finish;
    end

    // A sequence that stalls fails: it prints its unknown outputs where
    // there are some, and otherwise no figure.
    initial begin
        #(RELEASE_NS + TIMEOUT * (HIGH_NS + LOW_NS));
        $display("miss: the sequence stalled, the search did not finish after reset");
        if (unknown_outputs > 0) $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
