# sulpipe

sulpipe is a 7-bit, 10 MS/s pipelined ADC hard IP on SKY130 for a power-management chip. It digitises a
DC-DC converter's sensed output voltage and inductor current for a digital control loop, sleeps between
bursts and gives a valid code within 2 us of waking. Five 1.5-bit MDAC stages and a 2-bit flash, with
redundant signed digit (RSD) correction sized from an explicit error budget; transistor-level blocks in
hand-written SPICE, the correction and wake logic in synthesisable SystemVerilog.

```
 VINP/VINN --> [MDAC1 + subADC1] --> [MDAC2 + subADC2] --> [MDAC3] --> [MDAC3] --> [MDAC3] --> [FLASH 2b]
                  | 2b                  | 2b                   | 2b       | 2b        | 2b         | 3
                  +---------------------+----------------------+----------+-----------+------------+
                                                 RAW[12:0] (transistors, VDDA)
                                                         |
 PHI1, PHI2, EN --> [CLKGEN] --> P*, P*E, CK1, CK2       v
 IBIAS, EN, FASTCHG --> [BIAS] --> VBN VBNC VBP VBPC  [sulpipe_digital, SystemVerilog, VDDD]
 VREFP, VREFN, EN --> [LADDER] --> thresholds            RSD align + correct, OOR, wake sequencer
                                                         --> DOUT[6:0], OOR, DVALID, FASTCHG
```

## Results

