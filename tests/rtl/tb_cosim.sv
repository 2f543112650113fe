// Co-simulation wrapper testbench

`timescale 1ns/1ps

module tb_cosim;

    `include "check.svh"

    logic [3:0]   din [3];
    logic [31:0]  dout_101_70 [3];
    logic [31:0]  dout_69_38 [3];
    logic [31:0]  dout_37_6 [3];
    logic [5:0]   dout_5_0 [3];

    vmc_cosim #(
        .PRESET_BAND (4'd5), .PRESET_X (5'b00011), .PRESET_Y (8'b01111111), .PRESET_FINE_I (13'd1234),
        .PRESET_GEAR (2'd3), .PRESET_N (4'd7), .MODE (1), .LOG_FILE ("tb_cosim.log")
    ) track (din[1], dout_101_70[1], dout_69_38[1], dout_37_6[1], dout_5_0[1]);

    vmc_cosim #(
        .PRESET_BAND (4'd5), .PRESET_X (5'b00011), .PRESET_Y (8'b01111111), .PRESET_FINE_I (13'd1234),
        .PRESET_GEAR (2'd3), .PRESET_N (4'd7), .MODE (2), .LOG_FILE ("tb_cosim_hold.log")
    ) hold (din[2], dout_101_70[2], dout_69_38[2], dout_37_6[2], dout_5_0[2]);

    vmc_cosim #(.MODE (0), .LOG_FILE ("tb_cosim_cold.log"))
        cold (din[0], dout_101_70[0], dout_69_38[0], dout_37_6[0], dout_5_0[0]);

    logic [101:0] outputs [3];

    for (genvar mode = 0; mode < 3; mode++) begin : g_outputs
        assign outputs[mode] = {dout_101_70[mode], dout_69_38[mode], dout_37_6[mode], dout_5_0[mode]};
    end

    function automatic int fine_i_of(input int mode);
        return outputs[mode][23:17] + 128 * $countones(outputs[mode][86:24]);
    endfunction

    // Reference on din[0], divider on din[3], both at 50 MHz
    logic clk_ref = 1'b0;
    logic clk_div = 1'b0;
    logic rst_n;
    logic early = 1'b0;

    always #10 clk_ref = !clk_ref;
    initial #3 forever #10 clk_div = !clk_div;

    always_comb
        for (int mode = 0; mode < 3; mode++)
            din[mode] = {clk_div, early, rst_n, clk_ref};

    // Count the edges from the release to each enable of the cold start
    int edges_released = 0;
    int bias_edge = -1;
    int ring_edge = -1;

    always @(posedge clk_ref) begin
        #1;
        if (rst_n === 1'b1) begin
            edges_released++;
            if (outputs[0][100] && bias_edge < 0)
                bias_edge = edges_released;
            if (outputs[0][101] && ring_edge < 0)
                ring_edge = edges_released;
        end
    end

    logic [101:0] dout;
    int           log;
    int           lines;
    int           first_edge;
    string        line;

    initial begin
        $display("tb_cosim: preset under reset");
        #1 rst_n = 1'b0;
        #1;
        for (int mode = 1; mode < 3; mode++) begin
            dout = outputs[mode];
            check(!has_unknown(dout), $sformatf("mode %0d: no unknown output under reset", mode));
            check(dout[3:0] == 4'd5 && dout[8:4] == 5'b00011 && dout[16:9] == 8'b01111111,
                  "band, x and y at their bit positions");
            check(fine_i_of(mode) == 1234 && dout[93:87] == 7'd64 && dout[94] == 1'b1,
                  $sformatf("fine_i %0d, fine_p %0d, fine_k %0d", fine_i_of(mode), dout[93:87], dout[94]));
            check(dout[95] == 1'b0 && dout[99:96] == 4'd7 && dout[101:100] == 2'b11, "locked, n and the enables");
        end
        check(track.ctrl.gear == 2'd3, "preset gear");
        check(outputs[0][101:100] == 2'b00, "cold start holds the enables off");

        // Release reset and find the first edge that applies a decision
        $display("tb_cosim: final kick through dout[94]");
        repeat (2) @(negedge clk_ref);
        rst_n = 1'b1;
        #1 early = 1'b0;
        first_edge = -1;
        for (int edge_count = 1; edge_count <= 8 && first_edge < 0; edge_count++) begin
            @(posedge clk_ref);
            #1;
            if (!outputs[1][94])
                first_edge = edge_count;
        end
        $display("tb_cosim:   late from the release moves fine_k at edge %0d", first_edge);
        check(first_edge == 5, "the first decision acts at the fifth edge after the release");
        @(negedge clk_ref);
        #1 early = 1'b1;
        @(posedge clk_ref);
        #1 check(!outputs[1][94], "codes hold at the first edge after early");
        @(posedge clk_ref);
        #1 check(!outputs[1][94], "codes hold at the second edge after early");
        @(posedge clk_ref);
        #1 check(outputs[1][94] && outputs[1][93:87] == 7'd64, "early sets fine_k at the third edge");

        $display("tb_cosim: hold mode");
        check(fine_i_of(2) == 1234 && outputs[2][94] == 1'b1 && hold.ctrl.fine_acc == {13'd1234, 8'd0},
              "hold keeps the preset codes");
        repeat (20) @(negedge clk_ref);
        check(fine_i_of(2) == 1234 && outputs[2][93:87] == 7'd64 && outputs[2][94], "hold still keeps them");

        $display("tb_cosim: cold start enables");
        while (edges_released < cold.ctrl.BIAS_CYCLES + 4)
            @(negedge clk_ref);
        $display("tb_cosim:   en_bias at edge %0d, en_ring at %0d", bias_edge, ring_edge);
        check(bias_edge == 1, "bias on at the first edge after the release");
        check(ring_edge - bias_edge == cold.ctrl.BIAS_CYCLES, "ring on after the bias wait");
        check(outputs[0][101:100] == 2'b11, "both enables on after the wait");
        $fflush();

        $display("tb_cosim: log");
        log = $fopen("tb_cosim.log", "r");
        check(log != 0, "log opened");
        lines = 0;
        while (log != 0 && $fgets(line, log) > 0)
            lines++;
        check(lines >= 26, $sformatf("%0d log lines", lines));

        finish_bench();
    end

endmodule
