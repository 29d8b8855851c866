`timescale 1ns / 1fs

module logic_tb #(
    // fitted part, numbered as below; each case's name starts with logic_ and the part's name
    parameter int PART = 0
);

    `include "cases.svh"

    localparam int TYPICAL = 0;
    localparam int SLOW_PART = 1;
    localparam int FAST_PART = 2;
    localparam int BAND_MISS = 3;
    localparam int DTC_SHORT = 4;
    localparam int NINE_BANDS = 5;

    // fits from the README's figures: band 0 at mid-window and the band step from the vco
    // bench's lowest and highest bands, Kvco, dtc step and offset, guard time and reset pulse
    localparam bit SLOW = PART == SLOW_PART;
    localparam bit FAST = PART == FAST_PART;
    localparam real F_BAND0 = SLOW ? 6.594e9 : FAST ? 6.950e9 : PART == BAND_MISS ? 7.5e9
                              : PART == NINE_BANDS ? 6.488e9 : 6.794e9;
    localparam real BAND_STEP = SLOW ? -32.6e6 : FAST ? -30.5e6 : -34.0e6;
    localparam real KVCO = SLOW ? -210.0e6 : FAST ? -123.0e6 : -175.0e6;
    localparam real EDGE_OFFSET = SLOW ? 0.76 : FAST ? 0.36 : 0.56;
    // a dtc whose full scale, 4095 steps of 0.3 ps, is shorter than the 1.6 ns of B - A
    localparam real EDGE_STEP = SLOW ? 0.96 : FAST ? 0.62 : PART == DTC_SHORT ? 0.3 : 0.78;
    localparam real DETECTOR_STEP = SLOW ? 0.97 : FAST ? 0.63 : 0.79;
    localparam real GUARD_TIME = SLOW ? 2.10 : FAST ? 1.45 : 1.79;
    localparam real PFD_RESET = SLOW ? 0.214 : FAST ? 0.183 : 0.205;

    // reference, stopped for the lost-reference cases
    logic reference = 1'b0;
    bit reference_running = 1'b1;
    real duty = 0.5;

    initial forever begin
        if (reference_running) begin
            reference = 1'b1;
            #(duty * 6.4);
            reference = 1'b0;
            #((1.0 - duty) * 6.4);
        end else begin
            #6.4;
        end
    end

    // loop
    logic rst_n = 1'b0;
    logic [4:0] reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic [4:0] band;
    logic vtune_hold, pump_enable, guard_arm, guard_clear, guard_tripped;
    logic [11:0] a_rise, b_rise, a_fall, b_fall, detector_code;
    logic [1:0] select;
    logic early, output_enable, locked, alarm;
    logic ref_x4, fb, clk_logic, clk_count, clk_out;

    pll_model #(
        .OFFSET_A_RISE(EDGE_OFFSET), .OFFSET_B_RISE(EDGE_OFFSET), .OFFSET_A_FALL(EDGE_OFFSET),
        .OFFSET_B_FALL(EDGE_OFFSET), .STEP_A_RISE(EDGE_STEP), .STEP_B_RISE(EDGE_STEP),
        .STEP_A_FALL(EDGE_STEP), .STEP_B_FALL(EDGE_STEP), .DETECTOR_OFFSET(EDGE_OFFSET),
        .DETECTOR_STEP(DETECTOR_STEP), .PFD_RESET(PFD_RESET), .GUARD_TIME(GUARD_TIME),
        .F_BAND0(F_BAND0), .BAND_STEP(BAND_STEP), .KVCO(KVCO)
    ) model (
        .\ref (reference), .band, .vtune_hold, .pump_enable, .guard_arm, .guard_clear,
        .a_rise, .b_rise, .a_fall, .b_fall, .detector_code, .select, .output_enable,
        .ref_x4, .fb, .clk_logic, .clk_count, .early, .guard_tripped, .clk_out
    );

    eskquad_logic dut (
        .clk_logic, .clk_count, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata,
        .band, .vtune_hold, .pump_enable, .guard_arm, .guard_clear, .guard_tripped,
        .a_rise, .b_rise, .a_fall, .b_fall, .detector_code, .select, .early,
        .output_enable, .locked, .alarm
    );

    // faults forced on the model from outside it: a pump that gives no current, and vtune held
    // at a rail whenever the hold switch is open, as a pump source stuck on would hold it at the
    // end of its compliance. The stuck source holds the filter's other two nodes there too.
    bit pump_dead_forced = 1'b0;
    bit vtune_stuck_forced = 1'b0;
    real vtune_rail = 0.0;

    always @(pump_dead_forced)
        if (pump_dead_forced)
            force model.pump_current = 0.0;
        else
            release model.pump_current;

    always @(vtune_stuck_forced or vtune_hold or vtune_rail)
        if (vtune_stuck_forced && !vtune_hold) begin
            force model.filter.vtune = vtune_rail;
            force model.filter.vzero = vtune_rail;
            force model.filter.vctrl = vtune_rail;
        end else begin
            release model.filter.vtune;
            release model.filter.vzero;
            release model.filter.vctrl;
        end

    // +trace prints each change of the sequencer's state
    bit trace = 1'b0;

    initial trace = $test$plusargs("trace");

    always @(dut.state_code)
        if (trace) begin
            $display("%0.3f us: state %0d, band %0d, vtune %0.3f V", $realtime * 1.0e-3,
                     dut.state_code, band, model.vtune);
            $fflush();
        end

    always @(dut.dpa_converged)
        if (trace) begin
            $display("%0.3f us: dpa converged %0b, detector %0d", $realtime * 1.0e-3,
                     dut.dpa_converged, dut.detector_code);
            $fflush();
        end

    // sequencer states, as the status register gives them
    localparam int SEARCH = 2;
    localparam int RELEASE = 3;
    localparam int WAIT = 4;
    localparam int LOCKED = 5;
    localparam int FAILED = 6;

    function automatic int state_of();
        return int'(dut.state_code);
    endfunction

    // clk_out watch: shortest period and pulse, edges while disabled
    real last_rise = -1.0, last_fall = -1.0;
    real shortest_period, shortest_pulse;
    int out_edges;

    function automatic void clear_output_watch();
        shortest_period = 1.0e9;
        shortest_pulse = 1.0e9;
        out_edges = 0;
    endfunction

    always @(posedge clk_out) begin
        if (last_rise >= 0.0 && $realtime - last_rise < shortest_period)
            shortest_period = $realtime - last_rise;
        if (last_fall >= 0.0 && $realtime - last_fall < shortest_pulse)
            shortest_pulse = $realtime - last_fall;
        last_rise = $realtime;
        out_edges++;
    end

    always @(negedge clk_out) begin
        if (last_rise >= 0.0 && $realtime - last_rise < shortest_pulse)
            shortest_pulse = $realtime - last_rise;
        last_fall = $realtime;
    end

    // mean clk_out frequency over a number of its periods, in Hz
    task automatic output_frequency(input int periods, output real hertz);
        real started;
        @(posedge clk_out);
        started = $realtime;
        repeat (periods) @(posedge clk_out);
        hertz = real'(periods) / ($realtime - started) * 1.0e9;
    endtask

    // register port, synchronous to clk_logic
    `include "register_access.svh"

    // the best band for 6.25 GHz at mid-window
    function automatic int best_band();
        real position;
        position = (6.25e9 - F_BAND0) / BAND_STEP;
        return $rtoi(position + 0.5);
    endfunction

    // distance of a band from 6.25 GHz at mid-window; the comparison over 512 logic cycles
    // resolves one count, 6.1 MHz, so the band kept may be that much farther than the best
    function automatic real band_error_hz(input logic [4:0] code);
        real error;
        error = F_BAND0 + BAND_STEP * real'(code) - 6.25e9;
        return error < 0.0 ? -error : error;
    endfunction

    // a reset of the whole logic; the model runs on
    task automatic reset_logic();
        rst_n = 1'b0;
        reference_running = 1'b1;
        repeat (4) @(posedge reference);
        clear_output_watch();
        rst_n = 1'b1;
    endtask

    // wait for a state, watching locked on the way
    bit locked_seen;

    task automatic wait_state(input int wanted, input real limit_ns);
        real started = $realtime;
        while (state_of() != wanted && $realtime - started < limit_ns) begin
            @(posedge clk_logic);
            if (locked)
                locked_seen = 1'b1;
        end
    endtask

    // spread of the four ref_x4 periods of the last reference period, in ps
    function automatic real period_spread_ps();
        real low, high;
        low = model.x4_period[0];
        high = model.x4_period[0];
        for (int i = 1; i < 4; i++) begin
            if (model.x4_period[i] < low) low = model.x4_period[i];
            if (model.x4_period[i] > high) high = model.x4_period[i];
        end
        return (high - low) * 1.0e12;
    endfunction

    real vtune_limit = 0.12;

    // cold start from reset to lock at a reference duty, then a second of lock
    task automatic cold_start(input string name, input real start_duty);
        real started, released_at, locked_at, hertz, vtune_offset;
        begin_case(name);
        locked_seen = 1'b0;
        duty = start_duty;
        reset_logic();
        started = $realtime;
        wait_state(RELEASE, 40000.0);
        released_at = $realtime - started;
        check(out_edges == 0, "clk_out ran before the first lock");
        wait_state(LOCKED, 40000.0);
        locked_at = $realtime - started;
        repeat (4) @(posedge clk_logic);
        check(state_of() == LOCKED && locked, "no lock within 40 us of loop release");
        check(!alarm, "alarm raised in a clean start");
        check(band_error_hz(band) <= band_error_hz(5'(best_band())) + 6.25e9 / 1024.0,
              $sformatf("band %0d kept, %0d is nearer by more than a count", band, best_band()));
        output_frequency(256, hertz);
        vtune_offset = model.vtune - 0.6;
        $display("%s: duty %0.0f %%, band %0d (best %0d), released %0.1f us after reset, locked %0.1f us later, vtune %0.3f V, clk_out %0.3f MHz, dpa converged %0b, spread %0.2f ps",
                 name, start_duty * 100.0, band, best_band(), released_at * 1.0e-3,
                 (locked_at - released_at) * 1.0e-3, model.vtune, hertz * 1.0e-6, dut.dpa_converged,
                 period_spread_ps());
        check(hertz > 781.0e6 && hertz < 781.5e6, "clk_out is not at 781.25 MHz in lock");
        check(vtune_offset < vtune_limit && vtune_offset > -vtune_limit,
              "vtune more than 0.12 V from mid-window in lock");
        check(dut.dpa_converged, "the dpa is not converged in lock");
        check(!dut.dpa_range_exhausted, "a dtc code reached an end");
        check(shortest_period > 1.2 && shortest_pulse > 0.5, "clk_out gave a short period or pulse");
        duty = 0.5;
    endtask

    // a calibration that can't succeed ends in alarm with clk_out held low
    task automatic calibration_fails(input string name, input int cause);
        begin_case(name);
        locked_seen = 1'b0;
        reset_logic();
        wait_state(FAILED, 60000.0);
        repeat (20) @(posedge clk_logic);
        $display("%s: state %0d, alarm %0b, causes %b, band %0d, clk_out edges %0d", name,
                 state_of(), alarm, dut.steps.alarm_cause, band, out_edges);
        check(state_of() == FAILED, "the calibration did not end failed");
        check(alarm, "no alarm");
        check(dut.steps.alarm_cause[cause], "alarm not from the expected cause");
        check(out_edges == 0 && clk_out == 1'b0, "clk_out not held low");
        check(!locked_seen, "locked rose");
    endtask

    // DR16: with the pump dead the loop must never be reported locked
    task automatic pump_dead(input string name);
        begin_case(name);
        locked_seen = 1'b0;
        pump_dead_forced = 1'b1;
        reset_logic();
        wait_state(FAILED, 80000.0);
        $display("%s: state %0d, band %0d, lock total %0d, vtune %0.3f V, frequency %0.4f GHz",
                 name, state_of(), band, dut.lock_total, model.vtune, model.frequency_hz * 1.0e-9);
        check(!locked_seen, "locked rose with the pump dead");
        check(state_of() == FAILED && alarm && dut.steps.alarm_cause[2], "no lock alarm");
        check(out_edges == 0, "clk_out enabled with the pump dead");
        pump_dead_forced = 1'b0;
    endtask

    // DR16: vtune held at a rail from lock on. The transistor oscillator's tuning flattens past
    // the window, so a rail gives about the frequency of the window's end. The model's gain is
    // linear, so it is held at the window's end rather than at 0 V or vdd, where it would sit
    // more than twice as far off as the transistor oscillator does.
    task automatic vtune_at_rail(input string name, input real rail);
        real held_at, fell_at, failed_at, held_hz, count_error;
        int window_ends, fall_limit, edges_at_failure;
        bit fell = 1'b0, rose_again = 1'b0, searched = 1'b0, out_in_search = 1'b0;
        begin_case(name);
        reset_logic();
        wait_state(LOCKED, 80000.0);
        repeat (4) @(posedge clk_logic);
        check(locked, "not locked before vtune is held");
        vtune_rail = rail;
        vtune_stuck_forced = 1'b1;
        held_at = $realtime;
        fell_at = -1.0;
        failed_at = -1.0;
        window_ends = 0;

        // count error a window from the held frequency, 256 counts a window at 6.25 GHz
        #1.0;
        held_hz = model.frequency_hz;
        count_error = (held_hz / 6.25e9 - 1.0) * 256.0;

        // the anchor may sit a count either side of the total at lock and each window's count
        // is whole, so the total is more than 2 from the anchor once the error has built up
        // 5 counts. One window more covers the window that the hold starts in.
        fall_limit = $rtoi($ceil(5.0 / (count_error < 0.0 ? -count_error : count_error))) + 1;

        // locked falls, the stored band fails, a band search and its release fail too
        while (state_of() != FAILED && $realtime - held_at < 80000.0) begin
            @(posedge clk_logic);
            if (dut.window_end && !fell)
                window_ends++;
            if (!locked && !fell) begin
                fell = 1'b1;
                fell_at = $realtime - held_at;
            end
            if (locked && fell)
                rose_again = 1'b1;
            if (state_of() == SEARCH) begin
                searched = 1'b1;
                if (clk_out) out_in_search = 1'b1;
            end
        end
        if (state_of() == FAILED)
            failed_at = $realtime - held_at;
        repeat (20) @(posedge clk_logic);
        edges_at_failure = out_edges;
        repeat (20) @(posedge clk_logic);
        $display("%s: vtune held at %0.3f V from lock, frequency %0.4f GHz, count error %0.2f a window, locked fell %0.2f us and %0d window ends after the hold (limit %0d), rose again %0b, searched %0b, failed %0.1f us after the hold, state %0d, alarm %0b, causes %b, clk_out %0b and %0d edges after the failure",
                 name, rail, held_hz * 1.0e-9, count_error, fell_at * 1.0e-3,
                 window_ends, fall_limit, rose_again, searched, failed_at * 1.0e-3, state_of(), alarm,
                 dut.steps.alarm_cause, clk_out, out_edges - edges_at_failure);
        check(fell && window_ends <= fall_limit, "locked did not fall within the rule's windows");
        check(!rose_again, "locked rose again with vtune at the rail");
        check(searched, "no band search after the stored band failed");
        check(!out_in_search, "clk_out ran during the band search");
        check(state_of() == FAILED && alarm && dut.steps.alarm_cause[2], "no lock alarm");
        check(!output_enable && clk_out == 1'b0 && out_edges == edges_at_failure, "clk_out not held low");
        vtune_stuck_forced = 1'b0;
    endtask

    // DR28: a trip during the lock wait keeps locked low until the next release clears it
    task automatic guard_trip_in_wait();
        bit locked_while_tripped = 1'b0;
        real tripped_at;
        begin_case("logic_typical_guard_trip_in_wait");
        locked_seen = 1'b0;
        reset_logic();
        wait_state(WAIT, 40000.0);
        repeat (8) @(posedge clk_logic);
        model.phase_detector.guard_tripped = 1'b1;
        tripped_at = $realtime;
        while (guard_tripped && $realtime - tripped_at < 40000.0) begin
            @(posedge clk_logic);
            if (locked) locked_while_tripped = 1'b1;
        end
        $display("logic_typical_guard_trip_in_wait: tripped for %0.1f us, state %0d",
                 ($realtime - tripped_at) * 1.0e-3, state_of());
        check(!locked_while_tripped, "locked rose while the guard was tripped");
        check(!guard_tripped, "the trip was never cleared");
        wait_state(LOCKED, 40000.0);
        repeat (4) @(posedge clk_logic);
        check(locked && !alarm, "no lock after the release that cleared the trip");
    endtask

    // DR9, DR17: reference lost for 5 us in lock
    task automatic reference_lost(input string name, input bit fail_stored_band);
        real stopped_at, fell_at, alarm_at, vtune_locked, vtune_moved, vtune_peak, moved;
        real returned_at, hertz;
        int locked_band;
        bit searched = 1'b0, out_in_search = 1'b0;
        begin_case(name);
        reset_logic();
        wait_state(LOCKED, 80000.0);
        repeat (200) @(posedge clk_logic);
        check(locked, "not locked before the reference stops");
        locked_band = band;
        vtune_locked = model.vtune;
        vtune_moved = 0.0;
        fell_at = -1.0;
        alarm_at = -1.0;
        reference_running = 1'b0;
        stopped_at = $realtime;
        // the guard's charge lands on c2 first and spreads over c1 within about 40 ns, so
        // the held vtune is judged from 100 ns after the stop and the peak only printed
        vtune_peak = 0.0;
        while ($realtime - stopped_at < 5000.0) begin
            #1.0;
            if (!locked && fell_at < 0.0) fell_at = $realtime - stopped_at;
            if (alarm && alarm_at < 0.0) alarm_at = $realtime - stopped_at;
            moved = model.vtune - vtune_locked;
            if (moved < 0.0) moved = -moved;
            if (moved > vtune_peak) vtune_peak = moved;
            if ($realtime - stopped_at > 100.0 && moved > vtune_moved) vtune_moved = moved;
        end
        output_frequency(64, hertz);
        $display("%s: locked fell %0.0f ns and alarm rose %0.0f ns after the stop, vtune held within %0.2f mV after 100 ns (peak %0.1f mV), holdover clk_out %0.3f MHz",
                 name, fell_at, alarm_at, vtune_moved * 1.0e3, vtune_peak * 1.0e3, hertz * 1.0e-6);
        check(fell_at >= 0.0 && fell_at < 1000.0, "locked did not fall within 1 us");
        check(alarm_at >= 0.0 && alarm_at < 1000.0, "alarm did not rise within 1 us");
        check(vtune_moved < 0.010, "vtune moved 10 mV or more in holdover");
        check(output_enable && hertz > 780.0e6 && hertz < 782.5e6, "clk_out not in holdover");

        // the stored band is made to fail by vtune moved to the top of the window, 44 MHz or
        // 1.8 counts a window away, and a pump that gives nothing until the band search
        if (fail_stored_band) begin
            pump_dead_forced = 1'b1;
            model.filter.vtune = 0.85;
            model.filter.vzero = 0.85;
            model.filter.vctrl = 0.85;
        end
        reference_running = 1'b1;
        returned_at = $realtime;
        while (state_of() == LOCKED && $realtime - returned_at < 2000.0)
            @(posedge clk_logic);
        check(state_of() != LOCKED, "the sequencer did not see the lost reference");
        while (state_of() != LOCKED && $realtime - returned_at < 80000.0) begin
            @(posedge clk_logic);
            if (state_of() == SEARCH) begin
                searched = 1'b1;
                pump_dead_forced = 1'b0;
                if (clk_out) out_in_search = 1'b1;
            end
        end
        repeat (4) @(posedge clk_logic);
        $display("%s: relocked %0.1f us after the reference returned, band %0d, searched %0b, shortest clk_out period %0.3f ns, pulse %0.3f ns",
                 name, ($realtime - returned_at) * 1.0e-3, band, searched, shortest_period,
                 shortest_pulse);
        check(locked, "no relock after the reference returned");
        check(alarm && dut.steps.alarm_cause[0], "alarm not held for the lost reference");
        check(int'(band) == locked_band, "relocked in another band");
        check(searched == fail_stored_band, fail_stored_band ? "no band search after the stored band failed"
                                                          : "a band search although the stored band holds");
        check(!out_in_search, "clk_out ran during the band search");
        check(shortest_period > 1.2 && shortest_pulse > 0.5, "clk_out gave a short period or pulse");
        write_register(5'h00, 16'h0201);
        repeat (2) @(posedge clk_logic);
        check(!alarm, "alarm_clear did not clear the lost reference");
        pump_dead_forced = 1'b0;
    endtask

    // DR23: the dpa started in tracking with the detector 300 steps off the converged mean
    task automatic detector_off_mean(input string name, input int offset);
        logic [15:0] value;
        logic [11:0] codes [4];
        int mean_detector;
        real started, spread, converged_at;
        begin_case(name);
        for (int i = 0; i < 4; i++) begin
            read_register(5'(5'h10 + i), value);
            codes[i] = value[11:0];
        end
        read_register(5'h0e, value);
        mean_detector = int'(value[11:0]);
        for (int i = 0; i < 4; i++)
            write_register(5'(5'h02 + i), {4'd0, codes[i]});
        write_register(5'h06, 16'(mean_detector + offset));
        write_register(5'h00, 16'h0103);
        started = $realtime;
        converged_at = -1.0;
        while ($realtime - started < 20000.0) begin
            @(posedge clk_logic);
            if (!dut.dpa_converged)
                converged_at = -1.0;
            else if (converged_at < 0.0 && $realtime - started > 100.0)
                converged_at = $realtime - started;
        end
        spread = period_spread_ps();
        $display("%s: 20 us after the start detector %0d for a mean of %0d, converged %0b (from %0.1f us), spread %0.2f ps",
                 name, dut.detector_code, mean_detector, dut.dpa_converged, converged_at * 1.0e-3, spread);
        check(dut.dpa_converged && converged_at >= 0.0, "the dpa did not converge in 20 us");
        check(int'(dut.detector_code) - mean_detector <= 5 && mean_detector - int'(dut.detector_code) <= 5,
              "detector code not back within 5 steps of the mean in 20 us");
        check(spread < 4.0, "period spread 4 ps or more");
        wait_state(LOCKED, 60000.0);
        repeat (4) @(posedge clk_logic);
        $display("%s: locked %0b at %0.1f us after the start, converged %0b", name, locked,
                 ($realtime - started) * 1.0e-3, dut.dpa_converged);
        check(locked && !alarm, "not locked");
        write_register(5'h00, 16'h0001);
    endtask

    initial begin
        read_misses();
        case (PART)
            TYPICAL: begin
                cold_start("logic_typical_cold_start", 0.5);
                reference_lost("logic_typical_reference_lost", 1'b0);
                guard_trip_in_wait();
                pump_dead("logic_typical_pump_dead");
                cold_start("logic_typical_cold_start_duty_45", 0.45);
                cold_start("logic_typical_cold_start_duty_55", 0.55);
                vtune_at_rail("logic_typical_vtune_bottom_rail", 0.35);
                vtune_at_rail("logic_typical_vtune_top_rail", 0.85);
            end
            SLOW_PART: begin
                cold_start("logic_slow_cold_start", 0.5);
                detector_off_mean("logic_slow_detector_above", 300);
                detector_off_mean("logic_slow_detector_below", -300);
                pump_dead("logic_slow_pump_dead");
                cold_start("logic_slow_cold_start_duty_45", 0.45);
                cold_start("logic_slow_cold_start_duty_55", 0.55);
            end
            FAST_PART: begin
                cold_start("logic_fast_cold_start", 0.5);
                detector_off_mean("logic_fast_detector_above", 300);
                detector_off_mean("logic_fast_detector_below", -300);
                cold_start("logic_fast_cold_start_duty_45", 0.45);
                cold_start("logic_fast_cold_start_duty_55", 0.55);
                vtune_at_rail("logic_fast_vtune_bottom_rail", 0.35);
                vtune_at_rail("logic_fast_vtune_top_rail", 0.85);
            end
            BAND_MISS: calibration_fails("logic_band_miss_calibration", 1);
            DTC_SHORT: calibration_fails("logic_dtc_short_calibration", 3);
            NINE_BANDS: begin
                cold_start("logic_nine_bands_cold_start", 0.5);
                reference_lost("logic_nine_bands_relock", 1'b0);
                reference_lost("logic_nine_bands_relock_search", 1'b1);
            end
            default: check(1'b0, $sformatf("unknown part %0d", PART));
        endcase
        finish_cases();
        $finish;
    end

endmodule
