* tiny: two-block top for the netlist rule tests

.subckt tiny VDD VSS EN OUT
xbias VDD VSS EN BIAS tiny_bias
xload VDD VSS BIAS EN OUT tiny_load
.ends tiny
