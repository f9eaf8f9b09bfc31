// ============================================================================
// model_bench.sv
// Bench of the real-number model: calibration, then a stimulus
// ============================================================================

`timescale 1ns / 1fs

// The model's parameters come from parameters.svh in the run folder, which
// scripts/model.py writes from the block simulations of one corner.
//
//   +stimulus=none              calibration only
//   +stimulus=sine              +frequency=HZ
//   +stimulus=twotone           +tone_low=HZ +tone_high=HZ
//   +stimulus=dac               the two tones held at +sample_rate=HZ
//   +stimulus=comb              +tone_count=N tones at +tone_step=HZ and
//                               its multiples, held at +sample_rate=HZ
//   +amplitude=V                differential peak of each tone
//   +settle_ns=NS +record_ns=NS +output=FILE
//
// The record holds the time from the start of the stimulus in seconds, the
// differential source and the differential output in volts, one step a
// line.
module model_bench;

    localparam real CLOCK_NS   = 1000.0 / 52.0;
    localparam real RELEASE_NS = 5.0;
    localparam int  CYCLE_LIMIT = 200;

    // ------------------------------------------------------------------------
    // Clock and reset, as in the transistor benches
    // ------------------------------------------------------------------------
    logic clk;
    logic rst_n;

    initial begin
        clk = 1'b0;
        #2.0;
        forever begin
            clk = 1'b1;
            #(CLOCK_NS / 2.0);
            clk = 1'b0;
            #(CLOCK_NS / 2.0);
        end
    end

    initial begin
        rst_n = 1'b0;
        #(RELEASE_NS) rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------------
    real        source;
    real        filter_out;
    logic [4:0] code;
    logic       done;

    assefil_model #(
`include "parameters.svh"
    ) model (
        .clk        (clk),
        .rst_n      (rst_n),
        .source     (source),
        .filter_out (filter_out),
        .code       (code),
        .done       (done)
    );

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    localparam real PI = 3.14159265358979;

    localparam int NONE    = 0;
    localparam int SINE    = 1;
    localparam int TWOTONE = 2;
    localparam int DAC     = 3;
    localparam int COMB    = 4;

    string stimulus;
    string output_name;
    int    mode;
    real   frequency, tone_low, tone_high, sample_rate, amplitude, tone_step;
    int    tone_count;
    real   settle_ns, record_ns;
    real   started;
    int    running;

    function automatic real tones(input real at);
        return amplitude * ($sin(2.0 * PI * tone_low * at) + $sin(2.0 * PI * tone_high * at));
    endfunction

    // Newman's phases keep the comb's crest factor low.
    function automatic real comb(input real at);
        real sum;
        sum = 0.0;
        for (int k = 1; k <= tone_count; k++)
            sum += amplitude * $sin(2.0 * PI * k * tone_step * at + PI * (k - 1) * (k - 1) / tone_count);
        return sum;
    endfunction

    // The hold rounds up by a millionth of a sample, so that a step that
    // lands on a sample edge is not held one step too long by rounding.
    function automatic real held(input real at);
        return $floor(at * sample_rate + 1.0e-6) / sample_rate;
    endfunction

    function automatic real wave(input real at);
        case (mode)
            SINE:    return amplitude * $sin(2.0 * PI * frequency * at);
            TWOTONE: return tones(at);
            DAC:     return tones(held(at));
            COMB:    return comb(held(at));
            default: return 0.0;
        endcase
    endfunction

    initial begin
        source  = 0.0;
        running = 0;
        if (!$value$plusargs("stimulus=%s", stimulus))      stimulus    = "none";
        if (!$value$plusargs("frequency=%f", frequency))    frequency   = 1.0e6;
        if (!$value$plusargs("tone_low=%f", tone_low))      tone_low    = 19.0e6;
        if (!$value$plusargs("tone_high=%f", tone_high))    tone_high   = 20.0e6;
        if (!$value$plusargs("sample_rate=%f", sample_rate)) sample_rate = 208.0e6;
        if (!$value$plusargs("amplitude=%f", amplitude))    amplitude   = 0.125;
        if (!$value$plusargs("tone_step=%f", tone_step))    tone_step   = 10.0e6;
        if (!$value$plusargs("tone_count=%d", tone_count))  tone_count  = 6;
        if (!$value$plusargs("settle_ns=%f", settle_ns))    settle_ns   = 200.0;
        if (!$value$plusargs("record_ns=%f", record_ns))    record_ns   = 1000.0;
        if (!$value$plusargs("output=%s", output_name))     output_name = "record.txt";
        if (stimulus == "none")         mode = NONE;
        else if (stimulus == "sine")    mode = SINE;
        else if (stimulus == "twotone") mode = TWOTONE;
        else if (stimulus == "dac")     mode = DAC;
        else if (stimulus == "comb")    mode = COMB;
        else $fatal(1, "unknown stimulus '%s'", stimulus);
    end

    // Inputs change between ticks, as the output is read.
    always @(negedge model.tick) begin
        if (running) source = wave(($realtime - started) * 1.0e-9);
    end

    // ------------------------------------------------------------------------
    // Calibration, then the record
    // ------------------------------------------------------------------------
    int file;

    initial begin
        real done_at;

        fork
            wait (done === 1'b1);
            begin
                #(RELEASE_NS + CYCLE_LIMIT * CLOCK_NS);
                $fatal(1, "done did not rise within %0d cycles", CYCLE_LIMIT);
            end
        join_any
        disable fork;

        done_at = $realtime;
        $display("model_code = %0d", code);
        $display("model_done_cycles = %0d", $rtoi($ceil((done_at - RELEASE_NS) / CLOCK_NS)));
        $display("model_s1_f0_mhz = %.6g", model.filter.s1_positive.f0_hz / 1.0e6);
        $display("model_s1_q = %.6g", model.filter.s1_positive.q);
        $display("model_s2_f0_mhz = %.6g", model.filter.s2_positive.f0_hz / 1.0e6);
        $display("model_s2_q = %.6g", model.filter.s2_positive.q);
        $display("model_s3_f0_mhz = %.6g", model.filter.s3_positive.f0_hz / 1.0e6);
        $display("model_s3_q = %.6g", model.filter.s3_positive.q);

        if (mode != NONE) begin
            file = $fopen(output_name, "w");
            if (file == 0) $fatal(1, "cannot write %s", output_name);

            @(negedge model.tick);
            started = $realtime;
            running = 1;
            #(settle_ns);
            $display("window_start_s = %.9e", settle_ns * 1.0e-9);
            if (mode == TWOTONE || mode == DAC) begin
                $display("tone_low_hz = %.9e", tone_low);
                $display("tone_high_hz = %.9e", tone_high);
            end
            while ($realtime - started < settle_ns + record_ns) begin
                @(negedge model.tick);
                $fwrite(file, "%.12e %.12e %.12e\n", ($realtime - started) * 1.0e-9, source,
                        filter_out);
            end
            $fclose(file);
        end
        $finish;
    end

endmodule
