* Code-line drivers

* Group line driver
* A 128-unit group line carries about 0.64 pF (MIM decoupling, varactors and wiring), so 90 % within 1 ns at
* ss_hot asks for under about 500 ohm at the output.
.subckt vmc_linedrv_group in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58     $ fan-out 5 into the output stage
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58    $ about 400 ohm at ss_hot into 0.64 pF
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
.ends

* Top binary bit driver
* fb6 and fp6 carry about 0.31 pF.
.subckt vmc_linedrv_msb in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ half the group driver for half its load
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends

* Middle binary bit driver
* fb4, fb5, fp4 and fp5 carry 0.1 to 0.2 pF.
.subckt vmc_linedrv_mid in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58     $ sized for fb5, 0.2 pF
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends

* Small line driver
* The low bits and the kick cell have no MIM decoupling and carry under 50 fF.
.subckt vmc_linedrv_small in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends
