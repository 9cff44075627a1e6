* sulpipe_logic: sulpipe_digital by d_cosim (Icarus, "ivlng"), with its bridges
*
* Ports are analog nodes:
*   in : EN PHI2 PHI1 (VDDD swing), S1H S1L ... S5H S5L F2 F1 F0 (VDDA swing)
*   out: D6..D0 OOR DVALID FASTCHG, driven between 0 and the logic supply {vddd}
* The deck must define .param vddd (the corner's logic supply, 1.6 to 1.95 V). The output bridge's
* model takes out_high={vddd} (and out_undef={vddd/2}): numparam substitutes the deck's value when the
* subcircuit is expanded, so the outputs swing at the logic supply of the corner. They are ideal
* sources: a load on them does not slow them.
*
* The compiled wrapper must be the file sulpipe_cosim.vvp in ngspice's current directory (the run
* folder). d_cosim opens it when the analysis starts, so a deck makes it with a plain shell
* command ahead of the analysis:
*   .control
*   shell iverilog -g2012 -o sulpipe_cosim.vvp $ROOT/benches/cosim/sulpipe_cosim.sv $ROOT/rtl/sulpipe_digital.sv
* (not pre_shell: ngspice lowercases the text of pre_ commands, so a path with capitals breaks;
* signoff replaces $ROOT with the project root, and a deck run by hand takes it from the environment).
* With ngspice 45 a missing or unreadable .vvp does not stop the run: vvp prints "Unable to open
* input file" and the transient hangs, so a bench runner needs its own time limit.
*
* Inputs: adc_bridge thresholds at 0.9 V (in_low = in_high: no undefined band, so a slow edge never
* gives the logic an x on a clock); 10 ps delay (the waveform's own slope sets the crossing).
* d_cosim delay 0.5 ns: about a sky130 flop's clock-to-output, for every output change.
* Outputs: dac_bridge, 0.5 ns edges.
* The wrapper's vectors map MSB first: din[15] is the first input node, dout[9] the first output.
*   din  = {en, phi2, phi1, raw[12:0]}, raw = S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L F2 F1 F0
*   dout = {fastchg, dvalid, oor, code[6:0]}

.subckt sulpipe_logic EN PHI2 PHI1 S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L F2 F1 F0
+ D6 D5 D4 D3 D2 D1 D0 OOR DVALID FASTCHG

.model sulpipe_in_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model sulpipe_out_bridge dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2}
+ t_rise=0.5n t_fall=0.5n
.model sulpipe_cosim_vvp d_cosim simulation="ivlng" sim_args=["sulpipe_cosim.vvp"] delay=0.5n

ain [EN PHI2 PHI1 S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L F2 F1 F0]
+ [d_en d_phi2 d_phi1 d_s1h d_s1l d_s2h d_s2l d_s3h d_s3l d_s4h d_s4l d_s5h d_s5l d_f2 d_f1 d_f0]
+ sulpipe_in_bridge

alogic [d_en d_phi2 d_phi1 d_s1h d_s1l d_s2h d_s2l d_s3h d_s3l d_s4h d_s4l d_s5h d_s5l d_f2 d_f1 d_f0]
+ [d_fastchg d_dvalid d_oor d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ sulpipe_cosim_vvp

aout [d_fastchg d_dvalid d_oor d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ [FASTCHG DVALID OOR D6 D5 D4 D3 D2 D1 D0]
+ sulpipe_out_bridge

.ends sulpipe_logic
