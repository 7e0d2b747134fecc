sumamp loop gain, charge transfer and hold connections

* SUPPLY, BIAS AND REFERENCES
vsup vdd 0 {vdd}
iib ib 0 10u
vrn vrns 0 0.45
rrn vrns vrefn 50
vcmv vcms 0 0.9
rcm vcms vcm 50

* CLOCKS AS DC LEVELS
* vph2 = 1 selects phase 2 (charge transfer), 0 selects phase 1 (hold)
vph2 ph2 0 1
bp1 p1s 0 v=v(vdd)*(1-v(ph2))
bp1b p1bs 0 v=v(vdd)*v(ph2)
bp2 p2s 0 v=v(vdd)*v(ph2)
bp2b p2bs 0 v=v(vdd)*(1-v(ph2))
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1e p1s p1e 50
rp1eb p1bs p1eb 50
rp2 p2s p2 50
rp2b p2bs p2b 50
vrst rsts 0 0
rrst rsts rst 50
brstb rstbs 0 v=v(vdd)
rrstb rstbs rstb 50

* DAC ARRAY ON THE BUS
vbot bots 0 0.9
rbot bots bot 50
xcap0 busp bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcap1 busp bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcap2 busp bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcap3 busp bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcap4 busp bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcap5 busp bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcap6 busp bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcal0 busp bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcal1 busp bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcal2 busp bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcal3 busp bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcal4 busp bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcal5 busp bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcal6 busp bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcan0 busn bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcan1 busn bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcan2 busn bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcan3 busn bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcan4 busn bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcan5 busn bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcan6 busn bot sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcln0 busn bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcln1 busn bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcln2 busn bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcln3 busn bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcln4 busn bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcln5 busn bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
xcln6 busn bot sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
cbwp busp 0 200f $ wire estimate, bus and switch parasitics
cbwn busn 0 200f $ wire estimate

* DEVICE UNDER TEST
xdut busp busn sump sumn outp outn vrefn vcm ib p1 p1b p1e p1eb p2 p2b rst rstb vdd 0 sumamp
clp outp 0 1p
cln outn 0 1p

* LOOP BREAK
* Middlebrook double injection at the OTA output. The cell's output wire resistors (rwp, rwn) are
* opened in the control section and rebuilt here, with the probe between them and the OTA drains,
* so the break carries no DC current and every loop (C_INT and CMFB) passes through it.
vtp tbp xdut.drvp dc 0 ac 0
vtn tbn xdut.drvn dc 0 ac 0
rtp tbp outp 10
rtn tbn outn 10
itp 0 xdut.drvp dc 0 ac 0
itn 0 xdut.drvn dc 0 ac 0

* DC SERVOS
* The summing nodes and the CMFB node have no DC path, so 1 TH chokes tie them to servo sources
* for the operating point only. vtgt sets the differential output for the gain over the swing.
* cmc follows vcr plus the output common-mode error, the balance the switched-capacitor CMFB
* reaches. The clamp keeps the solver off the state with both fold nodes high.
vtgt tgt 0 0
bsp sps 0 v=0.45-0.5*(v(tgt)-(v(outp)-v(outn)))
bsn sns 0 v=0.45+0.5*(v(tgt)-(v(outp)-v(outn)))
lsp sps sump 1e12
lsn sns sumn 1e12
bcm cms 0 v=max(0.2,min(1.2,v(xdut.vcr)+(v(outp)+v(outn))/2-0.9))
lcm cms xdut.cmc 1e12

.control
set num_threads=1
* The operating points use the sparse solver without device bypass, because KLU with bypass can stop
* in a false state with the reference branch off.
option sparse
option bypass=0
alter r.xdut.rwp resistance=1e12
alter r.xdut.rwn resistance=1e12

