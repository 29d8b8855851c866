`timescale 1ns / 1fs

module quadrupler_converge_tb;

    localparam real REF_PERIOD = 6.4;

    real duty = 0.5;
    real run_us = 8.0;
    real average_us = 1.0;

    logic ref_buf = 1'b0;
    logic clk_logic = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    logic early;
    logic [11:0] default_code [4];
    logic [11:0] default_detector;

    logic [1:0] select;
    logic [11:0] detector_code, a_rise, b_rise, a_fall, b_fall;
    logic converged, range_exhausted;
    logic [22:0] ar, br, af, bf, d;
    logic qa, qb, ref_x4;

    dpa logic_core (
        .clk_logic, .rst_n, .enable, .start_in_tracking(1'b0),
        .default_a_rise(default_code[0]), .default_b_rise(default_code[1]),
        .default_a_fall(default_code[2]), .default_b_fall(default_code[3]),
        .default_detector, .cycles_per_select(8'd16), .fine_gear(3'd5), .ratio(10'd217),
        .mean_addend(12'd560), .early,
        .read_request(1'b0), .select, .detector_code, .a_rise, .b_rise, .a_fall, .b_fall,
        .read_t0(), .read_t1(), .read_t2(), .read_t3(), .read_busy(), .read_done(),
        .converged, .range_exhausted
    );

    edge_codes lines (
        .ref_buf, .rst_n, .a_rise, .b_rise, .a_fall, .b_fall, .detector_code,
        .ar, .br, .af, .bf, .d
    );

    quadrupler_model quadrupler (.ref_buf, .ar, .af, .br, .bf, .qa, .qb, .ref_x4);

    // detector dtc and the per-period reading error, in ns
    real detector_offset = 0.2;
    real detector_step = 0.8;
    real reading_error [4] = '{0.0, 0.0, 0.0, 0.0};

    `include "plusargs.svh"

    // delay table of one edge from the transistor code sweep
    task automatic load_table(input int which);
        string name;
        int points;
        real code, delay, last;
        name = which == 0 ? "a_rise" : which == 1 ? "b_rise" : which == 2 ? "a_fall" : "b_fall";
        points = int_arg({name, "_points"});
        if (points < 2 || points > 8) begin
            $display("error: %s needs 2 to 8 table points", name);
            $finish(1);
        end
        last = -1.0;
        for (int k = 0; k < points; k++) begin
            code = real'(int_arg($sformatf("%s_code_%0d", name, k)));
            delay = real_arg($sformatf("%s_delay_%0d", name, k), -1.0);
            if (delay < 0.0 || code <= last) begin
                $display("error: %s table point %0d missing or out of order", name, k);
                $finish(1);
            end
            last = code;
            case (which)
                0: begin quadrupler.dtc_a.code_rise[k] = code; quadrupler.dtc_a.delay_rise[k] = delay; end
                1: begin quadrupler.dtc_b.code_rise[k] = code; quadrupler.dtc_b.delay_rise[k] = delay; end
                2: begin quadrupler.dtc_a.code_fall[k] = code; quadrupler.dtc_a.delay_fall[k] = delay; end
                default: begin quadrupler.dtc_b.code_fall[k] = code; quadrupler.dtc_b.delay_fall[k] = delay; end
            endcase
        end
        case (which)
            0: quadrupler.dtc_a.points_rise = points;
            1: quadrupler.dtc_b.points_rise = points;
            2: quadrupler.dtc_a.points_fall = points;
            default: quadrupler.dtc_b.points_fall = points;
        endcase
    endtask

    // fitted model from the transistor code sweep
    initial begin
        string edge_name [4];
        edge_name = '{"a_rise", "b_rise", "a_fall", "b_fall"};
        duty = real_arg("duty", 0.5);
        run_us = real_arg("run_us", 8.0);
        load_table(0);
        load_table(1);
        load_table(2);
        load_table(3);
        for (int i = 0; i < 4; i++) begin
            quadrupler.path[i] = real_arg({"path_", edge_name[i]}, 0.4);
            reading_error[i] = real_arg($sformatf("reading_error_%0d", i), 0.0);
            default_code[i] = 12'(int_arg({"default_", edge_name[i]}));
        end
        quadrupler.high_time = real_arg("high_time", 0.55);
        detector_offset = real_arg("detector_offset", 0.2);
        detector_step = real_arg("detector_step", 0.8);
        detector.offset = detector_offset;
        detector.step_ps = detector_step;
        foreach (reading_error[i])
            detector.reading_error[i] = reading_error[i];
        default_detector = 12'(int'((REF_PERIOD / 4.0 - detector_offset) / (detector_step * 1.0e-3)));
    end

    // reference and logic clock
    initial begin
        #1.0;
        forever begin
            ref_buf = 1'b1;
            #(duty * REF_PERIOD);
            ref_buf = 1'b0;
            #((1.0 - duty) * REF_PERIOD);
        end
    end

    always @(posedge ref_buf)
        clk_logic <= #0.2 ~clk_logic;

    // the detector reads each period long by its reading error
    period_detector_model detector (
        .clk_logic, .rst_n(1'b1), .period_edge(ref_x4), .qa, .qb, .select, .lines(d), .early
    );

    // last ref_x4 edge that started each period
    real last_start [4] = '{0.0, 0.0, 0.0, 0.0};
    real model_period [4] = '{0.0, 0.0, 0.0, 0.0};

    always @(posedge ref_x4) begin : period_watch
        int which;
        which = (qa && !qb) ? 0 : (qa && qb) ? 1 : (!qa && qb) ? 2 : 3;
        model_period[(which + 3) % 4] = $realtime - last_start[(which + 3) % 4];
        last_start[which] = $realtime;
    end

    // run, then average the dithered codes over the last microsecond
    real code_sum [4];
    real converged_at = -1.0;
    real started;
    int samples = 0;

    initial begin
        repeat (3) @(posedge clk_logic);
        #1.0 rst_n = 1'b1;
        @(posedge clk_logic);
        #1.0 enable = 1'b1;
        started = $realtime;
        for (int i = 0; i < 4; i++)
            code_sum[i] = 0.0;
        while ($realtime - started < run_us * 1.0e3) begin
            @(posedge clk_logic);
            #0.5;
            if (converged && converged_at < 0.0)
                converged_at = $realtime - started;
            if ($realtime - started >= (run_us - average_us) * 1.0e3) begin
                code_sum[0] += real'(a_rise);
                code_sum[1] += real'(b_rise);
                code_sum[2] += real'(a_fall);
                code_sum[3] += real'(b_fall);
                samples++;
            end
        end
        $display("converge_us = %0.4f", converged_at < 0.0 ? -1.0 : converged_at * 1.0e-3);
        $display("converged = %0d", converged);
        $display("range_exhausted = %0d", range_exhausted);
        $display("code_a_rise = %0.4f", code_sum[0] / samples);
        $display("code_b_rise = %0.4f", code_sum[1] / samples);
        $display("code_a_fall = %0.4f", code_sum[2] / samples);
        $display("code_b_fall = %0.4f", code_sum[3] / samples);
        $display("code_detector = %0d", logic_core.track_code);
        for (int i = 0; i < 4; i++)
            $display("model_period_%0d = %0.4f", i, model_period[i] * 1.0e3);
        $finish;
    end

endmodule
