* Dynamic carry through the line drivers

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* Pick the 500 MHz band and the ring's running state at this corner
* Bands 3, 0 and 6 at tt, ss_hot and ff_cold, vring and the node shares as in the kick bench. t_ring is the
* period at fine_i 4095 from this deck, which spaces the steps evenly over the ring's phase.
.param ff = {vdd > 1.85 ? 1 : 0}
.param ss = {vdd < 1.75 ? 1 : 0}
.param v_ring = {ff ? 1.7070 : (ss ? 1.5806 : 1.6460)}
.param t_ring = {ff ? 1.9922n : (ss ? 1.9318n : 1.9912n)}

* Start the bias and the header
ven en_source 0 {vdd}
ren en_source en 1k
xbias vdd 0 en vbp vmc_bias
xheader vdd 0 vbp en vring vmc_header

* Place the ring at x = 5, y = 6, fine_p = 64
.include $ROOT/spice/vmc_dco.spice
.include $ROOT/spice/vmc_linedrv.spice
xdco vring vdd 0 ring x0 x1 x2 x3 x4 y0 y1 y2 y3 y4 y5 y6 y7 band0 band1 band2 band3 fib0 fib1 fib2 fib3 fib4 fib5 fib6 fit0 fit1 fit2 fit3 fit4 fit5 fit6 fit7 fit8 fit9 fit10 fit11 fit12 fit13 fit14 fit15 fit16 fit17 fit18 fit19 fit20 fit21 fit22 fit23 fit24 fit25 fit26 fit27 fit28 fit29 fit30 fit31 fit32 fit33 fit34 fit35 fit36 fit37 fit38 fit39 fit40 fit41 fit42 fit43 fit44 fit45 fit46 fit47 fit48 fit49 fit50 fit51 fit52 fit53 fit54 fit55 fit56 fit57 fit58 fit59 fit60 fit61 fit62 fp0 fp1 fp2 fp3 fp4 fp5 fp6 fk vmc_dco
.ic v(vring)={v_ring} v(ring)={0.47 * v_ring} v(xdco.n1)={v_ring} v(xdco.n2)=0 v(xdco.n3)={0.975 * v_ring}
+ v(xdco.n4)={0.04 * v_ring}

* Load the ring as in the core
xbuffer ring clk vdd 0 vmc_outbuf
cload clk 0 120f   $ 100 fF of clock load and the divider's input
cwire ring 0 10f   $ wire estimate

* Hold the band lines
vband0 s_band0 0 {(1 - ff - ss) * vdd}
vband1 s_band1 0 {(1 - ss) * vdd}
vband2 s_band2 0 {ff * vdd}
rband0 s_band0 band0 100
rband1 s_band1 band1 100
rband2 s_band2 band2 100
rband3 0 band3 100

* Hold the static lines through 100 ohm
* fine_i 4095 and 4031 hold groups 0 to 30, and fine_i 4096 adds group 31 on stage 1.
r_x0 high x0 100
r_x1 high x1 100
r_x2 high x2 100
r_x3 high x3 100
r_x4 high x4 100
r_y0 high y0 100
r_y1 high y1 100
r_y2 high y2 100
r_y3 high y3 100
r_y4 high y4 100
r_y5 high y5 100
r_y6 0 y6 100
r_y7 0 y7 100
r_fit0 high fit0 100
r_fit1 high fit1 100
r_fit2 high fit2 100
r_fit3 high fit3 100
r_fit4 high fit4 100
r_fit5 high fit5 100
r_fit6 high fit6 100
r_fit7 high fit7 100
r_fit8 high fit8 100
r_fit9 high fit9 100
r_fit10 high fit10 100
r_fit11 high fit11 100
r_fit12 high fit12 100
r_fit13 high fit13 100
r_fit14 high fit14 100
r_fit15 high fit15 100
r_fit16 high fit16 100
r_fit17 high fit17 100
r_fit18 high fit18 100
r_fit19 high fit19 100
r_fit20 high fit20 100
r_fit21 high fit21 100
r_fit22 high fit22 100
r_fit23 high fit23 100
r_fit24 high fit24 100
r_fit25 high fit25 100
r_fit26 high fit26 100
r_fit27 high fit27 100
r_fit28 high fit28 100
r_fit29 high fit29 100
r_fit30 high fit30 100
r_fit32 0 fit32 100
r_fit33 0 fit33 100
r_fit34 0 fit34 100
r_fit35 0 fit35 100
r_fit36 0 fit36 100
r_fit37 0 fit37 100
r_fit38 0 fit38 100
r_fit39 0 fit39 100
r_fit40 0 fit40 100
r_fit41 0 fit41 100
r_fit42 0 fit42 100
r_fit43 0 fit43 100
r_fit44 0 fit44 100
r_fit45 0 fit45 100
r_fit46 0 fit46 100
r_fit47 0 fit47 100
r_fit48 0 fit48 100
r_fit49 0 fit49 100
r_fit50 0 fit50 100
r_fit51 0 fit51 100
r_fit52 0 fit52 100
r_fit53 0 fit53 100
r_fit54 0 fit54 100
r_fit55 0 fit55 100
r_fit56 0 fit56 100
r_fit57 0 fit57 100
r_fit58 0 fit58 100
r_fit59 0 fit59 100
r_fit60 0 fit60 100
r_fit61 0 fit61 100
r_fit62 0 fit62 100

