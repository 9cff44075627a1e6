ota: the three opamps, each in its stage's amplify network and load
* Run by benches/ota.py (command bench ota), which adds the cells sulpipe_otaK_cmbrk: each opamp of
* spice/ with its CMFB sense gate split off its node VCMS (below, cm_pm_deg).
* Each opamp k (1, 2, 3) sits in its stage's flip-around network in the amplify phase:
* Cf (N units of 50 fF) from OUTP to the summing node SP, Cs (N units) from SP to the DAC
* node DP, and likewise on the N side; SP drives INN, SN drives INP (negative feedback).
* Loads a side: the next stage's input while it samples, as bench stage_load measures it on the
* extractions (its MDAC, its two comparators, the 30 fF route), at its worst corner (slow_hot), as one
* ideal capacitor at every corner; the opamp's own output wiring in its drawn MDAC (~0.13 pF) and
* 20 fF of summing-node wiring (estimates).
* DC: 1 Gohm from SP to DP, and from SP to a node at VCM + (OUTP-OUTN)/2 (an ideal VCVS; N side
* mirrored), close the differential loop at DC with beta = 1/2, so the operating point holds
* with mismatch, and leave the CM at DC alone (a plain resistor from OUT would close a
* positive CM loop and admit a latched state); all are open circuits above ~1 Hz.
* Loop gain T: voltage and current injection at the opamp inputs (differential),
*   T = (Ti Tv - 1) / (1 + Ti), Tv = -v(S)/v(IN), Ti = i(into network)/i(into opamp). With the network
*   side a source A v(IN) behind Zs into the opamp's input Zl (Tv = A + Zs/Zl, Ti = (1 + A) Zl/Zs),
*   this T is A, the network side's open-circuit gain, not Middlebrook's loaded return ratio
*   A Zl/(Zs + Zl) (python/sulpipe/loopgain.py): it leaves out the opamp's input capacitance from the
*   divider. At fast_hot (a copy of this deck that wrote Tv and Ti, run by hand) the return ratio
*   crosses at 29.1, 36.1 and 33.6 MHz with 76.3, 79.0 and 76.0 deg, against this T's 48.3, 60.5 and
*   52.5 MHz and 68.4, 72.1 and 68.2 deg (opamps 1, 2, 3): pm_deg is the lower.
* gain_db: |vod/vid| of the opamp in place at 10 Hz. ugf_mhz: frequency where that ratio is 1,
*   i.e. the opamp's unity-gain frequency with its stage's network and load. fc_mhz: loop-gain
*   crossover; pm_deg: 180 deg + phase of T there.
* cm_pm_deg: CMFB loop, broken at the gate of the sense device M9 (benches/ota.py runs this deck with
*   each opamp as sulpipe_otaK_cmbrk, python/sulpipe/loopbreak.py: its node VCMS split, the sense
*   network on port 14 and M9's gate on port 15): VJk from the network to the gate, then IJk into the
*   gate, 200 points a decade; ota.py takes Middlebrook's return ratio and its phase margin at the
*   single unity crossing (python/sulpipe/loopgain.py) and prints otaK_cm_fc_mhz, otaK_cm_pm_deg.
* settle_err_pct: DP/DN step (0.5 ns edge) that moves the output by +0.45 V differential
*   from its reset value; error 40 ns after the step relative to the value at 295 ns, in %.
* swing_err_pct: at 300 ns a further step takes the output to +0.6 V differential (+-0.3 V a side);
*   the loss of closed-loop gain between the two levels, 100 (1 - (v(595n)/v(295n)) / (0.6/0.45)), in %.
* offset_mv: input-referred offset, v(INN) - v(INP) at the operating point.
* Bias: ideal 10 uA into diode-connected unit devices (bench only; sulpipe_bias later).
.include ../spice/sulpipe_ota1.spice
.include ../spice/sulpipe_ota2.spice
.include ../spice/sulpipe_ota3.spice
VDD vdd 0 {vdd}
VCMB vcm 0 0.9
* ---- bias lines (unit diodes at 10 uA, as sulpipe_bias makes them) ----
.include bias_lines.inc
* ================= opamp 1: Cs = Cf = 4 units, load 0.59 pF a side
* Opamp 1's load is stage 2's input, 592 fF a side at slow_hot (bench stage_load, commit f37d15a;
* 521 to 578 fF at the other corners; budget 0.6 pF, sulpipe design description, section Budgets), and
* mdac1's own output wiring, 0.13 pF a side (the extraction of sulpipe_mdac1 gives ~0.10 pF from each
* output to VSSA, VDDA and VCM).
VDDA1 vdd vdda1 0
VCMO1 vcmo1 0 dc 0.9 ac 0
X1 vdda1 0 ip1 in1 op1 on1 vcmo1 vbn vbnc vbp vbpc 0 vdd cmn1 cmg1 sulpipe_ota1_cmbrk
VJ1 cmg1 cmn1 dc 0 ac 0
IJ1 0 cmg1 dc 0 ac 0
VVP1 in1 sp1 dc 0 ac 0
VVN1 ip1 sn1 dc 0 ac 0
IIP1 0 in1 dc 0 ac 0
IIN1 0 ip1 dc 0 ac 0
XCFP1_0 sp1 op1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFP1_1 sp1 op1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFP1_2 sp1 op1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFP1_3 sp1 op1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP1_0 sp1 dp1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP1_1 sp1 dp1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP1_2 sp1 dp1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP1_3 sp1 dp1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
CWSP1 sp1 0 20f
CWOP1 op1 0 0.13p
CXP1 op1 0 0.59p
RFP1 fbP1 sp1 1G
RSP1 sp1 dp1 1G
XCFN1_0 sn1 on1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN1_1 sn1 on1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN1_2 sn1 on1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN1_3 sn1 on1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN1_0 sn1 dn1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN1_1 sn1 dn1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN1_2 sn1 dn1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN1_3 sn1 dn1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
CWSN1 sn1 0 20f
CWON1 on1 0 0.13p
CXN1 on1 0 0.59p
RFN1 fbN1 sn1 1G
RSN1 sn1 dn1 1G
EFP1 fbP1 vcm op1 on1 0.5
EFN1 fbN1 vcm on1 op1 0.5
VDP1 dp1 0 dc 0.9 pwl(0 0.9 5n 0.9 5.5n 0.675 300n 0.675 300.5n 0.6)
VDN1 dn1 0 dc 0.9 pwl(0 0.9 5n 0.9 5.5n 1.125 300n 1.125 300.5n 1.2)
* ================= opamp 2: Cs = Cf = 2 units, load 0.34 pF a side
* Opamp 2's load is stage 3's input, 336 fF a side at slow_hot (bench stage_load, commit f37d15a; 301 to
* 329 fF at the other corners; budget 0.35 pF), and its output wiring ~0.13 pF a side (131 fF on VOUTP
* in the extraction of the redrawn sulpipe_mdac2).
VDDA2 vdd vdda2 0
VCMO2 vcmo2 0 dc 0.9 ac 0
X2 vdda2 0 ip2 in2 op2 on2 vcmo2 vbn vbnc vbp vbpc 0 vdd cmn2 cmg2 sulpipe_ota2_cmbrk
VJ2 cmg2 cmn2 dc 0 ac 0
IJ2 0 cmg2 dc 0 ac 0
VVP2 in2 sp2 dc 0 ac 0
VVN2 ip2 sn2 dc 0 ac 0
IIP2 0 in2 dc 0 ac 0
IIN2 0 ip2 dc 0 ac 0
XCFP2_0 sp2 op2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFP2_1 sp2 op2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP2_0 sp2 dp2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP2_1 sp2 dp2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
CWSP2 sp2 0 20f
CWOP2 op2 0 0.13p
CXP2 op2 0 0.34p
RFP2 fbP2 sp2 1G
RSP2 sp2 dp2 1G
XCFN2_0 sn2 on2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN2_1 sn2 on2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN2_0 sn2 dn2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN2_1 sn2 dn2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
CWSN2 sn2 0 20f
CWON2 on2 0 0.13p
CXN2 on2 0 0.34p
RFN2 fbN2 sn2 1G
RSN2 sn2 dn2 1G
EFP2 fbP2 vcm op2 on2 0.5
EFN2 fbN2 vcm on2 op2 0.5
VDP2 dp2 0 dc 0.9 pwl(0 0.9 5n 0.9 5.5n 0.675 300n 0.675 300.5n 0.6)
VDN2 dn2 0 dc 0.9 pwl(0 0.9 5n 0.9 5.5n 1.125 300n 1.125 300.5n 1.2)
* ================= opamp 3: Cs = Cf = 1 units, load 0.34 pF a side
* Opamp 3's load is stage 4's input, the same block as stage 3's: 336 fF a side at slow_hot (bench
* stage_load, commit f37d15a); stage 5 drives the flash's three comparators, lighter. Its output wiring
* ~0.13 pF a side (115 fF on VOUTP in the extraction of the redrawn sulpipe_mdac3).
VDDA3 vdd vdda3 0
VCMO3 vcmo3 0 dc 0.9 ac 0
X3 vdda3 0 ip3 in3 op3 on3 vcmo3 vbn vbnc vbp vbpc 0 vdd cmn3 cmg3 sulpipe_ota3_cmbrk
VJ3 cmg3 cmn3 dc 0 ac 0
IJ3 0 cmg3 dc 0 ac 0
VVP3 in3 sp3 dc 0 ac 0
VVN3 ip3 sn3 dc 0 ac 0
IIP3 0 in3 dc 0 ac 0
IIN3 0 ip3 dc 0 ac 0
XCFP3_0 sp3 op3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP3_0 sp3 dp3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
CWSP3 sp3 0 20f
CWOP3 op3 0 0.13p
CXP3 op3 0 0.34p
RFP3 fbP3 sp3 1G
RSP3 sp3 dp3 1G
XCFN3_0 sn3 on3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN3_0 sn3 dn3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
CWSN3 sn3 0 20f
CWON3 on3 0 0.13p
CXN3 on3 0 0.34p
RFN3 fbN3 sn3 1G
RSN3 sn3 dn3 1G
EFP3 fbP3 vcm op3 on3 0.5
EFN3 fbN3 vcm on3 op3 0.5
VDP3 dp3 0 dc 0.9 pwl(0 0.9 5n 0.9 5.5n 0.675 300n 0.675 300.5n 0.6)
VDN3 dn3 0 dc 0.9 pwl(0 0.9 5n 0.9 5.5n 1.125 300n 1.125 300.5n 1.2)
* start the operating point at the intended state (the DC network also admits a latched one)
.nodeset v(op1)=0.9 v(on1)=0.9 v(sp1)=0.9 v(sn1)=0.9 v(in1)=0.9 v(ip1)=0.9 v(x1.x1)=0.75 v(x1.x2)=0.75 v(x1.tail)=0.25
.nodeset v(op2)=0.9 v(on2)=0.9 v(sp2)=0.9 v(sn2)=0.9 v(in2)=0.9 v(ip2)=0.9 v(x2.x1)=0.75 v(x2.x2)=0.75 v(x2.tail)=0.25
.nodeset v(op3)=0.9 v(on3)=0.9 v(sp3)=0.9 v(sn3)=0.9 v(in3)=0.9 v(ip3)=0.9 v(x3.x1)=0.75 v(x3.x2)=0.75 v(x3.tail)=0.25
.control
pre_set noaskquit
save v(in1) v(ip1) v(sp1) v(sn1) v(op1) v(on1) v(vcmo1) i(vdda1) i(vvp1) i(vvn1) v(in2) v(ip2) v(sp2) v(sn2) v(op2) v(on2) v(vcmo2) i(vdda2) i(vvp2) i(vvn2) v(in3) v(ip3) v(sp3) v(sn3) v(op3) v(on3) v(vcmo3) i(vdda3) i(vvp3) i(vvn3) v(cmn1) v(cmg1) i(vj1) v(cmn2) v(cmg2) i(vj2) v(cmn3) v(cmg3) i(vj3)
op
let os1 = 1000*(v(in1)-v(ip1))
let iq1 = 1e6*i(vdda1)
let os2 = 1000*(v(in2)-v(ip2))
let iq2 = 1e6*i(vdda2)
let os3 = 1000*(v(in3)-v(ip3))
let iq3 = 1e6*i(vdda3)
echo "ota1_offset_mv = $&os1"
echo "ota1_idd_ua = $&iq1"
echo "ota2_offset_mv = $&os2"
echo "ota2_idd_ua = $&iq2"
echo "ota3_offset_mv = $&os3"
echo "ota3_idd_ua = $&iq3"
echo "offset_mv = $&os1"
echo "offset_mv = $&os2"
echo "offset_mv = $&os3"
alter VVP1 ac=0.5
alter VVN1 ac=-0.5
alter VVP2 ac=0.5
alter VVN2 ac=-0.5
alter VVP3 ac=0.5
alter VVN3 ac=-0.5
ac dec 40 1 3e9
let tv1 = -(v(sp1)-v(sn1))/(v(in1)-v(ip1))
let am1 = mag((v(op1)-v(on1))/(v(ip1)-v(in1)))
let a01 = db(am1[1])
meas ac fu1 when am1=1 fall=1
let fum1 = fu1/1e6
echo "ota1_gain_db = $&a01"
echo "ota1_ugf_mhz = $&fum1"
echo "gain_db = $&a01"
echo "ugf_mhz = $&fum1"
let tv2 = -(v(sp2)-v(sn2))/(v(in2)-v(ip2))
let am2 = mag((v(op2)-v(on2))/(v(ip2)-v(in2)))
let a02 = db(am2[1])
meas ac fu2 when am2=1 fall=1
let fum2 = fu2/1e6
echo "ota2_gain_db = $&a02"
echo "ota2_ugf_mhz = $&fum2"
echo "gain_db = $&a02"
echo "ugf_mhz = $&fum2"
let tv3 = -(v(sp3)-v(sn3))/(v(in3)-v(ip3))
let am3 = mag((v(op3)-v(on3))/(v(ip3)-v(in3)))
let a03 = db(am3[1])
meas ac fu3 when am3=1 fall=1
let fum3 = fu3/1e6
echo "ota3_gain_db = $&a03"
echo "ota3_ugf_mhz = $&fum3"
echo "gain_db = $&a03"
echo "ugf_mhz = $&fum3"
alter VVP1 ac=0
alter VVN1 ac=0
alter IIP1 ac=0.5
alter IIN1 ac=-0.5
alter VVP2 ac=0
alter VVN2 ac=0
alter IIP2 ac=0.5
alter IIN2 ac=-0.5
alter VVP3 ac=0
alter VVN3 ac=0
alter IIP3 ac=0.5
alter IIN3 ac=-0.5
ac dec 40 1 3e9
let inn1 = (i(vvp1)-i(vvn1))/2
let ti1 = inn1/(0.5-inn1)
let tt1 = (ti1*ac1.tv1 - 1)/(1+ti1)
let tm1 = mag(tt1)
let tp1 = 180/pi*cph(tt1)
meas ac fc1 when tm1=1 fall=1
meas ac ph1 find tp1 at=fc1
let pm1 = 180 + ph1
let fcmhz1 = fc1/1e6
echo "ota1_fc_mhz = $&fcmhz1"
echo "ota1_pm_deg = $&pm1"
echo "pm_deg = $&pm1"
let inn2 = (i(vvp2)-i(vvn2))/2
let ti2 = inn2/(0.5-inn2)
let tt2 = (ti2*ac1.tv2 - 1)/(1+ti2)
let tm2 = mag(tt2)
let tp2 = 180/pi*cph(tt2)
meas ac fc2 when tm2=1 fall=1
meas ac ph2 find tp2 at=fc2
let pm2 = 180 + ph2
let fcmhz2 = fc2/1e6
echo "ota2_fc_mhz = $&fcmhz2"
echo "ota2_pm_deg = $&pm2"
echo "pm_deg = $&pm2"
let inn3 = (i(vvp3)-i(vvn3))/2
let ti3 = inn3/(0.5-inn3)
let tt3 = (ti3*ac1.tv3 - 1)/(1+ti3)
let tm3 = mag(tt3)
let tp3 = 180/pi*cph(tt3)
meas ac fc3 when tm3=1 fall=1
meas ac ph3 find tp3 at=fc3
let pm3 = 180 + ph3
let fcmhz3 = fc3/1e6
echo "ota3_fc_mhz = $&fcmhz3"
echo "ota3_pm_deg = $&pm3"
echo "pm_deg = $&pm3"
alter IIP1 ac=0
alter IIN1 ac=0
alter IIP2 ac=0
alter IIN2 ac=0
alter IIP3 ac=0
alter IIN3 ac=0
alter VJ1 ac=1
alter VJ2 ac=1
alter VJ3 ac=1
ac dec 200 1k 1g
let cmtv1 = -v(cmn1)/v(cmg1)
let cmtv2 = -v(cmn2)/v(cmg2)
let cmtv3 = -v(cmn3)/v(cmg3)
alter VJ1 ac=0
alter VJ2 ac=0
alter VJ3 ac=0
alter IJ1 ac=1
alter IJ2 ac=1
alter IJ3 ac=1
ac dec 200 1k 1g
* Ti: the current that IJ sends through VJ into the sense network over the rest, into M9's gate
let cmti1 = i(vj1)/(1 - i(vj1))
let cmti2 = i(vj2)/(1 - i(vj2))
let cmti3 = i(vj3)/(1 - i(vj3))
set wr_singlescale
set wr_vecnames
foreach k 1 2 3
  let tvr = real(ac3.cmtv{$k})
  let tvi = imag(ac3.cmtv{$k})
  let tir = real(cmti{$k})
  let tii = imag(cmti{$k})
  wrdata ota_cm{$k}.txt tvr tvi tir tii
