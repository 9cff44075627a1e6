sulpipe clkgen: phase and comparator-clock timing of the clock generator alone
* sulpipe_clkgen with the loads that the converter puts on its outputs (parameters c_*, below), each
* measured by bench phase_load (the charge that the net takes over a full 0-to-VDDA edge / VDDA, on the
* drawn blocks' extractions). LOAD_SCALE scales the eight phase nets' loads (not CK1, CK2: the
* comparators stay) for the range that the redrawn MDACs' lighter switches bring (signoff's
* `--at load_scale=0.3`). PHI1, PHI2, EN at VDDD swing as in converter.inc. EN rises at
* 130 ns (PHI1 high) and falls at 780 ns (PHI2 high), so both EN edges meet a
* phase that is high. Times are 50 % of VDDA crossings, the worst of periods
* 2 to 6 (200 to 700 ns).
* Prints:
*   ck1_delay_ns, ck2_delay_ns  CKx rising minus PxE falling (least of the periods):
*                               the comparators strobe only after the top plates open
*   ck_delay_max_ns             the largest of those over both phases and all periods
*   ck_after_eb_ns              CKx rising minus PxEB rising (least, both phases): the
*                               pfet half of the top-plate switches opens on PxEB
*   early_lead_ns               Px falling minus PxE falling (least, both phases)
*   nonoverlap_ns               the other phase's early phase rising minus Px falling (least)
*   ck1_to_p1_ns, ck2_to_p2_ns  CKx rising (50 %) to the first opening of Px's switches (least):
*                               the earlier of Px falling to 90 % of VDDA (the lvt nfets
*                               start to open near there) and PxB rising to 10 %; the
*                               comparators must have decided by then (design review R5-1)
*   ck1_to_pa_ns, ck2_to_pa_ns  CK1 rising to P2 rising (stage 1's DAC drive may
*                               start), CK2 rising to P1 rising (least): the time the
*                               comparator decision, its SR latch and the DAC decoder
*                               have before the amplify phase needs the DAC
*   ck_wake_peak_v              highest CK1 in the 10 ns after EN rises (CK1 was low)
*   ck_sleep_peak_v             highest CK2 in the 10 ns after EN falls (CK2 was low)
*   p1_fall_ns                  P1 falling 90 % to 10 % of VDDA
*   idd_on_ua                   mean VDDA current over 2 periods, EN high
*   idd_off_ua                  mean VDDA current with EN low and the phases running
*                               (the 200 ns from 900 ns)
.include ../spice/sulpipe_clkgen.spice
VDDA vdda 0 {vdd}
VPHI1 phi1 0 pulse(0 {vddd} 0 0.5n 0.5n 44.5n 100n)
VPHI2 phi2 0 pulse(0 {vddd} 50n 0.5n 0.5n 44.5n 100n)
VEN en 0 pwl(0 0 130n 0 130.5n {vddd} 780n {vddd} 780.5n 0)
XCK vdda 0 phi1 phi2 en p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 ck2 sulpipe_clkgen
* Loads, pF: bench phase_load at slow_cold (ss, 1.7 V, -40 C, cap high), commit f37d15a (mdac1, mdac2,
* mdac3 redrawn with stages 2 to 5's switches sized for settling, the comparator, all extracted and
* finger-merged; the decoder on its schematic), rising edges; at commit 74381b1, before the switches were
* re-sized, P1 2.02, P1B 1.95, P2 1.51, P2B 1.33 pF. The macro's clock routes between the blocks are not
* drawn and not in these.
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
.control
save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(ck1) v(ck2) v(vdda) i(vdda)
tran 10p 1.1u
let half = v(vdda)[0]/2
let v10 = v(vdda)[0]*0.1
let v90 = v(vdda)[0]*0.9
let ck1_min = 1
let ck2_min = 1
let ck_max = -1
let eb_min = 1
let lead_min = 1
let nov_min = 1
let pa1_min = 1
let pa2_min = 1
let w1_min = 1
let w2_min = 1
let k = 2
while k < 7
  * phase 1 ends near k*100 + 45 ns, phase 2 near k*100 + 95 ns
  let ta = k*100e-9 + 40e-9
  let tb = k*100e-9 + 90e-9
  let tc = k*100e-9 + 140e-9
  meas tran t1e when v(p1e)=$&half fall=1 from=$&ta
  meas tran t1o when v(p1)=$&v90 fall=1 from=$&ta
  meas tran t1bo when v(p1b)=$&v10 rise=1 from=$&ta
  meas tran t1 when v(p1)=$&half fall=1 from=$&ta
  meas tran t1b when v(p1eb)=$&half rise=1 from=$&ta
  meas tran tk1 when v(ck1)=$&half rise=1 from=$&ta
  meas tran t2er when v(p2e)=$&half rise=1 from=$&ta
  meas tran t2r when v(p2)=$&half rise=1 from=$&ta
  meas tran t2e when v(p2e)=$&half fall=1 from=$&tb
  meas tran t2o when v(p2)=$&v90 fall=1 from=$&tb
  meas tran t2bo when v(p2b)=$&v10 rise=1 from=$&tb
  meas tran t2 when v(p2)=$&half fall=1 from=$&tb
  meas tran t2b when v(p2eb)=$&half rise=1 from=$&tb
  meas tran tk2 when v(ck2)=$&half rise=1 from=$&tb
  meas tran t1er when v(p1e)=$&half rise=1 from=$&tb
  meas tran t1r when v(p1)=$&half rise=1 from=$&tb
  let d = tk1 - t1e
  if d < ck1_min
    let ck1_min = d
  end
  if d > ck_max
    let ck_max = d
  end
  let d = tk2 - t2e
  if d < ck2_min
    let ck2_min = d
  end
  if d > ck_max
    let ck_max = d
  end
  let d = tk1 - t1b
  if d < eb_min
    let eb_min = d
  end
  let d = tk2 - t2b
  if d < eb_min
    let eb_min = d
  end
  let d = t1 - t1e
  if d < lead_min
    let lead_min = d
  end
  let d = t2 - t2e
  if d < lead_min
    let lead_min = d
  end
  let d = t2er - t1
  if d < nov_min
    let nov_min = d
  end
  let d = t1er - t2
  if d < nov_min
    let nov_min = d
  end
  let d = t2r - tk1
  if d < pa1_min
    let pa1_min = d
  end
  let d = t1r - tk2
  if d < pa2_min
    let pa2_min = d
  end
  let d = t1o - tk1
  if d < w1_min
    let w1_min = d
  end
  let d = t1bo - tk1
  if d < w1_min
    let w1_min = d
  end
  let d = t2o - tk2
  if d < w2_min
    let w2_min = d
  end
  let d = t2bo - tk2
  if d < w2_min
    let w2_min = d
  end
  let k = k + 1
