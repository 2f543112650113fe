* The cells of bench stage
* vmc_stage, extracted by Magic
.subckt vmc_stage in out vring vdd vss
.ends
