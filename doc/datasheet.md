# sulpipe datasheet

sulpipe is a 7-bit, 10 MS/s pipelined analog-to-digital converter, delivered as hard IP on SKY130 (sky130A).
It is made for a power-management chip: it digitises a DC-DC converter's sensed output voltage and inductor
current for a digital control loop, sleeps between bursts, and gives a valid code within 2 us of waking.

- 7 bits, offset binary, 10 MS/s; latency 4 clock periods, counted in PHI1 edges.
- Differential input, full scale +-0.5 V (1 V peak-to-peak), on a 0.9 V common mode.
- Active power 1.72 mW at 1.8 V (typical corner), a Walden figure of merit of 1.5 pJ a conversion step;
  power-down current under 0.15 uA at every corner.
- Wake-up: codes are within 1 LSB of their settled value 1 us after EN rises; DVALID rises 1.4 us after EN.
- Supplies: VDDA 1.7 to 1.9 V for the analog part, VDDD 1.6 to 1.95 V for the logic, in any pairing.
- Temperature: -40 to 125 C.

Inside are five 1.5-bit MDAC stages and a 2-bit flash. Redundant signed digit (RSD) correction absorbs
comparator offsets of up to Vref/4. The analog blocks are transistors, from hand-written SPICE. Six leaves
are drawn (the three MDAC cores, the comparator, the threshold ladder and the bias distributor), each
signed off on its own; the converter figures simulate the C-only extractions of all six, their parallel
fingers merged, and the schematics of the clock generator and the DAC decoder. The correction, the
out-of-range flag and the wake sequencer are synthesisable SystemVerilog (`rtl/sulpipe_digital.sv`), taken
through the kit's OpenROAD flow on sky130hd.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA, VSSA | supply | 1.7 to 1.9 V | analog supply and ground |
| VDDD | supply (logic) | 1.6 to 1.95 V | supply of `sulpipe_digital` and swing of PHI1, PHI2, EN and the outputs |
| VINP, VINN | input | VICM +- 0.25 V each, VICM 0.8 to 1.0 V | differential input; full scale VINP - VINN = +-Vref = +-0.5 V; input common mode VICM = (VINP + VINN) / 2, characterised at 0.9 V |
| VREFP, VREFN, VCM | input | 1.15, 0.65, 0.9 V | references: Vref = VREFP - VREFN = 0.5 V; characterised with 50 ohm source impedance each |
| IBIAS | input | 20 uA | bias current into the pin, from a source returned to VDDA; parked at VDDA while EN is low |
| PHI1, PHI2 | input | VDDD swing | two non-overlapping phases of one 10 MHz clock: PHI1 high 0 to 45 ns, PHI2 high 50 to 95 ns of each 100 ns period |
| EN | input | VDDD swing | high: convert; low: power-down (asynchronous, may change at any instant) |
| DOUT[6:0] | output | VDDD swing | corrected code, offset binary: 0 is -FS, 127 is +FS |
| OOR | output | VDDD swing | out of range: high when DOUT is 0 or 127, that is at or beyond an end of full scale |
| DVALID | output | VDDD swing | DOUT is a valid sample: low at once when EN falls, high 14 PHI1 rising edges after EN rises |
| FASTCHG | internal | VDDD swing | from the logic to the bias block: fast charge of the bias lines for 3 to 4 periods after EN rises |

## Timing

- A sample is taken about 44 ns into a period (the falling edge of the early phase 1, about 1 ns before
  PHI1 falls). The code of the sample taken in period n appears on DOUT at the PHI1 rising edge that starts
  period n + 4, and holds until the next PHI1 rising edge. Read DOUT, OOR and DVALID in the middle of the
  period, 50 ns or more after PHI1 rises (the outputs' constraint in the logic's flow).
- PHI1 and PHI2 must not overlap: keep at least 5 ns between one phase's fall and the other's rise, with
  edges of 0.5 ns or faster.
- The analog blocks take VDDA and the logic VDDD; PHI1, PHI2 and EN may come at VDDD swing into the analog
  side, at any pairing of the two supplies (1.6 V under 1.9 V, 1.95 V over 1.7 V).

## Use

**Converting.** With EN high and both phases running, sulpipe takes one sample a period. A code read with
DVALID high is the sample four periods earlier; the latency is counted in PHI1 rising edges, not in time, so a
controller that counts edges stays aligned at any clock rate up to 10 MHz.

