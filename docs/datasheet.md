# sulpipe datasheet

7-bit, 10 MS/s pipelined ADC hard IP on SKY130 (sky130A, `sky130_fd_pr` devices). First cut: every block is
transistors from hand-written SPICE (schematic level; the drawn first-stage core is later work), the logic is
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
| MDACs | `spice/sulpipe_mdac1..3.spice` | bottom-plate sampled, transmission gates of nfet_01v8_lvt and pfet_01v8 (stage-1 input gate 470 ohm at worst, slow_cold) |
| comparator | `spice/sulpipe_cmp.spice` | StrongARM with a reference pair, NAND SR latch, forced by EN |
| sub-ADC, flash, DAC decoder | `spice/sulpipe_subadc.spice`, `sulpipe_flash.spice`, `sulpipe_dacdec.spice` | two / three comparators; DAC drives gated by the amplify phase |
| clock generator | `spice/sulpipe_clkgen.spice` | EN-gated receivers with long pfets (VDDD inputs), early phases 1 ns ahead, phase drivers for ~3.5 pF |
| bias | `spice/sulpipe_bias.spice` | IBIAS diode (VBN), VBP/VBNC/VBPC branches, power-down gating, IBIAS parked at VDDA, FASTCHG that makes VBP four times stronger at its own value |
| ladder | `spice/sulpipe_ladder.spice` | 8 x ~6.6 kohm res_high_po (~53 kohm at tt), opened at its VREFN end by EN, taps decoupled by 2 pF |
| logic | `rtl/sulpipe_digital.sv` | RSD alignment and correction, OOR, wake sequencer, clocks gated by a synchronised EN |

## Results

RESULTS
