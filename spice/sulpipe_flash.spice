* sulpipe_flash: 2-bit back-end flash, three comparators on stage 5's residue
*   F2 = (INP-INN > VTFP-VTFN = +Vref/2): REFP = VTFP,  REFN = VTFN
*   F1 = (INP-INN > 0):                   REFP = VTMID, REFN = VTMID
*   F0 = (INP-INN > VTFN-VTFP = -Vref/2): REFP = VTFN,  REFN = VTFP
* Thermometer code: the flash value is F2 + F1 + F0 (0..3). CLK is CK2 (the flash resolves at the
* end of stage 5's amplify phase); EN low forces F2 = F1 = F0 = 0.
.include sulpipe_cmp.spice

.subckt sulpipe_flash VDDA VSSA INP INN VTFP VTFN VTMID CLK EN F2 F1 F0
XC2  VDDA VSSA INP INN VTFP  VTFN  CLK EN F2 F2N sulpipe_cmp
XC1  VDDA VSSA INP INN VTMID VTMID CLK EN F1 F1N sulpipe_cmp
XC0  VDDA VSSA INP INN VTFN  VTFP  CLK EN F0 F0N sulpipe_cmp
.ends sulpipe_flash
