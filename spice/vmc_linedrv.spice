* Code-line drivers

* Group line driver
* A fine_i group line carries about 0.64 pF in the extracted stage: 0.52 pF of MIM, 128 units and 45 to 49 fF
* of wiring. Every fine and kick driver is sized for about the same mean delay (near 0.25 ns at ss_hot), rising
* and falling, so the lines of a carry move together.
.subckt vmc_linedrv_group in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ sized with XN1 for the output gates' 60 um within the delay
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58    $ with XN2 about 300 ohm into 0.64 pF at ss_hot
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=19.5 l=0.15 ad=5.655 as=5.655 pd=39.58 ps=39.58    $ wider than half of XP2 because the falling line was the slower edge
.ends

* Top binary bit driver
* fib6 and fp6 carry about 0.31 pF (121 um^2 of MIM, 64 units and 29 fF of wiring), half a group line.
.subckt vmc_linedrv_msb in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58    $ about half the group driver for half its load
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58    $ as XN2 of the group driver, scaled
.ends

* Middle binary bit driver
* fib4, fib5, fp4 and fp5 carry about 0.1 and 0.17 pF. The cell is sized for fib5, whose 32 units weigh twice
* those of fib4, and fib4 then settles about 50 ps sooner.
.subckt vmc_linedrv_mid in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58    $ a quarter of the group driver for 0.17 pF
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38    $ as XN2 of the group driver, scaled
.ends

* Small line driver
* fib0 to fib3, fp0 to fp3 and fk have no MIM decoupling and carry under 20 fF, so minimum devices settle them
* within about 0.2 ns.
.subckt vmc_linedrv_small in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum width
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ minimum width
.ends

