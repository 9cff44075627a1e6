# Design failures

Each entry: what failed, its cause, its fix. Figures name the run that showed them.

## Clock generator: 9.4 uA in power-down at fast_hot
- What: the development deck `benches/support.sp` at fast_hot (the clock
  generator, bias and ladder) gave 9.4 uA from VDDA with EN low, against a 3 uA budget for the whole
  converter.
- Cause: every pfet was L = 0.15 um. An off pfet_01v8 of L = 0.15 leaks about 190 nA per um of width at
  ff, 125 C, 1.9 V, against 0.03 nA/um at L = 0.25 (a one-device ngspice operating point at the ff
  corner); half of the clock generator's pfets are off in power-down.
- Fix: every pfet of the clock generator, bias and ladder is L = 0.25 um; the same run then gave 18 nA.

## Comparator: 1.25 uA in power-down at fast_hot
- What: one comparator drew 1.25 uA with EN low at fast_hot (`cmp_speed`, a development bench), so 13 would
  break the 10 uA power-down limit.
- Cause: the same L = 0.15 pfet leakage as above (178 nA/um at fast_hot; 1.1 nA/um at L = 0.2, 0.036 at 0.25).
- Fix: every logic pfet of the comparator and the DAC decoder is L = 0.25; one comparator then drew ~3 nA.

## Comparator: hysteresis
- What: the first comparator decided a 1 mV overdrive toward its previous decision.
- Cause: the SR-latch NANDs hung directly on the StrongARM's outputs, and their input capacitance depends on
  the latch's state.
- Fix: two equal inverters between the StrongARM and the SR latch, in the same state during every reset.

## Offset bench: an extra decision before the staircase
- What: the offset deck's EN rose while CLK was high, so the comparator decided once before the staircase.
- Cause: bench timing.
- Fix: EN rises at 20 ns, inside the first reset phase.

## Ladder: taps collapse at slow_cold
- What: with the ladder switched at both ends, VTHP - VTHN was 66 mV instead of 125 mV at slow_cold (a sub-ADC
  development bench with the real ladder).
- Cause: the pfet switch at the VREFP end had a source at 1.15 V, so only 1.15 V of gate drive, too little
  for a pfet_01v8 at ss, -40 C.
- Fix: the ladder is opened at its VREFN end only (an nfet with >= 1.05 V of drive); opening one end stops
  the current. `support` at slow_cold then gave VTHP - VTHN = 123.8 mV.

## Ladder: kickback of six comparators
- What: with 0.8 pF on each tap, the six comparators of stages 1, 3 and 5 firing together on CK1 dipped VTHP
  by 40.6 mV and VTHN by 35.9 mV at tt, 11 mV still left when the CK2 comparators decided 50 ns later.
