module dpa #(
    parameter logic [11:0] RESET_A_RISE = 12'd220,
    parameter logic [11:0] RESET_B_RISE = 12'd1640,
    parameter logic [11:0] RESET_A_FALL = 12'd220,
    parameter logic [11:0] RESET_B_FALL = 12'd1640,
    parameter logic [11:0] RESET_DETECTOR = 12'd1600
) (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start_in_tracking,
    input  logic [11:0] default_a_rise,
    input  logic [11:0] default_b_rise,
    input  logic [11:0] default_a_fall,
    input  logic [11:0] default_b_fall,
    input  logic [11:0] default_detector,
    input  logic [7:0]  cycles_per_select,
    input  logic [2:0]  fine_gear,
    // r of the start read with 8 fractional bits, default 217 (0.848)
    input  logic [9:0]  ratio,
    // K of the start read in steps, default 560. The read gives the detector's mean code, which
    // is 1.6 ns less the detector's own offset over its step, and no ratio alone turns that into
    // a mean code that fits both slow (edge offset 0.91 ns, step 1.0 ps) and fast (0.36 ns,
    // 0.63 ps, 2.57 ns of full scale). With K the mean code times the step comes to about 1.14 ns
    // at slow and 1.39 ns at fast, each about 0.15 ns or more inside its window
    input  logic [11:0] mean_addend,
    input  logic        early,
    input  logic        read_request,
    output logic [1:0]  select,
    output logic [11:0] detector_code,
    output logic [11:0] a_rise,
    output logic [11:0] b_rise,
    output logic [11:0] a_fall,
    output logic [11:0] b_fall,
    output logic [11:0] read_t0,
    output logic [11:0] read_t1,
    output logic [11:0] read_t2,
    output logic [11:0] read_t3,
    output logic        read_busy,
    output logic        read_done,
    output logic        converged,
    output logic        range_exhausted
);

    localparam int ACC_WIDTH = 20;
    localparam logic [ACC_WIDTH-1:0] ACC_MAX = '1;

    // a third of the coarse gain of 8 steps, in 1/256 steps
    localparam logic [12:0] COARSE_THIRD = 13'd683;

    // a run of equal decisions shifts up one gear, up to 64 steps a decision
    localparam logic signed [3:0] GEAR_MIN = -4'sd3;

    // the detector's coarsest gear, 16 steps a common decision or 256 a rotation
    localparam logic signed [3:0] DETECTOR_GEAR_MIN = -4'sd4;

    typedef enum logic [1:0] {IDLE, READ, TRACK, HOLD} state_t;

    state_t state, resume;
    logic start_read;

    logic [ACC_WIDTH-1:0] accumulator [4];
    logic [ACC_WIDTH-1:0] track_accumulator;
    logic [11:0] track_code;
    logic signed [3:0] gear [4];
    logic signed [3:0] detector_gear;
    logic signed [9:0] slot_net [4];
    logic last_common_early;
    logic detector_halving;
    logic common_seen;

    logic [1:0] slot_select;
    state_t state_next;
    logic [1:0] read_index_next, slot_select_next, select_next;
    logic [7:0] slot_count;
    logic slot_first;
    logic last_decision;
    logic [4:0] run_length;
    logic signed [ACC_WIDTH+1:0] slot_push;

    logic [1:0] read_index;
    logic [3:0] read_bit;
    logic [11:0] sar_code;
    logic [11:0] read_code [4];

    // successive approximation
    logic [11:0] sar_decided, sar_final;
    logic [13:0] read_sum;
    logic [11:0] read_mean;

    always_comb begin
        sar_decided = early ? sar_code : sar_code & ~(12'd1 << read_bit);
        sar_final = (sar_code & 12'hffe) | 12'(early);
        read_sum = 14'(read_code[0]) + 14'(read_code[1]) + 14'(read_code[2]) + 14'(sar_final);
        read_mean = 12'((read_sum + 14'd2) >> 2);
    end

    // start codes from the four reads, in 1/256 steps
    logic signed [15:0] read_error [4];
    logic signed [17:0] running_error [4];
    logic signed [ACC_WIDTH+9:0] start_moved [4];
    logic signed [ACC_WIDTH+9:0] start_moved_sum;
    logic signed [ACC_WIDTH+9:0] start_shift;
    logic signed [ACC_WIDTH+9:0] start_code [4];
    logic [ACC_WIDTH-1:0] start_accumulator [4];
    logic [3:0] start_clipped;

    // each period error in quarter steps is four times its read less the sum of all four,
    // so the mean read c_mean = sum / 4 needs no division
    always_comb begin
        read_error[0] = $signed({2'd0, read_code[0], 2'd0}) - $signed({2'd0, read_sum});
        read_error[1] = $signed({2'd0, read_code[1], 2'd0}) - $signed({2'd0, read_sum});
        read_error[2] = $signed({2'd0, read_code[2], 2'd0}) - $signed({2'd0, read_sum});
        read_error[3] = $signed({2'd0, sar_final, 2'd0}) - $signed({2'd0, read_sum});
        running_error[0] = '0;
        for (int j = 1; j < 4; j++)
            running_error[j] = running_error[j-1] + 18'(read_error[j-1]);
    end

    // each edge moves by minus the running error before it, which leaves B - A moved by
    // the error of T0 alone, and then all four shift so that their sum is ratio times the
    // read sum plus four times K, which puts the mean code at M = r * c_mean + K
    always_comb begin
        start_moved_sum = '0;
        for (int j = 0; j < 4; j++) begin
            start_moved[j] = $signed({10'd0, accumulator[j]}) - (30'(running_error[j]) <<< 6);
            start_moved_sum = start_moved_sum + start_moved[j];
        end
        start_shift = ($signed({6'd0, 24'(ratio) * 24'(read_sum)})
                       + $signed({8'd0, mean_addend, 10'd0}) - start_moved_sum) >>> 2;
        for (int j = 0; j < 4; j++) begin
            start_code[j] = start_moved[j] + start_shift;
            start_clipped[j] = start_code[j] < 0 || start_code[j] > $signed({10'd0, ACC_MAX});
            if (start_code[j] < 0)
                start_accumulator[j] = '0;
            else if (start_code[j] > $signed({10'd0, ACC_MAX}))
                start_accumulator[j] = ACC_MAX;
            else
                start_accumulator[j] = ACC_WIDTH'(start_code[j]);
        end
    end

    // tracking step
    logic signed [3:0] slot_gear;
    logic [15:0] third;
    logic [17:0] own;
    logic signed [ACC_WIDTH+2:0] delta [4];
    logic signed [ACC_WIDTH+2:0] moved [4];
    logic [ACC_WIDTH-1:0] accumulator_next [4];
    logic [3:0] clipped;

    always_comb begin
        slot_gear = gear[slot_select];
        if (slot_gear < 0)
            third = 16'(COARSE_THIRD) << (-slot_gear);
        else
            third = 16'(COARSE_THIRD >> slot_gear);
        own = 18'(third) + 18'(third) + 18'(third);
    end

    // own edge by the gain, the other three a third of it the other way
    always_comb begin
        for (int j = 0; j < 4; j++) begin
            if (2'(j) == slot_select)
                delta[j] = early ? $signed({5'd0, own}) : -$signed({5'd0, own});
            else
                delta[j] = early ? -$signed({7'd0, third}) : $signed({7'd0, third});
            moved[j] = $signed({3'd0, accumulator[j]}) + delta[j];
            clipped[j] = moved[j] < 0 || moved[j] > $signed({3'd0, ACC_MAX});
            if (moved[j] < 0)
                accumulator_next[j] = '0;
            else if (moved[j] > $signed({3'd0, ACC_MAX}))
                accumulator_next[j] = ACC_MAX;
            else
                accumulator_next[j] = ACC_WIDTH'(moved[j]);
        end
    end

    // net decisions of each slot of the last rotation, with the one that ends now
    logic signed [9:0] net_now;
    logic signed [9:0] net_final [4];
    logic all_early, all_late;
    logic signed [9:0] common;
    logic common_full;
    logic signed [9:0] common_half;
    logic signed [3:0] step_coarser;
    logic contested, slot_contested;

    always_comb begin
        net_now = (slot_first ? 10'sd0 : slot_net[slot_select]) + (early ? 10'sd1 : -10'sd1);
        for (int j = 0; j < 4; j++)
            net_final[j] = (2'(j) == slot_select) ? net_now : slot_net[j];
        all_early = 1'b1;
        all_late = 1'b1;
        common = net_final[0];
        for (int j = 0; j < 4; j++) begin
            if (net_final[j] <= 0) all_early = 1'b0;
            if (net_final[j] >= 0) all_late = 1'b0;
            if (net_final[j] > 0 && net_final[j] < common) common = net_final[j];
            if (net_final[j] < 0 && net_final[j] > common) common = net_final[j];
        end
        if (!all_early && !all_late)
            common = '0;
        slot_contested = 1'b0;
        for (int j = 0; j < 4; j++)
            if (2'(j) != slot_select && (net_now > 0 ? slot_net[j] < 0 : slot_net[j] > 0))
                slot_contested = 1'b1;
        common_half = $signed({2'd0, cycles_per_select}) >>> 1;
        step_coarser = detector_halving ? 4'sd1 : 4'sd2;
        common_full = (common == $signed({2'd0, cycles_per_select}))
                      || (common == -$signed({2'd0, cycles_per_select}));
    end

    // a run raises the gear only while another slot of the rotation decided the other
    // way, because decisions that agree across all four may be the detector's own error
    always_comb begin
        contested = 1'b0;
        for (int j = 0; j < 4; j++)
            if (2'(j) != slot_select && (early ? slot_net[j] < 0 : slot_net[j] > 0))
                contested = 1'b1;
    end

    // detector by the common part of the rotation, at its own gear
    logic [12:0] detector_unit;
    logic signed [ACC_WIDTH+10:0] track_wide;
    logic [ACC_WIDTH-1:0] track_next;
    logic track_clipped;

    always_comb begin
        if (detector_gear < 0)
            detector_unit = 13'd256 << (-detector_gear);
        else
            detector_unit = 13'd256 >> detector_gear;
        track_wide = $signed({11'd0, track_accumulator})
                     + 31'(common) * $signed({18'd0, detector_unit});
        track_clipped = track_wide < 0 || track_wide > $signed({11'd0, ACC_MAX});
        if (track_wide < 0)
            track_next = '0;
        else if (track_wide > $signed({11'd0, ACC_MAX}))
            track_next = ACC_MAX;
        else
            track_next = ACC_WIDTH'(track_wide);
    end

    // gear shift
    logic [4:0] run_limit;
    logic signed [ACC_WIDTH+1:0] push_next, push_size;
    logic [4:0] push_bits;
    logic signed [6:0] push_wide;
    logic signed [3:0] push_gear;
    logic slot_end;
    logic fine_reached, fine_lost;

    // at the finer gears an integer code crosses only every few decisions, so
    // runs of equal decisions grow and the run that shifts up grows with them
    always_comb begin
        if (slot_gear <= 0)
            run_limit = 5'd3;
        else if (slot_gear < 3)
            run_limit = 5'd4;
        else
            run_limit = 5'd4 + (5'd1 << (slot_gear - 4'sd3));
    end

    // the gear that takes this slot's corrections back in about four decisions
    always_comb begin
        push_next = (slot_first ? '0 : slot_push) +
                    (early ? $signed({4'd0, own}) : -$signed({4'd0, own}));
        push_size = (push_next < 0) ? -push_next : push_next;
        push_bits = '0;
        for (int b = 0; b < ACC_WIDTH + 1; b++)
            if (push_size > (ACC_WIDTH+2)'(1) << b)
                push_bits = 5'(b + 1);
        push_wide = 7'sd13 - $signed({2'd0, push_bits});
        if (push_wide < 7'(GEAR_MIN))
            push_gear = GEAR_MIN;
        else if (push_wide > $signed({4'd0, fine_gear}))
            push_gear = $signed({1'b0, fine_gear});
        else
            push_gear = 4'(push_wide);
    end

    // converged drops only when a period or the detector falls four gears below the finest
    always_comb begin
        slot_end = 9'(slot_count) + 9'd1 >= 9'(cycles_per_select);
        fine_reached = detector_gear >= $signed({1'b0, fine_gear});
        fine_lost = detector_gear < $signed({1'b0, fine_gear}) - 4'sd3;
        for (int j = 0; j < 4; j++) begin
            if (gear[j] < $signed({1'b0, fine_gear}))
                fine_reached = 1'b0;
            if (gear[j] < $signed({1'b0, fine_gear}) - 4'sd3)
                fine_lost = 1'b1;
        end
    end

    // state, read index and slot select after the next rising edge. read_request and enable
    // come from flops on the rising edge, so this holds from the falling edge on
    always_comb begin
        state_next = state;
        read_index_next = read_index;
        slot_select_next = slot_select;
        case (state)
            IDLE: begin
                slot_select_next = 2'd3;
                if (read_request || (enable && !start_in_tracking)) begin
                    state_next = READ;
                    read_index_next = '0;
                end else if (enable) begin
                    state_next = TRACK;
                end
            end
            READ: begin
                if (read_bit == 4'd0) begin
                    if (read_index != 2'd3) begin
                        read_index_next = read_index + 2'd1;
                    end else if (start_read) begin
                        slot_select_next = 2'd3;
                        if (enable)
                            state_next = TRACK;
                        else
                            state_next = HOLD;
                    end else if (resume == TRACK && !enable) begin
                        state_next = HOLD;
                    end else begin
                        state_next = resume;
                    end
                end
            end
            TRACK: begin
                if (slot_end)
                    slot_select_next = slot_select - 2'd1;
                if (read_request) begin
                    state_next = READ;
                    read_index_next = '0;
                end else if (!enable) begin
                    state_next = HOLD;
                end
            end
            HOLD: begin
                if (read_request) begin
                    state_next = READ;
                    read_index_next = '0;
                end else if (enable) begin
                    state_next = TRACK;
                end
            end
        endcase
        select_next = (state_next == READ) ? read_index_next : slot_select_next;
    end

    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            resume <= IDLE;
            start_read <= 1'b0;
            accumulator[0] <= {RESET_A_RISE, 8'h80};
            accumulator[1] <= {RESET_B_RISE, 8'h80};
            accumulator[2] <= {RESET_A_FALL, 8'h80};
            accumulator[3] <= {RESET_B_FALL, 8'h80};
            track_accumulator <= {RESET_DETECTOR, 8'h80};
            for (int j = 0; j < 4; j++) begin
                gear[j] <= '0;
                read_code[j] <= '0;
                slot_net[j] <= '0;
            end
            detector_gear <= '0;
            last_common_early <= 1'b0;
            detector_halving <= 1'b0;
            common_seen <= 1'b0;
            slot_select <= 2'd3;
            slot_count <= '0;
            slot_first <= 1'b1;
            last_decision <= 1'b0;
            run_length <= '0;
            slot_push <= '0;
            read_index <= '0;
            read_bit <= '0;
            sar_code <= '0;
            read_done <= 1'b0;
            converged <= 1'b0;
            range_exhausted <= 1'b0;
        end else begin
            read_done <= 1'b0;
            state <= state_next;
            read_index <= read_index_next;
            slot_select <= slot_select_next;

            // early at this edge is the decision on the select and detector code
            // set at the previous edge
            case (state)
                IDLE: begin
                    accumulator[0] <= {default_a_rise, 8'h80};
                    accumulator[1] <= {default_b_rise, 8'h80};
                    accumulator[2] <= {default_a_fall, 8'h80};
                    accumulator[3] <= {default_b_fall, 8'h80};
                    track_accumulator <= {default_detector, 8'h80};
                    converged <= 1'b0;
                    slot_count <= '0;
                    slot_first <= 1'b1;
                    for (int j = 0; j < 4; j++)
                        slot_net[j] <= '0;
                    detector_gear <= $signed({1'b0, fine_gear});
                    detector_halving <= 1'b0;
                    common_seen <= 1'b0;
                    if (read_request || (enable && !start_in_tracking)) begin
                        resume <= IDLE;
                        start_read <= !read_request;
                        read_bit <= 4'd11;
                        sar_code <= 12'h800;
                    end else if (enable) begin
                        for (int j = 0; j < 4; j++)
                            gear[j] <= $signed({1'b0, fine_gear});
                        converged <= 1'b1;
                    end
                end

                // one bit a cycle, most significant first
                READ: begin
                    if (read_bit != 4'd0) begin
                        read_bit <= read_bit - 4'd1;
                        sar_code <= sar_decided | (12'd1 << (read_bit - 4'd1));
                    end else begin
                        read_code[read_index] <= sar_final;
                        if (read_index != 2'd3) begin
                            read_bit <= 4'd11;
                            sar_code <= 12'h800;
                        end else begin
                            read_done <= 1'b1;
                            slot_count <= '0;
                            slot_first <= 1'b1;
                            // start: detector on the mean of the four reads, edges from them
                            if (start_read) begin
                                track_accumulator <= {read_mean, 8'h80};
                                for (int j = 0; j < 4; j++)
                                    accumulator[j] <= start_accumulator[j];
                                if (|start_clipped)
                                    range_exhausted <= 1'b1;
                                for (int j = 0; j < 4; j++) begin
                                    gear[j] <= '0;
                                    slot_net[j] <= '0;
                                end
                                detector_gear <= $signed({1'b0, fine_gear});
                                detector_halving <= 1'b0;
                                common_seen <= 1'b0;
                            end
                        end
                    end
                end

                // one decision a cycle, select stepping 3, 2, 1, 0
                TRACK: begin
                    for (int j = 0; j < 4; j++)
                        accumulator[j] <= accumulator_next[j];
                    if (|clipped)
                        range_exhausted <= 1'b1;

                    // gear shift on the decisions of this slot
                    if (!slot_first && early != last_decision) begin
                        if (slot_gear < $signed({1'b0, fine_gear}))
                            gear[slot_select] <= slot_gear + 4'sd1;
                        run_length <= 5'd1;
                    end else if (!slot_first && run_length + 5'd1 >= run_limit) begin
                        if (slot_gear > GEAR_MIN && contested)
                            gear[slot_select] <= slot_gear - 4'sd1;
                        run_length <= '0;
                    end else begin
                        run_length <= slot_first ? 5'd1 : run_length + 5'd1;
                    end
                    last_decision <= early;

                    if (fine_reached)
                        converged <= 1'b1;
                    else if (fine_lost)
                        converged <= 1'b0;

                    // the period before this one took this slot's corrections, so it
                    // starts at a gear that can take them back within a few decisions
                    slot_push <= push_next;
                    if (slot_end) begin
                        if (slot_contested || push_gear > gear[slot_select - 2'd1])
                            gear[slot_select - 2'd1] <= push_gear;
                        slot_count <= '0;
                        slot_first <= 1'b1;
                    end else begin
                        slot_count <= slot_count + 8'd1;
                        slot_first <= 1'b0;
                    end

                    // the part common to the whole rotation moves the detector and clears
                    // the slot counts, which are stale once the detector has moved. A full rotation of one sign takes a coarser detector
                    // gear, two until the first change of sign, and a change of sign or a
                    // common part under half the slot takes a finer one
                    if (slot_end) begin
                        for (int j = 0; j < 4; j++)
                            slot_net[j] <= (common != 0) ? '0 : net_final[j];
                        if (common != 0) begin
                            track_accumulator <= track_next;
                            if (track_clipped)
                                range_exhausted <= 1'b1;
                            last_common_early <= common > 0;
                            common_seen <= 1'b1;
                            if ((common_seen && (common > 0) != last_common_early)
                                || common < common_half && common > -common_half) begin
                                detector_halving <= 1'b1;
                                if (detector_gear < $signed({1'b0, fine_gear}))
                                    detector_gear <= detector_gear + 4'sd1;
                            end else if (common_full) begin
                                if (detector_gear <= DETECTOR_GEAR_MIN + step_coarser)
                                    detector_gear <= DETECTOR_GEAR_MIN;
                                else
                                    detector_gear <= detector_gear - step_coarser;
                            end
                        end
                    end else begin
                        slot_net[slot_select] <= net_now;
                    end

                    if (read_request) begin
                        resume <= TRACK;
                        start_read <= 1'b0;
                        read_bit <= 4'd11;
                        sar_code <= 12'h800;
                    end
                end

                HOLD: begin
                    slot_count <= '0;
                    slot_first <= 1'b1;
                    if (read_request) begin
                        resume <= HOLD;
                        start_read <= 1'b0;
                        read_bit <= 4'd11;
                        sar_code <= 12'h800;
                    end
                end
            endcase
        end
    end

    assign track_code = track_accumulator[ACC_WIDTH-1 -: 12];

    // The select lines change on the falling edge, half a cycle ahead of the measurement that
    // uses them, so that they have settled long before the detector is armed about 1 ns after
    // the rising edge. The detector holds its select while armed.
    always_ff @(negedge clk_logic or negedge rst_n)
        if (!rst_n)
            select <= 2'd3;
        else
            select <= select_next;
    assign detector_code = (state == READ) ? sar_code : track_code;
    assign a_rise = accumulator[0][ACC_WIDTH-1 -: 12];
    assign b_rise = accumulator[1][ACC_WIDTH-1 -: 12];
    assign a_fall = accumulator[2][ACC_WIDTH-1 -: 12];
    assign b_fall = accumulator[3][ACC_WIDTH-1 -: 12];
    assign read_t0 = read_code[0];
    assign read_t1 = read_code[1];
    assign read_t2 = read_code[2];
    assign read_t3 = read_code[3];
    assign read_busy = state == READ;

endmodule
