// ============================================================================
// cal_sar_cosim.sv
// Vector wrapper of cal_sar for ngspice d_cosim
// ============================================================================

// vlnggen lists ports in Verilator's order, not the source's, so the ports
// are one input and one output vector. d_cosim maps its first node to the
// MSB:
//   instance inputs  [clk rst_n cmp]
//   instance outputs [code4 code3 code2 code1 code0 charge strobe_en done]
module cal_sar_cosim (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

    cal_sar search (
        .clk       (inputs[2]),
        .rst_n     (inputs[1]),
        .cmp       (inputs[0]),
        .code      (outputs[7:3]),
        .charge    (outputs[2]),
        .strobe_en (outputs[1]),
        .done      (outputs[0])
    );

endmodule
