* Analog top level: eight elements with their switch logic, C_REF, the summing integrator, bias and clocks.
* The sequencer's buffered register outputs arrive on cal0..cal7 and d0..d7.

.subckt dac_core vdd vss clk rst_n vrefp vrefn ibias sump sumn outp outn dclk
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 d0 d1 d2 d3 d4 d5 d6 d7 err0=0

* CLOCKS AND BIAS
xclk clk p1 p1b p1e p1eb p2 p2b p7 dclk vdd vss clkgen
xbias ibias vrefp vrefn vcm ibsum ibc0 ibc1 ibc2 ibc3 ibc4 ibc5 ibc6 ibc7 vdd vss bias

* RESET
xrstb rst_n vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2
xrst rst_n vss vss vdd vdd rst sky130_fd_sc_hd__inv_2

* ELEMENTS
xctl0 cal0 d0 rstb p1 p1b p2 p2b p7 s30 s3b0 s450 s45b0 s60 s6b0 s70 s7b0 dhi0 dhib0 dlo0 dlob0 cv0 cvb0 cd0 cdb0 cx0 cxb0 ro0 rob0 mu0 mub0 vdd vss element_ctl
xcap0 tp0 tn0 bp0 bn0 cp0 cn0 element_caps err={err0}
* top-plate wires to element_caps run outside the drawn element, 8 fF each
cwtp0 tp0 vss 8f
cwtn0 tn0 vss 8f
xel0 tp0 tn0 bp0 bn0 cp0 cn0 busp busn calp caln vrefp vrefn vcm ibc0 p1 p1b p2 p2b
+ s30 s3b0 s450 s45b0 s60 s6b0 s70 s7b0 dhi0 dhib0 dlo0 dlob0 cv0 cvb0 cd0 cdb0 cx0 cxb0 ro0 rob0 mu0 mub0 vdd vss element
xctl1 cal1 d1 rstb p1 p1b p2 p2b p7 s31 s3b1 s451 s45b1 s61 s6b1 s71 s7b1 dhi1 dhib1 dlo1 dlob1 cv1 cvb1 cd1 cdb1 cx1 cxb1 ro1 rob1 mu1 mub1 vdd vss element_ctl
xcap1 tp1 tn1 bp1 bn1 cp1 cn1 element_caps
cwtp1 tp1 vss 8f
cwtn1 tn1 vss 8f
xel1 tp1 tn1 bp1 bn1 cp1 cn1 busp busn calp caln vrefp vrefn vcm ibc1 p1 p1b p2 p2b
+ s31 s3b1 s451 s45b1 s61 s6b1 s71 s7b1 dhi1 dhib1 dlo1 dlob1 cv1 cvb1 cd1 cdb1 cx1 cxb1 ro1 rob1 mu1 mub1 vdd vss element
xctl2 cal2 d2 rstb p1 p1b p2 p2b p7 s32 s3b2 s452 s45b2 s62 s6b2 s72 s7b2 dhi2 dhib2 dlo2 dlob2 cv2 cvb2 cd2 cdb2 cx2 cxb2 ro2 rob2 mu2 mub2 vdd vss element_ctl
xcap2 tp2 tn2 bp2 bn2 cp2 cn2 element_caps
cwtp2 tp2 vss 8f
cwtn2 tn2 vss 8f
xel2 tp2 tn2 bp2 bn2 cp2 cn2 busp busn calp caln vrefp vrefn vcm ibc2 p1 p1b p2 p2b
+ s32 s3b2 s452 s45b2 s62 s6b2 s72 s7b2 dhi2 dhib2 dlo2 dlob2 cv2 cvb2 cd2 cdb2 cx2 cxb2 ro2 rob2 mu2 mub2 vdd vss element
xctl3 cal3 d3 rstb p1 p1b p2 p2b p7 s33 s3b3 s453 s45b3 s63 s6b3 s73 s7b3 dhi3 dhib3 dlo3 dlob3 cv3 cvb3 cd3 cdb3 cx3 cxb3 ro3 rob3 mu3 mub3 vdd vss element_ctl
xcap3 tp3 tn3 bp3 bn3 cp3 cn3 element_caps
cwtp3 tp3 vss 8f
cwtn3 tn3 vss 8f
xel3 tp3 tn3 bp3 bn3 cp3 cn3 busp busn calp caln vrefp vrefn vcm ibc3 p1 p1b p2 p2b
+ s33 s3b3 s453 s45b3 s63 s6b3 s73 s7b3 dhi3 dhib3 dlo3 dlob3 cv3 cvb3 cd3 cdb3 cx3 cxb3 ro3 rob3 mu3 mub3 vdd vss element
xctl4 cal4 d4 rstb p1 p1b p2 p2b p7 s34 s3b4 s454 s45b4 s64 s6b4 s74 s7b4 dhi4 dhib4 dlo4 dlob4 cv4 cvb4 cd4 cdb4 cx4 cxb4 ro4 rob4 mu4 mub4 vdd vss element_ctl
xcap4 tp4 tn4 bp4 bn4 cp4 cn4 element_caps
cwtp4 tp4 vss 8f
cwtn4 tn4 vss 8f
xel4 tp4 tn4 bp4 bn4 cp4 cn4 busp busn calp caln vrefp vrefn vcm ibc4 p1 p1b p2 p2b
+ s34 s3b4 s454 s45b4 s64 s6b4 s74 s7b4 dhi4 dhib4 dlo4 dlob4 cv4 cvb4 cd4 cdb4 cx4 cxb4 ro4 rob4 mu4 mub4 vdd vss element
xctl5 cal5 d5 rstb p1 p1b p2 p2b p7 s35 s3b5 s455 s45b5 s65 s6b5 s75 s7b5 dhi5 dhib5 dlo5 dlob5 cv5 cvb5 cd5 cdb5 cx5 cxb5 ro5 rob5 mu5 mub5 vdd vss element_ctl
xcap5 tp5 tn5 bp5 bn5 cp5 cn5 element_caps
cwtp5 tp5 vss 8f
cwtn5 tn5 vss 8f
xel5 tp5 tn5 bp5 bn5 cp5 cn5 busp busn calp caln vrefp vrefn vcm ibc5 p1 p1b p2 p2b
+ s35 s3b5 s455 s45b5 s65 s6b5 s75 s7b5 dhi5 dhib5 dlo5 dlob5 cv5 cvb5 cd5 cdb5 cx5 cxb5 ro5 rob5 mu5 mub5 vdd vss element
xctl6 cal6 d6 rstb p1 p1b p2 p2b p7 s36 s3b6 s456 s45b6 s66 s6b6 s76 s7b6 dhi6 dhib6 dlo6 dlob6 cv6 cvb6 cd6 cdb6 cx6 cxb6 ro6 rob6 mu6 mub6 vdd vss element_ctl
xcap6 tp6 tn6 bp6 bn6 cp6 cn6 element_caps
cwtp6 tp6 vss 8f
cwtn6 tn6 vss 8f
xel6 tp6 tn6 bp6 bn6 cp6 cn6 busp busn calp caln vrefp vrefn vcm ibc6 p1 p1b p2 p2b
+ s36 s3b6 s456 s45b6 s66 s6b6 s76 s7b6 dhi6 dhib6 dlo6 dlob6 cv6 cvb6 cd6 cdb6 cx6 cxb6 ro6 rob6 mu6 mub6 vdd vss element
xctl7 cal7 d7 rstb p1 p1b p2 p2b p7 s37 s3b7 s457 s45b7 s67 s6b7 s77 s7b7 dhi7 dhib7 dlo7 dlob7 cv7 cvb7 cd7 cdb7 cx7 cxb7 ro7 rob7 mu7 mub7 vdd vss element_ctl
xcap7 tp7 tn7 bp7 bn7 cp7 cn7 element_caps
cwtp7 tp7 vss 8f
cwtn7 tn7 vss 8f
xel7 tp7 tn7 bp7 bn7 cp7 cn7 busp busn calp caln vrefp vrefn vcm ibc7 p1 p1b p2 p2b
+ s37 s3b7 s457 s45b7 s67 s6b7 s77 s7b7 dhi7 dhib7 dlo7 dlob7 cv7 cvb7 cd7 cdb7 cx7 cxb7 ro7 rob7 mu7 mub7 vdd vss element

* SHARED
xref calp caln vrefp vrefn p1 p1b p1e p1eb p2 p2b vdd vss calref
xsum busp busn sump sumn outp outn vrefn vcm ibsum p1 p1b p1e p1eb p2 p2b rst rstb vdd vss sumamp

* WIRE ESTIMATES
* DAC bus and clock lines run past all eight elements, about 500 um
cwbusp busp vss 50f
cwbusn busn vss 50f
cwp1 p1 vss 60f
cwp1b p1b vss 60f
cwp2 p2 vss 60f
cwp2b p2b vss 60f
cwp7 p7 vss 60f
cwp1e p1e vss 40f
cwp1eb p1eb vss 40f
cwvcm vcm vss 60f
cwvrefp vrefp vss 60f
cwvrefn vrefn vss 60f

.ends dac_core