- Cause: tap capacitance too small for the kick of six input pairs (the tap's Thevenin resistance is ~10 kohm).
- Fix: 2 pF on each tap (32 x 32 um MIM).

## Opamp bench: a stuck state
- What: the `ota` bench settled with the outputs at 0 V and the inputs at 0.45 V.
- Cause: 1 Gohm resistors from the outputs to the summing nodes (for the DC point) closed a positive
  common-mode loop at DC.
- Fix: the bench feeds the summing nodes only the differential output, through an ideal VCVS (bench only).

## Opamp 3: the CMFB lost control of the first stage
- What: in ota3 the common-mode loop had no current to steer.
- Cause: narrow 2 um pfet fingers carried more current per um than the unit, more than the input pair's.
- Fix: mirrors use the bias units' finger widths, and the fixed loads stay below the pair current.

## MDAC: residue memory and unequal slopes
- What: the residue slopes of the three DAC states were 2.008 / 1.993 / 1.992, with errors of a few mV
  that depended on the previous residue (`residue`, tt).
- Cause: during sampling the first stage's outputs X1 - X2 kept the last residue's state for ~100 ns, and the
  input pair's gate-drain capacitance carried it into the next sample.
- Fix: a reset transmission gate shorts X1 to X2 while the stage samples (opamp ports RST, RSTB).

## Opamp: common-mode runaway at slow_cold
- What: the output common mode drifted into the stuck state at slow_cold.
- Cause: the first CMFB sense (two nfet pairs) steered fully at +-0.2 V a side and lost its gain.
- Fix: a resistor-and-capacitor average of the outputs with a single nfet pair.

## Opamp 3: CM phase margin 55 degrees
- What: ota3's common-mode loop had 55 degrees at tt once the new sense network was in.
- Cause: too much CMFB loop gain against the pole at the CMFB node.
- Fix: source-degeneration resistors on the CMFB pair.

## MDAC: input switch 533 ohm at slow_cold
- What: the stage-1 input transmission gate at W = 150/300 um measured 533 ohm at slow_cold, over the budget's
  500 ohm.
- Cause: too narrow for the lvt nfet's drive at mid-rail, -40 C.
- Fix: W = 170/340 um (470 ohm at its worst, near 1.02 V).

## Converter: stage 1's common mode latched at 0 V after a wake
- What: the first ramp (`signoff sim signoff/sulpipe.toml ramp --corner tt`) gave codes 29..31 for most of the
  ramp (max_err_lsb = 30): stage 1's outputs sat at ~0.01 V in every phase.
- Cause: two parts. (1) FASTCHG added feed current to the VBP diode alone, so while it was high VBP stood at
  four times the unit current and the opamps' pfet loads outweighed their input pairs; (2) the output common
  mode was free while the stage sampled (outputs shorted only to each other), so an amplify started low, pulled
  the summing nodes down through Cf, the tail left saturation and the common mode latched; the first stage's
  net 10 uA could pull X1/X2 back only ~0.5 V in a 45 ns sampling phase.
- Fix: FASTCHG now switches in three unit diodes with its three units of feed current, so VBP keeps its value;
  each opamp's second stage is reset as a diode (X1 to OUTP, X2 to OUTN) while its stage samples, so every
  amplify starts at the operating level. A development run at tt (converter at a DC input) then held stage 1
  at its residue from the second period after the wake. (Tying the outputs to VCM while sampling, tried in
  between, latched the same way through the 50 ohm VCM source: `residue` gave a gain of 0.0001.)

## Wake bench: a converter settled on a wrong code passed
- What: with the deliberate-bug patch `tests/faults/slow_bias_start.patch` (300 pF on VBN) applied to a copy,
  `signoff sim signoff/sulpipe.toml wake --corner tt` settled at code 95 for an input at the centre of code 124
  and still printed err_lsb = 0: the locked row compares each code with the wake's own settled code, and the
  converter, its bias still coming up, was steady on the wrong code within the 3 us wake.
- Cause: the bench's settled code is the median of the last codes of the wake, with nothing to say that it
  is the right one.
- Fix: the post script also prints settled_err_lsb (settled code against the ideal code of the input), held by
  the project row `wake_settled`; the patch is the [[fault]] `slow_bias_start`, which must fail that row.
  The clean-clone run of commit de6049d caught it (faults: 1 of 1). Now the fault is aimed at
  `wake_settled_short`, the same figure on the one-corner run of `wake_pairing_low`.

## Stage-1 core layout: the input pair's source strips had no metal
- What: KLayout's DRC found licon contacts not covered by met1 on the input pair (first drawing of
  `layout/mdac1.py`).
- Cause: the tail net was both a source/drain bus and the dummy fingers' gate bus, and one position table
  of the script overwrote the other, so the pair's source strips got no met1.
- Fix: separate tables for the column buses and the gate buses.

## Stage-1 core layout: via pads too close
- What: met3 spacing errors between vias on verticals at a 0.7 um pitch.
- Cause: every via pad was grown to the least metal area, also where the pad joined a wire.
- Fix: pads that join a wire are not grown.

## Stage-1 core layout: the kit's MIM rules check met2 too
- What: KLayout's capm.2b, capm.3 and capm.11 errors on bottom-plate lines.
- Cause: the kit's deck checks met2 against capm as well as met3.
- Fix: the bottom-plate met2 lines run only in the gaps of the array, never under a capm.

## Stage-1 core layout: the array's shield mesh floated
- What: listing the extraction's nets showed a net named by its location with 24 fF to SP, while LVS passed.
- Cause: the met3 mesh, the dummy units and the SP/SN shield formed one net with no metal tie to VSSA; LVS
  drops shorted dummies, and the mesh has no device of its own.
- Fix: the mesh is tied to the VSSA side lines on met4.

## Stage-1 core layout: resistor bodies 0.16 um short
- What: LVS reported L = 3.34 um against the schematic's 3.5 um on the nulling resistors.
- Cause: the body was drawn 0.16 um short, on a reading of the tech file's "l=l+0.16"; Magic takes the drawn
  body length as l.
- Fix: bodies drawn at their full length.

## Stage-1 core layout: met4 spacing and MIM clearances
- What: Magic and KLayout errors met4.5b (met4 wider than 3 um needs 0.4 um), "MiM cap contact width" (a
  via4 over a capm) and capm.11 (1.34 um from a capm to unrelated met3).
