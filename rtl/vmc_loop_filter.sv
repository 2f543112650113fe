// Bang-bang loop filter

module vmc_loop_filter #(
    parameter logic [12:0] RESET_FINE_I = 13'd4096,
    parameter logic [1:0]  RESET_GEAR   = 2'd0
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
    input  logic [27:0] gear_kick,
    // Integral step over kick, unsigned with 8 fractional bits (32 = 1/8)
    input  logic [31:0] int_ratio,
    // Kick scale of the current band, unsigned with 5 fractional bits
    input  logic [7:0]  band_scale,
    input  logic        gear_advance,
    input  logic        gear_backoff,

    output logic        early_q,
    output logic        update,
    output logic [1:0]  gear,
    output logic [20:0] fine_acc,
    output logic        fine_at_end,
    output logic [6:0]  fine_ib,
    output logic [62:0] fine_it,
    output logic [6:0]  fine_p,
    output logic        fine_k
);

    localparam int          FRAC    = 8;
    localparam logic [6:0]  P_MID   = 7'd64;
    localparam logic [20:0] ACC_MAX = {13'h1fff, 8'hff};

    logic decision_valid;

    // Scale kick by band
    function automatic logic [6:0] kick_of(input logic [1:0] g, input logic [6:0] kick, input logic [7:0] scale);
        logic [14:0] rounded;
        if (g == 2'd3) return 7'd1;
        rounded = (kick * scale + 15'd16) >> 5;
        if (rounded == 15'd0) return 7'd1;
        if (rounded > 15'd64) return 7'd64;
        return rounded[6:0];
    endfunction

    function automatic logic [6:0] p_early_of(input logic [6:0] kick);
        logic [7:0] sum;
        sum = P_MID + kick;
        return (sum > 8'd127) ? 7'd127 : sum[6:0];
    endfunction

    function automatic logic [6:0] p_late_of(input logic [6:0] kick);
        return (kick > P_MID) ? 7'd0 : P_MID - kick;
    endfunction

    // Twice the mean of fine_p plus the fine_k cell (2 units), in units. The early code
    // clips at 127 only for the 64-unit kick, which takes half a unit off the mean.
    function automatic logic [8:0] mean2_of(input logic [1:0] g, input logic [6:0] kick);
        if (g == 2'd3) return 9'd130;
        return (kick == 7'd64) ? 9'd131 : 9'd132;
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
    logic [6:0]         kick;
    logic [6:0]         kick_next;
    logic [14:0]        step;
    logic [1:0]         gear_next;
    logic signed [10:0] mean_shift;
    logic signed [22:0] acc_sum;
    logic [20:0]        acc_next;

    always_comb begin
        update    = decision_valid && track && !hold && !load;
        kick      = kick_of(gear, gear_kick[gear * 7 +: 7], band_scale);
        step      = kick * int_ratio[gear * 8 +: 8];

        gear_next = gear;
        if (gear_advance && gear != 2'd3)
            gear_next = gear + 2'd1;
        else if (gear_backoff && gear != 2'd0)
            gear_next = gear - 2'd1;

        // Shift fine_i by the change of the proportional mean on a gear change
        kick_next  = kick_of(gear_next, gear_kick[gear_next * 7 +: 7], band_scale);
        mean_shift = $signed({2'b0, mean2_of(gear, kick)}) - $signed({2'b0, mean2_of(gear_next, kick_next)});

        acc_sum = $signed({2'b0, fine_acc})
                + (early_q ? $signed({8'b0, step}) : -$signed({8'b0, step}))
                + (23'(mean_shift) <<< (FRAC - 1));

        if (acc_sum < 0)
            acc_next = '0;
        else if (acc_sum > $signed({2'b0, ACC_MAX}))
            acc_next = ACC_MAX;
        else
            acc_next = acc_sum[20:0];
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
            fine_ib     <= acc_next[FRAC +: 7];
            fine_it     <= (63'd1 << acc_next[20:15]) - 63'd1;
            fine_at_end <= acc_next[20:FRAC] == 13'd0 || acc_next[20:FRAC] == 13'h1fff;
            if (gear == 2'd3) begin
                fine_p <= P_MID;
                fine_k <= early_q;
            end else begin
                fine_p <= early_q ? p_early_of(kick) : p_late_of(kick);
                fine_k <= 1'b1;
            end
        end
    end

endmodule
