// ============================================================================
// assefil_switch.sv
// Real-number model of the C1 bank's unit switches
// ============================================================================

`timescale 1ns / 1fs

// Each switched unit of C1 reaches the follower's output through its own
// transmission gate, whose Ron follows the output's voltage. The gates are
// sized with their units, so each bit has the same time constant. For a
// branch of switched units Cs beside the fixed part, the switches add a
// series voltage i Ron Cu Cs / C1^2 to the whole C1, valid while w Ron Cu
// is small. The linear section already holds Ron at the operating point,
// so only its change over the swing is given here.
module assefil_switch #(
    parameter real SWITCH_OHM   = 1000.0,   // one unit's Ron at the operating point
    parameter real SWITCH_SLOPE = 0.0,      // relative change, per V
    parameter real SWITCH_CURVE = 0.0       // relative change, per V^2
) (
    input  real switch_node,        // output about the operating point
    input  real switch_current,     // C1's current
    input  real switch_share,       // Cu Cs / C1^2
    output real switch_error        // series voltage
);

    real change;

    // Ron's change over the swing
    assign change = SWITCH_OHM * (SWITCH_SLOPE * switch_node
                                  + SWITCH_CURVE * switch_node * switch_node);

    assign switch_error = switch_current * change * switch_share;

endmodule
