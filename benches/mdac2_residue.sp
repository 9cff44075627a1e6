mdac2_residue: the drawn stage-2 MDAC alone, residue gain into stage 3's input
* The drawn block's own row (signoff/mdac2.toml): sulpipe_mdac2 (its extraction) drives a fixed
* CLOAD a side, stage 3's input while it samples (its sampling network with its switches' channels,
* its sub-ADC's two comparators and the 30 fF route between the stages) at its worst corner: bench
* stage_load measures it on the extractions, 336 fF at slow_hot (commit f37d15a; 301 to 329 fF at the
* other corners), within the budget of 0.35 pF a side (sulpipe design description, section Budgets).
* Stimulus, references, bias and the fit as in benches/residue.sp, with stage 1's phases (a lone
* stage sees only its own PS, PSE, PA; the converter runs stages 2 and 4 half a period later):
* each DAC state over the full residue swing; prints gain (the worst of the three slopes),
* offset_z_mv and, from the same transient, overshoot_pct of the full-scale residue steps.
.param cload = 0.34p
.include ../spice/sulpipe_mdac2.spice
* supply, references, input, stimulus and bias lines
.include residue_bench.inc
X1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm ps1 ps1b pse1 pse1b pa1 pa1b dp1 dp1b dz1 dz1b dn1 dn1b vbn vbnc vbp vbpc sulpipe_mdac2
CLP o1p 0 {cload}
CLN o1n 0 {cload}
* the fit: residue against input, per DAC state; then the steps' overshoot
.include residue_fit.inc
.include residue_step.inc
.end
