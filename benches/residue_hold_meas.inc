* residue_hold_meas.inc: the measurement of benches/residue_hold.inc, after the transient
.control
let hs = (v(x2.bsp) - v(x2.sp)) - (v(x2.bsn) - v(x2.sn))
let hf = (v(x2.bfp) - v(x2.sp)) - (v(x2.bfn) - v(x2.sn))
let eh = vector(42)
let n = 0
repeat 21
  let th = (n+1)*100e-9 + 94.9e-9
  meas tran hr1 find vd at=$&th
  meas tran hs1 find hs at=$&th
  meas tran hf1 find hf at=$&th
  let eh[2*n] = hs1 - hr1
  let eh[2*n+1] = hf1 - hr1
  let n = n + 1
end
let hold_err_pct = 100*maximum(abs(eh))/(2*(1.15 - 0.65))
let hold_offset_mv = 1000*mean(eh)
let hold_dev_pct = 100*maximum(abs(eh - mean(eh)))/(2*(1.15 - 0.65))
echo "hold_err_pct = $&hold_err_pct"
echo "hold_offset_mv = $&hold_offset_mv"
echo "hold_dev_pct = $&hold_dev_pct"
.endc
