* sulpipe_subadc: 1.5-bit sub-ADC, two comparators at +-Vref/4 and the DAC decoder
*   H = (INP-INN > VTHP-VTHN = +Vref/4): REFP = VTHP, REFN = VTHN
*   L = (INP-INN > VTHN-VTHP = -Vref/4): REFP = VTHN, REFN = VTHP
* The comparators latch on CLK rising (the end of the stage's sampling phase) and hold H, L for a
* period; the decoder turns them into DAC switch drives, closed only while PA is high.
* The complementary outputs of the comparators are left unused (HN, LN), each loaded by its own
* output inverter only, as the true ones are by the decoder.
.include sulpipe_cmp.spice
.include sulpipe_dacdec.spice

.subckt sulpipe_subadc VDDA VSSA INP INN VTHP VTHN CLK EN PA H L DP DPB DZ DZB DN DNB
XCH  VDDA VSSA INP INN VTHP VTHN CLK EN H HN sulpipe_cmp
XCL  VDDA VSSA INP INN VTHN VTHP CLK EN L LN sulpipe_cmp
XDEC VDDA VSSA H L PA DP DPB DZ DZB DN DNB sulpipe_dacdec
.ends sulpipe_subadc
