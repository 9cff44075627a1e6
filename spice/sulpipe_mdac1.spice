* sulpipe_mdac1: stage-1 MDAC
* Fully differential 1.5-bit flip-around MDAC, bottom-plate sampled:
* VOUTP - VOUTN = 2 (VINP - VINN) - D Vref, D in {-1, 0, +1}.
* Cs = Cf = 4 unit(s) of 200 fF a side (sky130_fd_pr__cap_mim_m3_1 w=5 l=5, ~50 fF each, separate
* instances; top plate c0 on the summing node).
* Sample (PS high): the bottom plates track VINP (P side) and VINN (N side); PSE, falling ~1 ns
*   before PS, ties SP, SN to VCM and takes the sample; the outputs are shorted together.
* Amplify (PA high): Cf to its own side's output, Cs to the DAC level of DP/DZ/DN (gated with PA
*   by sulpipe_dacdec). SP (the caps that sampled VINP) drives the opamp's INN: negative feedback.
* Switches: transmission gates, nfet_01v8_lvt (L=0.35, 10 um fingers) + pfet_01v8 (L=0.15, 20 um fingers), as drawn.
* See sulpipe design description, section Blocks and ports, MDACs.
.include sulpipe_ota1.spice
.subckt sulpipe_mdac1 VDDA VSSA VINP VINN VOUTP VOUTN VREFP VREFN VCM PS PSB PSE PSEB PA PAB DP DPB DZ DZB DN DNB VBN VBNC VBP VBPC
XOTA VDDA VSSA SN SP VOUTP VOUTN VCM VBN VBNC VBP VBPC PS PSB sulpipe_ota1
*   opamp: INP = SN, INN = SP; its first stage is reset with the outputs (PS)
* ---- capacitors: Cs and Cf, separate unit instances (top plate c0 = summing node) ----
XCSP0 SP BSP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP1 SP BSP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP2 SP BSP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP3 SP BSP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFP0 SP BFP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFP1 SP BFP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFP2 SP BFP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFP3 SP BFP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN0 SN BSN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN1 SN BSN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN2 SN BSN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN3 SN BSN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN0 SN BFN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN1 SN BFN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN2 SN BFN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN3 SN BFN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ---- sampling: bottom plates track the inputs (PS) ----
XNSSP VINP PS BSP VSSA sky130_fd_pr__nfet_01v8_lvt w=170 l=0.35 nf=17 ad=24.65 as=24.65 pd=170 ps=170
XPSSP VINP PSB BSP VDDA sky130_fd_pr__pfet_01v8 w=340 l=0.15 nf=17 ad=49.3 as=49.3 pd=340 ps=340
*   Cs_P bottom plate to VINP: W=170/340 (17 fingers of 10/20 um as drawn), 462 ohm at worst (1.02 V) over
*   0.65-1.15 V at slow_cold (kit models as simulated, 1 mV DC sweep), under the 500 ohm tracking rule;
*   R x (Cs + Cf) ~0.2 ns
XNSFP VINP PS BFP VSSA sky130_fd_pr__nfet_01v8_lvt w=170 l=0.35 nf=17 ad=24.65 as=24.65 pd=170 ps=170
XPSFP VINP PSB BFP VDDA sky130_fd_pr__pfet_01v8 w=340 l=0.15 nf=17 ad=49.3 as=49.3 pd=340 ps=340
*   Cf_P bottom plate to VINP: as XNSSP
XNSSN VINN PS BSN VSSA sky130_fd_pr__nfet_01v8_lvt w=170 l=0.35 nf=17 ad=24.65 as=24.65 pd=170 ps=170
XPSSN VINN PSB BSN VDDA sky130_fd_pr__pfet_01v8 w=340 l=0.15 nf=17 ad=49.3 as=49.3 pd=340 ps=340
*   Cs_N bottom plate to VINN: as XNSSP
XNSFN VINN PS BFN VSSA sky130_fd_pr__nfet_01v8_lvt w=170 l=0.35 nf=17 ad=24.65 as=24.65 pd=170 ps=170
XPSFN VINN PSB BFN VDDA sky130_fd_pr__pfet_01v8 w=340 l=0.15 nf=17 ad=49.3 as=49.3 pd=340 ps=340
*   Cf_N bottom plate to VINN: as XNSSP
* ---- sampling: summing nodes to VCM (PSE, opens first: the sampling instant) ----
XNEP SP PSE VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=20 ps=20
XPEP SP PSEB VCM VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=40 ps=40
*   SP to VCM: at 0.9 V mostly the nfet, 750 ohm at slow_cold (4 fingers of 5/10 um); in series with the
*   input gates while sampling, (462 + 750) ohm x 0.4 pF ~0.5 ns; small, so its charge injection stays a
*   CM step of a few tens of mV; the P and N gates match
XNEN SN PSE VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=20 ps=20
XPEN SN PSEB VCM VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=5.8 pd=40 ps=40
*   SN to VCM: as XNEP
* ---- sampling: output reset (PS) ----
XNRST VOUTP PS VOUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPRST VOUTP PSB VOUTN VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=2.9 pd=20 ps=20
*   shorts the outputs while sampling: each amplify starts from 0 differential
* ---- amplify: Cf bottom plates to the outputs (PA) ----
XNAP BFP PA VOUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=11.6 pd=80 ps=80
XPAP BFP PAB VOUTP VDDA sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=8 ad=23.2 as=23.2 pd=160 ps=160
*   Cf_P to VOUTP, in the feedback loop: 180 ohm at 0.9 V, 980 ohm at worst (1.02 V) at slow_cold;
*   R x Cf <= 0.21 ns, a pole (>= 750 MHz) far above the 40-58 MHz loop crossover
XNAN BFN PA VOUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=11.6 pd=80 ps=80
XPAN BFN PAB VOUTN VDDA sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=8 ad=23.2 as=23.2 pd=160 ps=160
*   Cf_N to VOUTN: as XNAP
* ---- amplify: DAC (DP / DZ / DN, already gated with PA) ----
XNDPP BSP DP VREFP VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=20 ps=20
XPDPP BSP DPB VREFP VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40 ps=40
*   Cs_P to VREFP (1.15 V, mostly the pfet): 707 ohm at slow_cold, R x Cs ~0.15 ns, inside the amplify loop
XNDPN BSN DP VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=20 ps=20
XPDPN BSN DPB VREFN VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40 ps=40
*   Cs_N to VREFN (0.65 V, mostly the nfet): 138 ohm at slow_cold, 0.03 ns
XNDNP BSP DN VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=20 ps=20
XPDNP BSP DNB VREFN VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40 ps=40
*   Cs_P to VREFN
XNDNN BSN DN VREFP VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=20 ps=20
XPDNN BSN DNB VREFP VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40 ps=40
*   Cs_N to VREFP
XNDZP BSP DZ VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=20 ps=20
XPDZP BSP DZB VCM VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40 ps=40
*   Cs_P to VCM: 717 ohm at slow_cold, 0.15 ns
XNDZN BSN DZ VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=2.9 pd=20 ps=20
XPDZN BSN DZB VCM VDDA sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=5.8 pd=40 ps=40
*   Cs_N to VCM
.ends sulpipe_mdac1
