* Element 0, built high by err0, and its nominal twin, element 1

xlcal0 cal0_next cal0 dclk vdd launch
xld0 d0_next d0 dclk vdd launch
xlcal1 cal1_next cal1 dclk vdd launch
xld1 d1_next d1 dclk vdd launch
xe0 cal0 d0 rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ibc0 vdd 0 slice err={err0}
xe1 cal1 d1 rstb p1 p1b p2 p2b p7 busp busn calp caln vrefp vrefn vcm ibc1 vdd 0 slice err={err1}
* bias lines of the absent elements
vib2 ibc2 0 1.1
vib3 ibc3 0 1.1
vib4 ibc4 0 1.1
vib5 ibc5 0 1.1
vib6 ibc6 0 1.1
vib7 ibc7 0 1.1
