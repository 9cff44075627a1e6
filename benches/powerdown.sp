sulpipe powerdown: supply current with EN low and the clock phases running
* Design review F5, F6: the converter converts for 3 periods (EN high from
* 30 ns to 330 ns), then EN falls and the phases keep running; the figure is
* the mean current of the whole VDDA supply (the IP and the IBIAS source,
* which returns to VDDA) over the last 1 us. Input at mid-scale.
* Prints idd_ua, ibias_pin_ua (current into the IBIAS pin), fastchg_v and
* the raw bits' levels at the end (each within 10% of a rail, F6).
.include converter.inc
* gear, no bypass and trtol 1 here: the converter.inc settings move this bench's ~0.06 uA
* figure (doc/failures.md; sulpipe design description, section Benches and rows)
.options method=gear bypass=0
VIP vinp_s 0 0.9
VIN vinn_s 0 0.9
VEN en 0 pwl(0 0 30n 0 30.5n {vddd} 330n {vddd} 330.5n 0)
.control
* compile the logic into the run folder; d_cosim opens it when the analysis starts
* (a plain shell: ngspice lowercases the text of pre_ commands, paths included)
shell iverilog -g2012 -o sulpipe_cosim.vvp $ROOT/benches/cosim/sulpipe_cosim.sv $ROOT/rtl/sulpipe_digital.sv
save i(vdda) i(vib) v(ibias) v(fastchg) v(s1h) v(s1l) v(s2h) v(s2l) v(s3h) v(s3l) v(s4h) v(s4l) v(s5h) v(s5l) v(f2) v(f1) v(f0) v(vdda)
tran 1n 2.4u 0 2n
* figures: idd_ua, ibias_pin_ua, fastchg_v, raw_*_v, raw_off_rail_pct
.include powerdown_figures.inc
.endc
.end
