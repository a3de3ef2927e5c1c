* written by godwit netlist --kit sky130 from the sizing.json beside it
.param vout_nom=1.4 vref_nom=0.466667 ratio=0.333333333
