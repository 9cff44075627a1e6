* residue_bench.inc: surroundings of the residue benches
* Residue bench surroundings, shared by benches/residue.sp and benches/mdac1_residue.sp:
* supply, references through 50 ohm, the input through 100 ohm, the generated stimulus and ideal bias lines.
VDD vdd 0 {vdd}
VREFPS refps 0 1.15
RREFP refps vrefp 50
VREFNS refns 0 0.65
RREFN refns vrefn 50
VCMS cms 0 0.9
RCM cms vcm 50
* input staircase, phases and forced DAC states (generated: benches/residue_stim.py)
.include residue_stim.inc
RIP ips vinp 100
RIN ins vinn 100
* ---- bias lines: unit diodes at 10 uA, as sulpipe_bias makes VBN, VBNC, VBP, VBPC ----
IBN vdd vbn 10u
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
IBNC vdd vbnc 10u
XDNC vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
IBP vbp 0 10u
XDP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
IBPC vbpc 0 10u
XDPC vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
