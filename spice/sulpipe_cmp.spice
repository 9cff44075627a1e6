* sulpipe_cmp: StrongARM comparator with reference pair, SR latch and EN force
* OUTP high when INP-INN > REFP-REFN (INP+REFN > INN+REFP): side A carries the INP and REFN
* devices, side B the INN and REFP devices, on one tail. CLK low resets, CLK high evaluates; the
* NAND SR latch holds the decision through the reset, so OUTP/OUTN are static for a period.
* EN low: tail off, every StrongARM node at VDDA, OUTP = 0, OUTN = 1 (design review F6).
* CLK at VDDA swing; EN may come straight from the pin at VDDD swing (design review F12).
* See sulpipe design description, section Blocks and ports, Comparator and DAC decoder.
* Junction geometry: ad = as = 0.29*W, pd = ps = 2*(W+0.29) (single finger, no shared diffusion).

.subckt sulpipe_cmp VDDA VSSA INP INN REFP REFN CLK EN OUTP OUTN

* ---- clock gating: CKI = CLK & EN ------------------------------------------------------------
* NAND2, small: it only drives the inverter below.
XG1P  CKN  CLK  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2P  CKN  EN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1N  CKN  CLK  G1   VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2N  G1   EN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Inverter driving CKI: the tail (4 um) and the four reset PMOS (4 x 1 um); CKI crosses mid-rail
* 0.18 ns after CLK at slow_cold. The drawn cell decides a 1 mV overdrive in 3.2 ns at slow_cold (2.1 ns
* at tt; the schematic 1.8 ns), inside the 5.4 ns from CK to the amplify phase that needs the DAC.
XG3P  CKI  CKN  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG3N  CKI  CKN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- StrongARM ------------------------------------------------------------------------------
* Tail switch: wide, minimum length, so its Vds stays small beside the input overdrive
* (inputs near 0.9 V, Vgs-Vt ~0.25 V at slow_cold) and the integration phase is short.
XT    TAIL CKI  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Input devices: four equal, separate instances (separate mismatch draws); W*L = 2 um^2 gives
* ~7 mV offset sigma (budget 13.3 mV) with less kickback than 4 um^2. Regular Vt, for matching.
XA1   DA   INP  TAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2   DA   REFN TAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1   DB   INN  TAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2   DB   REFP TAIL VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cross-coupled NMOS: L = 0.3 (not minimum) to bring their Vt mismatch (~4 mV) down; it is
* divided by the input pair's integration gain when referred to the input.
XLA   SAN  SAP  DA   VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB   SAP  SAN  DB   VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cross-coupled PMOS: same length for matching; width 2 so the regeneration restores VDDA within
* a few hundred ps against the SR latch's input load.
XPA   SAN  SAP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB   SAP  SAN  VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Reset PMOS on the outputs and on the input-pair drains (no memory from the last decision);
* 1 um, small so they add little capacitance to the regenerating nodes; the 44 ns reset phase
* leaves them ample time.
XRA   SAN  CKI  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB   SAP  CKI  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDA  DA   CKI  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDB  DB   CKI  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- buffers between the StrongARM and the SR latch ----------------------------------------
* Two equal inverters, in the same state during reset, load SAN and SAP alike (the SR latch's
* NANDs alone gave hysteresis: doc/failures.md). Wn > Wp: a low threshold, under the CM droop.
XIAP  SANB SAN  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIAN  SANB SAN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIBP  SAPB SAP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIBN  SAPB SAP  VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Second inverters restore the active-low sense for the NAND latch (S = SANX, R = SAPX).
XJAP  SANX SANB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJAN  SANX SANB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJBP  SAPX SAPB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJBN  SAPX SAPB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- NAND SR latch with EN force -------------------------------------------------------------
* QP = NAND2(SANX, QN); QN = NAND3(SAPX, QP, EN). SAN falling (INP side wins) sets QP = 1, QN = 0.
* EN low forces QN = 1, and then QP = NAND(SANX = 1, 1) = 0 (CKI is low, so SANX = SAPX = 1).
XQ1P  QP   SANX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2P  QP   QN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ1N  QP   SANX Q1   VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2N  Q1   QN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NAND3: three 1 um NMOS in series (one more series device than the NAND2).
XN1P  QN   SAPX VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2P  QN   QP   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3P  QN   EN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1N  QN   SAPX N1   VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2N  N1   QP   N2   VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3N  N2   EN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- output buffers -------------------------------------------------------------------------
* OUTP = !QN, OUTN = !QP: isolate the latch from the decoder and the raw-bit wiring.
* 1/2 um into 20 fF (a decoder's inputs plus wiring): OUTP crosses mid-rail 0.23 ns after QN at
* slow_cold.
XOPP  OUTP QN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOPN  OUTP QN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP  OUTN QP   VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XONN  OUTN QP   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sulpipe_cmp
