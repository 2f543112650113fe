* Divider ratios and duty

* Feed the divider from its own source to read its power
vdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* Pick the ring node's waveform at this corner
* The clock runs at or above the ring's fastest code (906, 750 and 1157 MHz at tt, ss_hot and ff_cold),
* with the swing and the 20 to 80 % edges of a ring node there, stretched to 0 to 100 % ramps.
.param ff = {vdd > 1.85 ? 1 : 0}
.param ss = {vdd < 1.75 ? 1 : 0}
.param t_ring = {ff ? 0.85n : (ss ? 1.32n : 1.08n)}
.param v_ring = {ff ? 1.73 : (ss ? 1.60 : 1.67)}
.param t_rise = {ff ? 170p : (ss ? 220p : 190p)}
.param t_fall = {ff ? 100p : (ss ? 170p : 130p)}
.param t_high = {t_ring / 2 - (t_rise + t_fall) / 2}

* Drive a ring node
* The source starts low, so the buffered clock starts high as the flops' initial state below needs.
* 50 ohm is about the on-resistance of a stage's main inverter with its tri-state column.
vnode node_source 0 pulse(0 {v_ring} 200p {t_rise} {t_fall} {t_high} {t_ring})
rnode node_source ring 50
cnode ring 0 10f   $ wire estimate

* Buffer the node as in the core
xbuf ring in vdd 0 vmc_outbuf
cpin in 0 100f

* Start the divider's flops in one consistent state with its clock high. Each TSPC flop holds y and q with
* keepers, so with the clock still the operating point has two solutions a flop, and gmin stepping fails on them.
.ic v(xdut.xcount0.x)={vdd} v(xdut.xcount0.y)=0 v(xdut.c0)=0 v(xdut.xcount1.x)={vdd} v(xdut.xcount1.y)=0
+ v(xdut.c1)=0 v(xdut.xcount2.x)={vdd} v(xdut.xcount2.y)=0 v(xdut.c2)=0 v(xdut.xretime.x)={vdd}
+ v(xdut.xretime.y)=0 v(xdut.r)=0 v(xdut.xterminal.x)={vdd} v(xdut.xterminal.y)=0 v(xdut.tc)=0
+ v(xdut.xhalf.x)={vdd} v(xdut.xhalf.y)={vdd} v(xdut.f)=0

* Place the divider
xdut in n0 n1 n2 n3 out vdiv 0 vmc_div

* Load the output with the detector buffer and the logic clock pin
xload1 out 0 0 vdd vdd out_bbpd sky130_fd_sc_hd__inv_2
xload2 out 0 0 vdd vdd out_ctrl sky130_fd_sc_hd__clkbuf_1
cwire out 0 5f   $ wire estimate

* Step the ratio from 5 to 12, ten output cycles each and two more at start-up
.param w5 = {12 * 5 * t_ring}
.param w6 = {10 * 6 * t_ring}
.param w7 = {10 * 7 * t_ring}
.param w8 = {10 * 8 * t_ring}
.param w9 = {10 * 9 * t_ring}
.param w10 = {10 * 10 * t_ring}
.param w11 = {10 * 11 * t_ring}
.param w12 = {10 * 12 * t_ring}
.param t6 = {0.5n + w5}
.param t7 = {t6 + w6}
.param t8 = {t7 + w7}
.param t9 = {t8 + w8}
.param t10 = {t9 + w9}
.param t11 = {t10 + w10}
.param t12 = {t11 + w11}
.param t_stop = {t12 + w12}
.param t_edge = 100p

* Drive the ratio pins as the logic does, n3..n0 = 0101 to 1100
vn0 n0_src 0 pwl(0 {vdd} {t6} {vdd} {t6 + t_edge} 0 {t7} 0 {t7 + t_edge} {vdd} {t8} {vdd} {t8 + t_edge} 0
+ {t9} 0 {t9 + t_edge} {vdd} {t10} {vdd} {t10 + t_edge} 0 {t11} 0 {t11 + t_edge} {vdd} {t12} {vdd} {t12 + t_edge} 0)
vn1 n1_src 0 pwl(0 0 {t6} 0 {t6 + t_edge} {vdd} {t8} {vdd} {t8 + t_edge} 0 {t10} 0 {t10 + t_edge} {vdd}
+ {t12} {vdd} {t12 + t_edge} 0)
vn2 n2_src 0 pwl(0 {vdd} {t8} {vdd} {t8 + t_edge} 0 {t12} 0 {t12 + t_edge} {vdd})
vn3 n3_src 0 pwl(0 0 {t8} 0 {t8 + t_edge} {vdd})
rn0 n0_src n0_in 1k
rn1 n1_src n1_in 1k
rn2 n2_src n2_in 1k
rn3 n3_src n3_in 1k
xn0 n0_in 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
xn1 n1_in 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
xn2 n2_in 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
xn3 n3_in 0 0 vdd vdd n3 sky130_fd_sc_hd__buf_2

.tran {t_ring / 50} {t_stop}

.control
set wr_singlescale
set wr_vecnames
run

* Find the clock midpoint, then time 40 input cycles
meas tran v_top max v(in)
let v_half = v_top / 2
meas tran t_first when v(in)=$&v_half rise=20
meas tran t_last when v(in)=$&v_half rise=60
let f_in_mhz = 40 / (t_last - t_first) / 1e6
print f_in_mhz

* Average the divider supply over the whole run
meas tran i_div avg i(vdiv)
meas tran v_div avg v(vdiv)
let power_mw = -i_div * v_div * 1e3
print power_mw

* Write the waveforms for div_post.py
wrdata div_wave.txt v(in) v(out) v(n0) v(n1) v(n2) v(n3)
.endc

.end
