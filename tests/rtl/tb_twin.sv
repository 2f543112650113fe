// Decision replay for the tracking twin

`timescale 1ns/1ps

module tb_twin;

    `include "check.svh"

    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n = 1'b1;
    logic        early = 1'b0;
    logic        reg_en = 1'b0;
    logic        reg_we = 1'b0;
    logic [5:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        en_bias;
    logic        en_ring;
    logic [3:0]  band;
    logic [4:0]  x;
    logic [7:0]  y;
    logic [6:0]  fine_ib;
    logic [62:0] fine_it;
    logic [6:0]  fine_p;
    logic        fine_k;
    logic [3:0]  n;
    logic        locked;
    logic        lost;
    logic        cal_fail;

    `include "bus.svh"

    vmc_ctrl #(.RESET_MANUAL(1'b1), .RESET_ENABLED(1'b1)) dut (.*);

    always #10 clk_ref = !clk_ref;

    // Divider at 50 MHz, or off frequency from a given cycle on
    real div_period = 20.0;
    initial #7 forever begin
        clk_div = 1'b1;
        #(div_period / 2.0);
        clk_div = 1'b0;
        #(div_period / 2.0);
    end

    localparam int MAX_CYCLES = 20000;

    // Bit 0 is the decision and bit 1 the hold bit, one hex digit a cycle
    logic [1:0]  symbols [MAX_CYCLES];
    string       decision_file;
    string       log_file;
    int          cycles;
    int          fine_i;
    int          gear_code;
    int          scale;
    int          slip_cycle;
    int          log;
    int          cycle;
    bit          started;

    initial begin
        if (!$value$plusargs("decisions=%s", decision_file) || !$value$plusargs("log=%s", log_file)
                || !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("fine_i=%d", fine_i)
                || !$value$plusargs("gear=%d", gear_code) || !$value$plusargs("scale=%d", scale))
            $fatal(1, "tb_twin: +decisions, +log, +cycles, +fine_i, +gear and +scale are needed");
        if (!$value$plusargs("slip=%d", slip_cycle))
            slip_cycle = -1;
        $readmemh(decision_file, symbols, 0, cycles - 1);
        for (int i = 0; i < cycles; i++)
            if ($isunknown(symbols[i]))
                $fatal(1, "tb_twin: %s holds fewer than %0d decisions", decision_file, cycles);
        log = $fopen(log_file, "w");

        $display("tb_twin: replaying %0d decisions from fine_i %0d in gear %0d, band scale %0d", cycles, fine_i, gear_code, scale);
        #1 rst_n = 1'b0;
        #2 rst_n = 1'b1;

        // Band 8 preset with its scale, then restart in manual mode
        write_reg(6'h14, {8'd32, scale[7:0]});
        write_reg(6'h05, 16'(fine_i));
        write_reg(6'h06, 16'(gear_code));
        write_reg(6'h00, 16'h0005);
        started = 1'b1;
    end

    // Present one decision after every falling edge, and write the hold bit when it changes
    always @(negedge clk_ref) begin
        if (started) begin
            if (cycle == slip_cycle)
                div_period = 20.0 / 1.02;
            early <= #1 symbols[cycle][0];
            if (symbols[cycle][1] != dut.hold) begin
                reg_en    <= #1 1'b1;
                reg_we    <= #1 1'b1;
                reg_addr  <= #1 6'h00;
                reg_wdata <= #1 {14'b0, symbols[cycle][1], 1'b1};
            end else begin
                reg_en <= #1 1'b0;
                reg_we <= #1 1'b0;
            end
        end
    end

    // Log the inputs seen before each rising edge and the state after it
    logic       early_seen;
    logic       load_seen;
    logic       hold_seen;
    logic       done_seen;
    logic [8:0] count_seen;

    always @(posedge clk_ref) begin
        early_seen = early;
        load_seen  = dut.load;
        hold_seen  = dut.hold;
        done_seen  = dut.count_done;
        count_seen = dut.count;
        #1;
        if (started) begin
            $fdisplay(log, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, early_seen, load_seen,
                      hold_seen, done_seen, count_seen, dut.gear, fine_ib + 128 * $countones(fine_it),
                      dut.fine_acc[20:8], dut.fine_acc[7:0], fine_p, fine_k, locked, lost, cal_fail);
            cycle++;
            if (cycle == cycles) begin
                $fclose(log);
                check(1'b1, "replay done");
                finish_bench();
            end
        end
    end

endmodule
