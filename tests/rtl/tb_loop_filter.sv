// Loop filter testbench

`timescale 1ns/1ps

module tb_loop_filter;

    `include "check.svh"

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        early = 1'b0;
    logic        track = 1'b1;
    logic        hold = 1'b0;
    logic        load = 1'b0;
    logic [12:0] load_fine_i = 13'd4096;
    logic [1:0]  load_gear = 2'd0;
    logic [39:0] gear_kick = {10'd1, 10'd8, 10'd64, 10'd512};
    logic [23:0] int_ratio = {6'd32, 6'd32, 6'd32, 6'd32};
    logic [7:0]  band_scale = 8'd32;
    logic        gear_advance = 1'b0;
    logic        gear_backoff = 1'b0;
    logic        table_write = 1'b0;

    logic        early_q;
    logic        update;
    logic [1:0]  gear;
    logic [12:0] kick;
    logic [51:0] kicks;
    logic [20:0] fine_acc;
    logic        fine_at_end;
    logic [6:0]  fine_ib;
    logic [62:0] fine_it;
    logic [6:0]  fine_p;
    logic        fine_k;

    vmc_loop_filter dut (.*);

    always #10 clk = !clk;

    function automatic int fine_i_of();
        return fine_ib + 128 * $countones(fine_it);
    endfunction

    // Load a preset over one rising edge and return at a falling edge
    task automatic preset(input int gear_code, input int fine_i, input int scale = 32);
        @(negedge clk);
        load        = 1'b1;
        load_gear   = gear_code[1:0];
        load_fine_i = fine_i[12:0];
        band_scale  = scale[7:0];
        @(negedge clk);
        load = 1'b0;
    endtask

    // Present a decision after a falling edge and move to the next one
    task automatic present(input bit decision);
        #1 early = decision;
        @(negedge clk);
    endtask

    // Codes after one acting decision from fine_i 4096 at scale 32, late then early
    int expected_i [4][2] = '{'{3520, 4672}, '{4088, 4103}, '{4095, 4097}, '{4095, 4096}};
    int expected_p [4][2] = '{'{64, 64}, '{1, 127}, '{56, 72}, '{64, 64}};
    int expected_k [4][2] = '{'{1, 1}, '{1, 1}, '{1, 1}, '{0, 1}};
    int expected_kick [4] = '{512, 63, 8, 2};
    int steps [4] = '{512 * 32, 63 * 32, 8 * 32, 2 * 32};
    int pattern [8] = '{1, 0, 0, 1, 1, 1, 0, 1};
    int acc_start;
    int acc_end;

    initial begin
        $display("tb_loop_filter: reset");
        #3 rst_n = 1'b0;
        #1;
        check(!has_unknown({early_q, update, gear, kick, fine_acc, fine_at_end, fine_ib, fine_it, fine_p, fine_k}),
              "no unknown output right after reset");
        check(fine_i_of() == 4096 && fine_p == 7'd64 && fine_k && gear == 2'd0, "reset codes");
        @(negedge clk);
        rst_n = 1'b1;

        $display("tb_loop_filter: load");
        preset(1, 1000);
        check(fine_i_of() == 1000 && gear == 2'd1 && fine_p == 7'd64 && fine_k, "loaded fine_i and gear");

        // Gear table and kick sign, early adds capacitance
        $display("tb_loop_filter: gear table and kick sign");
        for (int g = 0; g < 4; g++) begin
            for (int decision = 0; decision < 2; decision++) begin
                preset(g, 4096);
                acc_start = fine_acc;
                present(decision[0]);
                present(decision[0]);
                check(kick == 13'(expected_kick[g]), $sformatf("gear %0d: kick %0d", g, kick));
                check(fine_i_of() == expected_i[g][decision] && fine_p == expected_p[g][decision]
                      && fine_k == expected_k[g][decision][0],
                      $sformatf("gear %0d decision %0d: fine_i %0d fine_p %0d fine_k %0d", g, decision, fine_i_of(),
                                fine_p, fine_k));
                check((fine_acc > acc_start) == decision[0],
                      $sformatf("gear %0d decision %0d: fine_i moved the wrong way", g, decision));
            end
        end

        // Final kick through fine_k only
        $display("tb_loop_filter: final gear");
        preset(3, 2000);
        present(pattern[0]);
        for (int i = 1; i < 8; i++) begin
            present(pattern[i]);
            check(fine_p == 7'd64 && fine_k == pattern[i - 1][0], $sformatf("fine_k follows decision %0d", i - 1));
        end

        // Integral step and its fractional bits
        $display("tb_loop_filter: integral step");
        for (int g = 0; g < 4; g++) begin
            preset(g, 4096);
            present(1'b1);
            acc_start = fine_acc;
            present(1'b1);
            check(fine_acc - acc_start == steps[g], $sformatf("gear %0d: step %0d/256 units", g, fine_acc - acc_start));
        end
        preset(3, 127);
        present(1'b1);
        for (int i = 1; i <= 4; i++) begin
            present(1'b1);
            check(fine_acc == 127 * 256 + 64 * i && fine_i_of() == (i < 4 ? 127 : 128),
                  $sformatf("fine_i %0d after %0d steps of 1/4", fine_i_of(), i));
        end
        check(fine_ib == 7'd0 && $countones(fine_it) == 1 && fine_it[0], "carry into the first thermometer group");

        // Table values from the register block
        $display("tb_loop_filter: programmed gear table");
        gear_kick = {10'd1, 10'd16, 10'd64, 10'd512};
        int_ratio = {6'd32, 6'd16, 6'd32, 6'd32};
        preset(2, 4096);
        present(1'b1);
        acc_start = fine_acc;
        present(1'b1);
        check(fine_p == 7'd80 && fine_acc - acc_start == 16 * 16, "gear 2 with kick 16 and ratio 1/16");
        gear_kick = {10'd1, 10'd8, 10'd64, 10'd512};
        int_ratio = {6'd32, 6'd32, 6'd32, 6'd32};

        // Band scale, with the fine_p kick held to 63 units
        $display("tb_loop_filter: band scale");
        preset(1, 4096, 16);
        present(1'b0);
        present(1'b0);
        check(fine_p == 7'd32, $sformatf("scale 16, gear 1: fine_p %0d", fine_p));
        preset(1, 4096, 64);
        present(1'b1);
        present(1'b1);
        check(fine_p == 7'd127, $sformatf("scale 64, gear 1: fine_p %0d", fine_p));
        preset(2, 4096, 40);
        present(1'b1);
        present(1'b1);
        check(kick == 13'd10 && fine_p == 7'd74, $sformatf("scale 40, gear 2: fine_p %0d", fine_p));
        preset(0, 4096, 40);
        present(1'b1);
        present(1'b0);
        check(kick == 13'd640 && fine_i_of() == (fine_acc >> 8) + 640 && fine_p == 7'd64,
              $sformatf("scale 40, gear 0 early: fine_i %0d", fine_i_of()));
        present(1'b0);
        check(fine_i_of() == (fine_acc >> 8) - 640, $sformatf("scale 40, gear 0 late: fine_i %0d", fine_i_of()));
        preset(3, 4096, 64);
        present(1'b1);
        present(1'b1);
        check(kick == 13'd2 && fine_p == 7'd64 && fine_k, "scale 64, final gear still kicks two units");

        // Gear-0 kick clipped at both ends of fine_i
        $display("tb_loop_filter: gear-0 kick at the ends");
        preset(0, 300);
        present(1'b0);
        present(1'b0);
        check(fine_i_of() == 0 && fine_acc == (300 - 64) * 256, $sformatf("clipped at 0: fine_i %0d", fine_i_of()));
        preset(0, 7900);
        present(1'b1);
        present(1'b1);
        check(fine_i_of() == 8191 && fine_acc == (7900 + 64) * 256, $sformatf("clipped at 8191: fine_i %0d", fine_i_of()));

        // Filter's share of the loop delay, counted in rising edges after the decision reaches the pin. The
        // output flops of vmc_ctrl add the third edge.
        $display("tb_loop_filter: loop delay");
        preset(1, 4096);
        present(1'b0);
        present(1'b0);
        present(1'b0);
        check(fine_p == 7'd1, "late before the step");
        #1 early = 1'b1;
        @(posedge clk);
        #1 check(fine_p == 7'd1, "codes hold at the first rising edge after early");
        @(posedge clk);
        #1 check(fine_p == 7'd127, "codes move at the second rising edge after early");
        @(negedge clk);

        // Gear changes keep the mean of the period
        $display("tb_loop_filter: gear advance and back-off");
        for (int g = 0; g < 3; g++) begin
            preset(g, 4096);
            present(1'b1);
            acc_start = fine_acc;
            gear_advance = 1'b1;
            present(1'b1);
            gear_advance = 1'b0;
            check(gear == g + 1, $sformatf("gear %0d advances", g));
            check(fine_acc - acc_start == steps[g] + (g == 2 ? 2 * 256 : 0),
                  $sformatf("gear %0d to %0d: fine_acc moved %0d/256", g, g + 1, fine_acc - acc_start));
        end
        for (int g = 3; g > 0; g--) begin
            preset(g, 4096);
            present(1'b0);
            acc_start = fine_acc;
            gear_backoff = 1'b1;
            present(1'b0);
            gear_backoff = 1'b0;
            check(gear == g - 1, $sformatf("gear %0d backs off", g));
            check(fine_acc - acc_start == -steps[g] - (g == 3 ? 2 * 256 : 0),
                  $sformatf("gear %0d to %0d: fine_acc moved %0d/256", g, g - 1, fine_acc - acc_start));
        end
        preset(0, 4096);
        present(1'b1);
        gear_backoff = 1'b1;
        present(1'b1);
        gear_backoff = 1'b0;
        check(gear == 2'd0, "no back-off below gear 0");

        // Hold freezes both paths, and so does a stop of tracking
        $display("tb_loop_filter: hold and stop");
        preset(2, 3000);
        present(1'b1);
        present(1'b1);
        hold = 1'b1;
        acc_start = fine_acc;
        for (int i = 0; i < 6; i++) begin
            present(i[0]);
            check(fine_acc == acc_start && fine_p == 7'd72 && !update, "codes frozen in hold");
        end
        hold = 1'b0;
        track = 1'b0;
        for (int i = 0; i < 4; i++)
            present(1'b1);
        check(fine_acc == acc_start && !update, "codes frozen while not tracking");
        track = 1'b1;
        present(1'b0);
        check(fine_acc == acc_start, "first decision after tracking resumes is only registered");
        present(1'b0);
        check(fine_acc < acc_start, "second decision acts");

        // A table write holds the filter while the products follow it
        $display("tb_loop_filter: table write while tracking");
        preset(1, 4096);
        present(1'b1);
        present(1'b1);
        check(fine_p == 7'd127, "gear 1 kick of 63 before the write");
        acc_start = fine_acc;
        gear_kick = {10'd1, 10'd8, 10'd16, 10'd512};
        table_write = 1'b1;
        present(1'b0);
        table_write = 1'b0;
        check(fine_acc == acc_start && fine_p == 7'd127 && kick == 13'd16, "no update in the write's cycle");
        present(1'b0);
        check(fine_acc == acc_start && fine_p == 7'd127, "no update in the next cycle");
        present(1'b0);
        check(fine_p == 7'd48 && acc_start - fine_acc == 16 * 32, $sformatf("new kick acts in the third cycle, fine_p %0d", fine_p));
        gear_kick = {10'd1, 10'd8, 10'd64, 10'd512};
        preset(1, 4096);

        // Both ends of fine_i
        $display("tb_loop_filter: ends of fine_i");
        preset(0, 100);
        present(1'b0);
        for (int i = 0; i < 20; i++)
            present(1'b0);
        check(fine_i_of() == 0 && fine_acc == 0 && fine_at_end, "fine_i saturates at 0");
        preset(0, 8100);
        present(1'b1);
        for (int i = 0; i < 20; i++)
            present(1'b1);
        check(fine_i_of() == 8191 && fine_ib == 7'd127 && &fine_it && fine_at_end, "fine_i saturates at 8191");
        present(1'b0);
        present(1'b0);
        check(fine_i_of() < 8191 && !fine_at_end, "fine_i leaves the top end");

        finish_bench();
    end

endmodule
