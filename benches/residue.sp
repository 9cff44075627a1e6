residue: stage-1 MDAC residue gain, each DAC state over the full residue swing
* sulpipe_mdac1 drives sulpipe_mdac2, which samples it as in the converter (its load).
* References VREFP 1.15 V, VREFN 0.65 V, VCM 0.9 V, each through 50 ohm; inputs through 100 ohm.
* Phases at VDDA swing, 0.5 ns edges: stage 1 samples 0..45 ns (PSE falls at 44 ns), amplifies
* 50..95 ns; stage 2 the other way round (its DAC at D=0).
* For each state D = -1, 0, +1 forced in turn, 7 inputs put the residue at -0.45..+0.45 V
* differential, one conversion a 100 ns period (period 0 warms up at D=0); the fit
* (benches/residue_fit.inc) prints gain (the worst slope of the three states) and offset_z_mv;
* benches/residue_hold.inc prints hold_err_pct, what stage 2 holds against stage 1's residue.
* Bias: ideal 10 uA into diode-connected unit devices (bench only).
.include ../spice/sulpipe_mdac1.spice
.include ../spice/sulpipe_mdac2.spice
* supply, references, input, stimulus and bias lines
.include residue_bench.inc
* ---- stage 2 (the load) keeps its DAC at D = 0 ----
VDP2 dp2 0 0
VDP2B dp2b 0 {vdd}
VDN2 dn2 0 0
VDN2B dn2b 0 {vdd}
* ---- the stage under test and its load ----
X1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm ps1 ps1b pse1 pse1b pa1 pa1b dp1 dp1b dz1 dz1b dn1 dn1b vbn vbnc vbp vbpc sulpipe_mdac1
X2 vdd 0 o1p o1n o2p o2n vrefp vrefn vcm ps2 ps2b pse2 pse2b pa2 pa2b dp2 dp2b dz2 dz2b dn2 dn2b vbn vbnc vbp vbpc sulpipe_mdac2
* what stage 2 holds (saves its internal nodes before the fit's transient, measures after it)
.include residue_hold.inc
* the fit: residue against input, per DAC state
.include residue_fit.inc
.include residue_hold_meas.inc
.end
