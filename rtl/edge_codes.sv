module edge_codes (
    input  logic        ref_buf,
    input  logic        rst_n,
    input  logic [11:0] a_rise,
    input  logic [11:0] b_rise,
    input  logic [11:0] a_fall,
    input  logic [11:0] b_fall,
    input  logic [11:0] detector_code,
    output logic [22:0] ar,
    output logic [22:0] br,
    output logic [22:0] af,
    output logic [22:0] bf,
    output logic [22:0] d
);

    logic [22:0] ar_lines, br_lines;

    // the fall and detector lines are decoded from the dpa's clk_logic registers, so they
    // change right after clk_logic rises and the detector keeps its one-cycle decision loop
    dtc_code decode_ar (.code(a_rise), .lines(ar_lines));
    dtc_code decode_br (.code(b_rise), .lines(br_lines));
    dtc_code decode_af (.code(a_fall), .lines(af));
    dtc_code decode_bf (.code(b_fall), .lines(bf));
    dtc_code decode_d (.code(detector_code), .lines(d));

    // timing exception: rise lines are retimed on ref_buf falling, while the rise ramps are idle
    always_ff @(negedge ref_buf or negedge rst_n)
        if (!rst_n) begin
            ar <= '0;
            br <= '0;
        end else begin
            ar <= ar_lines;
            br <= br_lines;
        end

endmodule
