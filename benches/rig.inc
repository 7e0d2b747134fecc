* Shared testbench parts: supply, references, bias current and clock, and the blocks that every
* element bench needs around its elements. Signals enter through 50 ohm with 0.2 ns edges.

* The cells around the element. A configuration that lists them as cells supplies its own copies
* in their place; signoff/element.toml lists the drawn element alone and takes these.
.include ../spice/element_ctl.spice
.include ../spice/element_caps.spice
.include ../spice/calref.spice
.include ../spice/sumamp.spice
.include ../spice/bias.spice
.include ../spice/clkgen.spice

* a deck that ramps the supply or delays the clock sets ramp and clk_start after this file
.param ramp=0 clk_start=0
vdd vdd 0 pwl(0 {ramp>0 ? 0 : vdd} {max(ramp,1e-12)} {vdd})
vrp vrp0 0 1.35
rrp vrp0 vrefp 50
vrn vrn0 0 0.45
rrn vrn0 vrefn 50
vib vibx 0 {vdd}
ibias vibx ibias 10u
vclk clk_s 0 pulse(0 {vdd} {clk_start} 0.2n 0.2n {T/2-0.2n} {T})
rclk clk_s clk 50

xclk clk p1 p1b p1e p1eb p2 p2b p7 dclk vdd 0 clkgen
xbias ibias vrefp vrefn vcm ibsum ibc0 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdd 0 bias
xrstb rst_n 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2
xrst rst_n 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
xref calp caln vrefp vrefn p1 p1b p1e p1eb p2 p2b vdd 0 calref
xsum busp busn sump sumn outp outn vrefn vcm ibsum p1 p1b p1e p1eb p2 p2b rst rstb vdd 0 sumamp
cloadp outp 0 1p
cloadn outn 0 1p
cwbusp busp 0 50f
cwbusn busn 0 50f

* MODE LAUNCH
* cal and d change on dclk and reach element_ctl through buf_2, as the sequencer's outputs do, so a
* mode change lands early in phase 1 at every corner. The stimulus sets next in phase 2 of the cycle
* before. The register is a sampling switch that passes next while dclk is high, with about 0.3 ns to
* mid-swing, like the sequencer's model in the whole-circuit benches. A kit flop here made element_cal
* 30% slower.
.subckt launch next out dclk vdd
sreg next held dclk 0 launchreg
creg held 0 10f
xbuf held 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.model launchreg sw vt={0.5*vdd} vh=0.05 ron=40k roff=1e12
.ends launch

* ONE ELEMENT WITH ITS SWITCH LOGIC
.subckt slice cal d rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ib vdd vss err=0
xctl cal d rstb p1 p1b p2 p2b p7 s3 s3b s45 s45b s6 s6b s7 s7b dhi dhib dlo dlob cv cvb cd cdb cx cxb ro rob mu mub vdd vss element_ctl
xcap tp tn bp bn cp cn element_caps err={err}
* top-plate wires to element_caps run outside the drawn element, 8 fF each
cwtp tp vss 8f
cwtn tn vss 8f
xel tp tn bp bn cp cn busp busn calp caln vrefp vrefn vcm ib p1 p1b p2 p2b
+ s3 s3b s45 s45b s6 s6b s7 s7b dhi dhib dlo dlob cv cvb cd cdb cx cxb ro rob mu mub vdd vss element
.ends slice

* SIX MORE ELEMENTS' CAPACITORS ON THE DAC BUS
* bottom plates on vrefn and C_CAL plates on vcm, so the summing node carries the full array
.subckt array6 busp busn vrefn vcm
xa1 busp busn vrefn vrefn vcm vcm element_caps
xa2 busp busn vrefn vrefn vcm vcm element_caps
xa3 busp busn vrefn vrefn vcm vcm element_caps
xa4 busp busn vrefn vrefn vcm vcm element_caps
xa5 busp busn vrefn vrefn vcm vcm element_caps
xa6 busp busn vrefn vrefn vcm vcm element_caps
.ends array6
xarray busp busn vrefn vcm array6
