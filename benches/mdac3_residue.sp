mdac3_residue: the drawn stage-3 MDAC alone, residue gain into stage 4's input
* The drawn block's own row (signoff/mdac3.toml): sulpipe_mdac3 (its extraction) drives a fixed
* CLOAD a side, stage 4's input. That load is derived as stage 1's 0.35 pF (sulpipe design
* description, section Budgets): the next stage's sampling network, its sub-ADC's two comparators
* and the route between the stages. Stage 4 is a stage-3-sized MDAC, so the load is that of
* stage 3's own input: while it samples, VINP sees its Cs and Cf (2 units, ~0.1 pF), the junctions
* and the channels of its two sampling gates (XNSSP/XPSSP, XNSFP/XPSFP: W 44/88 each, which hold
* Cox W L ~0.24 pF each to their gates) and the block's wiring: 0.88 pF at tt from an AC
* analysis of the extracted sulpipe_mdac3 with PS and PSE high (0.71 pF on its schematic); the
* two sulpipe_cmp inputs in reset add 9 fF, the route between the stages 30 fF (the converter's
* estimate, spice/sulpipe_adc.spice): 0.92 pF a side.
* Stimulus, references, bias and the fit as in benches/residue.sp, with stage 1's phases (a lone
* stage sees only its own PS, PSE, PA; the converter runs stages 2 and 4 half a period later):
* each DAC state over the full residue swing; prints gain (the worst of the three slopes),
* offset_z_mv and, from the same transient, overshoot_pct of the full-scale residue steps.
.param cload = 0.92p
.include ../spice/sulpipe_mdac3.spice
* supply, references, input, stimulus and bias lines
.include residue_bench.inc
X1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm ps1 ps1b pse1 pse1b pa1 pa1b dp1 dp1b dz1 dz1b dn1 dn1b vbn vbnc vbp vbpc sulpipe_mdac3
CLP o1p 0 {cload}
CLN o1n 0 {cload}
* the fit: residue against input, per DAC state; then the steps' overshoot
.include residue_fit.inc
.include residue_step.inc
.end
