// vmc_ctrl for ngspice d_cosim

`timescale 1ns/1ps

// The Icarus shim of d_cosim passes at most 32 bits a port, so dout leaves in
// four words, declared from the top down. The d_cosim instance then lists its
// 102 output nodes from dout[101] to dout[0], as it would for one vector.
module vmc_cosim #(
    parameter logic [3:0]  PRESET_BAND   = 4'd8,
    parameter logic [4:0]  PRESET_X      = 5'b11111,
    parameter logic [7:0]  PRESET_Y      = 8'b00111111,
    parameter logic [12:0] PRESET_FINE_I = 13'd4096,
    parameter logic [1:0]  PRESET_GEAR   = 2'd3,
    parameter logic [3:0]  PRESET_N      = 4'd10,
    // 0 cold start, 1 track from the preset, 2 hold the preset
    parameter int          MODE          = 0,
    parameter string       LOG_FILE      = "cosim.log",
    parameter string       COUNT_FILE    = "counts.log"
) (
    input  logic [3:0]  din,
    output logic [31:0] dout_101_70,
    output logic [31:0] dout_69_38,
    output logic [31:0] dout_37_6,
    output logic [5:0]  dout_5_0
);

    generate
        if (MODE < 0 || MODE > 2) begin : g_mode_error
            $error("MODE must be 0, 1 or 2");
        end
    endgenerate

    logic [101:0] dout;
    logic [15:0]  reg_rdata;
    logic         en_bias;
    logic         en_ring;
    logic [3:0]   band;
    logic [4:0]   x;
    logic [7:0]   y;
    logic [6:0]   fine_ib;
    logic [62:0]  fine_it;
    logic [6:0]   fine_p;
    logic         fine_k;
    logic [3:0]   n;
    logic         locked;
    logic         lost;
    logic         cal_fail;

    // The preset codes are the reset values, so they hold while rst_n is low
    vmc_ctrl #(
        .RESET_MANUAL  (MODE != 0),
        .RESET_HOLD    (MODE == 2),
        .RESET_ENABLED (MODE != 0),
        .RESET_N       (PRESET_N),
        .RESET_BAND    (PRESET_BAND),
        .RESET_X       (PRESET_X),
        .RESET_Y       (PRESET_Y),
        .RESET_FINE_I  (PRESET_FINE_I),
        .RESET_GEAR    (PRESET_GEAR)
    ) ctrl (
        .clk_ref   (din[0]),
        .rst_n     (din[1]),
        .early     (din[2]),
        .clk_div   (din[3]),
        .reg_en    (1'b0),
        .reg_we    (1'b0),
        .reg_addr  (6'd0),
        .reg_wdata (16'd0),
        .reg_rdata (reg_rdata),
        .en_bias   (en_bias),
        .en_ring   (en_ring),
        .band      (band),
        .x         (x),
        .y         (y),
        .fine_ib   (fine_ib),
        .fine_it   (fine_it),
        .fine_p    (fine_p),
        .fine_k    (fine_k),
        .n         (n),
        .locked    (locked),
        .lost      (lost),
        .cal_fail  (cal_fail)
    );

    // Pack the outputs
    assign dout = {en_ring, en_bias, n, locked, fine_k, fine_p, fine_it, fine_ib, y, x, band};
    assign {dout_101_70, dout_69_38, dout_37_6, dout_5_0} = dout;

    // Log every reference cycle
    integer      log;
    longint      time_ps;
    logic        early_q;
    logic [1:0]  gear;
    logic [12:0] fine_i;
    logic [7:0]  fine_frac;
    logic [6:0]  filter_fine_p;
    logic        filter_fine_k;

    assign early_q   = ctrl.early_q;
    assign gear      = ctrl.gear;
    assign fine_i    = ctrl.fine_acc[20:8];
    assign fine_frac = ctrl.fine_acc[7:0];

    // Log the filter's fine_p and fine_k with its accumulator, an edge ahead of the outputs
    assign filter_fine_p = ctrl.code_fine_p;
    assign filter_fine_k = ctrl.code_fine_k;

    initial begin
        log = $fopen(LOG_FILE, "w");
        $fdisplay(log, "# time_ps early gear fine_i fine_frac_256 fine_p fine_k locked lost");
    end

    always @(posedge din[0]) begin
        time_ps = $rtoi($realtime * 1000.0 + 0.5);
        $fstrobe(log, "%0d %0d %0d %0d %0d %0d %0d %0d %0d",
                 time_ps, early_q, gear, fine_i, fine_frac, filter_fine_p, filter_fine_k, locked, lost);
    end

    // Log every count of the frequency counter
    integer     count_log;
    longint     count_time_ps;
    logic [8:0] count;
    logic       count_timed_out;

    assign count           = ctrl.count;
    assign count_timed_out = ctrl.count_timed_out;

    initial begin
        count_log = $fopen(COUNT_FILE, "w");
        $fdisplay(count_log, "# time_ps count timed_out");
    end

    always @(posedge ctrl.count_done) begin
        count_time_ps = $rtoi($realtime * 1000.0 + 0.5);
        $fstrobe(count_log, "%0d %0d %0d", count_time_ps, count, count_timed_out);
    end

endmodule
