Logeven whole circuit: INL after element 0's calibration slot, and supply current

* The sequencer calibrates element 0 (built 1% high) in slot 0 while codes 3 and 4 alternate.
* In slot 1, after a half step, every code 0 to 7 is delivered, full-scale steps back to back.
* din is launched 0.5 ns after clk rises, as from a register on clk.

.param period_ns=50
.param T={period_ns*1n}
.include ../spice/logeven.spice
.include ../spice/dac_core.spice
.include ../spice/sequencer.spice
.include stim/dac.inc

vdd vdd 0 {vdd}
vrp vrp0 0 1.35
rrp vrp0 vrefp 50
vrn vrn0 0 0.45
rrn vrn0 vrefn 50
vib vibx 0 {vdd}
ibias vibx ibias 10u
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n {T/2-0.2n} {T})
rclk clk_s clk 50

xdac vdd 0 clk rst_n din0 din1 din2 din3 din4 din5 din6 vrefp vrefn ibias sump sumn outp outn ready logeven err0=0.01
cloadp outp 0 1p
cloadn outn 0 1p
cready ready 0 20f

* only what the measures read, to keep the run's memory small
.save v(outp) v(outn) v(sump) v(sumn) i(vdd)
* a 1 ns maximum step: 12% less time than 0.5 ns, and INL within 0.002 % FS at every corner (note:
* simulation cost of element_cal)
.tran 0.2n {run_cycles*T} 0 1n
.meas tran period_s param='T'
.meas tran first_cycle param='measure_first'
.meas tran cycles param='measure_cycles'

.control
set num_threads=1
run
let vint = v(outp)-v(sump)-v(outn)+v(sumn)
let idd = -i(vdd)
wrdata dac.txt vint idd
* batch mode would run the .tran card again after this block
quit
.endc

.end
