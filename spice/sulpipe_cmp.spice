* sulpipe_cmp: StrongARM latch with a reference pair, NAND SR latch, EN force.
*
* OUTP high when INP-INN > REFP-REFN, i.e. INP+REFN > INN+REFP: side A carries the INP and REFN
* devices, side B the INN and REFP devices, both sides on one tail.
* CLK low = reset (all StrongARM nodes precharged to VDDA), CLK high = evaluate. The winning side's
* output (SAN for side A) falls; the NAND SR latch takes it and holds it through the whole reset
* phase, so OUTP/OUTN are static full-swing levels for a whole period.
* EN low: the internal clock CKI = CLK & EN is held low (tail off, every StrongARM node at VDDA,
* no static current) and the SR latch is forced to QN = 1, QP = 0, so OUTP = 0, OUTN = 1 whatever
* state the latch started in (design review F6).
* CLK comes from the clock generator at VDDA swing. EN may come straight from the pin at VDDD
* swing (design review F12): with EN at 1.6 V and at 1.95 V, at fast_hot (VDDA 1.9 V) and
* slow_cold (1.7 V), decisions, EN-low state and currents moved by at most 0.02 uA / 15 ps
* (a copy of bench cmp_speed with EN at {vddd}).
* PMOS of the static gates are L = 0.25: pfet_01v8 at L = 0.15 leaks ~180 nA/um at fast_hot
* (Vgs = 0, Vds = 1.9 V), at L = 0.25 ~0.04 nA/um; with L = 0.15 this cell drew 1.25 uA with EN
* low at fast_hot, now ~3 nA (bench cmp_speed). The reset PMOS stay at L = 0.15: they are on in
* power-down.
* Measured (bench cmp_speed, nominal devices): 1 mV overdrive decided (CLK 50 % to OUTP/OUTN 50 %)
* in 1.25 ns at tt, 1.81 ns at slow_cold, 1.53 ns at slow_hot; supply current at 10 MHz 2.0 uA
* (tt); offset sigma ~7 mV (bench offset, 40 samples).
*
* Junction geometry: ad = as = 0.29*W, pd = ps = 2*(W+0.29) (single finger, no shared diffusion).

.subckt sulpipe_cmp VDDA VSSA INP INN REFP REFN CLK EN OUTP OUTN

* ---- clock gating: CKI = CLK & EN ------------------------------------------------------------
* NAND2, small: it only drives the inverter below.
XG1P  CKN  CLK  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2P  CKN  EN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1N  CKN  CLK  G1   VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2N  G1   EN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Inverter driving CKI: the tail (4 um) and the four reset PMOS (4 x 1 um); CKI crosses mid-rail
* 0.18 ns after CLK at slow_cold, small beside the 3 ns decision budget.
XG3P  CKI  CKN  VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XG3N  CKI  CKN  VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- StrongARM ------------------------------------------------------------------------------
* Tail switch: wide, minimum length, so its Vds stays small beside the input overdrive
* (inputs near 0.9 V, Vgs-Vt ~0.25 V at slow_cold) and the integration phase is short.
XT    TAIL CKI  VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Input devices: four equal devices, separate instances (separate mismatch draws). The offset is
* dVt(INP)+dVt(REFN)-dVt(INN)-dVt(REFP), i.e. 2 sigma(Vt) of one device. W*L = 4*0.5 = 2 um^2:
* sigma(Vt) ~ 2.4 mV by the kit's vth0 slope (3.36 mV*um). Measured offset sigma 6.8 mV at tt
* (budget 13.3 mV, i.e. 3 sigma <= 40 mV). W*L = 4*1 gave 4.7 mV but kicked a 7.5 kohm / 1 pF
* ladder tap by 11.4 mV instead of 6.7 mV: the smaller pair halves the kickback on the shared
* taps for offset margin that is not needed. Regular-Vt for matching (the lvt slope is 5.5 mV*um).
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
* A NAND gate's input capacitance depends on its state (channel on or off, Miller), and the SR
* latch's two NANDs sit in opposite states: hung directly on SAN/SAP they gave a state-dependent
* load, i.e. hysteresis (the first tt run resolved a 1 mV overdrive the wrong way, towards the
* previous decision). Two equal inverters, both in the same state during reset, load SAN and SAP
* identically. Wn > Wp puts their threshold low, so the common-mode droop of SAN/SAP early in
* evaluation does not trip both: at slow_cold, 1 mV overdrive, the losing side droops to 0.79 V
* and its inverter's output stays below 10 mV.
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
