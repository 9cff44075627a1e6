offset: sulpipe_cmp threshold against a 0.5 mV staircase around +Vref/4
* One comparator as a stage's H comparator: REFP = VTHP, REFN = VTHN from a resistor ladder
* between VREFP and VREFN (each through 50 ohm): 8 segments of 4 kohm (32 kohm, the budget's least),
* so VTHP (5/8) and VTHN (3/8) each see 7.5 kohm, decoupled by 1 pF (bench estimate of the
* sulpipe_ladder). Ideal threshold: INP-INN = VTHP-VTHN = 0.125 V.
* CLK 10 MHz as CK1: low 0..44 ns of each period (reset), high 44..100 ns (evaluate).
* EN is low until 20 ns (forces OUTP = 0), in the first reset phase.
* Staircase: decision k (CLK rising at 144 ns + k*100 ns, k = 0..400) sees
*   vin = 0.025 V + k * 0.5 mV, i.e. 0.125 V -100 mV .. +100 mV; the step is taken 10..12 ns
*   into each period, in the reset phase; INP/INN = 0.9 V +- vin/2, each through 100 ohm.
* offset_mv = (vin of the first decision with OUTP high) - 125 mV. The trip point must lie inside
* the range: if OUTP is already high at k = 0, or never rises, the run fails (a deliberately
* failing measure) and no offset is printed.
* kick_mv: the largest dip of VTHP below 0.9625 V during one decision near the middle of the run
* (the comparator's kickback on a ladder tap).
.include ../spice/sulpipe_cmp.spice

.param v0 = 0.025
.param vstep = 0.0005

VDD  vdda 0 {vdd}
* reference ladder
VRP  rp 0 1.15
RRP  rp t8 50
VRN  rn 0 0.65
RRN  rn t0 50
RL1  t0 t1 4k
RL2  t1 t2 4k
RL3  t2 vthn 4k
RL4  vthn t4 4k
RL5  t4 vthp 4k
RL6  vthp t6 4k
RL7  t6 t7 4k
RL8  t7 t8 4k
CTP  vthp 0 1p
CTN  vthn 0 1p
* staircase (bench-only behavioural source)
BVD  vd 0 V = {v0} + {vstep} * (floor(max(time - 110n, 0) / 100n) - 1
+ + min((max(time - 110n, 0) / 100n - floor(max(time - 110n, 0) / 100n)) * 50, 1))
BIP  sip 0 V = 0.9 + v(vd) / 2
BIN  sin 0 V = 0.9 - v(vd) / 2
RIP  sip inp 100
RIN  sin inn 100
VEN  en 0 PWL(0 0 20n 0 20.2n {vdd})
VCK  clk 0 PULSE(0 {vdd} 44n 0.2n 0.2n 55.8n 100n)
X1 vdda 0 inp inn vthp vthn clk en outp outn sulpipe_cmp
COP  outp 0 20f
CON  outn 0 20f

.control
pre_set noaskquit
save outp vdda vthp vd
tran 1n 40.2u 0 5n
let half = v(vdda)[1] / 2
meas tran ttrip when v(outp)=$&half rise=1
meas tran vkmin min v(vthp) from=20.14u to=20.24u
let ktrip = floor((ttrip - 140n) / 100n)
if ktrip < 1
  echo "offset: OUTP already high at the first step; the staircase does not bracket the trip point"
  meas tran bracket_fail when v(outp)=10
  let failed = bracket_fail
else
  let tdec = 144n + ktrip * 100n
  meas tran vtrip find v(vd) at=$&tdec
  let offmv = (vtrip - 0.125) * 1000
  let kick = (0.9625 - vkmin) * 1000
  echo "offset_mv = $&offmv"
  echo "kick_mv = $&kick"
end
.endc
.end
