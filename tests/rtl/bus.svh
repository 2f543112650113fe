// Register bus tasks

task automatic write_reg(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_en    = 1'b1;
    reg_we    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge clk_ref);
    reg_en = 1'b0;
    reg_we = 1'b0;
endtask

task automatic read_reg(input logic [5:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_en   = 1'b1;
    reg_we   = 1'b0;
    reg_addr = address;
    @(negedge clk_ref);
    reg_en = 1'b0;
    data   = reg_rdata;
endtask
