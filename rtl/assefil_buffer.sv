// ============================================================================
// assefil_buffer.sv
// Real-number model of the follower buffer
// ============================================================================

`timescale 1ns / 1fs

// Voltages are taken about the buffer's operating point. The even-order
// terms cancel between the two halves of the filter, so every term is odd.
//
// The static transfer is the closed loop's DC transfer over the section's
// swing, headroom included. Its distortion arises inside the loop, which
// holds it down by 1 + T. T is K / (1 - K) at DC and falls past the pole at
// the crossing times (1 - K) / K, so the distortion grows as 1 + s / wp,
// the rate of the DC excess over wp.
//
// The input pair adds its own distortion on top. Its error voltage is the
// input less the output, plus the input's rate over the loop's crossing.
// The pair then needs more error than the linear loop gives, by the inverse
// of its large-signal current, and the output falls short by that much.
module assefil_buffer #(
    parameter real GAIN         = 0.96,     // 1 - gain error
    parameter real CUBIC        = 0.0,      // static a3, per V^2
    parameter real QUINTIC      = 0.0,      // static a5, per V^4
    parameter real SEPTIC       = 0.0,      // static a7, per V^6
    parameter real PAIR_CUBIC   = 0.0,      // pair's inverse b3, per V^2
    parameter real PAIR_QUINTIC = 0.0       // pair's inverse b5, per V^4
) (
    input  real follower_in,        // input about the operating point
    input  real follower_error,     // input less output, last step
    input  real follower_rate,      // input's rate, V/s
    input  real follower_crossing,  // loop gain's crossing, Hz
    output real follower_out
);

    localparam real PI = 3.14159265358979;

    // DC excess and its slope
    real square, excess, slope;
    assign square = follower_in * follower_in;
    assign excess = -follower_in * square * (CUBIC + square * (QUINTIC + square * SEPTIC));
    assign slope  = -square * (3.0 * CUBIC + square * (5.0 * QUINTIC + square * 7.0 * SEPTIC));

    // loop's pole, and the excess as the loop gain falls
    real pole, transfer;
    assign pole     = 2.0 * PI * follower_crossing * (1.0 - GAIN) / GAIN;
    assign transfer = GAIN * follower_in + excess + slope * follower_rate / pole;

    // pair's error, the loop's share and its rate share
    real error;
    assign error = follower_error + follower_rate / (2.0 * PI * follower_crossing);

    // shortfall of the pair
    assign follower_out = transfer
                        - PAIR_CUBIC * error * error * error
                        - PAIR_QUINTIC * error * error * error * error * error;

endmodule