- Cause: wide met4 trunks at the least spacing; met5 bridge vias placed over the capacitor units; the
  Miller capacitors too near the side lines.
- Fix: trunks moved inwards, the bridge vias over the gaps, the Miller capacitors 2 um inwards.

## Clock generator: comparator clock delayed past the end of the residue
- What: with CK1 and CK2 delayed 1.38 ns behind P1E and P2E (at tt), `signoff sim signoff/sulpipe.toml ramp
  --corner tt` gave max_err_lsb = 8 (0 before): codes stuck at 16 and 111, many codes 1 off.
- Cause: a stage's comparators read the previous stage's output, which holds only while that stage amplifies;
  its phase falls 1.2 to 1.7 ns after the early phase, and CK then rose after it.
- Fix: the two delay inverters are L = 0.35 instead of L = 1, so CK rises 0.55 to 0.93 ns after the early
  phase and 0.58 ns or more before the phase falls (bench `clkgen`, every corner); the ramp at tt gave 0 LSB.

## Clock generator: a CK1 pulse when EN rises in phase 1
- What: the `clkgen` bench showed CK1 reaching 0.72 to 0.94 V at every corner when EN rose inside phase 1, so
  the comparators briefly evaluated while the stage sampled.
- Cause: the gate's ENB input fell one gate after EN, while e1 rose three gates after it.
- Fix: the CK gates take an enable that lags on both edges (through an L = 1 inverter); the peak is under
  30 uV (row `clk_quiet_wake`).

## Power-down bench: the figure is a decaying tail
- What: the run from a latch midpoint (EN low from t = 0) read 63 nA less at tt and 85 nA less at fast_hot than
  `powerdown` (development runs of `powerdown_ic` and a 20 us copy of `powerdown` at tt).
- Cause: after its three conversions the converter's current is still falling over 1.4 to 2.4 us (63 nA, then
  35, 18, 8.6 nA over later 1 us windows, 1.8 nA at 20 us).
- Fix: none needed against the 10 uA limit; `powerdown_ic` gives the settled value beside it.

## Converter benches: ngspice held trtol at 1
- What: `trtol` had no effect on the ramp's run time, and 26% of its time points were rejected.
- Cause: ngspice cuts trtol from 7 to 1 whenever XSPICE A devices (here d_cosim and its bridges) are in the
  circuit, which makes the step control seven times tighter.
- Fix: `set xtrtol=7` in the ramp and wake decks, with trap integration and bypass: a ramp corner took 7 to 9
  minutes instead of 40 to 45, every code unchanged at the four corners (`signoff sim` runs of 2026-12-23,
  stage 1 on its schematic).

## Power-down bench: its figure moved with the faster solver settings
- What: at tt, bypass gave 0.11 to 0.12 uA against 0.0628 uA; trap alone 0.071 uA.
- Cause: the figure is the mean of a ~0.06 uA current, sensitive to how small device currents are computed
  when devices are bypassed or the integration rings.
- Fix: the powerdown decks keep gear, no bypass and trtol 1; they take about a minute a run either way.

## Wake bench: one unjudged code moved with trtol 7
- What: at slow_cold the 4th code of the second wake (0.4 us after EN, DVALID low) read 122 instead of 121.
- Cause: the step control on a conversion that has not settled after the wake.
- Fix: kept, since no figure judges that read and every judged code and figure is unchanged; the deck says so.

## Logic: DOUT and OOR unknown after power-up
- What: the reset test of the RTL bench around the model saw X on DOUT and OOR at every phase edge from the
  first PHI1 rise after EN rose (400 ns) to 795 ns.
- Cause: the correction registers, DOUT and OOR had no reset; they fill only once the gated clocks have run.
- Fix: EN low clears them at once (DOUT 0, OOR 1, so OOR = (DOUT is 0 or 127) holds), as it clears the wake
  sequencer's flops; the flow times the added clears (recovery against the EN bound).

## RTL bench: Icarus flagged known bits as unknown
- What: the X check reported an unknown on {dvalid, fastchg} = 00.
- Cause: Icarus 13 returns 1 for `$isunknown` of a concatenation of known bits.
- Fix: the bench tests with a reduction XOR, `(^{...}) === 1'bx`.

## RTL bench: no power-up clear without an EN event
- What: a bench that starts EN at 0 in its declaration produced no EN fall, so the asynchronous clear at
  power-up depended on an X edge of a gated clock.
- Cause: declaration initialisers raise no event.
- Fix: the model harness and the bench start EN unknown and drive it low at 0.1 ns and 1 ns.