The specification table of `signoff run signoff/sulpipe.toml`, as `.ci/run` ran it on a clean clone of commit
c489c3c on 2026-12-23, with an empty HOME and CI=true, alone on 8 cores: `.ci/run` took 23 min 54 s in all.
(An earlier clean-clone run of cbf2399, whose later commits change documents, comments and the crossings
script, gave the same table and the same per-corner figures in 30 min 47 s beside a crossings run.) The
stage-1 core is drawn (`layout/mdac1.py`) and every converter bench simulates its C-only extraction; every
other block is simulated from its schematic, so signoff's Status column reads "met on the schematic"
wherever a bench also carries schematic blocks. The verdict of that run is SIGNOFF OPEN: the two model rows
are not built yet and stand on `signoff/pending`; every other row is met, and the planted fault
(`tests/faults/slow_bias_start.patch`) was caught. `signoff run signoff/mdac1.toml` (the drawn core: DRC in
KLayout and Magic, LVS, extraction, its own rows and its planted layout fault) ended SIGNOFF PASS in the same
run. Where names the corner of the worst value; Least and Greatest span every corner and sample. Per-corner
figures: `doc/datasheet.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, first stage extracted: largest \|corrected code - ideal code\| on the 128-sample full-scale ramp | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| First MDAC residue gain, extracted, fixed-seed mismatch, every sample at every corner | at least 1.99, at most 2.01 | 1.9935 |  | fast_hot sample 3 | 1.9935 | 1.9997 | met on the schematic |
| Comparator offset before any trim, schematic mismatch: mean +- 3 sigma | at least -60, at most 60 | -22.619 | mV | slow_hot, 3sigma of 40 samples | -22.619 | 19.919 | met on the schematic |
| Transistors: every code from 2 us after EN rises lies within 1 LSB of the settled code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Active power, transistors, 10 MS/s | at most 8 | 1.8858 | mW | tt | 1.8858 | 1.8858 | met on the schematic |
| Supply current with EN low and the clock phases still running, transistors | at most 10 | 0.16349 | uA | fast_hot | 0.066223 | 0.16349 | met on the schematic |
| Model SNDR at 10 MS/s, input near Nyquist, model fitted at that corner | at least 40 |  | dB |  |  |  | not measured |
| Largest \|model code - transistor code\| on the shared 128-sample ramp | at most 1 |  | LSB |  |  |  | not measured |
| Stretch: model SNDR near Nyquist | at least 42 |  | dB |  |  |  | not measured (stretch) |
| Stretch: every code from 1 us after EN rises lies within 1 LSB of the settled code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic (stretch) |
| Transistors, first stage extracted: largest \|corrected code - ideal code\| on the 128-sample ramp at tt | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Design review F3: the latency that fits the ramp best is 4 periods, by edges | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Each opamp's DC gain in its stage's feedback network and load (specification: at least 60 dB) | at least 60 | 71.749 | dB | fast_hot | 71.749 | 79.812 | met |
| Each opamp's differential-loop phase margin (specification: at least 55 degrees) | at least 55 | 71.026 | deg | fast_hot | 71.026 | 88.61 | met |
| Each opamp's common-mode loop phase margin (specification: at least 55 degrees) | at least 55 | 77.076 | deg | fast_hot | 77.076 | 94.635 | met |
| Design review F10: error 40 ns after a full-scale residue step, each opamp in its stage | at most 0.05 | 0.0079702 | % | slow_hot | 0.00071223 | 0.0079702 | met |
| Design review F8: worst \|code - ideal\| of every code read with DVALID high | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| The RTL testbench of sulpipe_digital: every digit pattern, latency by edges, EN cases | at most 0 | 0 |  | tt | 0 | 0 | met |
| Second review, case 1: stage-1 opamp input-referred offset, mean +- 3 sigma (budget: 1.1 x 3 mV = 0.42 LSB of the static error) | at least -3, at most 3 | -2.876 | mV | tt, 3sigma of 30 samples | -2.876 | 2.4963 | met |
| Design review F12, R2-2: power-down supply current with VDDD 1.6 V under VDDA 1.9 V | at most 10 | 0.16191 | uA | fast_hot vddd=1.6 | 0.16191 | 0.16191 | met on the schematic |
| Design review F12, R2-2: power-down supply current with VDDD 1.95 V over VDDA 1.7 V | at most 10 | 0.11906 | uA | slow_hot vddd=1.95 | 0.061241 | 0.11906 | met on the schematic |
| Design review F12, R2-2: the wake bench (two wakes, codes 124 and 3) with VDDD 1.6 V under VDDA 1.9 V: an active crossing check | at most 1 | 0 | LSB | fast_hot vddd=1.6 | 0 | 0 | met on the schematic |
| Design review F12, R2-2: the wake bench (two wakes, codes 124 and 3) with VDDD 1.95 V over VDDA 1.7 V: an active crossing check | at most 1 | 0 | LSB | slow_cold vddd=1.95 | 0 | 0 | met on the schematic |
| Design review F12, R2-2: the short ramp with VDDD 1.6 V under VDDA 1.9 V, every code within 1 LSB of ideal | at most 1 | 0 | LSB | fast_hot c0=-1 ns=34 step=4 vddd=1.6 | 0 | 0 | met on the schematic |
| Design review F12, R2-2: the short ramp with VDDD 1.95 V over VDDA 1.7 V, every code within 1 LSB of ideal | at most 1 | 0 | LSB | slow_cold c0=-1 ns=34 step=4 vddd=1.95 | 0 | 0 | met on the schematic |
| Design review F9: each wake settles to within 1 LSB of the ideal code of its input (codes 124 and 3) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Design review R3-1: CK1 rises at least 0.5 ns after P1E falls (50% points), so the comparators' kickback is not sampled | at least 0.5 | 0.5537 | ns | fast_hot | 0.5537 | 0.9295 | met on the schematic |
| Design review R3-1: CK2 rises at least 0.5 ns after P2E falls (50% points) | at least 0.5 | 0.5537 | ns | fast_hot | 0.5537 | 0.9295 | met on the schematic |
| CK1 stays low (under 0.1 V) when EN rises inside phase 1: no comparator decision while the stage samples | at most 0.1 | 1.5394e-05 | V | fast_hot | 8.0593e-06 | 1.5394e-05 | met on the schematic |
| Design review F6: power-down VDDA current with the 13 comparator latches started at VDDA/2 by .ic, EN low from t = 0 (mean at the 20 instants midway between phase edges) | at most 10 | 0.072147 | uA | fast_hot | 0.0015889 | 0.072147 | met on the schematic |
| Design review F6: every raw bit within 10% of a rail after a start from the latch midpoint | at most 10 | 2.3481e-06 | % | fast_hot | 7.8256e-08 | 2.3481e-06 | met on the schematic |

The drawn core's own rows (`signoff/mdac1.toml`, same run): residue gain into a fixed 0.35 pF a side 1.9946
(fast_hot) to 1.9985 (slow_cold); summing-node coupling N(SP) = +0.035 fF, N(SN) = +0.023 fF (limit 0.4 fF);
the planted unshielded strap gave N(SP) = -1.857 fF and was caught; area 48,690 um^2 (180.4 x 269.9 um).

### Run table of that CI run

Minutes per run are wall-clock times of each run folder (its command file to its last output), with up to
eight runs sharing the 8 cores; core-minutes add them up.

| bench | corners | samples | at | runs | minutes a run | core-minutes |
|---|---|---|---|---|---|---|
| ramp (128 samples) | 4 | 1 | - | 4 | 8.4 to 9.8 | 36.3 |
| ramp (short, 34 samples) | fast_hot; slow_cold, slow_hot | 1 | vddd 1.6; 1.95 | 3 | 3.0 to 3.5 | 9.5 |
| wake | 4 | 1 | -, and vddd 1.6 at fast_hot, 1.95 at the slow corners | 7 | 3.1 to 4.4 | 26.4 |
| powerdown | 4 | 1 | as wake | 7 | 1.2 to 1.8 | 9.4 |
| powerdown_ic | 4 | 1 | - | 4 | 0.6 to 0.7 | 2.6 |
| residue | 4 | 10 | - | 40 | 0.9 to 1.0 | 35.8 |
| offset | 4 | 40 | - | 160 | about 0.1 | 20.3 |
| ota | 4 | 1, and 30 at tt | - | 34 | 0.1 to 0.2 | 4.9 |
| clkgen | 4 | 1 | - | 4 | 0.6 | 2.4 |
| logic (command, no corners) | - | - | - | 1 | seconds | 0.0 |
| fault slow_bias_start (wake) | 4 | 1 | - | 4 | 3.2 to 3.9 | 14.2 |
| mdac1_residue (signoff/mdac1.toml) | 4 | 1 | - | 4 | 0.7 | 2.8 |
| coupling (command, mdac1) and its fault | - | - | - | 2 | seconds | 0.0 |
| all | | | | 274 | | 165 |

The rest of the 23 min 54 s is the tools' start-up, DRC, LVS and extraction of the core (under a minute),
pytest and the RTL bench. On a machine with 2 cores the same 165 core-minutes would take about four times as
long.

## Set-up on a fresh machine

Two commands, from the repository's root:

    make sim            # the converter at the typical corner: the stage-1 core's layout, then the ramp bench at tt, 27 C (about 10 minutes on 3 cores)
    bash .ci/run        # installs what the tests use, then runs the tests (make test)

## Make targets

| target | what it does |
|---|---|
| `make tables` | ngspice sweeps of nfet_01v8, nfet_01v8_lvt and pfet_01v8 into gm/ID tables, and an inverter delay table, under `build/tables` |
| `make budget` | prints the error budget and the sizes it implies, from those tables (`doc/design.md`, section 4) |
| `make layout` | draws the stage-1 core, `build/gds/sulpipe_mdac1.gds` (`layout/mdac1.py`, gdstk; seconds) |
| `make extract` | its C-only extraction by `signoff extract`, `build/extracted/sulpipe_mdac1.spice` (seconds) |
| `make sim CORNER=ss TEMP=-40` | the `ramp` bench, stage 1 extracted, at the locked corner of that process (tt, ss: slow_cold, ff: fast_hot), at that temperature; default tt and 27. It runs the 128-sample ramp and the two short ramps of the supply-pairing rows at that corner, on 3 cores; the 128-sample ramp at tt took 9.0 minutes in `make sim` on a clean clone of cbf2399 (2026-12-23), beside a crossings run on 4 other cores |
| `make model CORNER=ss TEMP=-40` | fits the real-number model (`model/sulpipe_model.sv`) at that corner: the fit decks of `benches/fit/` (each stage's residue per DAC state, step response and `.noise`, the comparator thresholds on the ladder) through `signoff sim` of the `model` bench with `fit_only`; parameters under `build/model/CORNER_TEMP/` (about 3 minutes on one core; it prints its progress every 30 s) |
| `make sndr CORNER=ss TEMP=-40` | the model with those parameters on the 2048-point coherent sine (fin = 1021/2048 x 10 MHz, -0.5 dBFS); prints SNDR and ENOB and records them in `doc/model_sndr.csv` (seconds) |
| `make flow` | the kit's stock OpenROAD flow on `sulpipe_digital` (sky130hd, slow and fast corners, 5% derates), then OpenSTA one corner a session: slacks, violations, sleep current (about 70 s on 2 cores) |
| `make logic` | the RTL testbenches (Icarus): `sulpipe_digital` on every digit pattern and EN case, and the model around it; prints `failures = N` |
| `make pytest` | the known-answer tests of the measurements (histogram, FFT SNDR, pairing by edges), the model, the post scripts, the coupling reader and the d_cosim pattern deck |
| `make crossings` | each block's shortest bench at the corner crossings, outside the signed-off corners; writes `doc/crossings.md` (about 15 minutes on 4 cores) |
| `make signoff` | `signoff run signoff/mdac1.toml` (the drawn core: DRC, LVS, extraction, its rows) and `signoff run signoff/sulpipe.toml` (the converter) |
| `make test` | pytest, the RTL benches, the layout, both sign-off runs (the `model` and `flow` benches included), then prints `signoff/pending` |

## Layout of the repository

`spice/` blocks (one subcircuit a file), `benches/` ngspice decks and their post scripts (`benches/fit/`
the model's fit decks, `benches/model.py` the model bench), `layout/` the stage-1 core's drawing script,
`rtl/` the logic, `tb/` its testbenches, `model/` the real-number SystemVerilog model, `flow/` the logic's
OpenROAD flow, `python/sulpipe/` tables, budget, fitting, the model's runner, measurements, plots and the
crossings run, `tests/` known-answer tests and the deliberate-bug patches, `signoff/` the two
configurations, the locked limits and `pending`, `doc/` the design description (`design.md`), the
datasheet, failure notes, the review table (`design_review.rst`), the crossings table, the model's SNDR
record and plots.

## Tools needed

ngspice 45 (with XSPICE and the `ivlng` d_cosim back end), Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Magic, Netgen, KLayout,
Python 3 with numpy and gdstk (pytest and matplotlib for the tests and plots; `.ci/run` installs them, and
`make layout` installs gdstk and numpy where they are missing), the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `signoff run signoff/sulpipe.toml` judges every row of the
specification at every corner and prints a verdict as its last line: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands on the list `signoff/pending`, with its reason.
