// Lock indication and gear back-off

module vmc_lock_detect #(
    // Per gear, gear 0 in the low bits
    parameter logic [27:0] RUN_LIMIT  = vmc_lock_limits::RUN_LIMIT,
    parameter logic [31:0] MOVE_RATIO = vmc_lock_limits::MOVE_RATIO,
    parameter logic [3:0]  MOVE_EXTRA = vmc_lock_limits::MOVE_EXTRA,
    parameter int          WINDOW     = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    input  logic        early_q,
    input  logic [1:0]  gear,
    // Kick of every gear after the band scale, gear 0 in the low bits
    input  logic [51:0] kicks,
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
    logic [6:0]                last_run;
    logic [6:0]                streak;
    logic                      last_decision;
    logic [12:0]               window_start;
    logic                      armed;
    logic                      pending;

    logic        same;
    logic [6:0]  previous_run;
    logic [6:0]  middle;
    logic [6:0]  run_next;
    logic [6:0]  streak_next;
    logic        run_over;
    logic        window_full;
    logic [12:0] moved;
    logic [63:0] move_limits;
    logic [15:0] move_limit;
    logic        indication;
    logic        held;

    always_comb begin
        same = run_length != '0 && early_q == last_decision;

        // Count the run, and the streak since the last gear change
        run_next    = !same ? 7'd1 : (run_length == RUN_MAX) ? run_length : run_length + 7'd1;
        streak_next = (!same || streak == '0) ? 7'd1 : (streak == RUN_MAX) ? streak : streak + 7'd1;

        // Judge a full window, with the move limit scaled by the kick
        run_over     = run_next > RUN_LIMIT[gear * 7 +: 7];
        window_full  = enable && !pending && window_count == $bits(window_count)'(WINDOW - 1);
        moved        = (fine_i > window_start) ? fine_i - window_start : window_start - fine_i;
        move_limit   = move_limits[gear * 16 +: 16];
        indication   = window_full && !run_over && {3'b0, moved} < move_limit;

        // Hold an advance until the middle of a run, judged by the run before it. The time error and
        // the integral path both pass their centre there, so the finer gear starts close to lock.
        previous_run     = (!same && run_length != '0) ? run_length : last_run;
        middle           = 7'(({1'b0, previous_run} + 8'd1) >> 1);
        held             = gear != 2'd3 && (indication || (enable && pending));
        gear_advance     = held && run_next == ((middle == '0) ? 7'd1 : middle);
        final_indication = indication && gear == 2'd3;
        gear_backoff     = enable && armed && !held && gear != 2'd0
                         && streak_next > backoff_run[gear * 7 +: 7];
    end

    function automatic logic [15:0] move_limit_of(input logic [12:0] kick, input logic [7:0] ratio);
        logic [20:0] product;
        product = kick * ratio;
        return 16'((product + 21'd31) >> 5) + 16'(MOVE_EXTRA);
    endfunction

    // Register the move limit of every gear. It follows the registered kicks one cycle later, together with
    // the filter's integral steps.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            move_limits <= '0;
        else
            for (int g = 0; g < 4; g++)
                move_limits[g * 16 +: 16] <= move_limit_of(kicks[g * 13 +: 13], MOVE_RATIO[g * 8 +: 8]);
    end

    // Track the window, run and streak. The window restarts after every run over the limit, so it
    // opens with the first decision after a long run. The back-off is armed from a preset, in a gear
    // entered by a back-off and in gear 3 once it indicates lock, so the transient after an advance
    // never trips it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count  <= '0;
            run_length    <= '0;
            last_run      <= '0;
            streak        <= '0;
            last_decision <= 1'b0;
            window_start  <= '0;
            armed         <= 1'b0;
            pending       <= 1'b0;
        end else if (clear) begin
            window_count  <= '0;
            run_length    <= '0;
            last_run      <= '0;
            streak        <= '0;
            last_decision <= 1'b0;
            window_start  <= '0;
            armed         <= 1'b1;
            pending       <= 1'b0;
        end else if (enable) begin
            run_length    <= run_next;
            last_run      <= previous_run;
            last_decision <= early_q;
            pending       <= held && !gear_advance && !run_over;

            if (gear_backoff) begin
                streak <= '0;
                armed  <= 1'b1;
            end else begin
                streak <= gear_advance ? 7'd0 : streak_next;
                armed  <= (armed || final_indication) && !gear_advance;
            end

            if (window_count == '0)
                window_start <= fine_i;
            if (gear_advance || gear_backoff || run_over || window_full || held)
                window_count <= '0;
            else
                window_count <= window_count + 1'b1;
        end
    end

endmodule
