sulpipe phase_load: the load that each phase and comparator-clock net puts on the clock generator
* The converter's top level as sulpipe_adc connects it (every stage, sub-ADC, the flash, the bias and the
* ladder; the drawn leaves as their extractions when signoff runs it), with the clock generator taken out
* and its ten output nets driven by ideal sources at VDDA swing. A net's load is the charge that its source
* delivers over the net's full 0-to-VDDA edge, divided by VDDA: gate and wiring capacitance as a driver
* sees it, the gates' change of state included (inversion charge of the switches that turn on, Miller
* charge of the gates whose outputs switch).
* The sequence is the clock generator's (design description, section Timing), one edge at a time, 4 ns
* apart and 0.5 ns long, so that each source's charge is its own net's alone and every other net is at
* the level that it has at that edge (each complement follows its true phase; CKx falls as its phase
* begins and rises after PxE falls and before Px falls). Period 200 ns (the edges' order is the
* converter's; the opamps settle between edges), inputs at mid-scale (every stage at D = 0), EN high.
* Edges, ns into a period:  10 CK1 fall, 14 P1E rise, 18 P1EB fall, 22 P1B fall, 26 P1 rise,
*   90 P1E fall, 94 P1EB rise, 98 CK1 rise, 102 P1B rise, 106 P1 fall,
*   110 CK2 fall, 114 P2E rise, 118 P2EB fall, 122 P2B fall, 126 P2 rise,
*   190 P2E fall, 194 P2EB rise, 198 CK2 rise, 202 (2) P2B rise, 206 (6) P2 fall.
* Read in the third period (400 to 600 ns), each window from 0.2 ns before its edge to 3.7 ns after it.
* Prints, in pF: c_p1_pf, c_p1b_pf, c_p1e_pf, c_p1eb_pf, c_p2_pf, c_p2b_pf, c_p2e_pf, c_p2eb_pf,
* c_ck1_pf, c_ck2_pf (rising edges: the charge taken from the source); the same nets' falling edges
* as cf_*_pf (the charge given back), a check on the first.
* Not in it: the macro's clock routes between the blocks (not drawn yet).
* tests/test_phase_load.py checks that sulpipe_adc_unclocked below is sulpipe_adc without XCK.
.include ../spice/sulpipe_bias.spice
.include ../spice/sulpipe_ladder.spice
.include ../spice/sulpipe_subadc.spice
.include ../spice/sulpipe_flash.spice
.include ../spice/sulpipe_mdac1.spice
.include ../spice/sulpipe_mdac2.spice
.include ../spice/sulpipe_mdac3.spice
* ---- sulpipe_adc with the clock generator's output nets as ports, its instance XCK left out ----
.subckt sulpipe_adc_unclocked VDDA VSSA VINP VINN VREFP VREFN VCM IBIAS PHI1 PHI2 EN FASTCHG
+ S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L F2 F1 F0
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CK1 CK2
XBI VDDA VSSA IBIAS EN FASTCHG VBN VBNC VBP VBPC sulpipe_bias
XLD VDDA VSSA VREFP VREFN EN VTFP VTHP VTMID VTHN VTFN sulpipe_ladder
XA1 VDDA VSSA VINP VINN VTHP VTHN CK1 EN P2 S1H S1L D1P D1PB D1Z D1ZB D1N D1NB sulpipe_subadc
XM1 VDDA VSSA VINP VINN O1P O1N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B
+ D1P D1PB D1Z D1ZB D1N D1NB VBN VBNC VBP VBPC sulpipe_mdac1
XA2 VDDA VSSA O1P O1N VTHP VTHN CK2 EN P1 S2H S2L D2P D2PB D2Z D2ZB D2N D2NB sulpipe_subadc
XM2 VDDA VSSA O1P O1N O2P O2N VREFP VREFN VCM P2 P2B P2E P2EB P1 P1B
+ D2P D2PB D2Z D2ZB D2N D2NB VBN VBNC VBP VBPC sulpipe_mdac2
XA3 VDDA VSSA O2P O2N VTHP VTHN CK1 EN P2 S3H S3L D3P D3PB D3Z D3ZB D3N D3NB sulpipe_subadc
XM3 VDDA VSSA O2P O2N O3P O3N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B
+ D3P D3PB D3Z D3ZB D3N D3NB VBN VBNC VBP VBPC sulpipe_mdac3
XA4 VDDA VSSA O3P O3N VTHP VTHN CK2 EN P1 S4H S4L D4P D4PB D4Z D4ZB D4N D4NB sulpipe_subadc
XM4 VDDA VSSA O3P O3N O4P O4N VREFP VREFN VCM P2 P2B P2E P2EB P1 P1B
+ D4P D4PB D4Z D4ZB D4N D4NB VBN VBNC VBP VBPC sulpipe_mdac3
XA5 VDDA VSSA O4P O4N VTHP VTHN CK1 EN P2 S5H S5L D5P D5PB D5Z D5ZB D5N D5NB sulpipe_subadc
XM5 VDDA VSSA O4P O4N O5P O5N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B
+ D5P D5PB D5Z D5ZB D5N D5NB VBN VBNC VBP VBPC sulpipe_mdac3
XFL VDDA VSSA O5P O5N VTFP VTFN VTMID CK2 EN F2 F1 F0 sulpipe_flash
CW1P O1P VSSA 30f
CW1N O1N VSSA 30f
CW2P O2P VSSA 30f
CW2N O2N VSSA 30f
CW3P O3P VSSA 30f
CW3N O3N VSSA 30f
CW4P O4P VSSA 30f
CW4N O4N VSSA 30f
CW5P O5P VSSA 30f
CW5N O5N VSSA 30f
.ends sulpipe_adc_unclocked
* ---- supply, references (50 ohm), input at mid-scale (100 ohm), IBIAS as converter.inc ----
VDDA vdda 0 {vdd}
VRP vrefp_s 0 1.15
RRP vrefp_s vrefp 50
VRN vrefn_s 0 0.65
RRN vrefn_s vrefn 50
VCMS vcm_s 0 0.9
RCM vcm_s vcm 50
VIP vinp_s 0 0.9
RIP vinp_s vinp 100
VIN vinn_s 0 0.9
RIN vinn_s vinn 100
BIB vdda ibias_s I = 20u*tanh(max(V(vdda,ibias_s),0)/0.1)
RB vdda ibias_s 10meg
CB vdda ibias_s 1p
VIB ibias_s ibias 0
* EN high (VDDD swing) from the start; FASTCHG low; PHI1, PHI2 reach only the clock generator's
* receivers (taken out) and the logic (not here), so they are held low
VEN en 0 {vddd}
VFC fastchg 0 0
VPH1 phi1 0 0
VPH2 phi2 0 0
* ---- the clock generator's outputs, ideal ----
VP1E p1e 0 pulse(0 {vdd} 14n 0.5n 0.5n 75.5n 200n)
VP1EB p1eb 0 pulse({vdd} 0 18n 0.5n 0.5n 75.5n 200n)
VP1B p1b 0 pulse({vdd} 0 22n 0.5n 0.5n 79.5n 200n)
VP1 p1 0 pulse(0 {vdd} 26n 0.5n 0.5n 79.5n 200n)
VCK1 ck1 0 pulse({vdd} 0 10n 0.5n 0.5n 87.5n 200n)
VP2E p2e 0 pulse(0 {vdd} 114n 0.5n 0.5n 75.5n 200n)
VP2EB p2eb 0 pulse({vdd} 0 118n 0.5n 0.5n 75.5n 200n)
VP2B p2b 0 pulse({vdd} 0 122n 0.5n 0.5n 79.5n 200n)
VP2 p2 0 pulse(0 {vdd} 126n 0.5n 0.5n 79.5n 200n)
VCK2 ck2 0 pulse({vdd} 0 110n 0.5n 0.5n 87.5n 200n)
XADC vdda 0 vinp vinn vrefp vrefn vcm ibias phi1 phi2 en fastchg
+ s1h s1l s2h s2l s3h s3l s4h s4l s5h s5l f2 f1 f0
+ p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 ck2 sulpipe_adc_unclocked
.options method=gear klu
.csparam vdd={vdd}
.control
save i(vp1) i(vp1b) i(vp1e) i(vp1eb) i(vp2) i(vp2b) i(vp2e) i(vp2eb) i(vck1) i(vck2) v(vdda) v(s1h) v(s1l)
tran 20p 610n 0 50p
* each net's rising and falling edge, ns into the third period (from 400 ns); window 0.2 ns before
* the edge to 3.7 ns after it; C = charge / VDDA (the source's current is negative while it delivers)
meas tran qr_p1 integ i(vp1) from=425.8n to=429.7n
meas tran qf_p1 integ i(vp1) from=505.8n to=509.7n
meas tran qr_p1b integ i(vp1b) from=501.8n to=505.7n
meas tran qf_p1b integ i(vp1b) from=421.8n to=425.7n
meas tran qr_p1e integ i(vp1e) from=413.8n to=417.7n
meas tran qf_p1e integ i(vp1e) from=489.8n to=493.7n
meas tran qr_p1eb integ i(vp1eb) from=493.8n to=497.7n
meas tran qf_p1eb integ i(vp1eb) from=417.8n to=421.7n
meas tran qr_p2 integ i(vp2) from=525.8n to=529.7n
meas tran qf_p2 integ i(vp2) from=405.8n to=409.7n
meas tran qr_p2b integ i(vp2b) from=401.8n to=405.7n
meas tran qf_p2b integ i(vp2b) from=521.8n to=525.7n
meas tran qr_p2e integ i(vp2e) from=513.8n to=517.7n
meas tran qf_p2e integ i(vp2e) from=589.8n to=593.7n
meas tran qr_p2eb integ i(vp2eb) from=593.8n to=597.7n
meas tran qf_p2eb integ i(vp2eb) from=517.8n to=521.7n
meas tran qr_ck1 integ i(vck1) from=497.8n to=501.7n
meas tran qf_ck1 integ i(vck1) from=409.8n to=413.7n
meas tran qr_ck2 integ i(vck2) from=597.8n to=601.7n
meas tran qf_ck2 integ i(vck2) from=509.8n to=513.7n
let c_p1_pf = -qr_p1/vdd*1e12
let cf_p1_pf = qf_p1/vdd*1e12
echo "c_p1_pf = $&c_p1_pf"
echo "cf_p1_pf = $&cf_p1_pf"
let c_p1b_pf = -qr_p1b/vdd*1e12
let cf_p1b_pf = qf_p1b/vdd*1e12
echo "c_p1b_pf = $&c_p1b_pf"
echo "cf_p1b_pf = $&cf_p1b_pf"
let c_p1e_pf = -qr_p1e/vdd*1e12
let cf_p1e_pf = qf_p1e/vdd*1e12
echo "c_p1e_pf = $&c_p1e_pf"
echo "cf_p1e_pf = $&cf_p1e_pf"
let c_p1eb_pf = -qr_p1eb/vdd*1e12
let cf_p1eb_pf = qf_p1eb/vdd*1e12
echo "c_p1eb_pf = $&c_p1eb_pf"
echo "cf_p1eb_pf = $&cf_p1eb_pf"
let c_p2_pf = -qr_p2/vdd*1e12
let cf_p2_pf = qf_p2/vdd*1e12
echo "c_p2_pf = $&c_p2_pf"
echo "cf_p2_pf = $&cf_p2_pf"
let c_p2b_pf = -qr_p2b/vdd*1e12
let cf_p2b_pf = qf_p2b/vdd*1e12
echo "c_p2b_pf = $&c_p2b_pf"
echo "cf_p2b_pf = $&cf_p2b_pf"
let c_p2e_pf = -qr_p2e/vdd*1e12
let cf_p2e_pf = qf_p2e/vdd*1e12
echo "c_p2e_pf = $&c_p2e_pf"
echo "cf_p2e_pf = $&cf_p2e_pf"
let c_p2eb_pf = -qr_p2eb/vdd*1e12
let cf_p2eb_pf = qf_p2eb/vdd*1e12
echo "c_p2eb_pf = $&c_p2eb_pf"
echo "cf_p2eb_pf = $&cf_p2eb_pf"
let c_ck1_pf = -qr_ck1/vdd*1e12
let cf_ck1_pf = qf_ck1/vdd*1e12
echo "c_ck1_pf = $&c_ck1_pf"
echo "cf_ck1_pf = $&cf_ck1_pf"
let c_ck2_pf = -qr_ck2/vdd*1e12
let cf_ck2_pf = qf_ck2/vdd*1e12
echo "c_ck2_pf = $&c_ck2_pf"
echo "cf_ck2_pf = $&cf_ck2_pf"
* the sub-ADC of stage 1 decided D = 0 (H low, L high) at mid-scale
meas tran s1h_v find v(s1h) at=599n
meas tran s1l_v find v(s1l) at=599n
echo "s1h_v = $&s1h_v"
echo "s1l_v = $&s1l_v"
.endc
.end
