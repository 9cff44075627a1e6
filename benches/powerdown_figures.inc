* powerdown_figures.inc: figures of the power-down benches
* The figures of the power-down benches (powerdown, powerdown_ic), read from a
* run of 2.4 us that ends with EN low and the phases running; included inside
* the deck's .control block after its tran line.
* idd_ua: mean current of the whole VDDA supply over the last 1 us (1.4 to 2.4 us).
* ibias_pin_ua: mean current into the IBIAS pin from its source (its mirror
* part and its 10 Mohm). fastchg_v, raw_*_v: levels at 2.39 us.
* raw_off_rail_pct: worst distance of a raw bit from its nearer rail, in % of
* VDDA (design review F6: <= 10).
meas tran i_avg avg i(vdda) from=1.4u to=2.4u
let idd_ua = -i_avg*1e6
echo "idd_ua = $&idd_ua"
* idd_quiet_ua: the mean of i(vdda) at the 20 instants of that 1 us that lie
* midway between phase edges (22 ns and 72 ns into each period): the static
* current, without the phase edges' coupling to VDDA, which a 1 us average of
* the simulated current keeps only to within about 1 nA.
let iq = 0
let nq = 0
let tq = 1.422e-6
while tq < 2.4e-6
  meas tran iq_t find i(vdda) at=$&tq
  let iq = iq + iq_t
  let nq = nq + 1
  let tq = tq + 50e-9
end
let idd_quiet_ua = -iq/nq*1e6
echo "idd_quiet_ua = $&idd_quiet_ua"
meas tran i_ib avg i(vib) from=1.4u to=2.4u
meas tran vdd_avg avg v(vdda) from=1.4u to=2.4u
let ibias_pin_ua = i_ib*1e6
echo "ibias_pin_ua = $&ibias_pin_ua"
meas tran fastchg_v find v(fastchg) at=2.39u
echo "fastchg_v = $&fastchg_v"
let raw_off_rail_pct = 0
foreach n s1h s1l s2h s2l s3h s3l s4h s4l s5h s5l f2 f1 f0
  meas tran raw_$n find v($n) at=2.39u
  let lvl = raw_$n
  echo "raw_{$n}_v = $&lvl"
  let lvl = lvl/vdd_avg
  let off = 100*lvl
  if lvl > 0.5
    let off = 100*(1 - lvl)
  end
  if off > raw_off_rail_pct
    let raw_off_rail_pct = off
  end
end
echo "raw_off_rail_pct = $&raw_off_rail_pct"
