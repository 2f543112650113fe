* The cells of bench bias
* vmc_stage, extracted by Magic
* vmc_bias
.subckt vmc_bias vdd vss en vbp
.ends
