* Ring supply header

.subckt vmc_header vdd vss vbp en vring

* Invert the enable
XPI enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ static inverter, minimum size
XNI enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Pass vbp to the filter while enabled
XGN mid en vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ vbp sits near 0.6 V, so the nfet alone passes it
XGP mid enb vbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ matches XGN, so mid follows vbp at every corner

* Park mid at vdd while disabled
* The bypass is closed while en is low, so the gate follows mid. A park device on the gate itself would leak
* through the filter resistor while enabled (a 1 um by 0.15 um device holds the gate 9 mV above vbp at ss_hot).
* On mid its leakage goes into vbp.
XGU mid en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ stops the ring within tens of ns through the bypass

* Filter the bias noise
* The corner sits near 7 kHz, far below the loop bandwidth, so the supply part of the ring's phase noise falls
* by 27 dB or more from 300 kHz up. XH's own channel noise and XRF then set the floor. Note that .noise leaves
* out XRF's body noise, because the kit models the body as a behavioural resistor, so the noise estimate
* adds it beside every kit resistor.
* With en high at the operating point, the ring's start pulls vring about 40 mV below its operating value and
* the gate-drain coupling leaves the gate 0.5 mV low for the filter's time constant (about 20 us). A deck
* started that way runs up to 0.03 % faster than after a start from en, and does not drift measurably.
XRF mid gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=400      $ 2.9 Mohm at tt (2.5 to 3.4 Mohm over the corners)
XGC vdd gate vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=20 ad=17.4 as=17.4 pd=121 ps=121     $ 7.6 pF, sets the corner with XRF and holds the gate against 0.1 pF of gate-drain coupling

* Time the start-up bypass
* dly is held at vss while en is low and charges through XRD after en rises. fire is high until dly crosses
* the inverter threshold, 0.5 to 0.8 us after en rises over the corners. With en high at the operating point
* dly sits at vdd, so the bypass is open and the block starts settled.
XRD en dly vss sky130_fd_pr__res_xhigh_po w=0.35 l=52          $ 0.38 Mohm at tt, with XCD gives 0.6 us at tt
XCD vdd dly vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=41 ps=41      $ 2.5 pF, inverted over the whole ramp up to the threshold
XDR dly enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ empties XCD in tens of ns, so a short drop of en retriggers

* Square up the pulse
XLP late dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum size, draws its crowbar current only during the ramp
XLN late dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFP fireb late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum-size inverters
XFN fireb late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOP fire fireb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XON fire fireb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Bypass the filter resistor during the pulse and while disabled
XBN gate fire mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 1 um settled 0.1 us later at ss_hot, 2 um leaves about 0.15 mV of injected charge on the gate
XBP gate fireb mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ passes the gate while it is still near vdd

* Starving device in triode
XH vring gate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.15 ad=92.8 as=92.8 pd=641 ps=641    $ 0.15 V drop at 5.5 mA with 1.2 V on its gate at tt

* Decoupling
XDCA vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=201 ps=201          $ 17 pF each at the longest L the kit bins, 34 pF keeps the ripple near 50 mV an edge
XDCB vss vring vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=201 ps=201
CW vring vss 20f   $ wire estimate
.ends