* Time the steps
* Sixteen steps up and back, three periods and a sixteenth apart, so each direction lands at eight phases of
* the ring. The kick and proportional lines then toggle once each way for their settling times.
.param t_first = 12n
.param t_space = {3.0625 * t_ring}
.param t_toggle = {t_first + 16 * t_space}
.param tau = 45p
vgroup top 0 {vdd}
bcarry carry 0 V = 0.5 * (+ tanh((time - t_first - 0 * t_space) / tau) - tanh((time - t_first - 1 * t_space) / tau) + tanh((time - t_first - 2 * t_space) / tau) - tanh((time - t_first - 3 * t_space) / tau) + tanh((time - t_first - 4 * t_space) / tau) - tanh((time - t_first - 5 * t_space) / tau) + tanh((time - t_first - 6 * t_space) / tau) - tanh((time - t_first - 7 * t_space) / tau) + tanh((time - t_first - 8 * t_space) / tau) - tanh((time - t_first - 9 * t_space) / tau) + tanh((time - t_first - 10 * t_space) / tau) - tanh((time - t_first - 11 * t_space) / tau) + tanh((time - t_first - 12 * t_space) / tau) - tanh((time - t_first - 13 * t_space) / tau) + tanh((time - t_first - 14 * t_space) / tau) - tanh((time - t_first - 15 * t_space) / tau))
bside side 0 V = 0.5 * (tanh((time - t_toggle) / tau) - tanh((time - t_toggle - t_space) / tau))

* Drive the logic's outputs
* Each output is a 100 ps edge (10 to 90 %) through 1 kohm, about a kit flop's output.
b_low s_low 0 V = {vdd} * (1 - v(carry))
b_msb s_msb 0 V = v(top) * (1 - v(carry)) + ({vdd} - v(top)) * v(carry)
b_group s_group 0 V = v(top) * v(carry)
b_fp6 s_fp6 0 V = {vdd} - v(top) * v(side)
b_side s_side 0 V = v(top) * v(side)
r_in_fib0 s_low in_fib0 1k
r_in_fib1 s_low in_fib1 1k
r_in_fib2 s_low in_fib2 1k
r_in_fib3 s_low in_fib3 1k
r_in_fib4 s_low in_fib4 1k
r_in_fib5 s_low in_fib5 1k
r_in_fib6 s_msb in_fib6 1k
r_in_fit31 s_group in_fit31 1k
r_in_fp0 s_side in_fp0 1k
r_in_fp1 s_side in_fp1 1k
r_in_fp2 s_side in_fp2 1k
r_in_fp3 s_side in_fp3 1k
r_in_fp4 s_side in_fp4 1k
r_in_fp5 s_side in_fp5 1k
r_in_fp6 s_fp6 in_fp6 1k
r_in_fk s_side in_fk 1k

