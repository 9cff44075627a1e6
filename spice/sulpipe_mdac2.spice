* sulpipe_mdac2: stage-2 MDAC, half of stage 1
* Fully differential 1.5-bit flip-around MDAC, bottom-plate sampled:
* VOUTP - VOUTN = 2 (VINP - VINN) - D Vref, D in {-1, 0, +1}.
* Cs = Cf = 2 unit(s) of 100 fF a side (sky130_fd_pr__cap_mim_m3_1 w=5 l=5, ~50 fF each, separate
* instances; top plate c0 on the summing node).
* Sample (PS high): the bottom plates track VINP (P side) and VINN (N side); PSE, falling ~1 ns
*   before PS, ties SP, SN to VCM and takes the sample; the outputs are shorted together.
* Amplify (PA high): Cf to its own side's output, Cs to the DAC level of DP/DZ/DN (gated with PA
*   by sulpipe_dacdec). SP (the caps that sampled VINP) drives the opamp's INN: negative feedback.
* Switches: transmission gates, nfet_01v8_lvt + pfet_01v8_lvt (both L=0.35, W 1:2), sized for
*   settling (R_on below: the worst over 0.65-1.15 V at slow_cold, near 0.95 V, from a DC run of
*   each gate size, 10 mV steps, in a development deck not kept in the project); pfet_01v8 (L 0.15)
*   leaves a dead band near 1.0 V at slow_cold (0.13 mS for a 10/20 gate, against 1.35 mS).
* See sulpipe design description, section Blocks and ports, MDACs.
* Drawn by layout/mdac2.py: the extraction carries the wiring, so the schematic has no wire-load estimates.
.include sulpipe_ota2.spice
.subckt sulpipe_mdac2 VDDA VSSA VINP VINN VOUTP VOUTN VREFP VREFN VCM PS PSB PSE PSEB PA PAB DP DPB DZ DZB DN DNB VBN VBNC VBP VBPC
XOTA VDDA VSSA SN SP VOUTP VOUTN VCM VBN VBNC VBP VBPC PS PSB sulpipe_ota2
*   opamp: INP = SN, INN = SP; its first stage is reset with the outputs (PS)
* ---- capacitors: Cs and Cf, separate unit instances (top plate c0 = summing node) ----
XCSP0 SP BSP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSP1 SP BSP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFP0 SP BFP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFP1 SP BFP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN0 SN BSN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCSN1 SN BSN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN0 SN BFN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCFN1 SN BFN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ---- sampling: bottom plates track the inputs (PS) ----
XNSSP VINP PS BSP VSSA sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=0.725 pd=5 ps=5
XPSSP VINP PSB BSP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=1.45 pd=10 ps=10
*   Cs_P bottom plate to VINP: W 5/10, R_on <= 1603 ohm (0.65-1.15 V, slow_cold). The sampling
*   loop (this gate beside XNSFP, then XNEP) holds (R/2 + R_EP) (Cs + Cf) = 0.85 ns (Cs + Cf
*   0.245 pF at slow_cold; 1.05 ns with the whole of one gate), under a third of the settling tau
*   of opamp 1, which drives it: 0.92 ns of its shortest 2.76 ns (1 / (2 pi f_c), f_c 57.7 MHz,
*   ota bench, slow_cold). No wider: their channels are stage 1's load; at 6/12 the stage's input
*   read 615 fF a side at slow_hot (stage_load bench), over the 0.6 pF budget; at 5/10, 592 fF.
*   No narrower: at 4/8 what the stage holds strayed 0.050 % from stage 1's residue (the hold
*   row's limit) in 10 mismatch samples at slow_cold, at 5/10 0.045 %
XNSFP VINP PS BFP VSSA sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=0.725 pd=5 ps=5
XPSFP VINP PSB BFP VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=1.45 pd=10 ps=10
*   Cf_P bottom plate to VINP: as XNSSP
XNSSN VINN PS BSN VSSA sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=0.725 pd=5 ps=5
XPSSN VINN PSB BSN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=1.45 pd=10 ps=10
*   Cs_N bottom plate to VINN: as XNSSP
XNSFN VINN PS BFN VSSA sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=0.725 pd=5 ps=5
XPSFN VINN PSB BFN VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=1.45 pd=10 ps=10
*   Cf_N bottom plate to VINN: as XNSSP
* ---- sampling: summing nodes to VCM (PSE, opens first: the sampling instant) ----
XNEP SP PSE VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.435 pd=3 ps=3
XPEP SP PSEB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=0.87 pd=6 ps=6
*   SP to VCM: W 3/6, R_on 2681 ohm at 0.9 V (slow_cold), in series with the input gates in the
*   sampling loop (XNSSP). Its opening takes the sample: the mismatch of its channel charge is a
*   random offset in what the stage holds (0.22 mV sigma at 6/12, 0.15 mV at 3/6, 10 samples at
*   slow_cold), so it is as small as the loop's third of tau allows; the P and N gates match
XNEN SN PSE VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=2 ad=0.435 as=0.435 pd=3 ps=3
XPEN SN PSEB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=0.87 pd=6 ps=6
*   SN to VCM: as XNEP
* ---- sampling: output reset (PS) ----
XNRST VOUTP PS VOUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.29 pd=2 ps=2
XPRST VOUTP PSB VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=0.58 pd=4 ps=4
*   shorts the outputs while sampling, so each amplify starts from 0 differential: W 2/4,
*   R_on <= 4343 ohm, ~2 ns into the outputs' ~0.5 pF (the 45 ns phase asks ~5 ns); the opamp resets too
* ---- amplify: Cf bottom plates to the outputs (PA) ----
XNAP BFP PA VOUTP VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8 ps=8
XPAP BFP PAB VOUTP VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=2.32 pd=16 ps=16
*   Cf_P to VOUTP, in the feedback loop: W 8/16, R_on <= 952 ohm over the output swing (slow_cold);
*   with the DAC gate, (R_A + R_D) Cf/2 = 0.12 ns: a feedback pole ~1.3 GHz, ~2.5 deg at the
*   loop crossover; its channel loads VOUTP, so no larger
XNAN BFN PA VOUTN VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8 ps=8
XPAN BFN PAB VOUTN VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=2.32 pd=16 ps=16
*   Cf_N to VOUTN: as XNAP
* ---- amplify: DAC (DP / DZ / DN, already gated with PA) ----
XNDPP BSP DP VREFP VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8 ps=8
XPDPP BSP DPB VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=2.32 pd=16 ps=16
*   Cs_P to VREFP: W 8/16, R_on <= 952 ohm over 0.65-1.15 V (the bottom plate leaves its sample for
*   the level); R_D Cs = 0.12 ns, inside the loop as XNAP; every DAC gate the same, so the pairs match
XNDPN BSN DP VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8 ps=8
XPDPN BSN DPB VREFN VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=2.32 pd=16 ps=16
*   Cs_N to VREFN: as XNDPP
XNDNP BSP DN VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8 ps=8
XPDNP BSP DNB VREFN VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=2.32 pd=16 ps=16
*   Cs_P to VREFN: as XNDPP
XNDNN BSN DN VREFP VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8 ps=8
XPDNN BSN DNB VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=2.32 pd=16 ps=16
*   Cs_N to VREFP: as XNDPP
XNDZP BSP DZ VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8 ps=8
XPDZP BSP DZB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=2.32 pd=16 ps=16
*   Cs_P to VCM: as XNDPP
XNDZN BSN DZ VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=1.16 pd=8 ps=8
XPDZN BSN DZB VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=2.32 pd=16 ps=16
*   Cs_N to VCM: as XNDPP
.ends sulpipe_mdac2
