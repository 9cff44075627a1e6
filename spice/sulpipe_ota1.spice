* sulpipe_ota1: two-stage Miller opamp with CMFB, stage 1
* Load: stage 2's input, 0.59 pF a side at its worst corner (bench stage_load; budget 0.6 pF), and
* mdac1's own output wiring, ~0.13 pF.
* OUTP - OUTN = +A (INP - INN); inputs at VCM, output CM held at VCM by the CMFB.
* Stage 1: nfet pair M1/M2, tail MT; loads M3/M4 (VBP units) beside the CMFB-controlled M3C/M4C.
* Stage 2: nfet common source M5/M6, pfet sources M7/M8; Miller CC1/CC2 with nulling RZ1/RZ2.
* CN1/CN2 neutralise the input pair's gate-drain overlap (sulpipe design description, section 4).
* CMFB: RS/CS average the outputs at VCMS; the degenerated pair M9/M10 compares it with VCM.
* RST/RSTB (the MDAC's PS/PSB) reset both stages while the stage samples.
* Currents only from VBN and VBP units (VBNC, VBPC unused); with them off every branch is off.
* Currents (tt): tail 80 uA, second stage 2 x 80 uA, CMFB 20 uA: 260 uA in all (251 uA measured, ota bench).
* See sulpipe design description, section Blocks and ports, Opamps.
.subckt sulpipe_ota1 VDDA VSSA INP INN OUTP OUTN VCM VBN VBNC VBP VBPC RST RSTB
* ---- stage 1 ----
XMT TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=32 ps=32
*   tail: 8 VBN units (W=4 L=1 fingers) = 80 uA
XM1 X1 INP TAIL VSSA sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=13.92 pd=96 ps=96
*   input pair, 40 uA: weak inversion, gm/ID ~20 tt (~17 slow_hot); area 48 um^2 for offset (0.89 mV sigma, ota bench)
XM2 X2 INN TAIL VSSA sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=13.92 pd=96 ps=96
*   input pair, 40 uA: weak inversion, gm/ID ~20 tt (~17 slow_hot); area 48 um^2 for offset (0.89 mV sigma, ota bench)
XM3 X1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=3.48 as=3.48 pd=24 ps=24
*   fixed load: 3 VBP unit(s) (8 um fingers, as the unit) = 30 uA, under the pair's 40 uA in every corner so the CMFB always has current to steer; L=1, gm/gds ~180; gm/ID ~10, half the pair's
XM4 X2 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=1 nf=3 ad=3.48 as=3.48 pd=24 ps=24
*   fixed load: 3 VBP unit(s) (8 um fingers, as the unit) = 30 uA, under the pair's 40 uA in every corner so the CMFB always has current to steer; L=1, gm/gds ~180; gm/ID ~10, half the pair's
XM3C X1 CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   CMFB-controlled load, 10 uA: mirrors M11 1:1 (same 8 um finger); small, so the CM loop stays slower than the CMFB-node pole
XM4C X2 CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   CMFB-controlled load, 10 uA: mirrors M11 1:1 (same 8 um finger); small, so the CM loop stays slower than the CMFB-node pole
XNRX X1 RST X2 VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRX X1 RSTB X2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRO1 X1 RST OUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRO1 X1 RSTB OUTP VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNRO2 X2 RST OUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPRO2 X2 RSTB OUTN VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   resets while the stage samples (RST high): X1-OUTP, X2-OUTN make M5/M6 diodes, so each amplify
*   starts at the operating level; X1-X2 clears the last residue's state (doc/failures.md). Small.
* ---- stage 2 ----
XM5 OUTP X1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=16 ps=16
*   common source, 80 uA: 4 um fingers at the old 120 uA / 6 fingers' density, so VGS ~0.75 V still sets
*   X1/X2 (M1/M2 keep ~0.4 V of VDS); gm ~0.85 mS at fast_hot, p2 = gm5 / (0.73 pF + Cf) above 2 fc
XM6 OUTN X2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=2.32 pd=16 ps=16
*   as XM5
XM7 OUTP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=9.28 pd=64 ps=64
*   current source: 8 VBP units = 80 uA, the least that keeps 4.8 % overshoot at fast_hot in
*   mdac1_residue (6 units: 0.061 % settling error, ota bench fast_hot, CC 1.25 pF); L=1, gm/gds ~180
XM8 OUTN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=9.28 pd=64 ps=64
*   as XM7
XRZ1 X1 Z1 VSSA sky130_fd_pr__res_high_po w=1.41 l=5.0
*   nulling resistor ~1.2 kohm ~ 1/gm5 at 80 uA: the Miller zero in the left half plane near p2;
*   the longer, the lower the zero and the slower the doublet: on stage 2's measured input (0.57 pF)
*   l 5.5 settled to 0.049 % at slow_hot (res high), l 5.0 0.035 %, l 4.5 0.023 % but 67 deg at
*   fast_hot (ota bench); l 5.0 keeps 68.7 deg there and overshoots 7.1 % in mdac1_residue
XRZ2 X2 Z2 VSSA sky130_fd_pr__res_high_po w=1.41 l=5.0
*   as XRZ1
XCC1 Z1 OUTP sky130_fd_pr__cap_mim_m3_1 w=21 l=25.15
*   Miller, ~1.06 pF (528 um^2 as 21 x 25.15, the area of 23 x 23, drawn to fit beside RZ): loop crossover 40 to 58 MHz (beta ~0.3), phase margin >= 70 deg with the 80 uA p2;
*   CC 0.8 pF at 80 uA gave 11.5 % overshoot in mdac1_residue at fast_hot
XCC2 Z2 OUTN sky130_fd_pr__cap_mim_m3_1 w=21 l=25.15
*   Miller, as XCC1
XCN1 INN X1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=4.2
*   neutralisation, 12.2 um^2 (3.5 x 3.5 drawn as 2.9 x 4.2), ~22 fF (cap low) to ~25 fF: XM2's gate-drain overlap (cgdo 24.5 fF) hangs the
*   summing node on X2, which swings VOUT/A2; the charge it takes is a Cf of Cgd/A2, 0.19% of gain
*   at fast_hot (doc/design.md, section 4). X1 swings the other way: this cap returns that charge.
*   Kept under the overlap (plus ~3 fF of wiring) in every corner, so the input never sees a negative C
XCN2 INP X2 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=4.2
*   as XCN1, for XM1
* ---- CMFB ----
XRS1 OUTP VCMS VSSA sky130_fd_pr__res_high_po w=0.35 l=400
*   CM sense: ~370 kohm (325 ohm/sq) from each output to VCMS; linear over any swing; 10x the
*   stage-2 output resistance or more, so the differential gain loses under 1 dB
XRS2 OUTN VCMS VSSA sky130_fd_pr__res_high_po w=0.35 l=400
*   as XRS1
XCS1 OUTP VCMS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
*   ~50 fF across XRS1: the sense stays an average above the resistors' corner (~10 MHz)
XCS2 OUTN VCMS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
*   as XCS1
XMT9 S9 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   CMFB amplifier tail, sense side: one VBN unit, 10 uA
XMT10 S10 VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   CMFB amplifier tail, reference side: one VBN unit, 10 uA
XM9 CMFB VCMS S9 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   CMFB pair, sense side: 10 uA at the VBN unit density (VGS = VBN), which leaves its tail ~0.13 V at slow_cold
XM10 CMR VCM S10 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
*   CMFB pair, reference side (VCM)
XRDG S9 S10 VSSA sky130_fd_pr__res_high_po w=0.35 l=8.6
*   degeneration ~8 kohm: sets the CM loop gain (pair transconductance 1/(2/gm + R)), so the CM loop
*   crosses over below the poles of the sense network and the CMFB node
XM11 CMFB CMFB VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   CMFB diode, 10 uA at the VBP unit density: low-impedance node; M3C/M4C mirror it 1:1
XM12 CMR CMR VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
*   reference-side diode, keeps the pair's drains symmetric
.ends sulpipe_ota1
