* sulpipe_ota3: two-stage Miller opamp with CMFB, stages 3 to 5
* Half of stage 2's first stage. Its load is designed for the budget of stage 4's input, 0.35 pF a
* side (the next stage's sampling network with its switches' channels, two comparators, the route),
* plus ~0.13 pF of the block's own output wiring: with the 0.2 pF Miller capacitor kept, the second
* stage runs 40 uA a side and the nulling zero sits on its pole. A lighter measured load only helps.
* OUTP - OUTN = +A (INP - INN); inputs at VCM, output CM held at VCM by the CMFB.
* Stage 1: nfet pair M1/M2, tail MT; loads: the CMFB-controlled M3C/M4C alone.
* Stage 2: nfet common source M5/M6, pfet sources M7/M8; Miller CC1/CC2 with nulling RZ1/RZ2.
* CMFB: RS/CS average the outputs at VCMS; the degenerated pair M9/M10 compares it with VCM.
* RST/RSTB (the MDAC's PS/PSB) reset both stages while the stage samples.
* Currents only from VBN and VBP units (VBNC, VBPC unused); with them off every branch is off.
* Currents (tt): tail 20 uA, second stage 2 x 40 uA, CMFB 20 uA: 120 uA in all (116 uA, ota bench, tt).
* See sulpipe design description, section Blocks and ports, Opamps.
.subckt sulpipe_ota3 VDDA VSSA INP INN OUTP OUTN VCM VBN VBNC VBP VBPC RST RSTB
* ---- stage 1 ----
XMT TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=8 ps=8
*   tail: 2 VBN units (W=4 L=1 fingers) = 20 uA
XM1 X1 INP TAIL VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=3.48 pd=24 ps=24
*   input pair, 10 uA: weak inversion, gm/ID ~20 tt (~17 slow_hot); area 12 um^2 for offset (2.0 mV sigma measured (ota bench, 30 samples, tt); counts a quarter or less at the converter input)
XM2 X2 INN TAIL VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=3.48 pd=24 ps=24
*   input pair, 10 uA: weak inversion, gm/ID ~20 tt (~17 slow_hot); area 12 um^2 for offset (2.0 mV sigma measured (ota bench, 30 samples, tt); counts a quarter or less at the converter input)
XM3C X1 CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   CMFB-controlled load, 10 uA: mirrors M11 1:1 (same 8 um finger); small, so the CM loop stays slower than the CMFB-node pole
XM4C X2 CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   CMFB-controlled load, 10 uA: mirrors M11 1:1 (same 8 um finger); small, so the CM loop stays slower than the CMFB-node pole
XNRX X1 RST X2 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XPRX X1 RSTB X2 VDDA sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XNRO1 X1 RST OUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRO1 X1 RSTB OUTP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRO2 X2 RST OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRO2 X2 RSTB OUTN VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   resets while the stage samples (RST high): X1-OUTP, X2-OUTN make M5/M6 diodes, so each amplify
*   starts at the operating level; X1-X2 clears the last residue's state (doc/failures.md). Small.
* ---- stage 2 ----
XM5 OUTP X1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8 ps=8
*   common source, 40 uA (2 fingers of W 4: the current density of 80 uA in 4 x W 4, so VGS stays).
*   Set by the drawn MDAC's full-scale step: each amplify starts from the reset's output CM (VGS5
*   ~0.7 V), so the rising side slews ~0.4 V on M7's current; at 30 uA the step overshot 11 % into
*   0.48 pF (mdac3_residue, schematic, fast_hot), 2.6 % at 40 uA. gm ~0.48 mS puts the output pole
*   past the loop crossover. gm/ID ~12, gm/gds ~87;
*   VGS ~0.75 V sets X1/X2, which leaves M1/M2 ~0.4 V of VDS
XM6 OUTN X2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=8 ps=8
*   common source, 40 uA: as XM5
XM7 OUTP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=4.64 pd=32 ps=32
*   current source: 4 VBP units = 40 uA, the pull-up slew ~65 V/us into ~0.6 pF (CC and load); L=1, gm/gds ~180, so stage 2 gain ~60; VSD >= 0.5 V at OUT = 1.2 V
XM8 OUTN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=4.64 pd=32 ps=32
*   current source: as XM7
XRZ1 X1 Z1 VSSA sky130_fd_pr__res_high_po w=1.41 l=26
*   nulling resistor ~6 kohm ~ (1 + CL/CC)/gm5 at the 0.35 pF budget: its LHP zero lands on the
*   output pole, the phase margin's largest lever (the step's overshoot 4.1 % at l=20, 2.6 % at l=26,
*   1.8 % at l=30, which settles slower at slow_hot)
XRZ2 X2 Z2 VSSA sky130_fd_pr__res_high_po w=1.41 l=26
*   as XRZ1
XCC1 Z1 OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
*   Miller, ~0.2 pF: opamp unity gain ~gm1/(2 pi CC) ~150 MHz at tt, loop crossover 45 to 67 MHz
*   (1/(2 pi f_c) 2.4 to 3.5 ns); kept: 0.34 pF settled too slowly
XCC2 Z2 OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
*   Miller, as XCC1
* ---- CMFB ----
XRS1 OUTP VCMS VSSA sky130_fd_pr__res_high_po w=0.35 l=400
*   CM sense: ~370 kohm (325 ohm/sq) from each output to VCMS; linear over any swing; ~4x the
*   stage-2 output resistance at 40 uA (~100 kohm), so the differential gain loses about 2 dB
XRS2 OUTN VCMS VSSA sky130_fd_pr__res_high_po w=0.35 l=400
*   as XRS1
XCS1 OUTP VCMS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
*   ~72 fF across XRS1. VCMS also carries M9's gate and ~20 fF of drawn wiring (C_VCMS), so the
*   sense network is a pole and a zero (CS1 + CS2 + C_VCMS) / (CS1 + CS2) apart, near the CM loop's
*   9 to 16 MHz crossover; the larger CS keeps their phase out of it: the CM loop's margin in the
*   drawn stage 3 is 68.1 deg at fast_hot, 65.2 at the worst crossing, x_ss_hot_lowrc (bench cm_loop).
*   Each CS also loads its output (VCMS is quiet to a differential signal): the ota bench's margin at
*   fast_hot is 68.2 deg
XCS2 OUTN VCMS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
*   as XCS1
XMT9 S9 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   CMFB amplifier tail, sense side: one VBN unit, 10 uA
XMT10 S10 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   CMFB amplifier tail, reference side: one VBN unit, 10 uA
XM9 CMFB VCMS S9 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   CMFB pair, sense side: 10 uA at the VBN unit density (VGS = VBN), which leaves its tail ~0.13 V at slow_cold
XM10 CMR VCM S10 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   CMFB pair, reference side (VCM)
XRDG S9 S10 VSSA sky130_fd_pr__res_high_po w=0.35 l=34
*   degeneration ~32 kohm: sets the CM loop gain (pair transconductance 1/(2/gm + R)), so the CM loop
*   crosses over below the pole at the CMFB node; the sense network's pole and zero lie under the
*   crossover (XCS1)
XM11 CMFB CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   CMFB diode, 10 uA at the VBP unit density: low-impedance node; M3C/M4C mirror it 1:1
XM12 CMR CMR VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   reference-side diode, keeps the pair's drains symmetric
.ends sulpipe_ota3
