// Frequency counter testbench

`timescale 1ns/1fs

module tb_counter;

    `include "check.svh"

    logic       clk_ref = 1'b0;
    logic       rst_n = 1'b1;
    logic       clk_div = 1'b0;
    logic       start = 1'b0;
    logic [7:0] window = 8'd128;
    logic       abort = 1'b0;
    logic       busy;
    logic       done;
    logic [8:0] count;
    logic       timed_out;

    vmc_freq_counter dut (.*);

    always #10 clk_ref = !clk_ref;

    // Divider clock of its own, stopped when its period is 0
    real div_period = 20.0;
    real div_phase = 3.3;

    initial begin
        #(div_phase);
        forever begin
            if (div_period <= 0.0) begin
                #1;
            end else begin
                clk_div = 1'b1;
                #(div_period / 2.0);
                clk_div = 1'b0;
                #(div_period / 2.0);
            end
        end
    end

    // Start one window and wait for its count
    task automatic measure(input int cycles, output int result, output bit late);
        int waited;
        @(negedge clk_ref);
        window = cycles[7:0];
        start  = 1'b1;
        @(negedge clk_ref);
        start  = 1'b0;
        waited = 1;
        while (!done && waited < 400) begin
            @(negedge clk_ref);
            waited++;
        end
        result = count;
        late = waited >= 400 || waited > cycles + 20;
    endtask

    int  result;
    int  cycles;
    bit  late;
    real expected;
    real ratios [4] = '{1.0, 1.02, 0.98, 1.3};

    initial begin
        $display("tb_counter: reset without a clock");
        #1 rst_n = 1'b0;
        #1;
        check(!has_unknown({busy, done, count, timed_out, dut.div_count, dut.gate_sync}),
              "every flop known right after reset");
        #5 rst_n = 1'b1;
        repeat (4) @(negedge clk_ref);

        // On frequency, and 2 % either side
        for (int w = 32; w <= 128; w *= 2) begin
            for (int i = 0; i < 4; i++) begin
                div_period = 20.0 / ratios[i];
                measure(w, result, late);
                expected = w * ratios[i];
                $display("tb_counter: W = %0d, divider at %0.2f of ref: count %0d, expected %0.2f",
                         w, ratios[i], result, expected);
                check(!late && !timed_out, "count returned in time");
                check(result > expected - 1.0 && result < expected + 1.0,
                      $sformatf("count %0d within one of %0.2f", result, expected));
            end
        end

        // A 2 % error is at least two counts off at W = 128
        $display("tb_counter: 2 %% error at W = 128");
        for (int i = 0; i < 8; i++) begin
            div_period = 20.0 / 1.02;
            div_phase = 1.7 * i;
            measure(128, result, late);
            check(result >= 130, $sformatf("fast divider reads %0d", result));
            div_period = 20.0 / 0.98;
            measure(128, result, late);
            check(result <= 126, $sformatf("slow divider reads %0d", result));
        end

        // Back-to-back windows on frequency
        $display("tb_counter: back-to-back windows");
        div_period = 20.0;
        for (int i = 0; i < 6; i++) begin
            measure(128, result, late);
            check(result >= 127 && result <= 129, $sformatf("window %0d reads %0d", i, result));
        end

        // Stopped divider clock times out with a count of 0
        $display("tb_counter: stopped divider clock");
        div_period = 0.0;
        #100;
        measure(64, result, late);
        check(!late && timed_out && result == 0, $sformatf("dead divider reads %0d, timed out %0d", result, timed_out));

        // Clock stopped inside a window, with the gate held high in the divider domain
        div_period = 20.0;
        @(negedge clk_ref);
        window = 8'd64;
        start  = 1'b1;
        @(negedge clk_ref);
        start  = 1'b0;
        repeat (20) @(negedge clk_ref);
        div_period = 0.0;
        while (!done) @(negedge clk_ref);
        check(timed_out && count == 0, "clock lost inside a window reads 0");

        // The first window after the clock returns is refused, the next one is right
        div_period = 20.0;
        #200;
        measure(64, result, late);
        check(result == 0 || (result >= 63 && result <= 65), $sformatf("first window after the clock returns reads %0d", result));
        measure(64, result, late);
        check(!timed_out && result >= 63 && result <= 65, $sformatf("second window reads %0d", result));

        // Abort in the middle, then measure at once
        $display("tb_counter: abort");
        @(negedge clk_ref);
        window = 8'd128;
        start  = 1'b1;
        @(negedge clk_ref);
        start  = 1'b0;
        repeat (40) @(negedge clk_ref);
        abort = 1'b1;
        @(negedge clk_ref);
        abort = 1'b0;
        for (cycles = 0; busy && cycles < 40; cycles++)
            @(negedge clk_ref);
        check(!busy && cycles <= 16, $sformatf("abort returns to idle after %0d cycles", cycles));
        measure(32, result, late);
        check(!timed_out && result >= 31 && result <= 33, $sformatf("window after an abort reads %0d", result));

        // Abort right after the gate opens, then start again as soon as the counter is idle
        $display("tb_counter: abort early in a window");
        for (int period = 20; period <= 60; period += 20) begin
            for (int delay = 0; delay < 6; delay++) begin
                div_period = period;
                @(negedge clk_ref);
                window = 8'd32;
                start  = 1'b1;
                @(negedge clk_ref);
                start  = 1'b0;
                repeat (delay) @(negedge clk_ref);
                abort = 1'b1;
                @(negedge clk_ref);
                abort = 1'b0;
                while (busy) @(negedge clk_ref);
                measure(32, result, late);
                expected = 32.0 * 20.0 / period;
                check(!timed_out && result > expected - 1.0 && result < expected + 1.0,
                      $sformatf("%0d ns divider, abort after %0d cycles: next window reads %0d", period, delay, result));
            end
        end

        // Slowest divider clock (16 MHz) still reports back
        $display("tb_counter: slow divider clock");
        div_period = 62.5;
        measure(32, result, late);
        check(!timed_out && result >= 9 && result <= 11, $sformatf("16 MHz divider reads %0d at W = 32", result));

        // Open the first window within two divider edges of the reset's release, divider on frequency
        $display("tb_counter: first window after reset");
        div_period = 20.0;
        for (int shift = 0; shift < 8; shift++) begin
            @(posedge clk_div);
            #1 div_period = 22.5;
            @(posedge clk_div);
            #1 div_period = 20.0;
            @(posedge clk_div);
            #1 rst_n = 1'b0;
            #1 rst_n = 1'b1;
            measure(128, result, late);
            $display("tb_counter: divider shifted by %0.1f ns: first count %0d", 2.5 * (shift + 1), result);
            check(!late && !timed_out && result == 128, $sformatf("first window after reset reads %0d", result));
        end

        finish_bench();
    end

endmodule
