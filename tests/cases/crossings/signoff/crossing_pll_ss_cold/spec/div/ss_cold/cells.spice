* The cells of bench div
* vmc_outbuf
.subckt vmc_outbuf in out vdd vss
.ends vmc_outbuf
* vmc_div
.subckt vmc_tspc_dff d clk q vdd vss
.ends vmc_tspc_dff
.subckt vmc_div in out vdd vss
X1 in clk q vdd vss vmc_tspc_dff
.ends vmc_div
* sky130_fd_sc_hd__inv_2
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends
