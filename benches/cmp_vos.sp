cmp_vos: sulpipe_cmp systematic input-referred offset, staircase up and down through the threshold
* One comparator as a stage's H comparator with no mismatch: REFP = 0.9625 V, REFN = 0.8375 V
* (threshold +Vref/4: INP-INN = 0.125 V), each through 100 ohm, so that the figure is the cell's own
* and not a ladder tap's kickback (that is the locked offset bench's). INP/INN = 0.9 V +- vd/2, each
* through 100 ohm; vd = 0.125 V + x.
* CLK 10 MHz as CK1: low 0..44 ns of each period (reset), high 44..100 ns (evaluate); EN rises at
* 20 ns, in the first reset phase.
* Staircase: decision k (CLK rising at 144 ns + k*100 ns, k = 0 .. 2n) sees
*   x = -xr + dx*(k + 1/2) up to k = n, then x = xr + dx*(1/2 - (k-n)) back down; xr = 8 mV,
*   dx = 0.1 mV, n = 160: the two sweeps take the same values, none of them on a multiple of dx,
*   so a threshold reads to +-dx/2. Each step is taken 10..12 ns into a period, in the reset phase.
* Each decision is read from OUTP 50 ns after its CLK edge (the SR latch holds it for the period).
*   vos_up_mv: threshold met going up, the midpoint of the last low and the first high decision;
*   vos_dn_mv: the same going down (last high, first low). Any hysteresis shows as their difference.
*   vos_mv: the one farther from zero, signed, so hysteresis is counted in the figure.
*   hyst_mv = vos_up_mv - vos_dn_mv.
* Every decision of each sweep must be monotonic with one crossing: OUTP low at k = 0 and k = 2n,
* high at k = n, and one change of state in each sweep. Otherwise the staircase did not bracket the
* threshold (or the comparator chattered), the run fails on a deliberately failing measure and no
* figure is printed.
.include ../spice/sulpipe_cmp.spice

.param xr = 0.008
.param dx = 0.0001
.param nst = 160
.options reltol=1e-4

VDD  vdda 0 {vdd}
VTP  tp 0 0.9625
RTP  tp refp 100
VTN  tn 0 0.8375
RTN  tn refn 100
* staircase index (continuous over 2 ns at each step), folded at nst (bench-only behavioural source)
BKI  ki 0 V = floor(max(time - 110n, 0) / 100n) - 1
+ + min((max(time - 110n, 0) / 100n - floor(max(time - 110n, 0) / 100n)) * 50, 1)
BVD  vd 0 V = 0.125 - {xr} + {dx} * (0.5 + {nst} - abs(v(ki) - {nst}))
BIP  sip 0 V = 0.9 + v(vd) / 2
BIN  sin 0 V = 0.9 - v(vd) / 2
RIP  sip inp 100
RIN  sin inn 100
VEN  en 0 PWL(0 0 20n 0 20.2n {vdd})
VCK  clk 0 PULSE(0 {vdd} 44n 0.2n 0.2n 55.8n 100n)
X1 vdda 0 inp inn refp refn clk en outp outn sulpipe_cmp
* Load: a decoder's inputs and the raw-bit wiring.
COP  outp 0 20f
CON  outn 0 20f

.csparam xr = {xr}
.csparam dx = {dx}
.csparam nst = {nst}

.control
pre_set noaskquit
save outp vdda
tran 0.5n 32.4u 0 2n
let half = v(vdda)[1] / 2
let ntot = 2 * nst
let k = 0
let kup = -1
let kdn = -1
let nflip = 0
let dprev = 0
let bad = 0
while k <= ntot
  let tk = 194n + k * 100n
  meas tran dk find v(outp) at=$&tk
  let dd = 0
  if dk > half
    let dd = 1
  end
  if k = 0
    if dd = 1
      let bad = 1
    end
  else
    if dd <> dprev
      let nflip = nflip + 1
      if k <= nst
        let kup = k
      else
        let kdn = k
      end
    end
  end
  if k = nst
    if dd = 0
      let bad = 1
    end
  end
  if k = ntot
    if dd = 1
      let bad = 1
    end
  end
  let dprev = dd
  let k = k + 1
end
if nflip <> 2
  let bad = 1
end
if kup < 1
  let bad = 1
end
if kdn < 1
  let bad = 1
end
if bad = 1
  echo "cmp_vos: the staircase did not bracket the threshold once each way ($&nflip changes of state)"
  meas tran bracket_fail when v(outp)=10
  let failed = bracket_fail
else
  let vup = (-xr + dx * kup) * 1000
  let vdn = (xr - dx * (kdn - nst - 1)) * 1000
  let vos = vup
  if abs(vdn) > abs(vup)
    let vos = vdn
  end
  let hys = vup - vdn
  echo "vos_up_mv = $&vup"
  echo "vos_dn_mv = $&vdn"
  echo "hyst_mv = $&hys"
  echo "vos_mv = $&vos"
end
.endc
.end