## Pairing test: a 3 LSB step at the first sample
- What: the one-period-shift known-answer test showed 3 LSB at sample 0 where the design gave 1 LSB.
- Cause: the padding before the test ramp (code 3) differed from its first code (0).
- Fix: the test pads with the ramp's first code.

## Flow: check_setup found unconstrained EN and FASTCHG
- What: OpenSTA's `check_setup` was not clean on the first flow run.
- Cause: EN had no input delay and FASTCHG no output delay; a max-delay bound alone does not count.
- Fix: EN gets input delay 0 on PHI1 with its 5 ns max delay and the hold false path; FASTCHG output delay 0
  with its own max delay.

## Flow: setup slack read 0.000 ns
- What: the worst setup slack at both corners was exactly 0.
- Cause: the transparent clock-gate latch on PHI2 borrows time, and OpenSTA reports a borrowing latch check
  as exactly 0.
- Fix: latch checks at exactly 0 are left out of the figure (the borrowed time is carried to the clock-gating
  check, which is counted); a latch borrowing more than it may goes negative and still counts.

## Flow: sleep current of 19 uA
- What: the first routed block drew about 19 uA with EN low.
- Cause: the clock tree builder put clkbuf_16 trees and balancing buffers on the raw phases, which run in
  sleep: 17 clkbuf_16 at 1.7 to 2.2 uW each.
- Fix: trees only on the two gated clocks, with small buffers; the phases drive their few pins straight from
  the ports. The figure is now 0.77 uA.

## Flow: report_power crashed
- What: SIGSEGV in `Power::findActivity` (OpenROAD 26Q2 and OpenSTA 3.1.0).
- Cause: a case analysis that stops a clock feeding flops.
- Fix: the sleep state is set as zero activities, with the clocks stopped at the gates' outputs
  (`set_sense -stop_propagation`).

## Flow: four flow runs at once in one folder
- What: the first `signoff sim` of the flow bench ran it four times at once; three failed.
- Cause: the rows had no corners, so each row ran at every corner, and every run writes `build/flow`.
- Fix: `corners = ["tt"]` with a reason on each flow row; the logic row got the same.

## Model fit: .noise without an AC source
- What: the noise fit deck stopped with "ac input not found".
- Cause: `.noise` needs an AC value on its input source, even when only the output noise is read.
- Fix: `ac 1` on the VCM source of the noise decks.

## Model fit: gmin stepping warning taken for a failure
- What: the fit stopped at slow_cold and slow_hot on "Dynamic gmin stepping failed".
- Cause: ngspice tries dynamic gmin stepping first, then true gmin stepping, which found the operating point.
- Fix: the fit's log check passes that warning only when a later stepping method says it completed.

## Strobe window: the comparators decided on a collapsing residue
- What: CK rose 0.55 to 0.93 ns after P*E fell, and the phase P* began to open its switches only 0.27 to 0.46 ns
  after CK (P at 90 % falling; `clkgen` at the four corners, schematic); a comparator 25 mV past its threshold
  needs 0.1 to 0.2 ns (schematic) and 0.3 to 0.45 ns (first drawn comparator) before its input may move.
- Cause: P fell about 1.2 ns after P*E by the delay line alone; nothing held the second side of the window.
- Fix: the first inverter of each phase driver's taper has a weak pfet (0.42/0.3 instead of 3/0.25), so P falls
  about 0.7 ns later while it rises as before (0.3 ns earlier, in fact); rows hold CK to P's first opening at
  0.75 ns and the non-overlap at 2 ns (design review R5-1).

## Strobe bench: the first tc loop kept its result in the wrong plot
- What: the first strobe deck ran one transient per tc with `alterparam` and `reset`, and printed no figure.
- Cause: the control language's `let` after a transient writes into that run's plot, and `<` and `>` in a `let`
  are redirections.
- Fix: one transient that tests every tc in turn (a block of two periods per tc), `lt`/`gt` in expressions.

## Stage loads: the sampling switches' channels
- What: the drawn stage-3 MDAC missed its residue row into its next stage's input (1.935 at fast_hot, 18 to 29 %
  overshoot), and opamp 2 kept only 52 degrees of phase margin at fast_hot once the opamp bench carried the
  real load.
- Cause: the budget took a stage's load as its next stage's capacitors and an allowance (stage 1: 0.35 pF). While a
  stage samples, its input also sees the channels of its on sampling switches to their gates: an AC analysis of the
  extracted blocks gives 1.67 pF at stage 2's input (1.38 pF on the schematic) and 0.88 pF at stage 3's (0.71 pF).
  The opamp bench's loads (0.3, 0.16, 0.17 pF) hid the low phase margin.