**Out of range.** OOR is high exactly when DOUT is 0 or 127. Every stage and the flash saturate the same way
there, so the converter cannot tell an input at the centre of code 127 from one beyond full scale: OOR
means "at or beyond an end code", and a control loop that needs to know it has lost range should treat
OOR as that.

**Sleeping and waking.** Pull EN low to sleep. Every switch opens, the bias and the threshold ladder turn
off, every comparator latch is forced to a known state, the logic's clocks stop (only the two-flop EN
synchroniser keeps clocking) and DOUT reads 0 with OOR high. Leave PHI1 and PHI2 running. On EN rising, the
logic drives FASTCHG for 3 to 4 periods so the bias lines charge quickly, and raises DVALID at the 14th PHI1
rising edge, about 1.4 us after EN. Codes read with DVALID high are valid; the wake bench finds every code
within 1 LSB of its settled value 1 us after EN at every corner. An EN-low pulse of any length, even
shorter than a period, restarts the whole wake sequence.

**References and input.** Drive VREFP, VREFN and VCM from low-impedance sources (characterised with 50 ohm
each). The converter's gain follows Vref at its pins: a steady drop of dVref there is a gain error of
64 dVref / Vref LSB at full scale. Drive VINP, VINN through 100 ohm or less (characterised with 100 ohm a
side); the stage-1 sampling network is 2 x 400 fF a side, bottom-plate sampled. The capacitance that the
driver sees at each input pin, and the charge that each reference source gives per conversion, are in the
table "Interfaces" below: size the references' decoupling for that charge at 10 MS/s. The capacitance at
VINP (VINN alike, the other pin held), from an AC analysis of stage 1 and its sub-ADC with the phases held
(`signoff sim signoff/sulpipe.toml input_cap` at the four corners on commit a7a0380, 2026-12-24, stage 1 and
its comparators extracted and finger-merged):

| corner | sampling phase (PHI1 high) | amplify phase (PHI2 high) |
|---|---|---|
| tt | 3.26 pF | 0.67 pF |
| slow_cold | 3.00 pF | 0.69 pF |
| slow_hot | 3.51 pF | 0.70 pF |
| fast_hot | 3.40 pF | 0.64 pF |

The sampling phase's figure is the sampling capacitors (0.4 pF a side) and, mostly, the channels of the on
sampling switches to their gates; size the input drivers for it, settling to a fraction of an LSB within the
45 ns of PHI1.

**Input common mode.** The rows are signed off with the input at a 0.9 V common mode. Every code of a
full-scale staircase stays within 1 LSB of ideal at every corner for an input common mode from 0.80 to
1.00 V; slow_cold sets both edges (section "Input common-mode range" below).

**Bias.** Give IBIAS 20 uA from a current source returned to VDDA (a mirror output). While EN is low the
IP parks the pin at VDDA, so the source's current falls to zero.

## Results

Every figure below comes from one run unless it says otherwise: `.ci/run` (`signoff run signoff/BLOCK.toml` for
each drawn leaf, then `signoff run signoff/sulpipe.toml`) on a clean clone of commit 3090ef4, 2026-12-25, with an
empty HOME, on 8 cores. Each table says where its figures come from:

- **extracted**: transistors; the six drawn leaves (the three MDACs, each with its opamp, the comparator, the
  threshold ladder and the bias distributor) from the C-only extractions of their layouts with parallel
  fingers merged (`python/sulpipe/merge.py`), the clock generator and the DAC decoder from their schematics,
  the logic by d_cosim;
- **drawn leaf alone**: one drawn block, extracted, in its own configuration;
- **schematic**: a block alone from its schematic;
- **model**: the real-number SystemVerilog model (`model/sulpipe_model.sv`) with the product's logic, fitted at
  that corner by the `model` bench from its own block simulations;
- **flow**: `sulpipe_digital` through the kit's OpenROAD flow, timed by OpenSTA.

The specification's table of that run, row by row, is in the README. The tables below were printed by
`python3 -m sulpipe.results build/signoff/sulpipe build/signoff` from that run's folders.

**Drawn leaves (signoff/BLOCK.toml, lvs: area of the layout)**

