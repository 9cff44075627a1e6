# sulpipe

sulpipe is a 7-bit, 10 MS/s pipelined ADC hard IP on SKY130 for a power-management chip. It digitises a
DC-DC converter's sensed output voltage and inductor current for a digital control loop, sleeps between
bursts and gives a valid code within 2 us of waking. Five 1.5-bit MDAC stages and a 2-bit flash, with
redundant signed digit (RSD) correction sized from an explicit error budget; transistor-level blocks in
hand-written SPICE, the correction and wake logic in synthesisable SystemVerilog.

```
 VINP/VINN --> [MDAC1 + subADC1] --> [MDAC2 + subADC2] --> [MDAC3] --> [MDAC3] --> [MDAC3] --> [FLASH 2b]
                  | 2b                  | 2b                   | 2b       | 2b        | 2b         | 3
                  +---------------------+----------------------+----------+-----------+------------+
                                                 RAW[12:0] (transistors, VDDA)
                                                         |
 PHI1, PHI2, EN --> [CLKGEN] --> P*, P*E, CK1, CK2       v
 IBIAS, EN, FASTCHG --> [BIAS] --> VBN VBNC VBP VBPC  [sulpipe_digital, SystemVerilog, VDDD]
 VREFP, VREFN, EN --> [LADDER] --> thresholds            RSD align + correct, OOR, wake sequencer
                                                         --> DOUT[6:0], OOR, DVALID, FASTCHG
```

## Results

