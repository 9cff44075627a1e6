# sulpipe design description

sulpipe is a 7-bit, 10 MS/s pipelined ADC hard IP on SKY130 for a power-management chip: it digitises a
DC-DC converter's sensed output voltage and inductor current, sleeps between bursts and gives a valid code
within 2 us of waking. This page says how the design meets the sulpipe specification: levels, timing,
blocks, the error budget and what checks each part. The specification's limits are binding and locked
(`signoff/sulpipe.limits.toml`); the budgets below are the design's own targets, set with margin under them.
Faults found by the design review are cited as F1 to F12, R2-1 to R4-5; `doc/design_review.rst` gives each
one's test or run and its state.

## 1. Signal levels

- VDDA 1.7 to 1.9 V, -40 to 125 C. The logic runs on VDDD (corner parameter `vddd`, 1.6 to 1.95 V); PHI1,
  PHI2 and EN arrive at VDDD swing, and the analog side works at any pairing of the two supplies (F12).
- References from the bench: VREFP = 1.15 V, VREFN = 0.65 V, VCM = 0.9 V, each through 50 ohm.
  Vref = VREFP - VREFN = 0.5 V; full scale is VINP - VINN = +-Vref (1 V peak-to-peak differential, 0.9 +- 0.25 V
  on each input); LSB = 1 V / 128 = 7.81 mV. Steady current drawn from VREFP and VREFN shrinks Vref at the
  pins and is a gain error of the whole converter, 64 dVref / Vref LSB at full scale (F1).
- Input: VINP, VINN each through 100 ohm. IBIAS: 20 uA into the pin from a source returned to VDDA
  (10 Mohm in parallel with 1 pF). While EN is low the IP parks IBIAS at VDDA with its diode disconnected,
  so the source's mirror carries nothing (F5).
- Ideal code = clip(floor(64 vin / Vref) + 64, 0, 127), vin the source's voltage at the stage-1 sampling
  instant and Vref the source's 0.5 V. DOUT is offset binary: 0 is -FS, 127 is +FS.

## 2. Timing

- Period 100 ns. PHI1 high 0 to 45 ns, PHI2 high 50 to 95 ns, 0.5 ns edges, 5 ns gaps.
- Odd stages sample on phase 1 and amplify on phase 2; stages 2 and 4 the other way round.
- The sampling instant is the falling edge of the early phase (P1E, P2E), about 1 ns ahead of its phase
  (bottom-plate sampling: the top-plate switch opens first).
- The amplify phase settles the residue to 2^-11 (7.6 time constants after slewing) in 40 ns (F10).
- A stage's sub-ADC comparators latch once its sampling phase has ended: CK1 rises after P1E has fallen
  (stages 1, 3, 5), CK2 after P2E (stages 2, 4 and the flash, which resolves stage 5's residue at the end of
  its amplify phase). CK is delayed behind the early phase in the clock generator, so that the comparators'
  kick reaches the stage input only once the top-plate switches are open (R3-1). An SR latch holds each
  decision for a whole period; the DAC switches close once it is decoded.
- The strobe has a window (R5-1). Its first side is the R3-1 delay above (rows `clk_strobe_delay_1`, `_2`:
  at least 0.5 ns after P*E falls). Its second side: the comparators of stage k+1 must have decided before
  P(k+1) falls, because stage k then opens its amplify switches and its residue, their input, collapses (in
  the stage-1 core at slow_hot it jumps about 18 % within 0.3 ns). The clock generator delays P's falling
  edge alone (a weak pfet in the first inverter of each phase driver's taper: P rises as before), so the
  amplify phase keeps its length and the other phase's early phase still rises at least 2 ns after P falls
  (row `clk_nonoverlap`). The second side is set from a measured need: `strobe` finds the least time between
  a comparator's clock and its input crossing from 25 mV past the threshold to 25 mV the other side (RSD
  absorbs 125 mV of threshold error, of which the threshold budget books 100 mV) that still decides right,
  `t_need_ns`, on the drawn comparator (`signoff/cmp.toml`), held at 0.4 ns or less (row `strobe_need`;
  0.20 to 0.35 ns over the corners, 0.1 to 0.2 ns on the schematic); the clock generator must then give at least
  0.9 ns from CK rising to the first opening of P's switches (P at 90 % falling or PB at 10 % rising: rows
  `clk_strobe_hold_1`, `_2`), the need and 0.5 ns for the skew between CK and P along the clock spine, which
  the macro draws. The same bench runs a sub-ADC on the clock generator's own CK2 with its input collapsing
  as P2 falls, and counts its wrong decisions (row `strobe_subadc_wrong`: none in 38 periods).
- While EN is low every SR latch is forced to a known state (F6), every switch is open (true phases low,
  complements high) and CK1, CK2 are low.
- The logic registers odd-stage bits on PHI1 rising and even-stage and flash bits on PHI2 rising, each at
  least 50 ns after the decision it takes. Latency by edges (F3): the sample taken at the P1E falling edge
  in period n appears on DOUT at the PHI1 rising edge that starts period n + 4.

## 3. Blocks and ports

One block a file under `spice/`, the subcircuit named as its file. The leaf blocks are the cells of
`signoff/sulpipe.toml`; the levels above them are included by the decks, so that a drawn leaf's extraction
is what every converter bench simulates.

| block | kind | ports (subcircuit order) | job |
|---|---|---|---|
| `sulpipe_mdac1` | leaf, drawn | VDDA VSSA VINP VINN VOUTP VOUTN VREFP VREFN VCM PS PSB PSE PSEB PA PAB DP DPB DZ DZB DN DNB VBN VBNC VBP VBPC | stage-1 core: opamp `sulpipe_ota1`, its switches, Cs = Cf array; flip-around, bottom-plate sampled |
| `sulpipe_mdac2` | leaf, drawn | as mdac1 | stage 2: capacitors and first-stage current half of stage 1; switches sized for settling |
| `sulpipe_mdac3` | leaf, drawn | as mdac1 | stages 3 to 5: stage 2's capacitors and first stage scaled by a half |
| `sulpipe_cmp` | leaf | VDDA VSSA INP INN REFP REFN CLK EN OUTP OUTN | StrongARM with a reference pair; NAND SR latch holds through reset, forced while EN is low |
| `sulpipe_dacdec` | leaf | VDDA VSSA H L PA DP DPB DZ DZB DN DNB | H, L to DAC switch drives, closed only in PA |
| `sulpipe_clkgen` | leaf | VDDA VSSA PHI1 PHI2 EN P1 P1B P1E P1EB P2 P2B P2E P2EB CK1 CK2 | receivers, early phases, comparator clocks; all switches open while EN is low |
| `sulpipe_bias` | leaf | VDDA VSSA IBIAS EN FASTCHG VBN VBNC VBP VBPC | mirror; EN low pulls gates to the off rail and parks IBIAS at VDDA; FASTCHG, gated by EN, drives the lines hard |
| `sulpipe_ladder` | leaf | VDDA VSSA VREFP VREFN EN VTFP VTHP VTMID VTHN VTFN | 8 equal res_high_po segments, >= 32 kohm at the low-resistance corner, open while EN is low; taps decoupled |
| `sulpipe_subadc` | level | VDDA VSSA INP INN VTHP VTHN CLK EN PA H L DP DPB DZ DZB DN DNB | two `sulpipe_cmp` at +-Vref/4 and one `sulpipe_dacdec` |
| `sulpipe_flash` | level | VDDA VSSA INP INN VTFP VTFN VTMID CLK EN F2 F1 F0 | three `sulpipe_cmp` at +Vref/2, 0, -Vref/2 |
| `sulpipe_adc` | level, top | VDDA VSSA VINP VINN VREFP VREFN VCM IBIAS PHI1 PHI2 EN FASTCHG S1H S1L ... S5H S5L F2 F1 F0 | the analog converter |
| `sulpipe_digital` | RTL | phi1 phi2 en raw[12:0] -> dout[6:0] oor dvalid fastchg | RSD alignment and correction, OOR, wake sequencer |

Each stage's digit is b = H + L (0, 1, 2); the flash gives 0 to 3; DOUT = sum of b_k 2^(6-k) over k = 1..5
plus the flash, which spans 0 to 127 with no overflow. OOR is high when every stage and the flash saturate
the same way, that is at or beyond an end code (R4-2: at the centre of code 127 every stage already decides
+1 and the flash gives 3).

The wake sequencer (F7, F8): FASTCHG = EN and not done, where done is cleared asynchronously while EN is low
and set at the 4th PHI1 rising edge after EN; DVALID is cleared asynchronously by EN low and rises after a
count set from the slowest corner's measured wake-up, with margin. While EN is low the logic's clocks are
gated off, all but the EN synchroniser (F5). For d_cosim a bench wrapper gives the logic one input vector
{en, phi2, phi1, raw} and one output vector (F4).

### Comparator and DAC decoder

`sulpipe_cmp` is a StrongARM latch with a reference pair. OUTP is high when INP - INN > REFP - REFN,
that is INP + REFN > INN + REFP: side A carries the INP and REFN devices, side B the INN and REFP
devices, both on one tail. CLK low resets (every StrongARM node precharged to VDDA), CLK high evaluates;
the winning side's output (SAN for side A) falls, and a NAND SR latch takes it and holds it through the
whole reset phase, so OUTP and OUTN are static full-swing levels for a whole period. While EN is low the
internal clock CKI = CLK & EN is held low (tail off, every StrongARM node at VDDA, no static current) and
the SR latch is forced to QN = 1, QP = 0, so OUTP = 0 and OUTN = 1 whatever state the latch started in
(F6). CLK comes from the clock generator at VDDA swing; EN may come straight from the pin at VDDD swing
(F12): with EN at 1.6 V and at 1.95 V, at fast_hot (VDDA 1.9 V) and slow_cold (1.7 V), decisions, EN-low
state and currents moved by at most 0.02 uA / 15 ps (a copy of bench `cmp_speed` with EN at {vddd}).

- Offset. The offset is dVt(INP) + dVt(REFN) - dVt(INN) - dVt(REFP), that is 2 sigma(Vt) of one input
  device. At W x L = 4 x 0.5 = 2 um^2, sigma(Vt) is ~2.4 mV by the kit's vth0 slope (3.36 mV um); the
  measured offset sigma is 6.8 mV at tt, against a budget of 13.3 mV
  (3 sigma <= 40 mV). W x L = 4 x 1 gave 4.7 mV but kicked a 7.5 kohm / 1 pF ladder tap by 11.4 mV
  instead of 6.7 mV: the smaller pair halves the kickback on the shared taps for offset margin that is not
  needed. The devices are regular-Vt for matching (the lvt slope is 5.5 mV um). The cross-coupled pairs
  are L = 0.3 for their Vt mismatch (~4 mV, divided by the input pair's integration gain).
- Hysteresis. A NAND gate's input capacitance depends on its state (channel on or off, Miller), and the SR
  latch's two NANDs sit in opposite states: hung directly on SAN and SAP they made a state-dependent load,
  and the first tt run resolved a 1 mV overdrive towards the previous decision (doc/failures.md,
  "Comparator: hysteresis"). Two equal inverters, both in the same state during reset, now load SAN and SAP
  identically. Wn > Wp puts their threshold low, so the common-mode droop of SAN and SAP early in
  evaluation does not trip both: at slow_cold, 1 mV overdrive, the losing side droops to 0.79 V and its
  inverter's output stays below 10 mV.
- Leakage. The static gates' pfets are L = 0.25: pfet_01v8 at L = 0.15 leaks ~180 nA/um at fast_hot
  (Vgs = 0, Vds = 1.9 V), at L = 0.25 ~0.04 nA/um; with L = 0.15 the cell drew 1.25 uA with EN low at
  fast_hot, now ~3 nA (bench `cmp_speed`; doc/failures.md, "Comparator: 1.25 uA in power-down at
  fast_hot"). The reset pfets stay at L = 0.15: they are on in power-down.
- Measured (bench `cmp_speed`, nominal devices): a 1 mV overdrive is decided (CLK 50 % to OUTP/OUTN 50 %)
  in 1.25 ns at tt, 1.81 ns at slow_cold and 1.53 ns at slow_hot; supply current at 10 MHz 2.0 uA (tt);
  offset sigma ~7 mV (bench `offset`, 40 samples).

`sulpipe_dacdec` turns a stage's H, L into its DAC switch drives, each closed only while PA is high. Each
drive line goes to one device type of the stage's DAC transmission gates on both halves; stage 1's are
the largest, estimated at ~20 fF a line (two lvt/p gates of a few um each, ~2 x 6 fF, plus ~8 fF of
wiring; an estimate from before the MDAC switches were sized). The output inverters (2 um nfet, 4 um pfet) are
sized for it: with 20 fF on every line, PA rising (0.2 ns edge) to the active drive and its complement
crossing mid-rail takes at most 0.40 ns at slow_hot and 0.30 ns at tt (development bench subadc_chk,
`sulpipe_subadc` with H, L from its comparators). Its pfets are L = 0.25 throughout for the same leakage
(single-device off-current runs at fast_hot), against the whole converter's 3 uA power-down budget; with
EN low, one `sulpipe_subadc` and one `sulpipe_flash` together drew 25 nA at fast_hot.

### Clock generator

`sulpipe_clkgen` makes every phase at VDDA swing from PHI1, PHI2 and EN at VDDD swing (1.6 to 1.95 V).

- Early phases P1E/P1EB, P2E/P2EB drive the top-plate switches (PHIx & EN, buffered); P1/P1B, P2/P2B
  drive the input and feedback switches and are the early phase delayed ~1 ns by two L = 1 inverters, so
  the top plate opens first (bottom-plate sampling).
- CK1 (CK2) is low from the rise of its phase (the comparators reset while the stage samples) and high from
  a delay after P1E (P2E) has fallen, so the comparators' kickback on the stage input comes after the top
  plates have opened (R3-1). The delay must end well before P1 (P2) falls, because the next stage's
  comparators read a residue that holds only while the stage before still amplifies: with CKx 1.38 ns after
  PxE at tt (later than Px), the ramp at tt gave 8 LSB (doc/failures.md, "Clock generator: comparator
  clock delayed past the end of the residue"). With the delay inverters at L = 0.55, bench `clkgen`
  (50 % points, the loads measured on the final extractions below) gives CKx rising 0.67 to 0.69 ns after
  PxE at tt, 0.56 to 0.59 ns at fast_hot, 0.86 to 0.89 ns at slow_cold and 0.85 to 0.88 ns at slow_hot,
  and Px's switches starting to open 0.93 to 1.72 ns after that (rows `clk_strobe_hold_1`, `_2`; 0.934
  and 0.969 ns at fast_hot, 34 and 69 ps of margin; `signoff sim signoff/sulpipe.toml clkgen` at the four
  corners on the loads of commit f37d15a); CKx rises 5.05 to 5.4 ns before the amplify phase (4.96 ns at slow_cold with
  0.3x of the loads), against a 1 mV decision of 3.2 ns (slow_cold, drawn comparator).
- Px and PxB come from two branches of one slow node with matched delay (three and two inversions, the
  two-inversion branch's first stage sized as slow as the other's two), so that PxB starts to rise within
  20 ps of Px starting to fall: both halves of each switch open together, and the window's second side is
  not spent on PxB leading Px (90 ps at fast_hot from one shared node).
- The comparator-clock gates take an enable, enbd, that lags EN on both edges (an L = 1 inverter). With
  ENB itself in the gate, CK1 pulsed to 0.72 to 0.94 V when EN rose in phase 1 (bench `clkgen`, every
  corner); now the peak is < 5 uV (doc/failures.md, "Clock generator: a CK1 pulse when EN rises in
  phase 1").
- Receivers: each VDDD input meets a NAND with the VDDA-level EN first, and the pfets that the VDDD inputs
  drive are long (L = 0.5 to 1), so that a 1.6 V high under a 1.9 V VDDA (0.3 V of Vsg) leaks little
  (F12). While EN is low the NANDs hold their outputs high whatever PHI1 and PHI2 do, so the running
  phases charge no VDDA node.
- Every pfet is L >= 0.25, none L = 0.15: at fast_hot (ff, 125 C) an off pfet_01v8 of L = 0.15 leaks
  ~190 nA/um against ~0.03 nA/um at L = 0.25, and in power-down half the pfets here are off
  (doc/failures.md, "Clock generator: 9.4 uA in power-down at fast_hot").
- Loads: bench `phase_load` drives the converter's phase nets (the clock generator taken out) with ideal
  sources and reads the charge that each net takes over its full 0-to-VDDA edge, divided by VDDA, on the
  drawn blocks' extractions. At slow_cold (cap high), commit f37d15a, with stages 2 to 5's switches sized
  for settling: P1 1.44, P1B 1.42, P1E 0.45, P1EB 0.37, P2 0.69, P2B 0.65, P2E 0.26, P2EB 0.21 pF, CK1
  21 fF, CK2 25 fF (falling edges within 5 %); at commit 74381b1, before, P1 2.02, P1B 1.95, P2 1.51,
  P2B 1.33 pF. The macro's clock routes are not in them. `benches/clkgen.sp` takes the measured loads as
  parameters and LOAD_SCALE scales the eight phase nets; every clkgen row is met at the four corners at 1x
  of the final loads, and was met at 0.3x to 1.2x of the loads of 74381b1 when the tapers were re-sized
  (commit 446d142).
- Sizes: the unit inverter is Wn = 0.42, Wp = 0.84 (L = 0.25; FO4 ~50 ps at tt from `make tables`); the
  phase drivers (Wn = 24, Wp = 48) fall in 0.33 ns into the measured 2 pF (16/32 saved 4 uA of 180 and
  cost the window 12 ps); the early-phase drivers are Wn = 8, Wp = 16; the delay cells are L = 1 inverters,
  the weak pfet that delays Px's fall is 0.42/0.38, the CK delay inverters are L = 0.55.
- VDDA current with EN high, loads included (bench `clkgen`): 171 uA at tt on the measured loads (314 uA on
  the old fixed 3.5 / 0.5 / 0.1 pF); the re-sizing itself moved it by +0.1 uA at tt (170.5 before).
- EN-low current (bench `clkgen`, phases running): 1.0 nA at tt, 6.4 nA at fast_hot.

### Bias and ladder

`sulpipe_bias` sets the unit current from IBIAS (20 uA into the pin from a source returned to VDDA) and
hands four lines to every stage: VBN and VBP, the gates of diode-connected unit devices (nfet W = 4 L = 1,
pfet W = 8 L = 1) at 10 uA, and VBNC and VBPC, the gates of the cascodes (W = 4 and W = 8, L = 0.5) that
stack on them. A consumer draws k x 10 uA with k parallel unit devices. The input diode is two unit
devices at 20 uA, the unit's current density, behind a series switch (W = 4) whose drop at 20 uA stays
under 20 mV, inside the source's compliance.

- Power-down (EN low): VBN and VBNC are pulled to VSSA, VBP and VBPC to VDDA, every reference branch is cut,
  and the IBIAS pin is parked at VDDA with its diode disconnected, so that the source's own mirror carries
  nothing (F5).
- FASTCHG (from the logic, already gated by EN there) is gated with EN once more in the block and, while
  high, makes the VBP branch four times stronger at the same current density: three more units of feed
  current and three more unit diodes in parallel. VBP, the most loaded line (~5 pF of opamp pfet gates),
  then slews four times faster after a wake and keeps its value, so the opamps' pfet loads never outweigh
  their input pairs. A first cut that added feed current alone set VBP at four times the unit current
  while FASTCHG was high, and latched the opamps' common mode (doc/failures.md, "Converter: stage 1's
  common mode latched at 0 V after a wake").
- The feeders of VBP, VBNC and VBPC are not cascoded: a cascoded feeder biased from another derived line
  could hold both lines off at start-up; with L = 1 the VDS difference costs a few % of the unit current.

`sulpipe_ladder` is eight equal res_high_po segments from VREFP to VREFN, tapped for the stage thresholds
(VTHP, VTHN: +-Vref/8 about VCM, a differential +-Vref/4) and the flash references (VTFP, VTMID, VTFN).

- Size (F1): the ladder's steady current flows through the 50 ohm VREFP and VREFN sources and shrinks Vref
  at the pins for every stage at once, 64 dVref / Vref LSB at full scale. The budget allows <= 16 uA
  (>= 32 kohm at the low-resistance corner; section Budgets). Each segment is w = 0.35, l = 6 um of
  res_high_po, about 6.6 kohm at tt (a 10 um piece measured 10.9 kohm at tt, 27 C), so the ladder is
  ~53 kohm and draws ~9.4 uA at tt; the 32 kohm floor leaves 40% for the low corner. Segments are
  separate instances so that they mismatch apart.
- EN low opens the ladder at its VREFN end (no current in power-down; the ladder then floats up to VREFP).
  The nfet switch at 0.65 V (Vgs >= 1.05 V at 1.7 V) of ~100 ohm adds 0.2% to the 53 kohm: the tap
  differences shrink by 0.2% and the taps move ~1 mV, well inside the RSD tolerance of Vref/4. A pfet
  switch at the VREFP end, tried first, had a Vsg of only 1.15 V and opened the ladder at slow_cold
  (doc/failures.md, "Ladder: taps collapse at slow_cold").
- Each tap is decoupled by a 2 pF MIM capacitor (32 x 32 um): six comparators kick VTHP and VTHN together
  on CK1, and with 0.8 pF they dipped ~40 mV at tt (doc/failures.md, "Ladder: kickback of six
  comparators"). After EN rises the taps settle in ~20 x 10 kohm x 2 pF.

### Opamps

`sulpipe_ota1`, `sulpipe_ota2` and `sulpipe_ota3` are one fully differential two-stage Miller opamp with a
continuous-time CMFB, scaled to their stage: opamp 1 (the specification's opamp) drives stage 2's input,
0.59 pF a side at its worst corner (its sampling network and switches, its comparators and the route;
bench `stage_load`, budget 0.6 pF), and mdac1's own output wiring (~0.13 pF); opamp 2 has half of opamp 1's currents, Miller
capacitor and load (mdac3's sampling network and comparators); opamp 3 (stages 3 to 5) has half of opamp
2's first stage, but the same load as opamp 2 (a stage-3-sized input, 0.34 pF at its worst, budget
0.35 pF, section Budgets), so its second stage keeps 40 uA a side and its Miller capacitor 0.2 pF. OUTP - OUTN = +A (INP - INN); the inputs sit at VCM (0.9 V) and the CMFB holds the
output common mode at VCM.

- Stage 1: nfet pair M1/M2 on the tail MT (VBN units); loads are fixed pfet sources M3/M4 (VBP units;
  none in opamp 3) in parallel with the CMFB-controlled pfets M3C/M4C (gate CMFB). Stage 2: nfet common
  source M5/M6 (gates X1/X2) with pfet sources M7/M8 (VBP units). Miller: CC1/CC2 (MIM) in series with the
  nulling resistors RZ1/RZ2, from X1/X2 to OUTP/OUTN.
- CMFB: resistors (with capacitors across them) average OUTP and OUTN at VCMS; the nfet pair M9/M10
  (resistor-degenerated, a tail each) compares VCMS with VCM; M9's drain is the pfet diode M11 (node
  CMFB), which M3C/M4C mirror. Output CM up -> I(M11) up -> CMFB down -> M3C/M4C push X1/X2 up -> M5/M6
  pull OUTP/OUTN down. An nfet difference-difference sense was tried first: at slow_cold its pairs steer
  fully at +-0.2 V a side, the CM loop loses its gain and the CM runs away (doc/failures.md, "Opamp:
  common-mode runaway at slow_cold"). The degeneration sets the CM loop gain, and so its phase margin
  (doc/failures.md, "Opamp 3: CM phase margin 55 degrees").
- The CM loop's phase margin is that of its return ratio at M9's gate: the node VCMS split between the
  sense network and that gate (python/sulpipe/loopbreak.py), Middlebrook's voltage and current injection
  there, and the angle between T(fc) and -1 at its single unity crossing (python/sulpipe/loopgain.py).
  Bench `cm_loop` measures it on each drawn MDAC in its stage, in amplify with the next stage's extraction
  as its load (row cm_loop_phase_margin, the specification's 55 degrees); bench `ota` on its lumped
  network (rows ota_cm_phase_margin and ota_cm_phase_margin_budget). In amplify the summing nodes float,
  so the output CM also returns to the opamp's inputs through Cf: T is negative at low frequency (phase
  about 180 deg at 1 kHz, 24 to 31 dB), which is why the margin is read against -1 at fc and not from
  T's phase at low frequency.
- The sense network, RS a side with CS across it into VCMS, which also carries M9's gate and ~20 fF of
  drawn wiring (C_VCMS), is a pole and a zero (CS1 + CS2 + C_VCMS) / (CS1 + CS2) apart, the nearer
  the larger CS. Opamp 3's CS of 72 fF (6 x 6 um MIM) puts the pair under its CM crossover (12.4 MHz at
  fast_hot, bench `cm_loop`); with 24.5 fF it sat on it (doc/failures.md, "Opamp 3: the CM loop in its
  drawn stage"). Opamps 1 and 2 keep 50 and 32 fF, at CM crossovers of 5.0 and 9.5 MHz there.
- 10 uA a side of the stage-1 load is CMFB-controlled (the rest, if any, fixed at VBP), which keeps the CM
  loop crossover (~A_err gm3c / 2 pi CC) below the pole at the CMFB node (gm11 / C_CMFB). Mirrors use the
  bias units' finger widths (pfet 8 um, nfet 4 um): narrow pfet fingers carry more current per um in this
  kit (doc/failures.md, "Opamp 3: the CMFB lost control of the first stage").
- Currents come only from VBN and VBP (units: nfet W = 4 L = 1 at VBN, pfet W = 8 L = 1 at VBP, 10 uA
  each); with VBN at VSSA and VBP at VDDA every branch is off. VBNC and VBPC are not used (headroom at
  1.7 V, -40 C: the outputs swing 0.6 to 1.2 V). Currents at tt: opamp 1 tail 80 uA, second stage
  2 x 80 uA, CMFB 20 uA, 260 uA in all (251 uA in the `ota` bench); opamp 2 40, 2 x 40, 20, 140 uA; opamp 3 20, 2 x 40, 20, 120 uA.
  Opamps 2 and 3 had their second stages at 80 uA a side while stages 3 to 5's sampling switches loaded
  them with 0.92 pF a side; with those switches sized for settling (section MDACs) they are designed for
  the 0.35 pF budget of the next stage's input and ~0.13 pF of their own output wiring (131 and 115 fF in
  the extractions of mdac2 and mdac3). The small-signal loop alone would take 30 uA a side (65 degrees at
  fast_hot), but each amplify starts from the reset's output CM (~0.7 V, VGS5), so the rising output slews
  ~0.4 V on M7's current: at 30 uA the drawn MDAC's full-scale step overshot 12 % (doc/failures.md,
  "Opamps 2 and 3: a 30 uA second stage overshot the drawn MDAC's full-scale step"); at 40 uA the
  extracted steps overshoot 3.7 and 3.0 % at fast_hot into the measured 0.34 pF. The nulling resistors
  (RZ l 22 and 26) put the zero near the output pole at that load.
- Resets, while the stage samples (RST/RSTB, the MDAC's PS/PSB). X1 to OUTP and X2 to OUTN make M5/M6
  diodes at the M7/M8 current, so X1/X2 start every amplify at their operating level (~0.75 V) and the
  outputs within ~0.15 V of VCM. Without it the output CM was free while sampling; after a wake it started
  an amplify low, pulled the summing nodes down through Cf, the tail left saturation and the common mode
  latched at 0 V (doc/failures.md, "Converter: stage 1's common mode latched at 0 V after a wake"). The
  devices are small: the node carries only the difference of the first-stage currents. X1 to X2 makes the
  first stage's outputs start every amplify from the same, balanced state: left floating while the inputs
  are clamped to VCM, X1 - X2 keeps the last residue's state for ~100 ns (r_o1 x CC), and M1/M2's
  gate-drain capacitance turns that memory into a residue error of a few mV (doc/failures.md, "MDAC:
  residue memory and unequal slopes").
- Opamp 1's second stage (2 x 80 uA, M5/M6 W 16 L 0.5, CC 1.06 pF, RZ l 5.0) is sized on the budget's
  0.6 pF: 2 x 60 uA met the `ota` bench's phase margin but overshot 23% in its MDAC (doc/failures.md,
  "Opamp 1: 2 x 60 uA second stage overshot 23% in its MDAC"). On stage 2's input as measured before its gates went to 5/10 (0.57 pF)
  RZ l 5.5 left the `ota` bench's settling at 0.049% at slow_hot, against the 0.05% row: l 5.0 gives
  0.035% there and 68.7 degrees at fast_hot (l 4.5: 0.023%, 67 degrees). Opamp 1 alone has CN1/CN2, MIM
  capacitors from each input to the opposite first-stage output (SP to X1, SN to X2), just under the
  input pair's gate-drain overlap: they cancel the charge that the overlap takes from the summing node
  through the second stage's finite gain, 0.19% of stage 1's residue gain at fast_hot (section 4).
- Offset: opamp 1's input pair (48 um^2) has a pair Avt of 6.45 mV um, from a 30-sample mismatch run of
  a W = 8 L = 1 pair, so ~0.93 mV sigma is expected; the whole opamp measured 0.89 mV sigma in
  `benches/ota.sp`, 30 samples at tt. Opamp 2 (24 um^2) measured 1.42 mV and opamp 3 (12 um^2) 2.0 mV
  sigma in the same bench.
- The gm/ID and gm/gds figures beside the devices come from ngspice DC sweeps of single devices (W = 4
  nfet, W = 8 pfet) at tt, slow_hot, slow_cold and fast_hot, VDS = 0.5 V, run by hand in a development deck
  not kept in the project; `make tables` gives the same kind of table at VDS = VDDA/2.

### MDACs

`sulpipe_mdac1`, `sulpipe_mdac2` and `sulpipe_mdac3` are one fully differential flip-around 1.5-bit MDAC,
bottom-plate sampled: VOUTP - VOUTN = 2 (VINP - VINN) - D Vref, D in {-1, 0, +1}. Cs = Cf is 4 units of
~50 fF a side in stage 1 (200 fF), 2 in stage 2 (100 fF) and 1 in stages 3 to 5 (50 fF), separate unit
instances of `sky130_fd_pr__cap_mim_m3_1` w = 5 l = 5 with the top plate on the summing node; stage 2's
capacitors and opamp first-stage currents are half of stage 1's, and stages 3 to 5 half of stage 2's;
the switches of stages 2 to 5 and their opamps' second stages are sized for settling (below, and section Opamps).

- Sample (PS high): the bottom plates of Cs and Cf track VINP (P side) and VINN (N side); PSE (falling ~1 ns
  before PS) ties the summing nodes SP, SN to VCM, so the sample is taken when PSE opens; the opamp
  outputs are shorted together (reset), so each amplify starts at 0.
- Amplify (PA high): the Cf bottom plates go to the outputs of their own side, the Cs bottom plates to the
  DAC level: DP: Cs_P -> VREFP, Cs_N -> VREFN; DN: Cs_P -> VREFN, Cs_N -> VREFP; DZ: both to VCM
  (DP, DZ, DN already gated with PA by `sulpipe_dacdec`, at most one high). SP, on the capacitors that
  sampled VINP, drives the opamp's INN, which pulls VOUTP down: negative feedback.
- Switches are transmission gates, nfet_01v8_lvt (L = 0.35) with pfet_01v8 (L = 0.15) in stage 1. At
  slow_cold (1.7 V, -40 C) a gate has a weak spot near 1.0 V where neither device is far on. An ngspice DC
  sweep of a gate alone (a development deck not kept in the project, 5 mV steps) put nlvt W = 170 / pfet
  W = 340 at ~470 ohm at its peak near 1.02 V (462 ohm with the drawn 17 fingers of 10/20 um, 10 mV
  steps, on the `combined` models that the benches simulate) (W = 150/300 gave 533 ohm there: doc/failures.md, "MDAC:
  input switch 533 ohm at slow_cold"), under 200 ohm below 0.95 V and above 1.1 V. Stage 1 tracks the
  converter's input, so its switches follow the tracking budget (<= 500 ohm on Cs + Cf at slow_cold).
- Stages 2 to 5 sample a residue that is settled and held at their sampling instant, so their switches
  are sized for settling with the opamp that drives them. Their pfets are pfet_01v8_lvt (L = 0.35), which
  removes the weak spot: a 10/20 gate measured 1.35 mS at its worst (0.95 V) over 0.65 to 1.15 V at
  slow_cold (1.45 mS at 0.9 V), against 0.13 mS with pfet_01v8 (a development DC run of single devices at
  1 mV, not kept in the project). The RC of the whole sampling loop (the two input gates of a side in
  parallel, then the summing-node gate) on Cs + Cf stays under a third of the driving opamp's shortest
  1 / (2 pi f_c) in the ota bench, so the opamp's remaining settling error grows by at most ~1.5x
  (tau / (tau - RC)): stage 2 0.85 ns (5/10 input gates at 1603 ohm, 3/6 summing-node gates at 2681 ohm,
  Cs + Cf 0.245 pF at slow_cold) against 0.92 ns of opamp 1's 2.76 ns; stages 3 to 5 0.46 ns (2.4/4.8 at
  3555 ohm, 4/8 at 1947 ohm, 0.123 pF) against 0.56 ns of opamp 2's 1.68 ns (ota bench on the measured
  loads; each R_on from a DC run of that gate size at slow_cold, 10 mV steps, a development deck not kept
  in the project). The input gates are no wider because their channels are the previous stage's load: at
  6/12 and 3/6 the inputs read 615 and 350 fF a side at slow_hot (bench `stage_load`), at or over the
  budgets of section 5 (0.6 and 0.35 pF). Stage 2's summing-node gates take the sample when they open:
  their channel charge's mismatch is a random offset in what the stage holds, so they are as small as the
  third of tau allows, and stage 2's input gates (5/10 rather than 4/8) leave that room; a VSSA met2 line
  shields SP's gate bus at the opamp's input pair from the PSE bus (without it PSE coupled 0.072 fF more
  onto SP than onto SN). What stage 2 holds against stage 1's residue is the row `stage2_hold` (section
  7; doc/failures.md, "Stage 2's held sample: 0.106 % from stage 1's residue in 10 mismatch samples").
  The feedback and DAC gates (8/16 in stage 2, 4/8 in stages 3 to 5) put the feedback network's pole
  ((R_A + R_D) Cf / 2, 0.12 and 0.13 ns) 2.5 and 4.5 degrees below the loop crossover; the output reset is 2/4. Each device's
  comment in the netlist gives its worst R_on. Each stage's load, the next stage's input as the converter
  connects it (bench `stage_load`: the extracted MDAC and its sub-ADC's two extracted comparators while
  it samples, PS and PSE high, and the 30 fF route; a differential AC drive about 0.65, 0.9 and 1.15 V a
  side, the largest of the three), is given by corner in section 5 and in the datasheet.
- Wiring: until a stage is drawn, its schematic carries 20 fF estimates on the summing nodes and the opamp
  outputs; the top level adds 30 fF of route on each stage output. Stage 1 is drawn (section 6) and has
  no estimates of its own.

## 4. Error budget

The budget follows the reference paper 'Pipelined ADC design requirements' (Kledrowetz), sections 2.2 to
2.4: finite opamp gain (eq. 7, 1/(A beta) below a quarter LSB of the resolution behind the stage), opamp
bandwidth from the settling equation (eq. 8), and Cs/Cf matching by unit area. `make budget`
(`python/sulpipe/budget.py`, on the gm/ID tables of `make tables`) prints it with the sizes it implies;
its sections are:

1. finite opamp gain: Cs = Cf = 4 units of 50 fF a side, beta ~0.42 with 20% parasitic, eq. 7 asks
   55.8 dB; the 0.11% share asks 66.8 dB (budget >= 66 dB, limit 60 dB);
2. bandwidth: 7.6 time constants in 35 ns (40 ns less 5 ns of slewing), f_u >= 83 MHz at slow_hot;
3. capacitor matching: 0.094% a unit, 0.066% on Cs/Cf, 0.10% gain error at 3 sigma; kT/C 0.10 mV rms;
4. residue gain error of stage 1: gain 0.11 + settling 0.05 + mismatch 0.05 + extraction 0.10 = 0.31%
   against the 0.5% limit;
5. opamp sizes implied (the drawn opamp is larger: offset, not gm, sets its input pair);
6. thresholds: comparator offset 40 + ladder 5 + 1 ns skew 15.7 + kickback 10 + noise 2 + opamp offset 8
   = 80.7 mV against the RSD tolerance of Vref/4 = 125 mV;
7. static error at the input: Vref shrink 0.2 + residue gain 0.20 + stage-1 opamp offset 0.42 = 0.82 LSB
   (the ramp row, codes within 1 LSB, is what binds);
8. tracking: 124 ps allowed, 311 ohm of switch and source on Cs + Cf (transmission gate <= 500 ohm).

Stage 1's residue gain against item 4 (design review R6-8), broken down at fast_hot on the drawn core.
The row `mdac1_residue_gain` read 1.99209 there (0.396% low) on commit ee5ab1c, into 1.71 pF a side, mismatch
off (`signoff sim signoff/mdac1.toml mdac1_residue --corner fast_hot`, Magic's extraction). Each share
below comes from a run of that bench on ee5ab1c's circuit: settling from the same deck with every stimulus
time doubled (200 ns periods, 90 ns of amplify, read 0.5 ns before PA falls); the extraction from
`--schematic` against the extraction, both with the doubled period; the finite gain from the summing nodes'
difference v(SP) - v(SN), read with the residue and fitted against the input and the output in the same
runs. The network itself is exact: the schematic with a one-pole ideal opamp (gain 1e5) in place of
`sulpipe_ota1` reads 2.00004.

| share | from | % of 2 |
|---|---|---|
| settling (extracted, 100 ns against 200 ns periods: 1.99209 against 1.99445) | the read at 94.5 ns still on the step's tail; the `ota` bench, with no reset and an ideal network, left 0.0016% | 0.118 |
| extraction (settled: schematic 1.99477, extraction 1.99445) | wiring on SP/SN (~70 fF more Cp, 3.3 fF SP-X2) | 0.016 |
| finite gain 1/(A beta), schematic settled | A over the residue swing 5030 (74.0 dB) from -d(vSP - vSN)/dVOUT; 1/beta = (Cs + Cf + Cp)/Cf = (364 + 199)/182 = 3.09, Cp the input pair's cgg (199 fF) at cap low | 0.061 |
| finite gain of the second stage through the input pair's gate-drain overlap, Cgd/(Cf A2) | XM2's cgdo 24.5 fF (the kit's overlap, ngspice operating point) hangs SP on X2, which swings VOUT/A2 (A2 = gm6/(gds6 + gds8 + 1/RS) = 1.28 mS/18 uS = 70): a feedback charge of Cgd/A2 in parallel with Cf | 0.192 |
| rest (schematic settled 0.262% against the two gain lines) | | 0.008 |
| mismatch sample | the row runs with mismatch off (0); five samples at fast_hot, extracted: 1.9905 to 1.9932, mean 1.99193, sigma 0.0011 (0.055%) | 0 |
| sum | against the measured 0.396% | 0.396 |

The overrunning share is static: the gate-drain overlap through the second stage's gain, 0.19% alone
against the budget's 0.11% for all of the finite gain. Raising A2 is the weak lever: M5/M6 at L = 1 moved
the settled schematic from 1.99477 to 1.99578 (+0.05%), since M7/M8 and the CM sense resistors load the
output as much as M5/M6 do. The lever taken cancels the charge instead: cross-coupled MIM capacitors
CN1 (SP to X1) and CN2 (SN to X2), 12.2 um^2 each (~22 fF at cap low, just under the 24.5 fF overlap
and its ~3 fF of wiring, so the input never sees a negative capacitance), return through X1 the charge
that Cgd takes through X2. On ee5ab1c's opamp into 1.71 pF (schematic, fast_hot) the settled gain went
from 1.99477 to 1.99825 and the row's read from 1.99522 to 1.99942; into the budget's 0.6 pF, 1.9984.
The row needs 1/(A beta) no larger than the 0.5% of its floor less settling (0.05), mismatch (2 sigma,
0.11) and extraction (0.02): with 1/beta = 3.49 on the extraction, A >= 1060 (60.5 dB) over the residue
swing; the budget's 0.11% share asks A >= 3170 (70.0 dB). Opamp 1 keeps 73.3 dB DC at fast_hot in the
`ota` bench (73.1 dB over the residue swing, extracted, settled).

The same breakdown on the drawn core after the lever and opamp 1's re-sizing, into 0.6 pF a side (fast_hot,
`signoff run signoff/mdac1.toml`, the row 1.99513, 0.244% low): settling 0.133% (1.99513 against 1.99779
with doubled periods), of which the schematic shows 0.010% (1.99795 against 1.99814): the extraction's
lower phase margin (6.8% overshoot against 4.9% on the schematic) leaves the read on a ringing tail; finite
gain 1/(A beta) 0.077% (A 4520 over the swing); the rest of the overlap charge and the extraction 0.034%.
Settling now overruns its 0.05% share, inside the 0.31% total: 9% more CC moves the fast_hot read to
1.99746 (a trial on the extracted netlist), but CC 24 x 24 (+9%) leaves 0.102% in the `ota` bench's
settling at slow_hot, past its 0.05% row; it is left for the next pass with opamp 1's current. On stage
2's measured input (0.59 pF) and with RZ l 5.0 the row reads 1.99455 at fast_hot, 0.27% low (`signoff run
signoff/mdac1.toml` on commit d3310b7), still inside the 0.31% total.

These figures are those printed by `make budget` on 2026-12-23 from tables made by `make tables` the same
day; rerun it for the current ones.

## 5. Budgets

| item | budget | limit it serves |
|---|---|---|
| Opamp gain, every corner | >= 66 dB | 60 dB; gain error 1/(A beta) <= 0.11% with beta ~0.45 |
| Opamp unity-gain bandwidth with its stage's load (stage 1: stage 2's measured 0.59 pF and 0.13 pF of wiring, cap-high) | >= 80 MHz at slow_hot (opamp 1 stands at 73.1 MHz, under it, with the settling row that this figure serves met at 0.032%: the settling row, not the bandwidth, is what the converter needs) | residue settled to 2^-11 in 40 ns (F10) |
| Phase margin, differential loop and CMFB loop, every corner | >= 60 deg on the `ota` bench's networks; the CM loop in its drawn stage (bench `cm_loop`) keeps it in stages 1, 3 and 5, and stage 2 (opamp 2) stands at 57.5 deg at fast_hot, under it | 55 deg |
| Output swing at slow_cold | +-0.3 V a side around 0.9 V | +-0.25 V residue |
| Stage 1 Cs = Cf | 4 units of ~50 fF a side, 36-unit common-centroid array with dummies | ratio sigma 0.07%; kT/C 0.15 mV rms |
| Residue gain error, stage 1: finite gain 0.11 + settling 0.05 + mismatch 0.05 + extraction 0.10 | <= 0.31% | 0.5% |
| Summing-node coupling in the drawn core: N = C(own Cs plate) - C(own Cf plate) - C(other Cs plate) + C(other Cf plate) + 2 [C(other VOUT) - C(own VOUT)] (F11, R4-5); 1 fF of N moves the gain 0.25% | \|N\| <= 0.4 fF, 0.10% | the extraction share |
| Transmission-gate resistance, 0.65 to 1.15 V, slow_cold | <= 500 ohm | tracking error < 0.25 LSB at 5 MHz |
| Comparator offset, 3 sigma | <= 40 mV | 60 mV |
| Threshold error, sum (offset + ladder + 1 ns skew + kickback + noise + opamp offset) | <= 100 mV | RSD tolerance Vref/4 = 125 mV |
| Comparator strobe after the early phase falls (R3-1) | >= 0.5 ns at every corner | no kick sampled |
| Comparator's need before its input may collapse, 25 mV overdrive, drawn comparator (R5-1) | <= 0.4 ns at every corner | decisions on a held residue |
| CK rising to the first opening of P's switches (R5-1) | >= 0.9 ns at every corner: the need and 0.5 ns of CK-to-P skew | decisions on a held residue |
| Non-overlap, P falling to the other early phase rising | >= 2 ns at every corner | no charge shared between phases |
| Each stage's load: the next stage's input while it samples (capacitors, the channels of its on sampling switches, wiring), two comparators, 30 fF of route (R5-6) | at most 0.6 pF a side after stage 1 and 0.35 pF after stages 2 to 4 (before stages 2 to 5's switches were sized for settling: 1.71 and 0.92 pF measured); bench `stage_load`: 592 and 336 fF at their worst (slow_hot), rows stage2_load and stage3_load | the stage rows and the opamp bench, on the worst corner's load (0.59 pF after stage 1, 0.34 pF after stages 2 to 4) |
| What stage 2 holds when its early phase falls, against stage 1's residue (R6-10) | <= 0.05 % of full scale, every sample at every corner | the settling budget, 2^-11 |
| Residue gain of the drawn stage 2, stage 3 alone into its load (R5-6) | within 1% (stage 2), 2% (stage 3) of 2 | 0.32 LSB at the input each |
| Switching imbalance of each MDAC, a net and its complement paired (R5-5) | DAC pairs <= 0.1 fF (0.06 LSB), phase pairs <= 0.3 fF (0.17 LSB) | a code-dependent step RSD cannot absorb; a constant offset |
| Comparator systematic offset, extracted, no mismatch | \|Vos\| <= 2 mV at every corner (a tenth of the random 3 sigma) | the threshold sum |
| Ladder: each tap's coupling to EN and its copies; the two taps of a pair apart (R5-4) | <= 1 fF a tap (~1 mV on 2 pF), <= 0.5 fF a pair | the ladder's 5 mV share of the threshold sum |
| Bias: EN, FASTCHG and copies onto each line (R5-4) | VBN <= 0.25 fF, VBP <= 1 fF (0.5 mV, 1 % of the unit current), VBNC, VBPC <= 0.15 fF (20 mV of cascode margin) | wake-up, lines within 1 % at 0.6 us |
| Static Vref shrink at the pins: ladder <= 16 uA through 2 x 50 ohm (F1) | <= 1.6 mV, 0.2 LSB at full scale | inside the INL line |
| Static error at the input, reference shrink and opamp offset included | <= 0.75 LSB (0.82 booked, section 4) | ramp codes within 1 LSB |
| Active power at tt (R6-3) | <= 1.8 mW (1.721 mW: bench ramp at tt, CI run of dd82541; row active_power_budget) | 8 mW |
| Power-down current at fast_hot, clocks running: the bench's whole VDDA supply (IP and IBIAS source) | <= 3 uA | 10 uA |
| Logic's sleep current on VDDD (OpenSTA, sleep activity, fast corner) | <= 1 uA | reported beside the row |
| Wake-up: bias lines within 1% at 0.6 us, opamps settled 0.9 us, first valid code 1.4 us | 1.4 us | 2 us (stretch 1 us) |
| Model SNDR, -0.5 dBFS, fin = 1021/2048 x 10 MHz, 2048 points | >= 42 dB (7-bit ideal 43.4 dB) | 40 dB |
| One corner of the full-converter ramp, extracted core, one core | <= 15 min (aim 12) | CI's 120 min for everything |

## 6. Layout of the drawn leaves

Six leaves are drawn, each by a short gdstk script of its own under `layout/` (`make layout` draws them all
into `build/gds/sulpipe_BLOCK.gds`, `make layout-BLOCK` one), on the shared drawing primitives of
`layout/prims.py` (rectangles, cut fills and via stacks, a diffusion of fingers with its contacts and buses,
a transmission gate, a MIM unit, res_high_po segments, a ptap ring, a same-layer short check). Placement and
wiring stay in each block's script. Every port is labelled on metal in the top cell with the subcircuit's
port name. Each block has its own configuration `signoff/BLOCK.toml` (kind analog): KLayout and Magic DRC,
netgen LVS, C-only extraction, and the rows of that block alone at every corner. In `signoff/sulpipe.toml`
each has its layout key, so every converter bench simulates its extraction, and no wire-load estimate of its
own; the top level's route estimates between blocks (30 fF a stage output) stay until the macro is drawn.
The pictures are in `doc/layouts.png` (`python3 layout/layouts_png.py`).

A C-only extraction adds capacitance and no resistance, so a drawn block's own rows judge what its layout
can get wrong: coupling and symmetry read from the extraction, or a figure that the extracted capacitance
moves. The rule for planted faults (R5-2): a circuit fault lives only in a file that is not drawn (today
`sulpipe_adc`, the top level: `slow_bias_start`, `adc_stage3_input_crossed`); in a drawn block a planted
fault is an LVS-clean layout slip in its script, aimed at that block's own row (`build = "make
layout-BLOCK"`). A schematic patch to a drawn block would change nothing that is simulated and break LVS.
One layout slip is aimed at the converter's row instead (R6-5): `mdac1_vout_met5_over_summing_nodes`
(each output on met5 over its own summing node's top-plate blocks, +12 fF a side) must fail `model_sndr`
in `signoff/sulpipe.toml`, through the model's fit of stage 1's extracted residue.

| block | floor plan and matching | its own rows |
|---|---|---|
| `sulpipe_mdac1` (`layout/mdac1.py`) | opamp `sulpipe_ota1` flattened inside; P and N halves mirrored about one axis; 16 working units in a 4 x 4 common-centroid core in a ring of 20 dummies; SP, SN on met4 over the array, shielded; input pair ABBA with dummies; the neutralisation caps over the pair's gate buses beside the trunks | residue gain into the budget's 0.6 pF a side for stage 2's input, full-scale step overshoot <= 10% (R6-10), N(SP), N(SN) within 0.4 fF, switching imbalance (DAC pairs 0.1 fF, phase pairs 0.3 fF) |
| `sulpipe_mdac2` (`layout/mdac2.py`) | stage 1's floor plan at its sizes (the script's `build()` takes them): 8 working units in a common-centroid core with a dummy ring | residue gain into the 0.35 pF budget of stage 3's input within 1 % of 2; step overshoot; N; imbalance |
| `sulpipe_mdac3` (`layout/mdac3.py`) | the same floor plan with one unit a side: the four units side by side in a dummy ring, P and N mirrored (matched by adjacency) | residue gain into the 0.35 pF budget of stage 4's input within 2 % of 2; step overshoot; N; imbalance |
| `sulpipe_cmp` (`layout/cmp.py`) | input devices as two ABBA rows (INP/INN, REFN/REFP) with dummy fingers at the ends over a shared tail; the latch, reset and buffer devices and their wiring drawn once and mirrored about one axis; CLK and CKI on the axis; the latch and output logic in one row above the core | systematic input-referred offset of the extracted cell with no mismatch, \|Vos\| <= 2 mV |
| `sulpipe_ladder` (`layout/ladder.py`) | the eight segments side by side, same orientation, a dummy at each end; each 2 pF MIM beside its tap; the EN inverters and the end switch at the VREFN end, away from the taps | coupling of EN and its copies onto each tap (1 fF), the two taps of each pair apart (0.5 fF) |
| `sulpipe_bias` (`layout/bias.py`) | the unit devices of each mirror in one row with dummies; the EN and FASTCHG receivers apart from the lines | coupling of EN, FASTCHG and their copies onto VBN (0.25 fF), VBP (1 fF), VBNC, VBPC (0.15 fF) |

How the ladder's and bias's limits follow from the budget (R5-4). A net that switches by VDDA (up to
1.9 V) and couples C onto a line of total capacitance Ct moves it by C / Ct x VDDA at each edge; the rows
take no credit for the line's recovery.

- Ladder. EN and its copies switch only at wake and sleep. At wake the kick lands with EN's rising edge, as
  the end switch closes and the taps start from near VREFP towards their values; it decays with that step
  in about 0.4 us, before the first valid code at 1.4 us. With 2 pF a tap (1.8 pF at the cap-low corner),
  1 fF is about 1 mV. A tap: the sum of the couplings <= 1 fF, a fifth of the ladder's 5 mV share of the
  100 mV threshold sum. A kick common to both taps of a pair cancels in the comparators' differential
  reference, a difference does not: the sum of |C(X,P) - C(X,N)| <= 0.5 fF, a tenth of that share.
- Bias. EN and FASTCHG rise together at wake while the lines start from their rails; FASTCHG falls at the
  4th PHI1 rising edge after EN (about 0.35 us), onto lines near their values that must be within 1 % at
  0.6 us. VBP carries about 5 pF of pfet gates, VBN about 1 pF; 1 % of the unit current is about 0.5 mV of
  gate voltage (gm/ID about 20 /V): VBN <= 0.5 mV x 1 pF / 1.9 V = 0.26 fF (0.25), VBP <= 1.3 fF (1.0).
  VBNC and VBPC carry at least 15 fF of their own; a kick within a fifth of a cascode's 0.1 V margin,
  20 mV, is 0.15 fF.
- The ladder's extraction uses the kit's fixed-width res_high_po_0p35 model, with its end terms: the drawn
  ladder simulates at 59.7 kohm at tt (8.4 uA), the schematic at 54.6 kohm; the tap ratios are unchanged and
  F1 only gains.

## 7. Benches and rows

Plain ngspice decks under `benches/`, each printing `name = value`; Python post scripts read what a deck
wrote in its run folder. Benches share no results and write no cache.

| bench | instantiates | prints | rows |
|---|---|---|---|
| `ramp` (command, `benches/ramp.py`) | top + `sulpipe_digital` by d_cosim; 128 samples a code apart, or the short ramp of 34 samples 4 codes apart (parameters NS, STEP, C0); then the fit decks of `benches/fit/` at that corner and the model on the same ramp (section 8; R6-2: the shared ramp is simulated once a corner) | max_err_lsb, power_mw, lag (F3), vref_pins_v, end_err_lsb (codes 0-3, 124-127); oor_mismatch, oor_beyond_checked, oor_beyond_missed over the 3 samples beyond each end too (R4-2); dev_lsb, model_lag, tr_max_err_lsb, model_max_err_lsb, the fitted parameters | ramp_codes, active_power, active_power_budget (tt, R6-3), ramp_typical, ramp_lag, ramp_oor_end_codes, ramp_oor_beyond_fs, ramp_oor_beyond_checked, model_matches_transistors, model_lag; on the short ramp ramp_pairing_low and ramp_model_matches_short (R6-5) |
| `ramp_short` | `benches/ramp.sp` as a plain deck (no fit, no model) on the short ramp | as `ramp` without the model's figures | ramp_pairing_high |
| `residue` | `sulpipe_mdac1`, stage 2 as its load; each DAC state over the full residue swing (F2); what stage 2's capacitors hold at 94.9 ns of each period, after its early phase has fallen (`benches/residue_hold.inc`, R6-10) | gain (worst slope of the three states), offset_z_mv; hold_err_pct (the largest error against stage 1's residue, % of the 1 V full scale), hold_offset_mv (its mean), hold_dev_pct (the largest about that mean) | residue_gain, stage2_hold |
| `stage_load` | stages 2 and 3's inputs as the converter connects them (extracted MDAC, its sub-ADC, 30 fF of route), sampling phase held at DC, a differential AC drive about 0.65, 0.9 and 1.15 V a side (R6-3) | load2_ff, load3_ff (the largest of the three levels) | stage2_load, stage3_load |
| `power_split` | the converter's top level with one VDDA source an instance (a copy that tests/test_power_split.py keeps equal to `sulpipe_adc`), a mid-scale input | i_NAME_ua for each block, power_mw | - (the datasheet's supply current by block) |
| `offset` | `sulpipe_cmp`, 0.5 mV staircase | offset_mv | comparator_offset |
| `wake` | top + logic; two wakes at the centres of codes 124 and 3 (F9); EN edges off the clock edges | err_lsb, err_1us_lsb, dvalid_err_lsb (F8), settled_err_lsb | wake_up (+ stretch), wake_dvalid, wake_settled, wake_pairing_low, wake_pairing_high, wake_settled_short (fast_hot, VDDD 1.6 V: the run of wake_pairing_low) |
| `powerdown` | top + logic; 3 active periods, then EN low with phases running; mean over the last 1 us (F6) | idd_ua, raw levels | powerdown_current, powerdown_pairing_low, powerdown_pairing_high |
| `powerdown_ic` | as powerdown, EN low from t = 0, every comparator latch at VDDA/2 by `.ic` (F6) | idd_ua, idd_quiet_ua, raw levels | powerdown_from_midpoint, powerdown_midpoint_levels |
| `ota` (command, `benches/ota.py`) | each opamp in its stage's feedback network and the next stage's measured input (worst corner), lumped; the command splits each opamp's CMFB sense gate for the CM loop's return ratio | gain_db, ugf_mhz, pm_deg, cm_pm_deg, settle_err_pct, ota1_offset_mv | ota_* rows; ota_gain_budget, ota_phase_margin_budget, ota_cm_phase_margin_budget (R6-3) |
| `cm_loop` (command, `benches/cm_loop.py`) | stages 1, 2, 3 and 5 in amplify (D = 0), each drawn MDAC extracted and its CM loop broken at M9's gate, loaded by its next stage as `sulpipe_adc` connects it (the next MDAC sampling, its sub-ADC's comparators in reset, the 30 fF routes; the flash after stage 5), the real `sulpipe_bias` on 20 uA, references through 50 ohm | sK_cm_pm_deg, sK_cm_fc_mhz, sK_cm_dc_db, the operating point; cm_pm_deg for each stage | cm_loop_phase_margin |
| `phase_load` | the converter's top level without its clock generator (a copy that tests/test_phase_load.py keeps equal to `sulpipe_adc`), the ten clock nets on ideal sources, one edge at a time | c_NET_pf (rising edge: charge / VDDA), cf_NET_pf (falling) for P1, P1B, P1E, P1EB, P2, P2B, P2E, P2EB, CK1, CK2 | - (the loads of `clkgen`) |
| `clkgen` | the clock generator with the loads measured by `phase_load` (LOAD_SCALE scales the phase nets) | ck1_delay_ns, ck2_delay_ns, ck1_to_p1_ns, ck2_to_p2_ns (CK rising to P's first opening, R5-1), nonoverlap_ns, early_lead_ns, ck_wake_peak_v | clk_strobe_delay_1, clk_strobe_delay_2 (R3-1), clk_strobe_hold_1, clk_strobe_hold_2, clk_nonoverlap (R5-1), clk_quiet_wake |
| `strobe` (in `signoff/cmp.toml`) | one drawn `sulpipe_cmp` on an ideal 10 MHz clock, its input crossing the threshold (25 mV each side) at 31 times from 0 to 1.5 ns after the clock; a `sulpipe_subadc` on the clock generator, its input collapsing as P2 falls (R5-1) | t_need_ns, wrong_count, subadc_wrong | strobe_need, strobe_subadc_wrong |
| `sine` | top + logic, a coherent 128-point sine near Nyquist (63/128 x 10 MHz, -0.5 dBFS); parameter SOLVER picks the solver settings (R5-7) | sndr_db, enob, the codes | sine_sndr |
| `input_cap` | stage 1 and its sub-ADC at the pins, the phases held at DC, an AC source on VINP | cin_sample_ff, cin_amplify_ff (for the datasheet) | - |
| `mdacN_residue`, `coupling` (command) | in `signoff/mdacN.toml`: each drawn MDAC alone into its next stage's input at its worst corner as `stage_load` measures it (0.59 pF after stage 1, 0.34 pF after stages 2 and 3); the capacitors of its extraction | gain, overshoot_pct; n_sp_ff, n_sn_ff, the switching imbalance imb_dac_ff, imb_phase_ff and every term | mdacN_residue_gain, mdac2_overshoot, mdac3_overshoot (R6-10), sn_coupling_sp, sn_coupling_sn, imb_dac, imb_phase |
| `cmp_vos` | in `signoff/cmp.toml`: the drawn comparator alone, no mismatch, a 0.1 mV staircase up and down | vos_mv (the trip point farther from zero) | cmp_systematic_offset |
| `line_coupling` (command) | in `signoff/ladder.toml`, `signoff/bias.toml`: the capacitors of each extraction | each switching net's coupling onto each tap or line, the pair differences | ladder_kick_*, ladder_pair_*, bias_kick_* |
| `logic` (command, no corners) | the RTL testbenches: `sulpipe_digital`, and the model around it (section 9) | failures | logic_failures |
| `model` (command, `benches/model.py`) | the fit decks of `benches/fit/` and the model (section 8); no transistor converter | sndr_db, enob, dnl_max_lsb, inl_max_lsb, missing_codes, the fitted parameters | model_sndr (+ stretch), model_missing_codes, model_sndr_short (fast_hot) |
| `flow` (command, no corners) | the stock OpenROAD flow of `sulpipe_digital` (section 9) | setup and hold slack at the slow and fast corners, route_drc_violations, antenna_violations, cells, area_um2, sleep_current_ua | flow_setup_slack_slow, _fast, flow_hold_slack_slow, _fast, flow_route_violations, flow_antenna_violations |

Solver settings (R3-5): the ramp and wake decks run trap integration with `bypass=1` (devices whose
terminals have not moved are skipped), KLU and `set xtrtol=7` (ngspice otherwise cuts trtol from 7 to 1
when XSPICE devices are present: doc/failures.md, "Converter benches: ngspice held trtol at 1"), which took
a ramp corner from 40 to 45 minutes to 7 to 9 with every code unchanged at the four corners (`signoff sim
signoff/sulpipe.toml ramp` at the four corners, four runs at once, stage 1 on its schematic, 2026-12-23).
The converter deck's own note of the change gave 7 to 8 minutes a corner, four corners at once, against
40 to 45 before (gear, trtol 1; four at once on a busier machine), every code at all four corners as
before, and power and the reference pins within 0.1 %. reltol stays at its default, 1e-3
(0.5 mV on a 0.5 V residue, < 0.1 LSB); KLU ran 1.3 times faster than the default solver on the
powerdown bench. The wake bench takes 4 minutes a run instead of 9, with the same figures at tt and
slow_cold; trtol 7 moves one code that no figure judges, read with DVALID low 0.4 us after the second EN
rise at slow_cold (121 with trtol 1, 122 with 7; input at code 3; doc/failures.md, "Wake bench: one
unjudged code moved with trtol 7"). The powerdown decks keep gear, no bypass and trtol 1, because the
faster settings move their ~0.06 uA figure: at tt bypass=1 gave 0.11 uA, trap 0.071 uA and trtol 7
0.062 uA at vddd 1.8 and 1.6 V, against 0.0628 and 0.0677 uA; the run takes 1 minute either way
(doc/failures.md, "Power-down bench: its figure moved with the faster solver settings").

Validation of the solver settings on a fast input (R5-7). The ramp and the wake bench read codes at code
centres, 0.5 LSB from any transition, so their every-code-equal check cannot see an error under half an LSB.
The `sine` bench drives the converter with a coherent 128-point sine near Nyquist (63/128 x 10 MHz,
-0.5 dBFS), whose samples fall anywhere within their codes, and its parameter SOLVER runs the same deck on
three settings: 0, the converter decks' own (trap, bypass=1, KLU, trtol 7, steps up to 1 ns); 1, gear,
bypass=0, trtol 1; 2, the tight reference (gear, bypass=0, trtol 1, reltol 1e-4, steps up to 0.2 ns). Runs
at tt on the tree of commit eaa59ba (every drawn leaf extracted and finger-merged; the sine deck as in
a7a0380), 2026-12-24: settings 0 and 1 by `signoff sim signoff/sulpipe.toml sine --corner tt --samples 0
--at solver=0,1,2 -j 3` at low priority beside two clean-clone CI runs, so their minutes are wall-clock and
long; setting 2's run in that command was stopped by hand after 61 CPU-minutes, as it could not have ended
within the bench's time limit at that priority, and the deck that signoff wrote for it
(`spec/sine/tt_solver_2.0/run.sp`, with signoff's `.spiceinit`, one thread) was run by ngspice directly,
outside signoff, and read by `benches/sine_post.py`:

| setting | SNDR (dB) | ENOB | codes that differ from setting 2 | minutes |
|---|---|---|---|---|
| 0, the converter decks' (trap, bypass=1, trtol 7) | 42.69 | 6.80 | 6 of 128, each by 1 LSB (samples 16, 19, 34, 68, 102, 114) | 42 wall, at low priority |
| 1, gear, bypass=0, trtol 1 | 42.86 | 6.83 | 2 of 128, each by 1 LSB (samples 73, 120) | 107 wall, at low priority |
| 2, tight reference (gear, reltol 1e-4, 0.2 ns steps) | 42.82 | 6.82 | - | 99.3 CPU-minutes (155 wall, at low priority) |

Settings 0 and 1 differ from each other in 8 codes, each by 1 LSB. The CI run of a7a0380 runs
setting 0: its `sine_sndr` at tt is 42.69 dB, the figure above.

What each setting is valid for:
- The converter decks' settings (0) are valid for every figure read at a code centre or from an average:
  the ramp's codes, end codes, lag and OOR figures, the wake bench's codes, power and Vref at the pins (every
  ramp code was equal under both at the four corners, R3-5). On a fast input they move codes that lie close
  to a transition by 1 LSB: against the tight reference at tt, 6 of 128 codes and 0.13 dB of SNDR. The sine
  row (at least 40 dB) is judged on them as a figure about 0.1 dB on the low side, 2.7 dB above its limit
  at tt.
- Setting 1 is not the reference either: it differs from the tight reference in 2 of 128 codes (each
  1 LSB) and by 0.04 dB. The tight reference stands as the reference for the sine's codes.
- The powerdown decks keep gear, no bypass and trtol 1 (below).

The `powerdown_ic` bench (signoff sim, tt and fast_hot) put the 78 latch and StrongARM nodes at VDDA/2 in
the initial transient solution and every QP, QN at its rail within 0.1 ns; idd_ua was -0.001 uA (tt,
idd_quiet_ua 0.002) and 0.067 uA (fast_hot), against 0.063 and 0.152 uA for `powerdown`. A copy without
the `.ic` gave the same currents within 0.3 nA: the difference from `powerdown` is not the latches but the
converter relaxing after its 3 conversions (at tt the mean VDDA current of that run falls from 63 nA over
1.4 to 2.4 us to 1.8 nA over 19.4 to 20.4 us, a 20 us copy; doc/failures.md, "Power-down bench: the
figure is a decaying tail").

Supply pairings (F12, R2-2) are run where they bite: VDDD 1.6 V under VDDA 1.9 V at fast_hot (the weakest
drive of the VDDD-level inputs against the strongest leakage), and VDDD 1.95 V over VDDA 1.7 V at the slow
corners (VDDD inputs above VDDA).

## 8. Model

`model/sulpipe_model.sv` is the real-number SystemVerilog model of the analog converter, one module a
stage, run by Icarus. Stage k, at its sampling edge (odd stages on PHI1 falling, even stages and the
flash on PHI2 falling, as the transistors), decides D from its two thresholds and computes

    v_inf = G_D (v_in + n - v_os) - D Vref_D,    D in {-1, 0, +1}
    v_out = v_inf - sign(v_inf) e_settle

- G_D is the residue slope in DAC state D (G = 2 (1 - eps) with the gain error eps of that state);
  Vref_D the DAC step of that state, scaled to the converter's Vref at the pins; v_os the stage's
  input-referred offset.
- e_settle is the error left after t_amp = 44 ns of amplify phase from the opamp's reset (output 0):
  one pole of time constant tau behind a slew limit SR. With |v_inf| <= SR tau, e = |v_inf| exp(-t_amp/tau);
  otherwise the output slews for t_sl = (|v_inf| - SR tau)/SR and then e = SR tau exp(-(t_amp - t_sl)/tau).
- n is a normal draw (fixed seed) of the sampled noise referred to the stage input: the kT/C noise of the
  sampling network (switches and Cs, Cf) and the opamp's noise while amplifying, divided by the stage gain.
  Its variance is an estimate from `.noise` of the two states at that corner, integrated from 1 MHz to
  100 GHz; it is not a transient noise simulation.
- The thresholds are each comparator's trip point on its ladder tap: the tap (scaled with Vref at the
  pins) plus the comparator's own offset at nominal devices.
- The flash compares stage 5's residue with its three thresholds; the raw bits go to the product's own
  `sulpipe_digital`, so the model's codes use the product's correction, latency and OOR.

The fit (`python/sulpipe/fit.py`) reads only the simulations that the `model` or the `ramp` bench runs at
that corner, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so every drawn leaf is its merged extraction:

| deck (`benches/fit/`) | runs | gives |
|---|---|---|
| `stage1.sp`, `stage2.sp`, `stage3.sp` | the stage cell into the next one, 7 inputs in each DAC state, residue at 94.5 ns; the amplify waveform of a 0.45 V step every 0.25 ns | G_D and v_os, Vref_D (the three straight lines); SR (the steepest step) and tau (the one pole with that slew limit that reaches 1% of the step when the waveform does) |
| `noise1.sp`, `noise2.sp`, `noise3.sp` | `.noise` of the stage held sampling (the charge that Cs and Cf keep) and held amplifying into the next stage | sigma |
| `thresholds.sp` | the ladder and the five comparator connections, each on a 0.5 mV-a-period ramp through its threshold | the five thresholds, the taps, Vref at that run's pins |
| `benches/ramp.sp` (in the `ramp` bench only) | the transistor converter on the shared 128-sample ramp | Vref at the pins, the transistor record |

The residue is read 44.5 ns into the amplify phase, so its lines hold that much settling already; the fit
divides them by 1 - exp(-44.5 ns / tau) so that the model does not settle them twice (the small-signal
part; the slewing part is left in the lines). Stages 3, 4 and 5 are one cell (`sulpipe_mdac3`) at nominal
devices and share one fit; stage 5 drives the flash rather than another `sulpipe_mdac3`.

The `ramp` bench (`benches/ramp.py`) runs the transistor ramp first, fits the model with Vref at that
run's pins, then runs the model on the transistors' own ramp input, read at the same PHI1 edges: `dev_lsb` is
the largest |model code - transistor code| over the 128 samples at latency 4 by edges, and `lag`,
`model_lag` the latency that fits each record best, both held at 4 by project rows (R4-1; a model record one
sample off differs by 1 LSB everywhere and would pass dev_lsb alone). The `model` bench fits the model
with the fit decks' own reference pins and runs no transistor converter; it runs the model on a 2048-point
coherent sine (fin = 1021/2048 x 10 MHz, -0.5 dBFS: `sndr_db`, `enob` from the FFT of
`python/sulpipe/measure.py`, no window) and on a long ramp of 64 samples a code from 3 codes below -FS to 3
above +FS (ramp-histogram `dnl_max_lsb`, `inl_max_lsb`, `missing_codes`). `make model` runs the fit alone
(`--at fit_only=1`) and `make sndr` the sine on
its parameters, recorded in `doc/model_sndr.csv`.

## 9. Logic and its flow

`rtl/sulpipe_digital.sv` is timed by the kit's stock OpenROAD flow on sky130hd (`flow/run.sh`, `make flow`),
with the slow (ss_n40C_1v60, max RC) and fast (ff_100C_1v95, min RC) Liberty corners repaired together
and 5% derates, early and late, on cells and nets (`flow/sulpipe_digital.sdc`). The SDC gives PHI1 and
PHI2 as two clocks of one 100 ns period (waveforms {0 45} and {50 95}); the raw bits are inputs of the
phase whose falling edge launches them (max 10 ns, min -1 ns); DOUT, OOR and DVALID must settle 50 ns
before the next PHI1 rise; EN is asynchronous, bounded at 5 ns to every clear and set pin and to FASTCHG,
with its removal and hold checks false (the gated clocks are stopped whenever EN rises). The two clock
gates are timed by OpenSTA's clock-gating checks on their AND gates and the latches' own setup checks.
Only the two gated clocks get a clock tree, of small buffers: the raw phases run on in sleep, so whatever
they drive sets the sleep current. OpenSTA then times the routed block one corner a session, and gives its
sleep current at tt_025C_1v80 with EN low and both phases at 10 MHz (total power / 1.8 V: the
synchroniser's and the gate latches' clock pins and every cell's leakage; the phase nets themselves are
the clock generator's load). The command bench `flow` prints setup and hold slack at each corner, the
router's and the antenna checker's violations and the sleep current; project rows hold the slacks at 0 or
more and the violations at 0.

EN low clears the correction pipe, DOUT (to 0) and OOR (to 1) at once, as it clears the wake sequencer, so
no output is unknown after power-up (doc/failures.md, "Logic: DOUT and OOR unknown after power-up"). The
RTL bench (`tb/run_logic.sh`) runs `sulpipe_digital` alone on every digit pattern and EN case, and the
model around it with ideal parameters (`tb/ideal_params.txt`) on ramps of code centres from 3 codes below
-FS to 3 above +FS after power-up and after each of three sleeps: every code at latency 4, OOR equal to
(DOUT is 0 or 127) and high beyond full scale (R4-2), and no X or Z on any output.

## 10. CI budget

CI is bounded by core-minutes (8 cores here; 2 on a smaller machine, where the same runs take about four
times as long): at most 75 minutes on 8 cores and 300 core-minutes, toward the specification's 30 minutes.
Three levers carry it (design review R6-1, R6-2, R6-5):

- One device a finger group. Magic extracts each finger as its own device; every drawn leaf is simulated
  in the converter benches from a finger-merged netlist (`python/sulpipe/merge.py`, written by every build
  that writes a leaf's GDS: `make layout`, `make layout-BLOCK` and each fault's build, so no run simulates
  a stale file, R6-7). Parallel MOS on the same four nets (drain and source either way round) with the
  same model, L and W become one instance in the kit's form for n equal devices: one finger's W, AD, AS,
  PD and PS with `m = n` and `mult = n`, which keeps each finger's corner shift (the kit scales its
  threshold terms by the instance's W) and gives the group its fingers' mismatch together (sigma over
  sqrt(L W mult)). A MOS with its four terminals on one net is dropped; every capacitor and resistor stays
  with its net names and port order. MOS instances, Magic to merged (`make layout` of commit c626f1e):
  mdac1 300 to 54, mdac2 208 to 54, mdac3 168 to 52, cmp 64 to 42, ladder 6 to 5, bias 42 to 34. Each
  block's own configuration keeps Magic's extraction.
- One transistor ramp a corner. The `ramp` bench runs the 128-sample transistor ramp, fits the model at
  that corner and runs it on the same ramp (section 8); the `model` bench runs no transistor converter.
- Faults on short benches. Each fault is aimed at a one-corner row that reads a run the rows make anyway,
  beside the row that holds every corner: `adc_stage3_input_crossed` fails `ramp_model_matches_short` on
  the short ramp at fast_hot with VDDD 1.6 V; `mdac1_vout_met5_over_summing_nodes` fails `model_sndr_short`
  on the `model` bench at fast_hot (about 2.6 minutes); `slow_bias_start` fails `wake_settled_short` on
  the wake run of `wake_pairing_low` (fast_hot, VDDD 1.6 V; about 5.5 minutes). In the clean-clone CI
  run of eaa59ba the last two were aimed at `model_sndr` and `wake_settled` and reran their benches at
  the four corners: 10.4 and 21.9 core-minutes.

Validation of the merge (R6-6), mismatch off (`--samples 0`), at fast_hot and slow_cold, Magic's netlist
against the merged one. Runs of 2026-12-24 on commit 1766dd6, each `-j 1`, up to eight runs sharing the 8
cores: `signoff sim signoff/mdac1.toml mdac1_residue` and `signoff sim signoff/cmp.toml cmp_vos` against the
same on copies of those configurations whose `[library]` names `extracted = "build/merged/{cell}.spice"`;
`signoff sim signoff/sulpipe.toml ramp_short --at ns=34 --at step=4 --at c0=-1 --at vddd=1.8` against the
same on a copy whose six cells name `build/extracted/{cell}.spice` (Magic's netlists). The copies were
scratch files, not part of the project. Time ratio: Magic's CPU seconds over the merged netlist's (user).

| figure | corner | Magic's netlist | merged | difference | CPU s, Magic / merged | ratio |
|---|---|---|---|---|---|---|
| mdac1 residue gain (worst state) | fast_hot | 1.99209 | 1.99207 | 0.00002 | 51.2 / 15.9 | 3.2 |
| mdac1 residue gain (worst state) | slow_cold | 1.99864 | 1.99863 | 0.00001 | 50.0 / 12.7 | 3.9 |
| mdac1 full-scale step overshoot (%) | fast_hot | 11.758 | 11.763 | 0.005 | (same runs) | |
| mdac1 full-scale step overshoot (%) | slow_cold | 5.504 | 5.516 | 0.012 | (same runs) | |
| cmp systematic offset (mV, 0.1 mV staircase) | fast_hot | 0.7 | 0.7 | under 0.1 (same step) | 23.9 / 16.9 | 1.4 |
| cmp systematic offset (mV, 0.1 mV staircase) | slow_cold | 0.2 | 0.2 | under 0.1 (same step) | 22.0 / 15.8 | 1.4 |
| 34-sample short ramp, codes | fast_hot | 0 LSB from ideal | 0 LSB from ideal | 0 of 34 codes differ | 557 / 285 | 2.0 |
| 34-sample short ramp, codes | slow_cold | 0 LSB from ideal | 0 LSB from ideal | 0 of 34 codes differ | 581 / 292 | 2.0 |
| short ramp, power (mW) | fast_hot | 2.8095 | 2.8103 | 0.03% | (same runs) | |
| short ramp, power (mW) | slow_cold | 2.2872 | 2.2876 | 0.02% | (same runs) | |

The 128-sample ramp a corner, before: 17.8 to 20.1 minutes a corner for the `ramp` bench and 20.2 to 22.4
for the `model` bench, which ran the same transistor ramp again (CI run of commit 3aa8900, stages 1 and 2,
the ladder and the bias extracted by Magic, up to eight runs on the 8 cores); 13.05 minutes for the plain
ramp deck at tt with all six leaves merged (a trial merge on 2e268e4, not part of the project, beside at most three other runs).
After: `signoff sim signoff/sulpipe.toml ramp --corner C --at ns=128 --at step=1 --at c0=0 --at vddd=1.8
-j 1` on commits 2f9e077 (tt) and 592e631 (the other corners), whose circuits and decks are those of 1766dd6
(2026-12-24), one run a corner on one core each, beside four to seven other runs:
the transistor ramp, the fit decks (about 2.4 minutes, thresholds.sp 1.5 of them) and the model on the
same ramp, 0 LSB from ideal on all 128 codes and 0 between model and transistors at every corner.

| corner | CPU-minutes (user + system) | wall-clock minutes |
|---|---|---|
| tt | 11.1 | 11.6 |
| slow_cold | 10.3 | 10.3 |
| slow_hot | 9.9 | 9.9 |
| fast_hot | 10.8 | 10.8 |

A trial of a 2 ns time-step cap made the short ramp slower (doc/failures.md).

The run table (bench x corners x samples x at -> runs x minutes) of the latest CI run is in the README's
results. Clean-clone `.ci/run` of 3090ef4 (2026-12-25, 8 cores, nothing else running): 62.6 minutes and
385.8 core-minutes, over the 300 core-minutes (within the 75 minutes). The benches added for the CM loop
cost 2.1 core-minutes (`cm_loop`, four runs) and 0.9 more for `ota` as a command (6.6 against 5.7); the
rest is slower runs of the converter benches (the sine 19.9 to 23.2 minutes a run against 12.5 to 14.3,
while the comparator's `strobe` and `offset` ran faster than before). The circuits themselves simulate in
the same time: the short ramp at tt (34 samples, `signoff sim signoff/sulpipe.toml ramp_short -j 1`) took
467 CPU-seconds on a worktree of 6c2f0fc and 463 on 3090ef4, run side by side. Clean-clone `.ci/run` of cd9918a (2026-12-24, 8 cores, nothing else running): 52.8 minutes and 323.3
core-minutes, over the 300 core-minutes (within the 75 minutes). That of dd82541 two hours before, the same
simulations on the same circuits (between them the benches only took their bias lines from one include and the hold measurement was rewritten, printing the same) with every
figure the same: 46.7 minutes and 282.1 core-minutes, within both; the difference is the machine's speed
(the ramp's four runs 11.7 to 12.0 against 15.1 to 16.6 minutes a run), so the 300 core-minutes are not
held with margin. Of the dd82541 run: the converter's rows took 29.7 minutes (`spec`, 1779 s) and its
four faults 6.1. The largest items: the 128-sample ramp with its fit and model (47.6 core-minutes), the
sine (50.9), the comparator's 160 offset samples (26.2), `strobe` (29.1), the wake bench at its seven runs
(34.3); the rows added for the held residue and the loads run on runs made anyway (`residue`'s 40 samples,
15.5) or cost little (`stage_load`, 0.1). The clean-clone run of a7a0380 took 49.2 minutes and 298.7
core-minutes; that of eaa59ba, its `slow_bias_start` and `mdac1_vout_met5_over_summing_nodes` aimed at
four-corner rows, 52.6 minutes and 318.8 core-minutes. What would close the gap to 30 minutes, not done:
the blocks' configurations run beside the converter's instead of before it, and each of the four items
above made shorter without weakening its row.

## 11. Later work

Two misses at corner crossings, outside the signed-off corners (`doc/crossings.md`, `signoff/pending`):
opamp 2's CM loop in its drawn stage, 54.86 deg at x_ss_hot_lowrc (57.54 at fast_hot, under the budget's
60), whose lever is its CS (32 fF) as opamp 3's was; and opamp 1's settling at x_ff_hot_highrc, 0.0508 %
against 0.05 %.
What stage 2 holds of stage 1's residue (row `stage2_hold`, in `signoff/pending`): a switch between SP and
SN that opens after the two VCM switches would take the differential sample with one device, whose charge
splits alike onto both sides, in place of two devices whose mismatch is the random offset that the row
sees (a third early phase from the clock generator). The input common-mode range (0.8 to 1.0 V, set by
the stage-1 comparators' threshold shift and opamp 1's tail at slow_cold; datasheet, "Input common-mode
range"): a comparator whose reference pair follows the input common mode would widen it. The clock
generator and the DAC decoder drawn; the macro with
its abstract view and its measured clock skew (R6-4); the specification's later modes: foreground stage-gain
calibration and an eighth bit.
