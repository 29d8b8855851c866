`timescale 1ns / 1fs

// tristate pfd with its reset pulse and the missing-edge guard
module pfd_model #(
    parameter real RESET = 0.211,
    parameter real SKEW = 0.0,
    parameter real GUARD = 2.53
) (
    input  logic lead_in,
    input  logic lag_in,
    input  logic guard_arm,
    input  logic guard_clear,
    input  logic pump_enable,
    output logic up,
    output logic dn,
    output logic guard_tripped
);

    logic up_state, dn_state;
    int up_pulse = 0;
    int dn_pulse = 0;

    // the number of each pulse, delivered the guard time after it starts. A delayed assignment
    // carries it because Icarus gives a process forked in an automatic task the arguments of
    // the task's latest call, so a watch would judge the pulse then running, not its own.
    int up_due = 0;
    int dn_due = 0;

    // the latch comes up tripped from the operating point
    initial begin
        up_state = 1'b0;
        dn_state = 1'b0;
        guard_tripped = 1'b1;
    end

    // the pump sees the states only while it is enabled and the guard is clear
    assign up = up_state && pump_enable && !guard_tripped;
    assign dn = dn_state && pump_enable && !guard_tripped;

    always @(posedge lead_in) begin
        #(SKEW > 0.0 ? SKEW : 0.0);
        if (!up_state) begin
            up_state = 1'b1;
            up_pulse++;
            up_due <= #(GUARD) up_pulse;
        end
    end

    always @(posedge lag_in) begin
        #(SKEW < 0.0 ? -SKEW : 0.0);
        if (!dn_state) begin
            dn_state = 1'b1;
            dn_pulse++;
            dn_due <= #(GUARD) dn_pulse;
        end
    end

    // both set starts the reset, which clears both after the reset pulse
    always @(posedge up_state or posedge dn_state)
        if (up_state && dn_state) begin
            #(RESET);
            up_state = 1'b0;
            dn_state = 1'b0;
        end

    // a state set alone for the guard time trips the latch while armed
    always @(up_due)
        if (guard_arm && up_state && !dn_state && up_pulse == up_due)
            guard_tripped = 1'b1;

    always @(dn_due)
        if (guard_arm && dn_state && !up_state && dn_pulse == dn_due)
            guard_tripped = 1'b1;

    always @(posedge guard_clear)
        guard_tripped = 1'b0;

endmodule
