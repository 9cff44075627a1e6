Model fit: stage 2 (sulpipe_mdac2 into sulpipe_mdac3)
* residue per DAC state and step response; the load stage keeps D = 0 (residue bench surroundings)
.include ../../spice/sulpipe_mdac2.spice
.include ../../spice/sulpipe_mdac3.spice
.include ../residue_bench.inc
VDP2 dp2 0 0
VDP2B dp2b 0 {vdd}
VDN2 dn2 0 0
VDN2B dn2b 0 {vdd}
X1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm ps1 ps1b pse1 pse1b pa1 pa1b dp1 dp1b dz1 dz1b dn1 dn1b vbn vbnc vbp vbpc sulpipe_mdac2
X2 vdd 0 o1p o1n o2p o2n vrefp vrefn vcm ps2 ps2b pse2 pse2b pa2 pa2b dp2 dp2b dz2 dz2b dn2 dn2b vbn vbnc vbp vbpc sulpipe_mdac3
.include stage_fit.inc
.end
