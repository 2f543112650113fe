// Register block

module vmc_regs #(
    parameter logic         RESET_MANUAL  = 1'b0,
    parameter logic         RESET_HOLD    = 1'b0,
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
    parameter logic [127:0] BAND_SCALE    = vmc_band_table::BAND_SCALE
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         reg_en,
    input  logic         reg_we,
    input  logic [5:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    output logic [15:0]  reg_rdata,

    output logic         manual,
    output logic         hold,
    output logic         restart,
    output logic [3:0]   n,
    output logic [3:0]   preset_band,
    output logic [4:0]   preset_x,
    output logic [7:0]   preset_y,
    output logic [12:0]  preset_fine_i,
    output logic [1:0]   preset_gear,
    output logic [39:0]  gear_kick,
    output logic [23:0]  int_ratio,
    output logic [27:0]  backoff_run,
    output logic [127:0] band_scale_table,
    // A gear or scale word was written at the last edge
    output logic         table_write,

    input  logic         locked,
    input  logic         lost,
    input  logic         cal_fail,
    input  logic [1:0]   gear,
    input  logic         en_bias,
    input  logic         en_ring,
    input  logic [3:0]   state,
    input  logic [3:0]   band,
    input  logic [4:0]   x,
    input  logic [7:0]   y,
    input  logic [12:0]  fine_i,
    input  logic [6:0]   fine_p,
    input  logic         fine_k,
    input  logic [8:0]   count
);

    localparam logic [5:0] CTRL          = 6'h00;
    localparam logic [5:0] N_RATIO       = 6'h01;
    localparam logic [5:0] PRESET_BAND   = 6'h02;
    localparam logic [5:0] PRESET_X      = 6'h03;
    localparam logic [5:0] PRESET_Y      = 6'h04;
    localparam logic [5:0] PRESET_FINE_I = 6'h05;
    localparam logic [5:0] PRESET_GEAR   = 6'h06;
    localparam logic [5:0] GEAR_BASE     = 6'h08;
    localparam logic [5:0] BACKOFF_BASE  = 6'h0c;
    localparam logic [5:0] SCALE_BASE    = 6'h10;
    localparam logic [5:0] STATUS        = 6'h20;
    localparam logic [5:0] CODE_BAND_X   = 6'h21;
    localparam logic [5:0] CODE_Y        = 6'h22;
    localparam logic [5:0] CODE_FINE_I   = 6'h23;
    localparam logic [5:0] CODE_FINE_P   = 6'h24;
    localparam logic [5:0] LAST_COUNT    = 6'h25;

    localparam logic [5:0] RATIO_MAX = 6'd32;

    // Reject reset values that a write would refuse
    generate
        if (RESET_N < 4'd6 || RESET_N > 4'd12) begin : g_n_error
            $error("RESET_N outside 6..12");
        end
        for (genvar g = 0; g < 4; g++) begin : g_ratio_check
            if (INT_RATIO[g * 6 +: 6] > RATIO_MAX) begin : g_ratio_error
                $error("INT_RATIO above 1/8 in gear %0d", g);
            end
        end
        for (genvar b = 0; b < 16; b++) begin : g_scale_check
            if (BAND_SCALE[b * 8 +: 8] == 8'd0) begin : g_scale_error
                $error("BAND_SCALE of band %0d is 0", b);
            end
        end
    endgenerate

    logic write;
    logic read;
    logic error;
    logic n_legal;
    logic ratio_legal;
    logic scale_legal;

    always_comb begin
        write       = reg_en && reg_we;
        read        = reg_en && !reg_we;
        n_legal     = reg_wdata[3:0] >= 4'd6 && reg_wdata[3:0] <= 4'd12 && reg_wdata[15:4] == '0;
        ratio_legal = reg_wdata[15:10] <= RATIO_MAX;
        scale_legal = reg_wdata[7:0] != 8'd0 && reg_wdata[15:8] != 8'd0;
    end

    // Apply writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            manual           <= RESET_MANUAL;
            hold             <= RESET_HOLD;
            restart          <= 1'b0;
            n                <= RESET_N;
            preset_band      <= RESET_BAND;
            preset_x         <= RESET_X;
            preset_y         <= RESET_Y;
            preset_fine_i    <= RESET_FINE_I;
            preset_gear      <= RESET_GEAR;
            gear_kick        <= GEAR_KICK;
            int_ratio        <= INT_RATIO;
            backoff_run      <= BACKOFF_RUN;
            band_scale_table <= BAND_SCALE;
            error            <= 1'b0;
            table_write      <= 1'b0;
        end else begin
            restart     <= 1'b0;
            table_write <= 1'b0;
            if (write) begin
                case (reg_addr)
                    CTRL: begin
                        manual  <= reg_wdata[0];
                        hold    <= reg_wdata[1];
                        restart <= reg_wdata[2];
                    end

                    // Refuse an illegal ratio and leave the loop running
                    N_RATIO: if (n_legal) begin
                        n       <= reg_wdata[3:0];
                        restart <= 1'b1;
                    end else begin
                        error <= 1'b1;
                    end

                    PRESET_BAND:   preset_band   <= reg_wdata[3:0];
                    PRESET_X:      preset_x      <= reg_wdata[4:0];
                    PRESET_Y:      preset_y      <= reg_wdata[7:0];
                    PRESET_FINE_I: preset_fine_i <= reg_wdata[12:0];
                    PRESET_GEAR:   preset_gear   <= reg_wdata[1:0];

                    STATUS: if (reg_wdata[3])
                        error <= 1'b0;

                    default: begin
                        if (reg_addr[5:2] == GEAR_BASE[5:2]) begin
                            if (ratio_legal) begin
                                table_write <= 1'b1;
                                gear_kick[reg_addr[1:0] * 10 +: 10] <= reg_wdata[9:0];
                                int_ratio[reg_addr[1:0] * 6 +: 6]   <= reg_wdata[15:10];
                            end else begin
                                error <= 1'b1;
                            end
                        end
                        if (reg_addr[5:2] == BACKOFF_BASE[5:2])
                            backoff_run[reg_addr[1:0] * 7 +: 7] <= reg_wdata[6:0];
                        if (reg_addr[5:3] == SCALE_BASE[5:3]) begin
                            if (scale_legal) begin
                                table_write <= 1'b1;
                                band_scale_table[reg_addr[2:0] * 16 +: 16] <= reg_wdata;
                            end else begin
                                error <= 1'b1;
                            end
                        end
                    end
                endcase
            end
        end
    end

    // Register reads one cycle after the strobe
    logic [15:0] read_value;

    always_comb begin
        read_value = '0;
        case (reg_addr)
            CTRL:          read_value = {13'b0, 1'b0, hold, manual};
            N_RATIO:       read_value = {12'b0, n};
            PRESET_BAND:   read_value = {12'b0, preset_band};
            PRESET_X:      read_value = {11'b0, preset_x};
            PRESET_Y:      read_value = {8'b0, preset_y};
            PRESET_FINE_I: read_value = {3'b0, preset_fine_i};
            PRESET_GEAR:   read_value = {14'b0, preset_gear};
            STATUS:        read_value = {4'b0, state, en_ring, en_bias, gear, error, cal_fail, lost, locked};
            CODE_BAND_X:   read_value = {3'b0, x, 4'b0, band};
            CODE_Y:        read_value = {8'b0, y};
            CODE_FINE_I:   read_value = {3'b0, fine_i};
            CODE_FINE_P:   read_value = {7'b0, fine_k, 1'b0, fine_p};
            LAST_COUNT:    read_value = {7'b0, count};
            default: begin
                if (reg_addr[5:2] == GEAR_BASE[5:2])
                    read_value = {int_ratio[reg_addr[1:0] * 6 +: 6], gear_kick[reg_addr[1:0] * 10 +: 10]};
                if (reg_addr[5:2] == BACKOFF_BASE[5:2])
                    read_value = {9'b0, backoff_run[reg_addr[1:0] * 7 +: 7]};
                if (reg_addr[5:3] == SCALE_BASE[5:3])
                    read_value = band_scale_table[reg_addr[2:0] * 16 +: 16];
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else if (read)
            reg_rdata <= read_value;
    end

endmodule
