* The n half's input device has one finger more than the p half's

.subckt pair inp inn vdd
xm1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2
xm2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=3
.ends pair
