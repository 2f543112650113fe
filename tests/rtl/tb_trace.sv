// Cycle trace of vmc_ctrl for the bit-exactness test

`timescale 1ns/1fs

module tb_trace;

    `include "check.svh"

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b1;
    logic        early;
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

    `include "ring_model.svh"
    `include "bus.svh"

    vmc_ctrl dut (.*);

    always #10 clk_ref = !clk_ref;

    localparam real TAU_TT      = 1.3369;
    localparam real TAU_SS_HOT  = 1.6171;
    localparam real TAU_FF_COLD = 1.0466;

    int          trace;
    int          cycle;
    bit          logging;
    logic [31:0] seed;
    string       line;
    string       last_line;

    // Log every output after each rising edge, one line whenever anything changed
    always @(posedge clk_ref) begin
        #1;
        if (logging) begin
            line = $sformatf("%0h %0h %0h %0h %0h %0h %0h %0h %0h%0h%0h %0h %0h %0h%0h %0h", band, x, y, fine_ib, fine_it,
                             fine_p, fine_k, n, locked, lost, cal_fail, dut.gear, dut.state, en_bias, en_ring,
                             reg_rdata);
            if (line != last_line)
                $fdisplay(trace, "%0d %s", cycle, line);
            last_line = line;
            cycle++;
        end
    end

    // Draw the next decision from a 32-bit xorshift, early with probability percent / 100
    function automatic bit draw(input int percent);
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return (seed % 100) < percent;
    endfunction

    // Close the running case with its length in cycles
    task automatic end_case();
        if (logging)
            $fdisplay(trace, "end %0d", cycle);
        logging = 1'b0;
    endtask

    task automatic begin_case(input string name);
        $display("tb_trace: %s", name);
        end_case();
        detector_stuck = 1'b0;
        ring_dead = 1'b0;
        ring_factor = 1.0;
        #1 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        $fdisplay(trace, "case %s", name);
        cycle = 0;
        last_line = "";
        logging = 1'b1;
    endtask

    // Run a cold start through the search and some cycles of tracking after it
    task automatic cold_start(input string name, input real tau, input int ratio, input int cycles);
        logic [127:0] table_value;
        ring_tau = tau;
        begin_case(name);
        table_value = fitted_scale();
        for (int word = 0; word < 8; word++)
            write_reg(6'h10 + word[5:0], table_value[word * 16 +: 16]);
        write_reg(6'h01, 16'(ratio));
        repeat (cycles) @(posedge clk_ref);
        check(1'b1, name);
    endtask

    // Track from a manual preset on pseudo-random decisions. The ring runs on frequency at the preset.
    task automatic track(input string name, input int band_code, input int fine_i, input int gear_code,
                         input int percent, input int cycles);
        ring_tau = 20.0 / (10.0 * (1.0 + ring_band * band_code + ring_unit * (fine_i + 68)) / (1.0 + ring_beta * 6));
        begin_case(name);
        detector_stuck = 1'b1;
        detector_value = 1'b0;
        for (int word = 0; word < 8; word++)
            write_reg(6'h10 + word[5:0], {8'(20 + 4 * word + 2), 8'(20 + 4 * word)});
        write_reg(6'h02, 16'(band_code));
        write_reg(6'h03, 16'h001f);
        write_reg(6'h04, 16'h003f);
        write_reg(6'h05, 16'(fine_i));
        write_reg(6'h06, 16'(gear_code));
        write_reg(6'h00, 16'h0005);
        repeat (cycles) begin
            @(negedge clk_ref);
            detector_value = draw(percent);
        end
        check(1'b1, name);
    endtask

    // Runs of equal decisions between random stretches, to make the gears advance and back off
    task automatic runs(input int length, input int count);
        repeat (count) begin
            repeat (length) begin
                @(negedge clk_ref);
                detector_value = 1'b1;
            end
            repeat (length) begin
                @(negedge clk_ref);
                detector_value = 1'b0;
            end
        end
    endtask

    task automatic random_decisions(input int percent, input int cycles);
        repeat (cycles) begin
            @(negedge clk_ref);
            detector_value = draw(percent);
        end
    endtask

    string trace_file;
    logic [15:0] value;

    initial begin
        if (!$value$plusargs("trace=%s", trace_file))
            $fatal(1, "tb_trace: +trace is needed");
        trace = $fopen(trace_file, "w");
        seed = 32'h1234_5678;

        // Tracking in every gear, both signs of bias and both ends of fine_i
        for (int gear_code = 0; gear_code < 4; gear_code++) begin
            track($sformatf("track gear %0d band 8", gear_code), 8, 4096, gear_code, 50, 300);
            runs(20, 3);
            random_decisions(50, 200);
            runs(40, 2);
            random_decisions(60, 200);
        end
        track("track gear 0 low end band 3", 3, 40, 0, 45, 200);
        random_decisions(20, 100);
        track("track gear 0 high end band 12", 12, 8150, 0, 55, 200);
        random_decisions(80, 100);
        track("track gear 1 high end band 1", 1, 8180, 1, 70, 300);
        track("track gear 3 low end band 15", 15, 20, 3, 30, 300);

        // Gear and band changes: a gear word written in hold, a preset of a new band and gear
        track("gear word in hold, then new band", 5, 3000, 2, 50, 100);
        write_reg(6'h00, 16'h0003);
        write_reg(6'h0a, {6'd24, 10'd12});
        write_reg(6'h09, {6'd8, 10'd100});
        write_reg(6'h00, 16'h0001);
        random_decisions(50, 150);
        runs(30, 2);
        random_decisions(50, 150);
        write_reg(6'h02, 16'd11);
        write_reg(6'h05, 16'd5000);
        write_reg(6'h06, 16'd1);
        write_reg(6'h00, 16'h0005);
        random_decisions(50, 200);
        write_reg(6'h02, 16'd2);
        write_reg(6'h06, 16'd0);
        write_reg(6'h00, 16'h0005);
        random_decisions(50, 200);
        read_reg(6'h23, value);
        read_reg(6'h24, value);

        // Cold starts through the search at three ring speeds, with a look at the next band, and failures
        cold_start("cold tt N = 6", TAU_TT, 6, 900);
        cold_start("cold tt N = 10", TAU_TT, 10, 900);
        cold_start("cold tt N = 12", TAU_TT, 12, 900);
        cold_start("cold ss_hot N = 6", TAU_SS_HOT, 6, 900);
        cold_start("cold ss_hot N = 9", TAU_SS_HOT, 9, 900);
        cold_start("cold ss_hot N = 12", TAU_SS_HOT, 12, 900);
        cold_start("cold ff_cold N = 7", TAU_FF_COLD, 7, 900);
        cold_start("cold ff_cold N = 11", TAU_FF_COLD, 11, 900);
        cold_start("next band N = 8", 1.300, 8, 900);
        cold_start("next band N = 10", 1.100, 10, 900);
        cold_start("next band N = 12", 1.632, 12, 900);
        cold_start("too slow N = 12", TAU_SS_HOT * 1.6, 12, 500);
        cold_start("too fast N = 6", TAU_FF_COLD, 6, 500);

        end_case();
        $fclose(trace);
        finish_bench();
    end

endmodule
