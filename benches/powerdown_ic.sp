sulpipe powerdown_ic: power-down current with every comparator latch started at its midpoint
* Design review F6 (unclocked SR latches at mid-rail in sleep): the powerdown
* bench with EN low from t = 0 and the two NAND nodes QP, QN of each of the 13
* comparators' SR latches, with the StrongARM nodes SAN, SAP, DA, DB, at VDDA/2
* by .ic (the state a latch may start in when the converter is powered down
* from power-up and never clocked). The phases run throughout. Same converter,
* input, window and figures as powerdown (benches/powerdown_figures.inc).
* Prints, beside powerdown's figures: latch_t0_min_v, latch_t0_max_v (the lowest
* and highest QP, QN at t = 0, to show that the .ic took effect; VDDA/2 is
* 0.9 V at tt), latch_t0_off_mid_pct (the farthest of them from VDDA/2, in %
* of VDDA) and latch_rail_ns (the last QP to fall below 10 % of VDDA or QN to
* rise above 90 %, from t = 0).
* Its figures against powerdown's: sulpipe design description, section Benches and rows.
.include converter.inc
* the powerdown deck's solver settings (gear, no bypass, trtol 1: see benches/powerdown.sp)
.options method=gear bypass=0
VIP vinp_s 0 0.9
VIN vinn_s 0 0.9
VEN en 0 0
* the 13 comparators: stages 1 to 5 (sub-ADC comparators XCH, XCL) and the flash (XC2, XC1, XC0)
.ic v(xadc.xa1.xch.qp)={vdd/2} v(xadc.xa1.xch.qn)={vdd/2}
+ v(xadc.xa1.xch.san)={vdd/2} v(xadc.xa1.xch.sap)={vdd/2} v(xadc.xa1.xch.da)={vdd/2} v(xadc.xa1.xch.db)={vdd/2}
.ic v(xadc.xa1.xcl.qp)={vdd/2} v(xadc.xa1.xcl.qn)={vdd/2}
+ v(xadc.xa1.xcl.san)={vdd/2} v(xadc.xa1.xcl.sap)={vdd/2} v(xadc.xa1.xcl.da)={vdd/2} v(xadc.xa1.xcl.db)={vdd/2}
.ic v(xadc.xa2.xch.qp)={vdd/2} v(xadc.xa2.xch.qn)={vdd/2}
+ v(xadc.xa2.xch.san)={vdd/2} v(xadc.xa2.xch.sap)={vdd/2} v(xadc.xa2.xch.da)={vdd/2} v(xadc.xa2.xch.db)={vdd/2}
.ic v(xadc.xa2.xcl.qp)={vdd/2} v(xadc.xa2.xcl.qn)={vdd/2}
+ v(xadc.xa2.xcl.san)={vdd/2} v(xadc.xa2.xcl.sap)={vdd/2} v(xadc.xa2.xcl.da)={vdd/2} v(xadc.xa2.xcl.db)={vdd/2}
.ic v(xadc.xa3.xch.qp)={vdd/2} v(xadc.xa3.xch.qn)={vdd/2}
+ v(xadc.xa3.xch.san)={vdd/2} v(xadc.xa3.xch.sap)={vdd/2} v(xadc.xa3.xch.da)={vdd/2} v(xadc.xa3.xch.db)={vdd/2}
.ic v(xadc.xa3.xcl.qp)={vdd/2} v(xadc.xa3.xcl.qn)={vdd/2}
+ v(xadc.xa3.xcl.san)={vdd/2} v(xadc.xa3.xcl.sap)={vdd/2} v(xadc.xa3.xcl.da)={vdd/2} v(xadc.xa3.xcl.db)={vdd/2}
.ic v(xadc.xa4.xch.qp)={vdd/2} v(xadc.xa4.xch.qn)={vdd/2}
+ v(xadc.xa4.xch.san)={vdd/2} v(xadc.xa4.xch.sap)={vdd/2} v(xadc.xa4.xch.da)={vdd/2} v(xadc.xa4.xch.db)={vdd/2}
.ic v(xadc.xa4.xcl.qp)={vdd/2} v(xadc.xa4.xcl.qn)={vdd/2}
+ v(xadc.xa4.xcl.san)={vdd/2} v(xadc.xa4.xcl.sap)={vdd/2} v(xadc.xa4.xcl.da)={vdd/2} v(xadc.xa4.xcl.db)={vdd/2}
.ic v(xadc.xa5.xch.qp)={vdd/2} v(xadc.xa5.xch.qn)={vdd/2}
+ v(xadc.xa5.xch.san)={vdd/2} v(xadc.xa5.xch.sap)={vdd/2} v(xadc.xa5.xch.da)={vdd/2} v(xadc.xa5.xch.db)={vdd/2}
.ic v(xadc.xa5.xcl.qp)={vdd/2} v(xadc.xa5.xcl.qn)={vdd/2}
+ v(xadc.xa5.xcl.san)={vdd/2} v(xadc.xa5.xcl.sap)={vdd/2} v(xadc.xa5.xcl.da)={vdd/2} v(xadc.xa5.xcl.db)={vdd/2}
.ic v(xadc.xfl.xc2.qp)={vdd/2} v(xadc.xfl.xc2.qn)={vdd/2}
+ v(xadc.xfl.xc2.san)={vdd/2} v(xadc.xfl.xc2.sap)={vdd/2} v(xadc.xfl.xc2.da)={vdd/2} v(xadc.xfl.xc2.db)={vdd/2}
.ic v(xadc.xfl.xc1.qp)={vdd/2} v(xadc.xfl.xc1.qn)={vdd/2}
+ v(xadc.xfl.xc1.san)={vdd/2} v(xadc.xfl.xc1.sap)={vdd/2} v(xadc.xfl.xc1.da)={vdd/2} v(xadc.xfl.xc1.db)={vdd/2}
.ic v(xadc.xfl.xc0.qp)={vdd/2} v(xadc.xfl.xc0.qn)={vdd/2}
+ v(xadc.xfl.xc0.san)={vdd/2} v(xadc.xfl.xc0.sap)={vdd/2} v(xadc.xfl.xc0.da)={vdd/2} v(xadc.xfl.xc0.db)={vdd/2}
.control
* compile the logic into the run folder; d_cosim opens it when the analysis starts
* (a plain shell: ngspice lowercases the text of pre_ commands, paths included)
shell iverilog -g2012 -o sulpipe_cosim.vvp $ROOT/benches/cosim/sulpipe_cosim.sv $ROOT/rtl/sulpipe_digital.sv
save i(vdda) i(vib) v(ibias) v(fastchg) v(s1h) v(s1l) v(s2h) v(s2l) v(s3h) v(s3l) v(s4h) v(s4l) v(s5h) v(s5l) v(f2) v(f1) v(f0) v(vdda)
save v(xadc.xa1.xch.qp) v(xadc.xa1.xch.qn) v(xadc.xa1.xcl.qp) v(xadc.xa1.xcl.qn) v(xadc.xa2.xch.qp) v(xadc.xa2.xch.qn) v(xadc.xa2.xcl.qp) v(xadc.xa2.xcl.qn) v(xadc.xa3.xch.qp) v(xadc.xa3.xch.qn) v(xadc.xa3.xcl.qp) v(xadc.xa3.xcl.qn) v(xadc.xa4.xch.qp) v(xadc.xa4.xch.qn) v(xadc.xa4.xcl.qp) v(xadc.xa4.xcl.qn) v(xadc.xa5.xch.qp) v(xadc.xa5.xch.qn) v(xadc.xa5.xcl.qp) v(xadc.xa5.xcl.qn) v(xadc.xfl.xc2.qp) v(xadc.xfl.xc2.qn) v(xadc.xfl.xc1.qp) v(xadc.xfl.xc1.qn) v(xadc.xfl.xc0.qp) v(xadc.xfl.xc0.qn)
tran 1n 2.4u 0 2n
let lo = v(vdda)[0]*0.1
let hi = v(vdda)[0]*0.9
let latch_t0_min_v = v(vdda)[0]
let latch_t0_max_v = 0
let latch_rail = 0
foreach c xadc.xa1.xch xadc.xa1.xcl xadc.xa2.xch xadc.xa2.xcl xadc.xa3.xch xadc.xa3.xcl xadc.xa4.xch xadc.xa4.xcl xadc.xa5.xch xadc.xa5.xcl xadc.xfl.xc2 xadc.xfl.xc1 xadc.xfl.xc0
  let q = v({$c}.qp)[0]
  if q < latch_t0_min_v
    let latch_t0_min_v = q
  end
  if q > latch_t0_max_v
    let latch_t0_max_v = q
  end
  let q = v({$c}.qn)[0]
  if q < latch_t0_min_v
    let latch_t0_min_v = q
  end
  if q > latch_t0_max_v
    let latch_t0_max_v = q
  end
  meas tran tqp when v({$c}.qp)=$&lo fall=1
  meas tran tqn when v({$c}.qn)=$&hi rise=1
  if tqp > latch_rail
    let latch_rail = tqp
  end
  if tqn > latch_rail
    let latch_rail = tqn
  end
end
echo "latch_t0_min_v = $&latch_t0_min_v"
echo "latch_t0_max_v = $&latch_t0_max_v"
let mid = v(vdda)[0]/2
let latch_t0_off_mid_pct = 100*(mid - latch_t0_min_v)/v(vdda)[0]
let d = 100*(latch_t0_max_v - mid)/v(vdda)[0]
if d > latch_t0_off_mid_pct
  let latch_t0_off_mid_pct = d
end
echo "latch_t0_off_mid_pct = $&latch_t0_off_mid_pct"
let latch_rail_ns = latch_rail*1e9
echo "latch_rail_ns = $&latch_rail_ns"
* figures: idd_ua, ibias_pin_ua, fastchg_v, raw_*_v, raw_off_rail_pct
.include powerdown_figures.inc
.endc
.end
