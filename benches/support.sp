support blocks: clock generator timing, bias lines, ladder taps
.include ../spice/sulpipe_clkgen.spice
.include ../spice/sulpipe_bias.spice
.include ../spice/sulpipe_ladder.spice
VDDA vdda 0 {vdd}
* references through 50 ohm
VRP vrp_s 0 1.15
RRP vrp_s vrefp 50
VRN vrn_s 0 0.65
RRN vrn_s vrefn 50
* logic-level inputs at VDDD swing; EN rises at 130 ns (off the clock edges)
VPHI1 phi1 0 pulse(0 {vddd} 0 0.5n 0.5n 44.5n 100n)
VPHI2 phi2 0 pulse(0 {vddd} 50n 0.5n 0.5n 44.5n 100n)
VEN en 0 pwl(0 0 130n 0 130.5n {vddd})
VFC fc 0 pwl(0 0 130n 0 130.5n {vddd} 430n {vddd} 430.5n 0)
* IBIAS: 20 uA from a source returned to VDDA, 10 Mohm || 1 pF
IB vdda ibias 20u
RB vdda ibias 10meg
CB vdda ibias 1p
XCK vdda 0 phi1 phi2 en p1 p1b p1e p1eb p2 p2b p2e p2eb ck1 ck2 sulpipe_clkgen
XB vdda 0 ibias en fc vbn vbnc vbp vbpc sulpipe_bias
XL vdda 0 vrefp vrefn en vtfp vthp vtmid vthn vtfn sulpipe_ladder
* loads: ~3.5 pF on each switch phase (stage 1 input gates ~2 pF), 0.5 pF on early phases, 100 fF on each comparator clock
CL1 p1 0 3.5p
CL2 p1b 0 3.5p
CL3 p1e 0 0.5p
CL4 p1eb 0 0.5p
CL5 p2 0 3.5p
CL6 p2b 0 3.5p
CL7 p2e 0 0.5p
CL8 p2eb 0 0.5p
CL9 ck1 0 0.1p
CL10 ck2 0 0.1p
* bias loads: 30 nfet unit pairs' gates ~ 1.5 pF on VBN, 1 pF on VBP
XLN1 lnd vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
XLN1C vdda vbnc lnd 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5
XLP1 lpd vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1
XLP1C 0 vbpc lpd vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5
CLN vbn 0 1.5p
CLNC vbnc 0 0.5p
CLP vbp vdda 1p
CLPC vbpc vdda 0.5p
.control
save v(p1) v(p1e) v(p2) v(p2e) v(ck1) v(ck2) v(vbn) v(vbnc) v(vbp) v(vbpc) v(vthp) v(vthn) v(vtfp) v(vtfn) v(vtmid) v(vrefp) v(vrefn) i(vdda) i(vrp) @m.xln1.msky130_fd_pr__nfet_01v8[id] @m.xlp1.msky130_fd_pr__pfet_01v8[id] v(ibias) v(p1b)
tran 0.05n 2.2u
meas tran t_p1e_fall when v(p1e)=0.85 fall=2
meas tran t_p1_fall when v(p1)=0.85 fall=2
meas tran t_ck1_rise when v(ck1)=0.85 rise=3
meas tran t_p2_rise when v(p2)=0.85 rise=3
meas tran t_p1_rise when v(p1)=0.85 rise=3
meas tran p1_rise_t trig v(p1) val=0.2 rise=3 targ v(p1) val=1.5 rise=3
let early_lead_ns = (t_p1_fall - t_p1e_fall)*1e9
echo "early_lead_ns = $&early_lead_ns"
let ck1_skew_ns = (t_ck1_rise - t_p1e_fall)*1e9
echo "ck1_skew_ns = $&ck1_skew_ns"
let p1_rise_ns = p1_rise_t*1e9
echo "p1_rise_ns = $&p1_rise_ns"
meas tran m_vbn avg v(vbn) from=2u to=2.2u
meas tran m_vbnc avg v(vbnc) from=2u to=2.2u
meas tran m_vbp avg v(vbp) from=2u to=2.2u
meas tran m_vbpc avg v(vbpc) from=2u to=2.2u
meas tran idn avg @m.xln1.msky130_fd_pr__nfet_01v8[id] from=2u to=2.2u
meas tran idp avg @m.xlp1.msky130_fd_pr__pfet_01v8[id] from=2u to=2.2u
meas tran m_vthp avg v(vthp) from=2u to=2.2u
meas tran m_vthn avg v(vthn) from=2u to=2.2u
meas tran m_vtfp avg v(vtfp) from=2u to=2.2u
meas tran m_vtfn avg v(vtfn) from=2u to=2.2u
meas tran m_vtmid avg v(vtmid) from=2u to=2.2u
meas tran m_vrefp avg v(vrefp) from=2u to=2.2u
meas tran m_vrefn avg v(vrefn) from=2u to=2.2u
meas tran iref avg i(vrp) from=2u to=2.2u
meas tran idd avg i(vdda) from=1.5u to=2.2u
meas tran idd_off avg i(vdda) from=20n to=120n
meas tran vbn_06 find v(vbn) at=7.3e-7
echo "vbn_v = $&m_vbn"
echo "vbnc_v = $&m_vbnc"
echo "vbp_v = $&m_vbp"
echo "vbpc_v = $&m_vbpc"
let unit_n_ua = idn*1e6
echo "unit_n_ua = $&unit_n_ua"
let unit_p_ua = idp*1e6
echo "unit_p_ua = $&unit_p_ua"
let vbn_wake_err_pct = (vbn_06-m_vbn)/m_vbn*100
echo "vbn_wake_err_pct = $&vbn_wake_err_pct"
let thr_diff_mv = (m_vthp-m_vthn)*1e3
echo "thr_diff_mv = $&thr_diff_mv"
let flash_diff_mv = (m_vtfp-m_vtfn)*1e3
echo "flash_diff_mv = $&flash_diff_mv"
echo "vtmid_v = $&m_vtmid"
let vref_pins_v = (m_vrefp-m_vrefn)
echo "vref_pins_v = $&vref_pins_v"
let ladder_ua = -iref*1e6
echo "ladder_ua = $&ladder_ua"
let idd_ma = -idd*1e3
echo "idd_ma = $&idd_ma"
let idd_off_ua = -idd_off*1e6
echo "idd_off_ua = $&idd_off_ua"
.endc
.end
