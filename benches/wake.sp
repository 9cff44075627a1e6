sulpipe wake: two wakes from power-down, DC inputs at the centres of codes 124 and 3
* Design review F9: the inputs give stage 1 a residue of +-0.445 V, so a stage
* that is a few % short of its gain after a wake moves the code. EN: low, high
* at 0.33 us, low at 3.13 us, high at 3.67 us, to the end at 6.6 us; every EN
* edge lies 30 to 40 ns off the clock edges (F7). The input moves from the
* centre of code 124 to that of code 3 while EN is low. Each wake leaves 8 codes
* read 2 us or more after EN rose (the windows of wake_post.py).
* Prints (wake_post.py): err_lsb (every code read 2 us or more after EN rose,
* against the code that wake settled to), err_1us_lsb (1 us or more),
* dvalid_err_lsb (every code read with DVALID high, design review F8), and the
* settled codes of the two wakes.
.include converter.inc
* centre of code 124: vin = -0.5 + 124.5/128; of code 3: -0.5 + 3.5/128
.param VHI={-0.5+124.5/128} VLO={-0.5+3.5/128}
VIP vinp_s 0 pwl(0 {0.9+VHI/2} 3.3u {0.9+VHI/2} 3.31u {0.9+VLO/2})
VIN vinn_s 0 pwl(0 {0.9-VHI/2} 3.3u {0.9-VHI/2} 3.31u {0.9-VLO/2})
VEN en 0 pwl(0 0 330n 0 330.5n {vddd} 3.13u {vddd} 3.1305u 0 3.67u 0 3.6705u {vddd})
.control
* compile the logic into the run folder; d_cosim opens it when the analysis starts
* (a plain shell: ngspice lowercases the text of pre_ commands, paths included)
shell iverilog -g2012 -o sulpipe_cosim.vvp $ROOT/benches/cosim/sulpipe_cosim.sv $ROOT/rtl/sulpipe_digital.sv
save v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvalid) v(oor) v(en) v(vinp_s) v(vinn_s)
* keep trtol at 7 (ngspice cuts it to 1 with XSPICE A devices; see converter.inc); it moves
* one unjudged code read with DVALID low at slow_cold (doc/failures.md)
set xtrtol=7
tran 1n 6.6u 0 1n
linearize v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvalid) v(oor) v(en) v(vinp_s) v(vinn_s)
set wr_singlescale
set wr_vecnames
wrdata wake_codes.txt v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dvalid) v(oor) v(en) v(vinp_s) v(vinn_s)
echo "period 100e-9 strobe 70e-9 en_rise1 330e-9 en_fall1 3130e-9 en_rise2 3670e-9 end 6600e-9" > wake_timing.txt
.endc
.end