- Fix: every MDAC's own row and the opamp bench take the measured loads (1.71 pF after stage 1, 0.92 pF after stages
  2 to 4, with two comparators and the route); opamp 3's second stage was doubled (80 uA) and its nulling resistor
  lengthened (l 8 to 20), and opamp 2 likewise.

## Drawn ladder: capm spacing to a VSSA line
- What: KLayout DRC capm.11 (MIM to unrelated met3 under 1.34 um), 108 marks along one tap capacitor.
- Cause: the VSSA met3 line to the switch corner ran 1.0 um from that capacitor.
- Fix: the line moved 1.7 um clear.

## Drawn comparator: implant spacing, contacts without met1, drain columns
- What: DRC nsdm.1/psdm.1 and met1.4 failures, and the short check found DA and DB sharing columns in the input quad.
- Cause: facing tap columns too close; mcon on internal series columns without met1; the upper ABBA row drawn as the
  lower one flipped, which put the other drain on each column.
- Fix: one implant over both taps; met1 over those columns; the same drain on the same column in both rows.

## Drawn comparator: systematic offset from one-sided coupling
- What: the first extraction gave -1.1 mV, a second attempt -5 mV.
- Cause: SAN's met3 crossing ran beside the D lines; in the second, SAP's beside the CKI lines (0.23 fF; CKI onto one
  regenerating node moves the offset about 25 mV/fF).
- Fix: the D lines moved outermost so no crossing passes them (+1.0 mV at tt); the second attempt was reverted.

## Drawn stage-2 MDAC: met3 spacing and rails
- What: a met3 spacing error between two VSSA drops 0.5 um apart, possible shorts between PA/PAB drops and a side
  line, and switch-row buses that one rail height would cross.
- Cause: drops placed for each device apart; side lines inside the switch row's reach; gates of different widths.
- Fix: one drop column; side lines from 46 um; the nfet tops aligned.

## Converter benches: the drawn comparator and stage-3 MDAC tripled the transient's cost
- What: with every drawn leaf extracted, the 34-sample ramp took 11.75 minutes at tt against 3.8 with every
  block on its schematic (`signoff sim ... ramp --at ns=34 --at step=4 --at c0=-1`, eight runs on the 8 cores,
  2026-12-23); the comparator's extraction alone took it to 6.9 minutes. At that rate CI would pass its 120 minutes.
- Cause: Magic extracts one device instance a finger, and ngspice evaluates each: the comparator holds 64 instances
  against 41 in its schematic (13 in the converter), the stage-3 MDAC 202 against 65 (3 in the converter), stage 2
  253 against 71. A comparator bench with the same number of accepted time points (60,407 over 1.2 us) ran 1.43
  times longer extracted.
- Fix: every drawn leaf is simulated in the converter from a finger-merged netlist (`python/sulpipe/merge.py`,
  run by every build that writes a leaf's GDS: parallel fingers on the same four nets as one instance with
  m = mult = n, every capacitor kept; commit c626f1e). MOS instances, Magic to merged: mdac1 300 to 54, mdac2
  208 to 54, mdac3 168 to 52, cmp 64 to 42, ladder 6 to 5, bias 42 to 34. The comparator and the stage-3 MDAC
  are in the converter since; the validation against Magic's netlist is in doc/design.md, section 10.

## Converter benches: a longer maximum time step made the ramp slower
- What: the short ramp (34 samples, VDDD 1.95 V, tt, every leaf merged) with the transient's maximum step at
  2 ns instead of 1 ns took 6.2 minutes against 5.5 for the deck as it is, the two run side by side
  (`signoff sim signoff/sulpipe.toml ramp_short --corner tt` on a copy of benches/ramp.sp, 2026-12-24); codes
  equal (0 LSB both), power 2.5325 mW against 2.5343.
- Cause: not found; the two runs' accepted and rejected time-step counts were not compared. The lever was
  dropped on its time alone.
- Fix: none needed; the deck keeps its 1 ns cap, and the trial stays out of the project.

## CI: over its core-minute budget with two faults rerun at four corners
- What: the clean-clone CI run of eaa59ba (2026-12-24) passed in 52.6 minutes but took 318.8 core-minutes
  (wall-clock minutes of its run folders, summed, three low-priority runs beside it), over the 300 of the CI
  budget (doc/design.md, section 10).
