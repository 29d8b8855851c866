module count_sync #(
    parameter int COUNT_WIDTH = 12
) (
    input  logic                   clk_logic,
    input  logic                   rst_n,
    input  logic [COUNT_WIDTH-1:0] count_gray,
    input  logic                   loss_toggle,
    input  logic                   guard_tripped,
    output logic                   heartbeat,
    output logic [COUNT_WIDTH-1:0] count,
    output logic                   reference_lost,
    output logic                   guard_tripped_sync
);

    // heartbeat for the watchdog
    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n)
            heartbeat <= 1'b0;
        else
            heartbeat <= !heartbeat;

    // Gray count into clk_logic, then to binary
    logic [COUNT_WIDTH-1:0] gray_sync;

    synchroniser #(.WIDTH(COUNT_WIDTH)) count_synchroniser (
        .clk(clk_logic), .rst_n, .in(count_gray), .out(gray_sync)
    );

    always_comb begin
        count[COUNT_WIDTH-1] = gray_sync[COUNT_WIDTH-1];
        for (int k = COUNT_WIDTH - 2; k >= 0; k--)
            count[k] = count[k+1] ^ gray_sync[k];
    end

    // a loss toggles while clk_logic is stopped, so it shows as one event once ref returns
    logic loss_sync, loss_last;

    synchroniser loss_synchroniser (
        .clk(clk_logic), .rst_n, .in(loss_toggle), .out(loss_sync)
    );

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n)
            loss_last <= 1'b0;
        else
            loss_last <= loss_sync;

    assign reference_lost = loss_sync != loss_last;

    // guard latch state from the pfd
    synchroniser guard_synchroniser (
        .clk(clk_logic), .rst_n, .in(guard_tripped), .out(guard_tripped_sync)
    );

endmodule