The specification table of `signoff run signoff/sulpipe.toml`, as `.ci/run` ran it on a clean clone of commit
3090ef4 on 2026-12-25, with an empty HOME and CI=true, on 8 cores: `.ci/run` took 62 min 34 s in all (385.8
core-minutes in the run table below, over the 300 of the CI budget; design description, section 10). Its
verdicts: SIGNOFF PASS mdac1; SIGNOFF PASS mdac2; SIGNOFF PASS mdac3; SIGNOFF PASS cmp; SIGNOFF PASS
ladder; SIGNOFF PASS bias; SIGNOFF OPEN sulpipe: every row of the specification is met at every corner,
and one project row, `stage2_hold` (design review R6-10: what stage 2 holds of stage 1's residue, at most
0.05 % of full scale on every mismatch sample), is missed at 0.0727 %
and stands in `signoff/pending` with its reason. The faults caught: `slow_bias_start` fails `wake_settled_short`, `adc_stage3_input_crossed` fails
`ramp_model_matches_short`, `mdac1_vout_met5_over_summing_nodes` (a layout slip in the drawn stage-1 MDAC,
built through `make layout-mdac1` and its merge) fails `model_sndr_short`, `logic_stage4_weight` fails
`logic_failures` (signoff/sulpipe.toml); the layout slips `sn_strap_unshielded`, `mdac2_dp_strap_beside_sp`,
`cmp_san_stub`, `ladder_ena_over_vthp` and `bias_fc_over_vbp` fail their blocks' own rows. The CM-loop rows
read Middlebrook's return ratio at each opamp's CMFB sense gate: `cm_loop_phase_margin` on the drawn MDACs in
their stages (bench `cm_loop`), the `ota` rows on the lumped networks. Two misses at corner crossings outside
the signed-off corners (`make crossings`, `doc/crossings.md`: opamp 2's CM loop in stage 2 at x_ss_hot_lowrc,
opamp 1's settling at x_ff_hot_highrc) stand in `signoff/pending` too. Six leaves are
drawn; every converter bench simulates the C-only extractions of all six, finger-merged
(`python/sulpipe/merge.py`), and the schematics of the clock generator and the DAC decoder, so signoff's
Status column reads "met on the schematic" wherever a bench also carries schematic blocks. The model rows
judge the real-number model fitted at that corner (by the `ramp` bench for `model_matches_transistors`, by
the `model` bench for its own rows); the flow rows judge `sulpipe_digital` through the OpenROAD flow. Where
names the corner of the worst value; Least and Greatest span every corner and sample. Per-corner figures:
`doc/datasheet.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, first stage extracted: largest \|corrected code - ideal code\| on the 128-sample full-scale ramp | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| First MDAC residue gain, extracted, fixed-seed mismatch, every sample at every corner | at least 1.99, at most 2.01 | 1.9952 |  | fast_hot sample 6 | 1.9952 | 2.0033 | met |
| Comparator offset before any trim, schematic mismatch: mean +- 3 sigma | at least -60, at most 60 | -28.391 | mV | slow_cold, 3sigma of 40 samples | -28.391 | 21.674 | met |
| Transistors: every code from 2 us after EN rises lies within 1 LSB of the settled code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Active power, transistors, 10 MS/s | at most 8 | 1.7186 | mW | tt | 1.7186 | 1.7186 | met on the schematic |
| Supply current with EN low and the clock phases still running, transistors | at most 10 | 0.1469 | uA | fast_hot | 0.078262 | 0.1469 | met on the schematic |
| Model SNDR at 10 MS/s, input near Nyquist, model fitted at that corner | at least 40 | 43.323 | dB | fast_hot | 43.323 | 43.449 | met on the schematic |
| Largest \|model code - transistor code\| on the shared 128-sample ramp | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Stretch: model SNDR near Nyquist | at least 42 | 43.323 | dB | fast_hot | 43.323 | 43.449 | met on the schematic (stretch) |
| Stretch: every code from 1 us after EN rises lies within 1 LSB of the settled code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic (stretch) |
| Transistors, first stage extracted: largest \|corrected code - ideal code\| on the 128-sample ramp at tt | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Design review F3: the latency that fits the ramp best is 4 periods, by edges | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Each opamp's DC gain in its stage's feedback network and load (specification: at least 60 dB) | at least 60 | 71.713 | dB | fast_hot | 71.713 | 79.28 | met |
| Each opamp's differential-loop phase margin (specification: at least 55 degrees) | at least 55 | 68.18 | deg | fast_hot | 68.18 | 92.019 | met |
| Each opamp's common-mode loop phase margin in its stage's lumped network (bench ota): Middlebrook's return ratio at the CMFB sense gate (specification: at least 55 degrees; the drawn stages: cm_loop_phase_margin) | at least 55 | 65.461 | deg | fast_hot | 65.461 | 77.786 | met |
| Each drawn MDAC's common-mode loop in its stage (stages 1, 2, 3 and 5 in amplify, each loaded by the next stage's extraction as the converter connects it): phase margin of Middlebrook's return ratio at the CMFB sense gate (specification: at least 55 degrees) | at least 55 | 57.541 | deg | fast_hot | 57.541 | 77.75 | met on the schematic |
| Design review F10: error 40 ns after a full-scale residue step, each opamp in its stage | at most 0.05 | 0.032249 | % | slow_hot | 0.0012265 | 0.032249 | met |
| Design review R6-3: each opamp's DC gain against the budget of the design description, section Budgets (at least 66 dB, against the specification's 60 dB) | at least 66 | 71.713 | dB | fast_hot | 71.713 | 79.28 | met |
| Design review R6-3: each opamp's differential-loop phase margin on its stage's measured load against the budget (at least 60 degrees, against the specification's 55) | at least 60 | 68.18 | deg | fast_hot | 68.18 | 92.019 | met |
| Design review R6-3: each opamp's common-mode loop phase margin in its stage's lumped network (bench ota) against the budget (at least 60 degrees, against the specification's 55) | at least 60 | 65.461 | deg | fast_hot | 65.461 | 77.786 | met |
| Design review R6-10: what stage 2's capacitors hold once its early phase has fallen, against stage 1's residue at that instant, % of the 1 V full scale; the largest over both branches and 21 periods, every fixed-seed mismatch sample at every corner (the runs of residue_gain) | at most 0.05 | 0.07272 | % | slow_hot sample 8 | 0.00583 | 0.07272 | missed |
| Design review R6-10, beside stage2_hold: the part of that error that follows the residue (its largest deviation about the sample's mean error over the 21 periods), in the same runs; the mean itself is an offset of the converter's input | at most 0.05 | 0.048806 | % | slow_hot sample 1 | 0.0043292 | 0.048806 | met |
| Design review R6-3: stage 2's input a side while it samples (extracted MDAC, its sub-ADC's two extracted comparators, the 30 fF route), the load on opamp 1; budget of the design description, section Budgets | at most 600 | 591.83 | fF | slow_hot | 521.43 | 591.83 | met on the schematic |
| Design review R6-3: stage 3's input a side while it samples, the load on opamps 2 and 3 (stages 4 and 5 are the same block); budget of the design description, section Budgets | at most 350 | 335.95 | fF | slow_hot | 301.03 | 335.95 | met on the schematic |
| Design review R6-3: active power at 10 MS/s, transistors, against the budget of the design description, section Budgets | at most 1.8 | 1.7186 | mW | tt | 1.7186 | 1.7186 | met on the schematic |
| Design review R5-7: transistors, SNDR on a coherent 128-point sine near Nyquist (63/128 x 10 MHz, -0.5 dBFS), at the specification's model level | at least 40 | 42.886 | dB | fast_hot | 42.886 | 43.435 | met on the schematic |
| Design review F8: worst \|code - ideal\| of every code read with DVALID high | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| The RTL testbenches: sulpipe_digital on every digit pattern, latency by edges and EN case; the model around it on ideal ramps beyond both ends (codes, OOR), no X or Z on any output after power-up or EN falling | at most 0 | 0 |  | tt | 0 | 0 | met |
| Second review, case 1: stage-1 opamp input-referred offset, mean +- 3 sigma (budget: 1.1 x 3 mV = 0.42 LSB of the static error) | at least -3, at most 3 | -2.8766 | mV | tt, 3sigma of 30 samples | -2.8766 | 2.4962 | met |
| Design review F12, R2-2: power-down supply current with VDDD 1.6 V under VDDA 1.9 V | at most 10 | 0.14529 | uA | fast_hot vddd=1.6 | 0.14529 | 0.14529 | met on the schematic |
| Design review F12, R2-2: power-down supply current with VDDD 1.95 V over VDDA 1.7 V | at most 10 | 0.12843 | uA | slow_hot vddd=1.95 | 0.072496 | 0.12843 | met on the schematic |
| Design review F12, R2-2: the wake bench (two wakes, codes 124 and 3) with VDDD 1.6 V under VDDA 1.9 V: an active crossing check | at most 1 | 0 | LSB | fast_hot vddd=1.6 | 0 | 0 | met on the schematic |
| Design review F12, R2-2: the wake bench (two wakes, codes 124 and 3) with VDDD 1.95 V over VDDA 1.7 V: an active crossing check | at most 1 | 0 | LSB | slow_cold vddd=1.95 | 0 | 0 | met on the schematic |
| Design review F12, R2-2: the short ramp with VDDD 1.6 V under VDDA 1.9 V, every code within 1 LSB of ideal | at most 1 | 0 | LSB | fast_hot c0=-1 ns=34 step=4 vddd=1.6 | 0 | 0 | met on the schematic |
| Design review F12, R2-2: the short ramp with VDDD 1.95 V over VDDA 1.7 V, every code within 1 LSB of ideal | at most 1 | 0 | LSB | slow_cold c0=-1 ns=34 step=4 vddd=1.95 | 0 | 0 | met on the schematic |
| Design review F9: each wake settles to within 1 LSB of the ideal code of its input (codes 124 and 3) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Design review F9: each wake settles to within 1 LSB of the ideal code of its input, at fast_hot with VDDD 1.6 V | at most 1 | 0 | LSB | fast_hot vddd=1.6 | 0 | 0 | met on the schematic |
| Design review R3-1: CK1 rises at least 0.5 ns after P1E falls (50% points), so the comparators' kickback is not sampled | at least 0.5 | 0.5868 | ns | fast_hot | 0.5868 | 0.8871 | met on the schematic |
| Design review R3-1: CK2 rises at least 0.5 ns after P2E falls (50% points) | at least 0.5 | 0.563 | ns | fast_hot | 0.563 | 0.8581 | met on the schematic |
| Design review R5-1: P1's switches start to open (P1 at 90 % falling, P1B at 10 % rising) at least 0.9 ns after CK1 rises: the drawn comparator's need (signoff/cmp.toml, strobe_need: at most 0.4 ns) and 0.5 ns for the clock spine's skew between CK and P | at least 0.9 | 0.9343 | ns | fast_hot | 0.9343 | 1.6809 | met on the schematic |
| Design review R5-1: P2's switches start to open at least 0.9 ns after CK2 rises | at least 0.9 | 0.9692 | ns | fast_hot | 0.9692 | 1.7173 | met on the schematic |
| Design review R5-1: the other phase's early phase rises at least 2 ns after a phase falls (50 % points), with P's fall moved later | at least 2 | 2.1147 | ns | slow_cold | 2.1147 | 3.1203 | met on the schematic |
| CK1 stays low (under 0.1 V) when EN rises inside phase 1: no comparator decision while the stage samples | at most 0.1 | 7.929e-06 | V | fast_hot | 5.6941e-06 | 7.929e-06 | met on the schematic |
| Design review F6: power-down VDDA current with the 13 comparator latches started at VDDA/2 by .ic, EN low from t = 0 (mean at the 20 instants midway between phase edges) | at most 10 | 0.061683 | uA | fast_hot | 0.0020004 | 0.061683 | met on the schematic |
| Design review F6: every raw bit within 10% of a rail after a start from the latch midpoint | at most 10 | 4.6288e-06 | % | fast_hot | 1.565e-07 | 4.6288e-06 | met on the schematic |
| Design review R4-2: on every sample of the ramp, the 3 beyond each end included, OOR equals (DOUT is 0 or 127) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Design review R4-2: OOR is high on every ramp sample beyond full scale | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Design review R4-2: the ramp has its six samples beyond full scale (3 below -FS, 3 above +FS) | at least 6 | 6 |  | tt | 6 | 6 | met on the schematic |
| Design review R4-1: the model's record on the ramp bench's own ramp fits it best at latency 4, by edges, as the transistors' does (ramp_lag) | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Design review R6-5: largest \|model code - transistor code\| on the short ramp (34 samples, 4 codes apart) at fast_hot with VDDD 1.6 V, the model fitted at that corner | at most 1 | 0 | LSB | fast_hot c0=-1 ns=34 step=4 vddd=1.6 | 0 | 0 | met on the schematic |
| No missing code on the model's long ramp (64 samples a code, fitted at that corner) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Model SNDR at 10 MS/s, input near Nyquist, model fitted at fast_hot | at least 40 | 43.323 | dB | fast_hot | 43.323 | 43.323 | met on the schematic |
| sulpipe_digital routed, OpenSTA at ss_n40C_1v60, max RC, 5% derates: worst setup-side slack over every path group (setup, recovery, clock gating, EN and FASTCHG bounds, ports) | at least 0 | 3.343 | ns | tt | 3.343 | 3.343 | met |
| sulpipe_digital routed, OpenSTA at ff_100C_1v95, min RC, 5% derates: worst setup-side slack over every path group | at least 0 | 4.507 | ns | tt | 4.507 | 4.507 | met |
| sulpipe_digital routed, OpenSTA at ss_n40C_1v60, max RC, 5% derates: worst hold-side slack over every path group (hold, clock gating, ports) | at least 0 | 0.703 | ns | tt | 0.703 | 0.703 | met |
| sulpipe_digital routed, OpenSTA at ff_100C_1v95, min RC, 5% derates: worst hold-side slack over every path group | at least 0 | 0.193 | ns | tt | 0.193 | 0.193 | met |
| sulpipe_digital: the detailed router's final count of DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| sulpipe_digital: nets that break the antenna rule in OpenROAD's check_antennas on the routed design | at most 0 | 0 |  | tt | 0 | 0 | met |
| The drawn core alone, extracted: residue gain (worst slope of the three DAC states) into a fixed 0.59 pF a side, stage 2's input at its worst corner (bench stage_load of signoff/sulpipe.toml: 592 fF at slow_hot; budget 0.6 pF) | at least 1.99, at most 2.01 | 1.9946 |  | fast_hot | 1.9946 | 2.0013 | met |
| Design review R6-10: the drawn core's largest overshoot on its full-scale residue steps, its switches in the loop (about 60 degrees of phase margin) | at most 10 | 7.2992 | % | fast_hot | 1.5824 | 7.2992 | met |
| Design review F11, R4-5: signed net coupling of summing node SP from the extraction (1 fF moves the gain 0.25%) | at least -0.4, at most 0.4 | 0.03548 | fF | tt | 0.03548 | 0.03548 | met |
| Design review F11, R4-5: signed net coupling of summing node SN from the extraction | at least -0.4, at most 0.4 | 0.02327 | fF | tt | 0.02327 | 0.02327 | met |
| Design review R5-5: switching imbalance of the DAC pairs DP, DZ, DN onto the summing nodes, the largest \|[C(X,SP) - C(X,SN)] - [C(XB,SP) - C(XB,SN)]\| (0.1 fF is 0.06 LSB at the input, a step at the stage's transitions) | at most 0.1 | 0 | fF | tt | 0 | 0 | met |
| Design review R5-5: switching imbalance of the phase pairs PS, PSE, PA onto the summing nodes (0.3 fF is 0.17 LSB at the input, a constant offset) | at most 0.3 | 0.10002 | fF | tt | 0.10002 | 0.10002 | met |
| Design review R5-6: the drawn block alone, extracted: residue gain (worst slope of the three DAC states) into a fixed 0.34 pF a side, stage 3's input at its worst corner (bench stage_load of signoff/sulpipe.toml: 336 fF at slow_hot; budget 0.35 pF; benches/mdac2_residue.sp); 1% is 0.32 LSB at the converter's input | at least 1.98, at most 2.02 | 1.9923 |  | fast_hot | 1.9923 | 1.9962 | met |
| Design review R6-10: the drawn block alone, extracted, with its switches in place: the largest overshoot of the full-scale residue steps (benches/residue_step.inc) into the fixed 0.34 pF a side; 10% is about 60 degrees of phase margin | at most 10 | 3.7455 | % | fast_hot | 0.00015585 | 3.7455 | met |
| Design review F11, R4-5: signed net coupling of summing node SP from the extraction | at least -0.4, at most 0.4 | -0.02328 | fF | tt | -0.02328 | -0.02328 | met |
| Design review F11, R4-5: signed net coupling of summing node SN from the extraction | at least -0.4, at most 0.4 | -0.00465 | fF | tt | -0.00465 | -0.00465 | met |
| Design review R5-5: switching imbalance of the DAC pairs DP, DZ, DN onto SP against SN (0.1 fF is 0.06 LSB at the input, a step at the stage's transitions) | at most 0.1 | 0 | fF | tt | 0 | 0 | met |
| Design review R5-5: switching imbalance of the phase pairs PS, PSE, PA onto SP against SN (0.3 fF is 0.17 LSB at the input, a constant offset) | at most 0.3 | 0.00229 | fF | tt | 0.00229 | 0.00229 | met |
| Design review R5-6: the drawn block alone, extracted: residue gain (worst slope of the three DAC states) into a fixed 0.34 pF a side, stage 4's input at its worst corner (bench stage_load of signoff/sulpipe.toml: 336 fF at slow_hot; budget 0.35 pF; benches/mdac3_residue.sp); 2% is 0.32 LSB at the converter's input | at least 1.96, at most 2.04 | 1.9885 |  | fast_hot | 1.9885 | 1.9933 | met |
| Design review R6-10: the drawn block alone, extracted, with its switches in place: the largest overshoot of the full-scale residue steps (benches/residue_step.inc) into the fixed 0.34 pF a side; 10% is about 60 degrees of phase margin | at most 10 | 2.8895 | % | fast_hot | 0.0010049 | 2.8895 | met |
| Design review F11, R4-5: signed net coupling of summing node SP from the extraction | at least -0.4, at most 0.4 | -0.19515 | fF | tt | -0.19515 | -0.19515 | met |
| Design review F11, R4-5: signed net coupling of summing node SN from the extraction | at least -0.4, at most 0.4 | -0.19515 | fF | tt | -0.19515 | -0.19515 | met |
| Design review R5-5: switching imbalance of the DAC pairs DP, DZ, DN onto SP against SN (0.1 fF is 0.06 LSB at the input, a step at the stage's transitions) | at most 0.1 | 0 | fF | tt | 0 | 0 | met |
| Design review R5-5: switching imbalance of the phase pairs PS, PSE, PA onto SP against SN (0.3 fF is 0.17 LSB at the input, a constant offset) | at most 0.3 | 0 | fF | tt | 0 | 0 | met |
| The drawn comparator alone, extracted, no mismatch: input-referred offset at the H threshold (+Vref/4), the worse of a staircase up and down (0.1 mV steps, strobed at 10 MHz), hysteresis counted; a tenth of the random 3 sigma | at least -2, at most 2 | 0.7 | mV | fast_hot | 0.2 | 0.7 | met |
| Design review R5-1: the drawn comparator, 25 mV past its threshold (RSD's 125 mV less the 100 mV threshold budget), decides right when its input crosses to 25 mV on the other side 0.4 ns or more after its clock rises | at most 0.4 | 0.35 | ns | slow_cold | 0.2 | 0.35 | met |
| Design review R5-1: a sub-ADC of two drawn comparators on the clock generator's CK2, its input held 25 mV past its threshold and collapsing to 25 mV the other side as P2 falls, decides right in every one of 38 periods | at most 0 | 0 |  | tt | 0 | 0 | met |
| Design review R5-4: EN, enb, ena onto VTFP from the extraction (1 fF ~ 1 mV on the 2 pF tap) | at most 1 | 0 | fF | tt | 0 | 0 | met |
| Design review R5-4: EN, enb, ena onto VTHP from the extraction | at most 1 | 0 | fF | tt | 0 | 0 | met |
| Design review R5-4: EN, enb, ena onto VTMID from the extraction | at most 1 | 0 | fF | tt | 0 | 0 | met |
| Design review R5-4: EN, enb, ena onto VTHN from the extraction | at most 1 | 0 | fF | tt | 0 | 0 | met |
| Design review R5-4: EN, enb, ena onto VTFN from the extraction | at most 1 | 0 | fF | tt | 0 | 0 | met |
| Design review R5-4: switching-net coupling difference VTHP against VTHN (stage thresholds) | at most 0.5 | 0 | fF | tt | 0 | 0 | met |
| Design review R5-4: switching-net coupling difference VTFP against VTFN (flash references) | at most 0.5 | 0 | fF | tt | 0 | 0 | met |
| Design review R5-4: EN, FASTCHG and copies onto VBN from the extraction (~1 pF line: 0.25 fF ~ 0.5 mV) | at most 0.25 | 0.14427 | fF | tt | 0.14427 | 0.14427 | met |
| Design review R5-4: EN, FASTCHG and copies onto VBP from the extraction (~5 pF line: 1 fF ~ 0.4 mV) | at most 1 | 0.15553 | fF | tt | 0.15553 | 0.15553 | met |
| Design review R5-4: EN, FASTCHG and copies onto VBNC from the extraction | at most 0.15 | 0.07359 | fF | tt | 0.07359 | 0.07359 | met |
| Design review R5-4: EN, FASTCHG and copies onto VBPC from the extraction | at most 0.15 | 0.08255 | fF | tt | 0.08255 | 0.08255 | met |

### Run table of that CI run

Made by `python3 -m sulpipe.runtable build/signoff/sulpipe build/signoff/mdac1 ... build/signoff/bias` from that
run's folders. Minutes per run are wall-clock times of each run folder (its command file to its last output),
with up to eight runs sharing the 8 cores; core-minutes add them up. The `ramp` bench runs the transistor ramp,
the fit decks and the model on the same ramp (one transistor ramp a corner); the `model` bench runs the fit
decks and the model alone; each fault reruns its row's bench at that row's one corner.

| folder | bench | kind | runs | minutes a run | core-minutes |
|---|---|---|---|---|---|
| sulpipe | cells/sulpipe_bias | given | 1 | 0.0 | 0.0 |
| sulpipe | cells/sulpipe_cmp | given | 1 | 0.0 | 0.0 |
| sulpipe | cells/sulpipe_ladder | given | 1 | 0.0 | 0.0 |
| sulpipe | cells/sulpipe_mdac1 | given | 1 | 0.0 | 0.0 |
| sulpipe | cells/sulpipe_mdac2 | given | 1 | 0.0 | 0.0 |
| sulpipe | cells/sulpipe_mdac3 | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/adc_stage3_input_crossed/run/cells/sulpipe_bias | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/adc_stage3_input_crossed/run/cells/sulpipe_cmp | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/adc_stage3_input_crossed/run/cells/sulpipe_ladder | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/adc_stage3_input_crossed/run/cells/sulpipe_mdac1 | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/adc_stage3_input_crossed/run/cells/sulpipe_mdac2 | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/adc_stage3_input_crossed/run/cells/sulpipe_mdac3 | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/adc_stage3_input_crossed/run/spec/ramp | c0_-1_ns_34_step_4_vddd_1.6 | 1 | 8.1 | 8.1 |
| sulpipe | faults/logic_stage4_weight/run/spec/logic | plain | 1 | 0.0 | 0.0 |
| sulpipe | faults/mdac1_vout_met5_over_summing_nodes/run/cells/sulpipe_bias | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/mdac1_vout_met5_over_summing_nodes/run/cells/sulpipe_cmp | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/mdac1_vout_met5_over_summing_nodes/run/cells/sulpipe_ladder | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/mdac1_vout_met5_over_summing_nodes/run/cells/sulpipe_mdac1 | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/mdac1_vout_met5_over_summing_nodes/run/cells/sulpipe_mdac2 | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/mdac1_vout_met5_over_summing_nodes/run/cells/sulpipe_mdac3 | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/mdac1_vout_met5_over_summing_nodes/run/spec/model | plain | 1 | 2.6 | 2.6 |
| sulpipe | faults/slow_bias_start/run/cells/sulpipe_bias | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/slow_bias_start/run/cells/sulpipe_cmp | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/slow_bias_start/run/cells/sulpipe_ladder | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/slow_bias_start/run/cells/sulpipe_mdac1 | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/slow_bias_start/run/cells/sulpipe_mdac2 | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/slow_bias_start/run/cells/sulpipe_mdac3 | given | 1 | 0.0 | 0.0 |
| sulpipe | faults/slow_bias_start/run/spec/wake | vddd_1.6 | 1 | 7.3 | 7.3 |
| sulpipe | spec/clkgen | plain | 4 | 0.7 to 0.8 | 2.9 |
| sulpipe | spec/cm_loop | plain | 4 | 0.4 to 0.7 | 2.1 |
| sulpipe | spec/flow | plain | 1 | 1.5 | 1.5 |
| sulpipe | spec/logic | plain | 1 | 0.0 | 0.0 |
| sulpipe | spec/model | plain | 4 | 2.9 to 3.3 | 12.4 |
| sulpipe | spec/offset | samples | 160 | 0.1 to 0.2 | 24.0 |
| sulpipe | spec/ota | plain | 4 | 0.2 | 0.8 |
| sulpipe | spec/ota | samples | 30 | 0.2 to 0.2 | 5.8 |
| sulpipe | spec/powerdown | plain | 4 | 2.5 to 2.9 | 10.8 |
| sulpipe | spec/powerdown | vddd_1.6 | 1 | 2.5 | 2.5 |
| sulpipe | spec/powerdown | vddd_1.95 | 2 | 2.6 to 2.8 | 5.4 |
| sulpipe | spec/powerdown_ic | plain | 4 | 1.2 to 1.5 | 5.4 |
| sulpipe | spec/ramp | c0_-1_ns_34_step_4_vddd_1.6 | 1 | 9.3 | 9.3 |
| sulpipe | spec/ramp | plain | 4 | 15.8 to 18.5 | 70.2 |
| sulpipe | spec/ramp_short | c0_-1_ns_34_step_4_vddd_1.95 | 2 | 7.9 to 8.8 | 16.8 |
| sulpipe | spec/residue | samples | 40 | 0.3 to 0.4 | 12.5 |
| sulpipe | spec/sine | plain | 4 | 19.9 to 23.2 | 87.6 |
| sulpipe | spec/stage_load | plain | 4 | 0.0 | 0.1 |
| sulpipe | spec/wake | plain | 4 | 8.0 to 9.5 | 35.3 |
| sulpipe | spec/wake | vddd_1.6 | 1 | 8.2 | 8.2 |
| sulpipe | spec/wake | vddd_1.95 | 2 | 8.5 to 8.9 | 17.4 |
| mdac1 | cells | sulpipe_mdac1 | 1 | 0.1 | 0.1 |
| mdac1 | faults/sn_strap_unshielded/run/cells | sulpipe_mdac1 | 1 | 0.1 | 0.1 |
| mdac1 | faults/sn_strap_unshielded/run/spec/coupling | plain | 4 | 0.0 | 0.0 |
| mdac1 | spec/coupling | plain | 4 | 0.0 | 0.0 |
| mdac1 | spec/mdac1_residue | plain | 4 | 0.7 to 0.7 | 2.8 |
| mdac2 | cells | sulpipe_mdac2 | 1 | 0.0 | 0.0 |
| mdac2 | faults/mdac2_dp_strap_beside_sp/run/cells | sulpipe_mdac2 | 1 | 0.0 | 0.0 |
| mdac2 | faults/mdac2_dp_strap_beside_sp/run/spec/coupling | plain | 4 | 0.0 | 0.0 |
| mdac2 | spec/coupling | plain | 4 | 0.0 | 0.0 |
| mdac2 | spec/mdac2_residue | plain | 4 | 0.2 | 1.0 |
| mdac3 | cells | sulpipe_mdac3 | 1 | 0.0 | 0.0 |
| mdac3 | spec/coupling | plain | 4 | 0.0 | 0.0 |
| mdac3 | spec/mdac3_residue | plain | 4 | 0.2 | 1.0 |
| cmp | cells | sulpipe_cmp | 1 | 0.0 | 0.0 |
| cmp | faults/cmp_san_stub/run/cells | sulpipe_cmp | 1 | 0.0 | 0.0 |
| cmp | faults/cmp_san_stub/run/spec/cmp_vos | plain | 4 | 0.3 | 1.3 |
| cmp | spec/cmp_vos | plain | 4 | 0.3 | 1.3 |
| cmp | spec/strobe | plain | 4 | 6.8 to 7.8 | 29.0 |
| ladder | cells | sulpipe_ladder | 1 | 0.0 | 0.0 |
| ladder | faults/ladder_ena_over_vthp/run/cells | sulpipe_ladder | 1 | 0.0 | 0.0 |
| ladder | faults/ladder_ena_over_vthp/run/spec/line_coupling | plain | 4 | 0.0 | 0.0 |
| ladder | spec/line_coupling | plain | 4 | 0.0 | 0.0 |
| bias | cells | sulpipe_bias | 1 | 0.0 | 0.0 |
| bias | faults/bias_fc_over_vbp/run/cells | sulpipe_bias | 1 | 0.0 | 0.0 |
| bias | faults/bias_fc_over_vbp/run/spec/line_coupling | plain | 4 | 0.0 | 0.0 |
| bias | spec/line_coupling | plain | 4 | 0.0 | 0.0 |
| all | | | 380 | | 385.8 |

## Set-up on a fresh machine

Two commands, from the repository's root:

    make sim            # the converter at the typical corner: the drawn leaves' layouts, then the ramp bench at tt, 27 C (about 11 minutes on 2 cores)
    bash .ci/run        # installs what the tests use, then runs the tests (make test)

## Make targets

| target | what it does |
|---|---|
| `make tables` | ngspice sweeps of nfet_01v8, nfet_01v8_lvt and pfet_01v8 into gm/ID tables, and an inverter delay table, under `build/tables` |
| `make budget` | prints the error budget and the sizes it implies, from those tables (`doc/design.md`, section 4) |
| `make layout` | draws the six drawn leaves, `build/gds/sulpipe_BLOCK.gds` (`layout/BLOCK.py` for mdac1, mdac2, mdac3, cmp, ladder, bias, on the primitives of `layout/prims.py`; gdstk), then extracts and merges each as `make extract` does; `make layout-BLOCK` does one |
| `make extract` | every drawn leaf drawn, extracted (C only, Magic through `signoff extract signoff/BLOCK.toml`: `build/extracted/sulpipe_BLOCK.spice`) and finger-merged (`python/sulpipe/merge.py`: `build/merged/sulpipe_BLOCK.spice`, the netlists that the converter benches simulate); 16 s on a clean clone of 592e631 (2026-12-24) |
| `make sim CORNER=ss TEMP=-40` | the `ramp` bench, every drawn leaf extracted and finger-merged, at the locked corner of that process (tt, ss: slow_cold, ff: fast_hot), at that temperature; default tt and 27. At that corner it runs the 128-sample ramp and the short ramp at VDDD 1.6 V, each with the model fitted at the corner and run on the same ramp (`benches/ramp.py`), on 2 cores; `make sim` took 10.8 minutes on a clean clone of 592e631 (2026-12-24; the short ramp 6.1 minutes, the 128-sample ramp with its fit and model 10.4), beside five other runs |
| `make model CORNER=ss TEMP=-40` | fits the real-number model (`model/sulpipe_model.sv`) at that corner: the fit decks of `benches/fit/` (each stage's residue per DAC state, step response and `.noise`, the comparator thresholds on the ladder) through `signoff sim` of the `model` bench with `fit_only`; parameters under `build/model/CORNER_TEMP/` (about 3 minutes on one core; it prints its progress every 30 s) |
| `make sndr CORNER=ss TEMP=-40` | the model with those parameters on the 2048-point coherent sine (fin = 1021/2048 x 10 MHz, -0.5 dBFS); prints SNDR and ENOB and records them in `doc/model_sndr.csv` (seconds) |
| `make flow` | the kit's stock OpenROAD flow on `sulpipe_digital` (sky130hd, slow and fast corners, 5% derates), then OpenSTA one corner a session: slacks, violations, sleep current (about 70 s on 2 cores) |
| `make logic` | the RTL testbenches (Icarus): `sulpipe_digital` on every digit pattern and EN case, and the model around it; prints `failures = N` |
| `make pytest` | the known-answer tests of the measurements (histogram, FFT SNDR, pairing by edges, the CM loop's return ratio and its break), the model, the post scripts, the coupling reader and the d_cosim pattern deck |
| `make crossings` | each block's shortest bench at the corner crossings, outside the signed-off corners; writes `doc/crossings.md` (about 15 minutes on 4 cores) |
| `make signoff` | `signoff run signoff/BLOCK.toml` for each drawn leaf (DRC, LVS, extraction, its own rows and planted slip) and `signoff run signoff/sulpipe.toml` (the converter) |
| `make test` | pytest, the RTL benches, the layouts, every sign-off run (the `model` and `flow` benches included), then prints `signoff/pending` |

## Layout of the repository

`spice/` blocks (one subcircuit a file), `benches/` ngspice decks and their post scripts (`benches/fit/`
the model's fit decks, `benches/model.py` the model bench), `layout/` the drawn leaves' scripts and their
shared primitives,
`rtl/` the logic, `tb/` its testbenches, `model/` the real-number SystemVerilog model, `flow/` the logic's
OpenROAD flow, `python/sulpipe/` tables, budget, fitting, the model's runner, measurements, plots and the
crossings run, `tests/` known-answer tests and the deliberate-bug patches, `signoff/` the converter's
configuration, one for each drawn leaf, the locked limits and `pending`, `doc/` the design description (`design.md`), the
datasheet, failure notes, the review table (`design_review.rst`), the crossings table, the model's SNDR
record and plots.

## Tools needed

ngspice 45 (with XSPICE and the `ivlng` d_cosim back end), Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout,
Python 3 with numpy and gdstk (pytest and matplotlib for the tests and plots; `.ci/run` installs them, and
`make layout` installs gdstk and numpy where they are missing), the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `signoff run signoff/sulpipe.toml` judges every row of the
specification at every corner and prints a verdict as its last line: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands on the list `signoff/pending`, with its reason.