* Static line driver
* x, y, band, the enables and the ratio bits change only during the search. The largest load is band3 on the
* gates of five band switches, about 0.25 pF.
.subckt vmc_linedrv_static in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ about 2 kohm into band3, settled within a few ns
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* Driver bank
* Every control line of the core, one driver a line, input at the logic's port and output on the line
.subckt vmc_linedrv vdd vss x0 x1 x2 x3 x4 y0 y1 y2 y3 y4 y5 y6 y7 band0 band1 band2 band3 fib0 fib1 fib2 fib3 fib4 fib5 fib6 fit0 fit1 fit2 fit3 fit4 fit5 fit6 fit7 fit8 fit9 fit10 fit11 fit12 fit13 fit14 fit15 fit16 fit17 fit18 fit19 fit20 fit21 fit22 fit23 fit24 fit25 fit26 fit27 fit28 fit29 fit30 fit31 fit32 fit33 fit34 fit35 fit36 fit37 fit38 fit39 fit40 fit41 fit42 fit43 fit44 fit45 fit46 fit47 fit48 fit49 fit50 fit51 fit52 fit53 fit54 fit55 fit56 fit57 fit58 fit59 fit60 fit61 fit62 fp0 fp1 fp2 fp3 fp4 fp5 fp6 fk en_bias en_ring n0 n1 n2 n3 x0_line x1_line x2_line x3_line x4_line y0_line y1_line y2_line y3_line y4_line y5_line y6_line y7_line band0_line band1_line band2_line band3_line fib0_line fib1_line fib2_line fib3_line fib4_line fib5_line fib6_line fit0_line fit1_line fit2_line fit3_line fit4_line fit5_line fit6_line fit7_line fit8_line fit9_line fit10_line fit11_line fit12_line fit13_line fit14_line fit15_line fit16_line fit17_line fit18_line fit19_line fit20_line fit21_line fit22_line fit23_line fit24_line fit25_line fit26_line fit27_line fit28_line fit29_line fit30_line fit31_line fit32_line fit33_line fit34_line fit35_line fit36_line fit37_line fit38_line fit39_line fit40_line fit41_line fit42_line fit43_line fit44_line fit45_line fit46_line fit47_line fit48_line fit49_line fit50_line fit51_line fit52_line fit53_line fit54_line fit55_line fit56_line fit57_line fit58_line fit59_line fit60_line fit61_line fit62_line fp0_line fp1_line fp2_line fp3_line fp4_line fp5_line fp6_line fk_line en_bias_line en_ring_line n0_line n1_line n2_line n3_line
* Static lines
Xx0 x0 x0_line vdd vss vmc_linedrv_static
Xx1 x1 x1_line vdd vss vmc_linedrv_static
Xx2 x2 x2_line vdd vss vmc_linedrv_static
Xx3 x3 x3_line vdd vss vmc_linedrv_static
Xx4 x4 x4_line vdd vss vmc_linedrv_static
Xy0 y0 y0_line vdd vss vmc_linedrv_static
Xy1 y1 y1_line vdd vss vmc_linedrv_static
Xy2 y2 y2_line vdd vss vmc_linedrv_static
Xy3 y3 y3_line vdd vss vmc_linedrv_static
Xy4 y4 y4_line vdd vss vmc_linedrv_static
Xy5 y5 y5_line vdd vss vmc_linedrv_static
Xy6 y6 y6_line vdd vss vmc_linedrv_static
Xy7 y7 y7_line vdd vss vmc_linedrv_static
Xband0 band0 band0_line vdd vss vmc_linedrv_static
Xband1 band1 band1_line vdd vss vmc_linedrv_static
Xband2 band2 band2_line vdd vss vmc_linedrv_static
Xband3 band3 band3_line vdd vss vmc_linedrv_static
Xen_bias en_bias en_bias_line vdd vss vmc_linedrv_static
Xen_ring en_ring en_ring_line vdd vss vmc_linedrv_static
Xn0 n0 n0_line vdd vss vmc_linedrv_static
Xn1 n1 n1_line vdd vss vmc_linedrv_static
Xn2 n2 n2_line vdd vss vmc_linedrv_static
Xn3 n3 n3_line vdd vss vmc_linedrv_static
* fine_i binary bits
Xfib0 fib0 fib0_line vdd vss vmc_linedrv_small
Xfib1 fib1 fib1_line vdd vss vmc_linedrv_small
Xfib2 fib2 fib2_line vdd vss vmc_linedrv_small
Xfib3 fib3 fib3_line vdd vss vmc_linedrv_small
Xfib4 fib4 fib4_line vdd vss vmc_linedrv_mid
Xfib5 fib5 fib5_line vdd vss vmc_linedrv_mid
Xfib6 fib6 fib6_line vdd vss vmc_linedrv_msb
* fine_i groups
Xfit0 fit0 fit0_line vdd vss vmc_linedrv_group
Xfit1 fit1 fit1_line vdd vss vmc_linedrv_group
Xfit2 fit2 fit2_line vdd vss vmc_linedrv_group
Xfit3 fit3 fit3_line vdd vss vmc_linedrv_group
Xfit4 fit4 fit4_line vdd vss vmc_linedrv_group
Xfit5 fit5 fit5_line vdd vss vmc_linedrv_group
Xfit6 fit6 fit6_line vdd vss vmc_linedrv_group
Xfit7 fit7 fit7_line vdd vss vmc_linedrv_group
Xfit8 fit8 fit8_line vdd vss vmc_linedrv_group
Xfit9 fit9 fit9_line vdd vss vmc_linedrv_group
Xfit10 fit10 fit10_line vdd vss vmc_linedrv_group
Xfit11 fit11 fit11_line vdd vss vmc_linedrv_group
Xfit12 fit12 fit12_line vdd vss vmc_linedrv_group
Xfit13 fit13 fit13_line vdd vss vmc_linedrv_group
Xfit14 fit14 fit14_line vdd vss vmc_linedrv_group
Xfit15 fit15 fit15_line vdd vss vmc_linedrv_group
Xfit16 fit16 fit16_line vdd vss vmc_linedrv_group
Xfit17 fit17 fit17_line vdd vss vmc_linedrv_group
Xfit18 fit18 fit18_line vdd vss vmc_linedrv_group
Xfit19 fit19 fit19_line vdd vss vmc_linedrv_group
Xfit20 fit20 fit20_line vdd vss vmc_linedrv_group
Xfit21 fit21 fit21_line vdd vss vmc_linedrv_group
Xfit22 fit22 fit22_line vdd vss vmc_linedrv_group
Xfit23 fit23 fit23_line vdd vss vmc_linedrv_group
Xfit24 fit24 fit24_line vdd vss vmc_linedrv_group
Xfit25 fit25 fit25_line vdd vss vmc_linedrv_group
Xfit26 fit26 fit26_line vdd vss vmc_linedrv_group
Xfit27 fit27 fit27_line vdd vss vmc_linedrv_group
Xfit28 fit28 fit28_line vdd vss vmc_linedrv_group
Xfit29 fit29 fit29_line vdd vss vmc_linedrv_group
Xfit30 fit30 fit30_line vdd vss vmc_linedrv_group
Xfit31 fit31 fit31_line vdd vss vmc_linedrv_group
Xfit32 fit32 fit32_line vdd vss vmc_linedrv_group
Xfit33 fit33 fit33_line vdd vss vmc_linedrv_group
Xfit34 fit34 fit34_line vdd vss vmc_linedrv_group
Xfit35 fit35 fit35_line vdd vss vmc_linedrv_group
Xfit36 fit36 fit36_line vdd vss vmc_linedrv_group
Xfit37 fit37 fit37_line vdd vss vmc_linedrv_group
Xfit38 fit38 fit38_line vdd vss vmc_linedrv_group
Xfit39 fit39 fit39_line vdd vss vmc_linedrv_group
Xfit40 fit40 fit40_line vdd vss vmc_linedrv_group
Xfit41 fit41 fit41_line vdd vss vmc_linedrv_group
Xfit42 fit42 fit42_line vdd vss vmc_linedrv_group
Xfit43 fit43 fit43_line vdd vss vmc_linedrv_group
Xfit44 fit44 fit44_line vdd vss vmc_linedrv_group
Xfit45 fit45 fit45_line vdd vss vmc_linedrv_group
Xfit46 fit46 fit46_line vdd vss vmc_linedrv_group
Xfit47 fit47 fit47_line vdd vss vmc_linedrv_group
Xfit48 fit48 fit48_line vdd vss vmc_linedrv_group
Xfit49 fit49 fit49_line vdd vss vmc_linedrv_group
Xfit50 fit50 fit50_line vdd vss vmc_linedrv_group
Xfit51 fit51 fit51_line vdd vss vmc_linedrv_group
Xfit52 fit52 fit52_line vdd vss vmc_linedrv_group
Xfit53 fit53 fit53_line vdd vss vmc_linedrv_group
Xfit54 fit54 fit54_line vdd vss vmc_linedrv_group
Xfit55 fit55 fit55_line vdd vss vmc_linedrv_group
Xfit56 fit56 fit56_line vdd vss vmc_linedrv_group
Xfit57 fit57 fit57_line vdd vss vmc_linedrv_group
Xfit58 fit58 fit58_line vdd vss vmc_linedrv_group
Xfit59 fit59 fit59_line vdd vss vmc_linedrv_group
Xfit60 fit60 fit60_line vdd vss vmc_linedrv_group
Xfit61 fit61 fit61_line vdd vss vmc_linedrv_group
Xfit62 fit62 fit62_line vdd vss vmc_linedrv_group
* fine_p bits and the kick
Xfp0 fp0 fp0_line vdd vss vmc_linedrv_small
Xfp1 fp1 fp1_line vdd vss vmc_linedrv_small
Xfp2 fp2 fp2_line vdd vss vmc_linedrv_small
Xfp3 fp3 fp3_line vdd vss vmc_linedrv_small
Xfp4 fp4 fp4_line vdd vss vmc_linedrv_mid
Xfp5 fp5 fp5_line vdd vss vmc_linedrv_mid
Xfp6 fp6 fp6_line vdd vss vmc_linedrv_msb
Xfk fk fk_line vdd vss vmc_linedrv_small
.ends
