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
* early phase: 0.47 pF on P1E, 0.38 pF on P1EB (phase_load, slow_cold), four fifths of it wiring; taper
* to Wn=8/Wp=16 as for the 0.5 pF it was sized on (the sampling instant keeps its sharp edge).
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
* main phase drivers. Loads (bench phase_load, slow_cold, cap high): P1 2.02, P1B 1.95, P2 1.51,
* P2B 1.33 pF on today's blocks, down to ~0.4x once stages 2 to 5 have their smaller switches; the
* bench clkgen holds every row from 0.3x to 1.2x of those loads. Two branches from p1na, each of two
* or three inversions, so that P1B starts to rise as P1 starts to fall (both halves of each switch
* open together; from one shared node P1B led P1 by one stage, 90 ps at fast_hot, which the strobe
* window's second side paid for).
XMPA1N p1na d1b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
* weak pfet (0.42/0.38): p1na rises slowly, so P1 falls ~0.7 ns later while its rise is kept (R5-1).
* L 0.38 puts P1's fall where both sides of the window hold: >= 0.9 ns from CK1 to the first opening
* of P1's switches at fast_hot (0.95 ns at 1x) and >= 2 ns from P1's fall to the other early phase at
* slow_cold (2.04 ns at 0.3x); each 0.01 of L moves P1's fall ~20 ps at fast_hot, ~40 ps at slow_cold
XMPA1P p1na d1b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.38
* P1 branch, three inversions: 2/4 (fan-out 3, fast) then 6/12, then the 24/48 driver
XMPB1N p1nb p1na VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMPB1P p1nb p1na VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25
* P1B branch, two inversions: 4/8 into the 24/48 driver (fan-out 6), as slow as the P1 branch's two
* stages, so that P1B reaches 10 % within 20 ps of P1 reaching 90 % at fast_hot and slow_cold; the
* two first stages together load p1na as the single 6/12 did
XMPF1N p1nc p1na VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMPF1P p1nc p1na VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25
* 24/48 drivers: 0.33 ns fall (90-10 %) into the measured 2 pF at fast_hot. Kept at the old size:
* 16/32 (0.48 ns) saved 4 uA of 180 and moved the window's margins from 48 / 39 ps to 25 / 50 ps (fast_hot
* hold at 1x / slow_cold non-overlap at 0.3x), 12 ps less in all: the sharper edge is worth its current
XMPD1N P1B p1nc VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMPD1P P1B p1nc VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25
XMPC1N p1nd p1nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15
XMPC1P p1nd p1nb VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.25
XMPE1N P1 p1nd VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMPE1P P1 p1nd VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25
* CK1 = NOR3(e1, x1, enbd): low while the phase is high or EN is low, and high only once
* the early phase has fallen and a delay after it. x1 is P1E sensed at its driver and delayed by
* two L=0.55 inverters (0.42/0.84), so the comparators strobe after the top plates have opened and their
* kickback is not sampled; e1 still starts the reset at once. L 0.55 (0.35 before): on the measured loads
* (CK 21-25 fF, not 0.1 pF; P1E 0.47 / P2E 0.30 pF) CK1 came 0.43 ns after P1E at fast_hot, 0.39 ns at
* 0.3x; now 0.57-0.59 ns at 1x, 0.54 ns at 0.3x (fast_hot), 0.67-0.70 ns at tt. The delay is set here, not by
* a weaker CK driver, so that the macro's clock route on CK adds little to it.
XMX1AN x1a P1E VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMX1AP x1a P1E VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.55
XMX1BN x1 x1a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMX1BP x1 x1a VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.55
* NOR3: three series pfets 2.5 um wide (the late input x1 next to the output).
XMK1NA ck1b_i e1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK1NB ck1b_i enbd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK1NC ck1b_i x1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK1PB k1_s enbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMK1PA k1_t e1 k1_s VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMK1PC ck1b_i x1 k1_t VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMKA1N ck1_i ck1b_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMKA1P ck1_i ck1b_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.25
* CK1 driver 2.5/5: sized for ~0.1 pF, the comparators' 21-25 fF (phase_load) with room for the
* macro's clock route, so that CK1's edge and the strobe window barely move when that route lands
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
* early phase: 0.30 pF on P2E, 0.24 pF on P2EB (phase_load, slow_cold), nine tenths of it wiring; taper
* to Wn=8/Wp=16, the same as phase 1, so that both phases' sampling edges and CK delays match.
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
* main phase drivers. Loads (bench phase_load, slow_cold, cap high): P1 2.02, P1B 1.95, P2 1.51,
* P2B 1.33 pF on today's blocks, down to ~0.4x once stages 2 to 5 have their smaller switches; the
* bench clkgen holds every row from 0.3x to 1.2x of those loads. Two branches from p2na, each of two
* or three inversions, so that P2B starts to rise as P2 starts to fall (both halves of each switch
* open together; from one shared node P2B led P2 by one stage, 90 ps at fast_hot, which the strobe
* window's second side paid for).
XMPA2N p2na d2b VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
* weak pfet (0.42/0.38): p2na rises slowly, so P2 falls ~0.7 ns later while its rise is kept (R5-1).
* L 0.38 puts P2's fall where both sides of the window hold: >= 0.9 ns from CK2 to the first opening
* of P2's switches at fast_hot (0.95 ns at 1x) and >= 2 ns from P2's fall to the other early phase at
* slow_cold (2.04 ns at 0.3x); each 0.01 of L moves P2's fall ~20 ps at fast_hot, ~40 ps at slow_cold
XMPA2P p2na d2b VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.38
* P2 branch, three inversions: 2/4 (fan-out 3, fast) then 6/12, then the 24/48 driver
XMPB2N p2nb p2na VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMPB2P p2nb p2na VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.25
* P2B branch, two inversions: 4/8 into the 24/48 driver (fan-out 6), as slow as the P2 branch's two
* stages, so that P2B reaches 10 % within 20 ps of P2 reaching 90 % at fast_hot and slow_cold; the
* two first stages together load p2na as the single 6/12 did
XMPF2N p2nc p2na VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMPF2P p2nc p2na VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.25
* 24/48 drivers: 0.33 ns fall (90-10 %) into the measured 2 pF at fast_hot. Kept at the old size:
* 16/32 (0.48 ns) saved 4 uA of 180 and moved the window's margins from 48 / 39 ps to 25 / 50 ps (fast_hot
* hold at 1x / slow_cold non-overlap at 0.3x), 12 ps less in all: the sharper edge is worth its current
XMPD2N P2B p2nc VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMPD2P P2B p2nc VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25
XMPC2N p2nd p2nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15
XMPC2P p2nd p2nb VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.25
XMPE2N P2 p2nd VSSA VSSA sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMPE2P P2 p2nd VDDA VDDA sky130_fd_pr__pfet_01v8 w=48 l=0.25
* CK2 = NOR3(e2, x2, enbd): low while the phase is high or EN is low, and high only once
* the early phase has fallen and a delay after it. x2 is P2E sensed at its driver and delayed by
* two L=0.55 inverters (0.42/0.84), so the comparators strobe after the top plates have opened and their
* kickback is not sampled; e2 still starts the reset at once. L 0.55 (0.35 before): on the measured loads
* (CK 21-25 fF, not 0.1 pF; P2E 0.47 / P2E 0.30 pF) CK2 came 0.43 ns after P2E at fast_hot, 0.39 ns at
* 0.3x; now 0.57-0.59 ns at 1x, 0.54 ns at 0.3x (fast_hot), 0.67-0.70 ns at tt. The delay is set here, not by
* a weaker CK driver, so that the macro's clock route on CK adds little to it.
XMX2AN x2a P2E VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMX2AP x2a P2E VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.55
XMX2BN x2 x2a VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.55
XMX2BP x2 x2a VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.55
* NOR3: three series pfets 2.5 um wide (the late input x2 next to the output).
XMK2NA ck2b_i e2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK2NB ck2b_i enbd VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK2NC ck2b_i x2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMK2PB k2_s enbd VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMK2PA k2_t e2 k2_s VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMK2PC ck2b_i x2 k2_t VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=0.25
XMKA2N ck2_i ck2b_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMKA2P ck2_i ck2b_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.6 l=0.25
* CK2 driver 2.5/5: sized for ~0.1 pF, the comparators' 21-25 fF (phase_load) with room for the
* macro's clock route, so that CK2's edge and the strobe window barely move when that route lands
XMKC2N CK2 ck2_i VSSA VSSA sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
XMKC2P CK2 ck2_i VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.25
.ends sulpipe_clkgen
