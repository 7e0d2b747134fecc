* A switch pair built from a parameterized gate, and an input pair with fingers

.subckt gate a b en enb vdd vss wn=1 wp=1
xn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29}
xp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp}
+ l=0.15
.ends gate

.subckt pair inp inn outp outn en enb ref vdd vss
xsp outp ref en enb vdd vss gate wn=2 wp=4
xsn outn ref en enb vdd vss gate wn=2 wp=4
xm1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 $ input pair
xm2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w = 10 l = 0.5 nf=2
xtail tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
.ends pair
