* The cells of bench stage
* vmc_stage, extracted by Magic
.subckt vmc_stage in out vring vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends vmc_stage
