sulpipe powerdown: supply current with EN low and the clock phases running
* Design review F5, F6: the converter converts for 3 periods (EN high from
* 30 ns to 330 ns), then EN falls and the phases keep running; the figure is
* the mean current of the whole VDDA supply (the IP and the IBIAS source,
* which returns to VDDA) over the last 1 us. Input at mid-scale.
* Prints idd_ua, ibias_pin_ua (current into the IBIAS pin), fastchg_v and
* the raw bits' levels at the end (each within 10% of a rail, F6).
.include converter.inc
* gear, no bypass and trtol 1 here (the converter.inc settings move this bench's figure,
* a mean of ~0.06 uA: at tt bypass=1 gave 0.11 uA, trap 0.071 uA, trtol 7 0.062 uA at
* vddd 1.8 and 1.6 V against 0.0628 and 0.0677 uA; and the run is 1 minute either way)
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
meas tran i_avg avg i(vdda) from=1.4u to=2.4u
let idd_ua = -i_avg*1e6
echo "idd_ua = $&idd_ua"
* current into the pin from the IBIAS source (its mirror part and its 10 Mohm)
meas tran i_ib avg i(vib) from=1.4u to=2.4u
meas tran vdd_avg avg v(vdda) from=1.4u to=2.4u
let ibias_pin_ua = i_ib*1e6
echo "ibias_pin_ua = $&ibias_pin_ua"
meas tran fastchg_v find v(fastchg) at=2.39u
echo "fastchg_v = $&fastchg_v"
meas tran raw_s1h find v(s1h) at=2.39u
echo "raw_s1h_v = $&raw_s1h"
meas tran raw_s1l find v(s1l) at=2.39u
echo "raw_s1l_v = $&raw_s1l"
meas tran raw_s2h find v(s2h) at=2.39u
echo "raw_s2h_v = $&raw_s2h"
meas tran raw_s2l find v(s2l) at=2.39u
echo "raw_s2l_v = $&raw_s2l"
meas tran raw_s3h find v(s3h) at=2.39u
echo "raw_s3h_v = $&raw_s3h"
meas tran raw_s3l find v(s3l) at=2.39u
echo "raw_s3l_v = $&raw_s3l"
meas tran raw_s4h find v(s4h) at=2.39u
echo "raw_s4h_v = $&raw_s4h"
meas tran raw_s4l find v(s4l) at=2.39u
echo "raw_s4l_v = $&raw_s4l"
meas tran raw_s5h find v(s5h) at=2.39u
echo "raw_s5h_v = $&raw_s5h"
meas tran raw_s5l find v(s5l) at=2.39u
echo "raw_s5l_v = $&raw_s5l"
meas tran raw_f2 find v(f2) at=2.39u
echo "raw_f2_v = $&raw_f2"
meas tran raw_f1 find v(f1) at=2.39u
echo "raw_f1_v = $&raw_f1"
meas tran raw_f0 find v(f0) at=2.39u
echo "raw_f0_v = $&raw_f0"
* worst distance of a raw bit from its nearer rail, in % of VDDA (F6: <= 10)
let raw_off_rail_pct = 0
let lvl = raw_s1h/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_s1l/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_s2h/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_s2l/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_s3h/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_s3l/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_s4h/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_s4l/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_s5h/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_s5l/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_f2/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_f1/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
let lvl = raw_f0/vdd_avg
let off = 100*lvl
if lvl > 0.5
  let off = 100*(1 - lvl)
end
if off > raw_off_rail_pct
  let raw_off_rail_pct = off
end
echo "raw_off_rail_pct = $&raw_off_rail_pct"
.endc
.end
