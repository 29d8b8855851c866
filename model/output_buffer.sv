`timescale 1ns / 1fs

// cml-to-cmos stage and fabric driver, whose enable is retimed by the divided clock itself
module output_buffer_model #(
    parameter real DELAY = 0.15,
    parameter real PS_PER_MV = 0.6
) (
    input  logic div8,
    input  logic enable,
    input  real  vdd_clk_error,
    output logic clk_out
);

    // the enable changes only while the clock is low, so no runt reaches the fabric
    logic enabled = 1'b0;

    initial clk_out = 1'b0;

    always @(negedge div8)
        enabled = enable;

    always @(div8)
        clk_out <= #(DELAY + PS_PER_MV * vdd_clk_error) div8 & enabled;

endmodule
