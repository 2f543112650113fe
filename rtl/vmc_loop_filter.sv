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
    input  logic        gear_advance,
    input  logic        gear_backoff,

    output logic        early_q,
    output logic        update,
    output logic [1:0]  gear,
    output logic [12:0] kick,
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

    // Compute both paths
    logic [20:0]        step;
    logic [1:0]         gear_next;
    logic signed [11:0] mean_shift;
    logic signed [22:0] acc_sum;
    logic [20:0]        acc_next;
    logic [13:0]        fine_up;
    logic [12:0]        fine_next;

    // Keep these outside the block below, which reads the gear change they lead to
    assign update = decision_valid && track && !hold && !load;
    assign kick   = kick_of(gear, gear_kick[gear * 10 +: 10], band_scale);

    always_comb begin
        step      = kick * int_ratio[gear * 6 +: 6];

        gear_next = gear;
        if (gear_advance && gear != 2'd3)
            gear_next = gear + 2'd1;
        else if (gear_backoff && gear != 2'd0)
            gear_next = gear - 2'd1;

        // Keep the mean period across a change to or from gear 3, where the fine_k cell averages half its units
        if (gear_next == 2'd3 && gear != 2'd3)
            mean_shift = 12'(FINE_K_UNITS * 256);
        else if (gear == 2'd3 && gear_next != 2'd3)
            mean_shift = -12'(FINE_K_UNITS * 256);
        else
            mean_shift = '0;

        acc_sum = $signed({2'b0, fine_acc})
                + (early_q ? $signed({2'b0, step}) : -$signed({2'b0, step}))
                + 23'(mean_shift);

        if (acc_sum < 0)
            acc_next = '0;
        else if (acc_sum > $signed({2'b0, ACC_MAX}))
            acc_next = ACC_MAX;
        else
            acc_next = acc_sum[20:0];

        // Add the gear-0 kick to fine_i, clipped at both ends
        fine_up   = {1'b0, acc_next[20:FRAC]} + {1'b0, kick};
        fine_next = acc_next[20:FRAC];
        if (gear == 2'd0) begin
            if (early_q)
                fine_next = fine_up[13] ? FINE_MAX : fine_up[12:0];
            else
                fine_next = (acc_next[20:FRAC] < kick) ? '0 : acc_next[20:FRAC] - kick;
        end
    end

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
            fine_it     <= (63'd1 << load_fine_i[12:7]) - 63'd1;
            fine_p      <= P_MID;
            fine_k      <= 1'b1;
            fine_at_end <= 1'b0;
        end else if (update) begin
            gear        <= gear_next;
            fine_acc    <= acc_next;
            fine_ib     <= fine_next[6:0];
            fine_it     <= (63'd1 << fine_next[12:7]) - 63'd1;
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
