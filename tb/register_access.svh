    task automatic write_register(input logic [4:0] address, input logic [15:0] value);
        @(negedge clk_logic);
        reg_addr = address;
        reg_wdata = value;
        reg_write = 1'b1;
        @(negedge clk_logic);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] value);
        @(negedge clk_logic);
        reg_addr = address;
        #0.1 value = reg_rdata;
    endtask
