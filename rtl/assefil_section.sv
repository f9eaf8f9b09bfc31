// ============================================================================
// assefil_section.sv
// Real-number Sallen-Key section with its follower
// ============================================================================

`timescale 1ns / 1fs

// One side of a unity-gain section. R1 runs from the input to the mid node
// a, R2 from a to the follower's input x, C2 from x to ground, and C1 from a
// back to the output o. The follower drives o through Rout:
//
//   e   = K x - a3 x^3
//   a   = (vin/R1 + x/R2 + (q + e)/Rout) / (1/R1 + 1/R2 + 1/Rout)
//   dx  = (a - x) / (R2 C2)
//   dq  = (a - q - e) / (Rout C1)       q = a - o, the voltage on C1
//
// The linear part is integrated by the trapezoidal rule (the bilinear map),
// and the cubic term enters as an input from the previous step. C1 and C2
// follow the code piecewise linearly between codes 0, 8, 16 and 31, where
// they are fitted to the transistor section.
module assefil_section #(
    parameter real R1_OHM      = 3.5e3,
    parameter real R2_OHM      = 3.5e3,
    parameter real C1_CODE0_F  = 0.4e-12,
    parameter real C1_CODE8_F  = 0.5e-12,
    parameter real C1_CODE16_F = 0.6e-12,
    parameter real C1_CODE31_F = 0.8e-12,
    parameter real C2_CODE0_F  = 0.2e-12,   // bank and wiring, without Cin
    parameter real C2_CODE8_F  = 0.3e-12,
    parameter real C2_CODE16_F = 0.4e-12,
    parameter real C2_CODE31_F = 0.6e-12,
    parameter real GAIN        = 0.96,      // follower K
    parameter real ROUT_OHM    = 100.0,
    parameter real CIN_F       = 70.0e-15,
    parameter real CUBIC       = 0.0,       // a3, per V^2
    parameter real STEP_NS     = 0.1
) (
    input  logic       tick,
    input  logic [4:0] code,
    input  real        section_in,
    output real        section_out
);

    localparam real STEP_S = STEP_NS * 1.0e-9;

    // Bank law
    function automatic real at_code(input int value, input real at0, input real at8,
                                    input real at16, input real at31);
        if (value <= 8)  return at0 + (at8 - at0) * value / 8.0;
        if (value <= 16) return at8 + (at16 - at8) * (value - 8) / 8.0;
        return at16 + (at31 - at16) * (value - 16) / 15.0;
    endfunction

    real r1, r2, c1, c2, gain, rout;

    always @* begin
        r1   = R1_OHM;
        r2   = R2_OHM;
        c1   = at_code(code, C1_CODE0_F, C1_CODE8_F, C1_CODE16_F, C1_CODE31_F);
        c2   = at_code(code, C2_CODE0_F, C2_CODE8_F, C2_CODE16_F, C2_CODE31_F) + CIN_F;
        gain = GAIN;
        rout = ROUT_OHM;
    end

    // Pole frequency and Q
    real w0;
    real f0_hz;
    real q;

    always @* begin
        w0    = 1.0 / $sqrt(r1 * r2 * c1 * c2 + (r1 + r2) * c2 * rout * c1);
        f0_hz = w0 / (2.0 * 3.141592653589793);
        q     = 1.0 / (w0 * ((r1 + r2) * c2 + r1 * c1 * (1.0 - gain) + rout * c1));
    end

    // Follower
    real x_state;
    real follower_out;

    assefil_buffer #(.GAIN (GAIN), .CUBIC (CUBIC)) follower (
        .follower_in  (x_state),
        .follower_out (follower_out)
    );

    // State and previous inputs
    real q_state;
    real vin_last;
    real n_last;

    initial begin
        x_state     = 0.0;
        q_state     = 0.0;
        vin_last    = 0.0;
        n_last      = 0.0;
        section_out = 0.0;
    end

    // Trapezoidal step
    real g_sum, alpha, beta, gamma, tau2, tauo;
    real a11, a12, a21, a22, b1, b2, n1, n2;
    real m11, m12, m21, m22, det;
    real p11, p12, p21, p22;
    real rhs1, rhs2, n_now, vin;

    always @(posedge tick) begin
        vin   = section_in;
        g_sum = 1.0 / r1 + 1.0 / r2 + 1.0 / rout;
        alpha = 1.0 / (r1 * g_sum);
        beta  = (1.0 / r2 + gain / rout) / g_sum;
        gamma = 1.0 / (rout * g_sum);
        tau2  = r2 * c2;
        tauo  = rout * c1;

        a11 = (beta - 1.0) / tau2;   a12 = gamma / tau2;
        a21 = (beta - gain) / tauo;  a22 = (gamma - 1.0) / tauo;
        b1  = alpha / tau2;          b2  = alpha / tauo;
        n1  = gamma / tau2;          n2  = (gamma - 1.0) / tauo;

        // (I - hA/2)^-1 and (I + hA/2)
        m11 = 1.0 - 0.5 * STEP_S * a11;  m12 = -0.5 * STEP_S * a12;
        m21 = -0.5 * STEP_S * a21;       m22 = 1.0 - 0.5 * STEP_S * a22;
        det = m11 * m22 - m12 * m21;
        p11 = 1.0 + 0.5 * STEP_S * a11;  p12 = 0.5 * STEP_S * a12;
        p21 = 0.5 * STEP_S * a21;        p22 = 1.0 + 0.5 * STEP_S * a22;

        // cubic part of the follower, from the present state
        n_now = follower_out - gain * x_state;
        rhs1  = p11 * x_state + p12 * q_state
              + 0.5 * STEP_S * (b1 * (vin + vin_last) + n1 * (n_now + n_last));
        rhs2  = p21 * x_state + p22 * q_state
              + 0.5 * STEP_S * (b2 * (vin + vin_last) + n2 * (n_now + n_last));

        x_state  = ( m22 * rhs1 - m12 * rhs2) / det;
        q_state  = (-m21 * rhs1 + m11 * rhs2) / det;
        vin_last = vin;
        n_last   = n_now;

        // o = a - q
        section_out = alpha * vin + beta * x_state + (gamma - 1.0) * q_state + gamma * n_now;
    end

endmodule
