* Final-gear kick and fine carry

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* Pick the 500 MHz band and the ring's running state at this corner
* Bands 3, 0 and 6 at tt, ss_hot and ff_cold, as the model bench's fits of the extracted ring place 500 MHz.
* vring starts at its running value and the ring nodes at a snapshot of the running ring (taken from a 40 ns
* run of this deck), so the period is within 0.02 % of its final value from the third cycle.
.param ff = {vdd > 1.85 ? 1 : 0}
.param ss = {vdd < 1.75 ? 1 : 0}
.param v_ring = {ff ? 1.7070 : (ss ? 1.5806 : 1.6460)}
.param t_ring = {ff ? 1.780n : (ss ? 1.588n : 1.711n)}

* Start the bias and the header
ven en_source 0 {vdd}
ren en_source en 1k
xbias vdd 0 en vbp vmc_bias
xheader vdd 0 vbp en vring vmc_header

* Place the ring at x = 5, y = 6, fine_p = 64
.include $ROOT/spice/vmc_dco.spice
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

* Set fine_i = 127 and fine_k = 1 for the first run
vbinary binary 0 {vdd}
vgroup group 0 0
vkick kick 0 {vdd}

* Drive every line through the core's drivers
* Each driver's input is fed through 2 kohm, which stands for the logic's output cell as in the loop's decks.
* The driver's output impedance sets how far each line follows the ring node through its varactors, so it
* moves the group against the binary bits.
r_x0 high in_x0 2k
r_x1 high in_x1 2k
r_x2 high in_x2 2k
r_x3 high in_x3 2k
r_x4 high in_x4 2k
r_y0 high in_y0 2k
r_y1 high in_y1 2k
r_y2 high in_y2 2k
r_y3 high in_y3 2k
r_y4 high in_y4 2k
r_y5 high in_y5 2k
r_y6 0 in_y6 2k
r_y7 0 in_y7 2k
r_band0 s_band0 in_band0 2k
r_band1 s_band1 in_band1 2k
r_band2 s_band2 in_band2 2k
r_band3 0 in_band3 2k
r_fib0 binary in_fib0 2k
r_fib1 binary in_fib1 2k
r_fib2 binary in_fib2 2k
r_fib3 binary in_fib3 2k
r_fib4 binary in_fib4 2k
r_fib5 binary in_fib5 2k
r_fib6 binary in_fib6 2k
r_fit0 group in_fit0 2k
r_fit1 0 in_fit1 2k
r_fit2 0 in_fit2 2k
r_fit3 0 in_fit3 2k
r_fit4 0 in_fit4 2k
r_fit5 0 in_fit5 2k
r_fit6 0 in_fit6 2k
r_fit7 0 in_fit7 2k
r_fit8 0 in_fit8 2k
r_fit9 0 in_fit9 2k
r_fit10 0 in_fit10 2k
r_fit11 0 in_fit11 2k
r_fit12 0 in_fit12 2k
r_fit13 0 in_fit13 2k
r_fit14 0 in_fit14 2k
r_fit15 0 in_fit15 2k
r_fit16 0 in_fit16 2k
r_fit17 0 in_fit17 2k
r_fit18 0 in_fit18 2k
r_fit19 0 in_fit19 2k
r_fit20 0 in_fit20 2k
r_fit21 0 in_fit21 2k
r_fit22 0 in_fit22 2k
r_fit23 0 in_fit23 2k
r_fit24 0 in_fit24 2k
r_fit25 0 in_fit25 2k
r_fit26 0 in_fit26 2k
r_fit27 0 in_fit27 2k
r_fit28 0 in_fit28 2k
r_fit29 0 in_fit29 2k
r_fit30 0 in_fit30 2k
r_fit31 0 in_fit31 2k
r_fit32 0 in_fit32 2k
r_fit33 0 in_fit33 2k
r_fit34 0 in_fit34 2k
r_fit35 0 in_fit35 2k
r_fit36 0 in_fit36 2k
r_fit37 0 in_fit37 2k
r_fit38 0 in_fit38 2k
r_fit39 0 in_fit39 2k
r_fit40 0 in_fit40 2k
r_fit41 0 in_fit41 2k
r_fit42 0 in_fit42 2k
r_fit43 0 in_fit43 2k
r_fit44 0 in_fit44 2k
r_fit45 0 in_fit45 2k
r_fit46 0 in_fit46 2k
r_fit47 0 in_fit47 2k
r_fit48 0 in_fit48 2k
r_fit49 0 in_fit49 2k
r_fit50 0 in_fit50 2k
r_fit51 0 in_fit51 2k
r_fit52 0 in_fit52 2k
r_fit53 0 in_fit53 2k
r_fit54 0 in_fit54 2k
r_fit55 0 in_fit55 2k
r_fit56 0 in_fit56 2k
r_fit57 0 in_fit57 2k
r_fit58 0 in_fit58 2k
r_fit59 0 in_fit59 2k
r_fit60 0 in_fit60 2k
r_fit61 0 in_fit61 2k
r_fit62 0 in_fit62 2k
r_fp0 0 in_fp0 2k
r_fp1 0 in_fp1 2k
r_fp2 0 in_fp2 2k
r_fp3 0 in_fp3 2k
r_fp4 0 in_fp4 2k
r_fp5 0 in_fp5 2k
r_fp6 high in_fp6 2k
r_fk kick in_fk 2k
r_en_bias high in_en_bias 2k
r_en_ring high in_en_ring 2k
r_n0 0 in_n0 2k
r_n1 0 in_n1 2k
r_n2 0 in_n2 2k
r_n3 0 in_n3 2k
xlines vdd 0 in_x0 in_x1 in_x2 in_x3 in_x4 in_y0 in_y1 in_y2 in_y3 in_y4 in_y5 in_y6 in_y7 in_band0 in_band1 in_band2 in_band3 in_fib0 in_fib1 in_fib2 in_fib3 in_fib4 in_fib5 in_fib6 in_fit0 in_fit1 in_fit2 in_fit3 in_fit4 in_fit5 in_fit6 in_fit7 in_fit8 in_fit9 in_fit10 in_fit11 in_fit12 in_fit13 in_fit14 in_fit15 in_fit16 in_fit17 in_fit18 in_fit19 in_fit20 in_fit21 in_fit22 in_fit23 in_fit24 in_fit25 in_fit26 in_fit27 in_fit28 in_fit29 in_fit30 in_fit31 in_fit32 in_fit33 in_fit34 in_fit35 in_fit36 in_fit37 in_fit38 in_fit39 in_fit40 in_fit41 in_fit42 in_fit43 in_fit44 in_fit45 in_fit46 in_fit47 in_fit48 in_fit49 in_fit50 in_fit51 in_fit52 in_fit53 in_fit54 in_fit55 in_fit56 in_fit57 in_fit58 in_fit59 in_fit60 in_fit61 in_fit62 in_fp0 in_fp1 in_fp2 in_fp3 in_fp4 in_fp5 in_fp6 in_fk in_en_bias in_en_ring in_n0 in_n1 in_n2 in_n3 x0 x1 x2 x3 x4 y0 y1 y2 y3 y4 y5 y6 y7 band0 band1 band2 band3 fib0 fib1 fib2 fib3 fib4 fib5 fib6 fit0 fit1 fit2 fit3 fit4 fit5 fit6 fit7 fit8 fit9 fit10 fit11 fit12 fit13 fit14 fit15 fit16 fit17 fit18 fit19 fit20 fit21 fit22 fit23 fit24 fit25 fit26 fit27 fit28 fit29 fit30 fit31 fit32 fit33 fit34 fit35 fit36 fit37 fit38 fit39 fit40 fit41 fit42 fit43 fit44 fit45 fit46 fit47 fit48 fit49 fit50 fit51 fit52 fit53 fit54 fit55 fit56 fit57 fit58 fit59 fit60 fit61 fit62 fp0 fp1 fp2 fp3 fp4 fp5 fp6 fk en_bias_line en_ring_line n0_line n1_line n2_line n3_line vmc_linedrv

