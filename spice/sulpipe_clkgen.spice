* sulpipe_clkgen: clock generator, VDDA-swing phases and comparator clocks
* PHI1, PHI2, EN arrive at VDDD swing (1.6..1.95 V). Outputs:
*   P1E/P1EB, P2E/P2EB  early phases (top-plate switches): PHIx & EN, buffered
*   P1/P1B, P2/P2B      input and feedback switches: the early phase delayed ~1 ns,
*                       so the top plate opens first (bottom-plate sampling)
*   CK1, CK2            comparator clocks: low from the rise of the phase, high from a
*                       short delay after P1E (P2E) has fallen, and at least 0.9 ns before
*                       P1 (P2) starts to fall (design review R5-1: the stage before opens its
*                       amplify switches then and the comparators' input collapses)
* While EN is low: every true phase low, every complement high (all switches
* open), CK1 = CK2 = 0 (sulpipe design description, section Timing).
* VDDD inputs meet a NAND with the VDDA-level EN first and drive long pfets (design review F12);
* every pfet is L>=0.25 (leakage in power-down: doc/failures.md).
* See sulpipe design description, section Blocks and ports, Clock generator.
.subckt sulpipe_clkgen VDDA VSSA PHI1 PHI2 EN P1 P1B P1E P1EB P2 P2B P2E P2EB CK1 CK2
* EN receiver: long-pfet first inverter (F12), then a unit inverter.
XMEN1N enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMEN1P enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1
XMEN2N ena enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMEN2P ena enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.25
* enbd = !ena through an L=1 inverter, late on both edges: when EN rises in a phase, e1 (e2) rises
* before enbd falls, so CKx does not pulse (doc/failures.md); when EN falls, enbd rises first.
XMEN3N enbd ena VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMEN3P enbd ena VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=1
* ---- phase 1 ----
* g1 = NAND(PHI1, EN): the PHI1 pfet is L=0.5 (F12 leakage), 1 um wide.
XMG1NA g1 PHI1 g1_s VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMG1NB g1_s ena VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMG1PA g1 PHI1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XMG1PB g1 ena VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.25
* e1 = PHI1 & EN at VDDA; it feeds the early-phase driver, the delay line and CK1.
XME1N e1 g1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XME1P e1 g1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.25
* early phase: ~0.5 pF of top-plate switch gates; taper to Wn=8/Wp=16.
XMEA1N p1eb_i e1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMEA1P p1eb_i e1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.25
XMEB1N P1E p1eb_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMEB1P P1E p1eb_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.25
XMEC1N p1e_i p1eb_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMEC1P p1e_i p1eb_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.25
XMED1N P1EB p1e_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMED1P P1EB p1e_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.25
* delay line: two L=1 inverters so that P1 falls ~1 ns after P1E.
XMD1AN d1a e1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMD1AP d1a e1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=1
XMD1BN d1b d1a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMD1BP d1b d1a VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=1
* main phase drivers: P1 and P1B each carry ~3.5 pF of switch gate (stage 1's
* input gates alone are ~2 pF); x4 taper to Wn=24/Wp=48 for ~1 ns edges.
XMPA1N p1na d1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
* weak pfet (0.42/0.34): p1na rises slowly, so P1 falls ~0.7 ns later while its rise is kept (R5-1):
* the comparators get >= 0.9 ns from CK1 to the first opening of P1's switches at every corner
XMPA1P p1na d1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.34
XMPB1N p1nb p1na VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15
XMPB1P p1nb p1na VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.25
XMPD1N P1B p1nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMPD1P P1B p1nb VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25
XMPC1N p1nd p1nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15
XMPC1P p1nd p1nb VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.25
XMPE1N P1 p1nd VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMPE1P P1 p1nd VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25
* CK1 = NOR3(e1, x1, enbd): low while the phase is high or EN is low, and high only once
* the early phase has fallen and a delay after it. x1 is P1E sensed at its driver and delayed by
* two L=0.35 inverters (0.42/0.84; 0.69 ns from P1E to CK1 at tt), so the comparators strobe after the top
* plates have opened and their kickback is not sampled. e1 still starts the reset at once.
XMX1AN x1a P1E VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
XMX1AP x1a P1E VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XMX1BN x1 x1a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
XMX1BP x1 x1a VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
* NOR3: three series pfets 2.5 um wide (the late input x1 next to the output).
XMK1NA ck1b_i e1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK1NB ck1b_i enbd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK1NC ck1b_i x1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK1PB k1_s enbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMK1PA k1_t e1 k1_s VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMK1PC ck1b_i x1 k1_t VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMKA1N ck1_i ck1b_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMKA1P ck1_i ck1b_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.25
XMKC1N CK1 ck1_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMKC1P CK1 ck1_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.25
* ---- phase 2 ----
* g2 = NAND(PHI2, EN): the PHI2 pfet is L=0.5 (F12 leakage), 1 um wide.
XMG2NA g2 PHI2 g2_s VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMG2NB g2_s ena VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMG2PA g2 PHI2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.5
XMG2PB g2 ena VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.0 l=0.25
* e2 = PHI2 & EN at VDDA; it feeds the early-phase driver, the delay line and CK2.
XME2N e2 g2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XME2P e2 g2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.25
* early phase: ~0.5 pF of top-plate switch gates; taper to Wn=8/Wp=16.
XMEA2N p2eb_i e2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMEA2P p2eb_i e2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.25
XMEB2N P2E p2eb_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMEB2P P2E p2eb_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.25
XMEC2N p2e_i p2eb_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMEC2P p2e_i p2eb_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.25
XMED2N P2EB p2e_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.15
XMED2P P2EB p2e_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.25
* delay line: two L=1 inverters so that P2 falls ~1 ns after P2E.
XMD2AN d2a e2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMD2AP d2a e2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=1
XMD2BN d2b d2a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMD2BP d2b d2a VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=1
* main phase drivers: P2 and P2B each carry ~3.5 pF of switch gate (stage 1's
* input gates alone are ~2 pF); x4 taper to Wn=24/Wp=48 for ~1 ns edges.
XMPA2N p2na d2b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
* weak pfet (0.42/0.34): p2na rises slowly, so P2 falls ~0.7 ns later while its rise is kept (R5-1):
* the comparators get >= 0.9 ns from CK2 to the first opening of P2's switches at every corner
XMPA2P p2na d2b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.34
XMPB2N p2nb p2na VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15
XMPB2P p2nb p2na VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.25
XMPD2N P2B p2nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMPD2P P2B p2nb VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25
XMPC2N p2nd p2nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15
XMPC2P p2nd p2nb VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.25
XMPE2N P2 p2nd VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMPE2P P2 p2nd VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25
* CK2 = NOR3(e2, x2, enbd): low while the phase is high or EN is low, and high only once
* the early phase has fallen and a delay after it. x2 is P2E sensed at its driver and delayed by
* two L=0.35 inverters (0.42/0.84; 0.69 ns from P2E to CK2 at tt), so the comparators strobe after the top
* plates have opened and their kickback is not sampled. e2 still starts the reset at once.
XMX2AN x2a P2E VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
XMX2AP x2a P2E VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
XMX2BN x2 x2a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
XMX2BP x2 x2a VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35
* NOR3: three series pfets 2.5 um wide (the late input x2 next to the output).
XMK2NA ck2b_i e2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK2NB ck2b_i enbd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK2NC ck2b_i x2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK2PB k2_s enbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMK2PA k2_t e2 k2_s VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMK2PC ck2b_i x2 k2_t VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMKA2N ck2_i ck2b_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMKA2P ck2_i ck2b_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.25
XMKC2N CK2 ck2_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMKC2P CK2 ck2_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.25
.ends sulpipe_clkgen
