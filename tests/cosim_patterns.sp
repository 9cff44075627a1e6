sulpipe cosim patterns: known raw patterns through benches/cosim/dcosim.inc (d_cosim, Icarus)
* Checks the F4 wrapper in d_cosim: bit order of the input and output vectors, the correction,
* OOR, DVALID at the 14th PHI1 rise, FASTCHG from EN to the 4th PHI1 rise, and the latency edge.
* Run from a run folder (ngspice's current directory, where the .vvp is written):
*   mkdir -p build/cosim && cd build/cosim && ngspice -b ../../tests/cosim_patterns.sp
* The project root comes from the environment variable ROOT (tests/test_cosim.py sets it):
*   ROOT=$PWD/../.. ngspice -b ../../tests/cosim_patterns.sp
* The compile line is a plain `shell` (ngspice lowercases the text of `pre_` commands, so a
* path with capitals breaks there); d_cosim opens the .vvp only when the analysis starts.
* Prints "checks = N" and "failures = N".

.param vddd=1.8 vdda=1.8
* 17 blocks of static raw patterns, each 8 periods, the first starting at 44 ns of period 20
.param t0=2.044u tb=0.8u tr=0.5n

.include ../benches/cosim/dcosim.inc

VDDD vddd 0 {vddd}
* clock of the converter: PHI1 high 0..45 ns, PHI2 high 50..95 ns, 0.5 ns edges; EN rises at 130 ns
VPHI1 phi1 0 PULSE(0 {vddd} 0 0.5n 0.5n 44.5n 100n)
VPHI2 phi2 0 PULSE(0 {vddd} 50n 0.5n 0.5n 44.5n 100n)
VEN en 0 PWL(0 0 130n 0 130.5n {vddd})

* A raw bit at VDDA swing, high in block 1 (all ones), in its own block k and in block k2
* (k2 = 99: none). Block 0 is all zeros.
.subckt rawbit out k=2 k2=99
V1 out n1 PULSE(0 {vdda} {t0+tb} {tr} {tr} {tb-tr} 1)
V2 n1 n2 PULSE(0 {vdda} {t0+k*tb} {tr} {tr} {tb-tr} 1)
V3 n2 0 PULSE(0 {vdda} {t0+k2*tb} {tr} {tr} {tb-tr} 1)
.ends rawbit

* blocks 2..14: one raw bit alone; block 15: S1H S1L (code 64); block 16: all but S1H S1L F2 (62)
XS1H s1h rawbit k=2  k2=15
XS1L s1l rawbit k=3  k2=15
XS2H s2h rawbit k=4  k2=16
XS2L s2l rawbit k=5  k2=16
XS3H s3h rawbit k=6  k2=16
XS3L s3l rawbit k=7  k2=16
XS4H s4h rawbit k=8  k2=16
XS4L s4l rawbit k=9  k2=16
XS5H s5h rawbit k=10 k2=16
XS5L s5l rawbit k=11 k2=16
XF2  f2  rawbit k=12 k2=99
XF1  f1  rawbit k=13 k2=16
XF0  f0  rawbit k=14 k2=16

XLOGIC en phi2 phi1 s1h s1l s2h s2l s3h s3l s4h s4l s5h s5l f2 f1 f0
+ d6 d5 d4 d3 d2 d1 d0 oor dvalid fastchg sulpipe_logic

.control
pre_set noaskquit
pre_shell rm -f sulpipe_cosim.vvp
shell iverilog -g2012 -o sulpipe_cosim.vvp $ROOT/benches/cosim/sulpipe_cosim.sv $ROOT/rtl/sulpipe_digital.sv
set num_threads=1
save d6 d5 d4 d3 d2 d1 d0 oor dvalid fastchg vddd
tran 1n 15.7u
linearize d6 d5 d4 d3 d2 d1 d0 oor dvalid fastchg vddd
let vth = vddd[0] / 2
let code = 64*(d6 gt vth) + 32*(d5 gt vth) + 16*(d4 gt vth) + 8*(d3 gt vth) + 4*(d2 gt vth) + 2*(d1 gt vth) + (d0 gt vth)
let oorb = oor gt vth
let dvb = dvalid gt vth
let fcb = fastchg gt vth

* block k is checked 20 ns after the PHI1 rise starting period 26 + 8k (its samples 20+8k .. 24+8k
* come out at the rises starting 24+8k .. 28+8k); expected code and OOR of each block
compose want values 0 127 32 32 16 16 8 8 4 4 2 2 1 1 1 64 62
compose wantoor values 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let nfail = 0
let nchk = 0
let k = 0
while k < 17
  let idx = (26 + 8*k)*100 + 20
  let got = code[idx]
  let goto = oorb[idx]
  let wc = want[k]
  let wo = wantoor[k]
  let nchk = nchk + 1
  if (got ne wc) or (goto ne wo)
    echo "FAIL block $&k: code $&got oor $&goto, want $&wc oor $&wo"
    let nfail = nfail + 1
  else
    echo "ok   block $&k: code $&got oor $&goto"
  end
  let k = k + 1
end

* latency by the edge: block 1 starts at 44 ns of period 28, so sample 28 (127) is on DOUT from
* the PHI1 rise starting period 32, and the rise starting 31 shows sample 27, whose stage 1 and
* no other bit predates the change: 0*32 + 2*16 + 2*8 + 2*4 + 2*2 + 3 = 63
compose lt values 3120 3220
compose lwant values 63 127
let j = 0
while j < 2
  let idx = lt[j]
  let got = code[idx]
  let wc = lwant[j]
  let nchk = nchk + 1
  if got ne wc
    echo "FAIL latency at $&idx ns: code $&got want $&wc"
    let nfail = nfail + 1
  else
    echo "ok   latency at $&idx ns: code $&got"
  end
  let j = j + 1
end

* wake: EN rises at 130 ns; PHI1 rises 1..14 after it are at 200 .. 1500 ns
compose wt values 100 480 520 1480 1520 15600
compose wdv values 0 0 0 0 1 1
compose wfc values 0 1 0 0 0 0
let j = 0
while j < 6
  let idx = wt[j]
  let gdv = dvb[idx]
  let gfc = fcb[idx]
  let wd = wdv[j]
  let wf = wfc[j]
  let nchk = nchk + 1
  if (gdv ne wd) or (gfc ne wf)
    echo "FAIL wake at $&idx ns: dvalid $&gdv fastchg $&gfc, want $&wd $&wf"
    let nfail = nfail + 1
  else
    echo "ok   wake at $&idx ns: dvalid $&gdv fastchg $&gfc"
  end
  let j = j + 1
end

echo "checks = $&nchk"
echo "failures = $&nfail"
quit
.endc
.end
