// Band and code search, lock supervision

module vmc_search #(
    parameter int         BAND_WINDOW   = 32,
    parameter int         BAND_PASS     = 31,
    parameter int         CODE_WINDOW   = 64,
    parameter int         TRACK_WINDOW  = 128,
    // fine_i during the search, in 1/1024 of the period (102 is 10.0 %)
    parameter int         SEARCH_POINT  = 102,
    // fine_i kept in hand toward faster codes, in 1/1024 of the period (82 is 8.0 %)
    parameter int         IN_HAND       = 82,
    // fine_i kept free toward slower codes, in 1/1024 of the period (21 is 2.05 %)
    parameter int         RESERVE       = 21,
    // The accept check widens both margins by UNIT_SPREAD / 64, because the unit at a corner can be
    // up to 14 % smaller than the scale table's
    parameter int         UNIT_SPREAD   = 9,
    // A band is kept without a look at the next one when its y clears both widened margins by SPARE
    // more, in 1/1024 of the period (16 is one count at W = 64)
    parameter int         SPARE         = 16,
    // Frequency gain of one more y column near y = 6, in 1/1024 of the frequency (tt fit of the ring)
    parameter int         Y_STEP        = 24,
    parameter int         PULL_IN_LIMIT = 2048,
    // Cycles that the accumulator may rest at an end of fine_i before a pull-in fails. A gear-0
    // pull-in toward a lock point near an end can overshoot into that end for tens of cycles.
    parameter int         END_LIMIT     = 64,
    parameter logic [3:0] RESET_BAND    = 4'd8,
    parameter logic [4:0] RESET_X       = 5'b11111,
    parameter logic [7:0] RESET_Y       = 8'b00111111
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         ready,
    input  logic         restart,
    input  logic         manual,
    input  logic         hold,

    input  logic [3:0]   preset_band,
    input  logic [4:0]   preset_x,
    input  logic [7:0]   preset_y,
    input  logic [12:0]  preset_fine_i,
    input  logic [1:0]   preset_gear,
    input  logic [127:0] band_scale_table,

    output logic         count_start,
    output logic [7:0]   count_window,
    output logic         count_abort,
    input  logic         count_busy,
    input  logic         count_done,
    input  logic [8:0]   count,

    output logic         track,
    output logic         load,
    output logic [12:0]  load_fine_i,
    output logic [1:0]   load_gear,
    input  logic         fine_at_end,
    input  logic         final_indication,

    output logic [3:0]   band,
    output logic [4:0]   x,
    output logic [7:0]   y,
    output logic         locked,
    output logic         lost,
    output logic         cal_fail,
    output logic [3:0]   state
);

    localparam logic [3:0] START    = 4'd0;
    localparam logic [3:0] BAND     = 4'd1;
    localparam logic [3:0] CODE     = 4'd2;
    localparam logic [3:0] PULL_IN  = 4'd4;
    localparam logic [3:0] LOCKED   = 4'd5;
    localparam logic [3:0] CAL_FAIL = 4'd6;

    localparam logic [4:0]  X_FULL    = 5'b11111;
    localparam logic [3:0]  Y_SEARCH  = 4'd6;
    localparam logic [12:0] FINE_MAX  = 13'h1fff;
    localparam int          PULL_BITS = $clog2(PULL_IN_LIMIT + 1);
    localparam int          END_BITS  = $clog2(END_LIMIT + 1);

    logic [1:0]           band_bit;
    logic                 deciding;
    logic                 confirm;
    logic                 switched;
    logic [3:0]           first_band;
    logic [3:0]           first_y;
    logic                 first_fits;
    logic                 count_valid;
    logic [PULL_BITS-1:0] pull_in_cycles;
    logic [END_BITS-1:0]  end_cycles;

    function automatic logic [7:0] y_code(input logic [3:0] count_y);
        return (count_y >= 4'd8) ? 8'hff : (8'd1 << count_y) - 8'd1;
    endfunction

    function automatic logic [7:0] scale_of(input logic [3:0] b);
        return band_scale_table[b * 8 +: 8];
    endfunction

    // fine_i of the search, SEARCH_POINT scale units, held below the top of fine_i
    function automatic logic [12:0] point_of(input logic [7:0] s);
        logic [15:0] full;
        full = 16'(SEARCH_POINT) * 16'(s);
        return (full > 16'(FINE_MAX)) ? FINE_MAX : full[12:0];
    endfunction

    // Margins of the free range of fine_i, widened by UNIT_SPREAD
    function automatic logic signed [21:0] low_limit_of(input logic [3:0] b, input logic [7:0] s);
        return (b == 4'd0) ? $signed(22'(IN_HAND * s)) : $signed(22'((IN_HAND * (64 + UNIT_SPREAD) * s) >> 6));
    endfunction

    function automatic logic signed [21:0] high_limit_of(input logic [7:0] s);
        return 22'sd8191 - $signed(22'((RESERVE * (64 + UNIT_SPREAD) * s) >> 6));
    endfunction

    logic [3:0]         band_trial;
    logic [3:0]         band_chosen;
    logic               band_pass;
    logic [3:0]         window_band;
    logic [12:0]        window_point;
    logic [3:0]         band_a;
    logic [3:0]         band_b;
    logic [7:0]         scale_a;
    logic [7:0]         scale_b;
    logic [12:0]        point_a;
    logic [12:0]        point_b;
    logic [12:0]        point_first;
    logic [6:0]         code_count;
    logic [14:0]        gain_product;

    // Scale of the band under test, taken from the table when its window opens, and its products,
    // registered while the window runs
    logic [7:0]         window_scale;
    logic signed [21:0] base_point;

    // Products of the count, registered at the end of each code window
    logic signed [21:0] lock_point;
    logic signed [21:0] lock_step;
    logic signed [21:0] centre_twice;
    logic signed [21:0] low_limit;
    logic signed [21:0] high_limit;
    logic signed [21:0] low_roomy;
    logic signed [21:0] high_roomy;

    logic signed [22:0] from_centre;
    logic signed [22:0] step_triple;
    logic [2:0]         below;
    logic [3:0]         y_pick;
    logic signed [21:0] candidate_offset;
    logic signed [21:0] candidate_point;
    logic [4:0]         fits;
    logic [4:0]         roomy;
    logic [4:0]         lows;
    logic               pick_fits;
    logic               pick_roomy;
    logic               pick_low;
    logic               fastest_reached;
    logic               keep_fastest;
    logic               take_here;
    logic [3:0]         neighbour;
    logic               neighbour_ok;
    logic               preset_fits;
    logic               count_ok;
    logic               starting;
    logic               begin_search;
    logic               begin_manual;
    logic               band_window;
    logic               code_decide;
    logic               code_confirm;
    logic               code_switch;
    logic               code_back;
    logic               code_preset;
    logic               code_fail;
    logic               pull_in_lock;
    logic               pull_in_fail;
    logic               loss;
    logic               track_window;

    always_comb begin
        band_pass   = count >= 9'(BAND_PASS);
        band_chosen = band_pass ? band : band & ~(4'd1 << band_bit);
        band_trial  = band_chosen | (4'd1 << (band_bit - 2'd1));

        // Hold the count at 127 for the products, because a higher count only says that the ring is far
        // too fast
        code_count   = (count > 9'd127) ? 7'd127 : count[6:0];
        gain_product = window_scale * code_count;

        // Take the y whose lock point lies nearest the middle of the free range, by comparing twice the
        // distance from the middle with the half-way points between neighbouring y
        from_centre = 23'(lock_point) * 23'sd2 - 23'(centre_twice);
        step_triple = 23'(lock_step) * 23'sd3;
        below       = 3'(from_centre < step_triple) + 3'(from_centre < 23'(lock_step))
                    + 3'(from_centre < -23'(lock_step)) + 3'(from_centre < -step_triple);
        y_pick      = 4'd4 + 4'(below);

        // Judge the lock point of every y from 4 to 8 while the choice settles, and pick one
        for (int i = 0; i < 5; i++) begin
            case (i)
                0:       candidate_offset = -(lock_step <<< 1);
                1:       candidate_offset = -lock_step;
                3:       candidate_offset = lock_step;
                4:       candidate_offset = lock_step <<< 1;
                default: candidate_offset = '0;
            endcase
            candidate_point = lock_point + candidate_offset;
            fits[i]         = candidate_point >= low_limit && candidate_point <= high_limit;
            roomy[i]        = candidate_point >= low_roomy && candidate_point <= high_roomy;
            lows[i]         = 23'(candidate_point) * 23'sd2 < 23'(centre_twice);
        end
        pick_fits  = fits[below];
        pick_roomy = roomy[below];
        pick_low   = lows[below];

        // Keep y = 8 in band 0 when its lock point lies inside fine_i, whatever its margin toward faster codes.
        // No faster code exists there, and that margin, in units of the tt table and predicted from one count,
        // fails a ring whose top still holds 8 % (ss_hot at N = 12). A look from band 1 still goes back when
        // band 1 kept both margins.
        fastest_reached = lock_point + (lock_step <<< 1) >= 0;
        keep_fastest    = band == 4'd0 && below == 3'd4 && pick_low && fastest_reached && !(switched && first_fits);

        // Look at the next band toward the short margin, once, and come back when it is no better
        neighbour    = pick_low ? band - 4'd1 : band + 4'd1;
        neighbour_ok = !switched && (pick_low ? band != 4'd0 : band != 4'd15);
        take_here    = pick_roomy || (pick_fits && (switched ? !first_fits : !neighbour_ok)) || keep_fastest;

        // Preset fine_i from the last count
        preset_fits = lock_point >= 0 && lock_point <= $signed({9'b0, FINE_MAX});

        count_ok = count >= 9'(TRACK_WINDOW - 1) && count <= 9'(TRACK_WINDOW + 1);

        // Decide this cycle's step
        starting     = state == START && ready && !count_busy && !count_abort;
        begin_search = starting && !manual;
        begin_manual = starting && manual;
        band_window  = state == BAND && count_done;
        code_decide  = state == CODE && deciding;
        code_confirm = code_decide && !confirm && take_here && y_pick != Y_SEARCH;
        code_switch  = code_decide && !confirm && !take_here && neighbour_ok;
        code_back    = code_decide && !confirm && !take_here && switched && first_fits;
        code_preset  = code_decide && (confirm || (take_here && y_pick == Y_SEARCH)) && preset_fits;
        code_fail    = code_decide && !code_confirm && !code_switch && !code_back && !code_preset;
        pull_in_lock = state == PULL_IN && !hold && final_indication && count_valid && count_ok;
        pull_in_fail = state == PULL_IN && !hold && !pull_in_lock
                     && ((fine_at_end && end_cycles == END_BITS'(END_LIMIT - 1))
                         || pull_in_cycles == PULL_BITS'(PULL_IN_LIMIT - 1));
        loss         = state == LOCKED && !hold && ((count_done && !count_ok) || fine_at_end);
        track_window = (state == PULL_IN || state == LOCKED) && count_done && !pull_in_fail && !loss;

        // Set fine_i for the band measured next. The candidate bands come from registers, so their search
        // points are ready before the count or the choice of y picks one.
        case (state)
            START: begin
                band_a = 4'b1000;
                band_b = 4'b1000;
            end
            BAND: begin
                band_a = (band_bit == 2'd0) ? band : band | (4'd1 << (band_bit - 2'd1));
                band_b = (band & ~(4'd1 << band_bit)) | ((band_bit == 2'd0) ? 4'd0 : 4'd1 << (band_bit - 2'd1));
            end
            default: begin
                band_a = band - 4'd1;
                band_b = band + 4'd1;
            end
        endcase
        scale_a     = scale_of(band_a);
        scale_b     = scale_of(band_b);
        point_a     = point_of(scale_a);
        point_b     = point_of(scale_b);
        point_first = point_of(scale_of(first_band));
        case (state)
            START: begin
                window_band  = band_a;
                window_point = point_a;
            end
            BAND: begin
                window_band  = (band_bit == 2'd0) ? band_chosen : band_trial;
                window_point = band_pass ? point_a : point_b;
            end
            default: begin
                window_band  = code_switch ? neighbour : code_back ? first_band : band;
                window_point = (code_switch && pick_low) ? point_a : code_switch ? point_b : point_first;
            end
        endcase

        // Open the next window at the same edge as the codes it measures. The gate reaches the
        // divider domain two divider edges later, long after the codes have settled.
        count_start  = !restart && (begin_search || begin_manual || band_window || code_confirm || code_switch
                                    || code_back || code_preset || track_window);
        if (begin_search || (band_window && band_bit != 2'd0))
            count_window = 8'(BAND_WINDOW);
        else if (band_window || code_confirm || code_switch || code_back)
            count_window = 8'(CODE_WINDOW);
        else
            count_window = 8'(TRACK_WINDOW);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= START;
            band           <= RESET_BAND;
            x              <= RESET_X;
            y              <= RESET_Y;
            band_bit       <= 2'd3;
            deciding       <= 1'b0;
            confirm        <= 1'b0;
            switched       <= 1'b0;
            first_band     <= '0;
            first_y        <= '0;
            first_fits     <= 1'b0;
            window_scale   <= '0;
            base_point     <= '0;
            lock_point     <= '0;
            lock_step      <= '0;
            centre_twice   <= '0;
            low_limit      <= '0;
            high_limit     <= '0;
            low_roomy      <= '0;
            high_roomy     <= '0;
            count_valid    <= 1'b0;
            pull_in_cycles <= '0;
            end_cycles     <= '0;
            count_abort    <= 1'b0;
            load           <= 1'b0;
            load_fine_i    <= '0;
            load_gear      <= '0;
            track          <= 1'b0;
            locked         <= 1'b0;
            lost           <= 1'b0;
            cal_fail       <= 1'b0;
        end else begin
            count_abort <= 1'b0;
            load        <= 1'b0;
            deciding    <= 1'b0;

            // Predict the lock point of every y from the count at y = 6. One count at W = 64 is 16 scale units
            // of fine_i, and each y column scales the count by Y_STEP / 1024. Band 0 keeps its margin toward
            // faster codes unwidened, because only a ring slower than the tt fit ends there, and its unit is
            // then larger than the table's.
            base_point   <= $signed({9'b0, point_of(window_scale)}) - 22'sd1024 * $signed({14'b0, window_scale});
            centre_twice <= 22'sd8191 + 22'(IN_HAND - RESERVE) * $signed({14'b0, window_scale});
            low_limit    <= low_limit_of(band, window_scale);
            high_limit   <= high_limit_of(window_scale);
            low_roomy    <= low_limit_of(band, window_scale) + 22'(SPARE) * $signed({14'b0, window_scale});
            high_roomy   <= high_limit_of(window_scale) - 22'(SPARE) * $signed({14'b0, window_scale});

            if (restart) begin
                state       <= START;
                track       <= 1'b0;
                count_abort <= 1'b1;
                locked      <= 1'b0;
                lost        <= 1'b0;
                cal_fail    <= 1'b0;
            end else begin
                case (state)
                    // Wait for the sequencer, then search or apply the preset
                    START: if (starting) begin
                        load      <= 1'b1;
                        load_gear <= 2'd0;
                        if (manual) begin
                            state          <= PULL_IN;
                            band           <= preset_band;
                            x              <= preset_x;
                            y              <= preset_y;
                            load_fine_i    <= preset_fine_i;
                            load_gear      <= preset_gear;
                            count_valid    <= 1'b0;
                            pull_in_cycles <= '0;
                            end_cycles     <= '0;
                            track          <= 1'b1;
                        end else begin
                            state       <= BAND;
                            band_bit    <= 2'd3;
                            band         <= window_band;
                            window_scale <= scale_a;
                            x            <= X_FULL;
                            y            <= y_code(Y_SEARCH);
                            load_fine_i  <= window_point;
                        end
                    end

                    // Keep each band bit whose count reaches the pass mark
                    BAND: if (count_done) begin
                        load         <= 1'b1;
                        band         <= window_band;
                        window_scale <= band_pass ? scale_a : scale_b;
                        load_fine_i  <= window_point;
                        if (band_bit == 2'd0) begin
                            state    <= CODE;
                            confirm  <= 1'b0;
                            switched <= 1'b0;
                        end else begin
                            band_bit <= band_bit - 2'd1;
                        end
                    end

                    // Predict y from the count at y = 6, look once at the next band when the margins
                    // are short, and preset fine_i from the count at the chosen y
                    CODE: begin
                        if (count_done) begin
                            deciding   <= 1'b1;
                            lock_point <= base_point + 22'sd16 * $signed({7'b0, gain_product});
                            lock_step  <= $signed(22'((Y_STEP * gain_product) >> 6));
                        end
                        if (code_confirm) begin
                            y       <= y_code(y_pick);
                            confirm <= 1'b1;
                        end else if (code_switch) begin
                            band         <= window_band;
                            window_scale <= pick_low ? scale_a : scale_b;
                            switched     <= 1'b1;
                            first_band   <= band;
                            first_y      <= y_pick;
                            first_fits   <= pick_fits;
                            load         <= 1'b1;
                            load_fine_i  <= window_point;
                        end else if (code_back) begin
                            band         <= window_band;
                            window_scale <= scale_of(first_band);
                            y            <= y_code(first_y);
                            confirm      <= 1'b1;
                            load         <= 1'b1;
                            load_fine_i  <= window_point;
                        end else if (code_preset) begin
                            state          <= PULL_IN;
                            load           <= 1'b1;
                            load_fine_i    <= lock_point[12:0];
                            load_gear      <= 2'd0;
                            count_valid    <= 1'b0;
                            pull_in_cycles <= '0;
                            end_cycles     <= '0;
                            track          <= 1'b1;
                        end else if (code_fail) begin
                            state    <= CAL_FAIL;
                            cal_fail <= 1'b1;
                        end
                    end

                    // Lock once gear 3 indicates it and the count agrees
                    PULL_IN: begin
                        if (count_done)
                            count_valid <= 1'b1;
                        if (!hold) begin
                            pull_in_cycles <= pull_in_cycles + 1'b1;
                            end_cycles     <= fine_at_end ? end_cycles + 1'b1 : '0;
                        end
                        if (pull_in_lock) begin
                            state  <= LOCKED;
                            locked <= 1'b1;
                        end else if (pull_in_fail) begin
                            state       <= CAL_FAIL;
                            track       <= 1'b0;
                            cal_fail    <= 1'b1;
                            count_abort <= 1'b1;
                        end
                    end

                    // Rerun the search on loss of lock
                    LOCKED: if (loss) begin
                        state       <= START;
                        track       <= 1'b0;
                        locked      <= 1'b0;
                        lost        <= 1'b1;
                        count_abort <= 1'b1;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
