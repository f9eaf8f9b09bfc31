// ============================================================================
// assefil_section.sv
// Real-number model of one unity-gain Sallen-Key section
// ============================================================================

`timescale 1ns / 1fs

// R1 runs from the input to x, R2 from x to mid, C1 from x to the output and
// C2 with the follower's input capacitance from mid to ground. The follower
// drives the output through its Rout. The states are the voltage on mid and
// the voltage across C1, and both take one trapezoidal step on each tick.
//
// With the follower's gain K the section's response is
//
//     out / in = (K + s Rout C1 + s^2 Rout C1 R2 C2) / (1 + a1 s + a2 s^2)
//     a1 = (R1 + R2) C2 + R1 C1 (1 - K) + Rout C1
//     a2 = R1 R2 C1 C2 + (R1 + R2) C2 Rout C1
//     w0 = 1 / sqrt(a2),  Q = sqrt(a2) / a1
//
// where C2 includes the input capacitance. The banks' capacitances are given
// at codes 0, 8, 16 and 31, and follow the code linearly between them.
//
// The follower's excess over K mid and the C1 switches' series voltage are
// the section's distortion. Both enter the states as one voltage in series
// with C1, the excess reaches the output directly as well.
module assefil_section #(
    parameter real R1_OHM      = 3546.0,
    parameter real R2_OHM      = 3496.0,
    parameter real C1_CODE0_F  = 0.40e-12,
    parameter real C1_CODE8_F  = 0.50e-12,
    parameter real C1_CODE16_F = 0.60e-12,
    parameter real C1_CODE31_F = 0.80e-12,
    parameter real C2_CODE0_F  = 0.20e-12,   // bank and wiring, without Cin
    parameter real C2_CODE8_F  = 0.30e-12,
    parameter real C2_CODE16_F = 0.40e-12,
    parameter real C2_CODE31_F = 0.60e-12,
    parameter real GAIN        = 0.96,       // follower K
    parameter real ROUT_OHM    = 110.0,
    parameter real CIN_F       = 80.0e-15,
    parameter real CUBIC       = 0.0,        // a3, per V^2
    parameter real QUINTIC     = 0.0,        // a5, per V^4
    parameter real SEPTIC      = 0.0,        // a7, per V^6
    parameter real PAIR_CUBIC  = 0.0,        // b3, per V^2
    parameter real PAIR_QUINTIC = 0.0,       // b5, per V^4
    parameter real CROSSING_CODE0_HZ  = 1.0e9,
    parameter real CROSSING_CODE31_HZ = 1.0e9,
    parameter real SWITCH_OHM   = 1000.0,    // unit Ron
    parameter real SWITCH_SLOPE = 0.0,       // per V
    parameter real SWITCH_CURVE = 0.0,       // per V^2
    parameter real STEP_NS     = 0.3
) (
    input  logic       tick,
    input  logic [4:0] code,
    input  real        section_in,
    output real        section_out
);

    localparam real PI = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Follower
    // ------------------------------------------------------------------------
    real mid;
    real follower;
    real follower_error;
    real follower_rate;
    real crossing_hz;

    assefil_buffer #(
        .GAIN         (GAIN),
        .CUBIC        (CUBIC),
        .QUINTIC      (QUINTIC),
        .SEPTIC       (SEPTIC),
        .PAIR_CUBIC   (PAIR_CUBIC),
        .PAIR_QUINTIC (PAIR_QUINTIC)
    ) buffer (
        .follower_in       (mid),
        .follower_error    (follower_error),
        .follower_rate     (follower_rate),
        .follower_crossing (crossing_hz),
        .follower_out      (follower)
    );

    // ------------------------------------------------------------------------
    // C1 switches
    // ------------------------------------------------------------------------
    real output_now;
    real c1_current;
    real share;
    real switch_error;

    assefil_switch #(
        .SWITCH_OHM   (SWITCH_OHM),
        .SWITCH_SLOPE (SWITCH_SLOPE),
        .SWITCH_CURVE (SWITCH_CURVE)
    ) switches (
        .switch_node    (output_now),
        .switch_current (c1_current),
        .switch_share   (share),
        .switch_error   (switch_error)
    );

    // ------------------------------------------------------------------------
    // Bank law
    // ------------------------------------------------------------------------
    function automatic real bank(input int at, input real at0, input real at8,
                                 input real at16, input real at31);
        if (at <= 8)       return at0 + (at8 - at0) * at / 8.0;
        else if (at <= 16) return at8 + (at16 - at8) * (at - 8) / 8.0;
        else               return at16 + (at31 - at16) * (at - 16) / 15.0;
    endfunction

    // ------------------------------------------------------------------------
    // Pole frequency, Q and the step at the code
    // ------------------------------------------------------------------------
    real c1, c2;
    real a1, a2;
    real f0_hz, q;

    // C1 current, g = g_mid mid + g_across across + g_in in
    //                + g_cubic (follower - GAIN mid)
    real g_mid, g_across, g_in, g_cubic;

    // next state from the states, the inputs and the cubic part
    real step_mm, step_ma, step_am, step_aa;
    real step_min, step_ain, step_mcubic, step_acubic;

    task automatic retune(input int at);
        real conductance, divider, warped, half, determinant;
        real mm, ma, am, aa, min, ain, mcubic, acubic;
        real left_mm, left_ma, left_am, left_aa;
        real right_mm, right_ma, right_am, right_aa;

        c1 = bank(at, C1_CODE0_F, C1_CODE8_F, C1_CODE16_F, C1_CODE31_F);
        c2 = bank(at, C2_CODE0_F, C2_CODE8_F, C2_CODE16_F, C2_CODE31_F) + CIN_F;

        // The loop's crossing moves with C1's load, so it follows the code.
        crossing_hz = CROSSING_CODE0_HZ + (CROSSING_CODE31_HZ - CROSSING_CODE0_HZ) * at / 31.0;

        // switched units Cs and one unit Cu
        share = (C1_CODE31_F - C1_CODE0_F) / 31.0 * (c1 - C1_CODE0_F) / (c1 * c1);

        a1    = (R1_OHM + R2_OHM) * c2 + R1_OHM * c1 * (1.0 - GAIN) + ROUT_OHM * c1;
        a2    = R1_OHM * R2_OHM * c1 * c2 + (R1_OHM + R2_OHM) * c2 * ROUT_OHM * c1;
        f0_hz = 1.0 / (2.0 * PI * $sqrt(a2));
        q     = $sqrt(a2) / a1;

        // C1 current, with x = across + out and out = follower + Rout g
        conductance = 1.0 / R1_OHM + 1.0 / R2_OHM;
        divider     = 1.0 + ROUT_OHM * conductance;
        g_mid       = (1.0 / R2_OHM - conductance * GAIN) / divider;
        g_across    = -conductance / divider;
        g_in        = 1.0 / (R1_OHM * divider);
        g_cubic     = -conductance / divider;

        // d mid / dt = (x - mid) / (R2 C2), d across / dt = g / C1
        mm     = (GAIN - 1.0 + ROUT_OHM * g_mid) / (R2_OHM * c2);
        ma     = (1.0 + ROUT_OHM * g_across) / (R2_OHM * c2);
        min    = ROUT_OHM * g_in / (R2_OHM * c2);
        mcubic = (1.0 + ROUT_OHM * g_cubic) / (R2_OHM * c2);
        am     = g_mid / c1;
        aa     = g_across / c1;
        ain    = g_in / c1;
        acubic = g_cubic / c1;

        // Trapezoidal step, prewarped so that the pole frequency is exact.
        warped = 2.0 * $tan(PI * f0_hz * STEP_NS * 1.0e-9) / (2.0 * PI * f0_hz);
        half   = warped / 2.0;

        left_mm  = 1.0 - half * mm;
        left_ma  = -half * ma;
        left_am  = -half * am;
        left_aa  = 1.0 - half * aa;
        right_mm = 1.0 + half * mm;
        right_ma = half * ma;
        right_am = half * am;
        right_aa = 1.0 + half * aa;

        determinant = left_mm * left_aa - left_ma * left_am;
        step_mm = ( left_aa * right_mm - left_ma * right_am) / determinant;
        step_ma = ( left_aa * right_ma - left_ma * right_aa) / determinant;
        step_am = (-left_am * right_mm + left_mm * right_am) / determinant;
        step_aa = (-left_am * right_ma + left_mm * right_aa) / determinant;

        // each input enters at both ends of the step, the cubic part at one
        step_min    = half * ( left_aa * min - left_ma * ain) / determinant;
        step_ain    = half * (-left_am * min + left_mm * ain) / determinant;
        step_mcubic = warped * ( left_aa * mcubic - left_ma * acubic) / determinant;
        step_acubic = warped * (-left_am * mcubic + left_mm * acubic) / determinant;
    endtask

    // ------------------------------------------------------------------------
    // Step
    // ------------------------------------------------------------------------
    // The follower's output is that of the present mid, and the switches'
    // voltage that of the last output and C1 current, so the distortion is
    // one step behind the linear part, far below the step's own error. The
    // output is registered, so each section adds one step of delay.
    int  tuned;
    real across;
    real previous_in;
    real excess;
    real cubic_part;
    real next_mid;
    real next_across;

    initial begin
        mid            = 0.0;
        across         = 0.0;
        previous_in    = 0.0;
        section_out    = 0.0;
        output_now     = 0.0;
        c1_current     = 0.0;
        follower_error = 0.0;
        follower_rate  = 0.0;
        tuned          = 0;
        retune(0);
    end

    always @(posedge tick) begin
        if (!$isunknown(code) && code != tuned) begin
            tuned = int'(code);
            retune(int'(code));
        end

        // follower's excess and the switches' voltage in series with C1
        excess      = follower - GAIN * mid;
        cubic_part  = excess + switch_error;
        next_mid    = step_mm * mid + step_ma * across
                    + step_min * (previous_in + section_in) + step_mcubic * cubic_part;
        next_across = step_am * mid + step_aa * across
                    + step_ain * (previous_in + section_in) + step_acubic * cubic_part;
        follower_rate = (next_mid - mid) / (STEP_NS * 1.0e-9);
        mid         = next_mid;
        across      = next_across;
        previous_in = section_in;

        c1_current     = g_mid * mid + g_across * across + g_in * section_in
                       + g_cubic * cubic_part;
        output_now     = GAIN * mid + excess + ROUT_OHM * c1_current;
        follower_error = mid - output_now;
        section_out   <= output_now;
    end

endmodule