- Cause: `slow_bias_start` (row `wake_settled`) and `mdac1_vout_met5_over_summing_nodes` (row `model_sndr`)
  reran their benches at each of their rows' four corners: 21.9 and 10.4 core-minutes, though each failed
  at every corner (settled_err_lsb 29; model SNDR under 40 dB).
- Fix: each is aimed at a one-corner row that reads a run the rows make anyway, `wake_settled_short` (the wake
  run of `wake_pairing_low`) and `model_sndr_short` (the model bench at fast_hot), beside the rows that hold
  every corner (commit a7a0380). The clean-clone CI run of a7a0380 caught both (faults 4 of 4), its faults
  took 12.3 core-minutes, the whole run 49.2 minutes and 298.7 core-minutes.

## Opamps 2 and 3: a 30 uA second stage overshot the drawn MDAC's full-scale step
- What: with the sampling switches sized for settling and the opamps' second stages cut to 30 uA a side
  for the 0.35 pF budget load, the ota bench gave 65 to 66 degrees at fast_hot, but the full-scale residue
  step of the MDAC overshot 12.2 % (`signoff sim signoff/mdac2.toml mdac2_residue --schematic --corner
  fast_hot`, against the 10 % of `mdac2_overshoot`), and 11 % for mdac3 into 0.48 pF (0.35 pF and the
  ~0.13 pF of output wiring of the old extraction, on a scratch copy of the bench).
- Cause: each amplify starts from the reset's output common mode (the second stage reset as a diode,
  VGS5 ~0.7 V), so the rising output slews ~0.4 V (0.2 V of common mode and half the differential step) on
  M7's current alone into ~0.8 pF; a larger load made it worse (17 % at 0.48 pF), a smaller nulling resistor
  too, so it is the slew, which the ota bench (a step from the settled operating point) does not see.
- Fix: both second stages at 40 uA a side (RZ l 22 in opamp 2, l 26 in opamp 3): the extracted blocks into
  0.35 pF overshoot at most 4.0 % (mdac2) and 3.4 % (mdac3), at fast_hot (`signoff run signoff/mdacN.toml`).
  50 uA was drawn first and gave 1.1 % in mdac2; the extraction showed 40 uA enough.

## Clock generator: the strobe window's first side lost on the measured loads
- What: `benches/clkgen.sp` on the loads measured by bench `phase_load` (slow_cold, cap high, commit
  74381b1: P1 2.02, P1B 1.95, P2 1.51, P2B 1.33 pF, early phases 0.24 to 0.47 pF, CK1 21 fF, CK2 25 fF) in
  place of the fixed 3.5 / 0.5 / 0.1 pF: CK1 rose 0.43 ns after P1E at fast_hot (row clk_strobe_delay_1,
  at least 0.5 ns), 0.39 ns at 0.3x of the phase loads; the second side stood at 0.99 ns (signoff sim
  clkgen, fast_hot, 74381b1). Every other row held.
- Cause: the comparator clocks carry 21 to 25 fF of comparator input, not the 0.1 pF the bench assumed, so
  CK's 2.5/5 driver rose sooner; lighter early phases fall with sharper edges, which the CK delay inverters
  then pass on sooner. Lengthening the CK delay alone could not hold both sides over the load range: the
  window's two sides needed 1.44 ns together at fast_hot and had 1.42, because PxB, driven one stage before
  Px from a shared node, reached 10 % 90 ps before Px reached 90 %.
- Fix (commit 446d142): PxB and Px from two branches of p(x)na with matched delay (PxB now within 20 ps of
  Px), the CK delay inverters L 0.35 -> 0.55, the weak pfet L 0.34 -> 0.38. Every clkgen row met at the four
  corners at 1x and 0.3x of the measured loads, at fast_hot and slow_cold at 0.6x and 1.2x too; the least
  margins are 37 ps (clk_strobe_delay_2, fast_hot, 0.3x), 24 ps (clk_strobe_hold_1, fast_hot, 1.2x) and
  39 ps (clk_nonoverlap, slow_cold, 0.3x).

## Stage 1: residue gain 0.40% low at fast_hot, the input pair's gate-drain overlap
- What: `mdac1_residue` at fast_hot read 1.99209 on the drawn core (commit ee5ab1c), against the error
  budget's 0.31%; with the amplify phase doubled it still read 1.99445 (the schematic 1.99477), so most of
  the error was static, though the opamp's gain over the swing was 74 dB and 1/(A beta) only 0.06%.
- Cause: XM1/XM2's gate-drain overlap (cgdo 24.5 fF each) ties each summing node to a first-stage output,
  which swings VOUT/A2 (A2 ~70 at fast_hot): a feedback charge of Cgd/A2 beside Cf, 0.19% of gain. The
  error budget had counted only 1/(A beta).
