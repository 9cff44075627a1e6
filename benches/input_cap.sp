input_cap: the capacitance that a driver sees at VINP (and, by symmetry, VINN) in each phase
* Stage 1 as the converter has it at its pins: sulpipe_mdac1 (extracted) and its sub-ADC
* (sulpipe_subadc: two sulpipe_cmp and the DAC decoder) on VINP/VINN, supplies and references as
* the converter's bench gives them, the bias lines from unit diodes at 10 uA (as
* benches/residue_bench.inc). The phases are held at DC: PHASE = 1 is the sampling phase (PS, PSE
* high: the bottom plates track the pins), PHASE = 2 the amplify phase (PA, DZ high: the pins see only
* open switches and the comparators). An AC source of 1 V on VINP at 1 MHz, VINN held at AC ground:
* cin_sample_ff and cin_amplify_ff = Im(I(VINP)) / (2 pi f), in fF, each from its own operating point.
* For an integrator sizing the input drivers (sulpipe datasheet, section Interfaces).
.include ../spice/sulpipe_mdac1.spice
.include ../spice/sulpipe_subadc.spice
.param PHASE=1
.param S1={PHASE == 1 ? vdd : 0}
.param S2={PHASE == 2 ? vdd : 0}
VDD vdd 0 {vdd}
VREFP vrefp 0 1.15
VREFN vrefn 0 0.65
VCM vcm 0 0.9
VTHP vthp 0 0.9625
VTHN vthn 0 0.8375
VIP vinp 0 DC 0.9 AC 1
VIN vinn 0 DC 0.9 AC 0
VPS ps 0 {S1}
VPSB psb 0 {vdd - S1}
VPSE pse 0 {S1}
VPSEB pseb 0 {vdd - S1}
VPA pa 0 {S2}
VPAB pab 0 {vdd - S2}
* the comparators are clocked in the amplify phase (CK1 high from the end of sampling)
VCK ck 0 {S2}
VEN en 0 {vdd}
XA1 vdd 0 vinp vinn vthp vthn ck en pa s1h s1l dp dpb dz dzb dn dnb sulpipe_subadc
X1 vdd 0 vinp vinn o1p o1n vrefp vrefn vcm ps psb pse pseb pa pab dp dpb dz dzb dn dnb
+ vbn vbnc vbp vbpc sulpipe_mdac1
* stage 2's input as a fixed load on the outputs, its worst corner as bench stage_load measures it
* (592 fF a side at slow_hot, commit f37d15a; sulpipe design description, section Budgets)
CLP o1p 0 0.59p
CLN o1n 0 0.59p
* bias lines (benches/bias_lines.inc)
.include bias_lines.inc
.control
ac lin 1 1meg 1meg
let c_s = -imag(i(vip)) / (2 * pi * 1e6) * 1e15
let cin_sample_ff = c_s
echo "cin_sample_ff = $&cin_sample_ff"
alterparam PHASE = 2
reset
ac lin 1 1meg 1meg
let c_a = -imag(i(vip)) / (2 * pi * 1e6) * 1e15
let cin_amplify_ff = c_a
echo "cin_amplify_ff = $&cin_amplify_ff"
.endc
.end
