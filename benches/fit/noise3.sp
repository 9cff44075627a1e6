Model noise fit: stages 3 to 5 (sulpipe_mdac3, load sulpipe_mdac3)
.include ../../spice/sulpipe_mdac3.spice
.include noise_bench.inc
* sampling: PS, PSE high; PA and the DAC low
X1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm hi lo hi lo lo hi lo hi lo hi lo hi vbn vbnc vbp vbpc sulpipe_mdac3
* amplifying at D = 0: PA and DZ high; PS, PSE low
X3 vdd 0 vinp vinn o3p o3n vrefp vrefn vcm lo hi lo hi hi lo lo hi hi lo lo hi vbn vbnc vbp vbpc sulpipe_mdac3
* the next stage sampling X3's output
X4 vdd 0 o3p o3n o4p o4n vrefp vrefn vcm hi lo hi lo lo hi lo hi lo hi lo hi vbn vbnc vbp vbpc sulpipe_mdac3
.end
