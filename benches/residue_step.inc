* residue_step.inc: overshoot of the stage's residue steps, from the residue run's own waveform
* Included after benches/residue_fit.inc, whose transient it reads (vd = v(o1p) - v(o1n)). Each
* amplify phase (PA high 50..95 ns of a period) starts from the reset output (0 differential)
* and steps to that period's residue with the stage's own phases: the steps to the ends of the
* residue swing, -0.45 V and +0.45 V differential, are the full-scale ones, in periods 1 and 7
* (D = -1), 8 and 14 (D = 0), 15 and 21 (D = +1).
* overshoot_pct: the largest excursion past the settled value (at 94.5 ns), in % of that value,
* over those six steps; 0 for a step that never passes its settled value.
.control
let os = 0
foreach k 1 7 8 14 15 21
  let t0 = $k*100e-9 + 50.5e-9
  let t1 = $k*100e-9 + 94.5e-9
  meas tran vf find vd at=$&t1
  meas tran vmx max vd from=$&t0 to=$&t1
  meas tran vmn min vd from=$&t0 to=$&t1
  if vf > 0
    let ov = 100*(vmx - vf)/vf
  else
    let ov = 100*(vmn - vf)/vf
  end
  if ov > os
    let os = ov
  end
end
echo "overshoot_pct = $&os"
.endc
