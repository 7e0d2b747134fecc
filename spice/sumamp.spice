.subckt sumamp busp busn sump sumn outp outn vrefn vcm ib p1 p1b p1e p1eb p2 p2b rst rstb vdd vss

* BIAS
xmb0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} nf=1 $ 10 uA at 1.25 uA per square, the density of every PMOS source below
xmb1 vbnc ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} nf=1 $ 10 uA
xmb2 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1 $ low density puts the fold nodes 0.21 to 0.26 V above vss
xmb3 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=1 ad={1.2*0.29} as={1.2*0.29} pd={2*(1.2+0.29)} ps={2*(1.2+0.29)} nf=1 $ leaves the top sources 0.19 to 0.30 V of vds
xmb4 vbpc vbnc nbp vss sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad={3.4*0.29} as={3.4*0.29} pd={2*(3.4+0.29)} ps={2*(3.4+0.29)} nf=1 $ cascode at the density of xm5p
xmb5 nbp vcr vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.5 ad={2.8*0.29} as={2.8*0.29} pd={2*(2.8+0.29)} ps={2*(2.8+0.29)} nf=1 $ 10 uA copy of the replica sink
xmb6 vbci ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} nf=1 $ 10 uA
xrbci vbci vss vss sky130_fd_pr__res_high_po w=0.35 l=26 $ 24 kohm, input cascode gates at 0.25 to 0.29 V

* CMFB REFERENCE
* The refresh capacitors are charged to vcr, the gate voltage at which the sinks take exactly what the tail
* and top sources deliver, so the output common mode does not depend on how well those mirrors track.
xmr3 vcr ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} nf=1 $ 20 uA
xmr4 vcr vbnc nrs vss sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 ad={6.8*0.29} as={6.8*0.29} pd={2*(6.8+0.29)} ps={2*(6.8+0.29)} nf=1 $ cascode at the density of xm5p, so xmr5 sees the fold voltage
xmr5 nrs vcr vss vss sky130_fd_pr__nfet_01v8 w=5.7 l=0.5 ad={5.7*0.29} as={5.7*0.29} pd={2*(5.7+0.29)} ps={2*(5.7+0.29)} nf=1 $ sink density at 93% of the nominal 455 uA, what the sources deliver at their vds

* INPUT PAIR
* Bodies on vdd raise the lvt threshold and lift the tail 0.17 V at ff_hot, where the input and its cascode
* would otherwise share 0.3 V.
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1 ad={6*50*0.29} as={7*50*0.29} pd={6*2*(50+0.29)} ps={7*2*(50+0.29)} nf=12 $ about 690 uA, 75 x reference less 8% for vds
xm1 dinp sump tail vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.4 ad={10*50*0.29} as={11*50*0.29} pd={10*2*(50+0.29)} ps={11*2*(50+0.29)} nf=20 $ 20 fingers of 50 um, gm/ID 14 at ff_hot, 0.8 to 0.9 pF of gate keeps the summing node up on a code-7 step
xm2 dinn sumn tail vdd sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.4 ad={10*50*0.29} as={11*50*0.29} pd={10*2*(50+0.29)} ps={11*2*(50+0.29)} nf=20 $ 20 fingers of 50 um, gm/ID 14 at ff_hot, 0.8 to 0.9 pF of gate keeps the summing node up on a code-7 step
xm1c foldp vbci dinp dinp sky130_fd_pr__pfet_01v8_lvt w=600 l=0.45 ad={6*50*0.29} as={7*50*0.29} pd={6*2*(50+0.29)} ps={7*2*(50+0.29)} nf=12 $ input cascode lifts the fold resistance, small drain for the fold pole, 0.08 V above vdsat at ff_hot
xm2c foldn vbci dinn dinn sky130_fd_pr__pfet_01v8_lvt w=600 l=0.45 ad={6*50*0.29} as={7*50*0.29} pd={6*2*(50+0.29)} ps={7*2*(50+0.29)} nf=12 $ input cascode lifts the fold resistance, small drain for the fold pole, 0.08 V above vdsat at ff_hot

