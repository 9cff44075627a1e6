* sulpipe_dacdec: DAC switch decoder of a 1.5-bit stage
*   DP = PA & H          (vin > +Vref/4: D = +1, bottom plates to +Vref)
*   DZ = PA & L & !H     (-Vref/4 < vin < +Vref/4: D = 0)
*   DN = PA & !L         (vin < -Vref/4: D = -1)
*   DPB, DZB, DNB their complements. PA low opens every DAC switch; break-before-make comes from
*   PA itself (the clock generator opens the other switches first), so there is no overlap logic.
* Each output: t = NAND(PA, terms) (small) -> DX = INV_big(t); u = INV_small(t) -> DXB = INV_big(u).
* Line drivers 2/4 um for ~20 fF a line; every pfet L = 0.25 (leakage in power-down).
* See sulpipe design description, section Blocks and ports, Comparator and DAC decoder.
* Junction geometry: ad = as = 0.29*W, pd = ps = 2*(W+0.29).

.subckt sulpipe_dacdec VDDA VSSA H L PA DP DPB DZ DZB DN DNB

* ---- input inverters: HB = !H, LB = !L (small: they load only NAND inputs) ------------------
XHBP  HB   H    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHBN  HB   H    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLBP  LB   L    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBN  LB   L    VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- P: TP = NAND2(PA, H) ---------------------------------------------------------------------
XTP1P TP   PA   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2P TP   H    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP1N TP   PA   TP1  VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2N TP1  H    VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* UP = !TP, small: it only drives the DPB inverter.
XUPP  UP   TP   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUPN  UP   TP   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Line drivers: 2 um NMOS / 4 um PMOS into ~20 fF.
XDPP  DP   TP   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPN  DP   TP   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDPBP DPB  UP   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDPBN DPB  UP   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- Z: TZ = NAND3(PA, L, HB) -------------------------------------------------------------------
XTZ1P TZ   PA   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTZ2P TZ   L    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTZ3P TZ   HB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTZ1N TZ   PA   TZ1  VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTZ2N TZ1  L    TZ2  VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTZ3N TZ2  HB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUZP  UZ   TZ   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUZN  UZ   TZ   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDZP  DZ   TZ   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDZN  DZ   TZ   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDZBP DZB  UZ   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDZBN DZB  UZ   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- N: TN = NAND2(PA, LB) -----------------------------------------------------------------------
XTN1P TN   PA   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN2P TN   LB   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN1N TN   PA   TN1  VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTN2N TN1  LB   VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNP  UN   TN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUNN  UN   TN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDNP  DN   TN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNN  DN   TN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDNBP DNB  UN   VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDNBN DNB  UN   VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sulpipe_dacdec
