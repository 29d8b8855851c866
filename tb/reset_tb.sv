`timescale 1ns / 1ps

module reset_tb;

    logic ref_buf = 1'b0;
    logic clk_logic = 1'b0;
    logic rst_n = 1'b1;
    logic enable = 1'b0;
    logic start_in_tracking = 1'b0;
    logic read_request = 1'b0;
    logic early = 1'b0;

    logic [1:0] select;
    logic [11:0] detector_code, a_rise, b_rise, a_fall, b_fall;
    logic [11:0] read_t0, read_t1, read_t2, read_t3;
    logic read_busy, read_done, converged, range_exhausted;
    logic [22:0] ar, br, af, bf, d;

    dpa dut (
        .clk_logic, .rst_n, .enable, .start_in_tracking,
        .default_a_rise(12'd220), .default_b_rise(12'd1640),
        .default_a_fall(12'd220), .default_b_fall(12'd1640),
        .default_detector(12'd1600), .cycles_per_select(8'd16), .fine_gear(3'd5),
        .ratio(10'd217), .mean_addend(12'd560),
        .early, .read_request,
        .select, .detector_code, .a_rise, .b_rise, .a_fall, .b_fall,
        .read_t0, .read_t1, .read_t2, .read_t3, .read_busy, .read_done,
        .converged, .range_exhausted
    );

    edge_codes lines (
        .ref_buf, .rst_n, .a_rise, .b_rise, .a_fall, .b_fall, .detector_code,
        .ar, .br, .af, .bf, .d
    );

    // the whole logic, with the guard up tripped as the pfd's latch comes up
    logic clk_count = 1'b0;
    logic [4:0] reg_addr = '0;
    logic [15:0] reg_rdata;
    logic [4:0] band;
    logic vtune_hold, pump_enable, guard_arm, guard_clear, output_enable, locked, alarm;
    logic [11:0] top_a_rise, top_b_rise, top_a_fall, top_b_fall, top_detector_code;
    logic [1:0] top_select;

    eskquad_logic top (
        .clk_logic, .clk_count, .rst_n, .reg_addr, .reg_wdata(16'd0), .reg_write(1'b0),
        .reg_rdata, .band, .vtune_hold, .pump_enable, .guard_arm, .guard_clear,
        .guard_tripped(1'b1), .a_rise(top_a_rise), .b_rise(top_b_rise), .a_fall(top_a_fall),
        .b_fall(top_b_fall), .detector_code(top_detector_code), .select(top_select), .early,
        .output_enable, .locked, .alarm
    );

    always #3.2 ref_buf = ~ref_buf;
    always #3.1 clk_count = ~clk_count;

    always @(posedge ref_buf)
        clk_logic <= #0.2 ~clk_logic;

    always @(posedge clk_logic)
        early <= #5.0 ~early;

    int unknown_outputs = 0;

    task automatic count_unknown(input string when);
        logic [228:0] outputs;
        logic [89:0] top_outputs;
        int found = 0;
        outputs = {select, detector_code, a_rise, b_rise, a_fall, b_fall,
                   read_t0, read_t1, read_t2, read_t3, read_busy, read_done, converged,
                   range_exhausted, ar, br, af, bf, d};
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                found++;
        top_outputs = {reg_rdata, band, vtune_hold, pump_enable, guard_arm, guard_clear,
                       top_a_rise, top_b_rise, top_a_fall, top_b_fall, top_detector_code,
                       top_select, output_enable, locked, alarm};
        foreach (top_outputs[i])
            if ($isunknown(top_outputs[i]))
                found++;
        if (found != 0)
            $display("%0d unknown output bits %s", found, when);
        unknown_outputs += found;
    endtask

    // reset asserted before the first clock edge
    initial begin
        #0.5 rst_n = 1'b0;
        #0.5;
        count_unknown("during reset");
        repeat (4) @(posedge clk_logic);
        #1.0 rst_n = 1'b1;
        count_unknown("at reset release");
        repeat (4) @(posedge clk_logic);
        #1.0;
        count_unknown("idle after reset");

        // every register address of the top
        for (int address = 0; address < 32; address++) begin
            reg_addr = 5'(address);
            #0.1;
            count_unknown($sformatf("reading register %0d", address));
        end
        reg_addr = '0;

        enable = 1'b1;
        repeat (60) @(posedge clk_logic);
        #1.0;
        count_unknown("after the start read");
        repeat (40) @(posedge clk_logic);
        #1.0;
        count_unknown("tracking");
        repeat (200) @(posedge clk_logic);
        #1.0;
        count_unknown("in the band search");

        read_request = 1'b1;
        @(posedge clk_logic);
        #1.0 read_request = 1'b0;
        repeat (4) @(posedge clk_logic);
        #1.0;
        count_unknown("during a monitor read");

        rst_n = 1'b0;
        #1.0;
        count_unknown("in a second reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