end
let ck1_delay_ns = ck1_min*1e9
let ck2_delay_ns = ck2_min*1e9
let ck_delay_max_ns = ck_max*1e9
let ck_after_eb_ns = eb_min*1e9
let early_lead_ns = lead_min*1e9
let nonoverlap_ns = nov_min*1e9
let ck1_to_pa_ns = pa1_min*1e9
let ck2_to_pa_ns = pa2_min*1e9
echo "ck1_delay_ns = $&ck1_delay_ns"
echo "ck2_delay_ns = $&ck2_delay_ns"
echo "ck_delay_max_ns = $&ck_delay_max_ns"
echo "ck_after_eb_ns = $&ck_after_eb_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "ck1_to_pa_ns = $&ck1_to_pa_ns"
echo "ck2_to_pa_ns = $&ck2_to_pa_ns"
let ck1_to_p1_ns = w1_min*1e9
let ck2_to_p2_ns = w2_min*1e9
echo "ck1_to_p1_ns = $&ck1_to_p1_ns"
echo "ck2_to_p2_ns = $&ck2_to_p2_ns"
* EN rises at 130 ns in phase 1: CK1 must stay low until phase 1 ends
* (CK2 rises with EN: phase 2's comparators evaluate through phase 1)
meas tran w1 max v(ck1) from=130n to=140n
echo "ck_wake_peak_v = $&w1"
* EN falls at 780 ns in phase 2 (CK2 is low and must stay low)
meas tran s2 max v(ck2) from=780n to=790n
echo "ck_sleep_peak_v = $&s2"
meas tran tf trig v(p1) val=$&v90 fall=3 targ v(p1) val=$&v10 fall=3
let p1_fall_ns = tf*1e9
echo "p1_fall_ns = $&p1_fall_ns"
meas tran ion avg i(vdda) from=300n to=500n
let idd_on_ua = -ion*1e6
echo "idd_on_ua = $&idd_on_ua"
meas tran ioff avg i(vdda) from=900n to=1.1u
let idd_off_ua = -ioff*1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
