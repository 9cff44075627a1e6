# sulpipe datasheet

7-bit, 10 MS/s pipelined ADC hard IP on SKY130 (sky130A, `sky130_fd_pr` devices). Every block is transistors
from hand-written SPICE; the stage-1 core (`sulpipe_mdac1`, its opamp inside) is drawn and every converter
figure below is simulated with its C-only extraction, the other blocks from their schematics. The logic is
synthesisable SystemVerilog run in ngspice by d_cosim. Every figure below names the run that made it.

## Pins

| pin | dir | level | what |
|---|---|---|---|
| VDDA, VSSA | supply | 1.7 .. 1.9 V | analog supply and ground |
| VINP, VINN | in | 0.9 +- 0.25 V | differential input, full scale +-Vref = +-0.5 V |
| VREFP, VREFN, VCM | in | 1.15, 0.65, 0.9 V | references (Vref = VREFP - VREFN = 0.5 V) |
| IBIAS | in | 20 uA | bias current into the pin from a source returned to VDDA; parked at VDDA while EN is low |
| PHI1, PHI2 | in | VDDD | two non-overlapping phases, 10 MHz (PHI1 high 0..45 ns, PHI2 50..95 ns) |
| EN | in | VDDD | high: convert; low: power-down |
| DOUT[6:0] | out | VDDD | corrected code, offset binary (0 = -FS, 127 = +FS), 4 periods after the sample, by edges |
| OOR | out | VDDD | every stage and the flash saturated the same way |
| DVALID | out | VDDD | DOUT is valid (cleared at once by EN low, set 14 PHI1 edges after EN rises) |
| FASTCHG | out (to the bias) | VDDD | EN and not yet 4 PHI1 edges after EN: bias lines driven hard |

## Architecture

Five 1.5-bit flip-around MDAC stages (residue 2 vin - D Vref, thresholds +-Vref/4) and a 2-bit flash; RSD
correction DOUT = 32 b1 + 16 b2 + 8 b3 + 4 b4 + 2 b5 + flash. Stage 1: Cs = Cf = 4 x 50 fF a side; stage 2
half; stages 3 to 5 a quarter. Odd stages sample in phase 1, even stages in phase 2; each stage's comparators
latch as it stops sampling. `make budget` prints the error budget (reference paper 'Pipelined ADC design
requirements', sections 2.2 to 2.4) and the sizes it implies.

## Blocks

| block | file | first cut |
|---|---|---|
| opamps | `spice/sulpipe_ota1..3.spice` | two-stage Miller, nfet input pair (stage 1: W = 96 um, L = 0.5 um, for offset), nfet common-source second stage, resistor-averaged CMFB with one degenerated pair; both stages reset while the stage samples; 331 / 174 / 116 uA at tt |
| MDACs | `spice/sulpipe_mdac1..3.spice` | bottom-plate sampled, transmission gates of nfet_01v8_lvt and pfet_01v8 (stage-1 input gate 470 ohm at worst, slow_cold); stage 1 drawn by `layout/mdac1.py`, 180.4 x 269.9 um |
| comparator | `spice/sulpipe_cmp.spice` | StrongARM with a reference pair, NAND SR latch, forced by EN |
| sub-ADC, flash, DAC decoder | `spice/sulpipe_subadc.spice`, `sulpipe_flash.spice`, `sulpipe_dacdec.spice` | two / three comparators; DAC drives gated by the amplify phase |
| clock generator | `spice/sulpipe_clkgen.spice` | EN-gated receivers with long pfets (VDDD inputs), early phases 1.2 to 1.7 ns ahead, comparator clocks 0.55 to 0.93 ns after the early phase falls, phase drivers for ~3.5 pF |
| bias | `spice/sulpipe_bias.spice` | IBIAS diode (VBN), VBP/VBNC/VBPC branches, power-down gating, IBIAS parked at VDDA, FASTCHG that makes VBP four times stronger at its own value |
| ladder | `spice/sulpipe_ladder.spice` | 8 x ~6.6 kohm res_high_po (~53 kohm at tt), opened at its VREFN end by EN, taps decoupled by 2 pF |
| logic | `rtl/sulpipe_digital.sv` | RSD alignment and correction, OOR, wake sequencer, clocks gated by a synchronised EN |

## Results

All figures in this section come from one run unless they say otherwise: `.ci/run` (so `signoff run
signoff/mdac1.toml` and `signoff run signoff/sulpipe.toml`) on a clean clone of commit cbf2399, 2026-12-23,
with the stage-1 core extracted (C only) and every other block from its schematic. The specification table of
that run is in the README.

### Ramp (128 samples, full scale), per corner

| corner | max code error (LSB) | end codes 0-3, 124-127 (LSB) | best lag | Vref at the pins (V) | power (mW) |
|---|---|---|---|---|---|
| tt | 0 | 0 | 4 | 0.49906 | 1.886 |
| slow_cold | 0 | 0 | 4 | 0.49910 | 1.707 |
| slow_hot | 0 | 0 | 4 | 0.49917 | 1.777 |
| fast_hot | 0 | 0 | 4 | 0.49900 | 2.095 |

Power is that of VDDA (with the IBIAS source) and the three references, averaged over the 128 samples. The
short ramp (34 samples, 4 codes apart, both ends and beyond) at VDDD 1.6 V under VDDA 1.9 V (fast_hot) and at
VDDD 1.95 V over VDDA 1.7 V (slow_cold, slow_hot): 0 LSB, lag 4. The plot ![ramp at tt](ramp_tt.png) was drawn
from an earlier run (commit de6049d, stage 1 on its schematic; its codes were the same, 0 LSB off).

### First stage

| corner | residue gain, converter bench, 10 samples | residue gain, drawn core alone into 0.35 pF | input-referred offset, 10 samples (mV) |
|---|---|---|---|
| tt | 1.9967 to 1.9981 | 1.9965 | -1.67 to +2.88 (mean 0.46, sigma 1.57) |
| slow_cold | 1.9978 to 1.9997 | 1.9985 | -1.74 to +2.77 |
| slow_hot | 1.9948 to 1.9962 | 1.9963 | -1.63 to +2.66 |
| fast_hot | 1.9935 to 1.9950 | 1.9946 | -1.66 to +3.03 |

The offset is that of the residue bench's D = 0 fit, divided by 2 (the extracted core with fixed-seed
mismatch). Summing-node coupling of the drawn core, from its extraction: N(SP) = +0.035 fF, N(SN) = +0.023 fF
(budget 0.4 fF); SP couples 10.73 fF to its own Cs plate and 10.72 fF to its own Cf plate, and nothing to the
outputs. Layout: ![stage-1 core](mdac1_layout.png) (drawn by `python3 layout/mdac1_png.py` from
`build/gds/sulpipe_mdac1.gds`); 48,690 um^2, DRC clean in KLayout and Magic, LVS clean (78 devices, 25 ports).

