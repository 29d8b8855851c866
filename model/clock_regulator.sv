`timescale 1ns / 1fs

// supply and its ripple, and the regulated clock rail that follows it by the rejection
module clock_regulator_model #(
    parameter real VDD = 1.2,
    parameter real RATIO = 0.87,
    parameter real REJECTION_DB = 29.0,
    parameter real RIPPLE = 0.0,
    parameter real RIPPLE_HZ = 5.0e6,
    parameter real TICK = 0.1
) (
    output real vdd_error,
    output real vdd_quadrature,
    output real vdd_clk_error
);

    localparam real TWO_PI = 6.283185307179586;

    real time_s;

    // rails, read by the benches
    /* verilator lint_off UNUSEDSIGNAL */
    real vdd, vdd_clk;
    /* verilator lint_on UNUSEDSIGNAL */

    initial begin
        vdd = VDD;
        vdd_clk = RATIO * VDD;
        vdd_error = 0.0;
        vdd_quadrature = 0.0;
        vdd_clk_error = 0.0;
    end

    // the ripple is a sine on vdd, and vdd_clk carries it less the rejection; its quadrature, a
    // quarter period ahead, lets a block answer the ripple with a phase
    always #(TICK) begin
        time_s = $realtime * 1.0e-9;
        vdd_error = RIPPLE * $sin(TWO_PI * RIPPLE_HZ * time_s);
        vdd_quadrature = RIPPLE * $cos(TWO_PI * RIPPLE_HZ * time_s);
        vdd = VDD + vdd_error;
        vdd_clk_error = vdd_error * 10.0 ** (-REJECTION_DB / 20.0);
        vdd_clk = RATIO * VDD + vdd_clk_error;
    end

endmodule
