* sulpipe_adc: 7-bit pipelined converter, analog top level
* Five 1.5-bit stages (mdac1, mdac2, then mdac3 three times) and a 2-bit flash; RAW bits
* leave at VDDA swing for sulpipe_digital. Odd stages sample in phase 1, stages 2 and 4 in
* phase 2; each sub-ADC latches as its stage's sampling phase ends (CK1 or CK2).
* See sulpipe design description, sections Timing and Blocks and ports.
.include sulpipe_clkgen.spice
.include sulpipe_bias.spice
.include sulpipe_ladder.spice
.include sulpipe_subadc.spice
.include sulpipe_flash.spice
.include sulpipe_mdac1.spice
.include sulpipe_mdac2.spice
.include sulpipe_mdac3.spice
.subckt sulpipe_adc VDDA VSSA VINP VINN VREFP VREFN VCM IBIAS PHI1 PHI2 EN FASTCHG
+ S1H S1L S2H S2L S3H S3L S4H S4L S5H S5L F2 F1 F0
XCK VDDA VSSA PHI1 PHI2 EN P1 P1B P1E P1EB P2 P2B P2E P2EB CK1 CK2 sulpipe_clkgen
XBI VDDA VSSA IBIAS EN FASTCHG VBN VBNC VBP VBPC sulpipe_bias
XLD VDDA VSSA VREFP VREFN EN VTFP VTHP VTMID VTHN VTFN sulpipe_ladder
* stage 1: samples the pins in phase 1, amplifies in phase 2
XA1 VDDA VSSA VINP VINN VTHP VTHN CK1 EN P2 S1H S1L D1P D1PB D1Z D1ZB D1N D1NB sulpipe_subadc
XM1 VDDA VSSA VINP VINN O1P O1N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B
+ D1P D1PB D1Z D1ZB D1N D1NB VBN VBNC VBP VBPC sulpipe_mdac1
* stage 2: phases swapped
XA2 VDDA VSSA O1P O1N VTHP VTHN CK2 EN P1 S2H S2L D2P D2PB D2Z D2ZB D2N D2NB sulpipe_subadc
XM2 VDDA VSSA O1P O1N O2P O2N VREFP VREFN VCM P2 P2B P2E P2EB P1 P1B
+ D2P D2PB D2Z D2ZB D2N D2NB VBN VBNC VBP VBPC sulpipe_mdac2
* stage 3
XA3 VDDA VSSA O2P O2N VTHP VTHN CK1 EN P2 S3H S3L D3P D3PB D3Z D3ZB D3N D3NB sulpipe_subadc
XM3 VDDA VSSA O2P O2N O3P O3N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B
+ D3P D3PB D3Z D3ZB D3N D3NB VBN VBNC VBP VBPC sulpipe_mdac3
* stage 4
XA4 VDDA VSSA O3P O3N VTHP VTHN CK2 EN P1 S4H S4L D4P D4PB D4Z D4ZB D4N D4NB sulpipe_subadc
XM4 VDDA VSSA O3P O3N O4P O4N VREFP VREFN VCM P2 P2B P2E P2EB P1 P1B
+ D4P D4PB D4Z D4ZB D4N D4NB VBN VBNC VBP VBPC sulpipe_mdac3
* stage 5
XA5 VDDA VSSA O4P O4N VTHP VTHN CK1 EN P2 S5H S5L D5P D5PB D5Z D5ZB D5N D5NB sulpipe_subadc
XM5 VDDA VSSA O4P O4N O5P O5N VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B
+ D5P D5PB D5Z D5ZB D5N D5NB VBN VBNC VBP VBPC sulpipe_mdac3
* flash on stage 5's residue, latched at the end of its amplify phase
XFL VDDA VSSA O5P O5N VTFP VTFN VTMID CK2 EN F2 F1 F0 sulpipe_flash
* estimated route between stages, 30 fF a stage output (every MDAC's own output wiring is in its
* extraction)
CW1P O1P VSSA 30f
CW1N O1N VSSA 30f
CW2P O2P VSSA 30f
CW2N O2N VSSA 30f
CW3P O3P VSSA 30f
CW3N O3N VSSA 30f
CW4P O4P VSSA 30f
CW4N O4N VSSA 30f
CW5P O5P VSSA 30f
CW5N O5N VSSA 30f
.ends sulpipe_adc
