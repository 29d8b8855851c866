module watchdog #(
    parameter int COUNT_WIDTH = 12,
    parameter int MISSING_CYCLES = 64
) (
    input  logic                   clk_count,
    input  logic                   rst_n,
    input  logic                   heartbeat,
    output logic [COUNT_WIDTH-1:0] count_gray,
    output logic                   missing,
    output logic                   loss_toggle
);

    // free-running count of clk_count, held in Gray code for the crossing into clk_logic
    logic [COUNT_WIDTH-1:0] count, count_next;

    assign count_next = count + 1'b1;

    always_ff @(posedge clk_count or negedge rst_n)
        if (!rst_n) begin
            count <= '0;
            count_gray <= '0;
        end else begin
            count <= count_next;
            count_gray <= count_next ^ (count_next >> 1);
        end

    // heartbeat from clk_logic, which toggles every logic cycle while ref runs
    logic heartbeat_sync, heartbeat_last, heartbeat_seen;

    synchroniser heartbeat_synchroniser (
        .clk(clk_count), .rst_n, .in(heartbeat), .out(heartbeat_sync)
    );

    assign heartbeat_seen = heartbeat_sync != heartbeat_last;

    // missing after MISSING_CYCLES without a heartbeat edge, until the next edge
    localparam int TIMER_WIDTH = $clog2(MISSING_CYCLES + 1);
    logic [TIMER_WIDTH-1:0] timer;

    always_ff @(posedge clk_count or negedge rst_n)
        if (!rst_n) begin
            heartbeat_last <= 1'b0;
            timer <= '0;
            missing <= 1'b0;
            loss_toggle <= 1'b0;
        end else begin
            heartbeat_last <= heartbeat_sync;
            if (heartbeat_seen) begin
                timer <= '0;
                missing <= 1'b0;
            end else if (timer != TIMER_WIDTH'(MISSING_CYCLES)) begin
                timer <= timer + 1'b1;
            end else if (!missing) begin
                missing <= 1'b1;
                loss_toggle <= !loss_toggle;
            end
        end

endmodule
