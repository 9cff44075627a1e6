* sulpipe_ladder: threshold ladder between VREFP and VREFN
* Eight equal res_high_po segments (R) from VREFP to VREFN; taps
*   VTFP  = VREFN + 6R  = VCM + Vref/4   flash +Vref/2 reference (differential pair VTFP/VTFN)
*   VTHP  = VREFN + 5R  = VCM + Vref/8   stage thresholds +-Vref/4 (pair VTHP/VTHN)
*   VTMID = VREFN + 4R  = VCM            flash 0 reference
*   VTHN  = VREFN + 3R  = VCM - Vref/8
*   VTFN  = VREFN + 2R  = VCM - Vref/4
* ~53 kohm at tt, >= 32 kohm at the low-resistance corner (design review F1); segments are
* separate instances so that they mismatch apart. EN low opens the ladder at its VREFN end.
* See sulpipe design description, section Blocks and ports, Bias and ladder.
.subckt sulpipe_ladder VDDA VSSA VREFP VREFN EN VTFP VTHP VTMID VTHN VTFN
* EN arrives at VDDD swing; a VDDA inverter pair makes a clean EN at VDDA. The first inverter's pfet is long (L=1) so that a 1.6 V EN
* under a 1.9 V VDDA leaks little through it (design review F12).
XMI1P enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMI1N enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI2P ena enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
XMI2N ena enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* End switch: nfet at VREFN, W=6 for ~100 ohm at tt (a pfet at VREFP opened at slow_cold: doc/failures.md).
XMSB nbot ena VREFN VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15
XR1 VREFP VTFP_7 VSSA sky130_fd_pr__res_high_po w=0.35 l=6
XR2 VTFP_7 VTFP VSSA sky130_fd_pr__res_high_po w=0.35 l=6
XR3 VTFP VTHP VSSA sky130_fd_pr__res_high_po w=0.35 l=6
XR4 VTHP VTMID VSSA sky130_fd_pr__res_high_po w=0.35 l=6
XR5 VTMID VTHN VSSA sky130_fd_pr__res_high_po w=0.35 l=6
XR6 VTHN VTFN VSSA sky130_fd_pr__res_high_po w=0.35 l=6
XR7 VTFN VTFN_1 VSSA sky130_fd_pr__res_high_po w=0.35 l=6
XR8 VTFN_1 nbot VSSA sky130_fd_pr__res_high_po w=0.35 l=6
* Tap decoupling, 32 x 32 um MIM each (~2 pF), to VSSA: six comparators kick VTHP, VTHN at once (doc/failures.md).
XC1 VTFP VSSA sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC2 VTHP VSSA sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC3 VTMID VSSA sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC4 VTHN VSSA sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC5 VTFN VSSA sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends sulpipe_ladder
