* sulpipe_mdac3: MDAC of stages 3 to 5, half of stage 2
* Fully differential 1.5-bit flip-around MDAC, bottom-plate sampled:
* VOUTP - VOUTN = 2 (VINP - VINN) - D Vref, D in {-1, 0, +1}.
* Cs = Cf = 1 unit(s) of 50 fF a side (sky130_fd_pr__cap_mim_m3_1 w=5 l=5, ~50 fF each, separate
* instances; top plate c0 on the summing node).
* Sample (PS high): the bottom plates track VINP (P side) and VINN (N side); PSE, falling ~1 ns
*   before PS, ties SP, SN to VCM and takes the sample; the outputs are shorted together.
* Amplify (PA high): Cf to its own side's output, Cs to the DAC level of DP/DZ/DN (gated with PA
*   by sulpipe_dacdec). SP (the caps that sampled VINP) drives the opamp's INN: negative feedback.
* Switches: transmission gates, nfet_01v8_lvt (L=0.35) + pfet_01v8 (L=0.15).
* See sulpipe design description, section Blocks and ports, MDACs.
* Drawn by layout/mdac3.py: the extraction carries the wiring, so the schematic has no wire-load estimates.
.include sulpipe_ota3.spice
.subckt sulpipe_mdac3 VDDA VSSA VINP VINN VOUTP VOUTN VREFP VREFN VCM PS PSB PSE PSEB PA PAB DP DPB DZ DZB DN DNB VBN VBNC VBP VBPC
XOTA VDDA VSSA SN SP VOUTP VOUTN VCM VBN VBNC VBP VBPC PS PSB sulpipe_ota3
*   opamp: INP = SN, INN = SP; its first stage is reset with the outputs (PS)
* ---- capacitors: Cs and Cf, separate unit instances (top plate c0 = summing node) ----
XCSP0 SP BSP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFP0 SP BFP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN0 SN BSN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN0 SN BFN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ---- sampling: bottom plates track the inputs (PS) ----
XNSSP VINP PS BSP VSSA sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=4 ad=6.38 as=6.38 pd=44 ps=44
XPSSP VINP PSB BSP VDDA sky130_fd_pr__pfet_01v8 w=88 l=0.15 nf=9 ad=12.76 as=12.76 pd=88 ps=88
*   Cs_P bottom plate to VINP: W=44/88, about four times stage 1's resistance for a quarter of the capacitance
XNSFP VINP PS BFP VSSA sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=4 ad=6.38 as=6.38 pd=44 ps=44
XPSFP VINP PSB BFP VDDA sky130_fd_pr__pfet_01v8 w=88 l=0.15 nf=9 ad=12.76 as=12.76 pd=88 ps=88
*   Cf_P bottom plate to VINP: as XNSSP
XNSSN VINN PS BSN VSSA sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=4 ad=6.38 as=6.38 pd=44 ps=44
XPSSN VINN PSB BSN VDDA sky130_fd_pr__pfet_01v8 w=88 l=0.15 nf=9 ad=12.76 as=12.76 pd=88 ps=88
*   Cs_N bottom plate to VINN: as XNSSP
XNSFN VINN PS BFN VSSA sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=4 ad=6.38 as=6.38 pd=44 ps=44
XPSFN VINN PSB BFN VDDA sky130_fd_pr__pfet_01v8 w=88 l=0.15 nf=9 ad=12.76 as=12.76 pd=88 ps=88
*   Cf_N bottom plate to VINN: as XNSSP
* ---- sampling: summing nodes to VCM (PSE, opens first: the sampling instant) ----
XNEP SP PSE VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPEP SP PSEB VCM VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
*   SP to VCM: at 0.9 V mostly the nfet; small, so its charge injection stays a CM step of a few tens of mV; the P and N gates match
XNEN SN PSE VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPEN SN PSEB VCM VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
*   SN to VCM: as XNEP
* ---- sampling: output reset (PS) ----
XNRST VOUTP PS VOUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPRST VOUTP PSB VOUTN VDDA sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
*   shorts the outputs while sampling: each amplify starts from 0 differential
* ---- amplify: Cf bottom plates to the outputs (PA) ----
XNAP BFP PA VOUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=20 ps=20
XPAP BFP PAB VOUTP VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=40 ps=40
*   Cf_P to VOUTP, in the feedback loop: R x Cf ~0.2 ns at slow_cold, a pole far above the ~75 MHz loop crossover
XNAN BFN PA VOUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=20 ps=20
XPAN BFN PAB VOUTN VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=40 ps=40
*   Cf_N to VOUTN: as XNAP
* ---- amplify: DAC (DP / DZ / DN, already gated with PA) ----
XNDPP BSP DP VREFP VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDPP BSP DPB VREFP VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
*   Cs_P to VREFP (1.15 V, mostly the pfet): R x Cs ~0.15 ns
XNDPN BSN DP VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDPN BSN DPB VREFN VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
*   Cs_N to VREFN (0.65 V, mostly the nfet)
XNDNP BSP DN VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDNP BSP DNB VREFN VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
*   Cs_P to VREFN
XNDNN BSN DN VREFP VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDNN BSN DNB VREFP VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
*   Cs_N to VREFP
XNDZP BSP DZ VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDZP BSP DZB VCM VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
*   Cs_P to VCM
XNDZN BSN DZ VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPDZN BSN DZB VCM VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
*   Cs_N to VCM
.ends sulpipe_mdac3
