* A netlist cut short: the gate's size is an unfinished expression and the cell has no .ends

.subckt pair inp inn vdd
xm1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w={10*(} l=0.5
xm2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
