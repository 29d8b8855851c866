`timescale 1ns / 1fs

// closed loop of the block models; fitted figures are parameters with typical defaults
module pll_model #(
    // supply, regulator and ripple
    parameter real VDD = 1.2,
    parameter real VDD_CLK_RATIO = 0.87,
    parameter real REJECTION_DB = 34.4,
    parameter real RIPPLE = 0.0,
    parameter real RIPPLE_HZ = 5.0e6,

    // quadrupler edges, offsets and path delays in ns, steps in ps
    parameter real REFERENCE_DELAY = 0.2,
    parameter real OFFSET_A_RISE = 0.56,
    parameter real OFFSET_B_RISE = 0.56,
    parameter real OFFSET_A_FALL = 0.56,
    parameter real OFFSET_B_FALL = 0.56,
    parameter real STEP_A_RISE = 0.78,
    parameter real STEP_B_RISE = 0.78,
    parameter real STEP_A_FALL = 0.78,
    parameter real STEP_B_FALL = 0.78,
    parameter real PATH_A_RISE = 0.4,
    parameter real PATH_B_RISE = 0.4,
    parameter real PATH_A_FALL = 0.4,
    parameter real PATH_B_FALL = 0.4,
    parameter real HIGH_TIME = 0.55,
    parameter real REFERENCE_PS_PER_MV = 0.6,

    // period detector, offset and reading errors in ns, step in ps
    parameter real DETECTOR_OFFSET = 0.56,
    parameter real DETECTOR_STEP = 0.79,
    parameter real READING_ERROR_0 = 0.0,
    parameter real READING_ERROR_1 = 0.0,
    parameter real READING_ERROR_2 = 0.0,
    parameter real READING_ERROR_3 = 0.0,

    // pfd and pump, times in ns
    parameter real PFD_RESET = 0.211,
    parameter real PFD_SKEW = 0.0,
    parameter real GUARD_TIME = 2.53,
    parameter real PUMP_CURRENT = 200.0e-6,
    parameter real PUMP_MISMATCH = 0.0041,
    parameter real PUMP_LEAKAGE = 0.0,
    parameter real PUMP_SUPPLY_PER_V = 0.19,

    // loop filter
    parameter real R1 = 3.9e3,
    parameter real C1 = 65.0e-12,
    parameter real C2 = 3.2e-12,
    parameter real R3 = 2.6e3,
    parameter real C3 = 1.6e-12,
    parameter real HOLD_LEVEL = 0.6,
    parameter real HOLD_OHMS = 1.55e3,
    parameter real VTUNE_MID = 0.6,

    // oscillator, frequencies in Hz, gains per V and per K
    parameter real F_BAND0 = 6.794e9,
    parameter real BAND_STEP = -34.0e6,
    parameter real KVCO = -175.0e6,
    parameter real KVCO_CURVE = 0.0,
    parameter real DRIFT = 0.1e6,

    // oscillator pushing against vdd in Hz/V, signed, at DC and under ripple at 1, 5 and 20 MHz,
    // each with its phase in degrees against the ripple on vdd (positive where the frequency
    // leads the ripple)
    parameter real PUSHING_DC = 0.37e6,
    parameter real PUSHING_1MHZ = 32.3e6,
    parameter real PUSHING_5MHZ = 41.6e6,
    parameter real PUSHING_20MHZ = 48.4e6,
    parameter real PUSHING_PHASE_1MHZ = 0.0,
    parameter real PUSHING_PHASE_5MHZ = 0.0,
    parameter real PUSHING_PHASE_20MHZ = 0.0,

    // dividers and output, delays in ns
    parameter real FEEDBACK_DELAY = 0.25,
    parameter real FEEDBACK_PS_PER_MV = 0.6,
    parameter real OUTPUT_DELAY = 0.15,
    parameter real OUTPUT_PS_PER_MV = 0.6,

    // integration step of the filter and the oscillator phase, in ns
    parameter real TICK = 0.1
) (
    // ref is a keyword of SystemVerilog, so the port is an escaped name
    input  logic        \ref ,
    input  logic [4:0]  band,
    input  logic        vtune_hold,
    input  logic        pump_enable,
    input  logic        guard_arm,
    input  logic        guard_clear,
    input  logic [11:0] a_rise,
    input  logic [11:0] b_rise,
    input  logic [11:0] a_fall,
    input  logic [11:0] b_fall,
    input  logic [11:0] detector_code,
    input  logic [1:0]  select,
    input  logic        output_enable,
    output logic        ref_x4,
    output logic        fb,
    output logic        clk_logic,
    output logic        clk_count,
    output logic        early,
    output logic        guard_tripped,
    output logic        clk_out
);

    // observation, read by the benches
    /* verilator lint_off UNUSEDSIGNAL */
    real vtune;
    real frequency_hz;
    real pfd_error_s = 0.0;
    real x4_period [4] = '{0.0, 0.0, 0.0, 0.0};
    /* verilator lint_on UNUSEDSIGNAL */

    // supply
    real vdd_error, vdd_quadrature, vdd_clk_error;

    clock_regulator_model #(
        .VDD(VDD), .RATIO(VDD_CLK_RATIO), .REJECTION_DB(REJECTION_DB), .RIPPLE(RIPPLE),
        .RIPPLE_HZ(RIPPLE_HZ), .TICK(TICK)
    ) regulator (.vdd_error, .vdd_quadrature, .vdd_clk_error);

    // reference path
    reference_buffer_model #(.DELAY(REFERENCE_DELAY)) reference (.ref_in(\ref ), .clk_logic);

    function automatic logic [22:0] lines_of(input logic [11:0] code);
        logic [22:0] lines;
        lines[7:0] = code[7:0];
        for (int k = 0; k < 15; k++)
            lines[8 + k] = code[11:8] > 4'(k);
        return lines;
    endfunction

    // the rise lines change only while the rise ramps are idle, after ref falls
    logic [22:0] ar = '0, br = '0, af, bf, d;
    logic qa, qb;

    always @(negedge \ref ) begin
        ar = lines_of(a_rise);
        br = lines_of(b_rise);
    end

    assign af = lines_of(a_fall);
    assign bf = lines_of(b_fall);
    assign d = lines_of(detector_code);

    // the dtc offsets include the reference buffer, so the quadrupler takes ref itself
    quadrupler_model quadrupler (.ref_buf(\ref ), .ar, .af, .br, .bf, .qa, .qb, .ref_x4);

    initial begin
        quadrupler.dtc_a.delay_rise[0] = OFFSET_A_RISE;
        quadrupler.dtc_a.delay_rise[1] = OFFSET_A_RISE + 4095.0 * STEP_A_RISE * 1.0e-3;
        quadrupler.dtc_b.delay_rise[0] = OFFSET_B_RISE;
        quadrupler.dtc_b.delay_rise[1] = OFFSET_B_RISE + 4095.0 * STEP_B_RISE * 1.0e-3;
        quadrupler.dtc_a.delay_fall[0] = OFFSET_A_FALL;
        quadrupler.dtc_a.delay_fall[1] = OFFSET_A_FALL + 4095.0 * STEP_A_FALL * 1.0e-3;
        quadrupler.dtc_b.delay_fall[0] = OFFSET_B_FALL;
        quadrupler.dtc_b.delay_fall[1] = OFFSET_B_FALL + 4095.0 * STEP_B_FALL * 1.0e-3;
        quadrupler.path = '{PATH_A_RISE, PATH_B_RISE, PATH_A_FALL, PATH_B_FALL};
        quadrupler.high_time = HIGH_TIME;
        detector.offset = DETECTOR_OFFSET;
        detector.step_ps = DETECTOR_STEP;
        detector.reading_error = '{READING_ERROR_0, READING_ERROR_1, READING_ERROR_2, READING_ERROR_3};
    end

    always @(vdd_clk_error)
        quadrupler.supply_shift = REFERENCE_PS_PER_MV * vdd_clk_error;

    period_detector_model detector (
        .clk_logic, .rst_n(1'b1), .period_edge(ref_x4), .qa, .qb, .select, .lines(d), .early
    );

    // phase detector and pump; the oscillator's gain is negative, so fb takes the pfd input
    // whose pulse charges vtune
    logic up, dn;
    real pump_current;
    logic lead_in, lag_in;

    assign lead_in = (KVCO < 0.0) ? fb : ref_x4;
    assign lag_in = (KVCO < 0.0) ? ref_x4 : fb;

    pfd_model #(.RESET(PFD_RESET), .SKEW(PFD_SKEW), .GUARD(GUARD_TIME)) phase_detector (
        .lead_in, .lag_in, .guard_arm, .guard_clear, .pump_enable, .up, .dn, .guard_tripped
    );

    charge_pump_model #(
        .CURRENT(PUMP_CURRENT), .MISMATCH(PUMP_MISMATCH), .LEAKAGE(PUMP_LEAKAGE),
        .SUPPLY_PER_V(PUMP_SUPPLY_PER_V)
    ) pump (
        .up, .dn, .vdd_error, .current(pump_current)
    );

    real vctrl;

    loop_filter_model #(
        .R1(R1), .C1(C1), .C2(C2), .R3(R3), .C3(C3), .HOLD_LEVEL(HOLD_LEVEL), .HOLD_OHMS(HOLD_OHMS),
        .TICK(TICK)
    ) filter (
        .current(pump_current), .hold(vtune_hold), .vtune, .vctrl
    );

    // pushing at the ripple frequency, interpolated linearly in frequency between the fitted
    // points as its parts in phase and in quadrature with the ripple, and held above 20 MHz
    localparam real DEGREE = 3.141592653589793 / 180.0;

    function automatic real interpolated(input real at_dc, input real at_1, input real at_5,
                                         input real at_20);
        if (RIPPLE_HZ <= 1.0e6)
            return at_dc + (at_1 - at_dc) * RIPPLE_HZ / 1.0e6;
        if (RIPPLE_HZ <= 5.0e6)
            return at_1 + (at_5 - at_1) * (RIPPLE_HZ - 1.0e6) / 4.0e6;
        if (RIPPLE_HZ <= 20.0e6)
            return at_5 + (at_20 - at_5) * (RIPPLE_HZ - 5.0e6) / 15.0e6;
        return at_20;
    endfunction

    localparam real PUSHING_IN_PHASE = interpolated(
        PUSHING_DC, PUSHING_1MHZ * $cos(PUSHING_PHASE_1MHZ * DEGREE),
        PUSHING_5MHZ * $cos(PUSHING_PHASE_5MHZ * DEGREE), PUSHING_20MHZ * $cos(PUSHING_PHASE_20MHZ * DEGREE));
    localparam real PUSHING_QUADRATURE = interpolated(
        0.0, PUSHING_1MHZ * $sin(PUSHING_PHASE_1MHZ * DEGREE),
        PUSHING_5MHZ * $sin(PUSHING_PHASE_5MHZ * DEGREE), PUSHING_20MHZ * $sin(PUSHING_PHASE_20MHZ * DEGREE));

    // oscillator and dividers
    logic osc, div8;

    vco_model #(
        .F_BAND0(F_BAND0), .BAND_STEP(BAND_STEP), .VTUNE_MID(VTUNE_MID), .KVCO(KVCO),
        .CURVE(KVCO_CURVE), .PUSHING(PUSHING_IN_PHASE), .PUSHING_QUADRATURE(PUSHING_QUADRATURE),
        .DRIFT(DRIFT), .TICK(TICK)
    ) oscillator (.band, .vctrl, .vdd_error, .vdd_quadrature, .osc);

    always @(oscillator.frequency)
        frequency_hz = oscillator.frequency;

    dividers_model #(.FEEDBACK_DELAY(FEEDBACK_DELAY), .FEEDBACK_PS_PER_MV(FEEDBACK_PS_PER_MV)) divider (
        .osc, .vdd_clk_error, .fb, .clk_count, .div8
    );

    output_buffer_model #(.DELAY(OUTPUT_DELAY), .PS_PER_MV(OUTPUT_PS_PER_MV)) driver (
        .div8, .enable(output_enable), .vdd_clk_error, .clk_out
    );

    // pfd time error of each pair of edges within half a pfd period
    real last_reference = -1.0e6;
    real last_feedback = -1.0e6;

    always @(posedge ref_x4) begin
        last_reference = $realtime;
        if (last_reference - last_feedback < 0.8)
            pfd_error_s = (last_feedback - last_reference) * 1.0e-9;
    end

    always @(posedge fb) begin
        last_feedback = $realtime;
        if (last_feedback - last_reference < 0.8)
            pfd_error_s = (last_feedback - last_reference) * 1.0e-9;
    end

    // the four ref_x4 periods, each labelled by the doubler state that starts it
    real last_start [4] = '{0.0, 0.0, 0.0, 0.0};

    always @(posedge ref_x4) begin : period_watch
        int which;
        which = (qa && !qb) ? 0 : (qa && qb) ? 1 : (!qa && qb) ? 2 : 3;
        x4_period[(which + 3) % 4] = ($realtime - last_start[(which + 3) % 4]) * 1.0e-9;
        last_start[which] = $realtime;
    end

endmodule
