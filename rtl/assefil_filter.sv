// ============================================================================
// assefil_filter.sv
// Real-number model of both halves of the cascade
// ============================================================================

`timescale 1ns / 1fs

// Each half is the input coupling and S1, S2 and S3 in cascade. Voltages
// are taken about the operating point, and each half gets its side of the
// differential source. A section's output is registered on the tick, so
// each section adds one step of delay, which leaves the response's
// magnitude as it is.
module assefil_filter #(
    parameter real COUPLE_F       = 1.0e-9,     // outside capacitor of each side
    parameter real SOURCE_OHM     = 50.0,
    parameter real BIAS_OHM       = 20.0e3,     // input bias to vcm

    parameter real S1_R1_OHM      = 3546.0,
    parameter real S1_R2_OHM      = 3496.0,
    parameter real S1_C1_CODE0_F  = 0.37e-12,
    parameter real S1_C1_CODE8_F  = 0.48e-12,
    parameter real S1_C1_CODE16_F = 0.59e-12,
    parameter real S1_C1_CODE31_F = 0.80e-12,
    parameter real S1_C2_CODE0_F  = 0.20e-12,
    parameter real S1_C2_CODE8_F  = 0.31e-12,
    parameter real S1_C2_CODE16_F = 0.42e-12,
    parameter real S1_C2_CODE31_F = 0.63e-12,
    parameter real S1_GAIN        = 0.961,
    parameter real S1_ROUT_OHM    = 114.0,
    parameter real S1_CIN_F       = 70.0e-15,
    parameter real S1_CUBIC       = 0.0,
    parameter real S1_QUINTIC            = 0.0,
    parameter real S1_SEPTIC             = 0.0,
    parameter real S1_PAIR_CUBIC         = 0.0,
    parameter real S1_PAIR_QUINTIC       = 0.0,
    parameter real S1_CROSSING_CODE0_HZ  = 1.0e9,
    parameter real S1_CROSSING_CODE31_HZ = 1.0e9,
    parameter real S1_SWITCH_OHM         = 1000.0,
    parameter real S1_SWITCH_SLOPE       = 0.0,
    parameter real S1_SWITCH_CURVE       = 0.0,

    parameter real S2_R1_OHM      = 3496.0,
    parameter real S2_R2_OHM      = 3496.0,
    parameter real S2_C1_CODE0_F  = 0.57e-12,
    parameter real S2_C1_CODE8_F  = 0.73e-12,
    parameter real S2_C1_CODE16_F = 0.91e-12,
    parameter real S2_C1_CODE31_F = 1.22e-12,
    parameter real S2_C2_CODE0_F  = 0.11e-12,
    parameter real S2_C2_CODE8_F  = 0.19e-12,
    parameter real S2_C2_CODE16_F = 0.27e-12,
    parameter real S2_C2_CODE31_F = 0.41e-12,
    parameter real S2_GAIN        = 0.961,
    parameter real S2_ROUT_OHM    = 114.0,
    parameter real S2_CIN_F       = 93.0e-15,
    parameter real S2_CUBIC       = 0.0,
    parameter real S2_QUINTIC            = 0.0,
    parameter real S2_SEPTIC             = 0.0,
    parameter real S2_PAIR_CUBIC         = 0.0,
    parameter real S2_PAIR_QUINTIC       = 0.0,
    parameter real S2_CROSSING_CODE0_HZ  = 1.0e9,
    parameter real S2_CROSSING_CODE31_HZ = 1.0e9,
    parameter real S2_SWITCH_OHM         = 1000.0,
    parameter real S2_SWITCH_SLOPE       = 0.0,
    parameter real S2_SWITCH_CURVE       = 0.0,

    parameter real S3_R1_OHM      = 874.0,
    parameter real S3_R2_OHM      = 874.0,
    parameter real S3_C1_CODE0_F  = 5.6e-12,
    parameter real S3_C1_CODE8_F  = 6.8e-12,
    parameter real S3_C1_CODE16_F = 8.5e-12,
    parameter real S3_C1_CODE31_F = 11.9e-12,
    parameter real S3_C2_CODE0_F  = 0.13e-12,
    parameter real S3_C2_CODE8_F  = 0.31e-12,
    parameter real S3_C2_CODE16_F = 0.41e-12,
    parameter real S3_C2_CODE31_F = 0.59e-12,
    parameter real S3_GAIN        = 0.959,
    parameter real S3_ROUT_OHM    = 26.0,
    parameter real S3_CIN_F       = 362.0e-15,
    parameter real S3_CUBIC       = 0.0,
    parameter real S3_QUINTIC            = 0.0,
    parameter real S3_SEPTIC             = 0.0,
    parameter real S3_PAIR_CUBIC         = 0.0,
    parameter real S3_PAIR_QUINTIC       = 0.0,
    parameter real S3_CROSSING_CODE0_HZ  = 1.0e9,
    parameter real S3_CROSSING_CODE31_HZ = 1.0e9,
    parameter real S3_SWITCH_OHM         = 1000.0,
    parameter real S3_SWITCH_SLOPE       = 0.0,
    parameter real S3_SWITCH_CURVE       = 0.0,

    parameter real STEP_NS        = 0.3
) (
    input  logic       tick,
    input  logic [4:0] code,
    input  real        source,      // differential
    output real        filter_out   // differential
);

    // ------------------------------------------------------------------------
    // Input coupling
    // ------------------------------------------------------------------------
    // Each side's source charges the outside capacitor through 50 Ohm into
    // the 20 kOhm bias, a high pass near 8 kHz. S1's R1 holds the 50 Ohm in
    // the section's own response, so the coupling passes the bias node's
    // voltage on. One trapezoidal step on each tick.
    localparam real COUPLE_TAU_S = (SOURCE_OHM + BIAS_OHM) * COUPLE_F;
    localparam real COUPLE_STEP  = STEP_NS * 1.0e-9 / (2.0 * COUPLE_TAU_S);
    localparam real BIAS_SHARE   = BIAS_OHM / (SOURCE_OHM + BIAS_OHM);

    real side_p, side_n;
    real held_p, held_n;
    real previous_p, previous_n;
    real input_p, input_n;

    assign side_p =  source / 2.0;
    assign side_n = -source / 2.0;

    initial begin
        held_p     = 0.0;
        held_n     = 0.0;
        previous_p = 0.0;
        previous_n = 0.0;
        input_p    = 0.0;
        input_n    = 0.0;
    end

    always @(posedge tick) begin
        held_p = ((1.0 - COUPLE_STEP) * held_p + COUPLE_STEP * (previous_p + side_p))
               / (1.0 + COUPLE_STEP);
        held_n = ((1.0 - COUPLE_STEP) * held_n + COUPLE_STEP * (previous_n + side_n))
               / (1.0 + COUPLE_STEP);
        previous_p = side_p;
        previous_n = side_n;
        input_p <= BIAS_SHARE * (side_p - held_p);
        input_n <= BIAS_SHARE * (side_n - held_n);
    end

    // ------------------------------------------------------------------------
    // Positive half
    // ------------------------------------------------------------------------
    real s1_p, s2_p, out_p;

    assefil_section #(
        .R1_OHM (S1_R1_OHM), .R2_OHM (S1_R2_OHM),
        .C1_CODE0_F (S1_C1_CODE0_F), .C1_CODE8_F (S1_C1_CODE8_F),
        .C1_CODE16_F (S1_C1_CODE16_F), .C1_CODE31_F (S1_C1_CODE31_F),
        .C2_CODE0_F (S1_C2_CODE0_F), .C2_CODE8_F (S1_C2_CODE8_F),
        .C2_CODE16_F (S1_C2_CODE16_F), .C2_CODE31_F (S1_C2_CODE31_F),
        .GAIN (S1_GAIN), .ROUT_OHM (S1_ROUT_OHM), .CIN_F (S1_CIN_F),
        .CUBIC (S1_CUBIC), .QUINTIC (S1_QUINTIC),
        .SEPTIC (S1_SEPTIC),
        .PAIR_CUBIC (S1_PAIR_CUBIC), .PAIR_QUINTIC (S1_PAIR_QUINTIC),
        .CROSSING_CODE0_HZ (S1_CROSSING_CODE0_HZ),
        .CROSSING_CODE31_HZ (S1_CROSSING_CODE31_HZ),
        .SWITCH_OHM (S1_SWITCH_OHM), .SWITCH_SLOPE (S1_SWITCH_SLOPE),
        .SWITCH_CURVE (S1_SWITCH_CURVE), .STEP_NS (STEP_NS)
    ) s1_positive (.tick (tick), .code (code), .section_in (input_p), .section_out (s1_p));

    assefil_section #(
        .R1_OHM (S2_R1_OHM), .R2_OHM (S2_R2_OHM),
        .C1_CODE0_F (S2_C1_CODE0_F), .C1_CODE8_F (S2_C1_CODE8_F),
        .C1_CODE16_F (S2_C1_CODE16_F), .C1_CODE31_F (S2_C1_CODE31_F),
        .C2_CODE0_F (S2_C2_CODE0_F), .C2_CODE8_F (S2_C2_CODE8_F),
        .C2_CODE16_F (S2_C2_CODE16_F), .C2_CODE31_F (S2_C2_CODE31_F),
        .GAIN (S2_GAIN), .ROUT_OHM (S2_ROUT_OHM), .CIN_F (S2_CIN_F),
        .CUBIC (S2_CUBIC), .QUINTIC (S2_QUINTIC),
        .SEPTIC (S2_SEPTIC),
        .PAIR_CUBIC (S2_PAIR_CUBIC), .PAIR_QUINTIC (S2_PAIR_QUINTIC),
        .CROSSING_CODE0_HZ (S2_CROSSING_CODE0_HZ),
        .CROSSING_CODE31_HZ (S2_CROSSING_CODE31_HZ),
        .SWITCH_OHM (S2_SWITCH_OHM), .SWITCH_SLOPE (S2_SWITCH_SLOPE),
        .SWITCH_CURVE (S2_SWITCH_CURVE), .STEP_NS (STEP_NS)
    ) s2_positive (.tick (tick), .code (code), .section_in (s1_p), .section_out (s2_p));

    assefil_section #(
        .R1_OHM (S3_R1_OHM), .R2_OHM (S3_R2_OHM),
        .C1_CODE0_F (S3_C1_CODE0_F), .C1_CODE8_F (S3_C1_CODE8_F),
        .C1_CODE16_F (S3_C1_CODE16_F), .C1_CODE31_F (S3_C1_CODE31_F),
        .C2_CODE0_F (S3_C2_CODE0_F), .C2_CODE8_F (S3_C2_CODE8_F),
        .C2_CODE16_F (S3_C2_CODE16_F), .C2_CODE31_F (S3_C2_CODE31_F),
        .GAIN (S3_GAIN), .ROUT_OHM (S3_ROUT_OHM), .CIN_F (S3_CIN_F),
        .CUBIC (S3_CUBIC), .QUINTIC (S3_QUINTIC),
        .SEPTIC (S3_SEPTIC),
        .PAIR_CUBIC (S3_PAIR_CUBIC), .PAIR_QUINTIC (S3_PAIR_QUINTIC),
        .CROSSING_CODE0_HZ (S3_CROSSING_CODE0_HZ),
        .CROSSING_CODE31_HZ (S3_CROSSING_CODE31_HZ),
        .SWITCH_OHM (S3_SWITCH_OHM), .SWITCH_SLOPE (S3_SWITCH_SLOPE),
        .SWITCH_CURVE (S3_SWITCH_CURVE), .STEP_NS (STEP_NS)
    ) s3_positive (.tick (tick), .code (code), .section_in (s2_p), .section_out (out_p));

    // ------------------------------------------------------------------------
    // Negative half
    // ------------------------------------------------------------------------
    real s1_n, s2_n, out_n;

    assefil_section #(
        .R1_OHM (S1_R1_OHM), .R2_OHM (S1_R2_OHM),
        .C1_CODE0_F (S1_C1_CODE0_F), .C1_CODE8_F (S1_C1_CODE8_F),
        .C1_CODE16_F (S1_C1_CODE16_F), .C1_CODE31_F (S1_C1_CODE31_F),
        .C2_CODE0_F (S1_C2_CODE0_F), .C2_CODE8_F (S1_C2_CODE8_F),
        .C2_CODE16_F (S1_C2_CODE16_F), .C2_CODE31_F (S1_C2_CODE31_F),
        .GAIN (S1_GAIN), .ROUT_OHM (S1_ROUT_OHM), .CIN_F (S1_CIN_F),
        .CUBIC (S1_CUBIC), .QUINTIC (S1_QUINTIC),
        .SEPTIC (S1_SEPTIC),
        .PAIR_CUBIC (S1_PAIR_CUBIC), .PAIR_QUINTIC (S1_PAIR_QUINTIC),
        .CROSSING_CODE0_HZ (S1_CROSSING_CODE0_HZ),
        .CROSSING_CODE31_HZ (S1_CROSSING_CODE31_HZ),
        .SWITCH_OHM (S1_SWITCH_OHM), .SWITCH_SLOPE (S1_SWITCH_SLOPE),
        .SWITCH_CURVE (S1_SWITCH_CURVE), .STEP_NS (STEP_NS)
    ) s1_negative (.tick (tick), .code (code), .section_in (input_n), .section_out (s1_n));

    assefil_section #(
        .R1_OHM (S2_R1_OHM), .R2_OHM (S2_R2_OHM),
        .C1_CODE0_F (S2_C1_CODE0_F), .C1_CODE8_F (S2_C1_CODE8_F),
        .C1_CODE16_F (S2_C1_CODE16_F), .C1_CODE31_F (S2_C1_CODE31_F),
        .C2_CODE0_F (S2_C2_CODE0_F), .C2_CODE8_F (S2_C2_CODE8_F),
        .C2_CODE16_F (S2_C2_CODE16_F), .C2_CODE31_F (S2_C2_CODE31_F),
        .GAIN (S2_GAIN), .ROUT_OHM (S2_ROUT_OHM), .CIN_F (S2_CIN_F),
        .CUBIC (S2_CUBIC), .QUINTIC (S2_QUINTIC),
        .SEPTIC (S2_SEPTIC),
        .PAIR_CUBIC (S2_PAIR_CUBIC), .PAIR_QUINTIC (S2_PAIR_QUINTIC),
        .CROSSING_CODE0_HZ (S2_CROSSING_CODE0_HZ),
        .CROSSING_CODE31_HZ (S2_CROSSING_CODE31_HZ),
        .SWITCH_OHM (S2_SWITCH_OHM), .SWITCH_SLOPE (S2_SWITCH_SLOPE),
        .SWITCH_CURVE (S2_SWITCH_CURVE), .STEP_NS (STEP_NS)
    ) s2_negative (.tick (tick), .code (code), .section_in (s1_n), .section_out (s2_n));

    assefil_section #(
        .R1_OHM (S3_R1_OHM), .R2_OHM (S3_R2_OHM),
        .C1_CODE0_F (S3_C1_CODE0_F), .C1_CODE8_F (S3_C1_CODE8_F),
        .C1_CODE16_F (S3_C1_CODE16_F), .C1_CODE31_F (S3_C1_CODE31_F),
        .C2_CODE0_F (S3_C2_CODE0_F), .C2_CODE8_F (S3_C2_CODE8_F),
        .C2_CODE16_F (S3_C2_CODE16_F), .C2_CODE31_F (S3_C2_CODE31_F),
        .GAIN (S3_GAIN), .ROUT_OHM (S3_ROUT_OHM), .CIN_F (S3_CIN_F),
        .CUBIC (S3_CUBIC), .QUINTIC (S3_QUINTIC),
        .SEPTIC (S3_SEPTIC),
        .PAIR_CUBIC (S3_PAIR_CUBIC), .PAIR_QUINTIC (S3_PAIR_QUINTIC),
        .CROSSING_CODE0_HZ (S3_CROSSING_CODE0_HZ),
        .CROSSING_CODE31_HZ (S3_CROSSING_CODE31_HZ),
        .SWITCH_OHM (S3_SWITCH_OHM), .SWITCH_SLOPE (S3_SWITCH_SLOPE),
        .SWITCH_CURVE (S3_SWITCH_CURVE), .STEP_NS (STEP_NS)
    ) s3_negative (.tick (tick), .code (code), .section_in (s2_n), .section_out (out_n));

    assign filter_out = out_p - out_n;

endmodule
