cm_loop: each drawn MDAC's common-mode loop, broken at its CMFB sense gate, in amplify with its next stage as load
* Run by benches/cm_loop.py, which adds the cells SULPIPE_MDACk_cmbrk (python/sulpipe/loopbreak.py):
* each drawn MDAC as extracted, with its opamp's node VCMS split in two, the sense network (RS1/RS2,
* CS1/CS2 and all the node's wiring) on port 26 and the gate of the CMFB sense device M9 alone on
* port 27, and its summing nodes SP, SN brought out on ports 28 and 29.
* Four stages, each as spice/sulpipe_adc.spice connects it, in its own circuit (its own references,
* bias and IBIAS source, so that no injection reaches another stage's loop):
*   stage 1 (sulpipe_mdac1) into stage 2 sampling: sulpipe_mdac2 with PS, PSE high, PA low, its
*     sub-ADC (two sulpipe_cmp in reset, the DAC decoder with PA low) and the 30 fF routes
*   stage 2 (sulpipe_mdac2) into stage 3 sampling (sulpipe_mdac3 and its sub-ADC)
*   stage 3 (sulpipe_mdac3) into stage 4 sampling (sulpipe_mdac3 and its sub-ADC)
*   stage 5 (sulpipe_mdac3) into the flash (three sulpipe_cmp in reset)
* The stage under test amplifies: PA high, PS and PSE low, its DAC at D = 0 (DZ high). Its inputs sit
* at VCM (its sampling switches are open). Its summing nodes float above a few hertz: a 1e9 H inductor
* from each to VCM sets them at DC only. The sampling stage's outputs carry the 30 fF route.
* References VREFP 1.15 V, VREFN 0.65 V, VCM 0.9 V, each through 50 ohm; IBIAS 20 uA from a mirror
* returned to VDDA (10 Mohm || 1 pF), into the real sulpipe_bias, EN high at VDDD, FASTCHG low; the
* ladder taps as ideal sources.
* Injection at the break (python/sulpipe/loopgain.py): VJk from the sense node (driving side) to M9's
* gate (receiving side), then IJk into the gate; the deck writes Tv and Ti, 200 points a decade.
.include ../spice/sulpipe_mdac1.spice
.include ../spice/sulpipe_mdac2.spice
.include ../spice/sulpipe_mdac3.spice
.include ../spice/sulpipe_subadc.spice
.include ../spice/sulpipe_flash.spice
.include ../spice/sulpipe_bias.spice
* one stage's pins: references through 50 ohm, IBIAS from a mirror returned to VDDA (its current
* falls to zero with the voltage across it, 0.1 V knee), as benches/converter.inc drives them
.subckt cm_pins vdda vrefp vrefn vcm ibias
VRP vrefp_s 0 1.15
RRP vrefp_s vrefp 50
VRN vrefn_s 0 0.65
RRN vrefn_s vrefn 50
VCM vcm_s 0 0.9
RCM vcm_s vcm 50
BIB vdda ibias I = 20u*tanh(max(V(vdda,ibias),0)/0.1)
RB vdda ibias 10meg
CB vdda ibias 1p
.ends cm_pins
VDDA vdda 0 {vdd}
VEN en 0 {vddd}
* ladder taps: VCM +- Vref/8 (stage thresholds), +- Vref/4 (flash)
VTHP vthp 0 0.9625
VTHN vthn 0 0.8375
VTFP vtfp 0 1.025
VTFN vtfn 0 0.775
VTMID vtmid 0 0.9
* ports of an MDAC: VDDA VSSA VINP VINN VOUTP VOUTN VREFP VREFN VCM PS PSB PSE PSEB PA PAB DP DPB DZ DZB DN DNB
*   VBN VBNC VBP VBPC; under test: PS PSB PSE PSEB PA PAB = 0 1 0 1 1 0, DP..DNB = 0 1 1 0 0 1 (D = 0);
*   sampling: PS PSB PSE PSEB PA PAB = 1 0 1 0 0 1, its DAC lines from its own decoder (PA low)
* ================= stage 1 into stage 2
XP1 vdda vrefp1 vrefn1 vcm1 ibias1 cm_pins
XB1 vdda 0 ibias1 en 0 vbn1 vbnc1 vbp1 vbpc1 sulpipe_bias
XT1 vdda 0 vcm1 vcm1 o1p o1n vrefp1 vrefn1 vcm1 0 vdda 0 vdda vdda 0 0 vdda vdda 0 0 vdda
+ vbn1 vbnc1 vbp1 vbpc1 n1 g1 sp1 sn1 sulpipe_mdac1_cmbrk
L1P sp1 vcm1 1e9
L1N sn1 vcm1 1e9
VJ1 g1 n1 dc 0 ac 0
IJ1 0 g1 dc 0 ac 0
XA12 vdda 0 o1p o1n vthp vthn 0 en 0 h12 l12 d12p d12pb d12z d12zb d12n d12nb sulpipe_subadc
XL12 vdda 0 o1p o1n q12p q12n vrefp1 vrefn1 vcm1 vdda 0 vdda 0 0 vdda d12p d12pb d12z d12zb d12n d12nb
+ vbn1 vbnc1 vbp1 vbpc1 sulpipe_mdac2
CW1P o1p 0 30f
CW1N o1n 0 30f
CW12P q12p 0 30f
CW12N q12n 0 30f
* ================= stage 2 into stage 3
XP2 vdda vrefp2 vrefn2 vcm2 ibias2 cm_pins
XB2 vdda 0 ibias2 en 0 vbn2 vbnc2 vbp2 vbpc2 sulpipe_bias
XT2 vdda 0 vcm2 vcm2 o2p o2n vrefp2 vrefn2 vcm2 0 vdda 0 vdda vdda 0 0 vdda vdda 0 0 vdda
+ vbn2 vbnc2 vbp2 vbpc2 n2 g2 sp2 sn2 sulpipe_mdac2_cmbrk
L2P sp2 vcm2 1e9
L2N sn2 vcm2 1e9
VJ2 g2 n2 dc 0 ac 0
IJ2 0 g2 dc 0 ac 0
XA23 vdda 0 o2p o2n vthp vthn 0 en 0 h23 l23 d23p d23pb d23z d23zb d23n d23nb sulpipe_subadc
XL23 vdda 0 o2p o2n q23p q23n vrefp2 vrefn2 vcm2 vdda 0 vdda 0 0 vdda d23p d23pb d23z d23zb d23n d23nb
+ vbn2 vbnc2 vbp2 vbpc2 sulpipe_mdac3
CW2P o2p 0 30f
CW2N o2n 0 30f
CW23P q23p 0 30f
CW23N q23n 0 30f
* ================= stage 3 into stage 4
XP3 vdda vrefp3 vrefn3 vcm3 ibias3 cm_pins
XB3 vdda 0 ibias3 en 0 vbn3 vbnc3 vbp3 vbpc3 sulpipe_bias
XT3 vdda 0 vcm3 vcm3 o3p o3n vrefp3 vrefn3 vcm3 0 vdda 0 vdda vdda 0 0 vdda vdda 0 0 vdda
+ vbn3 vbnc3 vbp3 vbpc3 n3 g3 sp3 sn3 sulpipe_mdac3_cmbrk
L3P sp3 vcm3 1e9
L3N sn3 vcm3 1e9
VJ3 g3 n3 dc 0 ac 0
IJ3 0 g3 dc 0 ac 0
XA34 vdda 0 o3p o3n vthp vthn 0 en 0 h34 l34 d34p d34pb d34z d34zb d34n d34nb sulpipe_subadc
XL34 vdda 0 o3p o3n q34p q34n vrefp3 vrefn3 vcm3 vdda 0 vdda 0 0 vdda d34p d34pb d34z d34zb d34n d34nb
+ vbn3 vbnc3 vbp3 vbpc3 sulpipe_mdac3
CW3P o3p 0 30f
CW3N o3n 0 30f
CW34P q34p 0 30f
CW34N q34n 0 30f
* ================= stage 5 into the flash
XP5 vdda vrefp5 vrefn5 vcm5 ibias5 cm_pins
XB5 vdda 0 ibias5 en 0 vbn5 vbnc5 vbp5 vbpc5 sulpipe_bias
XT5 vdda 0 vcm5 vcm5 o5p o5n vrefp5 vrefn5 vcm5 0 vdda 0 vdda vdda 0 0 vdda vdda 0 0 vdda
+ vbn5 vbnc5 vbp5 vbpc5 n5 g5 sp5 sn5 sulpipe_mdac3_cmbrk
L5P sp5 vcm5 1e9
L5N sn5 vcm5 1e9
VJ5 g5 n5 dc 0 ac 0
IJ5 0 g5 dc 0 ac 0
XFL5 vdda 0 o5p o5n vtfp vtfn vtmid 0 en f52 f51 f50 sulpipe_flash
CW5P o5p 0 30f
CW5N o5n 0 30f
.control
pre_set noaskquit
op
* the operating point of each stage under test: output CM and differential, its sense node
foreach s 1 2 3 5
  let vocm = (v(o{$s}p) + v(o{$s}n))/2
  let vod = 1000*(v(o{$s}p) - v(o{$s}n))
  let vs = v(n{$s})
  echo "s{$s}_vocm_v = $&vocm"
  echo "s{$s}_vod_mv = $&vod"
  echo "s{$s}_vcms_v = $&vs"
