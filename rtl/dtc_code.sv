module dtc_code (
    input  logic [11:0] code,
    output logic [22:0] lines
);

    // binary cells, then unary cells of 256 steps in thermometer order
    assign lines[7:0] = code[7:0];

    for (genvar k = 0; k < 15; k++) begin : unary
        assign lines[8 + k] = code[11:8] > 4'(k);
    end

endmodule