end
tran 0.02n 600n
let vo1 = v(op1)-v(on1)
meas tran vs1 find vo1 at=45n
meas tran vf1 find vo1 at=295n
meas tran vw1 find vo1 at=595n
let sw1 = 100*(1 - (vw1/vf1)/(0.6/0.45))
echo "ota1_swing_err_pct = $&sw1"
echo "swing_err_pct = $&sw1"
let se1 = 100*abs(vs1-vf1)/abs(vf1)
echo "ota1_settle_err_pct = $&se1"
echo "settle_err_pct = $&se1"
let vo2 = v(op2)-v(on2)
meas tran vs2 find vo2 at=45n
meas tran vf2 find vo2 at=295n
meas tran vw2 find vo2 at=595n
let sw2 = 100*(1 - (vw2/vf2)/(0.6/0.45))
echo "ota2_swing_err_pct = $&sw2"
echo "swing_err_pct = $&sw2"
let se2 = 100*abs(vs2-vf2)/abs(vf2)
echo "ota2_settle_err_pct = $&se2"
echo "settle_err_pct = $&se2"
let vo3 = v(op3)-v(on3)
meas tran vs3 find vo3 at=45n
meas tran vf3 find vo3 at=295n
meas tran vw3 find vo3 at=595n
let sw3 = 100*(1 - (vw3/vf3)/(0.6/0.45))
echo "ota3_swing_err_pct = $&sw3"
echo "swing_err_pct = $&sw3"
let se3 = 100*abs(vs3-vf3)/abs(vf3)
echo "ota3_settle_err_pct = $&se3"
echo "settle_err_pct = $&se3"
.endc
.end
