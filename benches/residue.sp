residue: stage-1 MDAC residue gain, each DAC state over the full residue swing
* sulpipe_mdac1 drives sulpipe_mdac2, which samples it as in the converter (its load).
* References VREFP 1.15 V, VREFN 0.65 V, VCM 0.9 V, each through 50 ohm; inputs through 100 ohm.
* Phases at VDDA swing, 0.5 ns edges: stage 1 samples 0..45 ns (PSE falls at 44 ns), amplifies
* 50..95 ns; stage 2 the other way round (its DAC at D=0).
* For each state D = -1, 0, +1 forced in turn, 7 inputs put the residue at -0.45..+0.45 V
* differential, one conversion a 100 ns period (period 0 warms up at D=0); the residue is read
* at 94.5 ns of each period, just before PA falls, and the slope of residue against the input
* source's differential voltage is fitted by least squares per state.
* gain_n, gain_z, gain_p: the slopes for D = -1, 0, +1; gain: the one farthest from 2.
* offset_z_mv: the D=0 fit's residue at zero input, divided by 2 (input-referred).
* Bias: ideal 10 uA into diode-connected unit devices (bench only).
.include ../spice/sulpipe_mdac1.spice
.include ../spice/sulpipe_mdac2.spice
VDD vdd 0 {vdd}
VREFPS refps 0 1.15
RREFP refps vrefp 50
VREFNS refns 0 0.65
RREFN refns vrefn 50
VCMS cms 0 0.9
RCM cms vcm 50
* input staircase, phases and forced DAC states (generated: benches/residue_stim.py)
.include residue_stim.inc
RIP ips vinp 100
RIN ins vinn 100
* ---- bias lines: unit diodes at 10 uA, as sulpipe_bias makes VBN, VBNC, VBP, VBPC ----
IBN vdd vbn 10u
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
IBNC vdd vbnc 10u
XDNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
IBP vbp 0 10u
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
IBPC vbpc 0 10u
XDPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
* ---- stage 2 (the load) keeps its DAC at D = 0 ----
VDP2 dp2 0 0
VDP2B dp2b 0 {vdd}
VDN2 dn2 0 0
VDN2B dn2b 0 {vdd}
* ---- the stage under test and its load ----
X1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm ps1 ps1b pse1 pse1b pa1 pa1b dp1 dp1b dz1 dz1b dn1 dn1b vbn vbnc vbp vbpc sulpipe_mdac1
X2 vdd 0 o1p o1n o2p o2n vrefp vrefn vcm ps2 ps2b pse2 pse2b pa2 pa2b dp2 dp2b dz2 dz2b dn2 dn2b vbn vbnc vbp vbpc sulpipe_mdac2
.control
pre_set noaskquit
save v(o1p) v(o1n)
tran 0.1n 2200n
let vd = v(o1p)-v(o1n)
let xin = vector(21)
* the differential inputs of periods 1..21, as benches/residue_stim.py steps them
let n = 0
repeat 21
  let g = floor(n/7)
  let xin[$&n] = -0.475 + 0.25*g + 0.075*(n - 7*g)
  let n = n + 1
end
let y = vector(21)
let n = 0
repeat 21
  let tt = (n+1)*100e-9 + 94.5e-9
  meas tran rr find vd at=$&tt
  let y[$&n] = rr
  let n = n + 1
end
let xs = xin[0,6]
let ys = y[0,6]
let gn = (mean(xs*ys) - mean(xs)*mean(ys))/(mean(xs*xs) - mean(xs)*mean(xs))
let xs = xin[7,13]
let ys = y[7,13]
let gz = (mean(xs*ys) - mean(xs)*mean(ys))/(mean(xs*xs) - mean(xs)*mean(xs))
let oz = 1000*(mean(ys) - gz*mean(xs))/2
let xs = xin[14,20]
let ys = y[14,20]
let gp = (mean(xs*ys) - mean(xs)*mean(ys))/(mean(xs*xs) - mean(xs)*mean(xs))
let gw = gn
if abs(gz-2) > abs(gw-2)
  let gw = gz
end
if abs(gp-2) > abs(gw-2)
  let gw = gp
end
echo "gain_n = $&gn"
echo "gain_z = $&gz"
echo "gain_p = $&gp"
echo "gain = $&gw"
echo "offset_z_mv = $&oz"
.endc
.end
