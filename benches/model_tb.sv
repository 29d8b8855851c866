`timescale 1ns / 1fs

// the bench compiles a file ahead of this one that defines the fitted parameters
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module model_tb;

    localparam real REF_PERIOD = 6.4;

    real duty = 0.5;
    real stop_us = 3.0;
    real record_us = 2.0;
    real step_at_us = -1.0;
    real step_ps = 0.0;
    real vtune_start = 0.6;
    real phase_start = 0.0;
    real first_edge = 1.0;
    real release_ns = 1.0;
    int band_code = 16;
    int codes [5];

    logic reference = 1'b0;
    logic [4:0] band;
    logic pump_enable = 1'b0;
    logic guard_clear = 1'b0;
    logic ref_x4, fb, clk_logic, clk_count, early, guard_tripped, clk_out;

    pll_model #(`MODEL_PARAMETERS) dut (
        .\ref (reference), .band, .vtune_hold(1'b0), .pump_enable, .guard_arm(1'b0), .guard_clear,
        .a_rise(12'(codes[0])), .b_rise(12'(codes[1])), .a_fall(12'(codes[2])),
        .b_fall(12'(codes[3])), .detector_code(12'(codes[4])), .select(2'd0),
        .output_enable(1'b1), .ref_x4, .fb, .clk_logic, .clk_count, .early, .guard_tripped,
        .clk_out
    );

    `include "plusargs.svh"

    int edges_file, phase_file;

    // start state: vtune and the oscillator phase as given, pump released at once
    initial begin
        string name [5];
        name = '{"a_rise", "b_rise", "a_fall", "b_fall", "detector"};
        duty = real_arg("duty", 0.5);
        stop_us = real_arg("stop_us", 3.0);
        record_us = real_arg("record_us", 2.0);
        step_at_us = real_arg("step_at_us", -1.0);
        step_ps = real_arg("step_ps", 0.0);
        vtune_start = real_arg("vtune", 0.6);
        phase_start = real_arg("phase", 0.0);
        first_edge = real_arg("first_ns", 1.0);
        release_ns = real_arg("release_ns", 1.0);
        band_code = int_arg("band");
        band = 5'(band_code);
        foreach (name[i])
            codes[i] = int_arg({"code_", name[i]});
        dut.filter.vtune = vtune_start;
        dut.filter.vzero = vtune_start;
        dut.filter.vctrl = vtune_start;
        // half cycle k falls at phase k / 2 with k from 1, so a negative start phase holds the
        // first edge back by whole cycles as well, which the dividers then carry to fb
        dut.oscillator.phase = phase_start;
        dut.oscillator.next_half = (phase_start < 0.0) ? 64'sd1 : longint'($ceil(2.0 * phase_start + 1.0e-9));
        edges_file = $fopen("edges.txt", "w");
        phase_file = $fopen("phase.txt", "w");
        $fdisplay(phase_file, "time phase");
        #(release_ns - 0.5) guard_clear = 1'b1;
        #0.5 guard_clear = 1'b0;
        pump_enable = 1'b1;
    end

    // reference, whose rises from step_at_us on come step_ps later
    initial begin
        bit stepped;
        stepped = 1'b0;
        #(first_edge);
        forever begin
            if (step_at_us >= 0.0 && !stepped && $realtime >= step_at_us * 1.0e3) begin
                stepped = 1'b1;
                #(step_ps * 1.0e-3);
            end
            reference = 1'b1;
            #(duty * REF_PERIOD);
            reference = 1'b0;
            #((1.0 - duty) * REF_PERIOD);
        end
    end

    // edge times in ns, and the oscillator phase in cycles at every tick of the record
    always @(posedge ref_x4) $fdisplay(edges_file, "r %0.6f", $realtime);
    always @(posedge fb) $fdisplay(edges_file, "f %0.6f", $realtime);
    always @(posedge clk_out) if ($realtime >= record_us * 1.0e3) $fdisplay(edges_file, "o %0.6f", $realtime);

    always @(dut.oscillator.phase)
        if ($realtime >= record_us * 1.0e3)
            $fdisplay(phase_file, "%0.6f %0.9f", $realtime, dut.oscillator.phase);

    initial begin
        #(stop_us * 1.0e3);
        $fclose(edges_file);
        $fclose(phase_file);
        $display("vtune_end = %0.6f", dut.vtune);
        $display("frequency_end_hz = %0.6e", dut.frequency_hz);
        $display("pfd_error_end_ps = %0.4f", dut.pfd_error_s * 1.0e12);
        $finish;
    end

endmodule
