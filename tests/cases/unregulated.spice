* Cell whose output is tied to the supply, so that no operating point regulates
.subckt rfc_ldo vdd vss vref vout vsense
* divider of the cell's ratio from bench.inc, so that fb sits at the supply
* times the ratio, away from vref
rtop vsense fb {280k*(1 - ratio)}
rbottom fb vss {280k*ratio}
rpass vdd vout 1
.ends rfc_ldo
