* Stage fit: what the model of one MDAC stage is fitted from (sulpipe design description, section Model).
* The stage under test drives o1p/o1n; its residue is read at 94.5 ns of periods 1..21, 7 inputs
* in each DAC state (D = -1, 0, +1, as benches/residue_stim.py steps them), and its amplify-phase
* waveform every 0.25 ns through period 14 (D = 0, input +0.225 V: a 0.45 V residue step from reset).
* Prints "res N VD" (period, residue), "step T VD" and vref_pins_v for python/sulpipe/fit.py.
.control
save v(o1p) v(o1n) v(vrefp) v(vrefn)
tran 0.1n 2200n
let vd = v(o1p)-v(o1n)
let n = 1
repeat 21
  let tt = n*100e-9 + 94.5e-9
  meas tran rr find vd at=$&tt
  echo "res $&n $&rr"
  let n = n + 1
end
let k = 0
repeat 180
  let tt = 1450e-9 + k*0.25e-9
  meas tran rr find vd at=$&tt
  echo "step $&tt $&rr"
  let k = k + 1
end
let vref_pin = v(vrefp) - v(vrefn)
meas tran vref_pins_v avg vref_pin from=100n to=2200n
echo "vref_pins_v = $&vref_pins_v"
.endc
