// ============================================================================
// assefil_buffer.sv
// Real-number model of the follower buffer
// ============================================================================

`timescale 1ns / 1fs

// Voltages are taken about the buffer's operating point. The even-order
// terms cancel between the two halves of the filter, so the transfer keeps
// the linear and the cubic term only.
module assefil_buffer #(
    parameter real GAIN  = 0.96,    // 1 - gain error
    parameter real CUBIC = 0.0      // a3, per V^2
) (
    input  real follower_in,
    output real follower_out
);

    assign follower_out = GAIN * follower_in - CUBIC * follower_in * follower_in * follower_in;

endmodule
