mdac1_residue: the stage-1 core alone, residue gain into a fixed load
* The drawn block's own row (signoff/mdac1.toml): sulpipe_mdac1 (its extraction) drives a fixed
* 0.59 pF a side, stage 2's input at its worst corner: while stage 2 samples, its VINP sees Cs and Cf,
* the junctions and the channels of its sampling gates, its wiring, its sub-ADC's two sulpipe_cmp inputs
* and the route between the stages; bench stage_load measures it on the extractions, 592 fF at slow_hot
* (commit f37d15a; 521 to 578 fF at the other corners), within the 0.6 pF budget (sulpipe design
* description, section Budgets). Before stage 2's switches were sized for settling it measured 1.71 pF
* (doc/failures.md, "Stage loads: the sampling switches' channels").
* Stimulus, references, bias and the fit as in benches/residue.sp: each DAC state over the full
* residue swing; prints gain (the worst of the three slopes) and offset_z_mv, and from the same
* transient overshoot_pct of the full-scale residue steps (benches/residue_step.inc).
.include ../spice/sulpipe_mdac1.spice
* supply, references, input, stimulus and bias lines
.include residue_bench.inc
X1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm ps1 ps1b pse1 pse1b pa1 pa1b dp1 dp1b dz1 dz1b dn1 dn1b vbn vbnc vbp vbpc sulpipe_mdac1
CLP o1p 0 0.59p
CLN o1n 0 0.59p
* the fit: residue against input, per DAC state; then the steps' overshoot
.include residue_fit.inc
.include residue_step.inc
.end
