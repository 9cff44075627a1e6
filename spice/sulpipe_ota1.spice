* sulpipe_ota1: fully differential two-stage Miller opamp with continuous-time CMFB,
* stage 1 (the specification's opamp): load ~0.35 pF a side (mdac2 sampling + comparators + wiring).
*
* OUTP - OUTN = +A (INP - INN). RST/RSTB (the MDAC's PS/PSB) short the first stage's outputs
* while the stage samples. Inputs at VCM (0.9 V), output CM held at VCM by the CMFB.
* Stage 1: nfet pair M1/M2, tail MT (VBN units); loads: fixed pfet sources M3/M4 (VBP units)
*   in parallel with the CMFB-controlled pfets M3C/M4C (gate CMFB).
* Stage 2: nfet common source M5/M6 (gate X1/X2), pfet sources M7/M8 (VBP units).
* Miller: CC1/CC2 (MIM) in series with the nulling resistors RZ1/RZ2, from X1/X2 to OUTP/OUTN.
* CMFB: resistors (with capacitors across them) average OUTP and OUTN at VCMS; the nfet pair
*   M9/M10 (resistor-degenerated, a tail each) compares VCMS with VCM; M9's drain is the pfet diode M11 (node CMFB), which M3C/M4C
*   mirror. Output CM up -> I(M11) up -> CMFB down -> M3C/M4C push X1/X2 up -> M5/M6 pull
*   OUTP/OUTN down. (An nfet difference-difference sense was tried first: at slow_cold its
*   pairs steer fully at +-0.2 V a side, the CM loop loses its gain and the CM runs away.)
*   10 uA a side of the stage-1 load is CMFB-controlled (the rest, if any, fixed at VBP), which
*   keeps the CM loop crossover (~A_err gm3c / 2pi CC) below the pole at the CMFB node
*   (gm11 / C_CMFB). Mirrors use the bias units' finger widths (pfet 8 um, nfet 4 um): narrow
*   pfet fingers carry more current per um in this kit.
* Currents come only from VBN and VBP (units: nfet W=4 L=1 at VBN, pfet W=8 L=1 at VBP,
*   10 uA each); with VBN at VSSA and VBP at VDDA every branch is off. VBNC and VBPC are
*   not used here (headroom at 1.7 V, -40 C: the outputs swing 0.6 to 1.2 V).
* gm/ID and gm/gds figures: from ngspice DC sweeps of single devices (W=4 nfet, W=8 pfet)
*   at tt / slow_hot / slow_cold / fast_hot, VDS = 0.5 V, run by hand in a development deck not kept in the project (make tables gives the same kind of table at VDS = VDDA/2).
* Currents (tt): tail 80 uA, second stage 2 x 120 uA, CMFB 20 uA: 340 uA in all.
.subckt sulpipe_ota1 VDDA VSSA INP INN OUTP OUTN VCM VBN VBNC VBP VBPC RST RSTB
* ---- stage 1 ----
XMT TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=4.64 pd=32 ps=32
*   tail: 8 VBN units (W=4 L=1 fingers) = 80 uA
XM1 X1 INP TAIL VSSA sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=13.92 pd=96 ps=96
*   input pair, 40 uA: weak inversion, gm/ID ~20 tt (~17 slow_hot); area 48 um^2 for offset (pair Avt 6.45 mV um from a 30-sample mismatch run of a W=8 L=1 pair -> ~0.93 mV sigma; the whole opamp measured 0.89 mV sigma in benches/ota.sp, 30 samples at tt)
XM2 X2 INN TAIL VSSA sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=16 ad=13.92 as=13.92 pd=96 ps=96
*   input pair, 40 uA: weak inversion, gm/ID ~20 tt (~17 slow_hot); area 48 um^2 for offset (pair Avt 6.45 mV um from a 30-sample mismatch run of a W=8 L=1 pair -> ~0.93 mV sigma; the whole opamp measured 0.89 mV sigma in benches/ota.sp, 30 samples at tt)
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
*   reset of the second stage (RST high): X1 to OUTP and X2 to OUTN make M5/M6 diodes at the
*   M7/M8 current, so X1/X2 start every amplify at their operating level (~0.75 V) and the
*   outputs within ~0.15 V of VCM. Without it the output CM was free while sampling; after a
*   wake it started an amplify low, pulled the summing nodes down through Cf, the tail left
*   saturation and the common mode latched at 0 V (doc/failures.md). Small: the node carries
*   only the difference of the first-stage currents.
*   reset (RST high, the MDAC's sampling phase): shorts X1 to X2, so that the first stage's
*   outputs start every amplify from the same, balanced state. Left floating while the inputs
*   are clamped to VCM, X1 - X2 keeps the last residue's state for ~100 ns (r_o1 x CC), and
*   M1/M2's gate-drain capacitance turns that memory into a residue error of a few mV.
* ---- stage 2 ----
XM5 OUTP X1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=3.48 pd=24 ps=24
*   common source, 120 uA: gm/ID ~12 (moderate inversion), gm/gds ~87; VGS ~0.75 V sets X1/X2, which leaves M1/M2 ~0.4 V of VDS
XM6 OUTN X2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=3.48 pd=24 ps=24
*   common source, 120 uA: gm/ID ~12 (moderate inversion), gm/gds ~87; VGS ~0.75 V sets X1/X2, which leaves M1/M2 ~0.4 V of VDS
XM7 OUTP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=13.92 as=13.92 pd=96 ps=96
*   current source: 12 VBP units = 120 uA; L=1, gm/gds ~180, so stage 2 gain ~60; VSD >= 0.5 V at OUT = 1.2 V
XM8 OUTN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=13.92 as=13.92 pd=96 ps=96
*   current source: 12 VBP units = 120 uA; L=1, gm/gds ~180, so stage 2 gain ~60; VSD >= 0.5 V at OUT = 1.2 V
XRZ1 X1 Z1 VSSA sky130_fd_pr__res_high_po w=1.41 l=3.5
*   nulling resistor ~800 ohm ~ 1/gm5: moves the Miller zero from the right half plane to far left
XRZ2 X2 Z2 VSSA sky130_fd_pr__res_high_po w=1.41 l=3.5
*   as XRZ1
XCC1 Z1 OUTP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
*   Miller, ~0.8 pF: opamp unity gain ~gm1/(2 pi CC) ~150 MHz at tt
XCC2 Z2 OUTN sky130_fd_pr__cap_mim_m3_1 w=20 l=20
*   Miller, as XCC1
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
