* The cells of bench bias
* vmc_stage, extracted by Magic
.subckt vmc_stage in out vring vdd vss
.ends vmc_stage
* vmc_bias
.subckt vmc_bias vdd vss en vbp
.ends vmc_bias
