// ============================================================================
// assefil_model.sv
// Real-number model of the self-trimming filter
// ============================================================================

`timescale 1ns / 1fs

// The search and the replica trim the code from reset on the 52 MHz clock,
// as the circuit does, and the filter steps on its own tick throughout, so
// the banks follow the code lines during the search as well. The default
// parameters are typical values; a bench gives those of its corner.
module assefil_model #(
    // replica and comparator
    parameter real SUPPLY_V         = 1.8,
    parameter real THRESHOLD_V      = assefil_threshold::threshold_voltage(SUPPLY_V,
                                          assefil_threshold::REFERENCE_V,
                                          assefil_threshold::TOP_UNITS,
                                          assefil_threshold::BOTTOM_UNITS,
                                          assefil_threshold::REFERENCE_UNITS),
    parameter real RESISTANCE       = 9.6e3,
    parameter real FIXED_F          = 1.0e-12,
    parameter real UNIT_F           = 45.0e-15,
    parameter real BIT0_F           = UNIT_F,
    parameter real BIT1_F           = 2.0 * UNIT_F,
    parameter real BIT2_F           = 4.0 * UNIT_F,
    parameter real BIT3_F           = 8.0 * UNIT_F,
    parameter real BIT4_F           = 16.0 * UNIT_F,
    parameter real OFFSET_V         = 0.0,
    parameter real RELEASE_NS       = 0.36,
    parameter real STROBE_NS        = 0.30,
    parameter real DECISION_NS      = 0.4,

    // S1
    parameter real S1_R1_OHM        = 3546.0,
    parameter real S1_R2_OHM        = 3496.0,
    parameter real S1_C1_CODE0_F    = 0.37e-12,
    parameter real S1_C1_CODE8_F    = 0.48e-12,
    parameter real S1_C1_CODE16_F   = 0.59e-12,
    parameter real S1_C1_CODE31_F   = 0.80e-12,
    parameter real S1_C2_CODE0_F    = 0.20e-12,
    parameter real S1_C2_CODE8_F    = 0.31e-12,
    parameter real S1_C2_CODE16_F   = 0.42e-12,
    parameter real S1_C2_CODE31_F   = 0.63e-12,
    parameter real S1_GAIN          = 0.961,
    parameter real S1_ROUT_OHM      = 114.0,
    parameter real S1_CIN_F         = 70.0e-15,
    parameter real S1_CUBIC         = 0.0,
    parameter real S1_QUINTIC            = 0.0,
    parameter real S1_SEPTIC             = 0.0,
    parameter real S1_PAIR_CUBIC         = 0.0,
    parameter real S1_PAIR_QUINTIC       = 0.0,
    parameter real S1_CROSSING_CODE0_HZ  = 1.0e9,
    parameter real S1_CROSSING_CODE31_HZ = 1.0e9,
    parameter real S1_SWITCH_OHM         = 1000.0,
    parameter real S1_SWITCH_SLOPE       = 0.0,
    parameter real S1_SWITCH_CURVE       = 0.0,

    // S2
    parameter real S2_R1_OHM        = 3496.0,
    parameter real S2_R2_OHM        = 3496.0,
    parameter real S2_C1_CODE0_F    = 0.57e-12,
    parameter real S2_C1_CODE8_F    = 0.73e-12,
    parameter real S2_C1_CODE16_F   = 0.91e-12,
    parameter real S2_C1_CODE31_F   = 1.22e-12,
    parameter real S2_C2_CODE0_F    = 0.11e-12,
    parameter real S2_C2_CODE8_F    = 0.19e-12,
    parameter real S2_C2_CODE16_F   = 0.27e-12,
    parameter real S2_C2_CODE31_F   = 0.41e-12,
    parameter real S2_GAIN          = 0.961,
    parameter real S2_ROUT_OHM      = 114.0,
    parameter real S2_CIN_F         = 93.0e-15,
    parameter real S2_CUBIC         = 0.0,
    parameter real S2_QUINTIC            = 0.0,
    parameter real S2_SEPTIC             = 0.0,
    parameter real S2_PAIR_CUBIC         = 0.0,
    parameter real S2_PAIR_QUINTIC       = 0.0,
    parameter real S2_CROSSING_CODE0_HZ  = 1.0e9,
    parameter real S2_CROSSING_CODE31_HZ = 1.0e9,
    parameter real S2_SWITCH_OHM         = 1000.0,
    parameter real S2_SWITCH_SLOPE       = 0.0,
    parameter real S2_SWITCH_CURVE       = 0.0,

    // S3
    parameter real S3_R1_OHM        = 874.0,
    parameter real S3_R2_OHM        = 874.0,
    parameter real S3_C1_CODE0_F    = 5.6e-12,
    parameter real S3_C1_CODE8_F    = 6.8e-12,
    parameter real S3_C1_CODE16_F   = 8.5e-12,
    parameter real S3_C1_CODE31_F   = 11.9e-12,
    parameter real S3_C2_CODE0_F    = 0.13e-12,
    parameter real S3_C2_CODE8_F    = 0.31e-12,
    parameter real S3_C2_CODE16_F   = 0.41e-12,
    parameter real S3_C2_CODE31_F   = 0.59e-12,
    parameter real S3_GAIN          = 0.959,
    parameter real S3_ROUT_OHM      = 26.0,
    parameter real S3_CIN_F         = 362.0e-15,
    parameter real S3_CUBIC         = 0.0,
    parameter real S3_QUINTIC            = 0.0,
    parameter real S3_SEPTIC             = 0.0,
    parameter real S3_PAIR_CUBIC         = 0.0,
    parameter real S3_PAIR_QUINTIC       = 0.0,
    parameter real S3_CROSSING_CODE0_HZ  = 1.0e9,
    parameter real S3_CROSSING_CODE31_HZ = 1.0e9,
    parameter real S3_SWITCH_OHM         = 1000.0,
    parameter real S3_SWITCH_SLOPE       = 0.0,
    parameter real S3_SWITCH_CURVE       = 0.0,

    // 64 steps in a clock period, 16 in a 208 MS/s sample
    parameter real STEP_NS          = 1000.0 / (52.0 * 64.0)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        source,      // differential, at the 50 Ohm sources
    output real        filter_out,  // differential
    output logic [4:0] code,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Filter tick
    // ------------------------------------------------------------------------
    logic tick;

    initial tick = 1'b0;
    always #(STEP_NS / 2.0) tick = ~tick;

    // ------------------------------------------------------------------------
    // Clock gate
    // ------------------------------------------------------------------------
    // done stops the search's and the calibrator's clock, as the top level's
    // latch gate does.
    logic clk_gated;

    assign clk_gated = clk & ~done;

    // ------------------------------------------------------------------------
    // Search and replica
    // ------------------------------------------------------------------------
    logic charge;
    logic strobe_en;
    logic cmp;

    cal_sar search (
        .clk       (clk_gated),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .code      (code),
        .charge    (charge),
        .strobe_en (strobe_en),
        .done      (done)
    );

    assefil_replica #(
        .SUPPLY_V    (SUPPLY_V),
        .THRESHOLD_V (THRESHOLD_V),
        .RESISTANCE  (RESISTANCE),
        .FIXED_F     (FIXED_F),
        .UNIT_F      (UNIT_F),
        .BIT0_F      (BIT0_F),
        .BIT1_F      (BIT1_F),
        .BIT2_F      (BIT2_F),
        .BIT3_F      (BIT3_F),
        .BIT4_F      (BIT4_F),
        .OFFSET_V    (OFFSET_V),
        .RELEASE_NS  (RELEASE_NS),
        .STROBE_NS   (STROBE_NS),
        .DECISION_NS (DECISION_NS)
    ) replica (
        .clk       (clk_gated),
        .charge    (charge),
        .strobe_en (strobe_en),
        .code      (code),
        .cmp       (cmp)
    );

    // ------------------------------------------------------------------------
    // Filter
    // ------------------------------------------------------------------------
    assefil_filter #(
        .S1_R1_OHM        (S1_R1_OHM),
        .S1_R2_OHM        (S1_R2_OHM),
        .S1_C1_CODE0_F    (S1_C1_CODE0_F),
        .S1_C1_CODE8_F    (S1_C1_CODE8_F),
        .S1_C1_CODE16_F   (S1_C1_CODE16_F),
        .S1_C1_CODE31_F   (S1_C1_CODE31_F),
        .S1_C2_CODE0_F    (S1_C2_CODE0_F),
        .S1_C2_CODE8_F    (S1_C2_CODE8_F),
        .S1_C2_CODE16_F   (S1_C2_CODE16_F),
        .S1_C2_CODE31_F   (S1_C2_CODE31_F),
        .S1_GAIN          (S1_GAIN),
        .S1_ROUT_OHM      (S1_ROUT_OHM),
        .S1_CIN_F         (S1_CIN_F),
        .S1_CUBIC         (S1_CUBIC),
        .S1_QUINTIC            (S1_QUINTIC),
        .S1_SEPTIC             (S1_SEPTIC),
        .S1_PAIR_CUBIC         (S1_PAIR_CUBIC),
        .S1_PAIR_QUINTIC       (S1_PAIR_QUINTIC),
        .S1_CROSSING_CODE0_HZ  (S1_CROSSING_CODE0_HZ),
        .S1_CROSSING_CODE31_HZ (S1_CROSSING_CODE31_HZ),
        .S1_SWITCH_OHM         (S1_SWITCH_OHM),
        .S1_SWITCH_SLOPE       (S1_SWITCH_SLOPE),
        .S1_SWITCH_CURVE       (S1_SWITCH_CURVE),
        .S2_R1_OHM        (S2_R1_OHM),
        .S2_R2_OHM        (S2_R2_OHM),
        .S2_C1_CODE0_F    (S2_C1_CODE0_F),
        .S2_C1_CODE8_F    (S2_C1_CODE8_F),
        .S2_C1_CODE16_F   (S2_C1_CODE16_F),
        .S2_C1_CODE31_F   (S2_C1_CODE31_F),
        .S2_C2_CODE0_F    (S2_C2_CODE0_F),
        .S2_C2_CODE8_F    (S2_C2_CODE8_F),
        .S2_C2_CODE16_F   (S2_C2_CODE16_F),
        .S2_C2_CODE31_F   (S2_C2_CODE31_F),
        .S2_GAIN          (S2_GAIN),
        .S2_ROUT_OHM      (S2_ROUT_OHM),
        .S2_CIN_F         (S2_CIN_F),
        .S2_CUBIC         (S2_CUBIC),
        .S2_QUINTIC            (S2_QUINTIC),
        .S2_SEPTIC             (S2_SEPTIC),
        .S2_PAIR_CUBIC         (S2_PAIR_CUBIC),
        .S2_PAIR_QUINTIC       (S2_PAIR_QUINTIC),
        .S2_CROSSING_CODE0_HZ  (S2_CROSSING_CODE0_HZ),
        .S2_CROSSING_CODE31_HZ (S2_CROSSING_CODE31_HZ),
        .S2_SWITCH_OHM         (S2_SWITCH_OHM),
        .S2_SWITCH_SLOPE       (S2_SWITCH_SLOPE),
        .S2_SWITCH_CURVE       (S2_SWITCH_CURVE),
        .S3_R1_OHM        (S3_R1_OHM),
        .S3_R2_OHM        (S3_R2_OHM),
        .S3_C1_CODE0_F    (S3_C1_CODE0_F),
        .S3_C1_CODE8_F    (S3_C1_CODE8_F),
        .S3_C1_CODE16_F   (S3_C1_CODE16_F),
        .S3_C1_CODE31_F   (S3_C1_CODE31_F),
        .S3_C2_CODE0_F    (S3_C2_CODE0_F),
        .S3_C2_CODE8_F    (S3_C2_CODE8_F),
        .S3_C2_CODE16_F   (S3_C2_CODE16_F),
        .S3_C2_CODE31_F   (S3_C2_CODE31_F),
        .S3_GAIN          (S3_GAIN),
        .S3_ROUT_OHM      (S3_ROUT_OHM),
        .S3_CIN_F         (S3_CIN_F),
        .S3_CUBIC         (S3_CUBIC),
        .S3_QUINTIC            (S3_QUINTIC),
        .S3_SEPTIC             (S3_SEPTIC),
        .S3_PAIR_CUBIC         (S3_PAIR_CUBIC),
        .S3_PAIR_QUINTIC       (S3_PAIR_QUINTIC),
        .S3_CROSSING_CODE0_HZ  (S3_CROSSING_CODE0_HZ),
        .S3_CROSSING_CODE31_HZ (S3_CROSSING_CODE31_HZ),
        .S3_SWITCH_OHM         (S3_SWITCH_OHM),
        .S3_SWITCH_SLOPE       (S3_SWITCH_SLOPE),
        .S3_SWITCH_CURVE       (S3_SWITCH_CURVE),
        .STEP_NS          (STEP_NS)
    ) filter (
        .tick       (tick),
        .code       (code),
        .source     (source),
        .filter_out (filter_out)
    );

endmodule
