module registers (
    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    // control
    output logic        run,
    output logic        start_in_tracking,
    output logic        band_rises,
    output logic        restart,
    output logic        alarm_clear,
    output logic        read_request,

    // default codes and dpa settings
    output logic [11:0] default_a_rise,
    output logic [11:0] default_b_rise,
    output logic [11:0] default_a_fall,
    output logic [11:0] default_b_fall,
    output logic [11:0] default_detector,
    output logic [7:0]  cycles_per_select,
    output logic [2:0]  fine_gear,
    output logic [9:0]  ratio,
    output logic [11:0] mean_addend,

    // thresholds
    output logic [7:0]  band_error_limit,
    output logic [7:0]  lock_windows,

    // status and monitor readings
    input  logic [14:0] status,
    input  logic        read_done,
    input  logic [4:0]  band,
    input  logic signed [11:0] band_error,
    input  logic signed [15:0] lock_total,
    input  logic [1:0]  select,
    input  logic [11:0] detector_code,
    input  logic [11:0] a_rise,
    input  logic [11:0] b_rise,
    input  logic [11:0] a_fall,
    input  logic [11:0] b_fall,
    input  logic [11:0] read_t0,
    input  logic [11:0] read_t1,
    input  logic [11:0] read_t2,
    input  logic [11:0] read_t3
);

    // addresses
    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] STATUS = 5'h01;
    localparam logic [4:0] DEFAULT_A_RISE = 5'h02;
    localparam logic [4:0] DEFAULT_B_RISE = 5'h03;
    localparam logic [4:0] DEFAULT_A_FALL = 5'h04;
    localparam logic [4:0] DEFAULT_B_FALL = 5'h05;
    localparam logic [4:0] DEFAULT_DETECTOR = 5'h06;
    localparam logic [4:0] DPA_TIMING = 5'h07;
    localparam logic [4:0] DPA_RATIO = 5'h08;
    localparam logic [4:0] DPA_MEAN_ADDEND = 5'h09;
    localparam logic [4:0] THRESHOLDS = 5'h0a;
    localparam logic [4:0] BAND = 5'h0b;
    localparam logic [4:0] BAND_ERROR = 5'h0c;
    localparam logic [4:0] LOCK_TOTAL = 5'h0d;
    localparam logic [4:0] DETECTOR = 5'h0e;
    localparam logic [4:0] A_RISE = 5'h10;
    localparam logic [4:0] B_RISE = 5'h11;
    localparam logic [4:0] A_FALL = 5'h12;
    localparam logic [4:0] B_FALL = 5'h13;
    localparam logic [4:0] READ_T0 = 5'h14;
    localparam logic [4:0] READ_T1 = 5'h15;
    localparam logic [4:0] READ_T2 = 5'h16;
    localparam logic [4:0] READ_T3 = 5'h17;

    // monitor readings valid from the end of a read until the next request
    logic readings_valid;

    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n)
            readings_valid <= 1'b0;
        else if (read_request)
            readings_valid <= 1'b0;
        else if (read_done)
            readings_valid <= 1'b1;

    // writes; restart, alarm_clear and read_request last one cycle
    always_ff @(posedge clk_logic or negedge rst_n)
        if (!rst_n) begin
            run <= 1'b1;
            start_in_tracking <= 1'b0;
            band_rises <= 1'b0;
            restart <= 1'b0;
            alarm_clear <= 1'b0;
            read_request <= 1'b0;
            default_a_rise <= 12'd220;
            default_b_rise <= 12'd1640;
            default_a_fall <= 12'd220;
            default_b_fall <= 12'd1640;
            default_detector <= 12'd1600;
            cycles_per_select <= 8'd16;
            fine_gear <= 3'd5;
            ratio <= 10'd217;
            mean_addend <= 12'd560;
            band_error_limit <= 8'd8;
            lock_windows <= 8'd12;
        end else begin
            restart <= 1'b0;
            alarm_clear <= 1'b0;
            read_request <= 1'b0;
            if (reg_write)
                case (reg_addr)
                    CONTROL: begin
                        run <= reg_wdata[0];
                        start_in_tracking <= reg_wdata[1];
                        band_rises <= reg_wdata[2];
                        restart <= reg_wdata[8];
                        alarm_clear <= reg_wdata[9];
                        read_request <= reg_wdata[10];
                    end
                    DEFAULT_A_RISE: default_a_rise <= reg_wdata[11:0];
                    DEFAULT_B_RISE: default_b_rise <= reg_wdata[11:0];
                    DEFAULT_A_FALL: default_a_fall <= reg_wdata[11:0];
                    DEFAULT_B_FALL: default_b_fall <= reg_wdata[11:0];
                    DEFAULT_DETECTOR: default_detector <= reg_wdata[11:0];
                    DPA_TIMING: begin
                        cycles_per_select <= reg_wdata[7:0];
                        fine_gear <= reg_wdata[10:8];
                    end
                    DPA_RATIO: ratio <= reg_wdata[9:0];
                    DPA_MEAN_ADDEND: mean_addend <= reg_wdata[11:0];
                    THRESHOLDS: begin
                        band_error_limit <= reg_wdata[7:0];
                        lock_windows <= reg_wdata[15:8];
                    end
                    default: ;
                endcase
        end

    // reads
    always_comb
        case (reg_addr)
            CONTROL: reg_rdata = {13'd0, band_rises, start_in_tracking, run};
            STATUS: reg_rdata = {readings_valid, status};
            DEFAULT_A_RISE: reg_rdata = {4'd0, default_a_rise};
            DEFAULT_B_RISE: reg_rdata = {4'd0, default_b_rise};
            DEFAULT_A_FALL: reg_rdata = {4'd0, default_a_fall};
            DEFAULT_B_FALL: reg_rdata = {4'd0, default_b_fall};
            DEFAULT_DETECTOR: reg_rdata = {4'd0, default_detector};
            DPA_TIMING: reg_rdata = {5'd0, fine_gear, cycles_per_select};
            DPA_RATIO: reg_rdata = {6'd0, ratio};
            DPA_MEAN_ADDEND: reg_rdata = {4'd0, mean_addend};
            THRESHOLDS: reg_rdata = {lock_windows, band_error_limit};
            BAND: reg_rdata = {11'd0, band};
            BAND_ERROR: reg_rdata = {{4{band_error[11]}}, band_error};
            LOCK_TOTAL: reg_rdata = lock_total;
            DETECTOR: reg_rdata = {2'd0, select, detector_code};
            A_RISE: reg_rdata = {4'd0, a_rise};
            B_RISE: reg_rdata = {4'd0, b_rise};
            A_FALL: reg_rdata = {4'd0, a_fall};
            B_FALL: reg_rdata = {4'd0, b_fall};
            READ_T0: reg_rdata = {4'd0, read_t0};
            READ_T1: reg_rdata = {4'd0, read_t1};
            READ_T2: reg_rdata = {4'd0, read_t2};
            READ_T3: reg_rdata = {4'd0, read_t3};
            default: reg_rdata = '0;
        endcase

endmodule
