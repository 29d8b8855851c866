module dpa #(
    parameter logic [11:0] RESET_A_RISE = 12'd720,
    parameter logic [11:0] RESET_B_RISE = 12'd2470,
    parameter logic [11:0] RESET_A_FALL = 12'd720,
    parameter logic [11:0] RESET_B_FALL = 12'd2470,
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

    typedef enum logic [1:0] {IDLE, READ, TRACK, HOLD} state_t;

    state_t state, resume;
    logic start_read;

    logic [ACC_WIDTH-1:0] accumulator [4];
    logic [ACC_WIDTH-1:0] track_accumulator;
    logic [11:0] track_code;
    logic signed [3:0] gear [4];

    logic [1:0] slot_select;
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

    // tracking step
    logic signed [3:0] slot_gear;
    logic [15:0] third;
    logic [17:0] own;
    logic signed [ACC_WIDTH+2:0] delta [4];
    logic signed [ACC_WIDTH+2:0] moved [4];
    logic [ACC_WIDTH-1:0] accumulator_next [4];
    logic [3:0] clipped;
    logic [8:0] track_step;
    logic [ACC_WIDTH:0] track_wide;
    logic [ACC_WIDTH-1:0] track_next;
    logic track_clipped;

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

    // the detector holds at the coarse gears and then moves a tenth as fast as the
    // periods, so it settles on their mean without wandering during the start
    always_comb begin
        track_step = (slot_gear > 0) ? 9'd256 >> slot_gear : 9'd0;
        track_wide = early ? 21'(track_accumulator) + 21'(track_step)
                           : 21'(track_accumulator) - 21'(track_step);
        track_clipped = track_wide > 21'(ACC_MAX);
        if (!track_clipped)
            track_next = ACC_WIDTH'(track_wide);
        else if (early)
            track_next = ACC_MAX;
        else
            track_next = '0;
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

    // converged drops only when a period falls four gears below the finest
    always_comb begin
        slot_end = 9'(slot_count) + 9'd1 >= 9'(cycles_per_select);
        fine_reached = 1'b1;
        fine_lost = 1'b0;
        for (int j = 0; j < 4; j++) begin
            if (gear[j] < $signed({1'b0, fine_gear}))
                fine_reached = 1'b0;
            if (gear[j] < $signed({1'b0, fine_gear}) - 4'sd3)
                fine_lost = 1'b1;
        end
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
            end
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
                    slot_select <= 2'd3;
                    slot_count <= '0;
                    slot_first <= 1'b1;
                    if (read_request || (enable && !start_in_tracking)) begin
                        state <= READ;
                        resume <= IDLE;
                        start_read <= !read_request;
                        read_index <= '0;
                        read_bit <= 4'd11;
                        sar_code <= 12'h800;
                    end else if (enable) begin
                        state <= TRACK;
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
                            read_index <= read_index + 2'd1;
                            read_bit <= 4'd11;
                            sar_code <= 12'h800;
                        end else begin
                            read_done <= 1'b1;
                            slot_count <= '0;
                            slot_first <= 1'b1;
                            // start: detector on the mean of the four readings
                            if (start_read) begin
                                track_accumulator <= {read_mean, 8'h80};
                                slot_select <= 2'd3;
                                for (int j = 0; j < 4; j++)
                                    gear[j] <= '0;
                                if (enable)
                                    state <= TRACK;
                                else
                                    state <= HOLD;
                            end else if (resume == TRACK && !enable) begin
                                state <= HOLD;
                            end else begin
                                state <= resume;
                            end
                        end
                    end
                end

                // one decision a cycle, select stepping 3, 2, 1, 0
                TRACK: begin
                    for (int j = 0; j < 4; j++)
                        accumulator[j] <= accumulator_next[j];
                    track_accumulator <= track_next;
                    if ((|clipped) || track_clipped)
                        range_exhausted <= 1'b1;

                    // gear shift on the decisions of this slot
                    if (!slot_first && early != last_decision) begin
                        if (slot_gear < $signed({1'b0, fine_gear}))
                            gear[slot_select] <= slot_gear + 4'sd1;
                        run_length <= 5'd1;
                    end else if (!slot_first && run_length + 5'd1 >= run_limit) begin
                        if (slot_gear > GEAR_MIN)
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
                        gear[slot_select - 2'd1] <= push_gear;
                        slot_select <= slot_select - 2'd1;
                        slot_count <= '0;
                        slot_first <= 1'b1;
                    end else begin
                        slot_count <= slot_count + 8'd1;
                        slot_first <= 1'b0;
                    end

                    if (read_request) begin
                        state <= READ;
                        resume <= TRACK;
                        start_read <= 1'b0;
                        read_index <= '0;
                        read_bit <= 4'd11;
                        sar_code <= 12'h800;
                    end else if (!enable) begin
                        state <= HOLD;
                    end
                end

                HOLD: begin
                    slot_count <= '0;
                    slot_first <= 1'b1;
                    if (read_request) begin
                        state <= READ;
                        resume <= HOLD;
                        start_read <= 1'b0;
                        read_index <= '0;
                        read_bit <= 4'd11;
                        sar_code <= 12'h800;
                    end else if (enable) begin
                        state <= TRACK;
                    end
                end
            endcase
        end
    end

    assign track_code = track_accumulator[ACC_WIDTH-1 -: 12];
    assign select = (state == READ) ? read_index : slot_select;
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
