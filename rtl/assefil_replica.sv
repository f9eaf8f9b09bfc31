// ============================================================================
// assefil_replica.sv
// Real-number model of the replica RC timer
// ============================================================================

`timescale 1ns / 1ps

// Threshold divider
// Units to vdd, vss and vref, as in netlist/calibrator.spice. The logic
// bench's reference calls the same function.
package assefil_threshold;

    localparam real TOP_UNITS       = 12.0;
    localparam real BOTTOM_UNITS    = 24.0;
    localparam real REFERENCE_UNITS = 24.0;
    localparam real REFERENCE_V     = 0.9;

    function automatic real threshold_voltage(input real supply, input real reference,
                                              input real top, input real bottom,
                                              input real leg);
        return (supply / top + reference / leg) / (1.0 / top + 1.0 / bottom + 1.0 / leg);
    endfunction

endpackage

module assefil_replica #(
    parameter real SUPPLY_V     = 1.8,
    parameter real REFERENCE_V  = assefil_threshold::REFERENCE_V,
    parameter real TOP_UNITS    = assefil_threshold::TOP_UNITS,
    parameter real BOTTOM_UNITS = assefil_threshold::BOTTOM_UNITS,
    parameter real LEG_UNITS    = assefil_threshold::REFERENCE_UNITS,
    // scripts/model.py sets the threshold that the transistors' deck reads.
    parameter real THRESHOLD_V  = assefil_threshold::threshold_voltage(SUPPLY_V, REFERENCE_V,
                                      TOP_UNITS, BOTTOM_UNITS, LEG_UNITS),
    parameter real RESISTANCE   = 9.6e3,     // ohm
    parameter real FIXED_F      = 1.0e-12,   // bank at code 0 with its wiring
    parameter real UNIT_F       = 45.0e-15,  // one code step
    parameter real BIT0_F       = UNIT_F,    // each bit's share of the bank
    parameter real BIT1_F       = 2.0 * UNIT_F,
    parameter real BIT2_F       = 4.0 * UNIT_F,
    parameter real BIT3_F       = 8.0 * UNIT_F,
    parameter real BIT4_F       = 16.0 * UNIT_F,
    parameter real OFFSET_V     = 0.0,       // comparator, at its replica input
    parameter real RELEASE_NS   = 0.35,      // clock to discharge switch open
    parameter real STROBE_NS    = 0.35,      // clock to comparator strobe
    parameter real DECISION_NS  = 0.3        // strobe to cmp
) (
    input  logic       clk,
    input  logic       charge,
    input  logic       strobe_en,
    input  logic [4:0] code,
    output logic       cmp
);

    // Release and strobe flops
    // Both are on the same clock and strobe_en follows charge by one edge,
    // so the charging window is one period plus STROBE_NS less RELEASE_NS.
    logic release_q;
    logic strobe_q;
    logic release_d;
    logic strobe_d;

    initial begin
        release_q = 1'b0;
        strobe_q  = 1'b0;
        release_d = 1'b0;
        strobe_d  = 1'b0;
        cmp       = 1'b0;
    end

    always @(posedge clk) begin
        release_q <= charge;
        strobe_q  <= strobe_en;
    end

    always @(release_q) release_d <= #(RELEASE_NS) release_q;
    always @(strobe_q)  strobe_d  <= #(STROBE_NS) strobe_q;

    // Replica node
    // The switch empties the node while release is low, and the node charges
    // through the resistor towards the supply once it is high.
    real released_at;
    real threshold;

    initial begin
        released_at = 0.0;
        threshold   = THRESHOLD_V;
    end

    always @(posedge release_d) released_at = $realtime;

    // Bank
    // The bits are counted in steps of UNIT_F and scaled back, so that binary
    // weights give exactly FIXED_F + UNIT_F * code, the form in which the
    // logic bench sets a comparator input of exactly zero.
    function automatic real bank_capacitance(input logic [4:0] at_code);
        real steps;
        steps = (at_code[0] ? BIT0_F / UNIT_F : 0.0) + (at_code[1] ? BIT1_F / UNIT_F : 0.0)
              + (at_code[2] ? BIT2_F / UNIT_F : 0.0) + (at_code[3] ? BIT3_F / UNIT_F : 0.0)
              + (at_code[4] ? BIT4_F / UNIT_F : 0.0);
        return FIXED_F + UNIT_F * steps;
    endfunction

    // Event times lie on the 1 ps grid, so the charging time is rounded to
    // it. The difference of two absolute times would otherwise carry a
    // rounding residue that moves a code at the threshold.
    function automatic real replica_voltage(input real now, input logic [4:0] at_code);
        real tau;
        real elapsed;
        tau     = RESISTANCE * bank_capacitance(at_code) * 1.0e9;
        elapsed = real'(longint'((now - released_at) * 1000.0)) / 1000.0;
        return SUPPLY_V * (1.0 - $exp(-elapsed / tau));
    endfunction

    // StrongARM with set-reset latch
    // The latch holds the last decision while the strobe is low.
    real gap;

    always @(posedge strobe_d) begin
        if (release_d) gap = replica_voltage($realtime, code) - threshold - OFFSET_V;
        else           gap = -threshold - OFFSET_V;
        cmp <= #(DECISION_NS) (gap > 0.0);
    end

endmodule
