// Cold start and calibration testbench

`timescale 1ns/1fs

module tb_search #(
    parameter int BIAS_CYCLES = 8,
    parameter int RING_CYCLES = 48
);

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

    vmc_ctrl #(.BIAS_CYCLES(BIAS_CYCLES), .RING_CYCLES(RING_CYCLES)) dut (.*);

    always #10 clk_ref = !clk_ref;

    localparam real TAU_TT        = 1.3369;
    localparam real TAU_SS_HOT    = 1.6171;
    localparam real TAU_FF_COLD   = 1.0466;
    localparam int  LIMIT         = 3000;

    localparam int  BUDGET        = 750;
    // Most cycles from the reset release to the fine preset on the ring, less the two start-up waits: 3 to
    // start, four band windows and three code windows each at its longest handshake of 8 cycles (the start
    // is retimed with the codes), three code decisions and one edge through the output flops
    localparam int  SEARCH_CYCLES = 3 + 4 * (32 + 8) + 3 * (64 + 8) + 3 + 1;

    localparam logic [3:0] CODE    = 4'd2;
    localparam logic [3:0] PULL_IN = 4'd4;

    int misses = 0;
    int starts = 0;
    int slowest = 0;
    int slowest_preset = 0;
    int slowest_pull_in = 0;
    bit band_switched;

    // Ring speeds and ratios at which the band search ends in a band whose own y leaves a margin short
    real switch_tau [3]   = '{1.300, 1.100, 1.632};
    int  switch_ratio [3] = '{8, 10, 12};

    // Reset, write the fitted table and the ratio, and follow the search
    task automatic cold_start(input string corner, input real tau, input int ratio,
                              output int preset_cycle, output int lock_cycle, output int fail_cycle);
        logic [127:0] table_value;
        int cycle;
        int mark [7];
        real error;
        logic [3:0] code_band;
        string moved;

        ring_tau = tau;
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        table_value = fitted_scale();
        for (int word = 0; word < 8; word++)
            write_reg(6'h10 + word[5:0], table_value[word * 16 +: 16]);
        write_reg(6'h01, 16'(ratio));

        // Cycles from the reset release to each search state
        cycle = 18;
        foreach (mark[i])
            mark[i] = -1;
        preset_cycle = -1;
        lock_cycle = -1;
        fail_cycle = -1;
        error = 0.0;
        band_switched = 1'b0;
        while (cycle < LIMIT && lock_cycle < 0 && fail_cycle < 0) begin
            @(posedge clk_ref);
            #1 cycle++;
            if (mark[dut.state] < 0) begin
                mark[dut.state] = cycle;
                code_band = band;
            end

            // The code search looks at the next band when its own y leaves a margin short
            if (dut.state == CODE && band != code_band)
                band_switched = 1'b1;

            // The fine preset loads one edge after the search enters pull-in and reaches the ring one edge later
            if (dut.state == PULL_IN && mark[PULL_IN] == cycle - 2) begin
                preset_cycle = cycle;
                error = 1.0 - divider_period() / 20.0;
            end
            if (locked)
                lock_cycle = cycle;
            if (cal_fail)
                fail_cycle = cycle;
        end
        moved = "";
        if (band_switched)
            moved = " and a look at the next band";
        $display("tb_search:   %s N = %0d: band search from %0d, code search from %0d%s, preset at %0d with the ring %0.2f %% fast, locked at %0d, failed at %0d",
                 corner, ratio, mark[1], mark[2], moved, preset_cycle, 100.0 * error, lock_cycle, fail_cycle);
    endtask

    task automatic expect_lock(input string corner, input real tau, input int ratio);
        int preset_cycle;
        int lock_cycle;
        int fail_cycle;
        real in_hand;
        real reserve;

        $display("tb_search: cold start at %s, N = %0d", corner, ratio);
        cold_start(corner, tau, ratio, preset_cycle, lock_cycle, fail_cycle);
        check(lock_cycle > 0 && !cal_fail, $sformatf("%s N = %0d locks", corner, ratio));
        in_hand = fine_i_of() * unit_share(band, units_of());
        reserve = (8191 - fine_i_of()) * unit_share(band, units_of());
        $display("tb_search:   band %0d, y %0d, fine_i %0d, %0.2f %% in hand, %0.2f %% reserve, lock in %0.2f us, %0d cycles after the preset",
                 band, $countones(y), fine_i_of(), 100.0 * in_hand, 100.0 * reserve, lock_cycle * 0.02,
                 lock_cycle - preset_cycle);
        check(preset_cycle > 0 && preset_cycle <= BIAS_CYCLES + RING_CYCLES + SEARCH_CYCLES,
              $sformatf("fine preset %0d cycles after the reset release", preset_cycle));
        check(x == 5'b11111, "matrix at x = 5");
        check(in_hand >= 0.08, $sformatf("%0.2f %% in hand toward faster codes", 100.0 * in_hand));
        check(reserve >= 0.02, $sformatf("%0.2f %% reserve toward slower codes", 100.0 * reserve));
        starts++;
        if (lock_cycle > slowest)
            slowest = lock_cycle;
        if (preset_cycle > slowest_preset)
            slowest_preset = preset_cycle;
        if (lock_cycle - preset_cycle > slowest_pull_in)
            slowest_pull_in = lock_cycle - preset_cycle;
        if (lock_cycle < 0 || lock_cycle > BUDGET) begin
            misses++;
            $display("tb_search:   MISS lock in %0.2f us, above 15 us", lock_cycle * 0.02);
        end
    endtask

    task automatic expect_failure(input string what, input int ratio, input int limit);
        int preset_cycle;
        int lock_cycle;
        int fail_cycle;
        int state_seen;

        $display("tb_search: calibration failure, %s", what);
        cold_start(what, ring_tau, ratio, preset_cycle, lock_cycle, fail_cycle);
        check(fail_cycle > 0 && fail_cycle < limit, $sformatf("cal_fail within %0d cycles", limit));
        check(lock_cycle < 0, "no lock claimed");

        // Stays failed without a write
        repeat (600) begin
            @(posedge clk_ref);
            if (locked || !cal_fail || dut.state != 4'd6)
                state_seen = 1;
        end
        check(state_seen == 0, "cal_fail holds until a write");
    endtask

    logic [15:0] value;
    int          cycle;

    initial begin
        $display("tb_search: reset");
        #1 rst_n = 1'b0;
        #1 check(!en_bias && !en_ring && !locked && !lost && !cal_fail, "enables and flags after reset");
        rst_n = 1'b1;

        // Every ratio at three ring speeds (N = 6 at ff_cold is beyond the reserve, below)
        $display("tb_search: bias wait %0d cycles, ring wait %0d cycles", BIAS_CYCLES, RING_CYCLES);
        for (int ratio = 6; ratio <= 12; ratio++) begin
            expect_lock("tt", TAU_TT, ratio);
            expect_lock("ss_hot", TAU_SS_HOT, ratio);
            if (ratio != 6)
                expect_lock("ff_cold", TAU_FF_COLD, ratio);
        end

        // Ring speeds whose band search ends one band off, so the code search looks at the next band
        for (int index = 0; index < 3; index++) begin
            expect_lock("next band", switch_tau[index], switch_ratio[index]);
            check(band_switched, $sformatf("N = %0d with the ring at %0.3f looks at the next band", switch_ratio[index],
                                           switch_tau[index]));
        end
        $display("tb_search: %0d cold starts, preset at most %0d cycles and lock at most %0d cycles after the reset release, at most %0d cycles from preset to lock",
                 starts, slowest_preset, slowest, slowest_pull_in);

        // Ring too slow for the target even in band 0 at y = 8
        ring_tau = TAU_SS_HOT * 1.6;
        expect_failure("ring too slow for N = 12", 12, 500);
        check(band == 4'd0, $sformatf("band 0 chosen, band %0d", band));

        // Recover with a restart once the ring can reach the target
        ring_tau = TAU_TT;
        write_reg(6'h00, 16'h0004);
        for (cycle = 0; cycle < LIMIT && !locked; cycle++)
            @(posedge clk_ref);
        check(locked && !cal_fail, "restart after the failure locks");

        // Too fast at the slowest code: N = 6 at ff_cold is beyond the reserve of this ring
        ring_tau = TAU_FF_COLD;
        expect_failure("N = 6 at ff_cold", 6, 500);
        check(band == 4'd15, $sformatf("band 15 chosen, band %0d", band));

        // Detector stuck: pull-in never indicates lock and fine_i runs to an end
        ring_tau = TAU_TT;
        detector_stuck = 1'b1;
        detector_value = 1'b1;
        expect_failure("detector stuck at early", 10, 2000);
        detector_value = 1'b0;
        expect_failure("detector stuck at late", 10, 2000);
        detector_stuck = 1'b0;

        // No divider clock at all: every count times out
        ring_dead = 1'b1;
        expect_failure("ring dead", 10, 700);
        read_reg(6'h25, value);
        check(value == 16'd0, "count reads 0");
        ring_dead = 1'b0;

        // A write of n restarts from cal_fail
        write_reg(6'h01, 16'd10);
        for (cycle = 0; cycle < LIMIT && !locked; cycle++)
            @(posedge clk_ref);
        check(locked && !cal_fail, "a write of n after the failure locks");

        $display("tb_search: %0d lock times above 15 us (listed misses)", misses);
        finish_bench();
    end

endmodule
