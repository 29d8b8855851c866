`timescale 1ns / 1fs

// logic clock from the reference receiver, ref divided by two
module reference_buffer_model #(
    parameter real DELAY = 0.2
) (
    input  logic ref_in,
    output logic clk_logic
);

    initial clk_logic = 1'b0;

    always @(posedge ref_in)
        clk_logic <= #(DELAY) ~clk_logic;

endmodule
