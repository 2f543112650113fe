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
rband0 s_band0 band0 100
rband1 s_band1 band1 100
rband2 s_band2 band2 100
rband3 0 band3 100

* Hold the other static lines through 100 ohm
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
r_fp6 high fp6 100
r_y6 0 y6 100
r_y7 0 y7 100
r_fit1 0 fit1 100
r_fit2 0 fit2 100
r_fit3 0 fit3 100
r_fit4 0 fit4 100
r_fit5 0 fit5 100
r_fit6 0 fit6 100
r_fit7 0 fit7 100
r_fit8 0 fit8 100
r_fit9 0 fit9 100
r_fit10 0 fit10 100
r_fit11 0 fit11 100
r_fit12 0 fit12 100
r_fit13 0 fit13 100
r_fit14 0 fit14 100
r_fit15 0 fit15 100
r_fit16 0 fit16 100
r_fit17 0 fit17 100
r_fit18 0 fit18 100
r_fit19 0 fit19 100
r_fit20 0 fit20 100
r_fit21 0 fit21 100
r_fit22 0 fit22 100
r_fit23 0 fit23 100
r_fit24 0 fit24 100
r_fit25 0 fit25 100
r_fit26 0 fit26 100
r_fit27 0 fit27 100
r_fit28 0 fit28 100
r_fit29 0 fit29 100
r_fit30 0 fit30 100
r_fit31 0 fit31 100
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
r_fp0 0 fp0 100
r_fp1 0 fp1 100
r_fp2 0 fp2 100
r_fp3 0 fp3 100
r_fp4 0 fp4 100
r_fp5 0 fp5 100

* Set fine_i = 127 and fine_k = 1 for the first run
vbinary binary 0 {vdd}
vgroup group 0 0
vkick kick 0 {vdd}

* Drive the stepped lines through kit buffers
* Each line takes the smallest buffer whose max_capacitance in the library covers it, as synthesis would
* choose: buf_1 up to 0.13 pF, buf_2 for fib5 and fib6 with their MIM capacitors, buf_8 for a group line
* (0.52 pF of MIM and 128 units). The driver's impedance sets how far each line follows the ring node
* through its varactors, so it moves the group against the binary bits.
xbk kick 0 0 vdd vdd fk sky130_fd_sc_hd__buf_1
xbb0 binary 0 0 vdd vdd fib0 sky130_fd_sc_hd__buf_1
xbb1 binary 0 0 vdd vdd fib1 sky130_fd_sc_hd__buf_1
xbb2 binary 0 0 vdd vdd fib2 sky130_fd_sc_hd__buf_1
xbb3 binary 0 0 vdd vdd fib3 sky130_fd_sc_hd__buf_1
xbb4 binary 0 0 vdd vdd fib4 sky130_fd_sc_hd__buf_1
xbb5 binary 0 0 vdd vdd fib5 sky130_fd_sc_hd__buf_2
xbb6 binary 0 0 vdd vdd fib6 sky130_fd_sc_hd__buf_2
xbg group 0 0 vdd vdd fit0 sky130_fd_sc_hd__buf_8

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
