// Behavioural ring, divider and detector

// Period law at x = 5 with the band and fine units on the node capacitance.
// The unit's share of the period depends on the band alone, as for a ratio of capacitances.
// ring_beta gives one more y column near y = 6 about 2.3 % more frequency, as the fitted rings do.
real ring_tau     = 1.3369;
real ring_band    = 0.11;
real ring_unit    = 6.5e-5;
real ring_beta    = 0.026;
real ring_factor  = 1.0;
bit  ring_dead    = 1'b0;
bit  detector_stuck = 1'b0;
bit  detector_value = 1'b0;

function automatic real ring_period(input int band_code, input int y_count, input int units);
    return ring_tau * ring_factor * (1.0 + ring_band * band_code + ring_unit * units) / (1.0 + ring_beta * y_count);
endfunction

function automatic real unit_share(input int band_code, input int units);
    return ring_unit / (1.0 + ring_band * band_code + ring_unit * units);
endfunction

function automatic int fine_i_of();
    return fine_ib + 128 * $countones(fine_it);
endfunction

function automatic int units_of();
    return fine_i_of() + fine_p + 6 * fine_k;
endfunction

function automatic real divider_period();
    return n * ring_period(band, $countones(y), units_of());
endfunction

// Scale table that a fit of this ring would give, at the search point of each band
function automatic logic [127:0] fitted_scale();
    logic [127:0] table_value;
    int scale;
    for (int b = 0; b < 16; b++) begin
        scale = 30;
        repeat (3) scale = $rtoi(1.0 / (1024.0 * unit_share(b, 104 * scale)) + 0.5);
        table_value[b * 8 +: 8] = scale[7:0];
    end
    return table_value;
endfunction

// Divider. Its phase advances at the frequency of the codes in force, and the codes can change
// only just after a rising edge of ref, so the schedule is updated there.
logic clk_div = 1'b0;
real  div_rise = 0.0;
real  half;
real  half_left = 1.0;
real  next_ref = 0.0;
real  to_edge;
real  to_codes;

always @(posedge clk_ref)
    next_ref = $realtime + 20.0;

always begin
    if (en_ring !== 1'b1 || en_bias !== 1'b1 || ring_dead) begin
        clk_div   = 1'b0;
        half_left = 1.0;
        @(posedge clk_ref);
        #0.002;
    end else begin
        half     = divider_period() / 2.0;
        to_edge  = half_left * half;
        to_codes = next_ref + 0.002 - $realtime;
        if (to_codes <= 0.0)
            to_codes = 20.0;
        if (to_edge <= to_codes) begin
            #(to_edge);
            clk_div   = !clk_div;
            half_left = 1.0;
            if (clk_div)
                div_rise = $realtime;
        end else begin
            #(to_codes);
            half_left = half_left - to_codes / half;
        end
    end
end

// Detector samples the level of div, retimed on the falling edge
logic sampled = 1'b0;
real  time_error = 0.0;

always @(posedge clk_ref) begin
    sampled = clk_div;
    time_error = div_rise - $realtime;
    if (time_error < -10.0)
        time_error += 20.0;
end

always @(negedge clk_ref)
    early <= #0.001 detector_stuck ? detector_value : sampled;
