* converter.inc: the converter on its bench
* sulpipe_adc (transistors) and sulpipe_digital (RTL by d_cosim), fed as the sulpipe design
* description (section Signal levels) says. The including deck defines the sources of the
* nodes vinp_s, vinn_s (input, before 100 ohm) and en (EN, at VDDD swing), and compiles the
* logic into its run folder with a plain `shell` line ahead of the analysis.
.include ../spice/sulpipe_adc.spice
.include cosim/dcosim.inc
VDDA vdda 0 {vdd}
* references, 50 ohm each
VRP vrefp_s 0 1.15
RRP vrefp_s vrefp 50
VRN vrefn_s 0 0.65
RRN vrefn_s vrefn 50
VCMS vcm_s 0 0.9
RCM vcm_s vcm 50
* input, 100 ohm a side
RIP vinp_s vinp 100
RIN vinn_s vinn 100
* IBIAS: 20 uA into the pin from a source returned to VDDA, 10 Mohm || 1 pF
* (design review F5: so the whole VDDA supply carries it). The source is a
* mirror: its current falls to zero as the voltage across it does (0.1 V
* knee), so a pin parked at VDDA leaves it carrying nothing. VIB measures
* the current into the pin.
BIB vdda ibias_s I = 20u*tanh(max(V(vdda,ibias_s),0)/0.1)
RB vdda ibias_s 10meg
CB vdda ibias_s 1p
VIB ibias_s ibias 0
* clock phases at VDDD swing: PHI1 high 0..45 ns, PHI2 50..95 ns, 0.5 ns edges
VPHI1 phi1 0 pulse(0 {vddd} 0 0.5n 0.5n 44.5n 100n)
VPHI2 phi2 0 pulse(0 {vddd} 50n 0.5n 0.5n 44.5n 100n)
XADC vdda 0 vinp vinn vrefp vrefn vcm ibias phi1 phi2 en fastchg
+ s1h s1l s2h s2l s3h s3l s4h s4l s5h s5l f2 f1 f0 sulpipe_adc
XLOG en phi2 phi1 s1h s1l s2h s2l s3h s3l s4h s4l s5h s5l f2 f1 f0
+ d6 d5 d4 d3 d2 d1 d0 oor dvalid fastchg sulpipe_logic
* trap, bypass=1 and KLU, with the ramp and wake decks' `set xtrtol=7`; default reltol
* (sulpipe design description, section Benches and rows, solver settings)
.options method=trap bypass=1 klu
