// Reset test of vmc_ctrl

`timescale 1ns/1ps

module tb_reset;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        early = 1'b0;
    logic        clk_div = 1'b0;
    logic        reg_en = 1'b0;
    logic        reg_we = 1'b0;
    logic [5:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        en_bias;
    logic        en_ring;
    logic [3:0]  band;
    logic [4:0]  x;
    logic [7:0]  y;
    logic [6:0]  fine_ib;
    logic [62:0] fine_it;
    logic [6:0]  fine_p;
    logic        fine_k;
    logic [3:0]  n;
    logic        locked;
    logic        lost;
    logic        cal_fail;

    vmc_ctrl dut (.*);

    localparam int WIDTH = 16 + 2 + 4 + 5 + 8 + 7 + 63 + 7 + 1 + 4 + 3;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    int               checks = 0;

    assign outputs = {reg_rdata, en_bias, en_ring, band, x, y, fine_ib, fine_it, fine_p, fine_k, n, locked, lost, cal_fail};

    task automatic report(input string name, input logic [62:0] value, input int width);
        for (int bit_index = 0; bit_index < width; bit_index++)
            if ($isunknown(value[bit_index])) begin
                $display("tb_reset:   %s holds unknown bits (%b)", name, value);
                return;
            end
    endtask

    // Count the unknown output bits, each bit once over every check
    task automatic check_outputs(input string moment);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown[bit_index] = 1'b1;
                count++;
            end
        checks++;
        $display("tb_reset: %s: %0d output bits unknown", moment, count);
        report("reg_rdata", 63'(reg_rdata), 16);
        report("en_bias", 63'(en_bias), 1);
        report("en_ring", 63'(en_ring), 1);
        report("band", 63'(band), 4);
        report("x", 63'(x), 5);
        report("y", 63'(y), 8);
        report("fine_ib", 63'(fine_ib), 7);
        report("fine_it", fine_it, 63);
        report("fine_p", 63'(fine_p), 7);
        report("fine_k", 63'(fine_k), 1);
        report("n", 63'(n), 4);
        report("locked", 63'(locked), 1);
        report("lost", 63'(lost), 1);
        report("cal_fail", 63'(cal_fail), 1);
    endtask

    task automatic clocks(input int count);
        repeat (count) begin
            #10 clk_ref = 1'b1;
            #10 clk_ref = 1'b0;
        end
    endtask

    // Toggle the divider clock once the ring is enabled
    always begin
        #7.3;
        if (en_ring === 1'b1)
            clk_div = !clk_div;
    end

    initial begin
        // Assert reset from an unknown level with no clock running
        #5 rst_n = 1'b0;
        #1 check_outputs("reset asserted, no clock");
        #50 check_outputs("reset held, no clock");

        // Clock in reset, then release on a falling edge
        clocks(3);
        check_outputs("reset held, 3 clocks");
        #5 rst_n = 1'b1;
        #5;
        clocks(1);
        check_outputs("1 clock after the release");
        clocks(2);
        check_outputs("3 clocks after the release");

        // Read a status word to load reg_rdata
        #5 reg_en = 1'b1;
        reg_addr = 6'h20;
        clocks(1);
        reg_en = 1'b0;
        clocks(1);
        check_outputs("after a STATUS read");
        clocks(60);
        check_outputs("60 clocks later, ring enabled");

        $display("tb_reset: %0d checks", checks);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
