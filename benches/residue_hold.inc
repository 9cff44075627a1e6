* residue_hold.inc: what stage 2 holds against stage 1's residue (benches/residue.sp only)
* Design review R6-10: stage 2's sampling switches sit between stage 1's output and stage 2's
* capacitors; this reads the error that they leave on those capacitors. In periods 1..21 stage 2
* samples stage 1's residue; PSE2 (its top plates to VCM) falls 94.0..94.5 ns and freezes the charge,
* PS2 and PA1 start to fall at 95.0 ns. At 94.9 ns of each period (the top plates open, the bottom
* plates still on stage 1's outputs), for each of stage 2's branches (Cs: BSP/BSN, Cf: BFP/BFN, the
* internal nets of sulpipe_mdac2, named in its layout and its schematic alike):
*   held = (v(bsp) - v(sp)) - (v(bsn) - v(sn))   (and likewise with bfp, bfn)
* against stage 1's differential residue v(o1p) - v(o1n) at the same instant (settled as far as
* stage 1 ever settles: its amplify phase ends there).
* hold_err_pct: the largest |held - residue| of both branches over the 21 periods, in % of the
* converter's differential full scale, 2 (VREFP - VREFN) = 1.0 V. Beside it, for reading:
* hold_offset_mv, the mean of those errors (a constant offset: charge injection and the phase
* nets' coupling onto the summing nodes), and hold_dev_pct, the largest error about that mean.
.control
save v(x2.bsp) v(x2.bsn) v(x2.bfp) v(x2.bfn) v(x2.sp) v(x2.sn)
.endc
