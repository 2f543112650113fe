// Start-up sequencer

module vmc_sequencer #(
    // Bias start wait, 160 ns. The bias settles within 1 % 22 to 43 ns after en_bias on the schematic,
    // 43 ns at ss and -40 C, so this leaves more than three times its slowest start.
    parameter int BIAS_CYCLES   = 8,
    // Ring wait before the first count, 0.96 us. The header's bypass one-shot ends 0.52 to 0.77 us after
    // en_ring (0.8 us at the top of its design range), so no window counts while the header's gate is still
    // switched. This is 1.25 times the slowest one-shot.
    parameter int RING_CYCLES   = 48,
    // Start with both enables on and the sequence done
    parameter bit RESET_ENABLED = 1'b0
) (
    input  logic clk,
    input  logic rst_n,

    output logic en_bias,
    output logic en_ring,
    output logic ready
);

    localparam int TIMER_BITS = $clog2(BIAS_CYCLES > RING_CYCLES ? BIAS_CYCLES + 1 : RING_CYCLES + 1);

    typedef enum logic [1:0] {OFF, BIAS, RING, READY} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= RESET_ENABLED ? READY : OFF;
            timer   <= '0;
            en_bias <= RESET_ENABLED;
            en_ring <= RESET_ENABLED;
            ready   <= RESET_ENABLED;
        end else begin
            case (state)
                // Enable the bias
                OFF: begin
                    state   <= BIAS;
                    en_bias <= 1'b1;
                    timer   <= TIMER_BITS'(BIAS_CYCLES - 1);
                end

                // Wait for the bias, then enable the ring
                BIAS: if (timer == '0) begin
                    state   <= RING;
                    en_ring <= 1'b1;
                    timer   <= TIMER_BITS'(RING_CYCLES - 1);
                end else begin
                    timer <= timer - 1'b1;
                end

                // Let the ring and divider settle
                RING: if (timer == '0) begin
                    state <= READY;
                    ready <= 1'b1;
                end else begin
                    timer <= timer - 1'b1;
                end

                default: ;
            endcase
        end
    end

endmodule
