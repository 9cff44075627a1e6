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
.include bias_lines.inc
