`timescale 1ns / 1fs

// period detector: armed after each clk_logic edge, started by the first edge of the selected
// period, decided by the edge that ends it
module period_detector_model #(
    parameter bit BOTH_EDGES = 1'b0
) (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        period_edge,
    input  logic        qa,
    input  logic        qb,
    input  logic [1:0]  select,
    input  logic [22:0] lines,
    output logic        early
);

    // detector dtc and its reading errors, in ns
    real offset = 0.2;
    real step_ps = 0.8;
    real inl_unary [16];
    real reading_error [4] = '{0.0, 0.0, 0.0, 0.0};
    real arm_delay = 1.0;
    real decision_delay = 0.3;

    // peak decision noise, in ps, from a fixed-seed sequence
    real noise_ps = 0.0;
    logic [15:0] lfsr = 16'hace1;

    int stage = 0;
    int missed_decisions = 0;
    // the ramp is running, which a bench may watch
    /* verilator lint_off UNUSEDSIGNAL */
    bit busy = 1'b0;
    /* verilator lint_on UNUSEDSIGNAL */
    real armed_at, started_at, threshold;
    logic [1:0] armed_select;

    initial begin
        early = 1'b0;
        foreach (inl_unary[k])
            inl_unary[k] = 0.0;
    end

    function automatic int code_of(input logic [22:0] value);
        int ones = 0;
        for (int k = 0; k < 15; k++)
            if (value[8 + k])
                ones++;
        return ones * 256 + int'(value[7:0]);
    endfunction

    function automatic real delay_of(input int code);
        return offset + (real'(code) + inl_unary[code >> 8]) * step_ps * 1.0e-3;
    endfunction

    function automatic real noise();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        return (real'(lfsr) / 65535.0 - 0.5) * 2.0 * noise_ps * 1.0e-3;
    endfunction

    function automatic bit state_matches(input logic [1:0] which);
        case (which)
            2'd0: return qa && !qb;
            2'd1: return qa && qb;
            2'd2: return !qa && qb;
            default: return !qa && !qb;
        endcase
    endfunction

    always @(posedge clk_logic) begin
        if (stage != 0 && rst_n)
            missed_decisions++;
        stage = 1;
        armed_at = $realtime + arm_delay;
        #0.1 armed_select = select;
    end

    always @(period_edge) begin : decide
        real now;
        now = $realtime;
        if (BOTH_EDGES || period_edge) begin
            if (stage == 1 && now >= armed_at && state_matches(armed_select)) begin
                started_at = now;
                threshold = delay_of(code_of(lines)) - reading_error[armed_select] + noise();
                busy = 1'b1;
                stage = 2;
                fork begin #(threshold) busy = 1'b0; end join_none
            end else if (stage == 2) begin
                early <= #(decision_delay) (now - started_at) > threshold;
                stage = 0;
            end
        end
    end

endmodule
