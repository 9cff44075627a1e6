strobe: how long a comparator needs its input held after the strobe (design review R5-1)
* The comparators of stage k+1 strobe on CKx and must have decided before Px falls, when stage k
* opens its amplify switches and its residue collapses. One sulpipe_cmp as a stage's H comparator
* (REFP = VTHP, REFN = VTHN: threshold +Vref/4 = 125 mV), CLK at 10 MHz as CK1 (low 0..44 ns of each
* period, high from 44 ns, 0.3 ns edges), INP/INN = 0.9 V +- vin/2 through 100 ohm, the taps through
* the ladder's 7.5 kohm with 2 pF.
* Overdrive: RSD absorbs a threshold error of Vref/4 = 125 mV and the threshold budget books 100 mV of
* it (sulpipe design description, section Budgets), so the margin that a decision must keep is
* od = 25 mV: an input 25 mV past the comparator's threshold must be decided right.
* Collapse: the input moves from one side of the threshold to the other (thr + od to thr - od, and
* back), in 0.3 ns, a time tc after CLK's 50 % point; that is worse than the stage-1 core's own
* residue at slow_hot (about 18 % of its value within 0.3 ns of Px falling).
* Block j (periods 2j and 2j+1, j = 0..20) has tc = j x 0.05 ns (0 to 1.0 ns):
*   period 2j:   vin = thr + od, collapsing to thr - od at tc: the right decision is OUTP high;
*   period 2j+1: vin = thr - od, collapsing to thr + od at tc: the right decision is OUTP low;
* so every decision flips the latch (EN low until 20 ns leaves OUTP low before the first).
* Each decision is read 90 ns into its period. Prints t_need_ns, the least tc from which every
* later tc decides right in both periods, wrong_count (wrong decisions over all tc) and
* right_at_0 (1 when even tc = 0 decides right). With no tc that decides right no t_need_ns is
* printed (a check that can't run fails).
* The same run holds a sub-ADC (sulpipe_subadc, as stage 2's) on the clock generator's own CK2 and
* PA = P1 (sulpipe_clkgen, with the loads of benches/clkgen.sp), whose input collapses at P2's fall
* as stage 1's residue does: the input is held at thr + od or thr - od, alternately, while P2 is
* high, and moves to the other one as P2 falls from 90 % to 80 % of VDDA (the first opening of the
* switches, as benches/clkgen.sp reads it). Its H decision of period p is read 140 ns into the
* period; subadc_wrong counts the wrong ones over periods 2 to 39.
.include ../spice/sulpipe_cmp.spice
.include ../spice/sulpipe_clkgen.spice
.include ../spice/sulpipe_subadc.spice

.param thr = 0.125
.param od = 0.025
.param va = {thr - od}
.param vb = {thr + od}

VDD  vdda 0 {vdd}
* taps: VTHP = 0.9625 V, VTHN = 0.8375 V, 7.5 kohm each with 2 pF of decoupling
VTP  tp 0 0.9625
RTP  tp vthp 7.5k
CTP  vthp 0 2p
VTN  tn 0 0.8375
RTN  tn vthn 7.5k
CTN  vthn 0 2p
* period p, local time tp, block j = floor(p / 2), tc = j x 0.05 ns
BVD  vd 0 V = {vb} + ({va} - {vb}) * (1 - 2 * (floor(time / 100n) - 2 * floor(time / 200n)))
+ * min(max((time - 100n * floor(time / 100n) - 44.15n - 0.05n * floor(time / 200n)) / 0.3n, 0), 1)
+ + (floor(time / 100n) - 2 * floor(time / 200n)) * ({va} - {vb})
BIP  sip 0 V = 0.9 + v(vd) / 2
BIN  sin 0 V = 0.9 - v(vd) / 2
RIP  sip inp 100
RIN  sin inn 100
VEN  en 0 PWL(0 0 20n 0 20.2n {vdd})
VCK  clk 0 PULSE(0 {vdd} 44n 0.3n 0.3n 55.7n 100n)
X1 vdda 0 inp inn vthp vthn clk en outp outn sulpipe_cmp
* load: a decoder's inputs and the raw-bit wiring
COP  outp 0 20f
CON  outn 0 20f

* ---- the sub-ADC on the clock generator ----
VPHI1 phi1 0 pulse(0 {vddd} 0 0.5n 0.5n 44.5n 100n)
VPHI2 phi2 0 pulse(0 {vddd} 50n 0.5n 0.5n 44.5n 100n)
VEND  end 0 PWL(0 0 20n 0 20.5n {vddd})
XCK vdda 0 phi1 phi2 end p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 ck2 sulpipe_clkgen
* the loads of benches/clkgen.sp: bench phase_load at slow_cold (cap high), commit f37d15a, pF
.param c_p1=1.438 c_p1b=1.420 c_p1e=0.451 c_p1eb=0.372
.param c_p2=0.692 c_p2b=0.649 c_p2e=0.258 c_p2eb=0.212
.param c_ck1=0.021 c_ck2=0.025
.param load_scale=1
CL1 p1 0 {load_scale*c_p1*1e-12}
CL2 p1b 0 {load_scale*c_p1b*1e-12}
CL3 p1e 0 {load_scale*c_p1e*1e-12}
CL4 p1eb 0 {load_scale*c_p1eb*1e-12}
CL5 p2 0 {load_scale*c_p2*1e-12}
CL6 p2b 0 {load_scale*c_p2b*1e-12}
CL7 p2e 0 {load_scale*c_p2e*1e-12}
CL8 p2eb 0 {load_scale*c_p2eb*1e-12}
CL9 ck1 0 {c_ck1*1e-12}
CL10 ck2 0 {c_ck2*1e-12}
* block p runs from p x 100 + 70 ns (P2 high) for 100 ns; held value H_p = thr + od for even p and
* thr - od for odd p; g rises from 0 to 1 as P2 falls through 90 % .. 80 % of VDDA and stays 1 from
* 60 ns into the block (P2 is low then), so the input moves once a block, at P2's fall
BG   g 0 V = max(min(1, max(0, (0.9 * v(vdda) - v(p2)) / (0.1 * v(vdda)))),
+ (time - 100n * floor((time - 70n) / 100n) - 70n) > 60n ? 1 : 0)
BVS  vs 0 V = {vb} + ({va} - {vb}) * (floor((time - 70n) / 100n) - 2 * floor((time - 70n) / 200n))
+ + ({va} - {vb}) * (1 - 2 * (floor((time - 70n) / 100n) - 2 * floor((time - 70n) / 200n))) * v(g)
BSP  ssp 0 V = 0.9 + v(vs) / 2
BSN  ssn 0 V = 0.9 - v(vs) / 2
RSP  ssp sinp 100
RSN  ssn sinn 100
VTP2 tp2 0 0.9625
RTP2 tp2 vthp2 7.5k
CTP2 vthp2 0 2p
VTN2 tn2 0 0.8375
RTN2 tn2 vthn2 7.5k
CTN2 vthn2 0 2p
XSA vdda 0 sinp sinn vthp2 vthn2 ck2 end p1 sh sl sdp sdpb sdz sdzb sdn sdnb sulpipe_subadc
CSH sh 0 20f
CSL sl 0 20f

.control
pre_set noaskquit
save outp vdda sh
tran 20p 4.2u 0 20p
let half = v(vdda)[0] / 2
let need = -1
let done = 0
let wrong = 0
let right0 = 0
let j = 20
while j ge 0
  let ta = j * 200e-9 + 90e-9
  let tb = j * 200e-9 + 190e-9
  meas tran o2 find v(outp) at=$&ta
  meas tran o3 find v(outp) at=$&tb
  let ok = (o2 gt half) & (o3 lt half)
  let wrong = wrong + (o2 lt half) + (o3 gt half)
  if ok = 0
    let done = 1
  end
  if done = 0
    let need = j * 0.05e-9
  end
  if j = 0
    let right0 = ok
  end
  let j = j - 1
end
echo "wrong_count = $&wrong"
let swrong = 0
let p = 2
while p lt 40
  let tr = p * 100e-9 + 140e-9
  meas tran hv find v(sh) at=$&tr
  let even = 1 - 2 * (p / 2 - floor(p / 2))
  let swrong = swrong + (even * (hv lt half) + (1 - even) * (hv gt half))
  let p = p + 1
end
echo "subadc_wrong = $&swrong"
if need ge 0
  let t_need_ns = need * 1e9
  echo "t_need_ns = $&t_need_ns"
  echo "right_at_0 = $&right0"
end
.endc
.end
