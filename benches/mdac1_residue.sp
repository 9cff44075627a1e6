mdac1_residue: the stage-1 core alone, residue gain into a fixed load
* The drawn block's own row (signoff/mdac1.toml): sulpipe_mdac1 (its extraction) drives a fixed
* 1.71 pF a side, stage 2's input as measured (sulpipe design description, section Budgets): while
* stage 2 samples, its VINP sees Cs and Cf (4 units), the junctions and the channels of its two
* sampling gates (W 86/172 each) and its wiring, 1.67 pF at tt from an AC analysis of the extracted
* sulpipe_mdac2 with PS and PSE high; its sub-ADC's two sulpipe_cmp inputs add 9 fF and the route
* between the stages 30 fF (spice/sulpipe_adc.spice). The budget's first estimate, 0.35 pF, counted
* the capacitors and an allowance only (doc/failures.md, "Stage loads: the sampling switches'
* channels").
* Stimulus, references, bias and the fit as in benches/residue.sp: each DAC state over the full
* residue swing; prints gain (the worst of the three slopes) and offset_z_mv, and from the same
* transient overshoot_pct of the full-scale residue steps (benches/residue_step.inc).
.include ../spice/sulpipe_mdac1.spice
* supply, references, input, stimulus and bias lines
.include residue_bench.inc
X1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm ps1 ps1b pse1 pse1b pa1 pa1b dp1 dp1b dz1 dz1b dn1 dn1b vbn vbnc vbp vbpc sulpipe_mdac1
CLP o1p 0 1.71p
CLN o1n 0 1.71p
* the fit: residue against input, per DAC state; then the steps' overshoot
.include residue_fit.inc
.include residue_step.inc
.end
