`timescale 1ns / 1fs

module logic_unit_tb;

    `include "cases.svh"

    // stand-in for the analog side: bands as a table, an ideal loop, a guard latch
    logic clk_logic = 1'b0;
    logic clk_count = 1'b0;
    logic rst_n = 1'b0;
    logic [4:0] reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic [4:0] band;
    logic vtune_hold, pump_enable, guard_arm, guard_clear, output_enable, locked, alarm;
    logic guard_tripped = 1'b1;
    logic [11:0] a_rise, b_rise, a_fall, b_fall, detector_code;
    logic [1:0] select;
    logic early = 1'b0;

    eskquad_logic dut (
        .clk_logic, .clk_count, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .band, .vtune_hold, .pump_enable, .guard_arm, .guard_clear, .guard_tripped,
        .a_rise, .b_rise, .a_fall, .b_fall, .detector_code, .select, .early,
        .output_enable, .locked, .alarm
    );

    // band table in GHz, falling with the code as the bank adds capacitance
    real band_top = 6.71;
    real band_step = 0.0344;
    bit pump_dead = 1'b0;
    bit reference_running = 1'b1;
    real settle_ns = 1000.0;
    real released_at = -1.0;

    function automatic real band_ghz(input logic [4:0] code);
        return band_top - real'(code) * band_step;
    endfunction

    // the ideal loop holds fb on ref_x4 once it has settled after a release
    function automatic bit loop_settled();
        return pump_enable && !guard_tripped && !pump_dead && !vtune_hold && released_at >= 0.0
               && $realtime - released_at > settle_ns;
    endfunction

    always @(posedge pump_enable or posedge guard_clear)
        released_at = $realtime;

    initial forever begin
        if (loop_settled())
            #3.2;
        else
            #(20.0 / band_ghz(band));
        clk_count = !clk_count;
    end

    initial forever begin
        #6.4;
        if (reference_running)
            clk_logic = !clk_logic;
    end

    // guard latch: comes up tripped, cleared by guard_clear
    always @(posedge clk_logic or posedge guard_clear)
        if (guard_clear)
            guard_tripped <= 1'b0;

    // period detector stand-in on a linear dtc at typical, 0.8 ps a step, 0.56 ns offset
    function automatic real edge_ns(input logic [11:0] code);
        return 0.56 + real'(code) * 0.8e-3;
    endfunction

    function automatic real period_ns(input logic [1:0] which);
        case (which)
            2'd0: return edge_ns(b_rise) - edge_ns(a_rise);
            2'd1: return 3.2 + edge_ns(a_fall) - edge_ns(b_rise);
            2'd2: return edge_ns(b_fall) - edge_ns(a_fall);
            default: return 3.2 + edge_ns(a_rise) - edge_ns(b_fall);
        endcase
    endfunction

    always @(posedge clk_logic)
        early <= #2.0 period_ns(select) > edge_ns(detector_code) - 0.56 + 0.1;

    // register port
    `include "register_access.svh"

    task automatic restart();
        rst_n = 1'b0;
        reference_running = 1'b1;
        pump_dead = 1'b0;
        released_at = -1.0;
        #100.0;
        rst_n = 1'b1;
    endtask

    function automatic int state_of();
        return int'(dut.steps.state);
    endfunction

    localparam int FAILED = 6;
    localparam int LOCKED = 5;

    task automatic wait_state(input int wanted, input real limit_ns);
        real started = $realtime;
        while (state_of() != wanted && $realtime - started < limit_ns)
            @(posedge clk_logic);
    endtask

    // nearest band to 6.25 GHz in the table
    function automatic int nearest_band();
        int best = 0;
        for (int b = 1; b < 32; b++) begin
            real now = band_ghz(5'(b)) - 6.25, kept = band_ghz(5'(best)) - 6.25;
            if ((now < 0 ? -now : now) < (kept < 0 ? -kept : kept))
                best = b;
        end
        return best;
    endfunction

    // cases
    task automatic band_and_lock();
        begin_case("unit_band_and_lock");
        band_top = 6.71;
        restart();
        wait_state(LOCKED, 60000.0);
        $display("unit_band_and_lock: band %0d (nearest %0d), locked %0b at %0.0f ns", band,
                 nearest_band(), locked, $realtime);
        check(int'(band) == nearest_band(), "band search did not keep the nearest band");
        repeat (2) @(posedge clk_logic);
        check(locked && output_enable && guard_arm && !alarm, "not locked with clk_out enabled");
    endtask

    task automatic band_misses();
        begin_case("unit_band_misses");
        band_top = 7.5;
        restart();
        wait_state(FAILED, 60000.0);
        repeat (2) @(posedge clk_logic);
        $display("unit_band_misses: band %0d, state %0d, alarm %0b", band, state_of(), alarm);
        check(state_of() == FAILED && alarm && !output_enable && !locked,
              "a band range that misses the target did not end in alarm with clk_out stopped");
        check(dut.steps.band_failed, "alarm not from the band search");
    endtask

    // 12.8 MHz off is half a count a window, which no single window sees
    task automatic pump_dead_case();
        bit ever_locked = 1'b0;
        begin_case("unit_pump_dead");
        band_top = 6.71;
        restart();
        pump_dead = 1'b1;
        while (state_of() != FAILED && $realtime < 200000.0) begin
            @(posedge clk_logic);
            if (locked) ever_locked = 1'b1;
        end
        $display("unit_pump_dead: state %0d, ever locked %0b, total %0d", state_of(), ever_locked,
                 dut.lock_total);
        check(!ever_locked, "locked rose with the pump dead");
        check(state_of() == FAILED && alarm && !output_enable, "no alarm with the pump dead");
    endtask

    // reference stopped in lock, then back
    task automatic reference_lost();
        real stopped_at, fell_at = -1.0, alarm_at = -1.0;
        begin_case("unit_reference_lost");
        band_top = 6.71;
        restart();
        wait_state(LOCKED, 60000.0);
        repeat (10) @(posedge clk_logic);
        reference_running = 1'b0;
        stopped_at = $realtime;
        while ($realtime - stopped_at < 3000.0) begin
            #1.0;
            if (!locked && fell_at < 0.0) fell_at = $realtime - stopped_at;
            if (alarm && alarm_at < 0.0) alarm_at = $realtime - stopped_at;
        end
        $display("unit_reference_lost: locked fell after %0.0f ns, alarm after %0.0f ns", fell_at,
                 alarm_at);
        check(fell_at >= 0.0 && fell_at < 1000.0, "locked did not fall within 1 us");
        check(alarm_at >= 0.0 && alarm_at < 1000.0, "alarm did not rise within 1 us");
        check(output_enable, "clk_out stopped in holdover");
        reference_running = 1'b1;
        @(posedge clk_logic);
        wait_state(5'd3, 1000.0);
        wait_state(LOCKED, 30000.0);
        repeat (2) @(posedge clk_logic);
        check(locked && alarm && output_enable, "no relock with alarm held after the reference returned");
        check(dut.steps.alarm_cause == 4'b0001, "alarm cause is not the lost reference alone");
        write_register(5'h00, 16'h0201);
        repeat (2) @(posedge clk_logic);
        check(!alarm, "alarm_clear did not clear the lost reference");
    endtask

    // register defaults
    task automatic register_defaults();
        logic [15:0] value;
        logic [15:0] expected [11] = '{16'h0001, 16'h0000, 16'd220, 16'd1640, 16'd220, 16'd1640,
                                        16'd1600, 16'h0510, 16'd217, 16'd560, 16'h0c08};
        begin_case("unit_register_defaults");
        restart();
        for (int a = 0; a < 11; a++)
            if (a != 1) begin
                read_register(5'(a), value);
                check(value == expected[a], $sformatf("register %0d reads %h, reset value %h", a,
                                                       value, expected[a]));
            end
        write_register(5'h0a, 16'h1005);
        read_register(5'h0a, value);
        check(value == 16'h1005, "thresholds did not take a write");
    endtask

    initial begin
        read_misses();
        register_defaults();
        band_and_lock();
        band_misses();
        pump_dead_case();
        reference_lost();
        finish_cases();
        $finish;
    end

endmodule