* FOLDED CASCODE
xm3p foldp vcr vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad={2*15*0.29} as={3*15*0.29} pd={2*2*(15+0.29)} ps={3*2*(15+0.29)} nf=4 $ fixed half of the 420 uA sink
xm4p foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad={2*15*0.29} as={3*15*0.29} pd={2*2*(15+0.29)} ps={3*2*(15+0.29)} nf=4 $ CMFB half, 2.6 to 3.2 mS from cmc
xm5p drvp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 ad={2*13.5*0.29} as={1*13.5*0.29} pd={2*2*(13.5+0.29)} ps={1*2*(13.5+0.29)} nf=2 $ 72 uA, gm 1.0 to 1.3 mS for the fold pole
xm6p drvp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad={1*15*0.29} as={2*15*0.29} pd={1*2*(15+0.29)} ps={2*2*(15+0.29)} nf=2 $ 0.14 V above vdsat at 1.25 V out, ss_cold
xm7p topp ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad={2*16*0.29} as={3*16*0.29} pd={2*2*(16+0.29)} ps={3*2*(16+0.29)} nf=4 $ 72 uA, L 1 for output resistance
xm3n foldn vcr vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad={2*15*0.29} as={3*15*0.29} pd={2*2*(15+0.29)} ps={3*2*(15+0.29)} nf=4 $ fixed half of the 420 uA sink
xm4n foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad={2*15*0.29} as={3*15*0.29} pd={2*2*(15+0.29)} ps={3*2*(15+0.29)} nf=4 $ CMFB half, 2.6 to 3.2 mS from cmc
xm5n drvn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=27 l=0.5 ad={2*13.5*0.29} as={1*13.5*0.29} pd={2*2*(13.5+0.29)} ps={1*2*(13.5+0.29)} nf=2 $ 72 uA, gm 1.0 to 1.3 mS for the fold pole
xm6n drvn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.35 ad={1*15*0.29} as={2*15*0.29} pd={1*2*(15+0.29)} ps={2*2*(15+0.29)} nf=2 $ 0.14 V above vdsat at 1.25 V out, ss_cold
xm7n topn ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad={2*16*0.29} as={3*16*0.29} pd={2*2*(16+0.29)} ps={3*2*(16+0.29)} nf=4 $ 72 uA, L 1 for output resistance

* SLEW BOOST
* A fold node climbs toward the tail only while the pair is overdriven and sits near 0.25 V otherwise, so it
* keys the boost from the differential error alone. The pull is taken from the push mirror at 0.75 of the
* push, because a pull that can outrun the push latches both folds high with the outputs near 0.2 V.
* Each pull device is three fingers of its 5 um mirror input. A single 15 um device falls in another model
* bin with a threshold 90 mV lower, and at ff, 1.89 V and -40 C its pull reached 1.09 of the push and held
* the latch.
xmlp npp foldp nlp vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad={2*15*0.29} as={2*15*0.29} pd={2*2*(15+0.29)} ps={2*2*(15+0.29)} nf=3 $ feed, off at the idle fold level
xmllp nlp vbnc vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad={9*0.29} as={9*0.29} pd={2*(9+0.29)} ps={2*(9+0.29)} nf=1 $ caps the feed near 0.6 mA
xmqp npp npp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad={1*10*0.29} as={2*10*0.29} pd={1*2*(10+0.29)} ps={2*2*(10+0.29)} nf=2 $ push mirror input
xrpp vdd npp vss sky130_fd_pr__res_high_po w=0.35 l=8.6 $ 8 kohm turns the push off in 2 ns, a bare diode leaves a slow current tail
xmop drvp npp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad={2*10*0.29} as={3*10*0.29} pd={2*2*(10+0.29)} ps={3*2*(10+0.29)} nf=4 $ push, 2 x the mirror input, up to 0.8 mA
xmup nkp npp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} nf=1 $ 0.5 x the mirror input, pull at 0.75 of the push
xmvp nkp nkp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} nf=1 $ pull mirror input
xrnp nkp vss vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 19 kohm holds the pull off at idle
xmkp drvn nkp vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad={2*5*0.29} as={2*5*0.29} pd={2*2*(5+0.29)} ps={2*2*(5+0.29)} nf=3 $ pull on the other output, 3 fingers of the mirror input
xmln npn foldn nln vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 ad={2*15*0.29} as={2*15*0.29} pd={2*2*(15+0.29)} ps={2*2*(15+0.29)} nf=3 $ feed, off at the idle fold level
xmlln nln vbnc vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad={9*0.29} as={9*0.29} pd={2*(9+0.29)} ps={2*(9+0.29)} nf=1 $ caps the feed near 0.6 mA
xmqn npn npn vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.35 ad={1*10*0.29} as={2*10*0.29} pd={1*2*(10+0.29)} ps={2*2*(10+0.29)} nf=2 $ push mirror input
xrpn vdd npn vss sky130_fd_pr__res_high_po w=0.35 l=8.6 $ 8 kohm turns the push off in 2 ns, a bare diode leaves a slow current tail
xmon drvn npn vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 ad={2*10*0.29} as={3*10*0.29} pd={2*2*(10+0.29)} ps={3*2*(10+0.29)} nf=4 $ push, 2 x the mirror input, up to 0.8 mA
xmun nkn npn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} nf=1 $ 0.5 x the mirror input, pull at 0.75 of the push
xmvn nkn nkn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)} nf=1 $ pull mirror input
xrnn nkn vss vss sky130_fd_pr__res_high_po w=0.35 l=21 $ 19 kohm holds the pull off at idle
xmkn drvp nkn vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 ad={2*5*0.29} as={2*5*0.29} pd={2*2*(5+0.29)} ps={2*2*(5+0.29)} nf=3 $ pull on the other output, 3 fingers of the mirror input