end
alter VJ1 ac=1
alter VJ2 ac=1
alter VJ3 ac=1
alter VJ5 ac=1
ac dec 200 1k 1g
let tv1 = -v(n1)/v(g1)
let tv2 = -v(n2)/v(g2)
let tv3 = -v(n3)/v(g3)
let tv5 = -v(n5)/v(g5)
alter VJ1 ac=0
alter VJ2 ac=0
alter VJ3 ac=0
alter VJ5 ac=0
alter IJ1 ac=1
alter IJ2 ac=1
alter IJ3 ac=1
alter IJ5 ac=1
ac dec 200 1k 1g
* Ti: the current that IJ sends through VJ into the sense network over the rest, into M9's gate
let ti1 = i(vj1)/(1 - i(vj1))
let ti2 = i(vj2)/(1 - i(vj2))
let ti3 = i(vj3)/(1 - i(vj3))
let ti5 = i(vj5)/(1 - i(vj5))
set wr_singlescale
set wr_vecnames
foreach s 1 2 3 5
  let tvr = real(ac1.tv{$s})
  let tvi = imag(ac1.tv{$s})
  let tir = real(ti{$s})
  let tii = imag(ti{$s})
  wrdata cm_loop_s{$s}.txt tvr tvi tir tii
end
.endc
.end
