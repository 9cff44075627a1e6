# sulpipe review table

Each fault of the plan's design review (`design-review.md`, faults F1 to F12) and each case of the second
review (issue 4, cases R2-1 and R2-2), with the test or run that shows it gone and its state today.
"Run" names the bench and corner of `signoff run signoff/sulpipe.toml` (or `signoff sim` by hand) that
gave the figure; a state is "open" until that run shows the fault gone.

| id | fault (short) | test or run that shows it gone | state today |
|---|---|---|---|
| F1 | Ladder current shrinks Vref at the pins for every stage | `sulpipe_ladder`: 8 x ~6.6 kohm res_high_po, ~53 kohm at tt; `ramp` prints `vref_pins_v` and `end_err_lsb` (codes 0-3, 124-127) at every corner, fast_hot above all | STATE_F1 |
| F2 | `residue` judged at 40% of the swing, d = 0 only | `residue`: each DAC state forced over the full residue swing (+-0.45 V), stage 2's sampling load; the figure is the worst slope | STATE_F2 |
| F3 | Latency in ns, not edges | RTL bench checks DOUT(n) exactly at the PHI1 rise starting n+4 (`logic`); `ramp` prints `lag` and the project row `ramp_lag` fails unless it is 4 | STATE_F3 |
| F4 | Verilator reorders d_cosim ports | one-vector wrapper `benches/cosim/sulpipe_cosim.sv`; `tests/cosim_patterns.sp` drives known raw patterns through it in d_cosim and checks DOUT (pytest `tests/test_cosim.py`) | STATE_F4 |
| F5 | Sleep current escaped the row | IBIAS parked at VDDA with its diode cut (`sulpipe_bias`), bench IBIAS source returned to VDDA (`benches/converter.inc`), logic clocks gated (RTL); `powerdown` prints the whole VDDA supply and `ibias_pin_ua` | STATE_F5 |
| F6 | Unclocked SR latches at mid-rail in sleep | comparator latches forced by EN; `powerdown` converts 3 periods, drops EN, averages the last 1 us, prints every raw level and `raw_off_rail_pct` | STATE_F6 |
| F7 | FASTCHG as a level set cannot be built | FASTCHG = EN and not done (RTL), gated by EN again in `sulpipe_bias`; RTL bench: EN rising at 8 places, FASTCHG 0 whenever EN is 0; `powerdown` prints `fastchg_v` | STATE_F7 |
| F8 | DVALID from an unjudged count; corrupt code after EN falls | DVALID cleared asynchronously by EN; RTL bench drops EN at each half-phase; project row `wake_dvalid` on `wake.dvalid_err_lsb` at every corner | STATE_F8 |
| F9 | Wake at code 89 hides a half-awake opamp | `wake`: two wakes at the centres of codes 124 and 3, EN edges off the clock edges; the deliberate-bug patch that slows the bias start is not built yet | STATE_F9 |
| F10 | Residue-gain budget did not add up | budget written out (`make budget`); `ota` prints bandwidth and `settle_err_pct` 40 ns after a full-scale residue step; project row `ota_settling` (<= 0.05 %) | STATE_F10 |
| F11 | Layout coupling at the summing node | not built yet: the drawn core of `sulpipe_mdac1` is later work (`signoff/pending`) | not built yet |
| F12 | VDDD/VDDA pairings never simulated | receivers with long pfets (clock generator, bias, ladder); the rows at `at = {vddd = [1.6, 1.95]}` are not built yet (`signoff/pending`) | STATE_F12 |
| R2-1 | Opamp offset shifts every code, with no budget share or row | `ota` prints `offset_mv`; budget section 7 books stage-1 opamp offset in the static error | STATE_R21 |
| R2-2 | Supply pairings of F12 never simulated; power-down judged at the kindest pairing | as F12 | STATE_R22 |