| block | area (um^2) | extracted wiring (fF) |
|---|---|---|
| sulpipe_mdac1 | 48,690 | 2761 |
| sulpipe_mdac2 | 33,718 | 1460 |
| sulpipe_mdac3 | 30,312 | 1259 |
| sulpipe_cmp | 889 | 134 |
| sulpipe_ladder | 11,166 | 539 |
| sulpipe_bias | 6,361 | 413 |

**Converter on the 128-sample ramp (transistors, the six drawn leaves extracted and finger-merged; bench ramp)**

| corner | max code error (LSB) | end codes (LSB) | best lag | OOR mismatches | OOR low beyond FS (of 6) | Vref at the pins (V) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 4 | 0 | 0 | 0.49903 | 1.719 |
| slow_cold | 0 | 0 | 4 | 0 | 0 | 0.49908 | 1.557 |
| slow_hot | 0 | 0 | 4 | 0 | 0 | 0.49915 | 1.612 |
| fast_hot | 0 | 0 | 4 | 0 | 0 | 0.49898 | 1.905 |

**Model against transistors on the same ramp (model fitted at the corner; bench ramp)**

| corner | dev_lsb | transistor lag | model_lag |
|---|---|---|---|
| tt | 0 | 4 | 4 |
| slow_cold | 0 | 4 | 4 |
| slow_hot | 0 | 4 | 4 |
| fast_hot | 0 | 4 | 4 |

**Model alone (model fitted at the corner; bench model)**

| corner | SNDR (dB) | ENOB | DNL max (LSB) | INL max (LSB) | missing codes |
|---|---|---|---|---|---|
| tt | 43.40 | 6.92 | 0.063 | 0.065 | 0 |
| slow_cold | 43.45 | 6.92 | 0.078 | 0.062 | 0 |
| slow_hot | 43.45 | 6.92 | 0.078 | 0.077 | 0 |
| fast_hot | 43.32 | 6.90 | 0.065 | 0.116 | 0 |

**Fitted stage parameters (bench model; the six drawn leaves extracted and finger-merged)**

