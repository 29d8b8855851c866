`timescale 1ns / 1fs

// third-order passive filter: c2 on vtune, r1 and c1 to ground, r3 into c3 on vctrl, and
// while hold is high the divider's level through its resistance onto c1
module loop_filter_model #(
    parameter real R1 = 3.9e3,
    parameter real C1 = 65.0e-12,
    parameter real C2 = 3.2e-12,
    parameter real R3 = 2.6e3,
    parameter real C3 = 1.6e-12,
    // the hold's divider, its level and its resistance with the switches, on the zero node
    parameter real HOLD_LEVEL = 0.6,
    parameter real HOLD_OHMS = 1.55e3,
    parameter real TICK = 0.1
) (
    input  real  current,
    input  logic hold,
    output real  vtune,
    output real  vctrl
);

    real vzero;
    real held_current = 0.0;
    logic held_hold = 1'b0;
    real last_time = 0.0;

    // a cold start finds the filter discharged
    initial begin
        vtune = 0.0;
        vzero = 0.0;
        vctrl = 0.0;
    end

    // node derivatives in V/s
    function automatic real dvtune(input real vt, input real vz, input real vc, input real i);
        return (i - (vt - vz) / R1 - (vt - vc) / R3) / C2;
    endfunction

    function automatic real dvzero(input real vt, input real vz, input logic held);
        return ((vt - vz) / R1 + (held ? (HOLD_LEVEL - vz) / HOLD_OHMS : 0.0)) / C1;
    endfunction

    function automatic real dvctrl(input real vt, input real vc);
        return (vt - vc) / R3 / C3;
    endfunction

    // fourth-order Runge-Kutta at constant current and hold, which keeps the charge on the three
    // capacitors exact; steps are at most one tick, far below the 4 ns of r3 c3
    task automatic advance(input real seconds, input real i, input logic held);
        real h, t1, z1, c1v, t2, z2, c2v, t3, z3, c3v, t4, z4, c4v;
        h = seconds;
        t1 = dvtune(vtune, vzero, vctrl, i);
        z1 = dvzero(vtune, vzero, held);
        c1v = dvctrl(vtune, vctrl);
        t2 = dvtune(vtune + 0.5 * h * t1, vzero + 0.5 * h * z1, vctrl + 0.5 * h * c1v, i);
        z2 = dvzero(vtune + 0.5 * h * t1, vzero + 0.5 * h * z1, held);
        c2v = dvctrl(vtune + 0.5 * h * t1, vctrl + 0.5 * h * c1v);
        t3 = dvtune(vtune + 0.5 * h * t2, vzero + 0.5 * h * z2, vctrl + 0.5 * h * c2v, i);
        z3 = dvzero(vtune + 0.5 * h * t2, vzero + 0.5 * h * z2, held);
        c3v = dvctrl(vtune + 0.5 * h * t2, vctrl + 0.5 * h * c2v);
        t4 = dvtune(vtune + h * t3, vzero + h * z3, vctrl + h * c3v, i);
        z4 = dvzero(vtune + h * t3, vzero + h * z3, held);
        c4v = dvctrl(vtune + h * t3, vctrl + h * c3v);
        vtune = vtune + h / 6.0 * (t1 + 2.0 * t2 + 2.0 * t3 + t4);
        vzero = vzero + h / 6.0 * (z1 + 2.0 * z2 + 2.0 * z3 + z4);
        vctrl = vctrl + h / 6.0 * (c1v + 2.0 * c2v + 2.0 * c3v + c4v);
    endtask

    // the current and hold since the last update act until now
    task automatic update();
        real now, span;
        now = $realtime;
        span = now - last_time;
        while (span > 1.0e-9) begin
            advance((span > TICK ? TICK : span) * 1.0e-9, held_current, held_hold);
            span -= TICK;
        end
        last_time = now;
        held_current = current;
        held_hold = hold;
    endtask

    always @(current or hold)
        update();

    always #(TICK)
        update();

endmodule