* WIRES
rwp drvp outp 10 $ wire estimate, OTA to C_INT and the output run
rwn drvn outn 10 $ wire estimate
cwop outp vss 50f $ wire estimate
cwon outn vss 50f $ wire estimate
cwsp sump vss 50f $ wire estimate
cwsn sumn vss 50f $ wire estimate
cwfp foldp vss 15f $ wire estimate, input cascode to the sinks
cwfn foldn vss 15f $ wire estimate

* CMFB
* The refresh capacitors join the outputs in phase 1 and are recharged in phase 2, so the charge transfer
* does not carry their load.
xcsp cmc outp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF sense
xcrp rcp rop sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF refresh
xsapn rop p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1 $ 2 kohm at ss_cold, 0.4 ns on 200 fF
xsapp rop p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1
xsbpn rcp p2 vcr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1 $ 2 kohm at ss_cold, 0.4 ns on 200 fF
xsbpp rcp p2b vcr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1
xscpn rop p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1 $ 2 kohm at ss_cold, 0.4 ns on 200 fF
xscpp rop p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1
xsdpn rcp p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1 $ 2 kohm at ss_cold, 0.4 ns on 200 fF
xsdpp rcp p1b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1
xcsn cmc outn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF sense
xcrn rcn ron sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF refresh
xsann ron p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1 $ 2 kohm at ss_cold, 0.4 ns on 200 fF
xsanp ron p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1
xsbnn rcn p2 vcr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1 $ 2 kohm at ss_cold, 0.4 ns on 200 fF
xsbnp rcn p2b vcr vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1
xscnn ron p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1 $ 2 kohm at ss_cold, 0.4 ns on 200 fF
xscnp ron p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1
xsdnn rcn p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1 $ 2 kohm at ss_cold, 0.4 ns on 200 fF
xsdnp rcn p1b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1

* HOLD LOAD
* In phase 1 the summing nodes float and the loop runs twice as fast, so a capacitor is put across the outputs
* for that phase only. Its kick on reconnection moves the outputs and the floating summing nodes together and
* leaves the integrated charge alone.
xcx hxp hxn sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 $ 320 fF keeps the hold-phase margin above 60 deg
xshpn hxp p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} nf=1 $ 250 ohm at ss_cold, small against 320 fF at 250 MHz
xshpp hxp p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} nf=1
xshnn hxn p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} nf=1 $ 250 ohm at ss_cold, small against 320 fF at 250 MHz
xshnp hxn p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)} nf=1

* INTEGRATING CAPACITORS AND RESET
xcip sump outp sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58 $ 3 pF
xcin sumn outn sky130_fd_pr__cap_mim_m3_1 w=38.58 l=38.58 $ 3 pF
xrspn sump rst vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1 $ holds the summing node at vrefn
xrspp sump rstb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
xropn outp rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} nf=1 $ clears C_INT against the OTA
xropp outp rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} nf=1
xrsnn sumn rst vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1 $ holds the summing node at vrefn
xrsnp sumn rstb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)} nf=1
xronn outn rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} nf=1 $ clears C_INT against the OTA
xronp outn rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)} nf=1
xrc cmc rst vcr vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)} nf=1 $ starts the CMFB at its balance point

* BUS SWITCHES
xs1pn busp p1e vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nf=1 $ S1, 250 ohm at ss_cold
xs1pp busp p1eb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nf=1
xs2pn busp p2 sump vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} nf=1 $ S2, 70 ohm at ss_cold
xs2pp busp p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} nf=1
xs1nn busn p1e vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nf=1 $ S1, 250 ohm at ss_cold
xs1np busn p1eb vrefn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)} nf=1
xs2nn busn p2 sumn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} nf=1 $ S2, 70 ohm at ss_cold
xs2np busn p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)} nf=1
.ends sumamp
