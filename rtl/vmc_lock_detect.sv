// Lock indication and gear back-off

module vmc_lock_detect #(
    // Per gear, gear 0 in the low bits
    parameter logic [27:0] RUN_LIMIT  = vmc_lock_limits::RUN_LIMIT,
    parameter logic [51:0] MOVE_LIMIT = vmc_lock_limits::MOVE_LIMIT,
    parameter int          WINDOW     = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    input  logic        early_q,
    input  logic [1:0]  gear,
    input  logic [12:0] fine_i,
    // Back-off run length per gear, gear 0 in the low bits (gear 0 unused)
    input  logic [27:0] backoff_run,

    output logic        gear_advance,
    output logic        gear_backoff,
    output logic        final_indication
);

    localparam logic [6:0] RUN_MAX = 7'd127;

    logic [$clog2(WINDOW)-1:0] window_count;
    logic [6:0]                run_length;
    logic [6:0]                streak;
    logic                      last_decision;
    logic                      run_too_long;
    logic [12:0]               window_start;
    logic                      armed;

    logic        same;
    logic [6:0]  run_next;
    logic [6:0]  streak_next;
    logic        run_over;
    logic        window_end;
    logic [12:0] moved;
    logic        indication;

    always_comb begin
        same = run_length != '0 && early_q == last_decision;

        // Count the run, and the streak since the last gear change
        run_next    = !same ? 7'd1 : (run_length == RUN_MAX) ? run_length : run_length + 7'd1;
        streak_next = (!same || streak == '0) ? 7'd1 : (streak == RUN_MAX) ? streak : streak + 7'd1;

        run_over   = run_next > RUN_LIMIT[gear * 7 +: 7];
        window_end = enable && window_count == $bits(window_count)'(WINDOW - 1);
        moved      = (fine_i > window_start) ? fine_i - window_start : window_start - fine_i;
        indication = window_end && !run_too_long && !run_over && moved < MOVE_LIMIT[gear * 13 +: 13];

        gear_advance     = indication && gear != 2'd3;
        final_indication = indication && gear == 2'd3;
        gear_backoff     = enable && armed && !indication && gear != 2'd0
                         && streak_next > backoff_run[gear * 7 +: 7];
    end

    // Track the window, run and streak. The back-off is armed from a preset, in a gear entered
    // by a back-off and in gear 3 once it indicates lock, so the transient after an advance never trips it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count  <= '0;
            run_length    <= '0;
            streak        <= '0;
            last_decision <= 1'b0;
            run_too_long  <= 1'b0;
            window_start  <= '0;
            armed         <= 1'b0;
        end else if (clear) begin
            window_count  <= '0;
            run_length    <= '0;
            streak        <= '0;
            last_decision <= 1'b0;
            run_too_long  <= 1'b0;
            window_start  <= '0;
            armed         <= 1'b1;
        end else if (enable) begin
            run_length    <= run_next;
            last_decision <= early_q;

            // Restart the window in the new gear after a back-off
            if (gear_backoff) begin
                window_count <= '0;
                run_too_long <= 1'b0;
                streak       <= '0;
                armed        <= 1'b1;
            end else begin
                armed        <= (armed || final_indication) && !gear_advance;
                window_count <= window_count + 1'b1;
                if (window_count == '0)
                    window_start <= fine_i;
                run_too_long <= !window_end && (run_too_long || run_over);
                streak       <= gear_advance ? 7'd0 : streak_next;
            end
        end
    end

endmodule
