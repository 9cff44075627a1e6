* bias_lines.inc: the bias lines of the block benches, as sulpipe_bias makes them: VBN, VBNC, VBP, VBPC from
* ideal 10 uA into diode-connected unit devices (bench only; the converter benches use sulpipe_bias itself).
* Included by benches/residue_bench.inc, ota.sp, input_cap.sp and stage_load.sp.
IBN vdd vbn 10u
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
IBNC vdd vbnc 10u
XDNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
IBP vbp 0 10u
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
IBPC vbpc 0 10u
XDPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
