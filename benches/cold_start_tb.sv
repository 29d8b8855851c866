`timescale 1ns / 1fs

// the bench compiles a file ahead of this one that defines the fitted parameters
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS
`endif

module cold_start_tb;

    localparam real REF_PERIOD = 6.4;

    real duty = 0.5;
    real timeout_us = 60.0;
    real released_at = 0.0;

    logic reference = 1'b0;
    logic rst_n = 1'b0;
    logic [4:0] band;
    logic vtune_hold, pump_enable, guard_arm, guard_clear, output_enable, locked, alarm;
    logic logic_hold, logic_pump_enable;
    logic [11:0] a_rise, b_rise, a_fall, b_fall, detector_code;
    logic [1:0] select;
    logic ref_x4, fb, clk_logic, clk_count, early, guard_tripped, clk_out;
    logic [15:0] reg_rdata;

    pll_model #(`MODEL_PARAMETERS) loop (
        .\ref (reference), .band, .vtune_hold, .pump_enable, .guard_arm, .guard_clear, .a_rise,
        .b_rise, .a_fall, .b_fall, .detector_code, .select, .output_enable, .ref_x4, .fb,
        .clk_logic, .clk_count, .early, .guard_tripped, .clk_out
    );

    eskquad_logic logic_top (
        .clk_logic, .clk_count, .rst_n, .reg_addr(5'd0), .reg_wdata(16'd0), .reg_write(1'b0),
        .reg_rdata, .band, .vtune_hold(logic_hold), .pump_enable(logic_pump_enable), .guard_arm,
        .guard_clear, .guard_tripped, .a_rise, .b_rise, .a_fall, .b_fall, .detector_code, .select,
        .early, .output_enable, .locked, .alarm
    );

    // the filter's hold and the pump's enable reach the model as the transistor top level takes
    // them: from the logic where it has the port, and otherwise at the level that the port's
    // absence leaves, no hold and the pump always on
    bit hold_wired = 1'b1, enable_wired = 1'b1;
    bit hold_level = 1'b0, enable_level = 1'b1;

    assign vtune_hold = hold_wired ? logic_hold : hold_level;
    assign pump_enable = enable_wired ? logic_pump_enable : enable_level;

    initial begin
        real value;
        int flag;
        if ($value$plusargs("duty=%f", value))
            duty = value;
        if ($value$plusargs("timeout_us=%f", value))
            timeout_us = value;
        if ($value$plusargs("vtune_hold_wired=%d", flag))
            hold_wired = flag != 0;
        if ($value$plusargs("vtune_hold_level=%d", flag))
            hold_level = flag != 0;
        if ($value$plusargs("pump_enable_wired=%d", flag))
            enable_wired = flag != 0;
        if ($value$plusargs("pump_enable_level=%d", flag))
            enable_level = flag != 0;
    end

    initial begin
        #1.0;
        forever begin
            reference = 1'b1;
            #(duty * REF_PERIOD);
            reference = 1'b0;
            #((1.0 - duty) * REF_PERIOD);
        end
    end

    // reset from power-up, then the time to locked
    initial begin
        #100.0 rst_n = 1'b1;
        released_at = $realtime;
        fork
            begin
                @(posedge locked);
                $display("lock_time_us = %0.4f", ($realtime - released_at) * 1.0e-3);
            end
            begin
                #(timeout_us * 1.0e3);
                $display("# no lock within %0.1f us of reset", timeout_us);
            end
        join_any
        $display("band_locked = %0d", band);
        $display("alarm_at_end = %0d", alarm);
        $display("vtune_at_end = %0.4f", loop.vtune);
        $finish;
    end

endmodule
