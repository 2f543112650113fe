// vibmatrixclock control logic

module vmc_ctrl #(
    parameter logic         RESET_MANUAL  = 1'b0,
    parameter logic         RESET_HOLD    = 1'b0,
    // Start with both enables on and skip the start-up wait
    parameter logic         RESET_ENABLED = 1'b0,
    parameter logic [3:0]   RESET_N       = 4'd10,
    parameter logic [3:0]   RESET_BAND    = 4'd8,
    parameter logic [4:0]   RESET_X       = 5'b11111,
    parameter logic [7:0]   RESET_Y       = 8'b00111111,
    parameter logic [12:0]  RESET_FINE_I  = 13'd4096,
    parameter logic [1:0]   RESET_GEAR    = 2'd0,
    // Per gear, gear 0 in the low bits
    parameter logic [39:0]  GEAR_KICK     = {10'd1, 10'd8, 10'd64, 10'd512},
    parameter logic [23:0]  INT_RATIO     = {6'd32, 6'd16, 6'd16, 6'd16},
    parameter logic [27:0]  BACKOFF_RUN   = {7'd32, 7'd13, 7'd48, 7'd127},
    parameter logic [27:0]  RUN_LIMIT     = vmc_lock_limits::RUN_LIMIT,
    parameter logic [31:0]  MOVE_RATIO    = vmc_lock_limits::MOVE_RATIO,
    parameter logic [3:0]   MOVE_EXTRA    = vmc_lock_limits::MOVE_EXTRA,
    parameter logic [127:0] BAND_SCALE    = vmc_band_table::BAND_SCALE,
    // Final-gear kick, half the step of the stage's 4-unit fine_k cell
    parameter int           FINE_K_UNITS  = 2,
    // Start-up waits in reference cycles (see vmc_sequencer)
    parameter int           BIAS_CYCLES   = 8,
    parameter int           RING_CYCLES   = 48
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    input  logic        clk_div,

    input  logic        reg_en,
    input  logic        reg_we,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        en_bias,
    output logic        en_ring,
    output logic [3:0]  band,
    output logic [4:0]  x,
    output logic [7:0]  y,
    output logic [6:0]  fine_ib,
    output logic [62:0] fine_it,
    output logic [6:0]  fine_p,
    output logic        fine_k,
    output logic [3:0]  n,
    output logic        locked,
    output logic        lost,
    output logic        cal_fail
);

    logic         manual;
    logic         hold;
    logic         restart;
    logic [3:0]   preset_band;
    logic [4:0]   preset_x;
    logic [7:0]   preset_y;
    logic [12:0]  preset_fine_i;
    logic [1:0]   preset_gear;
    logic [39:0]  gear_kick;
    logic [23:0]  int_ratio;
    logic [27:0]  backoff_run;
    logic [127:0] band_scale_table;

    logic         ready;
    logic [3:0]   state;
    logic         count_start;
    logic [7:0]   count_window;
    logic         count_start_q;
    logic [7:0]   count_window_q;
    logic         count_abort;
    logic         count_busy;
    logic         count_done;
    logic [8:0]   count;
    logic         count_timed_out;

    logic         track;
    logic         load;
    logic [12:0]  load_fine_i;
    logic [1:0]   load_gear;
    logic         early_q;
    logic         update;
    logic [1:0]   gear;
    logic [12:0]  kick;
    logic [51:0]  kicks;
    logic         table_write;
    logic [20:0]  fine_acc;
    logic         fine_at_end;
    logic         gear_advance;
    logic         gear_backoff;
    logic         final_indication;

    logic [3:0]   code_band;
    logic [4:0]   code_x;
    logic [7:0]   code_y;
    logic [6:0]   code_fine_ib;
    logic [62:0]  code_fine_it;
    logic [6:0]   code_fine_p;
    logic         code_fine_k;

    vmc_regs #(
        .RESET_MANUAL (RESET_MANUAL),
        .RESET_HOLD   (RESET_HOLD),
        .RESET_N      (RESET_N),
        .RESET_BAND   (RESET_BAND),
        .RESET_X      (RESET_X),
        .RESET_Y      (RESET_Y),
        .RESET_FINE_I (RESET_FINE_I),
        .RESET_GEAR   (RESET_GEAR),
        .GEAR_KICK    (GEAR_KICK),
        .INT_RATIO    (INT_RATIO),
        .BACKOFF_RUN  (BACKOFF_RUN),
        .BAND_SCALE   (BAND_SCALE)
    ) regs (
        .clk              (clk_ref),
        .rst_n            (rst_n),
        .reg_en           (reg_en),
        .reg_we           (reg_we),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_rdata        (reg_rdata),
        .manual           (manual),
        .hold             (hold),
        .restart          (restart),
        .n                (n),
        .preset_band      (preset_band),
        .preset_x         (preset_x),
        .preset_y         (preset_y),
        .preset_fine_i    (preset_fine_i),
        .preset_gear      (preset_gear),
        .gear_kick        (gear_kick),
        .int_ratio        (int_ratio),
        .backoff_run      (backoff_run),
        .band_scale_table (band_scale_table),
        .table_write      (table_write),
        .locked           (locked),
        .lost             (lost),
        .cal_fail         (cal_fail),
        .gear             (gear),
        .en_bias          (en_bias),
        .en_ring          (en_ring),
        .state            (state),
        .band             (band),
        .x                (x),
        .y                (y),
        .fine_i           (fine_acc[20:8]),
        .fine_p           (fine_p),
        .fine_k           (fine_k),
        .count            (count)
    );

    vmc_sequencer #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .RING_CYCLES   (RING_CYCLES),
        .RESET_ENABLED (RESET_ENABLED)
    ) sequencer (
        .clk     (clk_ref),
        .rst_n   (rst_n),
        .en_bias (en_bias),
        .en_ring (en_ring),
        .ready   (ready)
    );

    vmc_freq_counter freq_counter (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .clk_div   (clk_div),
        .start     (count_start_q),
        .window    (count_window_q),
        .abort     (count_abort),
        .busy      (count_busy),
        .done      (count_done),
        .count     (count),
        .timed_out (count_timed_out)
    );

    vmc_search #(
        .RESET_BAND (RESET_BAND),
        .RESET_X    (RESET_X),
        .RESET_Y    (RESET_Y)
    ) search (
        .clk              (clk_ref),
        .rst_n            (rst_n),
        .ready            (ready),
        .restart          (restart),
        .manual           (manual),
        .hold             (hold),
        .preset_band      (preset_band),
        .preset_x         (preset_x),
        .preset_y         (preset_y),
        .preset_fine_i    (preset_fine_i),
        .preset_gear      (preset_gear),
        .band_scale_table (band_scale_table),
        .count_start      (count_start),
        .count_window     (count_window),
        .count_abort      (count_abort),
        .count_busy       (count_busy),
        .count_done       (count_done),
        .count            (count),
        .track            (track),
        .load             (load),
        .load_fine_i      (load_fine_i),
        .load_gear        (load_gear),
        .fine_at_end      (fine_at_end),
        .final_indication (final_indication),
        .band             (code_band),
        .x                (code_x),
        .y                (code_y),
        .locked           (locked),
        .lost             (lost),
        .cal_fail         (cal_fail),
        .state            (state)
    );

    vmc_loop_filter #(
        .RESET_FINE_I (RESET_FINE_I),
        .RESET_GEAR   (RESET_GEAR),
        .FINE_K_UNITS (FINE_K_UNITS)
    ) loop_filter (
        .clk          (clk_ref),
        .rst_n        (rst_n),
        .early        (early),
        .track        (track),
        .hold         (hold),
        .load         (load),
        .load_fine_i  (load_fine_i),
        .load_gear    (load_gear),
        .gear_kick    (gear_kick),
        .int_ratio    (int_ratio),
        .band_scale   (band_scale_table[code_band * 8 +: 8]),
        .table_write  (table_write),
        .gear_advance (gear_advance),
        .gear_backoff (gear_backoff),
        .early_q      (early_q),
        .update       (update),
        .gear         (gear),
        .kick         (kick),
        .kicks        (kicks),
        .fine_acc     (fine_acc),
        .fine_at_end  (fine_at_end),
        .fine_ib      (code_fine_ib),
        .fine_it      (code_fine_it),
        .fine_p       (code_fine_p),
        .fine_k       (code_fine_k)
    );

    vmc_lock_detect #(
        .RUN_LIMIT  (RUN_LIMIT),
        .MOVE_RATIO (MOVE_RATIO),
        .MOVE_EXTRA (MOVE_EXTRA)
    ) lock_detect (
        .clk              (clk_ref),
        .rst_n            (rst_n),
        .clear            (load),
        .enable           (update),
        .early_q          (early_q),
        .gear             (gear),
        .kicks            (kicks),
        .fine_i           (fine_acc[20:8]),
        .backoff_run      (backoff_run),
        .gear_advance     (gear_advance),
        .gear_backoff     (gear_backoff),
        .final_indication (final_indication)
    );

    // Retime every code line on one edge, a cycle after the search and the filter set it. The
    // counter's start goes with the codes, so each window still opens at the edge that brings its
    // codes to the ring.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            band           <= RESET_BAND;
            x              <= RESET_X;
            y              <= RESET_Y;
            fine_ib        <= RESET_FINE_I[6:0];
            fine_it        <= (63'd1 << RESET_FINE_I[12:7]) - 63'd1;
            fine_p         <= 7'd64;
            fine_k         <= 1'b1;
            count_start_q  <= 1'b0;
            count_window_q <= '0;
        end else begin
            band           <= code_band;
            x              <= code_x;
            y              <= code_y;
            fine_ib        <= code_fine_ib;
            fine_it        <= code_fine_it;
            fine_p         <= code_fine_p;
            fine_k         <= code_fine_k;
            count_start_q  <= count_start;
            count_window_q <= count_window;
        end
    end

endmodule
