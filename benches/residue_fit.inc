* residue_fit.inc: residue slopes and offset of the stage under test
* Residue fit, shared by benches/residue.sp and benches/mdac1_residue.sp: the stage under test drives
* o1p/o1n; its residue is read at 94.5 ns of periods 1..21 (just before PA falls) and fitted against
* the differential input of each period (benches/residue_stim.py), one slope per DAC state.
* gain_n, gain_z, gain_p: the slopes for D = -1, 0, +1; gain: the one farthest from 2.
* offset_z_mv: the D = 0 fit's residue at zero input, divided by 2 (input-referred).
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
