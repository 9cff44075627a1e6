sulpipe power_split: the converter's supply current by block
* The converter's top level as sulpipe_adc connects it, each instance's VDDA on its own 0 V-sourced supply
* (the drawn leaves as their extractions when signoff runs it); the references, input and IBIAS as the
* converter's bench gives them (benches/converter.inc), the logic left out: FASTCHG held low (the wake's
* fast charge is over), EN high from the start, PHI1/PHI2 at VDDD swing. The input is a full-scale
* ramp, -0.5 to +0.5 V differential, over the 20 periods from 2 us to 4 us (the bias lines and the
* opamps have settled by 1.4 us, the wake bench), and each current is the mean over those 20 periods.
* Prints, in uA: i_ck_ua (clock generator), i_bi_ua (bias), i_ibias_ua (the IBIAS source, which
* the converter's bench returns to VDDA), i_ld_ua (ladder), i_a1_ua .. i_a5_ua (each sub-ADC: two comparators and the DAC
* decoder), i_m1_ua .. i_m5_ua (each MDAC with its opamp), i_fl_ua (the flash), i_vdda_ua (their sum);
* p_ref_mw, the power that the three reference sources deliver; power_mw, the whole (as the ramp
* bench's power_mw: VDDA, IBIAS and the references).
* tests/test_power_split.py checks that sulpipe_adc_split below is sulpipe_adc with each instance's
* VDDA pin renamed.
.include ../spice/sulpipe_clkgen.spice
.include ../spice/sulpipe_bias.spice
.include ../spice/sulpipe_ladder.spice
.include ../spice/sulpipe_subadc.spice
.include ../spice/sulpipe_flash.spice
.include ../spice/sulpipe_mdac1.spice
.include ../spice/sulpipe_mdac2.spice
.include ../spice/sulpipe_mdac3.spice
* ---- sulpipe_adc with one VDDA port an instance ----
.subckt sulpipe_adc_split VSSA VINP VINN VREFP VREFN VCM IBIAS PHI1 PHI2 EN FASTCHG
+ S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L F2 F1 F0
+ VDDA_CK VDDA_BI VDDA_LD VDDA_A1 VDDA_M1 VDDA_A2 VDDA_M2 VDDA_A3 VDDA_M3 VDDA_A4 VDDA_M4 VDDA_A5 VDDA_M5 VDDA_FL
XCK VDDA_CK VSSA PHI1 PHI2 EN P1 P1B P1E P1EB P2 P2B P2E P2EB CK1 CK2 sulpipe_clkgen
XBI VDDA_BI VSSA IBIAS EN FASTCHG VBN VBNC VBP VBPC sulpipe_bias
XLD VDDA_LD VSSA VREFP VREFN EN VTFP VTHP VTMID VTHN VTFN sulpipe_ladder
XA1 VDDA_A1 VSSA VINP VINN VTHP VTHN CK1 EN P2 S1H S1L D1P D1PB D1Z D1ZB D1N D1NB sulpipe_subadc
XM1 VDDA_M1 VSSA VINP VINN O1P O1N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B D1P D1PB D1Z D1ZB D1N D1NB VBN
+ VBNC VBP VBPC sulpipe_mdac1
XA2 VDDA_A2 VSSA O1P O1N VTHP VTHN CK2 EN P1 S2H S2L D2P D2PB D2Z D2ZB D2N D2NB sulpipe_subadc
XM2 VDDA_M2 VSSA O1P O1N O2P O2N VREFP VREFN VCM P2 P2B P2E P2EB P1 P1B D2P D2PB D2Z D2ZB D2N D2NB VBN
+ VBNC VBP VBPC sulpipe_mdac2
XA3 VDDA_A3 VSSA O2P O2N VTHP VTHN CK1 EN P2 S3H S3L D3P D3PB D3Z D3ZB D3N D3NB sulpipe_subadc
XM3 VDDA_M3 VSSA O2P O2N O3P O3N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B D3P D3PB D3Z D3ZB D3N D3NB VBN
+ VBNC VBP VBPC sulpipe_mdac3
XA4 VDDA_A4 VSSA O3P O3N VTHP VTHN CK2 EN P1 S4H S4L D4P D4PB D4Z D4ZB D4N D4NB sulpipe_subadc
XM4 VDDA_M4 VSSA O3P O3N O4P O4N VREFP VREFN VCM P2 P2B P2E P2EB P1 P1B D4P D4PB D4Z D4ZB D4N D4NB VBN
+ VBNC VBP VBPC sulpipe_mdac3
XA5 VDDA_A5 VSSA O4P O4N VTHP VTHN CK1 EN P2 S5H S5L D5P D5PB D5Z D5ZB D5N D5NB sulpipe_subadc
XM5 VDDA_M5 VSSA O4P O4N O5P O5N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B D5P D5PB D5Z D5ZB D5N D5NB VBN
+ VBNC VBP VBPC sulpipe_mdac3
XFL VDDA_FL VSSA O5P O5N VTFP VTFN VTMID CK2 EN F2 F1 F0 sulpipe_flash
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
.ends sulpipe_adc_split
VCK vdda_ck 0 {vdd}
VBI vdda_bi 0 {vdd}
VLD vdda_ld 0 {vdd}
VA1 vdda_a1 0 {vdd}
VM1 vdda_m1 0 {vdd}
VA2 vdda_a2 0 {vdd}
VM2 vdda_m2 0 {vdd}
VA3 vdda_a3 0 {vdd}
VM3 vdda_m3 0 {vdd}
VA4 vdda_a4 0 {vdd}
VM4 vdda_m4 0 {vdd}
VA5 vdda_a5 0 {vdd}
VM5 vdda_m5 0 {vdd}
VFL vdda_fl 0 {vdd}
* references, 50 ohm each
VRP vrefp_s 0 1.15
RRP vrefp_s vrefp 50
VRN vrefn_s 0 0.65
RRN vrefn_s vrefn 50
VCMS vcm_s 0 0.9
RCM vcm_s vcm 50
* input, 100 ohm a side: held at -0.5 V differential to 2 us, then a full-scale ramp to 4 us
VIP vinp_s 0 pwl(0 0.65 2u 0.65 4u 1.15)
VIN vinn_s 0 pwl(0 1.15 2u 1.15 4u 0.65)
RIP vinp_s vinp 100
RIN vinn_s vinn 100
* IBIAS: 20 uA into the pin from a source returned to its own VDDA copy (converter.inc)
VIBS vdda_ib 0 {vdd}
BIB vdda_ib ibias_s I = 20u*tanh(max(V(vdda_ib,ibias_s),0)/0.1)
RB vdda_ib ibias_s 10meg
CB vdda_ib ibias_s 1p
VIB ibias_s ibias 0
VPHI1 phi1 0 pulse(0 {vddd} 0 0.5n 0.5n 44.5n 100n)
VPHI2 phi2 0 pulse(0 {vddd} 50n 0.5n 0.5n 44.5n 100n)
VEN en 0 {vddd}
VFC fastchg 0 0
XADC 0 vinp vinn vrefp vrefn vcm ibias phi1 phi2 en fastchg
+ s1h s1l s2h s2l s3h s3l s4h s4l s5h s5l f2 f1 f0
+ vdda_ck vdda_bi vdda_ld vdda_a1 vdda_m1 vdda_a2 vdda_m2 vdda_a3 vdda_m3 vdda_a4 vdda_m4 vdda_a5 vdda_m5 vdda_fl sulpipe_adc_split
.options method=trap bypass=1 klu
.csparam vdd_v={vdd}
.control
save i(vck) i(vbi) i(vld) i(va1) i(vm1) i(va2) i(vm2) i(va3) i(vm3) i(va4) i(vm4) i(va5) i(vm5) i(vfl) i(vibs) i(vrp) i(vrn) i(vcms) v(vrefp_s) v(vrefn_s) v(vcm_s)
tran 1n 4u 0 1n
let isum = 0
meas tran m_ck avg i(vck) from=2u to=4u
let i_ck_ua = -m_ck*1e6
echo "i_ck_ua = $&i_ck_ua"
let isum = isum + i_ck_ua
meas tran m_bi avg i(vbi) from=2u to=4u
let i_bi_ua = -m_bi*1e6
echo "i_bi_ua = $&i_bi_ua"
let isum = isum + i_bi_ua
meas tran m_ld avg i(vld) from=2u to=4u
let i_ld_ua = -m_ld*1e6
echo "i_ld_ua = $&i_ld_ua"
let isum = isum + i_ld_ua
meas tran m_a1 avg i(va1) from=2u to=4u
let i_a1_ua = -m_a1*1e6
echo "i_a1_ua = $&i_a1_ua"
let isum = isum + i_a1_ua
meas tran m_m1 avg i(vm1) from=2u to=4u
let i_m1_ua = -m_m1*1e6
echo "i_m1_ua = $&i_m1_ua"
let isum = isum + i_m1_ua
meas tran m_a2 avg i(va2) from=2u to=4u
let i_a2_ua = -m_a2*1e6
echo "i_a2_ua = $&i_a2_ua"
let isum = isum + i_a2_ua
meas tran m_m2 avg i(vm2) from=2u to=4u
let i_m2_ua = -m_m2*1e6
echo "i_m2_ua = $&i_m2_ua"
let isum = isum + i_m2_ua
meas tran m_a3 avg i(va3) from=2u to=4u
let i_a3_ua = -m_a3*1e6
echo "i_a3_ua = $&i_a3_ua"
let isum = isum + i_a3_ua
meas tran m_m3 avg i(vm3) from=2u to=4u
let i_m3_ua = -m_m3*1e6
echo "i_m3_ua = $&i_m3_ua"
let isum = isum + i_m3_ua
meas tran m_a4 avg i(va4) from=2u to=4u
let i_a4_ua = -m_a4*1e6
echo "i_a4_ua = $&i_a4_ua"
let isum = isum + i_a4_ua
meas tran m_m4 avg i(vm4) from=2u to=4u
let i_m4_ua = -m_m4*1e6
echo "i_m4_ua = $&i_m4_ua"
let isum = isum + i_m4_ua
meas tran m_a5 avg i(va5) from=2u to=4u
let i_a5_ua = -m_a5*1e6
echo "i_a5_ua = $&i_a5_ua"
let isum = isum + i_a5_ua
meas tran m_m5 avg i(vm5) from=2u to=4u
let i_m5_ua = -m_m5*1e6
echo "i_m5_ua = $&i_m5_ua"
let isum = isum + i_m5_ua
meas tran m_fl avg i(vfl) from=2u to=4u
let i_fl_ua = -m_fl*1e6
echo "i_fl_ua = $&i_fl_ua"
let isum = isum + i_fl_ua
meas tran m_ib avg i(vibs) from=2u to=4u
let i_ibias_ua = -m_ib*1e6
echo "i_ibias_ua = $&i_ibias_ua"
let i_vdda_ua = isum + i_ibias_ua
echo "i_vdda_ua = $&i_vdda_ua"
let p_r = -(v(vrefp_s)*i(vrp) + v(vrefn_s)*i(vrn) + v(vcm_s)*i(vcms))
meas tran p_ref avg p_r from=2u to=4u
let p_ref_mw = p_ref*1e3
echo "p_ref_mw = $&p_ref_mw"
let power_mw = i_vdda_ua*1e-3*vdd_v + p_ref_mw
echo "power_mw = $&power_mw"
.endc
.end
