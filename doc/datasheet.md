# sulpipe datasheet

sulpipe is a 7-bit, 10 MS/s pipelined analog-to-digital converter, delivered as hard IP on SKY130 (sky130A).
It is made for a power-management chip: it digitises a DC-DC converter's sensed output voltage and inductor
current for a digital control loop, sleeps between bursts, and gives a valid code within 2 us of waking.

- 7 bits, offset binary, 10 MS/s; latency 4 clock periods, counted in PHI1 edges.
- Differential input, full scale +-0.5 V (1 V peak-to-peak), on a 0.9 V common mode.
- Active power 2.5 mW at 1.8 V (typical corner); power-down current under 0.2 uA at every corner.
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
| VINP, VINN | input | 0.9 +- 0.25 V each | differential input; full scale VINP - VINN = +-Vref = +-0.5 V |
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

**Bias.** Give IBIAS 20 uA from a current source returned to VDDA (a mirror output). While EN is low the
IP parks the pin at VDDA, so the source's current falls to zero.

## Results

Every figure below comes from one run unless it says otherwise: `.ci/run` (`signoff run signoff/BLOCK.toml` for
each drawn leaf, then `signoff run signoff/sulpipe.toml`) on a clean clone of commit a7a0380, 2026-12-24, with an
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
| sulpipe_mdac1 | 48,690 | 2750 |
| sulpipe_mdac2 | 38,427 | 1971 |
| sulpipe_mdac3 | 33,598 | 1574 |
| sulpipe_cmp | 889 | 134 |
| sulpipe_ladder | 11,166 | 539 |
| sulpipe_bias | 6,361 | 413 |

**Converter on the 128-sample ramp (transistors, the six drawn leaves extracted and finger-merged; bench ramp)**

| corner | max code error (LSB) | end codes (LSB) | best lag | OOR mismatches | OOR low beyond FS (of 6) | Vref at the pins (V) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 4 | 0 | 0 | 0.49901 | 2.535 |
| slow_cold | 0 | 0 | 4 | 0 | 0 | 0.49906 | 2.288 |
| slow_hot | 0 | 0 | 4 | 0 | 0 | 0.49913 | 2.379 |
| fast_hot | 0 | 0 | 4 | 0 | 0 | 0.49896 | 2.812 |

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
| tt | 43.38 | 6.91 | 0.063 | 0.077 | 0 |
| slow_cold | 43.43 | 6.92 | 0.063 | 0.051 | 0 |
| slow_hot | 43.25 | 6.89 | 0.143 | 0.110 | 0 |
| fast_hot | 43.17 | 6.88 | 0.159 | 0.134 | 0 |

**Fitted stage parameters (bench model; the six drawn leaves extracted and finger-merged)**

