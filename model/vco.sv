`timescale 1ns / 1fs

// lc oscillator: frequency from band, vctrl, supply and temperature, phase integrated in
// cycles, and an edge at every half cycle. The supply's ripple comes with its quadrature, so
// that pushing may lag or lead it
module vco_model #(
    parameter real F_BAND0 = 6.794e9,
    parameter real BAND_STEP = -34.0e6,
    parameter real VTUNE_MID = 0.6,
    parameter real KVCO = -175.0e6,
    parameter real CURVE = 0.0,
    parameter real PUSHING = 0.37e6,
    parameter real PUSHING_QUADRATURE = 0.0,
    parameter real DRIFT = 0.1e6,
    parameter real TICK = 0.1
) (
    input  logic [4:0] band,
    input  real        vctrl,
    input  real        vdd_error,
    input  real        vdd_quadrature,
    output logic       osc
);

    // temperature away from the corner's, in K, which a bench may set
    real temperature_shift = 0.0;

    real frequency = 6.25e9;
    real phase = 0.0;
    real last_frequency = 6.25e9;
    real last_time = 0.0;
    longint next_half = 1;

    initial osc = 1'b1;

    function automatic real frequency_of();
        real v;
        v = vctrl - VTUNE_MID;
        return F_BAND0 + BAND_STEP * real'(band) + KVCO * v + CURVE * v * v
               + PUSHING * vdd_error + PUSHING_QUADRATURE * vdd_quadrature
               + DRIFT * temperature_shift;
    endfunction

    // the tick runs half a tick after the filter's, so it reads a settled vctrl
    bit started = 1'b0;

    always begin
        if (!started) begin
            #(TICK / 2.0);
            started = 1'b1;
            last_time = $realtime;
            last_frequency = frequency_of();
        end
        tick();
        #(TICK);
    end

    // phase by the trapezoid rule, then every half cycle that falls before the next tick
    task automatic tick();
        real now, wait_ns;
        now = $realtime;
        frequency = frequency_of();
        if (frequency < 1.0e9)
            frequency = 1.0e9;
        phase += 0.5 * (frequency + last_frequency) * (now - last_time) * 1.0e-9;
        last_frequency = frequency;
        last_time = now;
        wait_ns = (0.5 * real'(next_half) - phase) / frequency * 1.0e9;
        while (wait_ns < TICK) begin
            if (wait_ns < 0.0)
                wait_ns = 0.0;
            osc <= #(wait_ns) next_half[0] ? 1'b0 : 1'b1;
            next_half++;
            wait_ns = (0.5 * real'(next_half) - phase) / frequency * 1.0e9;
        end
    endtask

endmodule
