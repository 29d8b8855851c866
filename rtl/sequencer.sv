module sequencer #(
    // logic cycles with vtune held at mid-window before the band search
    parameter int HOLD_CYCLES = 32,
    // logic cycles of guard_clear at each loop release
    parameter int RELEASE_CYCLES = 4
) (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       run,
    input  logic       restart,
    input  logic       alarm_clear,
    input  logic [7:0] lock_windows,
    input  logic       dpa_read_busy,
    input  logic       dpa_range_exhausted,
    input  logic       search_done,
    input  logic       search_failed,
    input  logic       detector_locked,
    input  logic       window_end,
    input  logic       guard_tripped,
    input  logic       reference_lost,
    output logic       dpa_clear,
    output logic       dpa_enable,
    output logic       search_start,
    output logic       vtune_hold,
    output logic       pump_enable,
    output logic       release_loop,
    output logic       guard_arm,
    output logic       guard_clear,
    output logic       output_enable,
    output logic       locked,
    output logic       alarm,
    output logic [2:0] state_code,
    output logic [3:0] alarm_cause
);

    typedef enum logic [2:0] {IDLE, START, SEARCH, RELEASE, WAIT, LOCKED, FAILED} state_t;

    state_t state;
    logic [5:0] timer;
    logic [7:0] windows;

    // searched: a band search ran since the last lock, so a failed wait is final
    logic searched;
    // retried: the wait was already restarted once for a tripped guard
    logic retried;
    // stale: ref was lost during the band search, whose counts are then wrong
    logic stale;
    logic first_lock_seen;

    // sticky causes of alarm: lost reference, failed band search, no lock, dtc range
    logic lost_seen, band_failed, lock_failed, range_failed;

    assign state_code = 3'(state);
    assign alarm_cause = {range_failed, lock_failed, band_failed, lost_seen};
    assign alarm = lost_seen || band_failed || lock_failed || range_failed || dpa_range_exhausted;
    assign locked = state == LOCKED && detector_locked;

    // a dtc code at its end before the first lock means the quadrupler can't be calibrated
    logic range_fatal;
    assign range_fatal = dpa_range_exhausted && !first_lock_seen;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            windows <= '0;
            searched <= 1'b0;
            retried <= 1'b0;
            stale <= 1'b0;
            first_lock_seen <= 1'b0;
            lost_seen <= 1'b0;
            band_failed <= 1'b0;
            lock_failed <= 1'b0;
            range_failed <= 1'b0;
            dpa_clear <= 1'b1;
            dpa_enable <= 1'b0;
            search_start <= 1'b0;
            vtune_hold <= 1'b1;
            pump_enable <= 1'b0;
            release_loop <= 1'b0;
            guard_arm <= 1'b0;
            guard_clear <= 1'b1;
            output_enable <= 1'b0;
        end else begin
            search_start <= 1'b0;
            dpa_clear <= 1'b0;
            if (reference_lost)
                lost_seen <= 1'b1;
            else if (alarm_clear)
                lost_seen <= 1'b0;

            if (restart || !run) begin
                // the dpa goes back through reset so that its next start reads again
                state <= IDLE;
                dpa_clear <= 1'b1;
                dpa_enable <= 1'b0;
                vtune_hold <= 1'b1;
                pump_enable <= 1'b0;
                release_loop <= 1'b0;
                guard_arm <= 1'b0;
                guard_clear <= 1'b1;
                output_enable <= 1'b0;
                first_lock_seen <= 1'b0;
                band_failed <= 1'b0;
                lock_failed <= 1'b0;
                range_failed <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        state <= START;
                        timer <= '0;
                        dpa_enable <= 1'b1;
                    end

                    // vtune to mid-window while the dpa reads the four periods
                    START: begin
                        if (timer != 6'(HOLD_CYCLES))
                            timer <= timer + 1'b1;
                        if (range_fatal) begin
                            state <= FAILED;
                            range_failed <= 1'b1;
                        end else if (timer == 6'(HOLD_CYCLES) && !dpa_read_busy) begin
                            state <= SEARCH;
                            search_start <= 1'b1;
                            stale <= 1'b0;
                        end
                    end

                    SEARCH: begin
                        if (reference_lost)
                            stale <= 1'b1;
                        if (range_fatal) begin
                            state <= FAILED;
                            range_failed <= 1'b1;
                        end else if (search_done && stale) begin
                            search_start <= 1'b1;
                            stale <= 1'b0;
                        end else if (search_done && search_failed) begin
                            state <= FAILED;
                            band_failed <= 1'b1;
                        end else if (search_done) begin
                            state <= RELEASE;
                            timer <= '0;
                            searched <= 1'b1;
                            retried <= 1'b0;
                        end
                    end

                    // guard cleared and disarmed, pump on, lock detector restarted
                    RELEASE: begin
                        vtune_hold <= 1'b0;
                        pump_enable <= 1'b1;
                        guard_arm <= 1'b0;
                        guard_clear <= 1'b1;
                        release_loop <= 1'b0;
                        timer <= timer + 1'b1;
                        if (timer == 6'(RELEASE_CYCLES - 1)) begin
                            state <= WAIT;
                            guard_clear <= 1'b0;
                            release_loop <= 1'b1;
                            windows <= '0;
                        end
                    end

                    WAIT: begin
                        if (window_end)
                            windows <= windows + 1'b1;
                        if (range_fatal) begin
                            state <= FAILED;
                            range_failed <= 1'b1;
                        end else if (detector_locked) begin
                            state <= LOCKED;
                            guard_arm <= 1'b1;
                            output_enable <= 1'b1;
                            first_lock_seen <= 1'b1;
                            searched <= 1'b0;
                            retried <= 1'b0;
                        end else if (reference_lost) begin
                            state <= RELEASE;
                            timer <= '0;
                        end else if (window_end && guard_tripped && !retried) begin
                            // the guard is disarmed in the wait, so a trip here is cleared
                            // by one more release rather than waited out
                            state <= RELEASE;
                            timer <= '0;
                            retried <= 1'b1;
                        end else if (window_end && windows + 1'b1 >= lock_windows) begin
                            if (searched) begin
                                state <= FAILED;
                                lock_failed <= 1'b1;
                            end else begin
                                // the stored band did not lock, so clk_out stops for a search
                                state <= SEARCH;
                                search_start <= 1'b1;
                                stale <= 1'b0;
                                output_enable <= 1'b0;
                                vtune_hold <= 1'b1;
                                pump_enable <= 1'b0;
                                release_loop <= 1'b0;
                                guard_clear <= 1'b1;
                            end
                        end
                    end

                    // a loss of lock or of the reference relocks first in the stored band
                    LOCKED: begin
                        if (!detector_locked || reference_lost) begin
                            state <= RELEASE;
                            timer <= '0;
                            retried <= 1'b0;
                        end
                    end

                    FAILED: begin
                        vtune_hold <= 1'b1;
                        pump_enable <= 1'b0;
                        release_loop <= 1'b0;
                        guard_arm <= 1'b0;
                        output_enable <= 1'b0;
                    end

                    default: state <= IDLE;
                endcase
            end
        end

endmodule
