// ============================================================================
// cal_sar_bench.sv
// Logic bench wrapper that primes d_cosim's output state
// ============================================================================

// d_cosim keeps the last value of each output in event state that it never
// initialises, and drops an output's first change when that stale value
// happens to equal it. Every output is therefore driven high until the
// first clock edge and low after it, both within reset, so that each line's
// stored value is written before the search starts. Ports as in
// cal_sar_cosim.
module cal_sar_bench (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

    logic [7:0] search_outputs;
    logic       primed = 1'b0;

    cal_sar_cosim search (
        .inputs  (inputs),
        .outputs (search_outputs)
    );

    // Priming
    always_ff @(posedge inputs[2]) primed <= 1'b1;

    assign outputs = primed ? search_outputs : 8'hff;

endmodule
