// Divider frequency counter

module vmc_freq_counter #(
    parameter int TIMEOUT = 16
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       clk_div,

    input  logic       start,
    input  logic [7:0] window,
    input  logic       abort,

    output logic       busy,
    output logic       done,
    output logic [8:0] count,
    output logic       timed_out
);

    typedef enum logic [2:0] {IDLE, ARM, RUN, STOP, FLUSH} state_t;

    localparam int TIMER_BITS = (TIMEOUT > 256) ? $clog2(TIMEOUT) : 8;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [7:0]            length;
    logic                  gate;
    logic                  seen;
    logic                  ack_sync;
    logic                  ack_last;
    logic                  div_rst_n;
    logic                  gate_sync;
    logic                  gate_last;
    logic [8:0]            div_count;

    // Synchronise the reset release
    vmc_sync2 reset_sync (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (div_rst_n)
    );

    // Pass the gate over and back
    // The gate's synchroniser is released by rst_n itself. Behind div_rst_n it missed the first one or two
    // divider edges of a window opened within two divider edges of the reset's release, and that count read
    // short. Its release is safe, because gate stays low for at least a reference cycle after rst_n rises.
    vmc_sync2 gate_to_div (
        .clk   (clk_div),
        .rst_n (rst_n),
        .d     (gate),
        .q     (gate_sync)
    );

    vmc_sync2 ack_to_ref (
        .clk   (clk_ref),
        .rst_n (rst_n),
        .d     (gate_sync),
        .q     (ack_sync)
    );

    // Count divider edges while the gate is open
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            gate_last <= 1'b0;
            div_count <= '0;
        end else begin
            gate_last <= gate_sync;
            if (gate_sync) begin
                if (!gate_last)
                    div_count <= 9'd1;
                else if (div_count != '1)
                    div_count <= div_count + 9'd1;
            end
        end
    end

    // Time the window and the handshake
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            timer     <= '0;
            length    <= '0;
            gate      <= 1'b0;
            seen      <= 1'b0;
            ack_last  <= 1'b0;
            done      <= 1'b0;
            count     <= '0;
            timed_out <= 1'b0;
        end else begin
            ack_last <= ack_sync;
            done     <= 1'b0;

            // Hold the gate low after an abort until the divider domain has seen it fall, so that the
            // next window can never run on from the aborted one
            if (abort) begin
                gate  <= 1'b0;
                timer <= TIMER_BITS'(TIMEOUT - 1);
                if (state == RUN || state == STOP)
                    state <= FLUSH;
                else
                    state <= IDLE;
            end else begin
                case (state)
                    IDLE: if (start) begin
                        seen   <= 1'b0;
                        length <= window;
                        if (ack_sync) begin
                            state <= ARM;
                            timer <= TIMER_BITS'(TIMEOUT - 1);
                        end else begin
                            state <= RUN;
                            gate  <= 1'b1;
                            timer <= TIMER_BITS'(window - 8'd1);
                        end
                    end

                    // Let the divider domain finish an aborted window first
                    ARM: if (!ack_sync || timer == '0) begin
                        state <= RUN;
                        gate  <= 1'b1;
                        timer <= TIMER_BITS'(length - 8'd1);
                    end else begin
                        timer <= timer - 1'b1;
                    end

                    RUN: begin
                        if (ack_sync && !ack_last)
                            seen <= 1'b1;
                        if (timer == '0) begin
                            state <= STOP;
                            gate  <= 1'b0;
                            timer <= TIMER_BITS'(TIMEOUT - 1);
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    // Only a rising acknowledge proves that this window started, so a
                    // stopped divider clock reads as a count of 0 after the time-out
                    STOP: begin
                        if (ack_sync && !ack_last)
                            seen <= 1'b1;
                        if (seen && !ack_sync) begin
                            state     <= IDLE;
                            done      <= 1'b1;
                            count     <= div_count;
                            timed_out <= 1'b0;
                        end else if (timer == '0) begin
                            state     <= IDLE;
                            done      <= 1'b1;
                            count     <= '0;
                            timed_out <= 1'b1;
                        end else begin
                            timer <= timer - 1'b1;
                        end
                    end

                    FLUSH: begin
                        if (ack_sync && !ack_last)
                            seen <= 1'b1;
                        if ((seen && !ack_sync) || timer == '0)
                            state <= IDLE;
                        else
                            timer <= timer - 1'b1;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    assign busy = state != IDLE;

endmodule
