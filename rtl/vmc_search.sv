// Band and code search, lock supervision

module vmc_search #(
    parameter int         BAND_WINDOW   = 32,
    parameter int         BAND_PASS     = 31,
    parameter int         CODE_WINDOW   = 64,
    parameter int         TRACK_WINDOW  = 128,
    // fine_i during the search, in 1/1024 of the period (102 is 10.0 %)
    parameter int         SEARCH_POINT  = 102,
    // fine_i kept free toward slower codes beyond one count, in 1/1024 of the period (21 is 2.05 %)
    parameter int         RESERVE       = 21,
    parameter int         PULL_IN_LIMIT = 2048,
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
    localparam logic [3:0]  Y_FIRST   = 4'd4;
    localparam logic [3:0]  Y_NONE    = 4'd9;
    localparam logic [12:0] FINE_MAX  = 13'h1fff;
    localparam int          PULL_BITS = $clog2(PULL_IN_LIMIT + 1);

    logic [1:0]           band_bit;
    logic [3:0]           y_low;
    logic [3:0]           y_high;
    logic [8:0]           best_count;
    logic                 count_valid;
    logic [PULL_BITS-1:0] pull_in_cycles;

    function automatic logic [7:0] y_code(input logic [3:0] count_y);
        return (count_y >= 4'd8) ? 8'hff : (8'd1 << count_y) - 8'd1;
    endfunction

    function automatic logic [7:0] scale_of(input logic [3:0] b);
        return band_scale_table[b * 8 +: 8];
    endfunction

    logic [3:0]  point_band;
    logic [7:0]  scale;
    logic [15:0] point_full;
    logic [12:0] point;
    logic [3:0]  band_trial;
    logic [3:0]  band_chosen;
    logic        band_pass;
    logic [3:0]  y_mid;
    logic        code_pass;
    logic [3:0]  y_low_next;
    logic [3:0]  y_high_next;
    logic [8:0]  best_next;
    logic        code_more;
    logic [8:0]  excess_full;
    logic [5:0]  excess;
    logic [17:0] preset_move;
    logic [31:0] reserve_units;
    logic [20:0] preset;
    logic        preset_fits;
    logic        count_ok;
    logic        starting;
    logic        begin_search;
    logic        begin_manual;
    logic        band_window;
    logic        code_window;
    logic        code_preset;
    logic        pull_in_lock;
    logic        pull_in_fail;
    logic        loss;
    logic        track_window;

    always_comb begin
        band_pass   = count >= 9'(BAND_PASS);
        band_chosen = band_pass ? band : band & ~(4'd1 << band_bit);
        band_trial  = band_chosen | (4'd1 << (band_bit - 2'd1));

        // Set fine_i for the band measured next, or for the chosen band at the preset
        case (state)
            START:   point_band = 4'b1000;
            BAND:    point_band = (band_bit == 2'd0) ? band_chosen : band_trial;
            default: point_band = band;
        endcase
        scale      = scale_of(point_band);
        point_full = 16'(SEARCH_POINT * scale);
        point      = (point_full > 16'(FINE_MAX)) ? FINE_MAX : point_full[12:0];

        y_mid       = 4'(({1'b0, y_low} + {1'b0, y_high}) >> 1);
        code_pass   = count >= 9'(CODE_WINDOW);
        y_low_next  = code_pass ? y_low : y_mid + 4'd1;
        y_high_next = code_pass ? y_mid : y_high;
        best_next   = code_pass ? count : best_count;
        code_more   = y_low_next != y_high_next;

        // Preset fine_i from the count error at W = 64, 16 scale units a count
        excess_full   = best_next - 9'(CODE_WINDOW);
        excess        = (excess_full > 9'd63) ? 6'd63 : excess_full[5:0];
        preset_move   = {excess, 4'b0} * scale;
        preset        = {8'b0, point} + {3'b0, preset_move};
        reserve_units = (RESERVE + 1024 / CODE_WINDOW) * scale;
        preset_fits   = {11'b0, preset} + reserve_units <= 32'(FINE_MAX);

        count_ok = count >= 9'(TRACK_WINDOW - 1) && count <= 9'(TRACK_WINDOW + 1);

        // Decide this cycle's step
        starting     = state == START && ready && !count_busy && !count_abort;
        begin_search = starting && !manual;
        begin_manual = starting && manual;
        band_window  = state == BAND && count_done;
        code_window  = state == CODE && count_done && code_more;
        code_preset  = state == CODE && count_done && !code_more && y_high_next != Y_NONE && preset_fits;
        pull_in_lock = state == PULL_IN && !hold && final_indication && count_valid && count_ok;
        pull_in_fail = state == PULL_IN && !hold && !pull_in_lock
                     && (fine_at_end || pull_in_cycles == PULL_BITS'(PULL_IN_LIMIT - 1));
        loss         = state == LOCKED && !hold && ((count_done && !count_ok) || fine_at_end);
        track_window = (state == PULL_IN || state == LOCKED) && count_done && !pull_in_fail && !loss;

        // Open the next window at the same edge as the codes it measures. The gate reaches the
        // divider domain two divider edges later, long after the codes have settled.
        count_start  = !restart && (begin_search || begin_manual || band_window || code_window || code_preset
                                    || track_window);
        if (begin_search || (band_window && band_bit != 2'd0))
            count_window = 8'(BAND_WINDOW);
        else if (band_window || code_window)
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
            y_low          <= Y_FIRST;
            y_high         <= Y_NONE;
            best_count     <= '0;
            count_valid    <= 1'b0;
            pull_in_cycles <= '0;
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
                            track          <= 1'b1;
                        end else begin
                            state       <= BAND;
                            band_bit    <= 2'd3;
                            band        <= 4'b1000;
                            x           <= X_FULL;
                            y           <= y_code(4'd6);
                            load_fine_i <= point;
                        end
                    end

                    // Keep each band bit whose count reaches the pass mark
                    BAND: if (count_done) begin
                        load <= 1'b1;
                        if (band_bit == 2'd0) begin
                            state       <= CODE;
                            band        <= band_chosen;
                            y_low       <= Y_FIRST;
                            y_high      <= Y_NONE;
                            y           <= y_code(4'd6);
                            load_fine_i <= point;
                        end else begin
                            band_bit    <= band_bit - 2'd1;
                            band        <= band_trial;
                            load_fine_i <= point;
                        end
                    end

                    // Find the fewest y columns that reach the target, then apply the fine preset
                    CODE: if (count_done) begin
                        y_low      <= y_low_next;
                        y_high     <= y_high_next;
                        best_count <= best_next;
                        if (code_more) begin
                            y <= y_code(4'(({1'b0, y_low_next} + {1'b0, y_high_next}) >> 1));
                        end else if (code_preset) begin
                            state          <= PULL_IN;
                            y              <= y_code(y_high_next);
                            load           <= 1'b1;
                            load_fine_i    <= preset[12:0];
                            load_gear      <= 2'd0;
                            count_valid    <= 1'b0;
                            pull_in_cycles <= '0;
                            track          <= 1'b1;
                        end else begin
                            state    <= CAL_FAIL;
                            cal_fail <= 1'b1;
                        end
                    end

                    // Lock once gear 3 indicates it and the count agrees
                    PULL_IN: begin
                        if (count_done)
                            count_valid <= 1'b1;
                        if (!hold)
                            pull_in_cycles <= pull_in_cycles + 1'b1;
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