* HEADROOM AT THE BALANCED POINT, PHASE 2
alter vph2 dc = 1
op
let h = abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_tail = $&h"
let h = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_input = $&h"
let h = abs(@m.xdut.xm1c.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xm1c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_input_cascode = $&h"
let h = abs(@m.xdut.xm3p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm3p.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_sink = $&h"
let h = abs(@m.xdut.xm4p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm4p.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_sink_cmfb = $&h"
let h = abs(@m.xdut.xm5p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm5p.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_ncasc = $&h"
let h = abs(@m.xdut.xm6p.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm6p.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_pcasc = $&h"
let h = abs(@m.xdut.xm7p.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm7p.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_source = $&h"

* LOOP GAIN, PHASE 2 (CONN 1) AND PHASE 1 (CONN 0)
* A failed meas leaves the value set before it, so each crossing is preset to -1 and a connection
* without one is reported by name instead of with a number. The run then ends with exit status 1.
set failed = ( )
set pmlist = ( )
set cmlist = ( )
set gainlist = ( )
foreach conn 1 0
  alter vph2 dc = $conn
  op
  let h = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "headroom_input_conn{$conn} = $&h"
  let h = abs(@m.xdut.xm1c.msky130_fd_pr__pfet_01v8_lvt[vds])-abs(@m.xdut.xm1c.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "headroom_input_cascode_conn{$conn} = $&h"

  * differential, voltage injection
  alter vtp acmag = 1
  alter vtn acmag = 1
  alter vtn acphase = 180
  ac dec 20 100 10g
  let tv = -(v(xdut.drvp)-v(xdut.drvn))/(v(tbp)-v(tbn))
  let adm = mag((v(xdut.drvp)-v(xdut.drvn))/(v(sump)-v(sumn)))
  let g = vecmax(db(adm))
  echo "dc_gain_conn{$conn}_db = $&g"
  set gainlist = ( $gainlist $&g )
  set pv = $curplot

  * differential, current injection
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter itp acmag = 1
  alter itn acmag = 1
  alter itn acphase = 180
  ac dec 20 100 10g
  let il = -(i(vtp)-i(vtn))
  let ti = -(il-2)/il
  let t = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fu = -1
  let phu = 1e9
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph when tdb=0 fall=1
  if fu > 0 & abs(phu) < 1e6
    let pm = 180+phu
    let fmhz = fu/1e6
    set pmlist = ( $pmlist $&pm )
    echo "ugf_conn{$conn}_mhz = $&fmhz"
    if $conn = 1
      set ugfv = $&fmhz
    end
    echo "pm_conn{$conn}_deg = $&pm"
  else
    set failed = ( $failed pm_conn{$conn} )
    echo "error: the differential loop of connection $conn has no unity-gain crossing"
  end
  alter itp acmag = 0
  alter itn acmag = 0
  alter itn acphase = 0
  alter vtn acphase = 0

  * common mode, voltage injection
  alter vtp acmag = 1
  alter vtn acmag = 1
  ac dec 20 100 10g
  let tv = -(v(xdut.drvp)+v(xdut.drvn))/(v(tbp)+v(tbn))
  set pv = $curplot

  * common mode, current injection
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter itp acmag = 1
  alter itn acmag = 1
  ac dec 20 100 10g
  let il = -(i(vtp)+i(vtn))
  let ti = -(il-2)/il
  let t = ({$pv}.tv*ti-1)/({$pv}.tv+ti+2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fuc = -1
  let phuc = 1e9
  meas ac fuc when tdb=0 fall=1
  meas ac phuc find tph when tdb=0 fall=1
  if fuc > 0 & abs(phuc) < 1e6
    let pmc = 180+phuc
    set cmlist = ( $cmlist $&pmc )
    echo "cm_pm_conn{$conn}_deg = $&pmc"
  else
    set failed = ( $failed cm_pm_conn{$conn} )
    echo "error: the common-mode loop of connection $conn has no unity-gain crossing"
  end
  alter itp acmag = 0
  alter itn acmag = 0
end

* GAIN AT THE EDGES OF THE SWING, 0.9 V +/-0.35 V PER SIDE
alter vph2 dc = 0
alter vtp acmag = 1
alter vtn acmag = 1
alter vtn acphase = 180
set hnlist = ( )
set hplist = ( )
set swlist = ( )
foreach edge 0.7 -0.7
  alter vtgt dc = $edge
  op
  let h = abs(@m.xdut.xm5p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm5p.msky130_fd_pr__nfet_01v8[vdsat])
  set hnlist = ( $hnlist $&h )
  let h = abs(@m.xdut.xm5n.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm5n.msky130_fd_pr__nfet_01v8[vdsat])
  set hnlist = ( $hnlist $&h )
  let h = abs(@m.xdut.xm6p.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm6p.msky130_fd_pr__pfet_01v8[vdsat])
  set hplist = ( $hplist $&h )
  let h = abs(@m.xdut.xm6n.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm6n.msky130_fd_pr__pfet_01v8[vdsat])
  set hplist = ( $hplist $&h )
  ac lin 2 100 101
  let adm = mag((v(xdut.drvp)-v(xdut.drvn))/(v(sump)-v(sumn)))
  let g = vecmax(db(adm))
  set gainlist = ( $gainlist $&g )
  set swlist = ( $swlist $&g )
end

* SUMMARY, LOWER OF THE CONNECTIONS
* vector(N) starts as 0, 1, ..., N-1, so every slot is set to a sentinel first and a figure with a
* sentinel left in it is not printed.
let nop = -1e9
let hv = vector(4)*0+nop
let k = 0
foreach x $hnlist
  let hv[k] = $x
  let k = k+1
end
if vecmin(hv) > nop
  let h = vecmin(hv)
  echo "headroom_ncasc_swing = $&h"
else
  set failed = ( $failed headroom_ncasc_swing )
end
let hv = vector(4)*0+nop
let k = 0
foreach x $hplist
  let hv[k] = $x
  let k = k+1
end
if vecmin(hv) > nop
  let h = vecmin(hv)
  echo "headroom_pcasc_swing = $&h"
else
  set failed = ( $failed headroom_pcasc_swing )
end
let sw = vector(2)*0+nop
let k = 0
foreach x $swlist
  let sw[k] = $x
  let k = k+1
end
if vecmin(sw) > nop
  let g = vecmin(sw)
  echo "dc_gain_swing_db = $&g"
else
  set failed = ( $failed dc_gain_swing_db )
end

let pmv = vector(2)*0+nop
let cmv = vector(2)*0+nop
let gv = vector(4)*0+nop
let k = 0
foreach x $pmlist
  let pmv[k] = $x
  let k = k+1
end
let k = 0
foreach x $cmlist
  let cmv[k] = $x
  let k = k+1
end
let k = 0
foreach x $gainlist
  let gv[k] = $x
  let k = k+1
end
if vecmin(pmv) > nop
  let r = vecmin(pmv)
  echo "pm_deg = $&r"
  let tau = 1e3/(2*pi*$ugfv)
  echo "ugf_mhz = $ugfv"
  echo "tau_ns = $&tau"
else
  set failed = ( $failed pm_deg ugf_mhz tau_ns )
end
if vecmin(cmv) > nop
  let r = vecmin(cmv)
  echo "cm_pm_deg = $&r"
else
  set failed = ( $failed cm_pm_deg )
end
if vecmin(gv) > nop
  let r = vecmin(gv)
  echo "dc_gain_db = $&r"
else
  set failed = ( $failed dc_gain_db )
end

if $#failed > 0
  echo error: not measured: $failed
  quit 1
end
.endc
.end
