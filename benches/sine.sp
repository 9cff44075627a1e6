sulpipe sine: the whole converter on a coherent sine near Nyquist (design review R5-7)
* Transistors (sulpipe_adc, every drawn leaf extracted) with sulpipe_digital in ngspice by d_cosim
* (Icarus), fed as benches/ramp.sp is (converter.inc). The input is a coherent sine of FIN = 63
* cycles in NS = 128 samples at 10 MS/s (4.921875 MHz), -0.5 dBFS: 0.9 V +- A/2 on each input,
* A = 0.5 V x 10^(-0.5/20) differential peak. Sample n is taken at the fall of P1E in period N0+n and
* read at the PHI1 rising edge that starts period N0+n+4 (latency by edges, F3). sine_post.py prints
* sndr_db and enob from the 128 codes (python/sulpipe/measure.py, FFT with no window).
* Solver settings (sulpipe design description, section Benches and rows, solver settings): the
* parameter SOLVER picks them; the rows run SOLVER = 0, the converter decks' own settings.
*   SOLVER = 0  trap, bypass=1, KLU, trtol 7 (converter.inc and `set xtrtol=7`), steps up to 1 ns
*   SOLVER = 1  gear, bypass=0, trtol 1, steps up to 1 ns
*   SOLVER = 2  the tight reference: gear, bypass=0, trtol 1, reltol 1e-4, steps up to 0.2 ns
.include converter.inc
.param T=100n N0=18 TS=45n
.param NS=128 FIN=63 SOLVER=0
.param TS0={N0*T+TS}
.param AMP={0.5*pwr(10, -0.5/20)}
.param FREQ={FIN/(NS*T)}
.csparam ns={NS}
.csparam fin={FIN}
.csparam solver={SOLVER}
.csparam tstop={(N0+NS+8)*T}
* the sine is at phase 0 at the first sampling instant
VIP vinp_s 0 sin(0.9 {AMP/2} {FREQ} 0 0 {-360*FREQ*TS0})
VIN vinn_s 0 sin(0.9 {-AMP/2} {FREQ} 0 0 {-360*FREQ*TS0})
* EN rises at 330 ns, 30 ns into phase 1 (off the clock edges)
VEN en 0 pwl(0 0 330n 0 330.5n {vddd})
.control
shell iverilog -g2012 -o sulpipe_cosim.vvp $ROOT/benches/cosim/sulpipe_cosim.sv $ROOT/rtl/sulpipe_digital.sv
save v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvalid) v(oor) v(vinp_s) v(vinn_s)
if solver = 0
  set xtrtol=7
  tran 1n $&tstop 0 1n
end
if solver = 1
  option method=gear bypass=0
  set xtrtol=1
  tran 1n $&tstop 0 1n
end
if solver = 2
  option method=gear bypass=0 reltol=1e-4
  set xtrtol=1
  tran 0.2n $&tstop 0 0.2n
end
linearize v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvalid) v(oor) v(vinp_s) v(vinn_s)
set wr_singlescale
set wr_vecnames
wrdata sine_codes.txt v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvalid) v(oor) v(vinp_s) v(vinn_s)
echo "n0 18 period 100e-9 sample 45e-9 strobe 70e-9 count $&ns latency 4 fin $&fin" > sine_timing.txt
.endc
.end
