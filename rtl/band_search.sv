module band_search #(
    parameter int COUNT_WIDTH = 12,
    parameter int SEARCH_CYCLES = 128,
    parameter int COMPARE_CYCLES = 512,
    // clk_count cycles per logic cycle at 6.25 GHz, oscillator / 40 against ref / 2
    parameter int COUNTS_PER_CYCLE = 2,
    // logic cycles from a band change to the start of its window
    parameter int SETTLE_CYCLES = 8
) (
    input  logic                   clk_logic,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [COUNT_WIDTH-1:0] count,
    // high when a higher band code gives a higher frequency
    input  logic                   rises,
    // largest count error over a comparison window that the kept band may have
    input  logic [7:0]             error_limit,
    output logic [4:0]             band,
    output logic                   busy,
    output logic                   done,
    output logic                   failed,
    output logic signed [11:0]     band_error
);

    typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} state_t;
    typedef enum logic [1:0] {BINARY, CHOSEN, NEIGHBOUR} phase_t;

    state_t state;
    phase_t phase;
    logic [9:0] timer;
    logic [2:0] bit_index;
    logic [4:0] result, neighbour;
    logic [COUNT_WIDTH-1:0] start_count, window_diff;
    logic signed [11:0] window_error, error_size, chosen_error, chosen_size;
    logic too_fast, toward_higher;

    // count error of the window that ends now
    assign window_diff = count - start_count;
    always_comb begin
        if (phase == BINARY)
            window_error = 12'(window_diff) - 12'(SEARCH_CYCLES * COUNTS_PER_CYCLE);
        else
            window_error = 12'(window_diff) - 12'(COMPARE_CYCLES * COUNTS_PER_CYCLE);
        error_size = window_error < 0 ? -window_error : window_error;
        chosen_size = chosen_error < 0 ? -chosen_error : chosen_error;
        too_fast = window_error > 0;
        // the neighbour lies toward the target
        toward_higher = too_fast ^ rises;
    end

    logic [9:0] window_cycles;
    assign window_cycles = (phase == BINARY) ? 10'(SEARCH_CYCLES - 1) : 10'(COMPARE_CYCLES - 1);

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            phase <= BINARY;
            timer <= '0;
            bit_index <= '0;
            result <= '0;
            neighbour <= '0;
            start_count <= '0;
            chosen_error <= '0;
            band <= 5'd16;
            busy <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
            band_error <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= SETTLE;
                        phase <= BINARY;
                        timer <= '0;
                        bit_index <= 3'd4;
                        result <= '0;
                        band <= 5'd16;
                        busy <= 1'b1;
                        failed <= 1'b0;
                    end
                end

                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == 10'(SETTLE_CYCLES - 1)) begin
                        state <= MEASURE;
                        timer <= '0;
                        start_count <= count;
                    end
                end

                MEASURE: begin
                    timer <= timer + 1'b1;
                    if (timer == window_cycles) begin
                        state <= SETTLE;
                        timer <= '0;
                        case (phase)
                            // binary search, most significant bit first
                            BINARY: begin
                                if (bit_index != 3'd0) begin
                                    if (too_fast ^ rises) begin
                                        result <= band;
                                        band <= band | (5'd1 << (bit_index - 3'd1));
                                    end else begin
                                        result <= result;
                                        band <= result | (5'd1 << (bit_index - 3'd1));
                                    end
                                    bit_index <= bit_index - 3'd1;
                                end else begin
                                    phase <= CHOSEN;
                                    if (too_fast ^ rises) begin
                                        result <= band;
                                    end else begin
                                        band <= result;
                                    end
                                end
                            end

                            // the chosen band over the longer window
                            CHOSEN: begin
                                chosen_error <= window_error;
                                if (toward_higher && result != 5'd31 && window_error != 0) begin
                                    phase <= NEIGHBOUR;
                                    neighbour <= result + 5'd1;
                                    band <= result + 5'd1;
                                end else if (!toward_higher && result != 5'd0
                                             && window_error != 0) begin
                                    phase <= NEIGHBOUR;
                                    neighbour <= result - 5'd1;
                                    band <= result - 5'd1;
                                end else begin
                                    state <= IDLE;
                                    busy <= 1'b0;
                                    done <= 1'b1;
                                    band_error <= window_error;
                                    failed <= error_size > 12'(error_limit);
                                end
                            end

                            // keep the nearer of the two, the chosen one on a tie
                            NEIGHBOUR: begin
                                state <= IDLE;
                                busy <= 1'b0;
                                done <= 1'b1;
                                if (error_size < chosen_size) begin
                                    result <= neighbour;
                                    band_error <= window_error;
                                    failed <= error_size > 12'(error_limit);
                                end else begin
                                    band <= result;
                                    band_error <= chosen_error;
                                    failed <= chosen_size > 12'(error_limit);
                                end
                            end

                            default: phase <= BINARY;
                        endcase
                    end
                end

                default: state <= IDLE;
            endcase
        end

endmodule