* Keep the time step at its bound
* The truncation limit is set so loose that every step is 20 ps and every run takes the same grid. At
* trtol=50 the fast edges of ff_cold still cut a step to about 17.4 ps now and then, at a different instant
* in each run, and the edge lanes of one run then disagreed by up to 0.9 units.
.options trtol=1e4 klu
.tran 20p {4.4 * t_ring}

.control
set wr_singlescale
set wr_vecnames

* Run each code from the same start
* Each code gets a run of its own from the same initial state. The runs then take nearly the same time steps,
* so the simulator's own period error (about 1.3 ps at this step) cancels between them, where a kick is about
* 0.2 ps. Stepping the code inside one run moved the result by up to 0.3 units with the switching instant.
run
let supply = v(vdd)[0]
wrdata kick_127_1.txt v(ring) v(xdco.n1) v(xdco.n2) v(xdco.n3) v(xdco.n4) v(fk) v(fib0) v(fib1) v(fib2) v(fib3) v(fib4) v(fib5) v(fib6) v(fit0)

* Carry to fine_i = 128
alter vbinary dc = 0
alter vgroup dc = $&supply
run
wrdata kick_128_1.txt v(ring) v(xdco.n1) v(xdco.n2) v(xdco.n3) v(xdco.n4) v(fk) v(fib0) v(fib1) v(fib2) v(fib3) v(fib4) v(fib5) v(fib6) v(fit0)

* Drop the kick
alter vkick dc = 0
run
wrdata kick_128_0.txt v(ring) v(xdco.n1) v(xdco.n2) v(xdco.n3) v(xdco.n4) v(fk) v(fib0) v(fib1) v(fib2) v(fib3) v(fib4) v(fib5) v(fib6) v(fit0)

* Drop the group for the reference step
alter vgroup dc = 0
run
wrdata kick_0_0.txt v(ring) v(xdco.n1) v(xdco.n2) v(xdco.n3) v(xdco.n4) v(fk) v(fib0) v(fib1) v(fib2) v(fib3) v(fib4) v(fib5) v(fib6) v(fit0)
.endc

.end
