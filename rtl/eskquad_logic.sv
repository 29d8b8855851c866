module eskquad_logic (
    input  logic        clk_logic,
    input  logic        clk_count,
    input  logic        rst_n,

    // register port, synchronous to clk_logic
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    // oscillator and loop
    output logic [4:0]  band,
    output logic        vtune_hold,
    output logic        pump_enable,
    output logic        guard_arm,
    output logic        guard_clear,
    input  logic        guard_tripped,

    // quadrupler and period detector
    output logic [11:0] a_rise,
    output logic [11:0] b_rise,
    output logic [11:0] a_fall,
    output logic [11:0] b_fall,
    output logic [11:0] detector_code,
    output logic [1:0]  select,
    input  logic        early,

    output logic        output_enable,
    output logic        locked,
    output logic        alarm
);

    localparam int COUNT_WIDTH = 12;

    // resets, released in each clock domain
    logic rst_logic_n, rst_count_n;

    reset_sync logic_reset (.clk(clk_logic), .rst_n, .rst_sync_n(rst_logic_n));
    reset_sync count_reset (.clk(clk_count), .rst_n, .rst_sync_n(rst_count_n));

    // clk_count domain
    logic heartbeat, missing, loss_toggle;
    logic [COUNT_WIDTH-1:0] count_gray, count;
    logic reference_lost, guard_tripped_sync;

    watchdog #(.COUNT_WIDTH(COUNT_WIDTH)) reference_watchdog (
        .clk_count, .rst_n(rst_count_n), .heartbeat, .count_gray, .missing, .loss_toggle
    );

    count_sync #(.COUNT_WIDTH(COUNT_WIDTH)) crossing (
        .clk_logic, .rst_n(rst_logic_n), .count_gray, .loss_toggle, .guard_tripped,
        .heartbeat, .count, .reference_lost, .guard_tripped_sync
    );

    // registers
    logic run, start_in_tracking, band_rises, restart, alarm_clear, read_request;
    logic [11:0] default_a_rise, default_b_rise, default_a_fall, default_b_fall;
    logic [11:0] default_detector, mean_addend;
    logic [7:0] cycles_per_select, band_error_limit, lock_windows;
    logic [2:0] fine_gear;
    logic [9:0] ratio;
    logic [14:0] status;
    logic signed [11:0] band_error;
    logic signed [15:0] lock_total;
    logic [11:0] read_t0, read_t1, read_t2, read_t3;
    logic dpa_clear, dpa_enable, dpa_read_busy, dpa_read_done, dpa_converged;
    logic dpa_range_exhausted;

    registers control (
        .clk_logic, .rst_n(rst_logic_n), .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .run, .start_in_tracking, .band_rises, .restart, .alarm_clear, .read_request,
        .default_a_rise, .default_b_rise, .default_a_fall, .default_b_fall, .default_detector,
        .cycles_per_select, .fine_gear, .ratio, .mean_addend, .band_error_limit, .lock_windows,
        .status, .read_done(dpa_read_done), .band, .band_error, .lock_total, .select, .detector_code,
        .a_rise, .b_rise, .a_fall, .b_fall, .read_t0, .read_t1, .read_t2, .read_t3
    );

    // sequence
    logic search_start, search_busy, search_done, search_failed;
    logic release_loop, detector_locked, window_end, sequence_locked, sequence_alarm;
    logic [2:0] state_code;
    logic [3:0] alarm_cause;

    sequencer steps (
        .clk_logic, .rst_n(rst_logic_n), .run, .restart, .alarm_clear, .lock_windows,
        .dpa_read_busy, .dpa_range_exhausted, .search_done, .search_failed,
        .detector_locked, .window_end, .guard_tripped(guard_tripped_sync), .reference_lost,
        .dpa_clear, .dpa_enable, .search_start, .vtune_hold, .pump_enable, .release_loop,
        .guard_arm, .guard_clear, .output_enable, .locked(sequence_locked),
        .alarm(sequence_alarm), .state_code, .alarm_cause
    );

    band_search #(.COUNT_WIDTH(COUNT_WIDTH)) search (
        .clk_logic, .rst_n(rst_logic_n), .start(search_start), .count, .rises(band_rises),
        .error_limit(band_error_limit), .band, .busy(search_busy), .done(search_done),
        .failed(search_failed), .band_error
    );

    lock_detector #(.COUNT_WIDTH(COUNT_WIDTH)) lock (
        .clk_logic, .rst_n(rst_logic_n), .enable(release_loop), .count,
        .guard_tripped(guard_tripped_sync), .locked(detector_locked), .window_end,
        .total(lock_total)
    );

    // the dpa goes through reset when the sequence restarts; dpa_clear is a flop, so the
    // reset it makes has no glitch
    logic dpa_rst_n;
    assign dpa_rst_n = rst_logic_n && !dpa_clear;

    dpa quadrupler_calibration (
        .clk_logic, .rst_n(dpa_rst_n), .enable(dpa_enable), .start_in_tracking,
        .default_a_rise, .default_b_rise, .default_a_fall, .default_b_fall, .default_detector,
        .cycles_per_select, .fine_gear, .ratio, .mean_addend, .early, .read_request,
        .select, .detector_code, .a_rise, .b_rise, .a_fall, .b_fall,
        .read_t0, .read_t1, .read_t2, .read_t3, .read_busy(dpa_read_busy),
        .read_done(dpa_read_done), .converged(dpa_converged),
        .range_exhausted(dpa_range_exhausted)
    );

    assign status = {dpa_read_busy, alarm_cause, state_code, search_busy, dpa_range_exhausted,
                     dpa_converged, guard_tripped_sync, output_enable, alarm, locked};

    // clk_logic stops with ref, so a missing reference acts on the outputs from clk_count
    assign locked = sequence_locked && !missing;
    assign alarm = sequence_alarm || missing;

endmodule
