// Bang-bang loop filter

module vmc_loop_filter #(
    parameter logic [12:0] RESET_FINE_I = 13'd4096,
    parameter logic [1:0]  RESET_GEAR   = 2'd0,
    // Half the step of the fine_k cell, the final gear's kick in units
    parameter int          FINE_K_UNITS = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        track,
    input  logic        hold,

    input  logic        load,
    input  logic [12:0] load_fine_i,
    input  logic [1:0]  load_gear,

    // Per gear, gear 0 in the low bits
    input  logic [39:0] gear_kick,
    // Integral step in 1/256 of the kick (32 = 1/8)
    input  logic [23:0] int_ratio,
    // Kick scale of the current band, unsigned with 5 fractional bits
    input  logic [7:0]  band_scale,
    // A write to the gear or scale table
    input  logic        table_write,
    input  logic        gear_advance,
    input  logic        gear_backoff,

    output logic        early_q,
    output logic        update,
    output logic [1:0]  gear,
    output logic [12:0] kick,
    // Kick of every gear, gear 0 in the low bits
    output logic [51:0] kicks,
    output logic [20:0] fine_acc,
    output logic        fine_at_end,
    output logic [6:0]  fine_ib,
    output logic [62:0] fine_it,
    output logic [6:0]  fine_p,
    output logic        fine_k
);

    localparam int          FRAC       = 8;
    localparam logic [6:0]  P_MID      = 7'd64;
    localparam logic [12:0] P_KICK_MAX = 13'd63;
    localparam logic [12:0] FINE_MAX   = 13'h1fff;
    localparam logic [20:0] ACC_MAX    = {FINE_MAX, 8'hff};

    logic decision_valid;

    // Scale kick by band. Gear 0 kicks fine_i, gears 1 and 2 swing fine_p symmetrically about 64.
    function automatic logic [12:0] kick_of(input logic [1:0] g, input logic [9:0] table_kick, input logic [7:0] scale);
        logic [17:0] rounded;
        if (g == 2'd3) return 13'(FINE_K_UNITS);
        rounded = (table_kick * scale + 18'd16) >> 5;
        if (rounded == 18'd0) return 13'd1;
        if (g != 2'd0 && rounded > 18'(P_KICK_MAX)) return P_KICK_MAX;
        return rounded[12:0];
    endfunction

    // Clamp the accumulator to 0 and the top of fine_i
    function automatic logic [20:0] clamp(input logic signed [22:0] sum);
        if (sum < 0) return '0;
        if (sum > $signed({2'b0, ACC_MAX})) return ACC_MAX;
        return sum[20:0];
    endfunction

    // Register the decision
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_q        <= 1'b0;
            decision_valid <= 1'b0;
        end else if (load || !track) begin
            early_q        <= 1'b0;
            decision_valid <= 1'b0;
        end else begin
            early_q        <= early;
            decision_valid <= 1'b1;
        end
    end

    // Register the kick and step of every gear, and the sums that the accumulator needs
    // The products take two cycles to follow the band or a table. A new band always comes with a load, and
    // neither the load's cycle nor the next one updates, so no decision sees a stale product. A table
    // written while the loop tracks holds the update for those two cycles instead.
    localparam logic signed [22:0] SHIFT = 23'(FINE_K_UNITS * 256);

    logic [51:0]        gear_kicks;
    logic [83:0]        gear_steps;
    logic [83:0]        products;
    // Gear-0 step plus its kick on the integer bits
    logic signed [22:0] kicked_step;
    // Steps of gears 2 and 3 with the mean shift of a change to or from gear 3
    logic signed [22:0] advance_early;
    logic signed [22:0] advance_late;
    logic signed [22:0] backoff_early;
    logic signed [22:0] backoff_late;
    logic               settling;

    always_comb
        for (int g = 0; g < 4; g++)
            products[g * 21 +: 21] = gear_kicks[g * 13 +: 13] * int_ratio[g * 6 +: 6];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear_kicks    <= {13'(FINE_K_UNITS), 39'b0};
            gear_steps    <= '0;
            kicked_step   <= '0;
            advance_early <= '0;
            advance_late  <= '0;
            backoff_early <= '0;
            backoff_late  <= '0;
            settling      <= 1'b1;
        end else begin
            for (int g = 0; g < 4; g++)
                gear_kicks[g * 13 +: 13] <= kick_of(2'(g), gear_kick[g * 10 +: 10], band_scale);
            gear_steps    <= products;
            kicked_step   <= $signed({2'b0, products[20:0]}) + $signed({2'b0, gear_kicks[12:0], 8'h00});
            advance_early <= $signed({2'b0, products[62:42]}) + SHIFT;
            advance_late  <= $signed({2'b0, products[62:42]}) - SHIFT;
            backoff_early <= $signed({2'b0, products[83:63]}) - SHIFT;
            backoff_late  <= $signed({2'b0, products[83:63]}) + SHIFT;
            settling      <= table_write;
        end
    end

    assign kicks = gear_kicks;

    // Compute both paths
    logic signed [22:0] acc;
    logic signed [22:0] step;
    logic [20:0]        acc_keep;
    logic [20:0]        acc_next;
    logic signed [22:0] fine_sum;
    logic [12:0]        fine_kicked;
    logic [12:0]        fine_next;
    logic [1:0]         gear_next;

    // Keep these outside the block below, which reads the gear change they lead to
    assign update = decision_valid && track && !hold && !load && !table_write && !settling;
    assign kick   = gear_kicks[gear * 13 +: 13];

    // Every sum below adds one registered operand to the accumulator, so the late gear change only picks
    // among finished sums. A change to gear 3 adds FINE_K_UNITS and a change from it takes them away,
    // which keeps the mean period, because the fine_k cell averages half its units.
    always_comb begin
        acc  = $signed({2'b0, fine_acc});
        step = $signed({2'b0, gear_steps[gear * 21 +: 21]});

        acc_keep = clamp(early_q ? acc + step : acc - step);
        if (gear == 2'd2 && gear_advance)
            acc_next = clamp(early_q ? acc + advance_early : acc - advance_late);
        else if (gear == 2'd3 && gear_backoff)
            acc_next = clamp(early_q ? acc + backoff_early : acc - backoff_late);
        else
            acc_next = acc_keep;

        // Add the gear-0 kick to fine_i, clipped at both ends
        fine_sum = early_q ? acc + kicked_step : acc - kicked_step;
        if (fine_sum < 0)
            fine_kicked = '0;
        else if (fine_sum > $signed({2'b0, ACC_MAX}))
            fine_kicked = FINE_MAX;
        else
            fine_kicked = fine_sum[20:FRAC];
        fine_next = (gear == 2'd0) ? fine_kicked : acc_next[20:FRAC];

        gear_next = gear;
        if (gear_advance && gear != 2'd3)
            gear_next = gear + 2'd1;
        else if (gear_backoff && gear != 2'd0)
            gear_next = gear - 2'd1;
    end

    // Decode the thermometer groups by comparison
    function automatic logic [62:0] groups_of(input logic [5:0] count);
        logic [62:0] groups;
        for (int i = 0; i < 63; i++)
            groups[i] = count > 6'(i);
        return groups;
    endfunction

    // Apply the codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear        <= RESET_GEAR;
            fine_acc    <= {RESET_FINE_I, 8'h00};
            fine_ib     <= RESET_FINE_I[6:0];
            fine_it     <= (63'd1 << RESET_FINE_I[12:7]) - 63'd1;
            fine_p      <= P_MID;
            fine_k      <= 1'b1;
            fine_at_end <= 1'b0;
        end else if (load) begin
            gear        <= load_gear;
            fine_acc    <= {load_fine_i, 8'h00};
            fine_ib     <= load_fine_i[6:0];
            fine_it     <= groups_of(load_fine_i[12:7]);
            fine_p      <= P_MID;
            fine_k      <= 1'b1;
            fine_at_end <= 1'b0;
        end else if (update) begin
            gear        <= gear_next;
            fine_acc    <= acc_next;
            fine_ib     <= fine_next[6:0];
            fine_it     <= groups_of(fine_next[12:7]);
            fine_at_end <= acc_next[20:FRAC] == 13'd0 || acc_next[20:FRAC] == FINE_MAX;
            fine_p      <= P_MID;
            fine_k      <= 1'b1;
            if (gear == 2'd3)
                fine_k <= early_q;
            else if (gear != 2'd0)
                fine_p <= early_q ? P_MID + kick[6:0] : P_MID - kick[6:0];
        end
    end

endmodule
