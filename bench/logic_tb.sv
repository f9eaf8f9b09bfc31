// ============================================================================
// logic_tb.sv
// Self-checking bench of cal_sar around the replica model
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Clock, replica and limits
    // ------------------------------------------------------------------------
    // 9.615 ns high and 9.616 ns low keep every edge on the 1 ps grid.
    localparam int  HIGH_PS     = 9615;
    localparam int  LOW_PS      = 9616;
    localparam real SUPPLY_V    = 1.8;     // all but the supply cases
    localparam real FIXED_F     = 1.0e-12;
    localparam real UNIT_F      = 45.0e-15;
    localparam int  RELEASE_PS  = 380;
    localparam int  STROBE_PS   = 330;
    localparam int  DECISION_PS = 300;

    // Unequal flop delays, so a window of the wrong sign shows.
    localparam real WINDOW_NS   = (HIGH_PS + LOW_PS + STROBE_PS - RELEASE_PS) / 1000.0;

    localparam int  DONE_LIMIT   = 80;
    localparam int  HOLD_CYCLES  = 40;
    localparam int  TIMEOUT      = 200;
    localparam int  RESET_CYCLES = 5;
    localparam int  CASES        = 20;

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    // The model's threshold, from its own function and divider
    function automatic real threshold_at(input real supply);
        return assefil_threshold::threshold_voltage(supply, assefil_threshold::REFERENCE_V,
                                                    assefil_threshold::TOP_UNITS,
                                                    assefil_threshold::BOTTOM_UNITS,
                                                    assefil_threshold::REFERENCE_UNITS);
    endfunction

    // The replica's own equation, written in the model's order of operations
    // so that a gap of exactly zero stays zero.
    function automatic real replica_gap(input real supply, input real resistance,
                                        input real offset, input int code);
        real tau;
        real voltage;
        tau     = resistance * (FIXED_F + UNIT_F * code) * 1.0e9;
        voltage = supply * (1.0 - $exp(-WINDOW_NS / tau));
        return voltage - threshold_at(supply) - offset;
    endfunction

    // Highest code whose replica crosses within the window, else 0
    function automatic int expected_code(input real supply, input real resistance,
                                         input real offset);
        int result;
        result = 0;
        for (int code = 1; code < 32; code++)
            if (replica_gap(supply, resistance, offset, code) > 0.0) result = code;
        return result;
    endfunction

    // Resistance at which the replica crosses at a given code, no offset
    function automatic real resistance_at(input real supply, input real crossing);
        real logarithm;
        logarithm = $ln(supply / (supply - threshold_at(supply)));
        return WINDOW_NS / (logarithm * (FIXED_F + UNIT_F * crossing) * 1.0e9);
    endfunction

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // Crossing code without offset at 1.8 V, comparator offset, supply, and
    // the code held exactly at the threshold (-1 for none). A tie case sets
    // the offset to the replica's gap at that code, so the comparator input
    // there is exactly zero. The model's comparator needs a positive input,
    // so that bit is cleared. The supply cases keep the nominal replica, whose
    // code then moves with the threshold's share of the supply.
    function automatic real case_crossing(input int index);
        case (index)
            0:       return -6.0;   // never crosses, code 0
            1:       return 0.5;
            2:       return 1.5;
            3:       return 4.75;
            4:       return 8.5;
            5:       return 15.5;
            6:       return 16.5;
            7:       return 22.4;   // nominal replica
            8:       return 27.25;
            9:       return 30.5;
            10:      return 31.5;
            11:      return 45.0;   // always crosses, code 31
            12:      return 16.3;   // tie at the first bit
            13:      return 1.2;    // tie at code 1
            14:      return 31.4;   // tie at code 31
            17:      return 22.4;   // nominal replica at 1.62 V
            18:      return 22.4;   // nominal replica at 1.98 V
            19:      return 16.3;   // tie at the first bit at 1.98 V
            default: return 12.0;   // offsets
        endcase
    endfunction

    function automatic real case_supply(input int index);
        case (index)
            17:      return 1.62;
            18, 19:  return 1.98;
            default: return SUPPLY_V;
        endcase
    endfunction

    function automatic real case_offset_mv(input int index);
        case (index)
            15:      return 15.0;
            16:      return -15.0;
            default: return 0.0;
        endcase
    endfunction

    function automatic int case_tie(input int index);
        case (index)
            12:      return 16;
            13:      return 1;
            14:      return 31;
            19:      return 16;
            default: return -1;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------------------
    logic clk;
    logic rst_n;

    initial begin
        clk = 1'b0;
        forever begin
            #(LOW_PS / 1000.0)  clk = 1'b1;
            #(HIGH_PS / 1000.0) clk = 1'b0;
        end
    end

    // Release between edges, as the pin is asynchronous.
    initial begin
        rst_n = 1'bx;
        #1.0 rst_n = 1'b0;
        #(RESET_CYCLES * (HIGH_PS + LOW_PS) / 1000.0 + 3.3) rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Search and replica for each case
    // ------------------------------------------------------------------------
    int failures = 0;
    int reported = 0;

    for (genvar index = 0; index < CASES; index++) begin : cases
        localparam int  TIE        = case_tie(index);
        localparam real SUPPLY     = case_supply(index);
        localparam real RESISTANCE = resistance_at(TIE < 0 ? SUPPLY_V : SUPPLY, case_crossing(index));
        localparam real OFFSET_V   = TIE < 0 ? case_offset_mv(index) / 1000.0
                                             : replica_gap(SUPPLY, RESISTANCE, 0.0, TIE);
        localparam int  EXPECTED   = expected_code(SUPPLY, RESISTANCE, OFFSET_V);

        logic [4:0] code;
        logic       charge;
        logic       strobe_en;
        logic       done;
        logic       replica_cmp;
        logic       cmp;

        cal_sar search (
            .clk       (clk),
            .rst_n     (rst_n),
            .cmp       (cmp),
            .code      (code),
            .charge    (charge),
            .strobe_en (strobe_en),
            .done      (done)
        );

        assefil_replica #(
            .SUPPLY_V    (SUPPLY),
            .RESISTANCE  (RESISTANCE),
            .FIXED_F     (FIXED_F),
            .UNIT_F      (UNIT_F),
            .OFFSET_V    (OFFSET_V),
            .RELEASE_NS  (RELEASE_PS / 1000.0),
            .STROBE_NS   (STROBE_PS / 1000.0),
            .DECISION_NS (DECISION_PS / 1000.0)
        ) replica (
            .clk       (clk),
            .charge    (charge),
            .strobe_en (strobe_en),
            .code      (code),
            .cmp       (replica_cmp)
        );

        // cmp after done
        // The bench takes cmp over once done is seen, inverts it at every
        // falling edge and draws it again 4 ns later from a fixed seed.
        logic toggling = 1'b0;
        logic noise    = 1'b0;
        int   seed     = 1009 + 7 * index;
        int   changes  = 0;

        assign cmp = toggling ? noise : replica_cmp;

        always @(negedge clk) if (toggling) begin
            noise <= ~noise;
            #4.0 noise <= $random(seed) & 1;
        end

        always @(noise) if (toggling) changes++;

        // Sequence checks
        // Values are read just before each rising edge, as the replica's
        // flops sample them.
        int         edges         = 0;
        int         done_cycles   = -1;
        int         pulses        = 0;
        int         strobes       = 0;
        int         pulse_strobes = 0;
        int         held_cycles   = 0;
        logic       charge_last   = 1'b0;
        logic       strobe_last   = 1'b0;
        logic [4:0] held_code;
        logic       order_error   = 1'b0;
        logic       hold_error    = 1'b0;
        logic       finished      = 1'b0;

        always @(posedge clk) if (rst_n === 1'b1 && !finished) begin
            edges++;

            if (done_cycles < 0) begin
                if (strobe_en && !charge) order_error = 1'b1;
                if (strobe_en && !strobe_last && !charge_last) order_error = 1'b1;
                if (charge && !charge_last) begin
                    pulses++;
                    pulse_strobes = 0;
                end
                if (!charge && charge_last && pulse_strobes != 1) order_error = 1'b1;
                if (strobe_en) begin
                    strobes++;
                    pulse_strobes++;
                end

                if (done === 1'b1) begin
                    done_cycles = edges - 1;
                    held_code   = code;
                    toggling    = 1'b1;
                    if (pulses != 5 || strobes != 5 || pulse_strobes != 1) order_error = 1'b1;
                end else if (edges > TIMEOUT) begin
                    finished = 1'b1;
                end
            end else begin
                held_cycles++;
                if (code !== held_code || done !== 1'b1 || strobe_en !== 1'b0) hold_error = 1'b1;
                if (held_cycles == HOLD_CYCLES) finished = 1'b1;
            end

            charge_last = charge;
            strobe_last = strobe_en;
        end

        // Verdict, in the order of the cases
        always @(posedge finished) begin
            int misses;
            misses = 0;
            wait (reported == index);
            $display("case %0d: supply %.2f V, resistance %.1f ohm, offset %.3f mV, expected %0d, code %0d, done_cycles %0d",
                     index, SUPPLY, RESISTANCE, OFFSET_V * 1000.0, EXPECTED, held_code, done_cycles);

            if (TIE >= 0 && replica_gap(SUPPLY, RESISTANCE, OFFSET_V, TIE) != 0.0) begin
                $display("miss: case %0d, the replica is not exactly at the threshold at code %0d", index, TIE);
                misses++;
            end
            if (done_cycles < 0) begin
                $display("miss: case %0d, no done within %0d cycles", index, TIMEOUT);
                misses++;
            end else begin
                if (held_code !== EXPECTED[4:0]) begin
                    $display("miss: case %0d, code %0d against %0d", index, held_code, EXPECTED);
                    misses++;
                end
                if (done_cycles > DONE_LIMIT) begin
                    $display("miss: case %0d, done after %0d cycles", index, done_cycles);
                    misses++;
                end
                if (hold_error) begin
                    $display("miss: case %0d, code, done or strobe_en moved after done", index);
                    misses++;
                end
                if (changes < HOLD_CYCLES) begin
                    $display("miss: case %0d, cmp changed only %0d times after done", index, changes);
                    misses++;
                end
            end
            if (order_error) begin
                $display("miss: case %0d, charge and strobe_en out of order", index);
                misses++;
            end

            failures += misses;
            reported++;
        end
    end

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------
    // A case that never reports counts as a failure.
    initial begin
        #((RESET_CYCLES + TIMEOUT + HOLD_CYCLES + 10) * (HIGH_PS + LOW_PS) / 1000.0);
        if (reported != CASES) begin
            $display("miss: %0d of %0d cases reported", reported, CASES);
            failures += CASES - reported;
        end
        $display("cases = %0d", CASES);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