- Fix: cross-coupled MIM capacitors CN1 (SP to X1) and CN2 (SN to X2), just under the overlap, return the
  charge (doc/design.md, section 4); the settled schematic read 1.99825. Longer M5/M6 (L 1) had bought only
  0.05%.

## Opamp 1: 2 x 60 uA second stage overshot 23% in its MDAC
- What: with the second stage at 2 x 60 uA (M5/M6 12/0.5, RZ l 10, CC 0.8 pF) the `ota` bench gave 65 degrees
  of phase margin at fast_hot, but `mdac1_residue` (schematic, 0.6 pF) overshot 22.8% there, and 2 x 80 uA
  with CC 0.8 pF 11.5%.
- Cause: the bench's ideal network has no switches and no reset; in the MDAC each amplify starts from the
  reset output (the diode level, ~0.75 V) with the feedback, DAC and reset switches in the loop.
- Fix: 2 x 80 uA with CC 1.06 pF and RZ l 5.5 (4.8% on the schematic, 6.8% extracted); with CC 1.25 pF
  2 x 60 uA met the overshoot (5.8%) but left 0.061% of settling error in the `ota` bench at fast_hot.

## Stage-1 input switches: the R_on data from the other model set
- What: a note for this pass put stage 1's W 170/340 input gates at ~0.8 kohm near 1.05 V at slow_cold,
  over the 500 ohm tracking rule.
- Cause: those figures came from `libs.tech/ngspice/sky130.lib.spice`, whose pfet_01v8 conducts about a
  third of the `combined` models' near 1.05 V (0.052 against 0.148 mS for W 20 L 0.15); the benches
  simulate the `combined` models. The schematic's pfet (nf 34, 10 um fingers) also differs from the drawn
  17 fingers of 20 um.
- Fix: none needed: the drawn gate (17 x 10/20 um) on the simulated models peaks at 462 ohm at 1.02 V over
  0.65-1.15 V at slow_cold (a 1 mV DC sweep, 10 mV steps), inside the rule; the device comments give it.

## Stages 2 and 3: inputs over their load budgets at 6/12 and 3/6 sampling gates
- What: bench `stage_load` on the redrawn extractions (commit 5c4d4ad) read stage 2's input at 615 fF a
  side and stage 3's at 350.2 fF at slow_hot, against budgets of 600 and 350 fF.
- Cause: the sampling gates' channels and overlaps, not the capacitors, are the larger part of a stage's
  input; the gates had been sized from the loop RC alone.
- Fix (commit 59ae3d5): stage 3's input gates 3/6 -> 2.4/4.8 (336 fF), stage 2's 6/12 -> 4/8 (568 fF),
  then 5/10 (592 fF) once the held-sample row asked for it (below); each loop RC stays under a third of its
  opamp's tau.

## Opamp 1: a slower settling doublet on the lighter measured load
- What: with stage 2's measured input (0.57 pF a side) in place of the 0.6 pF budget, the `ota` bench's
  settling error of opamp 1 rose from 0.038 to 0.049 % at slow_hot, against the 0.05 % row.
- Cause: the nulling resistor (l 5.5) put the Miller zero below the output pole that the lighter load
  moved up: a pole-zero doublet that settles slowly.
- Fix: RZ l 5.0: 0.035 % at slow_hot, 68.7 degrees at fast_hot, mdac1's overshoot 7.1 % (l 4.5 gave 0.023 %
  but 67 degrees); mdac1 redrawn (commit 06cee14).

## Switch R_on scaled from one gate, 10 % low for the narrow ones
- What: the device comments of stages 2 and 3 gave R_on scaled by width from one 10/20 gate (1.35 mS at
  its worst): 1848 ohm for a 4/8 gate, 3695 ohm for the 2/4 reset.
- Cause: narrow gates conduct less per um (edge effects in the models): a DC run of each size at
  slow_cold, 0.65 to 1.15 V in 10 mV steps, read 2035 and 4343 ohm.
- Fix: each comment gives its own size's measured worst, and the loop RCs are recomputed from them (stage
  2 0.85 ns against 0.92, stages 3 to 5 0.46 ns against 0.56 ns).

## Stage 2's held sample: 0.106 % from stage 1's residue in 10 mismatch samples
- What: the residue bench's hold_err_pct (what stage 2 holds when its early phase falls, against stage 1's
  residue, in % of the 1 V full scale; at most 0.05 %) read 0.060 % at slow_cold on the nominal extraction
  and 0.046 to 0.106 % over the row's 10 fixed-seed mismatch samples (stage 2's input gates 4/8, summing-node
  gates 6/12, commit 06cee14).
