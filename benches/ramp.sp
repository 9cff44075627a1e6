sulpipe ramp: the whole converter on a 128-sample full-scale ramp
* Transistors (sulpipe_adc, every drawn leaf extracted and finger-merged) with sulpipe_digital in ngspice by
* d_cosim (Icarus), every source through its impedance (sulpipe design description,
* section Signal levels). Sample n is taken at the fall of P1E in period N0+n, where
* the input is at the centre of code C0 + STEP n; its code is read at the PHI1 rising
* edge that starts period N0+n+4 (latency by edges, F3).
* The locked rows take NS = 128 samples, one code apart (C0 = 0, STEP = 1). The short
* ramp of the supply-pairing rows (design review F12) sets NS = 34, STEP = 4, C0 = -1
* through signoff's `at`: codes -1, 3, ..., 131, both ends and beyond.
* Prints (here): power_mw, vref_pins_v, q_vrefp_pc, q_vrefn_pc (the mean charge that each reference
* source delivers per conversion, over the NS samples: for sizing the references' decoupling);
* (ramp_post.py):
* max_err_lsb, lag, end_err_lsb, codes_checked.
.include converter.inc
* N0 = 18: the first sample is taken 1.5 us after EN rises; DVALID rises in period 17
* at every corner, and every wake code read 1 us or more after EN is right (wake bench)
.param T=100n N0=18 TS=45n
.param NS=128 STEP=1 C0=0
* VICM: the input common mode (0.9 V; the input common-mode range search, python/sulpipe/cm_range.py,
* moves it through signoff's `at`)
.param VICM=0.9
.param TS0={N0*T+TS}
.param LSB={1/128}
* vin(t) = -0.5 + (C0 + STEP (t - TS0)/T + 0.5)/128, from 3 samples before to NS+3 after
.param TA={TS0-3*T} TB={TS0+(NS+3)*T}
.param VA={-0.5+(C0-3*STEP+0.5)*LSB} VB={-0.5+(C0+(NS+3)*STEP+0.5)*LSB}
* the run ends 8 periods after the last sample (latency 4 and the lag search);
* the power window spans the NS samples
.csparam ns={NS}
.csparam n0={N0}
.csparam tstop={(N0+NS+8)*T}
.csparam tp0={TS0}
.csparam tp1={TS0+NS*T}
VIP vinp_s 0 pwl(0 {VICM+VA/2} {TA} {VICM+VA/2} {TB} {VICM+VB/2})
VIN vinn_s 0 pwl(0 {VICM-VA/2} {TA} {VICM-VA/2} {TB} {VICM-VB/2})
* EN rises at 330 ns, 30 ns into phase 1 (off the clock edges)
VEN en 0 pwl(0 0 330n 0 330.5n {vddd})
.control
* compile the logic into the run folder; d_cosim opens it when the analysis starts
* (a plain shell: ngspice lowercases the text of pre_ commands, paths included)
shell iverilog -g2012 -o sulpipe_cosim.vvp $ROOT/benches/cosim/sulpipe_cosim.sv $ROOT/rtl/sulpipe_digital.sv
save v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvalid) v(oor) v(vinp_s) v(vinn_s) v(vdda) i(vdda) v(vrefp) v(vrefn) v(vrefp_s) v(vrefn_s) v(vcm_s) v(vcm) i(vrp) i(vrn) i(vcms)
* ngspice cuts trtol to 1 when there are XSPICE A devices; keep its default of 7
* (see converter.inc)
set xtrtol=7
tran 1n $&tstop 0 1n
* power over the samples: VDDA (with the IBIAS source) and the three references
let p_all = -(v(vdda)*i(vdda) + v(vrefp_s)*i(vrp) + v(vrefn_s)*i(vrn) + v(vcm_s)*i(vcms))
meas tran p_avg avg p_all from=$&tp0 to=$&tp1
let power_mw = p_avg*1e3
echo "power_mw = $&power_mw"
let vref_pin = v(vrefp) - v(vrefn)
meas tran vref_pins_v avg vref_pin from=$&tp0 to=$&tp1
echo "vref_pins_v = $&vref_pins_v"
meas tran i_vrp avg i(vrp) from=$&tp0 to=$&tp1
meas tran i_vrn avg i(vrn) from=$&tp0 to=$&tp1
let q_vrefp_pc = -i_vrp*100e-9*1e12
let q_vrefn_pc = -i_vrn*100e-9*1e12
echo "q_vrefp_pc = $&q_vrefp_pc"
echo "q_vrefn_pc = $&q_vrefn_pc"
* codes and input on a 10 ns grid for the post script
linearize v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvalid) v(oor) v(vinp_s) v(vinn_s)
set wr_singlescale
set wr_vecnames
wrdata ramp_codes.txt v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvalid) v(oor) v(vinp_s) v(vinn_s)
echo "n0 $&n0 period 100e-9 sample 45e-9 strobe 70e-9 count $&ns latency 4" > ramp_timing.txt
.endc
.end
