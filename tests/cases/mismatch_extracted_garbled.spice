* An extraction with a finger whose drain and gate nets have run together

.subckt pair inp inn outp outn en enb ref vdd vss
X0 outp en ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 ref enb outp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X2 outn en ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X3 outn enb ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X4 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X5 tailinp dp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X6 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X7 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
.ends
