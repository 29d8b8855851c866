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
    output logic up,
    output logic dn,
    output logic guard_tripped
);

    int up_pulse = 0;
    int dn_pulse = 0;

    // the latch comes up tripped from the operating point
    initial begin
        up = 1'b0;
        dn = 1'b0;
        guard_tripped = 1'b1;
    end

    always @(posedge lead_in) begin
        #(SKEW > 0.0 ? SKEW : 0.0);
        if (!up) begin
            up = 1'b1;
            up_pulse++;
            watch(1'b1, up_pulse);
        end
    end

    always @(posedge lag_in) begin
        #(SKEW < 0.0 ? -SKEW : 0.0);
        if (!dn) begin
            dn = 1'b1;
            dn_pulse++;
            watch(1'b0, dn_pulse);
        end
    end

    // both high starts the reset, which clears both after the reset pulse
    always @(posedge up or posedge dn)
        if (up && dn) begin
            #(RESET);
            up = 1'b0;
            dn = 1'b0;
        end

    // an output high alone for the guard time trips the latch while armed
    task automatic watch(input bit is_up, input int pulse);
        fork
            begin
                #(GUARD);
                if (guard_arm && (is_up ? (up && !dn && up_pulse == pulse)
                                        : (dn && !up && dn_pulse == pulse)))
                    guard_tripped = 1'b1;
            end
        join_none
    endtask

    always @(posedge guard_clear)
        guard_tripped = 1'b0;

endmodule
