cmp_speed: sulpipe_cmp decision time at 1 mV overdrive, supply current at 10 MHz, EN-low state
* One comparator at the stage thresholds (REFP = VTHP, REFN = VTHN, threshold +Vref/4 = 0.125 V).
* 0 .. 1 us: EN low; CLK keeps running (the clock generator holds it low then, but EN alone must
*   force the comparator); the StrongARM and SR-latch nodes start at mid-rail by .ic (design
*   review F6). Figures: outp_off_v, outn_off_v at 0.95 us,
*   i_off_na = mean VDDA current over 0.5 .. 0.95 us.
* CLK at 10 MHz throughout (low 0..44 ns of each period, high 44..100 ns, as CK1); EN high from 1.02 us.
*   The differential input alternates threshold +1 mV / -1 mV each period, so every decision
*   flips the outputs. t_decide_ns = worst of (CLK 50 % -> OUTP 50 % rising, period 1) and
*   (CLK 50 % -> OUTN 50 % rising, period 2). i_avg_ua = mean VDDA current over 4 periods.
.include ../spice/sulpipe_cmp.spice

.param vth = 0.125
.param od = 0.001

VDD  vdda 0 {vdd}
* References: stiff (100 ohm, as the inputs), so that the 1 mV overdrive is 1 mV at the latch;
* the kickback on a ladder-like tap (~1.5 mV at 8 kohm / 1 pF, first tt run of this bench)
* is part of what `offset` measures.
VTP  tp 0 0.9625
RTP  tp vthp 100
VTN  tn 0 0.8375
RTN  tn vthn 100
* Stage input through 100 ohm a side: +od in periods 1, 3 (from 1.0 us), -od in periods 2, 4.
VIP  sip 0 PWL(0 {0.9+(vth-od)/2} 1.01u {0.9+(vth-od)/2} 1.0102u {0.9+(vth+od)/2}
+ 1.11u {0.9+(vth+od)/2} 1.1102u {0.9+(vth-od)/2} 1.21u {0.9+(vth-od)/2} 1.2102u {0.9+(vth+od)/2}
+ 1.31u {0.9+(vth+od)/2} 1.3102u {0.9+(vth-od)/2})
VIN  sin 0 PWL(0 {0.9-(vth-od)/2} 1.01u {0.9-(vth-od)/2} 1.0102u {0.9-(vth+od)/2}
+ 1.11u {0.9-(vth+od)/2} 1.1102u {0.9-(vth-od)/2} 1.21u {0.9-(vth-od)/2} 1.2102u {0.9-(vth+od)/2}
+ 1.31u {0.9-(vth+od)/2} 1.3102u {0.9-(vth-od)/2})
RIP  sip inp 100
RIN  sin inn 100
VEN  en 0 PWL(0 0 1.02u 0 1.0202u {vdd})
VCK  clk 0 PULSE(0 {vdd} 44n 0.2n 0.2n 55.8n 100n)
X1 vdda 0 inp inn vthp vthn clk en outp outn sulpipe_cmp
* Load: a decoder's inputs and the raw-bit wiring.
COP  outp 0 20f
CON  outn 0 20f
.ic v(x1.san)={vdd/2} v(x1.sap)={vdd/2} v(x1.qp)={vdd/2} v(x1.qn)={vdd/2} v(x1.da)={vdd/2} v(x1.db)={vdd/2}

.control
pre_set noaskquit
save clk outp outn vdda i(VDD)
tran 20p 1.45u
let half = v(vdda)[1]/2
meas tran ioff avg i(VDD) from=0.5u to=0.95u
meas tran vpo find v(outp) at=0.95u
meas tran vno find v(outn) at=0.95u
meas tran tck1 when v(clk)=$&half rise=1 from=1.0u
meas tran tp1 when v(outp)=$&half rise=1 from=1.0u
meas tran tck2 when v(clk)=$&half rise=2 from=1.0u
meas tran tn2 when v(outn)=$&half rise=1 from=1.1u
meas tran iavg avg i(VDD) from=1.0u to=1.4u
let td1 = tp1 - tck1
let td2 = tn2 - tck2
let tdw = td1
if td2 > td1
  let tdw = td2
end
let tdns = tdw * 1e9
let iavgu = -iavg * 1e6
let ioffn = -ioff * 1e9
echo "t_decide_ns = $&tdns"
echo "i_avg_ua = $&iavgu"
echo "i_off_na = $&ioffn"
echo "outp_off_v = $&vpo"
echo "outn_off_v = $&vno"
.endc
.end