* Drive the stepped lines through the core's drivers
xd_fib0 in_fib0 fib0 vdd 0 vmc_linedrv_small
xd_fib1 in_fib1 fib1 vdd 0 vmc_linedrv_small
xd_fib2 in_fib2 fib2 vdd 0 vmc_linedrv_small
xd_fib3 in_fib3 fib3 vdd 0 vmc_linedrv_small
xd_fib4 in_fib4 fib4 vdd 0 vmc_linedrv_mid
xd_fib5 in_fib5 fib5 vdd 0 vmc_linedrv_mid
xd_fib6 in_fib6 fib6 vdd 0 vmc_linedrv_msb
xd_fit31 in_fit31 fit31 vdd 0 vmc_linedrv_group
xd_fp0 in_fp0 fp0 vdd 0 vmc_linedrv_small
xd_fp1 in_fp1 fp1 vdd 0 vmc_linedrv_small
xd_fp2 in_fp2 fp2 vdd 0 vmc_linedrv_small
xd_fp3 in_fp3 fp3 vdd 0 vmc_linedrv_small
xd_fp4 in_fp4 fp4 vdd 0 vmc_linedrv_mid
xd_fp5 in_fp5 fp5 vdd 0 vmc_linedrv_mid
xd_fp6 in_fp6 fp6 vdd 0 vmc_linedrv_msb
xd_fk in_fk fk vdd 0 vmc_linedrv_small

* Keep the time step at its bound
* Every step of every run is 20 ps, as in the kick bench, so the fits before and after each step share one grid.
.options trtol=1e4 klu
.tran 20p 122n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Carry into group 31 and back, then toggle fine_k and fine_p
tran 20p 122n
wrdata carry_group.txt v(clk) v(ring) v(in_fib0) v(in_fib1) v(in_fib2) v(in_fib3) v(in_fib4) v(in_fib5) v(in_fib6) v(in_fit31) v(in_fp0) v(in_fp1) v(in_fp2) v(in_fp3) v(in_fp4) v(in_fp5) v(in_fp6) v(in_fk) v(fib0) v(fib1) v(fib2) v(fib3) v(fib4) v(fib5) v(fib6) v(fit0) v(fit1) v(fit2) v(fit3) v(fit4) v(fit5) v(fit6) v(fit7) v(fit8) v(fit9) v(fit10) v(fit11) v(fit12) v(fit13) v(fit14) v(fit15) v(fit16) v(fit17) v(fit18) v(fit19) v(fit20) v(fit21) v(fit22) v(fit23) v(fit24) v(fit25) v(fit26) v(fit27) v(fit28) v(fit29) v(fit30) v(fit31) v(fit32) v(fit33) v(fit34) v(fit35) v(fit36) v(fit37) v(fit38) v(fit39) v(fit40) v(fit41) v(fit42) v(fit43) v(fit44) v(fit45) v(fit46) v(fit47) v(fit48) v(fit49) v(fit50) v(fit51) v(fit52) v(fit53) v(fit54) v(fit55) v(fit56) v(fit57) v(fit58) v(fit59) v(fit60) v(fit61) v(fit62) v(fp0) v(fp1) v(fp2) v(fp3) v(fp4) v(fp5) v(fp6) v(fk)

* Cross the major carry of the binary bits, 4031 to 4032 and back
alter vgroup dc = 0
tran 20p 111n
wrdata carry_major.txt v(clk) v(ring) v(in_fib0) v(in_fib1) v(in_fib2) v(in_fib3) v(in_fib4) v(in_fib5) v(in_fib6) v(in_fit31) v(in_fp0) v(in_fp1) v(in_fp2) v(in_fp3) v(in_fp4) v(in_fp5) v(in_fp6) v(in_fk) v(fib0) v(fib1) v(fib2) v(fib3) v(fib4) v(fib5) v(fib6) v(fit0) v(fit1) v(fit2) v(fit3) v(fit4) v(fit5) v(fit6) v(fit7) v(fit8) v(fit9) v(fit10) v(fit11) v(fit12) v(fit13) v(fit14) v(fit15) v(fit16) v(fit17) v(fit18) v(fit19) v(fit20) v(fit21) v(fit22) v(fit23) v(fit24) v(fit25) v(fit26) v(fit27) v(fit28) v(fit29) v(fit30) v(fit31) v(fit32) v(fit33) v(fit34) v(fit35) v(fit36) v(fit37) v(fit38) v(fit39) v(fit40) v(fit41) v(fit42) v(fit43) v(fit44) v(fit45) v(fit46) v(fit47) v(fit48) v(fit49) v(fit50) v(fit51) v(fit52) v(fit53) v(fit54) v(fit55) v(fit56) v(fit57) v(fit58) v(fit59) v(fit60) v(fit61) v(fit62) v(fp0) v(fp1) v(fp2) v(fp3) v(fp4) v(fp5) v(fp6) v(fk)
.endc

.end
