// Start-up sequencer testbench

`timescale 1ns/1ps

module tb_sequencer;

    `include "check.svh"

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en_bias;
    logic en_ring;
    logic ready;
    logic on_bias;
    logic on_ring;
    logic on_ready;

    vmc_sequencer cold (.*);

    vmc_sequencer #(.RESET_ENABLED(1'b1)) preset (
        .clk     (clk),
        .rst_n   (rst_n),
        .en_bias (on_bias),
        .en_ring (on_ring),
        .ready   (on_ready)
    );

    always #10 clk = !clk;

    int bias_edge;
    int ring_edge;
    int ready_edge;

    initial begin
        $display("tb_sequencer: reset without a clock");
        #1 rst_n = 1'b0;
        #1;
        check(en_bias === 1'b0 && en_ring === 1'b0 && ready === 1'b0, "cold start holds both enables off");
        check(on_bias === 1'b1 && on_ring === 1'b1 && on_ready === 1'b1, "preset start has both enables on");
        repeat (3) @(posedge clk);
        check(!en_bias && !en_ring, "enables stay off in reset");

        // Count rising edges from the reset release
        $display("tb_sequencer: start-up");
        @(negedge clk);
        rst_n = 1'b1;
        bias_edge = -1;
        ring_edge = -1;
        ready_edge = -1;
        for (int edge_count = 1; edge_count <= 80; edge_count++) begin
            @(posedge clk);
            #1;
            if (en_bias && bias_edge < 0)
                bias_edge = edge_count;
            if (en_ring && ring_edge < 0)
                ring_edge = edge_count;
            if (ready && ready_edge < 0)
                ready_edge = edge_count;
            if (en_ring && !en_bias)
                check(1'b0, "ring enabled without the bias");
        end
        $display("tb_sequencer:   en_bias at edge %0d, en_ring at %0d, ready at %0d", bias_edge, ring_edge, ready_edge);
        check(bias_edge == 1, "bias enabled at the first edge");
        check(ring_edge - bias_edge == 8, "ring enabled 8 cycles after the bias");
        check(ready_edge - ring_edge == 48, "ready 48 cycles after the ring");
        check(on_bias && on_ring && on_ready, "preset start stays on");

        // A second reset starts over
        $display("tb_sequencer: reset again");
        #3 rst_n = 1'b0;
        #1 check(!en_bias && !en_ring && !ready, "reset clears the sequence");
        rst_n = 1'b1;

        finish_bench();
    end

endmodule
