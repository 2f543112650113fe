ring of five stages at its fastest code

.include $ROOT/spice/vmc_bias.spice
.include $ROOT/spice/vmc_header.spice
.include $ROOT/spice/vmc_outbuf.spice
.include $ROOT/spice/vmc_dco.spice

* Supply the ring core
vdd vdd 0 {vdd}
ven en_source 0 {vdd}
ren en_source en 1k
xbias vdd 0 en vbp vmc_bias
xheader vdd 0 vbp en vring vmc_header

* Hold the fastest code: band 0, x = 5, y = 8, every fine unit off
vhigh high_rail 0 {vdd}
rhigh high_rail high 100
vlow low_rail 0 0
rlow low_rail low 100
xdco vring vdd 0 ring high high high high high high high high high high high high high low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low vmc_dco

* Buffer and load the clock as in the core
xbuffer ring clk vdd 0 vmc_outbuf
cload clk 0 120f   $ 100 fF of clock load and the divider's input

* Start the ring with one edge in flight
.ic v(ring)=0 v(xdco.n1)={vdd} v(xdco.n2)=0 v(xdco.n3)={vdd} v(xdco.n4)=0
.tran 20p 35n

* Time ten cycles after the start has settled
.control
run
meas tran v_top max v(clk) from=5n
let level = v_top / 2
meas tran span trig v(clk) val=$&level rise=1 td=10n targ v(clk) val=$&level rise=11 td=10n
let f_high_mhz = 10 / span / 1e6
print f_high_mhz
.endc
.end
