`timescale 1ns / 1fs

// cml divide-by-2, the divide-by-5 retimed on it, and the output divide-by-4
module dividers_model #(
    parameter real FEEDBACK_DELAY = 0.25,
    parameter real FEEDBACK_PS_PER_MV = 0.6,
    parameter real OUTPUT_DIVIDE_DELAY = 0.05
) (
    input  logic osc,
    input  real  vdd_clk_error,
    output logic fb,
    output logic clk_count,
    output logic div8
);

    logic div2 = 1'b0;
    logic div4 = 1'b0;
    int count = 0;
    int fb_count = 0;
    real shift;

    initial begin
        fb = 1'b0;
        clk_count = 1'b0;
        div8 = 1'b0;
    end

    always @(posedge osc)
        div2 = ~div2;

    // fb is high for two of every five div2 cycles; its last stage sits on vdd_clk
    always @(posedge div2) begin
        count = (count == 4) ? 0 : count + 1;
        shift = FEEDBACK_DELAY + FEEDBACK_PS_PER_MV * vdd_clk_error;
        if (count == 0)
            fb <= #(shift) 1'b1;
        else if (count == 2)
            fb <= #(shift) 1'b0;
    end

    always @(posedge fb) begin
        fb_count = (fb_count == 1) ? 0 : fb_count + 1;
        if (fb_count == 0)
            clk_count = ~clk_count;
    end

    always @(posedge div2)
        div4 = ~div4;

    always @(posedge div4)
        div8 <= #(OUTPUT_DIVIDE_DELAY) ~div8;

endmodule
