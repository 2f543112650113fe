// Reset testbench, no clock edge at all

`timescale 1ns/1ps

module tb_reset;

    `include "check.svh"

    logic        rst_n;
    logic [3:0]  din [3];
    logic [15:0] reg_rdata [2];
    logic [4:0]  enables_and_flags [2];
    logic [3:0]  band [2];
    logic [4:0]  x [2];
    logic [7:0]  y [2];
    logic [6:0]  fine_ib [2];
    logic [62:0] fine_it [2];
    logic [6:0]  fine_p [2];
    logic        fine_k [2];
    logic [3:0]  n [2];

    // Cold start and preset start of the logic itself
    for (genvar i = 0; i < 2; i++) begin : g_ctrl
        vmc_ctrl #(
            .RESET_MANUAL  (i == 1),
            .RESET_ENABLED (i == 1),
            .RESET_BAND    (4'd3),
            .RESET_X       (5'b00011),
            .RESET_Y       (8'b11111111),
            .RESET_FINE_I  (13'd6000),
            .RESET_GEAR    (2'd3),
            .RESET_N       (4'd12)
        ) ctrl (
            .clk_ref   (1'b0),
            .rst_n     (rst_n),
            .early     (1'b0),
            .clk_div   (1'b0),
            .reg_en    (1'b0),
            .reg_we    (1'b0),
            .reg_addr  (6'd0),
            .reg_wdata (16'd0),
            .reg_rdata (reg_rdata[i]),
            .en_bias   (enables_and_flags[i][0]),
            .en_ring   (enables_and_flags[i][1]),
            .band      (band[i]),
            .x         (x[i]),
            .y         (y[i]),
            .fine_ib   (fine_ib[i]),
            .fine_it   (fine_it[i]),
            .fine_p    (fine_p[i]),
            .fine_k    (fine_k[i]),
            .n         (n[i]),
            .locked    (enables_and_flags[i][2]),
            .lost      (enables_and_flags[i][3]),
            .cal_fail  (enables_and_flags[i][4])
        );
    end

    // The wrapper in its three modes
    logic [31:0] dout_101_70 [3];
    logic [31:0] dout_69_38 [3];
    logic [31:0] dout_37_6 [3];
    logic [5:0]  dout_5_0 [3];

    vmc_cosim #(
        .PRESET_BAND (4'd6), .PRESET_X (5'b01111), .PRESET_Y (8'b00011111), .PRESET_FINE_I (13'd2345),
        .PRESET_GEAR (2'd3), .PRESET_N (4'd9), .MODE (0), .LOG_FILE ("tb_reset_0.log")
    ) cold (din[0], dout_101_70[0], dout_69_38[0], dout_37_6[0], dout_5_0[0]);

    vmc_cosim #(
        .PRESET_BAND (4'd6), .PRESET_X (5'b01111), .PRESET_Y (8'b00011111), .PRESET_FINE_I (13'd2345),
        .PRESET_GEAR (2'd3), .PRESET_N (4'd9), .MODE (1), .LOG_FILE ("tb_reset_1.log")
    ) track (din[1], dout_101_70[1], dout_69_38[1], dout_37_6[1], dout_5_0[1]);

    vmc_cosim #(
        .PRESET_BAND (4'd6), .PRESET_X (5'b01111), .PRESET_Y (8'b00011111), .PRESET_FINE_I (13'd2345),
        .PRESET_GEAR (2'd3), .PRESET_N (4'd9), .MODE (2), .LOG_FILE ("tb_reset_2.log")
    ) hold (din[2], dout_101_70[2], dout_69_38[2], dout_37_6[2], dout_5_0[2]);

    function automatic logic [101:0] dout_of(input int mode);
        return {dout_101_70[mode], dout_69_38[mode], dout_37_6[mode], dout_5_0[mode]};
    endfunction

    logic [101:0] dout;
    int           fine_i;

    initial begin
        $display("tb_reset: reset asserted at 5 ns, no clock edge");
        #5 rst_n = 1'b0;
        for (int mode = 0; mode < 3; mode++)
            din[mode] = 4'b0000;
        #1;

        for (int i = 0; i < 2; i++) begin
            check(!has_unknown({reg_rdata[i], enables_and_flags[i], band[i], x[i], y[i], fine_ib[i], fine_it[i],
                                fine_p[i], fine_k[i], n[i]}),
                  $sformatf("vmc_ctrl %s: no unknown output", i ? "preset start" : "cold start"));
            fine_i = fine_ib[i] + 128 * $countones(fine_it[i]);
            check(band[i] == 4'd3 && x[i] == 5'b00011 && y[i] == 8'hff && fine_i == 6000 && fine_p[i] == 7'd64
                  && fine_k[i] && n[i] == 4'd12, "reset codes");
            check(enables_and_flags[i] == (i ? 5'b00011 : 5'b00000), $sformatf("enables and flags %b", enables_and_flags[i]));
        end

        for (int mode = 0; mode < 3; mode++) begin
            dout = dout_of(mode);
            check(!has_unknown(dout), $sformatf("wrapper mode %0d: no unknown output bit", mode));
            fine_i = dout[23:17] + 128 * $countones(dout[86:24]);
            check(dout[3:0] == 4'd6 && dout[8:4] == 5'b01111 && dout[16:9] == 8'b00011111 && fine_i == 2345
                  && dout[93:87] == 7'd64 && dout[94] && !dout[95] && dout[99:96] == 4'd9,
                  $sformatf("wrapper mode %0d: preset codes", mode));
            check(dout[101:100] == (mode == 0 ? 2'b00 : 2'b11), $sformatf("wrapper mode %0d: enables %b", mode, dout[101:100]));
        end

        finish_bench();
    end

endmodule
