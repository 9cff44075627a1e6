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

The specification table of `signoff run signoff/sulpipe.toml`, as run by `.ci/run` on a clean clone of commit
de6049d on 2026-12-22 (8 cores; `.ci/run` took 63 minutes in all; one corner of `ramp` took 36 minutes beside the other runs). Every block is
simulated from its schematic: the drawn first-stage core is not built yet (`signoff/pending`), so the rows
that the specification takes on the extracted core stand on schematics. The verdict of that run is
SIGNOFF OPEN: the two model rows are not built yet and stand on `signoff/pending`; every other row is met, and
the planted fault (`tests/faults/slow_bias_start.patch`) was caught. Where names the corner of the worst value;
Least and Greatest span every corner and sample. Per-corner figures: `doc/datasheet.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, first stage extracted: largest \|corrected code - ideal code\| on the 128-sample full-scale ramp | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| First MDAC residue gain, extracted, fixed-seed mismatch, every sample at every corner | at least 1.99, at most 2.01 | 1.9951 |  | fast_hot sample 6 | 1.9951 | 1.9992 | met on the schematic |
| Comparator offset before any trim, schematic mismatch: mean +- 3 sigma | at least -60, at most 60 | -22.619 | mV | slow_hot, 3sigma of 40 samples | -22.619 | 19.919 | met on the schematic |
| Transistors: every code from 2 us after EN rises lies within 1 LSB of the settled code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Active power, transistors, 10 MS/s | at most 8 | 1.8429 | mW | tt | 1.8429 | 1.8429 | met on the schematic |
| Supply current with EN low and the clock phases still running, transistors | at most 10 | 0.14989 | uA | fast_hot | 0.057045 | 0.14989 | met on the schematic |
| Model SNDR at 10 MS/s, input near Nyquist, model fitted at that corner | at least 40 |  | dB |  |  |  | not measured |
| Largest \|model code - transistor code\| on the shared 128-sample ramp | at most 1 |  | LSB |  |  |  | not measured |
| Stretch: model SNDR near Nyquist | at least 42 |  | dB |  |  |  | not measured (stretch) |
| Stretch: every code from 1 us after EN rises lies within 1 LSB of the settled code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic (stretch) |
| Transistors, schematic: largest \|corrected code - ideal code\| on the 128-sample ramp at tt | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Design review F3: the latency that fits the ramp best is 4 periods, by edges | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Each opamp's DC gain in its stage's feedback network and load (specification: at least 60 dB) | at least 60 | 71.749 | dB | fast_hot | 71.749 | 79.812 | met |
| Each opamp's differential-loop phase margin (specification: at least 55 degrees) | at least 55 | 71.026 | deg | fast_hot | 71.026 | 88.61 | met |
| Each opamp's common-mode loop phase margin (specification: at least 55 degrees) | at least 55 | 77.076 | deg | fast_hot | 77.076 | 94.635 | met |
| Design review F10: error 40 ns after a full-scale residue step, each opamp in its stage | at most 0.05 | 0.0079702 | % | slow_hot | 0.00071223 | 0.0079702 | met |
| Design review F8: worst \|code - ideal\| of every code read with DVALID high | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| The RTL testbench of sulpipe_digital: every digit pattern, latency by edges, EN cases | at most 0 | 0 |  | tt | 0 | 0 | met |
| Second review, case 1: stage-1 opamp input-referred offset, mean +- 3 sigma (budget: 1.1 x 3 mV = 0.42 LSB of the static error) | at least -3, at most 3 | -2.876 | mV | tt, 3sigma of 30 samples | -2.876 | 2.4963 | met |
| Design review F12, second review case 2: power-down supply current with the logic supply at both ends of its range, at every corner | at most 10 | 0.14989 | uA | fast_hot vddd=1.95 | 0.055484 | 0.14989 | met on the schematic |
| Design review F12, second review case 2: the wake bench (two wakes, codes 124 and 3, DVALID) with the logic supply at both ends of its range, at every corner: an active crossing check | at most 1 | 0 | LSB | tt vddd=1.6 | 0 | 0 | met on the schematic |
| Design review F9: each wake settles to within 1 LSB of the ideal code of its input (codes 124 and 3) | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |

## Set-up on a fresh machine

Two commands, from the repository's root:

    make sim            # the converter at the typical corner: the stage-1 core's layout, then the ramp bench at tt, 27 C (about 13 minutes on one core)
    bash .ci/run        # installs what the tests use, then runs the tests (make test)

## Make targets

| target | what it does |
|---|---|
| `make tables` | ngspice sweeps of nfet_01v8, nfet_01v8_lvt and pfet_01v8 into gm/ID tables, and an inverter delay table, under `build/tables` |
| `make budget` | prints the error budget and the sizes it implies, from those tables (`doc/design.md`, section 4) |
| `make layout` | draws the stage-1 core, `build/gds/sulpipe_mdac1.gds` (`layout/mdac1.py`, gdstk; seconds) |
| `make extract` | its C-only extraction by `signoff extract`, `build/extracted/sulpipe_mdac1.spice` (seconds) |
| `make sim CORNER=ss TEMP=-40` | the `ramp` bench, stage 1 extracted, at the locked corner of that process (tt, ss: slow_cold, ff: fast_hot), at that temperature; default tt and 27 |
| `make logic` | the RTL testbench of `sulpipe_digital` (Icarus); prints `failures = N` |
| `make pytest` | the known-answer tests of the measurements, the coupling reader and the d_cosim pattern deck |
| `make crossings` | each block's shortest bench at the corner crossings, outside the signed-off corners; writes `doc/crossings.md` (about 15 minutes on 4 cores) |
| `make signoff` | `signoff run signoff/mdac1.toml` (the drawn core: DRC, LVS, extraction, its rows) and `signoff run signoff/sulpipe.toml` (the converter) |
| `make test` | pytest, the RTL bench, the layout, both sign-off runs, then prints `signoff/pending` |

## Layout of the repository

`spice/` blocks (one subcircuit a file), `benches/` ngspice decks and their post scripts, `layout/` the
stage-1 core's drawing script, `rtl/` the logic, `tb/` its testbench, `python/sulpipe/` tables, budget,
measurements and the crossings run, `tests/` known-answer tests and the deliberate-bug patches, `signoff/`
the two configurations, the locked limits and `pending`, `doc/` the design description (`design.md`), the
datasheet, failure notes, the review table (`design_review.rst`), the crossings table and plots.

## Tools needed

ngspice 45 (with XSPICE and the `ivlng` d_cosim back end), Icarus Verilog, Yosys, Magic, Netgen, KLayout,
Python 3 with numpy and gdstk (pytest and matplotlib for the tests and plots; `.ci/run` installs them, and
`make layout` installs gdstk and numpy where they are missing), the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `signoff run signoff/sulpipe.toml` judges every row of the
specification at every corner and prints a verdict as its last line: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands on the list `signoff/pending`, with its reason.
