`timescale 1ns / 1fs

module dpa_tb;

    localparam real REF_PERIOD = 6.4;

    // each ramp crosses at least this long before ref_buf's opposite edge, in ns
    localparam real RAMP_MARGIN = 0.1;

    // the specification's period spread after DPA, which binds the worst over the dither, in ps
    localparam real SPREAD_SPECIFIED = 4.0;

    int failures = 0;
    int listed_misses = 0;

    // clocks and control
    logic ref_buf = 1'b0;
    logic clk_logic = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    logic start_in_tracking = 1'b0;
    logic read_request = 1'b0;
    logic early;
    logic [11:0] default_code [4];
    logic [11:0] default_detector;
    logic [7:0] cycles_per_select = 8'd16;
    logic [2:0] fine_gear = 3'd5;
    logic [9:0] ratio = 10'd217;
    logic [11:0] mean_addend = 12'd560;

    logic [1:0] select;
    logic [11:0] detector_code, a_rise, b_rise, a_fall, b_fall;
    logic [11:0] read_code [4];
    logic read_busy, read_done, converged, range_exhausted;
    logic [22:0] ar, br, af, bf, d;

    dpa #(
        .RESET_A_RISE(12'd220), .RESET_B_RISE(12'd1640), .RESET_A_FALL(12'd220),
        .RESET_B_FALL(12'd1640), .RESET_DETECTOR(12'd1600)
    ) dut (
        .clk_logic, .rst_n, .enable, .start_in_tracking,
        .default_a_rise(default_code[0]), .default_b_rise(default_code[1]),
        .default_a_fall(default_code[2]), .default_b_fall(default_code[3]),
        .default_detector, .cycles_per_select, .fine_gear, .ratio, .mean_addend, .early,
        .read_request,
        .select, .detector_code, .a_rise, .b_rise, .a_fall, .b_fall,
        .read_t0(read_code[0]), .read_t1(read_code[1]), .read_t2(read_code[2]),
        .read_t3(read_code[3]), .read_busy, .read_done, .converged, .range_exhausted
    );

    edge_codes lines (
        .ref_buf, .rst_n, .a_rise, .b_rise, .a_fall, .b_fall, .detector_code,
        .ar, .br, .af, .bf, .d
    );

    // quadrupler and detector model, delays in ns
    real duty = 0.5;
    real offset [4];
    real step [4];
    real offset_d, step_d;
    real detector_shift = 0.0;
    real noise_ps = 0.0;
    real fixed_delay = 0.55;
    real reset_time = 0.3;
    real inl_unary [4][16];
    real inl_binary [4][8];
    real inl_d_unary [16];
    real dnl_max = 0.0;

    // named cases; a failed check counts against the case that runs
    string case_name = "model_nonlinearity";
    int case_failures = 0;
    string listed_name [$];
    string listed_line [$];
    string seen_name [$];

    // Icarus does not pass a queue to a function, so each search names its queue
    function automatic int listed_index(input string name);
        foreach (listed_name[i])
            if (listed_name[i] == name)
                return i;
        return -1;
    endfunction

    function automatic bit seen(input string name);
        foreach (seen_name[i])
            if (seen_name[i] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic void check(input bit ok, input string what);
        if (!ok) begin
            case_failures++;
            $display("FAIL at %0.1f ns in %s: %s", $realtime, case_name, what);
        end
    endfunction

    // a listed case that fails is a listed miss, and one that passes is a failure so that
    // the list stays current
    function automatic void end_case();
        int listed = listed_index(case_name);
        if (seen(case_name)) begin
            failures++;
            $display("FAIL: case %s runs twice", case_name);
        end
        seen_name.push_back(case_name);
        if (listed < 0) begin
            failures += case_failures;
        end else if (case_failures != 0) begin
            listed_misses++;
            $display("MISS %s: %0d failed checks, listed as %s", case_name, case_failures,
                     listed_line[listed]);
        end else begin
            failures++;
            $display("FAIL: case %s passes but is listed as a miss", case_name);
        end
        case_failures = 0;
    endfunction

    function automatic void begin_case(input string name);
        end_case();
        case_name = name;
    endfunction

    // the list of misses, one line a case, its name and then the reason
    task automatic read_misses();
        string path, line, name, reason;
        int file, fields;
        if (!$value$plusargs("misses=%s", path)) begin
            failures++;
            $display("FAIL: no +misses list given");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            failures++;
            $display("FAIL: the misses list %s does not open", path);
            return;
        end
        while ($fgets(line, file)) begin
            fields = $sscanf(line, "%s %s", name, reason);
            if (fields == 1) begin
                failures++;
                $display("FAIL: listed case %s has no reason", name);
            end else if (fields == 2) begin
                if (listed_index(name) >= 0) begin
                    failures++;
                    $display("FAIL: case %s is listed twice", name);
                end
                if (line[line.len() - 1] == "\n")
                    line = line.substr(0, line.len() - 2);
                listed_name.push_back(name);
                listed_line.push_back(line);
            end
        end
        $fclose(file);
    endtask

    // every listed name must be a case of this bench
    function automatic void unknown_listed();
        foreach (listed_name[i])
            if (!seen(listed_name[i])) begin
                failures++;
                $display("FAIL: listed case %s is not a case of this bench", listed_name[i]);
            end
    endfunction

    // line decode with a thermometer check
    function automatic int decode(input logic [22:0] value, input string name);
        int ones = 0;
        for (int k = 0; k < 15; k++) begin
            if (value[8 + k])
                ones++;
            if (k > 0 && value[8 + k] && !value[7 + k])
                check(1'b0, {name, " lines not thermometer"});
        end
        return ones * 256 + int'(value[7:0]);
    endfunction

    // code to delay, with a bounded integral nonlinearity
    function automatic real inl(input int which, input int code);
        real sum = inl_unary[which][code >> 8];
        for (int b = 0; b < 8; b++)
            if (code[b])
                sum += inl_binary[which][b];
        return sum;
    endfunction

    function automatic real edge_delay(input int which, input int code);
        return offset[which] + (real'(code) + inl(which, code)) * step[which] * 1.0e-3;
    endfunction

    function automatic real detector_delay(input int code);
        return offset_d + (real'(code) + inl_d_unary[code >> 8]) * step_d * 1.0e-3;
    endfunction

    real period [4];

    function automatic void model_periods();
        real edge_a = edge_delay(0, int'(a_rise));
        real edge_b = edge_delay(1, int'(b_rise));
        real edge_c = duty * REF_PERIOD + edge_delay(2, int'(a_fall));
        real edge_dd = duty * REF_PERIOD + edge_delay(3, int'(b_fall));
        period[0] = edge_b - edge_a;
        period[1] = edge_c - edge_b;
        period[2] = edge_dd - edge_c;
        period[3] = edge_a + REF_PERIOD - edge_dd;
    endfunction

    function automatic real spread_ps();
        real low, high;
        model_periods();
        low = period[0];
        high = period[0];
        for (int i = 1; i < 4; i++) begin
            if (period[i] < low) low = period[i];
            if (period[i] > high) high = period[i];
        end
        return (high - low) * 1.0e3;
    endfunction

    // late window of a case: worst spread and the mean periods
    real late_spread;
    real period_sum [4];
    int late_samples;

    function automatic void late_clear();
        late_spread = 0.0;
        late_samples = 0;
        foreach (period_sum[i])
            period_sum[i] = 0.0;
    endfunction

    function automatic void late_sample();
        if (spread_ps() > late_spread)
            late_spread = spread_ps();
        foreach (period[i])
            period_sum[i] += period[i];
        late_samples++;
    endfunction

    function automatic real late_mean_spread();
        real low, high;
        low = period_sum[0];
        high = period_sum[0];
        foreach (period_sum[i]) begin
            if (period_sum[i] < low) low = period_sum[i];
            if (period_sum[i] > high) high = period_sum[i];
        end
        return (high - low) / real'(late_samples) * 1.0e3;
    endfunction

    // twice the largest step with its nonlinearity, and a margin for the decision noise
    function automatic real spread_limit();
        real largest = step_d;
        foreach (step[i])
            if (step[i] > largest)
                largest = step[i];
        return 2.0 * (1.0 + dnl_max) * largest + 0.5;
    endfunction

    // expected read: the largest detector code whose delay is shorter than the period
    function automatic int expected_read(input real period);
        int code = 0;
        for (int bit_index = 11; bit_index >= 0; bit_index--)
            if (detector_delay(code + (1 << bit_index)) < period)
                code += 1 << bit_index;
        return code;
    endfunction

    // reference and clk_logic
    initial forever begin
        ref_buf = 1'b1;
        #(duty * REF_PERIOD);
        ref_buf = 1'b0;
        #((1.0 - duty) * REF_PERIOD);
    end

    always @(posedge ref_buf)
        clk_logic <= #0.2 ~clk_logic;

    // doubler edges; a ramp is busy from its input edge to its output edge
    logic qa = 1'b0, qb = 1'b0;
    bit busy_rise_a, busy_rise_b, busy_fall_a, busy_fall_b;
    real last_edge = -100.0;
    real shortest_interval = 100.0;
    real ramp_margin = 100.0;
    bit interval_watch = 1'b0;

    // time from the last ramp's crossing to ref_buf's opposite edge
    function automatic void watch_ramps(input real delay_a, input real delay_b, input real half);
        real margin = half - ((delay_a > delay_b) ? delay_a : delay_b);
        if (interval_watch && margin < ramp_margin)
            ramp_margin = margin;
    endfunction

    always @(posedge ref_buf) begin : rise_edges
        real delay_a, delay_b;
        delay_a = edge_delay(0, decode(ar, "ar"));
        delay_b = edge_delay(1, decode(br, "br"));
        watch_ramps(delay_a, delay_b, duty * REF_PERIOD);
        busy_rise_a = 1'b1;
        busy_rise_b = 1'b1;
        fork
            begin #(delay_a) busy_rise_a = 1'b0; qa = 1'b1; x2_edge(); end
            begin #(delay_b) busy_rise_b = 1'b0; qb = 1'b1; x2_edge(); end
        join_none
    end

    always @(negedge ref_buf) begin : fall_edges
        real delay_c, delay_dd;
        delay_c = edge_delay(2, decode(af, "af"));
        delay_dd = edge_delay(3, decode(bf, "bf"));
        watch_ramps(delay_c, delay_dd, (1.0 - duty) * REF_PERIOD);
        busy_fall_a = 1'b1;
        busy_fall_b = 1'b1;
        fork
            begin #(delay_c) busy_fall_a = 1'b0; qa = 1'b0; x2_edge(); end
            begin #(delay_dd) busy_fall_b = 1'b0; qb = 1'b0; x2_edge(); end
        join_none
    end

    always @(ar) check(!rst_n || !busy_rise_a, "ar changed while its ramp ran");
    always @(br) check(!rst_n || !busy_rise_b, "br changed while its ramp ran");
    always @(af) check(!rst_n || !busy_fall_a, "af changed while its ramp ran");
    always @(bf) check(!rst_n || !busy_fall_b, "bf changed while its ramp ran");
    always @(d) check(!rst_n || !detector.busy, "detector lines changed while its ramp ran");
    always @(d) if (rst_n) void'(decode(d, "d"));

    // period detector on every ref_x2 edge
    logic ref_x2;
    assign ref_x2 = qa ^ qb;

    period_detector_model #(.BOTH_EDGES(1'b1)) detector (
        .clk_logic, .rst_n, .period_edge(ref_x2), .qa, .qb, .select, .lines(d), .early
    );

    task automatic x2_edge();
        real now = $realtime;
        if (interval_watch && now - last_edge < shortest_interval)
            shortest_interval = now - last_edge;
        last_edge = now;
    endtask

    function automatic bit at_end(input logic [11:0] code);
        return code == 12'd0 || code == 12'd4095;
    endfunction

    // per-cycle watchers
    logic [21:0] accumulator_sum, tracking_sum;
    bit sum_watch = 1'b0;
    bit end_watch = 1'b0;
    bit code_at_end = 1'b0;
    bit sum_moved = 1'b0;

    always @(posedge clk_logic) begin
        #0.1;
        accumulator_sum = 22'(dut.accumulator[0]) + 22'(dut.accumulator[1]) +
                          22'(dut.accumulator[2]) + 22'(dut.accumulator[3]);
        if (sum_watch && accumulator_sum != tracking_sum)
            sum_moved = 1'b1;
        if (end_watch && (at_end(a_rise) || at_end(b_rise) || at_end(a_fall) || at_end(b_fall) ||
                          at_end(dut.track_code)))
            code_at_end = 1'b1;
    end

    // fits of the first-cut dtc at the corners, with the dtc offset as an argument because
    // it spans 0.36 ns at fast to 0.91 ns at slow. The detector's own offset is that of the
    // edges plus detector_shift, because its dtc has no reference buffer in its path
    task automatic set_model(input string corner, input real duty_cycle, input real noise_amplitude,
                             input real dtc_offset);
        real scale, base_step;
        if (corner == "slow") begin
            scale = 1.23;
            base_step = 1.02;
        end else if (corner == "fast") begin
            scale = 0.8;
            base_step = 0.63;
        end else begin
            scale = 1.0;
            base_step = 0.8;
        end
        duty = duty_cycle;
        noise_ps = noise_amplitude;
        offset[0] = dtc_offset;
        offset[1] = dtc_offset + 0.010;
        offset[2] = dtc_offset - 0.010;
        offset[3] = dtc_offset + 0.005;
        step[0] = base_step * 1.000;
        step[1] = base_step * 1.010;
        step[2] = base_step * 0.995;
        step[3] = base_step * 1.005;
        offset_d = dtc_offset + detector_shift;
        step_d = base_step * 1.01;
        detector.offset = offset_d;
        detector.step_ps = step_d;
        detector.noise_ps = noise_ps;
        fixed_delay = 0.55 * scale;
        reset_time = 0.3 * scale;
    endtask

    task automatic set_nonlinearity();
        logic [15:0] pattern = 16'h5a3c;
        for (int which = 0; which < 4; which++) begin
            for (int k = 0; k < 16; k++) begin
                pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
                inl_unary[which][k] = (real'(pattern[7:0]) / 255.0 - 0.5) * 0.4;
            end
            for (int b = 0; b < 8; b++) begin
                pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
                inl_binary[which][b] = (real'(pattern[7:0]) / 255.0 - 0.5) * 0.016 * real'(b + 1);
            end
        end
        for (int k = 0; k < 16; k++) begin
            pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
            inl_d_unary[k] = (real'(pattern[7:0]) / 255.0 - 0.5) * 0.2;
            detector.inl_unary[k] = inl_d_unary[k];
        end

        // largest local step error of the four edge banks, in steps
        for (int which = 0; which < 4; which++)
            for (int code = 0; code < 4095; code++) begin
                real error = inl(which, code + 1) - inl(which, code);
                if (error < 0.0) error = -error;
                if (error > dnl_max) dnl_max = error;
            end
        $display("model dnl = %0.3f steps", dnl_max);
        check(dnl_max < 0.5, "model dnl is not under 0.5 step");
    endtask

    task automatic restart(input bit preset);
        rst_n = 1'b0;
        enable = 1'b0;
        start_in_tracking = preset;
        sum_watch = 1'b0;
        end_watch = 1'b0;
        interval_watch = 1'b0;
        repeat (3) @(posedge clk_logic);
        #1.0 rst_n = 1'b1;
        repeat (2) @(posedge clk_logic);
        #1.0;
        shortest_interval = 100.0;
        ramp_margin = 100.0;
        interval_watch = 1'b1;
        detector.missed_decisions = 0;
        code_at_end = 1'b0;
        sum_moved = 1'b0;
        enable = 1'b1;
    endtask

    // one calibration from reset
    task automatic calibrate(input string corner, input real duty_cycle, input real noise_amplitude,
                             input real dtc_offset);
        real spread, limit, hold, started, converged_at;
        real mean_spread;
        int start_detector, low_detector, high_detector;
        int drops = 0;
        string name = $sformatf("start_%s_offset_%0d_duty_%0d", corner,
                                int'(dtc_offset * 1.0e3), int'(duty_cycle * 100.0));
        if (detector_shift != 0.0)
            name = $sformatf("%s_detector_%0d", name, int'((dtc_offset + detector_shift) * 1.0e3));

        begin_case(name);
        set_model(corner, duty_cycle, noise_amplitude, dtc_offset);
        restart(1'b0);
        started = $realtime;
        converged_at = -1.0;
        late_clear();

        @(posedge read_done);
        #0.5;
        start_detector = dut.track_code;
        low_detector = start_detector;
        high_detector = start_detector;
        tracking_sum = accumulator_sum;
        sum_watch = 1'b1;
        end_watch = 1'b1;

        while ($realtime - started < 6000.0) begin
            @(posedge clk_logic);
            #0.5;
            if (converged && converged_at < 0.0)
                converged_at = $realtime - started;
            if (!converged && converged_at >= 0.0)
                drops++;
            if ($realtime - started > 5000.0) begin
                late_sample();
            end
            if (int'(dut.track_code) < low_detector) low_detector = dut.track_code;
            if (int'(dut.track_code) > high_detector) high_detector = dut.track_code;
        end

        spread = spread_ps();
        limit = spread_limit();
        mean_spread = late_mean_spread();
        hold = fixed_delay + reset_time;
        $display("%s: converged at %0.0f ns, spread %0.2f ps at the end, %0.2f ps of the mean periods over the last us, %0.2f ps at worst in it (limit %0.2f), detector %0d to %0d from %0d, shortest interval %0.3f ns, ramp margin %0.3f ns, codes %0d %0d %0d %0d",
                 name, converged_at, spread, mean_spread, late_spread, limit, low_detector, high_detector,
                 start_detector, shortest_interval, ramp_margin, a_rise, b_rise, a_fall, b_fall);
        check(converged_at >= 0.0 && converged_at <= 3000.0, {name, ": no convergence within 3 us"});
        check(drops == 0, {name, ": converged dropped"});
        check(mean_spread <= limit, {name, ": spread of the mean periods over the last us over the limit"});
        check(late_spread <= SPREAD_SPECIFIED, {name, ": worst spread over the last us over 4 ps"});
        check(high_detector - start_detector < 5 && start_detector - low_detector < 5,
              {name, ": detector code moved 5 steps or more"});
        check(!sum_moved, {name, ": mean edge code changed during tracking"});
        check(!code_at_end && !range_exhausted, {name, ": a code reached an end"});
        check(shortest_interval > hold, {name, ": ref_x2 interval shorter than the fixed delay and reset"});
        check(ramp_margin > RAMP_MARGIN, {name, ": a ramp ended within 0.1 ns of ref_buf's opposite edge"});
        check(detector.missed_decisions == 0, {name, ": detector model missed a decision"});
    endtask

    // period monitor read while tracking
    task automatic monitor_read();
        begin_case("monitor_read");
        @(posedge clk_logic);
        #1.0 read_request = 1'b1;
        @(posedge clk_logic);
        #1.0 read_request = 1'b0;
        @(posedge read_done);
        #0.5;
        model_periods();
        for (int i = 0; i < 4; i++) begin
            int expected = expected_read(period[i]);
            check(int'(read_code[i]) >= expected - 1 && int'(read_code[i]) <= expected + 1,
                  $sformatf("monitor read %0d gives %0d, model %0d", i, read_code[i], expected));
        end
        check(!sum_moved, "mean edge code changed across a monitor read");
    endtask

    // start in tracking from converged codes
    task automatic preset_start();
        logic [11:0] preset [4];
        logic [11:0] preset_detector = dut.track_code;
        int moved = 0;
        begin_case("preset_start");
        preset[0] = a_rise;
        preset[1] = b_rise;
        preset[2] = a_fall;
        preset[3] = b_fall;
        foreach (preset[i])
            default_code[i] = preset[i];
        default_detector = preset_detector;
        restart(1'b1);
        repeat (2) @(posedge clk_logic);
        #0.5;
        check(converged && !read_busy, "preset start is not tracking at once");
        tracking_sum = accumulator_sum;
        sum_watch = 1'b1;
        end_watch = 1'b1;
        repeat (160) @(posedge clk_logic);
        #0.5;
        foreach (preset[i]) begin
            int now = (i == 0) ? a_rise : (i == 1) ? b_rise : (i == 2) ? a_fall : b_fall;
            if (now - int'(preset[i]) > moved) moved = now - int'(preset[i]);
            if (int'(preset[i]) - now > moved) moved = int'(preset[i]) - now;
        end
        $display("preset start: spread %0.2f ps, largest code move %0d", spread_ps(), moved);
        check(converged, "preset start lost convergence");
        check(moved <= 3, "preset codes moved more than 3 steps");
        check(spread_ps() <= spread_limit(), "preset start spread over the limit");
        check(!sum_moved, "mean edge code changed after a preset start");
    endtask

    // hold freezes every code
    task automatic hold_check();
        logic [59:0] held;
        begin_case("hold");
        enable = 1'b0;
        repeat (2) @(posedge clk_logic);
        #0.5;
        held = {a_rise, b_rise, a_fall, b_fall, detector_code};
        repeat (40) @(posedge clk_logic);
        #0.5;
        check(held == {a_rise, b_rise, a_fall, b_fall, detector_code}, "codes moved while disabled");
        enable = 1'b1;
    endtask

    // a dtc_b whose step is too small for 1.6 ns within its range
    task automatic impossible();
        real started;
        begin_case("impossible_model");
        set_model("typical", 0.5, 0.0, 0.56);
        step[1] = 0.3;
        restart(1'b0);
        started = $realtime;
        while (!range_exhausted && $realtime - started < 10000.0)
            @(posedge clk_logic);
        $display("impossible model: range_exhausted %0b after %0.0f ns (expected)",
                 range_exhausted, $realtime - started);
        check(range_exhausted, "range_exhausted not raised for an impossible model");
    endtask

    // start in tracking from converged codes with the detector away from the mean of the periods
    task automatic detector_offset_start(input logic [47:0] codes, input int mean_detector,
                                         input int detector_offset, input string corner);
        real started, converged_at, spread, limit, worst_spread;
        real mean_spread;
        string name = $sformatf("detector_%s_%s", detector_offset > 0 ? "above" : "below", corner);
        begin_case(name);
        {default_code[0], default_code[1], default_code[2], default_code[3]} = codes;
        default_detector = 12'(mean_detector + detector_offset);
        restart(1'b1);
        started = $realtime;
        converged_at = 0.0;
        worst_spread = 0.0;
        late_clear();
        tracking_sum = accumulator_sum;
        sum_watch = 1'b1;
        end_watch = 1'b1;
        while ($realtime - started < 20000.0) begin
            @(posedge clk_logic);
            #0.5;
            if (!converged)
                converged_at = -1.0;
            else if (converged_at < 0.0)
                converged_at = $realtime - started;
            if (spread_ps() > worst_spread)
                worst_spread = spread_ps();
            if ($realtime - started > 19000.0) begin
                late_sample();
            end
        end
        spread = spread_ps();
        limit = spread_limit();
        mean_spread = late_mean_spread();
        $display("%s: converged from %0.0f ns, spread %0.2f ps at the end, %0.2f ps of the mean periods over the last us, %0.2f ps at worst in it (limit %0.2f), %0.1f ps at worst in the run, detector %0d for a mean of %0d, codes %0d %0d %0d %0d",
                 name, converged_at, spread, mean_spread, late_spread, limit, worst_spread,
                 dut.track_code, mean_detector, a_rise, b_rise, a_fall, b_fall);
        check(converged && converged_at >= 0.0, {name, ": not converged after 20 us"});
        check(mean_spread <= limit, {name, ": spread of the mean periods over the last us over the limit"});
        check(late_spread <= SPREAD_SPECIFIED, {name, ": worst spread over the last us over 4 ps"});
        check(int'(dut.track_code) - mean_detector <= 5 && mean_detector - int'(dut.track_code) <= 5,
              {name, ": detector not back within 5 steps of the mean"});
        check(!sum_moved, {name, ": mean edge code changed during tracking"});
        check(!code_at_end && !range_exhausted, {name, ": a code reached an end"});
        check(detector.missed_decisions == 0, {name, ": detector model missed a decision"});
    endtask

    task automatic register_defaults();
        default_code = '{12'd220, 12'd1640, 12'd220, 12'd1640};
        default_detector = 12'd1600;
    endtask

    string corners [3] = '{"slow", "typical", "fast"};
    real offsets [2] = '{0.36, 0.76};
    real duties [4] = '{0.44, 0.45, 0.55, 0.56};
    real extreme_duties [2] = '{0.44, 0.56};
    real shifts [2] = '{-0.1, 0.1};

    initial begin
        logic [47:0] converged_codes;
        int converged_detector;

        read_misses();
        set_nonlinearity();
        register_defaults();
        set_model("typical", 0.5, 0.0, 0.56);

        calibrate("typical", 0.45, 0.4, 0.56);
        monitor_read();
        hold_check();
        calibrate("typical", 0.55, 0.4, 0.56);
        preset_start();

        // start read at every fit, offset and duty
        foreach (corners[c])
            foreach (offsets[o])
                foreach (duties[k]) begin
                    register_defaults();
                    calibrate(corners[c], duties[k], 0.4, offsets[o]);

                    // detector off the mean in tracking, from the codes just converged
                    if (corners[c] != "typical" && duties[k] == 0.45 &&
                        offsets[o] == (corners[c] == "slow" ? 0.76 : 0.36)) begin
                        converged_codes = {a_rise, b_rise, a_fall, b_fall};
                        converged_detector = dut.track_code;
                        detector_offset_start(converged_codes, converged_detector, 300, corners[c]);
                        detector_offset_start(converged_codes, converged_detector, -300, corners[c]);
                    end
                end

        // the measured slow offset, and a detector offset 0.1 ns off the edges' at slow and fast
        foreach (duties[k]) begin
            register_defaults();
            calibrate("slow", duties[k], 0.4, 0.91);
        end
        foreach (shifts[j])
            foreach (extreme_duties[k]) begin
                detector_shift = shifts[j];
                register_defaults();
                calibrate("slow", extreme_duties[k], 0.4, 0.91);
                register_defaults();
                calibrate("fast", extreme_duties[k], 0.4, 0.36);
                detector_shift = 0.0;
            end

        impossible();
        end_case();
        unknown_listed();

        $display("failures = %0d", failures);
        $display("listed_misses = %0d", listed_misses);
        $finish;
    end

endmodule
