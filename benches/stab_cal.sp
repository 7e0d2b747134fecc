Logeven OTA_CAL loop gain in its own feedback networks

* Three copies of OTA_CAL, each in one connection of the element:
*   tr  calibration, phase 2: C_HOLD back to the calibration node, which holds both top plates and C_REF
*   hd  out of calibration, phase 2: S7 open, C_HOLD and C_OS float between output and input
*   ph1 phase 1: C_HOLD's inner plate floats, C_F closes the loop while the calibration node is reset
* Each loop is opened at the amplifier output with a series voltage probe and a shunt current probe
* (Tian's double injection), differentially and in common mode. The probes sit between the amplifier
* and every load it drives, the triode common-mode sense included.

.include ../spice/otacal.spice
.include ../spice/element.spice

.param vdd=1.8
vdd vdd 0 {vdd}
rrp vrefp vrp 50
vrp vrp 0 1.35
rrn vrefn vrn 50
vrn vrn 0 0.45
rcm vcm vcmx 50
vcmx vcmx 0 0.9
von onx 0 {vdd}
ron onx on 50
voff offx 0 0
roff offx off 50

* MEASUREMENT PROBES
vptr xtrp ytrp dc 0 ac 0
vntr xtrn ytrn dc 0 ac 0
iptr 0 xtrp dc 0 ac 0
intr 0 xtrn dc 0 ac 0
vphd xhdp yhdp dc 0 ac 0
vnhd xhdn yhdn dc 0 ac 0
iphd 0 xhdp dc 0 ac 0
inhd 0 xhdn dc 0 ac 0
vpp1 xp1p yp1p dc 0 ac 0
vnp1 xp1n yp1n dc 0 ac 0
ipp1 0 xp1p dc 0 ac 0
inp1 0 xp1n dc 0 ac 0

* DC SERVOS
* Test equipment only: 1 Tohm paths set the operating point of the floating integrator nodes and
* open above a few hertz.
.subckt servo gp gn outp outn
efp gp0 0 vol='v(outn)-0.45'
efn gn0 0 vol='v(outp)-0.45'
rfp gp0 gp 1T
rfn gn0 gn 1T
.ends servo

* CALIBRATION, PHASE 2
xotr gtrp gtrn xtrp xtrn ytrp ytrn vcm ibtr vdd 0 otacal
ibtr ibtr 0 5u
xstr gtrp gtrn ytrp ytrn servo
xshtrp strp htrp on off vdd 0 element_tg wn=1 wp=1
xshtrn strn htrn on off vdd 0 element_tg wn=1 wp=1
xchtrp htrp ytrp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xchtrn htrn ytrn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcotrp strp gtrn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcotrn strn gtrp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcftrp ytrp ftrp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcftrn ytrn ftrn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xfrtrp ftrp vrefn on off vdd 0 element_tg wn=0.5 wp=0.5
xfrtrn ftrn vrefn on off vdd 0 element_tg wn=0.5 wp=0.5
xs7trp xtrcp strp on off vdd 0 element_tg wn=1 wp=1
xs7trn xtrcn strn on off vdd 0 element_tg wn=1 wp=1
xs4trp ttrp xtrcp on off vdd 0 element_tg wn=8 wp=8
xs4trn ttrn xtrcn on off vdd 0 element_tg wn=8 wp=8
xs5trp ctrp xtrcp on off vdd 0 element_tg wn=8 wp=8
xs5trn ctrn xtrcn on off vdd 0 element_tg wn=8 wp=8
* element's C_DAC on vrefn, its C_CAL on its own V_OC, C_REF on vrefp, bus wiring
xcdtrp ttrp vrefn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcdtrn ttrn vrefn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcctrp ttrp cctrp sky130_fd_pr__cap_mim_m3_1 w=3.524 l=3.524
xcctrn ttrn cctrn sky130_fd_pr__cap_mim_m3_1 w=3.524 l=3.524
xcdsp cctrp ytrp on off vdd 0 element_tgl wn=1 wp=1
xcdsn cctrn ytrn on off vdd 0 element_tgl wn=1 wp=1
xcrtrp ctrp vrefp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcrtrn ctrn vrefp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
cwtrp ctrp 0 40f
cwtrn ctrn 0 40f
rdtrp strp vrefn 1T
rdtrn strn vrefn 1T

* HOLD, PHASE 2
xohd ghdp ghdn xhdp xhdn yhdp yhdn vcm ibhd vdd 0 otacal
ibhd ibhd 0 5u
xshd ghdp ghdn yhdp yhdn servo
xshhdp shdp hhdp on off vdd 0 element_tg wn=1 wp=1
xshhdn shdn hhdn on off vdd 0 element_tg wn=1 wp=1
xchhdp hhdp yhdp sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xchhdn hhdn yhdn sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcohdp shdp ghdn sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcohdn shdn ghdp sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfhdp yhdp fhdp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfhdn yhdn fhdn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xfrhdp fhdp vrefn on off vdd 0 element_tg wn=0.5 wp=0.5
xfrhdn fhdn vrefn on off vdd 0 element_tg wn=0.5 wp=0.5
* S7 open, S6 holds the calibration input on vrefn
xs7hdp xhdcp shdp off on vdd 0 element_tg wn=1 wp=1
xs7hdn xhdcn shdn off on vdd 0 element_tg wn=1 wp=1
xs6hdp xhdcp vrefn on off vdd 0 element_tg wn=1 wp=1
xs6hdn xhdcn vrefn on off vdd 0 element_tg wn=1 wp=1
* C_CAL plate on V_OC, its top plate on the summing amplifier's virtual ground
xcchdp vrefn cchdp sky130_fd_pr__cap_mim_m3_1 w=3.524 l=3.524
xcchdn vrefn cchdn sky130_fd_pr__cap_mim_m3_1 w=3.524 l=3.524
xchsp cchdp yhdp on off vdd 0 element_tgl wn=1 wp=1
xchsn cchdn yhdn on off vdd 0 element_tgl wn=1 wp=1
rdhdp shdp vrefn 1T
rdhdn shdn vrefn 1T

* PHASE 1
xop1 gp1p gp1n xp1p xp1n yp1p yp1n vcm ibp1 vdd 0 otacal
ibp1 ibp1 0 5u
xsp1 gp1p gp1n yp1p yp1n servo
* C_HOLD's output plate open
xshp1p sp1p hp1p off on vdd 0 element_tg wn=1 wp=1
xshp1n sp1n hp1n off on vdd 0 element_tg wn=1 wp=1
xchp1p hp1p yp1p sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xchp1n hp1n yp1n sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcop1p sp1p gp1n sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcop1n sp1n gp1p sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xcfp1p yp1p fp1p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcfp1n yp1n fp1n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xfgp1p fp1p gp1n on off vdd 0 element_tg wn=0.5 wp=0.5
xfgp1n fp1n gp1p on off vdd 0 element_tg wn=0.5 wp=0.5
* calibration node reset through S7, S5 and S8
xs7p1p xp1cp sp1p on off vdd 0 element_tg wn=1 wp=1
xs7p1n xp1cn sp1n on off vdd 0 element_tg wn=1 wp=1
xs8p1p xp1cp vrefn on off vdd 0 element_tg wn=4 wp=4
xs8p1n xp1cn vrefn on off vdd 0 element_tg wn=4 wp=4
rdp1p hp1p vrefn 1T
rdp1n hp1n vrefn 1T

.control
set num_threads=1
op
let headroom_tail = abs(@m.xotr.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xotr.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_ncasc = @m.xotr.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xotr.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_pcasc = abs(@m.xotr.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xotr.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_ptop = abs(@m.xotr.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xotr.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_nsink = @m.xotr.xms1.msky130_fd_pr__nfet_01v8[vds] - @m.xotr.xms1.msky130_fd_pr__nfet_01v8[vdsat]
let out_cm = (v(ytrp)+v(ytrn))/2
print headroom_tail headroom_ncasc headroom_pcasc headroom_ptop headroom_nsink out_cm
let gm_in = @m.xotr.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_in = @m.xotr.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
print gm_in id_in

* differential: voltage injection, then current injection
alter vptr ac=0.5
alter vntr ac=-0.5
alter vphd ac=0.5
alter vnhd ac=-0.5
alter vpp1 ac=0.5
alter vnp1 ac=-0.5
ac dec 20 100 10g
alter vptr ac=0
alter vntr ac=0
alter vphd ac=0
alter vnhd ac=0
alter vpp1 ac=0
alter vnp1 ac=0
alter iptr ac=0.5
alter intr ac=-0.5
alter iphd ac=0.5
alter inhd ac=-0.5
alter ipp1 ac=0.5
alter inp1 ac=-0.5
ac dec 20 100 10g
* common mode: the same, in phase
alter iptr ac=0
alter intr ac=0
alter iphd ac=0
alter inhd ac=0
alter ipp1 ac=0
alter inp1 ac=0
alter vptr ac=0.5
alter vntr ac=0.5
alter vphd ac=0.5
alter vnhd ac=0.5
alter vpp1 ac=0.5
alter vnp1 ac=0.5
ac dec 20 100 10g
alter vptr ac=0
alter vntr ac=0
alter vphd ac=0
alter vnhd ac=0
alter vpp1 ac=0
alter vnp1 ac=0
alter iptr ac=0.5
alter intr ac=0.5
alter iphd ac=0.5
alter inhd ac=0.5
alter ipp1 ac=0.5
alter inp1 ac=0.5
ac dec 20 100 10g

* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(x)/v(y), Ti = i into the amplifier / i into the network
let tv_tr = -(ac1.v(xtrp)-ac1.v(xtrn))/(ac1.v(ytrp)-ac1.v(ytrn))
let ti_tr = (1 - (ac2.i(vptr)-ac2.i(vntr)))/(ac2.i(vptr)-ac2.i(vntr))
let t_tr = (tv_tr*ti_tr-1)/(tv_tr+ti_tr+2)
let tv_hd = -(ac1.v(xhdp)-ac1.v(xhdn))/(ac1.v(yhdp)-ac1.v(yhdn))
let ti_hd = (1 - (ac2.i(vphd)-ac2.i(vnhd)))/(ac2.i(vphd)-ac2.i(vnhd))
let t_hd = (tv_hd*ti_hd-1)/(tv_hd+ti_hd+2)
let tv_p1 = -(ac1.v(xp1p)-ac1.v(xp1n))/(ac1.v(yp1p)-ac1.v(yp1n))
let ti_p1 = (1 - (ac2.i(vpp1)-ac2.i(vnp1)))/(ac2.i(vpp1)-ac2.i(vnp1))
let t_p1 = (tv_p1*ti_p1-1)/(tv_p1+ti_p1+2)
let cv_tr = -(ac3.v(xtrp)+ac3.v(xtrn))/(ac3.v(ytrp)+ac3.v(ytrn))
let ci_tr = (1 - (ac4.i(vptr)+ac4.i(vntr)))/(ac4.i(vptr)+ac4.i(vntr))
let c_tr = (cv_tr*ci_tr-1)/(cv_tr+ci_tr+2)
let cv_hd = -(ac3.v(xhdp)+ac3.v(xhdn))/(ac3.v(yhdp)+ac3.v(yhdn))
let ci_hd = (1 - (ac4.i(vphd)+ac4.i(vnhd)))/(ac4.i(vphd)+ac4.i(vnhd))
let c_hd = (cv_hd*ci_hd-1)/(cv_hd+ci_hd+2)
let cv_p1 = -(ac3.v(xp1p)+ac3.v(xp1n))/(ac3.v(yp1p)+ac3.v(yp1n))
let ci_p1 = (1 - (ac4.i(vpp1)+ac4.i(vnp1)))/(ac4.i(vpp1)+ac4.i(vnp1))
let c_p1 = (cv_p1*ci_p1-1)/(cv_p1+ci_p1+2)

* MARGINS
* phase margin = 180 + phase of T where |T| falls through 1
let db_tr = db(t_tr)
let db_hd = db(t_hd)
let db_p1 = db(t_p1)
let db_ctr = db(c_tr)
let db_chd = db(c_hd)
let db_cp1 = db(c_p1)
let ph_tr = 180/pi*cph(t_tr)
let ph_hd = 180/pi*cph(t_hd)
let ph_p1 = 180/pi*cph(t_p1)
let ph_ctr = 180/pi*cph(c_tr)
let ph_chd = 180/pi*cph(c_hd)
let ph_cp1 = 180/pi*cph(c_p1)
* A failed meas leaves the value set before it, so every crossing is preset to -1 and a loop
* without one is reported by name instead of with a number. The run then ends with exit status 1.
set failed = ( )
foreach loop tr hd p1 ctr chd cp1
  let ugf_{$loop} = -1
  let phu_{$loop} = 1e9
  meas ac ugf_{$loop} when db_{$loop}=0 fall=1
  meas ac phu_{$loop} find ph_{$loop} at=ugf_{$loop}
  let found = ugf_{$loop}
  let phase = phu_{$loop}
  if found > 0 & abs(phase) < 1e6
    let pm_{$loop} = 180 + phu_{$loop}
  else
    set failed = ( $failed $loop )
    echo error: the loop $loop has no unity-gain crossing
  end
end
meas ac loop_gain_db find db_tr at=1k
if $#failed > 0
  echo error: not measured: $failed
  quit 1
end
print pm_tr pm_hd pm_p1 pm_ctr pm_chd pm_cp1
let ugf_tr_mhz = ugf_tr/1e6
let ugf_hd_mhz = ugf_hd/1e6
let ugf_p1_mhz = ugf_p1/1e6
print ugf_tr_mhz ugf_hd_mhz ugf_p1_mhz
let pm_deg = min(min(pm_tr, pm_hd), pm_p1)
let cm_pm_deg = min(min(pm_ctr, pm_chd), pm_cp1)
print pm_deg cm_pm_deg
.endc

.end