### Wake-up and power-down, per corner

| corner | worst code from 2 us (LSB) | from 1 us (LSB) | settled vs ideal (LSB) | DVALID after EN (us) | worst code with DVALID (LSB) | power-down VDDA current (uA) | from a latch midpoint (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 1.40 - 1.44 | 0 | 0.071 | 0.002 |
| slow_cold | 0 | 0 | 0 | 1.40 - 1.44 | 0 | 0.066 | 0.002 |
| slow_hot | 0 | 0 | 0 | 1.40 - 1.44 | 0 | 0.117 | 0.033 |
| fast_hot | 0 | 0 | 0 | 1.40 - 1.44 | 0 | 0.163 | 0.072 |

The wake bench reads a code every period, so "from 1 us" says that every code read 1 us or more after EN
was right; it does not resolve the wake time more finely. DVALID_COUNT = 14 PHI1 edges. At VDDD 1.6 V
(fast_hot) and 1.95 V (slow corners) the wake codes are the same and the power-down current is 0.061 to
0.162 uA. The power-down figure is the mean over 1.4 to 2.4 us, while the converter's current is still
falling after its three conversions; the run from a latch midpoint (EN low from t = 0, every comparator latch
at VDDA/2 by `.ic`) gives the settled value, the mean at 20 instants between phase edges.

### Clock generator, per corner

| corner | CK after the early phase falls (ns) | early phase ahead of its phase (ns) | non-overlap (ns) | active current (uA) |
|---|---|---|---|---|
| tt | 0.69 | 1.27 | 3.65 | 314 |
| slow_cold | 0.93 | 1.50 | 3.50 | 295 |
| slow_hot | 0.84 | 1.68 | 3.28 | 297 |
| fast_hot | 0.55 | 1.18 | 3.70 | 334 |

### Opamps in their stages, per corner (ota1 / ota2 / ota3)

These come from the `ota` bench of the same run; the opamps are simulated from their schematics in their
stages' feedback networks and loads, so the figures equal those of the run of commit de6049d.

| corner | DC gain (dB) | unity gain with load (MHz) | loop crossover (MHz) | phase margin (deg) | CM phase margin (deg) | error 40 ns after a full-scale step (%) |
|---|---|---|---|---|---|---|
| tt | 77.7 / 76.6 / 75.6 | 143 / 139 / 131 | 74 / 71 / 62 | 82 / 78 / 73 | 86 / 84 / 84 | 0.0008 / 0.0008 / 0.0012 |
| slow_cold | 79.8 / 78.8 / 77.9 | 160 / 149 / 133 | 78 / 74 / 64 | 89 / 84 / 76 | 95 / 92 / 93 | 0.0009 / 0.0007 / 0.0008 |
| slow_hot | 75.7 / 74.7 / 73.8 | 105 / 102 / 95 | 54 / 52 / 46 | 83 / 79 / 74 | 91 / 89 / 91 | 0.0080 / 0.0058 / 0.0052 |
| fast_hot | 73.9 / 72.8 / 71.7 | 127 / 127 / 122 | 67 / 65 / 57 | 77 / 74 / 71 | 81 / 78 / 77 | 0.0016 / 0.0016 / 0.0025 |

Stage-1 opamp offset over 30 fixed-seed samples at tt: -2.88 to +2.50 mV (mean +- 3 sigma). Comparator offset
over 40 samples: mean +- 3 sigma within -22.6 .. +19.9 mV at every corner.

### Corner crossings
Outside the signed-off corners: `doc/crossings.md` (generated by `make crossings`, with its run).

### Not yet measured
The real-number model, its SNDR and its match to the transistors; the logic's flow and sleep current; the
ramp row on OOR. They stand on `signoff/pending`.
