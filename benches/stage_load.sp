stage_load: the load that stages 2 and 3 put on the opamp before them, while they sample
* Design review R6-3: each stage's input as the converter connects it (spice/sulpipe_adc.spice):
* the MDAC (sulpipe_mdac2 for stage 2, sulpipe_mdac3 for stage 3; extracted in the converter's
* configuration), its sub-ADC (sulpipe_subadc: two sulpipe_cmp, extracted, and the DAC decoder)
* and the 30 fF route estimate between the stages. Sampling phase held at DC: PS, PSE high, PA low,
* the comparators' clock low (in reset). Supplies and references as the converter's benches, the
* bias lines from unit diodes at 10 uA (benches/bias_lines.inc).
* The previous opamp drives its two outputs in opposite directions, so the inputs get a
* differential AC drive, +0.5 V on VINP and -0.5 V on VINN at 1 MHz, about DC levels VINP = VDC,
* VINN = 1.8 - VDC: C = Im(I(VINP)) / (2 pi f 0.5), the capacitance a side in the differential mode.
* VDC steps over the residue swing a side, 0.65, 0.9 and 1.15 V (the switches' channels move with it).
* Prints load2_ff, load3_ff: the largest of the three; load2_ff_VV, load3_ff_VV at each level.
* Budget (sulpipe design description, section Budgets): at most 600 fF after stage 1, 350 fF after
* stages 2 to 4.
.include ../spice/sulpipe_mdac2.spice
.include ../spice/sulpipe_mdac3.spice
.include ../spice/sulpipe_subadc.spice
.param VDC=0.9
VDD vdd 0 {vdd}
VREFP vrefp 0 1.15
VREFN vrefn 0 0.65
VCM vcm 0 0.9
VTHP vthp 0 0.9625
VTHN vthn 0 0.8375
VEN en 0 {vdd}
VPS ps 0 {vdd}
VPSB psb 0 0
VPA pa 0 0
VPAB pab 0 {vdd}
VCK ck 0 0
* ---- stage 2's input ----
VIP2 i2p 0 DC {VDC} AC 0.5
VIN2 i2n 0 DC {1.8 - VDC} AC 0.5 180
XA2 vdd 0 i2p i2n vthp vthn ck en pa s2h s2l d2p d2pb d2z d2zb d2n d2nb sulpipe_subadc
XM2 vdd 0 i2p i2n o2p o2n vrefp vrefn vcm ps psb ps psb pa pab d2p d2pb d2z d2zb d2n d2nb
+ vbn vbnc vbp vbpc sulpipe_mdac2
CW2P i2p 0 30f
CW2N i2n 0 30f
CO2P o2p 0 0.35p
CO2N o2n 0 0.35p
* ---- stage 3's input ----
VIP3 i3p 0 DC {VDC} AC 0.5
VIN3 i3n 0 DC {1.8 - VDC} AC 0.5 180
XA3 vdd 0 i3p i3n vthp vthn ck en pa s3h s3l d3p d3pb d3z d3zb d3n d3nb sulpipe_subadc
XM3 vdd 0 i3p i3n o3p o3n vrefp vrefn vcm ps psb ps psb pa pab d3p d3pb d3z d3zb d3n d3nb
+ vbn vbnc vbp vbpc sulpipe_mdac3
CW3P i3p 0 30f
CW3N i3n 0 30f
CO3P o3p 0 0.35p
CO3N o3n 0 0.35p
* ---- bias lines ----
.include bias_lines.inc
.control
let l2 = vector(3)
let l3 = vector(3)
let k = 0
foreach v 0.65 0.9 1.15
  alterparam VDC = $v
  reset
  ac lin 1 1meg 1meg
  let c2 = real(-imag(i(vip2)) / (2 * pi * 1e6 * 0.5) * 1e15)
  let c3 = real(-imag(i(vip3)) / (2 * pi * 1e6 * 0.5) * 1e15)
  let l2[k] = c2
  let l3[k] = c3
  echo "load2_ff_$v = $&c2"
  echo "load3_ff_$v = $&c3"
  let k = k + 1
end
let load2_ff = maximum(l2)
let load3_ff = maximum(l3)
echo "load2_ff = $&load2_ff"
echo "load3_ff = $&load3_ff"
.endc
.end
