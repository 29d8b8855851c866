`timescale 1ns / 1fs

// constant-slope dtc: ramps while in differs from out, drops a pulse shorter than its delay
module dtc_model (
    input  logic        in,
    input  logic [22:0] rise_lines,
    input  logic [22:0] fall_lines,
    output logic        out
);

    // delay against code, in ns, as points joined by straight lines and extended past the ends
    int points_rise = 2;
    int points_fall = 2;
    real code_rise [8] = '{0.0, 4095.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real delay_rise [8] = '{0.2, 3.476, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real code_fall [8] = '{0.0, 4095.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real delay_fall [8] = '{0.2, 3.476, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};

    function automatic int code_of(input logic [22:0] lines);
        int ones = 0;
        for (int k = 0; k < 15; k++)
            if (lines[8 + k])
                ones++;
        return ones * 256 + int'(lines[7:0]);
    endfunction

    function automatic real rise_ns(input real code);
        int k = 0;
        while (k < points_rise - 2 && code > code_rise[k + 1])
            k++;
        return delay_rise[k] + (code - code_rise[k]) * (delay_rise[k + 1] - delay_rise[k])
               / (code_rise[k + 1] - code_rise[k]);
    endfunction

    function automatic real fall_ns(input real code);
        int k = 0;
        while (k < points_fall - 2 && code > code_fall[k + 1])
            k++;
        return delay_fall[k] + (code - code_fall[k]) * (delay_fall[k + 1] - delay_fall[k])
               / (code_fall[k + 1] - code_fall[k]);
    endfunction

    function automatic real delay_ns(input bit rising);
        if (rising)
            return rise_ns(real'(code_of(rise_lines)));
        return fall_ns(real'(code_of(fall_lines)));
    endfunction

    initial out = 1'b0;

    // each input edge starts a ramp; a ramp whose input has moved again is abandoned. The
    // ramp's number arrives by a delayed assignment, because a forked process would read the
    // number of the latest ramp and let an abandoned one end early.
    int ramp = 0;
    int due = 0;

    always @(in) begin
        ramp++;
        if (in !== out)
            due <= #(delay_ns(in)) ramp;
    end

    always @(due)
        if (ramp == due)
            out = in;

endmodule

// both doublers; ref_x4 rising edges follow each qa or qb edge by its fitted path delay
module quadrupler_model (
    input  logic        ref_buf,
    input  logic [22:0] ar,
    input  logic [22:0] af,
    input  logic [22:0] br,
    input  logic [22:0] bf,
    output logic        qa,
    output logic        qb,
    output logic        ref_x4
);

    // qa or qb edge to ref_x4 rising edge, in ns, for edges A, B, C, D
    real path [4] = '{0.4, 0.4, 0.4, 0.4};
    real high_time = 0.55;

    // reference path delay change from the vdd_clk ripple, in ns
    real supply_shift = 0.0;

    dtc_model dtc_a (.in(ref_buf), .rise_lines(ar), .fall_lines(af), .out(qa));
    dtc_model dtc_b (.in(ref_buf), .rise_lines(br), .fall_lines(bf), .out(qb));

    initial ref_x4 = 1'b0;

    task x4_pulse(input logic [1:0] edge_index);
        ref_x4 <= #(path[edge_index] + supply_shift) 1'b1;
        ref_x4 <= #(path[edge_index] + supply_shift + high_time) 1'b0;
    endtask

    always @(posedge qa) x4_pulse(0);
    always @(posedge qb) x4_pulse(1);
    always @(negedge qa) x4_pulse(2);
    always @(negedge qb) x4_pulse(3);

endmodule
