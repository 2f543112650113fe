* Ring stage with tri-state column

* Tri-state cell with its select decode
* The decode runs from vdd because x and y come from kit buffers; the inverter itself runs from vring.
.subckt vmc_stage_tristate in out vring vdd vss x y
XDA selb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ static decode, minimum size
XDB selb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDC selb x dmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDD dmid y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDE sel selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDF sel selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTP ptop in vring vring sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98     $ W3p, beta 3.2/48 by width, fitted 0.025 to 0.028 with the stack on the extracted ring
XTQ out selb ptop vring sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.4 ps=13.4    $ enable twice W3 so the stack follows W3
XTM out sel nbot vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98       $ enable twice W3n
XTN nbot in vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78         $ W3n, half of W3p for equal edges
.ends

.subckt vmc_stage in out vring vdd vss x y0 y1 y2 y3 y4 y5 y6 y7 band0 band1 band2 band3 fb0 fb1 fb2 fb3 fb4 fb5 fb6 fk ft0 ft1 ft2 ft3 ft4 ft5 ft6 ft7 ft8 ft9 ft10 ft11 ft12

* Main inverter
XMP out in vring vring sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=96.6 ps=96.6   $ band 0 must pass 650 MHz at ss_hot, so minimum L
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6       $ half of WP for equal edges

* Tri-state column
XT0 in out vring vdd vss x y0 vmc_stage_tristate
XT1 in out vring vdd vss x y1 vmc_stage_tristate
XT2 in out vring vdd vss x y2 vmc_stage_tristate
XT3 in out vring vdd vss x y3 vmc_stage_tristate
XT4 in out vring vdd vss x y4 vmc_stage_tristate
XT5 in out vring vdd vss x y5 vmc_stage_tristate
XT6 in out vring vdd vss x y6 vmc_stage_tristate
XT7 in out vring vdd vss x y7 vmc_stage_tristate

* Band capacitors, binary, each behind its switch
* Each switch keeps R_on C near a tenth of the slowest band's stage delay, and scales with its capacitor.
XBS0 out band0 bot0 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6      $ 60 ohm against about 0.2 pF effective
XBC0 vss bot0 vss vss sky130_fd_pr__nfet_01v8 w=18 l=2 ad=5.22 as=5.22 pd=36.6 ps=36.6          $ MOS capacitor, one band step
XBS1 out band1 bot1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ switch and capacitor double with each bit, so R_on C is the same
XBC1 vss bot1 vss vss sky130_fd_pr__nfet_01v8 w=36 l=2 ad=10.4 as=10.4 pd=72.6 ps=72.6
XBS2 out band2 bot2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XBC2 vss bot2 vss vss sky130_fd_pr__nfet_01v8 w=72 l=2 ad=20.9 as=20.9 pd=145 ps=145
XBS3 out band3 bot3 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XBC3 vss bot3 vss vss sky130_fd_pr__nfet_01v8 w=144 l=2 ad=41.8 as=41.8 pd=289 ps=289

* Fine units, binary
* A unit is a minimum PMOS whose channel forms only while its control line is high, so it adds about 0.33 fF over the swing.
XFB0 fb0 out fb0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ one unit
XFB1 fb1 out fb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ binary weights, each twice the width of the bit below
XFB2 fb2 out fb2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XFB3 fb3 out fb3 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XFB4 fb4 out fb4 vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14 ps=14
XFB5 fb5 out fb5 vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.9 as=3.9 pd=27.5 ps=27.5
XFB6 fb6 out fb6 vdd sky130_fd_pr__pfet_01v8 w=26.88 l=0.15 ad=7.8 as=7.8 pd=54.3 ps=54.3

* Final-gear kick cell, four units and a trim
* The loop delay of three reference cycles, more than the kick, sets the final gear's bandwidth.
* The device is 0.12 um wider than four units, because at 1.68 um the kick read 2.04 units at tt and 1.97 at
* 3 sigma over mismatch behind the core's drivers, under the kick rows' lower bound of 2.
XFK fk out fk vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18   $ kicks about 2.2 units either side of its mean, because three reach about 30 ps of limit cycle at ss_hot in the loop model

* Fine groups of 128 units, thermometer
* Each group is 128 one-unit devices side by side less 0.19 um (about 0.45 units), because at the full 53.76 um
* the step from fine_i 127 to 128 read 1.45 units at tt where one is right.
XFT0 ft0 out ft0 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT1 ft1 out ft1 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT2 ft2 out ft2 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT3 ft3 out ft3 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT4 ft4 out ft4 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT5 ft5 out ft5 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT6 ft6 out ft6 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT7 ft7 out ft7 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT8 ft8 out ft8 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT9 ft9 out ft9 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT10 ft10 out ft10 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT11 ft11 out ft11 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7
XFT12 ft12 out ft12 vdd sky130_fd_pr__pfet_01v8 w=53.57 l=0.15 ad=15.54 as=15.54 pd=107.7 ps=107.7

* Fine line decoupling
* A fine unit's channel charge flows through its control line every ring cycle. Without a local capacitor the
* line follows the ring through the varactor and the unit's capacitance depends on whatever drives the line, so
* each line of 16 units or more carries a MIM capacitor of about eight times its varactors, drawn over them.
* The top plates are on vss, so one met4 sheet covers every tile and each line's plate is its own met3.
XDB4 vss fb4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6      $ about 80 fF against 16 units (about 10 fF peak)
XDB5 vss fb5 sky130_fd_pr__cap_mim_m3_1 w=8 l=8      $ about 0.14 pF against 32 units
XDB6 vss fb6 sky130_fd_pr__cap_mim_m3_1 w=11 l=11    $ about 0.25 pF against 64 units
XDT0 vss ft0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ about 0.52 pF against a group of 128 units (about 65 fF peak)
XDT1 vss ft1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group
XDT2 vss ft2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group
XDT3 vss ft3 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group
XDT4 vss ft4 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group
XDT5 vss ft5 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group
XDT6 vss ft6 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group
XDT7 vss ft7 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group
XDT8 vss ft8 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group
XDT9 vss ft9 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group
XDT10 vss ft10 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group
XDT11 vss ft11 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group
XDT12 vss ft12 sky130_fd_pr__cap_mim_m3_1 w=16 l=16    $ as XDT0, one a group

.ends
