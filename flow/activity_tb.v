// Replay of a tracking run on the routed netlist

`timescale 1fs/1fs

module vmc_activity_tb;

    // Sample the outputs 5 ns after each rising edge of ref, once every flop (1 ps clock to Q) has settled
    localparam SAMPLE_DELAY = 5000000;

    reg         clk_ref = 1'b0;
    reg         rst_n = 1'b0;
    reg         early = 1'b0;
    reg         clk_div = 1'b0;
    reg         reg_en = 1'b0;
    reg         reg_we = 1'b0;
    reg  [5:0]  reg_addr = 6'd0;
    reg  [15:0] reg_wdata = 16'd0;
    wire [15:0] reg_rdata;
    wire        en_bias;
    wire        en_ring;
    wire [3:0]  band;
    wire [4:0]  x;
    wire [7:0]  y;
    wire [6:0]  fine_ib;
    wire [62:0] fine_it;
    wire [6:0]  fine_p;
    wire        fine_k;
    wire [3:0]  n;
    wire        locked;
    wire        lost;
    wire        cal_fail;

    // Toggled once at the end of the dump, so the file ends with the window's last time
    reg         window_end = 1'b0;

    vmc_ctrl dut (
        .clk_ref(clk_ref), .rst_n(rst_n), .early(early), .clk_div(clk_div),
        .reg_en(reg_en), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .en_bias(en_bias), .en_ring(en_ring), .band(band), .x(x), .y(y), .fine_ib(fine_ib), .fine_it(fine_it),
        .fine_p(fine_p), .fine_k(fine_k), .n(n), .locked(locked), .lost(lost), .cal_fail(cal_fail)
    );

    reg [1023:0] stimulus_file;
    reg [1023:0] outputs_file;
    reg [1023:0] vcd_file;
    reg [63:0]   dump_start;
    reg [63:0]   dump_stop;
    integer      stimulus;
    integer      outputs;
    integer      edge_count = 0;
    integer      events = 0;
    integer      fields;
    reg [63:0]   time_fs;
    integer      index;
    reg [63:0]   value;

    // Read the settings, then replay and dump side by side
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_file) || !$value$plusargs("outputs=%s", outputs_file)
            || !$value$plusargs("vcd=%s", vcd_file) || !$value$plusargs("dump_start=%d", dump_start)
            || !$value$plusargs("dump_stop=%d", dump_stop) || dump_stop <= dump_start) begin
            $display("activity_tb: error: missing or wrong plusargs");
            $finish_and_return(2);
        end
        stimulus = $fopen(stimulus_file, "r");
        outputs = $fopen(outputs_file, "w");
        if (stimulus == 0 || outputs == 0) begin
            $display("activity_tb: error: cannot open the stimulus or the outputs file");
            $finish_and_return(2);
        end
        fork
            replay;
            dump;
        join
    end

    // Apply the recorded writes at their times
    task replay;
        begin
            while (!$feof(stimulus)) begin
                fields = $fscanf(stimulus, "%d %d %d\n", time_fs, index, value);
                if (fields != 3) begin
                    $display("activity_tb: error: stimulus line %0d unread", events + 1);
                    $finish_and_return(2);
                end
                if (time_fs < $time) begin
                    $display("activity_tb: error: stimulus line %0d goes back in time", events + 1);
                    $finish_and_return(2);
                end
                #(time_fs - $time);
                case (index)
                    0: clk_ref = value[0];
                    1: rst_n = value[0];
                    2: early = value[0];
                    3: clk_div = value[0];
                    4: reg_en = value[0];
                    5: reg_we = value[0];
                    6: reg_addr = value[5:0];
                    7: reg_wdata = value[15:0];
                    default: begin
                        $display("activity_tb: error: stimulus line %0d names input %0d", events + 1, index);
                        $finish_and_return(2);
                    end
                endcase
                events = events + 1;
            end
            $display("activity_tb: %0d writes applied", events);
        end
    endtask

    // Dump the netlist over the window only
    task dump;
        begin
            #(dump_start - $time);
            $dumpfile(vcd_file);
            $dumpvars(0, vmc_activity_tb.dut);
            $dumpvars(1, vmc_activity_tb.window_end);
            #(dump_stop - dump_start);
            window_end = 1'b1;
            #1;
            $fclose(outputs);
            $display("activity_tb: dumped %0d fs from %0d fs, %0d edges written", dump_stop - dump_start, dump_start,
                     edge_count);
            $finish;
        end
    endtask

    // Write the outputs after each rising edge of ref
    always @(posedge clk_ref) begin
        #(SAMPLE_DELAY);
        $fdisplay(outputs, "%0d %h %h %h %h %h %h %h %h %h %h %h %h %h %h", edge_count, reg_rdata, en_bias, en_ring, band,
                  x, y, fine_ib, fine_it, fine_p, fine_k, n, locked, lost, cal_fail);
        edge_count = edge_count + 1;
    end

endmodule
