* The cells of bench div
* vmc_outbuf
* vmc_div
* sky130_fd_sc_hd__inv_2
.subckt vmc_outbuf in out vdd vss
.ends
