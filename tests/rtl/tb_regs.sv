// Register block testbench

`timescale 1ns/1ps

module tb_regs;

    `include "check.svh"

    logic         clk_ref = 1'b0;
    logic         rst_n = 1'b1;
    logic         reg_en = 1'b0;
    logic         reg_we = 1'b0;
    logic [5:0]   reg_addr = '0;
    logic [15:0]  reg_wdata = '0;
    logic [15:0]  reg_rdata;

    logic         manual;
    logic         hold;
    logic         restart;
    logic [3:0]   n;
    logic [3:0]   preset_band;
    logic [4:0]   preset_x;
    logic [7:0]   preset_y;
    logic [12:0]  preset_fine_i;
    logic [1:0]   preset_gear;
    logic [39:0]  gear_kick;
    logic [23:0]  int_ratio;
    logic [27:0]  backoff_run;
    logic [127:0] band_scale_table;
    logic         table_write;

    logic         locked = 1'b1;
    logic         lost = 1'b0;
    logic         cal_fail = 1'b1;
    logic [1:0]   gear = 2'd2;
    logic         en_bias = 1'b1;
    logic         en_ring = 1'b0;
    logic [3:0]   state = 4'd5;
    logic [3:0]   band = 4'd11;
    logic [4:0]   x = 5'b00111;
    logic [7:0]   y = 8'b01111111;
    logic [12:0]  fine_i = 13'd5000;
    logic [6:0]   fine_p = 7'd68;
    logic         fine_k = 1'b1;
    logic [8:0]   count = 9'd129;

    vmc_regs dut (.clk(clk_ref), .*);

    always #10 clk_ref = !clk_ref;

    `include "bus.svh"

    // Count restart pulses
    int restarts = 0;
    always @(posedge clk_ref)
        if (restart)
            restarts++;

    // Count the pulses that tell the loop filter about a table write
    int table_writes = 0;
    always @(posedge clk_ref)
        if (table_write)
            table_writes++;

    logic [15:0] value;
    logic [15:0] pattern;
    int          restarts_before;
    int          table_writes_before;

    task automatic expect_read(input logic [5:0] address, input logic [15:0] expected, input string what);
        logic [15:0] data;
        read_reg(address, data);
        check(data === expected, $sformatf("%s: read 0x%04h, expected 0x%04h", what, data, expected));
    endtask

    initial begin
        $display("tb_regs: reset values");
        #1 rst_n = 1'b0;
        #1 check(!has_unknown({reg_rdata, manual, hold, restart, n, preset_band, preset_x, preset_y,
                               preset_fine_i, preset_gear, gear_kick, int_ratio, backoff_run, band_scale_table}),
                 "every output known right after reset");
        #5 rst_n = 1'b1;
        expect_read(6'h00, 16'h0000, "CTRL");
        expect_read(6'h01, 16'd10, "N");
        expect_read(6'h02, 16'd8, "PRESET_BAND");
        expect_read(6'h03, 16'h001f, "PRESET_X");
        expect_read(6'h04, 16'h003f, "PRESET_Y");
        expect_read(6'h05, 16'd4096, "PRESET_FINE_I");
        expect_read(6'h06, 16'd0, "PRESET_GEAR");
        expect_read(6'h08, {6'd16, 10'd512}, "GEAR0");
        expect_read(6'h09, {6'd16, 10'd64}, "GEAR1");
        expect_read(6'h0a, {6'd16, 10'd8}, "GEAR2");
        expect_read(6'h0b, {6'd32, 10'd1}, "GEAR3");
        expect_read(6'h0d, 16'd48, "BACKOFF1");
        expect_read(6'h0e, 16'd13, "BACKOFF2");
        expect_read(6'h0f, 16'd32, "BACKOFF3");
        for (int word = 0; word < 8; word++)
            expect_read(6'h10 + word[5:0], vmc_band_table::BAND_SCALE[word * 16 +: 16], $sformatf("SCALE%0d", word));

        $display("tb_regs: status words");
        expect_read(6'h20, {4'b0, 4'd5, 1'b0, 1'b1, 2'd2, 1'b0, 1'b1, 1'b0, 1'b1}, "STATUS");
        expect_read(6'h21, {3'b0, 5'b00111, 4'b0, 4'd11}, "BAND_X");
        expect_read(6'h22, 16'h007f, "Y");
        expect_read(6'h23, 16'd5000, "FINE_I");
        expect_read(6'h24, {7'b0, 1'b1, 1'b0, 7'd68}, "FINE_P");
        expect_read(6'h25, 16'd129, "COUNT");
        expect_read(6'h3f, 16'h0000, "unmapped address");

        // Read data appear one cycle after the strobe and hold
        @(negedge clk_ref);
        reg_en   = 1'b1;
        reg_addr = 6'h01;
        #1 check(reg_rdata === 16'h0000, "read data hold until the next edge");
        @(negedge clk_ref);
        reg_en = 1'b0;
        check(reg_rdata === 16'd10, "read data after the edge");
        reg_addr = 6'h02;
        repeat (2) @(negedge clk_ref);
        check(reg_rdata === 16'd10, "read data hold without a strobe");

        $display("tb_regs: write and read back");
        write_reg(6'h02, 16'd13);
        write_reg(6'h03, 16'h0007);
        write_reg(6'h04, 16'h00ff);
        write_reg(6'h05, 16'd1234);
        write_reg(6'h06, 16'd3);
        check(preset_band == 4'd13 && preset_x == 5'b00111 && preset_y == 8'hff && preset_fine_i == 13'd1234
              && preset_gear == 2'd3, "preset outputs");
        expect_read(6'h05, 16'd1234, "PRESET_FINE_I written");

        // Gear, back-off and band tables
        table_writes_before = table_writes;
        for (int g = 0; g < 4; g++) begin
            write_reg(6'h08 + g[5:0], {6'(20 + g), 10'(1000 + g)});
            write_reg(6'h0c + g[5:0], 16'(30 + g));
        end
        for (int g = 0; g < 4; g++) begin
            expect_read(6'h08 + g[5:0], {6'(20 + g), 10'(1000 + g)}, $sformatf("GEAR%0d written", g));
            expect_read(6'h0c + g[5:0], 16'(30 + g), $sformatf("BACKOFF%0d written", g));
            check(gear_kick[g * 10 +: 10] == 10'(1000 + g) && int_ratio[g * 6 +: 6] == 6'(20 + g)
                  && backoff_run[g * 7 +: 7] == 7'(30 + g), $sformatf("gear %0d table outputs", g));
        end
        for (int word = 0; word < 8; word++)
            write_reg(6'h10 + word[5:0], {8'(100 + 2 * word + 1), 8'(100 + 2 * word)});
        @(negedge clk_ref);
        check(table_writes == table_writes_before + 12, $sformatf("one table pulse for each gear and scale word, %0d",
                                                                  table_writes - table_writes_before));
        for (int word = 0; word < 8; word++)
            expect_read(6'h10 + word[5:0], {8'(100 + 2 * word + 1), 8'(100 + 2 * word)}, $sformatf("SCALE%0d written", word));
        for (int b = 0; b < 16; b++)
            check(band_scale_table[b * 8 +: 8] == 8'(100 + b), $sformatf("band %0d scale output", b));

        $display("tb_regs: control and restart");
        restarts_before = restarts;
        write_reg(6'h00, 16'h0003);
        check(manual && hold && restarts == restarts_before, "MANUAL and HOLD without a restart");
        expect_read(6'h00, 16'h0003, "CTRL written");
        write_reg(6'h00, 16'h0007);
        @(negedge clk_ref);
        check(restarts == restarts_before + 1, "RESTART gives one pulse");
        expect_read(6'h00, 16'h0003, "RESTART reads 0");
        write_reg(6'h01, 16'd7);
        @(negedge clk_ref);
        check(n == 4'd7 && restarts == restarts_before + 2, "a legal ratio restarts the loop");

        $display("tb_regs: refused writes");
        for (int i = 0; i < 5; i++) begin
            pattern = (i == 0) ? 16'd5 : (i == 1) ? 16'd13 : (i == 2) ? 16'd0 : (i == 3) ? 16'd15 : 16'h0017;
            restarts_before = restarts;
            write_reg(6'h01, pattern);
            @(negedge clk_ref);
            check(n == 4'd7 && restarts == restarts_before, $sformatf("ratio 0x%04h refused", pattern));
            read_reg(6'h20, value);
            check(value[3], "ERROR set by the refused ratio");
            write_reg(6'h20, 16'h0008);
            read_reg(6'h20, value);
            check(!value[3], "ERROR cleared by writing 1 to bit 3");
        end
        write_reg(6'h20, 16'hfff7);
        read_reg(6'h20, value);
        check(value == {4'b0, 4'd5, 1'b0, 1'b1, 2'd2, 1'b0, 1'b1, 1'b0, 1'b1}, "STATUS ignores other writes");

        table_writes_before = table_writes;
        write_reg(6'h0a, {6'd33, 10'd9});
        check(gear_kick[20 +: 10] == 10'd1002 && int_ratio[12 +: 6] == 6'd22, "integral ratio above 32 refused");
        read_reg(6'h20, value);
        check(value[3], "ERROR set by the refused ratio of gear 2");
        write_reg(6'h20, 16'h0008);
        write_reg(6'h0a, {6'd32, 10'd9});
        check(gear_kick[20 +: 10] == 10'd9 && int_ratio[12 +: 6] == 6'd32, "integral ratio of 32 accepted");

        write_reg(6'h13, 16'h0500);
        write_reg(6'h14, 16'h0005);
        check(band_scale_table[6 * 8 +: 16] == {8'd107, 8'd106} && band_scale_table[8 * 8 +: 16] == {8'd109, 8'd108},
              "zero scale refused");
        read_reg(6'h20, value);
        check(value[3], "ERROR set by a zero scale");
        check(table_writes == table_writes_before + 1, "no table pulse for a refused word");

        // Writes to read-only words change nothing
        write_reg(6'h23, 16'h1fff);
        expect_read(6'h23, 16'd5000, "FINE_I is read-only");

        $display("tb_regs: reset restores the reset values");
        #3 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        expect_read(6'h01, 16'd10, "N after reset");
        expect_read(6'h0a, {6'd16, 10'd8}, "GEAR2 after reset");
        expect_read(6'h20, {4'b0, 4'd5, 1'b0, 1'b1, 2'd2, 1'b0, 1'b1, 1'b0, 1'b1}, "ERROR cleared by reset");

        finish_bench();
    end

endmodule
