// Tracking, back-off and loss-of-lock testbench

`timescale 1ns/1fs

module tb_track;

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

    localparam logic [3:0] SEARCH_BAND = 4'd1;
    localparam logic [3:0] LOCKED      = 4'd5;

    // Fine code at which this ring runs exactly at the target
    function automatic int lock_fine_i(input int band_code, input int y_count);
        real units;
        units = ((2.0 * (1.0 + ring_beta * y_count) / (ring_tau * ring_factor * n / 10.0)) - 1.0
                 - ring_band * band_code) / ring_unit;
        return $rtoi(units + 0.5) - 67;
    endfunction

    // Wait for lock after a restart, or give up after a number of cycles
    task automatic wait_lock(input int limit, output int cycles);
        repeat (2) @(posedge clk_ref);
        cycles = 2;
        while (!locked && cycles < limit) begin
            @(posedge clk_ref);
            cycles++;
        end
    endtask

    // Step the ring's frequency in lock and follow the loop
    task automatic frequency_step(input real step, input int cycles, output real peak_ps,
                                  output int recovery, output int lowest_gear, output bit searched,
                                  output bit dropped);
        real baseline;
        real settled_ps;
        int  last_disturbed;
        baseline = 0.0;
        repeat (64) begin
            @(posedge clk_ref);
            #1 if (1000.0 * time_error > baseline || -1000.0 * time_error > baseline)
                baseline = 1000.0 * (time_error < 0.0 ? -time_error : time_error);
        end

        // Widen the settled band by four final-gear kicks, because the step leaves a new frequency
        // residue whose limit cycle can peak a few kicks higher, as in the logic bench
        settled_ps = baseline + 12000.0 * unit_share(band, units_of()) * divider_period();
        ring_factor = ring_factor / (1.0 + step);
        peak_ps = 0.0;
        lowest_gear = 3;
        searched = 1'b0;
        dropped = 1'b0;
        last_disturbed = 0;
        for (int cycle = 1; cycle <= cycles; cycle++) begin
            @(posedge clk_ref);
            #1;
            if (1000.0 * time_error > peak_ps || -1000.0 * time_error > peak_ps)
                peak_ps = 1000.0 * (time_error < 0.0 ? -time_error : time_error);
            if (dut.gear < lowest_gear)
                lowest_gear = dut.gear;
            if (dut.state != LOCKED)
                searched = 1'b1;
            if (!locked)
                dropped = 1'b1;
            if (dut.gear != 2'd3 || 1000.0 * time_error > settled_ps || -1000.0 * time_error > settled_ps)
                last_disturbed = cycle;
        end
        recovery = last_disturbed;
    endtask

    int          cycles;
    int          band_code;
    int          y_count;
    int          first_count_cycle;
    real         peak_ps;
    int          recovery;
    int          lowest_gear;
    bit          searched;
    bit          dropped;
    logic [15:0] value;
    real         units [3] = '{7.3e-5, 5.7e-5, 4.2e-5};
    string       names [3] = '{"ss_hot", "tt", "ff_cold"};

    initial begin
        $display("tb_track: reset");
        #1 rst_n = 1'b0;
        #2 rst_n = 1'b1;

        // Manual preset 30 units off the lock point, straight into final gear
        $display("tb_track: manual preset in final gear");
        band_code = 5;
        y_count = 6;
        write_reg(6'h02, 16'(band_code));
        write_reg(6'h03, 16'h001f);
        write_reg(6'h04, 16'h003f);
        write_reg(6'h05, 16'(lock_fine_i(band_code, y_count) - 30));
        write_reg(6'h06, 16'd3);
        write_reg(6'h00, 16'h0005);
        first_count_cycle = -1;
        cycles = 0;
        while (!locked && cycles < 1000) begin
            @(posedge clk_ref);
            cycles++;
            if (dut.count_done && first_count_cycle < 0)
                first_count_cycle = cycles;
        end
        $display("tb_track:   locked after %0d cycles, first count after %0d, fine_i %0d, lock point %0d",
                 cycles, first_count_cycle, fine_i_of(), lock_fine_i(band_code, y_count));
        check(locked && dut.state == LOCKED, "manual preset locks");
        check(first_count_cycle > 0 && cycles > first_count_cycle, "locked only after a count");
        check(band == 4'(band_code) && y == 8'h3f, "coarse codes from the preset");

        // Frequency steps of 0.1 % ride through at three unit sizes
        for (int corner = 0; corner < 3; corner++) begin
            for (int sign = -1; sign <= 1; sign += 2) begin
                ring_unit = units[corner];
                write_reg(6'h05, 16'(lock_fine_i(band_code, y_count)));
                write_reg(6'h00, 16'h0005);
                wait_lock(2000, cycles);
                check(locked, $sformatf("locked %0d cycles after the preset", cycles));
                $display("tb_track: %0.1f %% step, unit %0.5f %% of the period (%s-like)", sign * 0.1,
                         100.0 * unit_share(band_code, units_of()), names[corner]);
                frequency_step(sign * 0.001, 1500, peak_ps, recovery, lowest_gear, searched, dropped);
                $display("tb_track:   peak time error %0.0f ps, back in final gear and settled after %0d cycles, lowest gear %0d",
                         peak_ps, recovery, lowest_gear);
                check(!searched && !dropped && !lost, "no search, locked held");
                check(lowest_gear < 3, "the loop backed off");
                check(dut.gear == 2'd3 && recovery < 1000, "back in final gear");
                ring_factor = 1.0;
            end
        end
        ring_unit = 6.5e-5;

        // Illegal ratio leaves the loop alone
        $display("tb_track: illegal ratio while locked");
        write_reg(6'h05, 16'(lock_fine_i(band_code, y_count)));
        write_reg(6'h00, 16'h0005);
        wait_lock(2000, cycles);
        write_reg(6'h01, 16'd13);
        repeat (300) @(posedge clk_ref);
        read_reg(6'h20, value);
        check(value[3] && locked && dut.state == LOCKED && n == 4'd10, "ratio 13 refused, loop still locked");
        write_reg(6'h20, 16'h0008);

        // Hold freezes the codes and the lock rules
        $display("tb_track: hold");
        write_reg(6'h00, 16'h0003);
        value = fine_ib;
        ring_factor = 1.0 / 1.0005;
        repeat (300) @(posedge clk_ref);
        check(fine_ib == value[6:0] && locked && dut.state == LOCKED, "codes and lock held");
        read_reg(6'h25, value);
        $display("tb_track:   count in hold %0d", value);
        check(value >= 16'd127 && value <= 16'd129, "the counter still runs in hold");
        ring_factor = 1.0;
        write_reg(6'h00, 16'h0001);
        repeat (600) @(posedge clk_ref);
        check(locked && dut.state == LOCKED && !lost, "lock held after hold");

        // A 2 % step slips cycles, the counter declares loss of lock and the search reruns
        $display("tb_track: 2 %% step");
        write_reg(6'h00, 16'h0000);
        write_reg(6'h00, 16'h0004);
        wait_lock(3000, cycles);
        check(locked, "cold start locks");
        frequency_step(0.02, 400, peak_ps, recovery, lowest_gear, searched, dropped);
        $display("tb_track:   lost %0d, searched %0d, count %0d", lost, searched, dut.count);
        check(lost && searched && dropped, "loss of lock and a new search");
        wait_lock(3000, cycles);
        check(locked && lost, "locked again, lost kept");

        // A write of n reruns the search
        $display("tb_track: write of n");
        write_reg(6'h01, 16'd9);
        repeat (2) @(posedge clk_ref);
        check(!locked && !lost && dut.state <= SEARCH_BAND, "the search restarts");
        wait_lock(3000, cycles);
        check(locked && n == 4'd9, $sformatf("locked at N = 9 after %0d cycles", cycles));

        // fine_i at an end after lock is a loss of lock
        $display("tb_track: detector stuck after lock");
        detector_stuck = 1'b1;
        detector_value = 1'b1;
        for (cycles = 0; cycles < 2000 && !lost; cycles++)
            @(posedge clk_ref);
        check(lost && !locked, $sformatf("loss of lock after %0d cycles", cycles));
        detector_stuck = 1'b0;

        finish_bench();
    end

endmodule
