// Band scale table
// Placeholder written by hand, until scripts/make_corner_params.py generates this file from the ring fits.
// The values follow the schematic's measured units at tt: 0.0110 % in band 0 (9) and 0.00329 % in band 4 (30),
// rising smoothly to about 40 in band 15.

package vmc_band_table;

    // Fine units per 1/1024 of the period, band 0 in the low byte
    localparam logic [127:0] BAND_SCALE = {
        8'd40, 8'd39, 8'd39, 8'd39, 8'd39, 8'd38, 8'd38, 8'd37,
        8'd36, 8'd34, 8'd33, 8'd30, 8'd27, 8'd22, 8'd17, 8'd9
    };

endpackage