| corner | stage 1 gain, D = 0 | stage 2 gain | stages 3-5 gain | stage 1 tau (ns) | stage 1 slew (V/ns) | stage 1 noise (uV rms) | stage threshold (mV) | flash threshold (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.9983 | 1.9969 | 1.9929 | 5.75 | 1.11 | 174 | 125.25 | 248.75 |
| slow_cold | 1.9998 | 1.9978 | 1.9938 | 5.37 | 0.70 | 145 | 125.75 | 250.25 |
| slow_hot | 1.9976 | 1.9970 | 1.9932 | 7.17 | 0.99 | 190 | 125.25 | 249.75 |
| fast_hot | 1.9959 | 1.9955 | 1.9914 | 6.57 | 1.17 | 213 | 125.25 | 249.25 |

**First stage (bench residue: stages 1 and 2 extracted and finger-merged, 10 fixed-seed mismatch samples)**

| corner | residue gain | input-referred offset, D = 0 (mV) |
|---|---|---|
| tt | 1.9970 to 1.9980 | -1.85 to 2.19 |
| slow_cold | 1.9989 to 2.0006 | -1.96 to 2.08 |
| slow_hot | 1.9928 to 1.9952 | -1.81 to 2.12 |
| fast_hot | 1.9922 to 1.9941 | -1.88 to 2.49 |

**Converter on a coherent sine near Nyquist, transistors, beside the model (benches sine and model)**

| corner | transistors: SNDR (dB), 128 points, 63/128 x 10 MHz | ENOB | model: SNDR (dB), 2048 points, 1021/2048 x 10 MHz |
|---|---|---|---|
| tt | 42.69 | 6.80 | 43.38 |
| slow_cold | 43.44 | 6.92 | 43.43 |
| slow_hot | 42.41 | 6.75 | 43.25 |
| fast_hot | 42.62 | 6.79 | 43.17 |

**Interfaces: mean charge each reference source gives per conversion, on the ramp (bench ramp; negative: the converter returns charge into the source)**

| corner | VREFP (pC) | VREFN (pC) |
|---|---|---|
| tt | 1.129 | -0.849 |
| slow_cold | 1.043 | -0.840 |
| slow_hot | 0.964 | -0.782 |
| fast_hot | 1.193 | -0.882 |

**Drawn sulpipe_mdac1 alone into 1.71 pF a side, its next stage's input (signoff/mdac1.toml)**

| corner | residue gain | overshoot of a full-scale step (%) | N(SP) (fF) | N(SN) (fF) | imbalance, DAC pairs (fF) | imbalance, phase pairs (fF) |
|---|---|---|---|---|---|---|
| tt | 1.9967 | 8.18 | 0.035 | 0.023 | 0.000 | 0.104 |
| slow_cold | 1.9986 | 5.50 | 0.035 | 0.023 | 0.000 | 0.104 |
| slow_hot | 1.9931 | 7.06 | 0.035 | 0.023 | 0.000 | 0.104 |
| fast_hot | 1.9921 | 11.76 | 0.035 | 0.023 | 0.000 | 0.104 |

**Drawn sulpipe_mdac2 alone into 0.92 pF a side, its next stage's input (signoff/mdac2.toml)**

| corner | residue gain | overshoot of a full-scale step (%) | N(SP) (fF) | N(SN) (fF) | imbalance, DAC pairs (fF) | imbalance, phase pairs (fF) |
|---|---|---|---|---|---|---|
| tt | 1.9957 | 3.55 | -0.023 | -0.005 | 0.000 | 0.072 |
| slow_cold | 1.9968 | 1.65 | -0.023 | -0.005 | 0.000 | 0.072 |
| slow_hot | 1.9956 | 2.13 | -0.023 | -0.005 | 0.000 | 0.072 |
| fast_hot | 1.9933 | 7.44 | -0.023 | -0.005 | 0.000 | 0.072 |

**Drawn sulpipe_mdac3 alone into 0.92 pF a side, its next stage's input (signoff/mdac3.toml)**

| corner | residue gain | overshoot of a full-scale step (%) | N(SP) (fF) | N(SN) (fF) | imbalance, DAC pairs (fF) | imbalance, phase pairs (fF) |
|---|---|---|---|---|---|---|
| tt | 1.9922 | 2.07 | -0.195 | -0.195 | 0.000 | 0.000 |
| slow_cold | 1.9931 | 0.31 | -0.195 | -0.195 | 0.000 | 0.000 |
| slow_hot | 1.9930 | 0.71 | -0.195 | -0.195 | 0.000 | 0.000 |
| fast_hot | 1.9895 | 4.73 | -0.195 | -0.195 | 0.000 | 0.000 |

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
| tt | 0 | 0 | 0 | 1.44 | 0 | 0.124 | 0.005 |
| slow_cold | 0 | 0 | 0 | 1.44 | 0 | 0.134 | 0.003 |
| slow_hot | 0 | 0 | 0 | 1.44 | 0 | 0.148 | 0.035 |
| fast_hot | 0 | 0 | 0 | 1.44 | 0 | 0.193 | 0.072 |

**Clock generator and the strobe window's two sides (bench clkgen, schematic)**

| corner | CK1 after P1E falls (ns) | CK2 after P2E falls (ns) | CK1 to P1's first opening (ns) | CK2 to P2's first opening (ns) | non-overlap (ns) | CK1 peak when EN rises in phase 1 (V) |
|---|---|---|---|---|---|---|
| tt | 0.69 | 0.69 | 1.14 | 1.14 | 2.80 | 1.1e-05 |
| slow_cold | 0.93 | 0.93 | 1.53 | 1.53 | 2.25 | 8.1e-06 |
| slow_hot | 0.84 | 0.84 | 1.45 | 1.45 | 2.29 | 1.1e-05 |
| fast_hot | 0.55 | 0.55 | 0.92 | 0.92 | 3.12 | 1.5e-05 |

**Opamps in their stages, ota1 / ota2 / ota3 (bench ota, schematics)**

| corner | DC gain ota1 (dB) | ota2 | ota3 | phase margin, three opamps (deg) | CM phase margin (deg) | error 40 ns after a full step (%) |
|---|---|---|---|---|---|---|
| tt | 77.7 | 77.2 | 77.2 | 61.0 to 72.7 | 81.7 to 83.6 | 0.0000 to 0.0009 |
| slow_cold | 79.8 | 79.3 | 79.3 | 67.9 to 81.1 | 90.6 to 94.4 | 0.0002 to 0.0014 |
| slow_hot | 75.7 | 75.2 | 75.2 | 63.7 to 76.0 | 86.5 to 91.6 | 0.0020 to 0.0061 |
| fast_hot | 73.9 | 73.3 | 73.4 | 55.8 to 66.9 | 74.7 to 76.0 | 0.0005 to 0.0016 |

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
What is not characterised: corners outside the signed-off four (see `doc/crossings.md`, made by
`make crossings`, for the crossings of process, temperature, supply and RC), mismatch in the model (the
model is fitted at nominal devices; the stage-1 residue and offset rows carry fixed-seed mismatch), and
the clock generator, the DAC decoder and the macro around the blocks are not drawn.