- Cause: three parts. A constant 0.28 mV: PSE's met2 gate bus coupled 0.072 fF more onto SP than onto SN
  (SP's gate bus at the input pair is the nearer one; a mirrored GDS extracted the same, so it is the nets'
  order and not left against right). A random offset of 0.22 mV sigma: the mismatch of the summing-node
  gates' channel charge when they open. A part that follows the residue (0.26 to 0.42 mV at slow_cold),
  larger with narrower input gates.
- Attempts (each on 10 samples at slow_cold, `signoff sim signoff/sulpipe.toml residue --corner slow_cold
  --samples 10`, on scratch copies of the tree): (1) 4/8 input, 6/12 summing-node gates: 0.046 to 0.106 %;
  (2) summing-node gates 3/6: 0.023 to 0.071 % (random part 0.15 mV sigma); (3) with a VSSA met2 shield
  between the PSE buses and the pair's gate buses (imbalance 0.072 -> 0.002 fF): 0.014 to 0.050 %; (4)
  summing-node gates 4/4, their nfet and pfet channel charges balanced: 0.033 to 0.057 %; (5) 3/6 with the
  shield and 5/10 input gates (stage 1's load 592 fF, under 600): 0.009 to 0.045 %. Design (5) is drawn.
  A gate with a shorter nfet (nfet_01v8_lvt 3/0.15 beside a 3/0.35 pfet, for less channel area) read
  5.2 kohm at 0.9 V at slow_cold (a DC run, against 2.7 kohm for 3/6), past the loop's third of tau, and
  was not simulated further.
  At the other corners it reads 0.006 to 0.053 % (tt), 0.024 to 0.073 % (slow_hot), 0.008 to 0.056 %
  (fast_hot): the random offset is 0.16 mV sigma at slow_cold but 0.21 to 0.26 mV at the others, and at
  slow_hot stage 1's settling tail adds to the part that follows the residue (up to 0.049 %).
- Not fixed: the random offset is set by the summing-node gates' area, bound by the sampling loop's third
  of tau, and by Cs + Cf, bound by stage 1's 0.6 pF load; 10 samples reach ~1.6 sigma, 0.4 mV of the row's
  0.5 mV. The row stays in signoff/pending; the part that follows the residue is held by stage2_hold_dev.
  The next lever is a switch between SP and SN that opens after the two VCM switches, so that one device
  takes the differential sample and its charge splits alike onto both sides (a third early phase).

## Opamp 3: the CM loop in its drawn stage
- What: the CM loop's return ratio at M9's gate (bench cm_loop, commit 0ec454c) gave stage 3 54.46 deg at
  fast_hot (11.65 MHz) against 55, stage 5 57.41; 51.34 deg at the crossing x_ss_hot_lowrc. The ota bench
  had read opamp 3 at 75.8 deg, from H/(1 - H) with H the output CM over the VCM pin, which is the loop
  gain only where the sense path to M9's gate is flat.
- Cause: the sense network (RS ~185 kohm for the CM, the two 24.5 fF CS) against M9's gate and ~20 fF of
  drawn wiring on VCMS (14.5 fF of it to VSSA) is a pole and a zero nearly a factor of 2 apart, at the CM
  crossover.
- Attempts, each on a copy of the run's deck with the extracted mdac3 edited and run by ngspice (fast_hot,
  stage 3 / stage 5): the 14.5 fF to VSSA taken out 58.40 / 61.57; degeneration l 34 -> 50 56.88 / 59.44;
  CS 50 fF 63.97 / 67.04 (61.11 at x_ss_hot_lowrc); CS 72 fF 67.90 / 71.08 (65.02), CS 98 fF 70.06 /
  73.36. CS 72 fF cost the ota bench's differential margin 69.7 -> 68.2 deg at fast_hot (50 fF: 68.9).
- Fix: CS 6 x 6 um (72 fF) in sulpipe_ota3, mdac3 redrawn in the same outline (30,312 um^2; signoff run
  signoff/mdac3.toml SIGNOFF PASS): stage 3 68.07 deg and stage 5 71.25 at fast_hot, 65.20 at
  x_ss_hot_lowrc (signoff sim, cm_loop). Opamp 2 (32 fF) is not changed: 57.54 deg at fast_hot and
  54.86 at x_ss_hot_lowrc, listed in signoff/pending.
