Model fit: comparator thresholds on the ladder taps
* sulpipe_ladder between VREFP and VREFN (through 50 ohm each, as the converter's bench feeds them),
* and the five comparator connections of the converter (sulpipe_subadc: H on VTHP/VTHN, L on
* VTHN/VTHP; sulpipe_flash: F2 on VTFP/VTFN, F1 on VTMID/VTMID, F0 on VTFN/VTFP), each fed its own
* differential ramp at VCM through 100 ohm, 30 mV across its nominal threshold in 60 periods
* (0.5 mV a period), clocked at 10 MHz (CLK high 45..95 ns, as CK1 after the sampling edge).
* Prints "dec K N OUT" (comparator K, period N, OUTP at 94 ns) and the taps, for python/sulpipe/fit.py.
.include ../../spice/sulpipe_ladder.spice
.include ../../spice/sulpipe_cmp.spice
.param T=100n N0=10 NP=60
VDD vdd 0 {vdd}
VREFPS refps 0 1.15
RREFP refps vrefp 50
VREFNS refns 0 0.65
RREFN refns vrefn 50
VEN en 0 {vdd}
VCK ck 0 pulse(0 {vdd} 45n 0.5n 0.5n 49.5n 100n)
XLD vdd 0 vrefp vrefn en vtfp vthp vtmid vthn vtfn sulpipe_ladder
* ramp k: from TH-15 mV at the CLK edge of period N0 to TH+15 mV at period N0+NP, differential about 0.9 V
.param TA={N0*T+45.25n} TB={(N0+NP)*T+45.25n} TEND={(N0+NP+2)*T}
.subckt rampsrc P N th=0
VP p0 0 pwl(0 {0.9+(th-0.015)/2} {TA} {0.9+(th-0.015)/2} {TB} {0.9+(th+0.015)/2})
VN n0 0 pwl(0 {0.9-(th-0.015)/2} {TA} {0.9-(th-0.015)/2} {TB} {0.9-(th+0.015)/2})
RP p0 P 100
RN n0 N 100
.ends rampsrc
XRH ih nh rampsrc th=0.125
XRL il nl rampsrc th=-0.125
XR2 i2 n2 rampsrc th=0.25
XR1 i1 n1 rampsrc th=0
XR0 i0 n0 rampsrc th=-0.25
XCH vdd 0 ih nh vthp vthn ck en oh ohn sulpipe_cmp
XCL vdd 0 il nl vthn vthp ck en ol oln sulpipe_cmp
XC2 vdd 0 i2 n2 vtfp vtfn ck en o2 o2n sulpipe_cmp
XC1 vdd 0 i1 n1 vtmid vtmid ck en o1 o1n sulpipe_cmp
XC0 vdd 0 i0 n0 vtfn vtfp ck en o0 o0n sulpipe_cmp
.csparam n0={N0}
.csparam np={NP}
.csparam tend={TEND}
.csparam tmeas={N0*T}
.control
save v(oh) v(ol) v(o2) v(o1) v(o0) v(vtfp) v(vthp) v(vtmid) v(vthn) v(vtfn) v(vrefp) v(vrefn)
tran 0.1n $&tend
let n = $&n0
let nend = $&n0 + $&np
while n <= nend
  let tt = n*100e-9 + 94e-9
  meas tran qh find v(oh) at=$&tt
  meas tran ql find v(ol) at=$&tt
  meas tran q2 find v(o2) at=$&tt
  meas tran q1 find v(o1) at=$&tt
  meas tran q0 find v(o0) at=$&tt
  echo "dec $&n $&qh $&ql $&q2 $&q1 $&q0"
  let n = n + 1
end
let tfp = v(vtfp) - v(vtfn)
let thp = v(vthp) - v(vthn)
let vref_pin = v(vrefp) - v(vrefn)
let tmid = v(vtmid) - (v(vrefp) + v(vrefn))/2
meas tran tap_f_v avg tfp from=$&tmeas to=$&tend
meas tran tap_h_v avg thp from=$&tmeas to=$&tend
meas tran tap_mid_v avg tmid from=$&tmeas to=$&tend
meas tran vref_pins_v avg vref_pin from=$&tmeas to=$&tend
echo "tap_f_v = $&tap_f_v"
echo "tap_h_v = $&tap_h_v"
echo "tap_mid_v = $&tap_mid_v"
echo "vref_pins_v = $&vref_pins_v"
.endc
.end
