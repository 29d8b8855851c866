module lock_detector #(
    parameter int COUNT_WIDTH = 12,
    // a power of two, so that the cycle counter wraps at the window's end
    parameter int WINDOW_CYCLES = 128,
    // clk_count cycles in a window when fb is locked to ref_x4
    parameter int WINDOW_COUNT = 256,
    parameter int RISE_WINDOWS = 4,
    // the total may move by this much over RISE_WINDOWS windows for locked to rise
    parameter int RISE_TOLERANCE = 1,
    // and by more than this after lock for locked to fall
    parameter int FALL_TOLERANCE = 2
) (
    input  logic                   clk_logic,
    input  logic                   rst_n,
    input  logic                   enable,
    input  logic [COUNT_WIDTH-1:0] count,
    input  logic                   guard_tripped,
    output logic                   locked,
    output logic                   window_end,
    output logic signed [15:0]     total
);

    // window timing
    localparam int CYCLE_WIDTH = $clog2(WINDOW_CYCLES);
    logic [CYCLE_WIDTH-1:0] cycle;
    logic started;
    logic [COUNT_WIDTH-1:0] last_count, window_diff;
    logic signed [15:0] window_error, total_next;

    assign window_end = enable && started && cycle == CYCLE_WIDTH'(WINDOW_CYCLES - 1);
    assign window_diff = count - last_count;
    assign window_error = 16'(window_diff) - 16'(WINDOW_COUNT);
    assign total_next = total + window_error;

    // distance of the total from where a span began
    logic signed [15:0] anchor, moved, moved_size;
    logic [2:0] span;
    logic tripped_seen;

    assign moved = total_next - anchor;
    assign moved_size = moved < 0 ? -moved : moved;

    // the total accumulates from loop release and is never restarted by a window, so a
    // frequency error that is small in any one window still builds up across windows
    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            cycle <= '0;
            started <= 1'b0;
            last_count <= '0;
            total <= '0;
            anchor <= '0;
            span <= '0;
            tripped_seen <= 1'b0;
            locked <= 1'b0;
        end else if (!enable) begin
            cycle <= '0;
            started <= 1'b0;
            total <= '0;
            anchor <= '0;
            span <= '0;
            tripped_seen <= 1'b0;
            locked <= 1'b0;
        end else if (!started) begin
            started <= 1'b1;
            cycle <= '0;
            last_count <= count;
        end else begin
            cycle <= cycle + 1'b1;
            if (window_end) begin
                last_count <= count;
                total <= total_next;

                tripped_seen <= 1'b0;

                // a tripped guard freezes vtune, so no span that it overlaps can count
                if (guard_tripped || tripped_seen) begin
                    locked <= 1'b0;
                    anchor <= total_next;
                    span <= '0;
                end else if (locked) begin
                    if (moved_size > 16'(FALL_TOLERANCE)) begin
                        locked <= 1'b0;
                        anchor <= total_next;
                        span <= '0;
                    end
                end else if (moved_size > 16'(RISE_TOLERANCE)) begin
                    anchor <= total_next;
                    span <= '0;
                end else if (span == 3'(RISE_WINDOWS - 1)) begin
                    locked <= 1'b1;
                end else begin
                    span <= span + 1'b1;
                end
            end else if (guard_tripped) begin
                locked <= 1'b0;
                tripped_seen <= 1'b1;
            end
        end

endmodule
