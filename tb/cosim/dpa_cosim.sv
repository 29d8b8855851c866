`timescale 1ps / 1ps

module dpa_cosim #(
    parameter logic [11:0] PRESET_A_RISE = 12'd220,
    parameter logic [11:0] PRESET_B_RISE = 12'd1640,
    parameter logic [11:0] PRESET_A_FALL = 12'd220,
    parameter logic [11:0] PRESET_B_FALL = 12'd1640,
    parameter logic [11:0] PRESET_DETECTOR = 12'd1600,
    parameter bit PRESET_TRACKING = 1'b0,
    parameter logic [7:0] CYCLES_PER_SELECT = 8'd16,
    parameter logic [2:0] FINE_GEAR = 3'd5,
    // register defaults of r (0.848, 8 fractional bits) and K of the start read
    parameter logic [9:0] RATIO = 10'd217,
    parameter logic [11:0] MEAN_ADDEND = 12'd560
) (
    input  logic [4:0]  in,
    output logic [1:0]  select,
    output logic [22:0] d,
    output logic [22:0] ar,
    output logic [22:0] af,
    output logic [22:0] br,
    output logic [22:0] bf,
    output logic [1:0]  status
);

    // the Icarus bridge of d_cosim carries at most 32 bits a port, so the outputs
    // are split in ports that it concatenates in this order, most significant bit first
    logic clk_logic, ref_buf, early, rst_n, enable;
    logic [11:0] detector_code, a_rise, b_rise, a_fall, b_fall;
    logic converged, range_exhausted;

    assign {clk_logic, ref_buf, early, rst_n, enable} = in;
    assign status = {converged, range_exhausted};

    dpa #(
        .RESET_A_RISE(PRESET_A_RISE), .RESET_B_RISE(PRESET_B_RISE),
        .RESET_A_FALL(PRESET_A_FALL), .RESET_B_FALL(PRESET_B_FALL),
        .RESET_DETECTOR(PRESET_DETECTOR)
    ) logic_core (
        .clk_logic, .rst_n, .enable,
        .start_in_tracking(PRESET_TRACKING),
        .default_a_rise(PRESET_A_RISE), .default_b_rise(PRESET_B_RISE),
        .default_a_fall(PRESET_A_FALL), .default_b_fall(PRESET_B_FALL),
        .default_detector(PRESET_DETECTOR),
        .cycles_per_select(CYCLES_PER_SELECT), .fine_gear(FINE_GEAR), .ratio(RATIO), .mean_addend(MEAN_ADDEND),
        .early, .read_request(1'b0),
        .select, .detector_code, .a_rise, .b_rise, .a_fall, .b_fall,
        .read_t0(), .read_t1(), .read_t2(), .read_t3(), .read_busy(), .read_done(),
        .converged, .range_exhausted
    );

    edge_codes lines (
        .ref_buf, .rst_n, .a_rise, .b_rise, .a_fall, .b_fall, .detector_code,
        .ar, .br, .af, .bf, .d
    );

endmodule
