Logeven supply ripple: delivered charge with a 100 mVpp, 1 MHz square wave on vdd

* One sequencer drives three copies of the analog core. Copy 0 runs on a clean supply; copies 1 and 2
* see the square wave with its edges 1 ns before S1 and S8 open and 1 ns before S2 opens, the two
* sampling instants. Each cycle's charge is compared with copy 0's.
* The sequencer and its buffers run on the clean supply.

.param period_ns=50
.param T={period_ns*1n}
.param ripple=0.1
.include ../spice/dac_core.spice
.include ../spice/sequencer.spice
* the cells of the analog core other than the element, for a run that is given the element alone; a
* configuration that lists them as cells supplies its own copies in their place
.include ../spice/element_ctl.spice
.include ../spice/element_caps.spice
.include ../spice/calref.spice
.include ../spice/sumamp.spice
.include ../spice/bias.spice
.include ../spice/clkgen.spice
.include stim/ripple.inc
* the same paired-switch and input-pair errors, 3 sigma apart, in every copy (tools/mismatch.py)
.include stim/mismatch_ripple.inc

vdd vdd0 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {T/2-0.2n} {T})
xseq dclk0 clk0 rst_n din0 din1 din2 din3 din4 din5 din6 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7
+ d0 d1 d2 d3 d4 d5 d6 d7 ready vdd0 0 sequencer
cready ready 0 20f

* COPY 0
vrp0 vrp0x 0 1.35
rrp0 vrp0x vrefp0 50
vrn0 vrn0x 0 0.45
rrn0 vrn0x vrefn0 50
vib0 vib0x 0 {vdd}
ibias0 vib0x ibias0 10u
rclk0 clk_s clk0 50
xcore0 vdd0 0 clk0 rst_n vrefp0 vrefn0 ibias0 sump0 sumn0 outp0 outn0 dclk0
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 d0 d1 d2 d3 d4 d5 d6 d7 dac_core
cloadp0 outp0 0 1p
cloadn0 outn0 0 1p

* COPY 1
vdd1 vdd1 0 pulse({vdd-ripple/2} {vdd+ripple/2} 20.5n 2n 2n {0.5u-2n} 1u)
vrp1 vrp1x 0 1.35
rrp1 vrp1x vrefp1 50
vrn1 vrn1x 0 0.45
rrn1 vrn1x vrefn1 50
vib1 vib1x 0 {vdd}
ibias1 vib1x ibias1 10u
rclk1 clk_s clk1 50
xcore1 vdd1 0 clk1 rst_n vrefp1 vrefn1 ibias1 sump1 sumn1 outp1 outn1 dclk1
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 d0 d1 d2 d3 d4 d5 d6 d7 dac_core
cloadp1 outp1 0 1p
cloadn1 outn1 0 1p

* COPY 2
vdd2 vdd2 0 pulse({vdd-ripple/2} {vdd+ripple/2} 47.5n 2n 2n {0.5u-2n} 1u)
vrp2 vrp2x 0 1.35
rrp2 vrp2x vrefp2 50
vrn2 vrn2x 0 0.45
rrn2 vrn2x vrefn2 50
vib2 vib2x 0 {vdd}
ibias2 vib2x ibias2 10u
rclk2 clk_s clk2 50
xcore2 vdd2 0 clk2 rst_n vrefp2 vrefn2 ibias2 sump2 sumn2 outp2 outn2 dclk2
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 d0 d1 d2 d3 d4 d5 d6 d7 dac_core
cloadp2 outp2 0 1p
cloadn2 outn2 0 1p

* only what the measures read, to keep the run's memory small
.save v(outp0) v(outn0) v(sump0) v(sumn0) v(outp1) v(outn1) v(sump1) v(sumn1) v(outp2) v(outn2) v(sump2) v(sumn2)
.tran 0.2n {run_cycles*T} 0 0.5n
.meas tran period_s param='T'
.meas tran first_cycle param='measure_first'
.meas tran cycles param='measure_cycles'

.control
set num_threads=1
run
let vint0 = v(outp0)-v(sump0)-v(outn0)+v(sumn0)
let vint1 = v(outp1)-v(sump1)-v(outn1)+v(sumn1)
let vint2 = v(outp2)-v(sump2)-v(outn2)+v(sumn2)
wrdata ripple.txt vint0 vint1 vint2
* batch mode would run the .tran card again after this block
quit
.endc

.end
