`timescale 1ns / 1fs

// pump current into vtune, in A: up charges vtune, down discharges it
module charge_pump_model #(
    parameter real CURRENT = 200.0e-6,
    parameter real MISMATCH = 0.0041,
    parameter real LEAKAGE = 0.0,
    parameter real SUPPLY_PER_V = 0.19
) (
    input  logic up,
    input  logic dn,
    input  real  vdd_error,
    output real  current
);

    real scale;

    initial current = LEAKAGE;

    // mismatch is up less down over their mean; the supply moves both sources together
    always @(up or dn or vdd_error) begin
        scale = CURRENT * (1.0 + SUPPLY_PER_V * vdd_error);
        current = LEAKAGE;
        if (up)
            current += scale * (1.0 + 0.5 * MISMATCH);
        if (dn)
            current -= scale * (1.0 - 0.5 * MISMATCH);
    end

endmodule