| corner | stage 1 gain, D = 0 | stage 2 gain | stages 3-5 gain | stage 1 tau (ns) | stage 1 slew (V/ns) | stage 1 noise (uV rms) | stage threshold (mV) | flash threshold (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.0013 | 1.9954 | 1.9921 | 6.35 | 1.03 | 177 | 125.25 | 248.75 |
| slow_cold | 2.0013 | 1.9973 | 1.9939 | 4.34 | 0.70 | 149 | 125.75 | 250.25 |
| slow_hot | 2.0075 | 1.9952 | 1.9923 | 7.65 | 0.90 | 194 | 125.25 | 249.75 |
| fast_hot | 2.0013 | 1.9928 | 1.9891 | 7.44 | 1.08 | 215 | 125.25 | 249.25 |

**First stage and what stage 2 holds of it (bench residue: stages 1 and 2 extracted and finger-merged, 10 fixed-seed mismatch samples)**

| corner | residue gain | input-referred offset, D = 0 (mV) | held by stage 2, largest error (% of FS) | its mean (mV) | its largest deviation about the mean (% of FS) |
|---|---|---|---|---|---|
| tt | 1.9984 to 2.0005 | -1.79 to 3.17 | 0.006 to 0.053 | -0.46 to 0.30 | 0.004 to 0.011 |
| slow_cold | 1.9996 to 2.0028 | -1.80 to 3.06 | 0.009 to 0.045 | -0.29 to 0.20 | 0.009 to 0.019 |
| slow_hot | 2.0006 to 2.0033 | -1.73 to 3.06 | 0.024 to 0.073 | -0.42 to 0.28 | 0.023 to 0.049 |
| fast_hot | 1.9952 to 1.9980 | -1.84 to 3.47 | 0.008 to 0.056 | -0.51 to 0.35 | 0.006 to 0.011 |

**Each stage's load: the next stage's input a side while it samples (bench stage_load: extracted MDAC and comparators, 30 fF of route; the largest over 0.65, 0.9 and 1.15 V)**

| corner | after stage 1: stage 2's input (fF) | after stages 2 to 4: stage 3's input (fF) |
|---|---|---|
| tt | 550.9 | 315.3 |
| slow_cold | 578.1 | 328.9 |
| slow_hot | 591.8 | 335.9 |
| fast_hot | 521.4 | 301.0 |

**Converter on a coherent sine near Nyquist, transistors, beside the model (benches sine and model)**

| corner | transistors: SNDR (dB), 128 points, 63/128 x 10 MHz | ENOB | model: SNDR (dB), 2048 points, 1021/2048 x 10 MHz |
|---|---|---|---|
| tt | 42.89 | 6.83 | 43.40 |
| slow_cold | 43.44 | 6.92 | 43.45 |
| slow_hot | 42.91 | 6.84 | 43.45 |
| fast_hot | 42.89 | 6.83 | 43.32 |

**Interfaces: mean charge each reference source gives per conversion, on the ramp (bench ramp; negative: the converter returns charge into the source)**

| corner | VREFP (pC) | VREFN (pC) |
|---|---|---|
| tt | 1.040 | -0.894 |
| slow_cold | 0.976 | -0.865 |
| slow_hot | 0.897 | -0.796 |
| fast_hot | 1.105 | -0.937 |

**Drawn sulpipe_mdac1 alone into 0.59 pF a side, its next stage's input (signoff/mdac1.toml)**

| corner | residue gain | overshoot of a full-scale step (%) | N(SP) (fF) | N(SN) (fF) | imbalance, DAC pairs (fF) | imbalance, phase pairs (fF) |
|---|---|---|---|---|---|---|
| tt | 1.9990 | 4.10 | 0.035 | 0.023 | 0.000 | 0.100 |
| slow_cold | 2.0013 | 1.58 | 0.035 | 0.023 | 0.000 | 0.100 |
| slow_hot | 2.0010 | 2.98 | 0.035 | 0.023 | 0.000 | 0.100 |
| fast_hot | 1.9946 | 7.30 | 0.035 | 0.023 | 0.000 | 0.100 |

**Drawn sulpipe_mdac2 alone into 0.34 pF a side, its next stage's input (signoff/mdac2.toml)**

| corner | residue gain | overshoot of a full-scale step (%) | N(SP) (fF) | N(SN) (fF) | imbalance, DAC pairs (fF) | imbalance, phase pairs (fF) |
|---|---|---|---|---|---|---|
| tt | 1.9949 | 0.86 | -0.023 | -0.005 | 0.000 | 0.002 |
| slow_cold | 1.9962 | 0.00 | -0.023 | -0.005 | 0.000 | 0.002 |
| slow_hot | 1.9951 | 0.08 | -0.023 | -0.005 | 0.000 | 0.002 |
| fast_hot | 1.9923 | 3.75 | -0.023 | -0.005 | 0.000 | 0.002 |

**Drawn sulpipe_mdac3 alone into 0.34 pF a side, its next stage's input (signoff/mdac3.toml)**

| corner | residue gain | overshoot of a full-scale step (%) | N(SP) (fF) | N(SN) (fF) | imbalance, DAC pairs (fF) | imbalance, phase pairs (fF) |
|---|---|---|---|---|---|---|
| tt | 1.9916 | 0.80 | -0.195 | -0.195 | 0.000 | 0.000 |
| slow_cold | 1.9933 | 0.00 | -0.195 | -0.195 | 0.000 | 0.000 |
| slow_hot | 1.9921 | 0.22 | -0.195 | -0.195 | 0.000 | 0.000 |
| fast_hot | 1.9885 | 2.89 | -0.195 | -0.195 | 0.000 | 0.000 |

**Drawn comparator alone, no mismatch (signoff/cmp.toml, benches cmp_vos and strobe)**

| corner | systematic offset (mV) | need before its input may collapse, 25 mV overdrive (ns) | sub-ADC on the clock generator: wrong decisions |
|---|---|---|---|
| tt | 0.50 | 0.25 | 0 |
| slow_cold | 0.20 | 0.35 | 0 |
| slow_hot | 0.50 | 0.35 | 0 |
| fast_hot | 0.70 | 0.20 | 0 |

**Wake-up and power-down (transistors, the six drawn leaves extracted and finger-merged; benches wake, powerdown, powerdown_ic)**

| corner | worst code from 2 us (LSB) | from 1 us (LSB) | settled vs ideal (LSB) | DVALID after EN (us) | worst code with DVALID (LSB) | power-down VDDA current (uA) | from a latch midpoint (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 1.44 | 0 | 0.082 | 0.003 |
| slow_cold | 0 | 0 | 0 | 1.44 | 0 | 0.078 | 0.002 |
| slow_hot | 0 | 0 | 0 | 1.44 | 0 | 0.126 | 0.025 |
| fast_hot | 0 | 0 | 0 | 1.44 | 0 | 0.147 | 0.062 |

**Clock generator and the strobe window's two sides (bench clkgen, schematic)**

| corner | CK1 after P1E falls (ns) | CK2 after P2E falls (ns) | CK1 to P1's first opening (ns) | CK2 to P2's first opening (ns) | non-overlap (ns) | CK1 peak when EN rises in phase 1 (V) |
|---|---|---|---|---|---|---|
| tt | 0.69 | 0.67 | 1.22 | 1.26 | 2.76 | 6.5e-06 |
| slow_cold | 0.89 | 0.86 | 1.68 | 1.72 | 2.11 | 6.7e-06 |
| slow_hot | 0.88 | 0.85 | 1.52 | 1.57 | 2.26 | 5.7e-06 |
| fast_hot | 0.59 | 0.56 | 0.93 | 0.97 | 3.12 | 7.9e-06 |

**Opamp 1 in its stage's network, into 0.59 pF a side and 0.13 pF of wiring (bench ota, schematic), and its CM loop in its drawn stage (bench cm_loop, the MDACs extracted and finger-merged)**

| corner | supply current (uA) | DC gain (dB) | loop crossover (MHz) | phase margin (deg) | CM phase margin, this network (deg) | CM phase margin in its drawn stage 1 (deg) | error 40 ns after a full step (%) |
|---|---|---|---|---|---|---|---|
| tt | 251.4 | 77.1 | 53.8 | 75.4 | 71.1 | 64.4 | 0.0026 |
| slow_cold | 249.4 | 79.3 | 57.5 | 84.3 | 70.6 | 64.9 | 0.0073 |
| slow_hot | 253.3 | 75.2 | 39.8 | 77.4 | 71.9 | 65.3 | 0.0322 |
| fast_hot | 253.4 | 73.3 | 48.4 | 68.4 | 70.6 | 62.8 | 0.0021 |

**Opamp 2 in its stage's network, into 0.34 pF a side and 0.13 pF of wiring (bench ota, schematic), and its CM loop in its drawn stage (bench cm_loop, the MDACs extracted and finger-merged)**

| corner | supply current (uA) | DC gain (dB) | loop crossover (MHz) | phase margin (deg) | CM phase margin, this network (deg) | CM phase margin in its drawn stage 2 (deg) | error 40 ns after a full step (%) |
|---|---|---|---|---|---|---|---|
| tt | 134.6 | 75.6 | 73.7 | 82.2 | 68.4 | 61.4 | 0.0020 |
| slow_cold | 133.3 | 77.9 | 94.5 | 92.0 | 70.3 | 64.4 | 0.0067 |
| slow_hot | 135.5 | 73.7 | 55.3 | 85.6 | 69.9 | 63.2 | 0.0232 |
| fast_hot | 135.9 | 71.7 | 60.5 | 72.1 | 65.5 | 57.5 | 0.0012 |

**Opamp 3 in its stage's network, into 0.34 pF a side and 0.13 pF of wiring (bench ota, schematic), and its CM loop in its drawn stage (bench cm_loop, the MDACs extracted and finger-merged)**

| corner | supply current (uA) | DC gain (dB) | loop crossover (MHz) | phase margin (deg) | CM phase margin, this network (deg) | CM phase margin in its drawn stages 3 and 5 (deg) | error 40 ns after a full step (%) |
|---|---|---|---|---|---|---|---|
| tt | 116.0 | 75.6 | 60.2 | 74.8 | 75.1 | 72.2 to 75.0 | 0.0013 |
| slow_cold | 114.8 | 77.9 | 66.7 | 83.0 | 77.8 | 75.2 to 77.7 | 0.0023 |
| slow_hot | 116.4 | 73.8 | 45.1 | 77.9 | 76.4 | 73.5 to 76.4 | 0.0094 |
| fast_hot | 117.1 | 71.7 | 52.5 | 68.2 | 70.9 | 68.1 to 71.3 | 0.0018 |

Areas before stages 2 to 5's switches were sized for settling (the clean-clone CI run of a7a0380):
sulpipe_mdac1 48,690 um^2 (unchanged: its opamp was re-sized inside the same outline), sulpipe_mdac2 38,427
and sulpipe_mdac3 33,598 um^2.

### Power by block and figure of merit

Supply current by block at tt, the mean over 20 periods of a full-scale ramp after the wake (`signoff sim
signoff/sulpipe.toml power_split --corner tt` on commit dd82541, the six drawn leaves extracted and
finger-merged; the logic on VDDD is not in it):

| block | VDDA current (uA) |
|---|---|
| stage 1 MDAC with opamp 1 | 244.7 |
| stage 2 MDAC with opamp 2 | 129.4 |
| stages 3, 4, 5 MDACs with opamp 3, each | 111.3, 111.2, 111.2 |
| clock generator | 149.0 |
| bias distributor | 29.6 |
| IBIAS source (returned to VDDA) | 20.1 |
| sub-ADCs of stages 1 to 5 (two comparators and the DAC decoder each) | 9.1, 7.9, 7.4, 7.5, 7.7 |
| flash | 7.0 |
| threshold ladder (from VDDA) | 0.0 |
| all of VDDA | 953.2 |

With the 6.6 uW that the three reference sources deliver, 1.722 mW; the ramp bench of the same commit read
1.721 mW at tt (its CI run), against the design's budget of 1.8 mW and the specification's 8 mW; 1.719 mW in
the table above. The opamps draw 708 uA of the 953 (74 %). Walden figure of merit, P / (2^ENOB fs), from the
sine bench's SNDR at tt (42.89 dB, ENOB 6.83) and the ramp's 1.719 mW at 10 MS/s (tables above): 1.51 pJ a
conversion step.

### Plots

![ramp at tt](ramp_tt.png)

The 128-sample ramp at tt: corrected codes against the ideal code of each sample at latency 4, and their
difference. Extracted, same run.

![model DNL and INL at tt](model_dnl_inl_tt.png)

The model's long ramp at tt (64 samples a code, 3 codes beyond each end): DNL and INL from the ramp
histogram (end-point fit, the two end codes left out). Model, same run.

![model spectrum at tt](model_fft_tt.png)

The model's 2048-point coherent sine at tt (fin = 1021/2048 x 10 MHz = 4.985 MHz, -0.5 dBFS, no window).
The spectrum is that of a 7-bit quantiser: the noise floor holds the quantisation noise, and the fitted
gain errors, offsets, settling and sampled noise add little to it. Model, same run.

![wake-up at slow_cold](wake_slow_cold.png)

Codes read every period after EN rises, at slow_cold (two wakes, inputs at the centres of codes 124 and
3); circles mark DVALID high; the red line is the 2 us of the specification. Extracted, same run.

![drawn leaves](layouts.png)

The six drawn leaves (`layout/BLOCK.py`; the picture by `python3 layout/layouts_png.py`), each at its own
scale; every one DRC clean in KLayout and Magic and LVS clean in its own configuration
(`signoff/BLOCK.toml`). Their areas, and each one's own figures, are in the tables above.

### Input common-mode range

`python3 -m sulpipe.cm_range` runs the converter's short ramp (34 samples 4 codes apart, codes -1 to 131,
transistors with every drawn leaf extracted, no mismatch; `signoff sim signoff/sulpipe.toml ramp_short --at
vicm=...` at each corner's own VDDD) with VINP and VINN moved together, and bisects each side to 25 mV. A
trial passes when every code is within 1 LSB of ideal. Runs of 2026-12-24 on commit 06cee14, whose stage 1,
comparators and references are those of the release (later commits changed stage 2's sampling switches,
which see stage 1's outputs at their own common mode); every trial is listed in `doc/cm_range.md`
(generated).

| corner | largest passing shift above 0.9 V | first failing (worst code error) | largest passing shift below | first failing (worst code error) |
|---|---|---|---|---|
| tt | +0.150 V | +0.175 V (5 LSB) | -0.125 V | -0.150 V (5 LSB) |
| slow_cold | +0.100 V | +0.125 V (4 LSB) | -0.100 V | -0.125 V (5 LSB) |
| slow_hot | +0.175 V | +0.200 V (4 LSB) | -0.150 V | -0.175 V (8 LSB) |
| fast_hot | +0.225 V | +0.250 V (5 LSB) | -0.175 V | -0.200 V (8 LSB) |

The band at every corner is 0.80 to 1.00 V. What limits the edges, from runs of the blocks alone with the
input common mode moved (scratch copies of `benches/cmp_vos.sp` and `benches/mdac1_residue.sp` with a
common-mode parameter, not kept in the project; tt and slow_cold, no mismatch):

- Both edges: the stage-1 sub-ADC's comparators. Each compares its input pair, at the input common mode,
  against its reference pair at 0.9 V, and its threshold moves with the difference: at tt -38, -52 and
  -62 mV at +0.10, +0.15 and +0.20 V, +96 mV at -0.10 V and past the 100 mV that the bench searched at
  -0.15 V; at slow_cold -50, -66 and -76 mV above, past 100 mV already at -0.10 V. RSD absorbs 125 mV of
  threshold error, of which the error budget books up to 100 mV (design description, section 5), so the
  side below, where the shift is larger, ends first.
- Above: opamp 1's input common mode. With bottom-plate sampling the summing nodes fall by about 0.8 of the
  shift when each amplify begins, and the input pair's tail leaves saturation: its lowest voltage during
  the residue steps is 0.14 V at 0.9 V (tt), 0.08 V at +0.15 V and 0.04 V at +0.20 V; at slow_cold 0.12,
  0.07 V at +0.10 V and 0.02 V at +0.15 V, where stage 1's residue gain falls from 2.0013 to 1.9936 (1.944
  at +0.20 V).

### The logic

`sulpipe_digital` through the kit's stock OpenROAD flow on sky130hd (`make flow`, bench `flow`), timed by
OpenSTA on the routed block one corner a session, with 5% derates early and late on cells and nets
(flow, same run):

| figure | value |
|---|---|
| setup slack, slow corner (ss_n40C_1v60, max RC) | 3.343 ns |
| setup slack, fast corner (ff_100C_1v95, min RC) | 4.507 ns |
| hold slack, slow corner | 0.703 ns |
| hold slack, fast corner | 0.193 ns |
| detailed-route DRC violations | 0 |
| antenna violations | 0 |
| cells (logic cells, no taps or fillers) | 133 |
| die area | 4900 um^2 (70 x 70 um) |
| sleep current on VDDD (tt_025C_1v80, EN low, PHI1 and PHI2 at 10 MHz) | 0.7741 uA |

The sleep current is OpenSTA's total power over 1.8 V: the clock pins of the EN synchroniser's two flops
and of the two clock-gate latches, and every cell's leakage; the phase nets are the clock generator's load.
The worst setup path at the slow corner is EN to FASTCHG against its 5 ns bound; the worst hold check at
the fast corner is the wake sequencer's DONE flop on itself.

### Model SNDR by `make sndr`

`doc/model_sndr.csv` (generated by `make model` then `make sndr` at each corner; the row `slow_cold,125`
is the slow corner at 125 C, the settings of slow_hot) holds 43.23 to 43.41 dB, from fits on commit 6692471
(stages 1 and 2, the ladder and the bias extracted, fingers not merged); the `model` bench of the run above,
every drawn leaf extracted and merged, gives 43.17 to 43.43 dB. Both keep the fit decks' own reference pins.

### Noise and settling in the model

The sampled noise of each stage is an estimate from `.noise`: the kT/C noise of the sampling network (the
charge that Cs and Cf keep when the top-plate switch opens) and the opamp's noise while amplifying,
referred to the stage input and drawn from a fixed seed. It is not a transient noise simulation. Settling
is one pole with a slew limit, fitted to the stage's own step response: the time constant that, behind
the measured slew rate, reaches 1% of a 0.45 V step when the transistor waveform does.

### Where the converter stands

Every row of the specification is met at every corner; the sign-off verdict of the run is in the README.
One project row is not met: `stage2_hold`, what stage 2 holds of stage 1's residue, at most 0.05 % of full
scale on every mismatch sample, reads up to 0.073 % (slow_hot); most of it is a random offset of the
sampled value, 0.16 to 0.26 mV sigma, which adds half of that to the converter's input offset (under
0.02 LSB, the LSB being 7.8 mV); the part that follows the residue stays under 0.05 % (row `stage2_hold_dev`). It stands
in `signoff/pending` (design description, section 11, for the next lever).
What is not characterised: corners outside the signed-off four (see `doc/crossings.md`, made by
`make crossings`, for the crossings of process, temperature, supply and RC), mismatch in the model (the
model is fitted at nominal devices; the stage-1 residue and offset rows carry fixed-seed mismatch), and
the clock generator, the DAC decoder and the macro around the blocks are not drawn.
