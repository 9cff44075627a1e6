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
ab5add7 on 2026-12-23, with an empty HOME and CI=true, alone on 8 cores: `.ci/run` took 49 min 35 s in all. Its
verdict is SIGNOFF PASS, with the four planted faults caught (`slow_bias_start` fails `wake_settled`,
`mdac2_cf_unit_missing` fails `model_sndr`, `logic_stage4_weight` fails `logic_failures`; the layout fault
`sn_strap_unshielded` fails `sn_coupling_sp` in `signoff/mdac1.toml`, which also ended SIGNOFF PASS in the
same run). The stage-1 core is drawn (`layout/mdac1.py`) and every converter bench simulates its C-only
extraction; every other block is simulated from its schematic, so signoff's Status column reads "met on the
schematic" wherever a bench also carries schematic blocks. The model rows judge the real-number model fitted
at that corner by the `model` bench; the flow rows judge `sulpipe_digital` through the OpenROAD flow. Where
names the corner of the worst value; Least and Greatest span every corner and sample. Per-corner figures:
`doc/datasheet.md`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, first stage extracted: largest \|corrected code - ideal code\| on the 128-sample full-scale ramp | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| First MDAC residue gain, extracted, fixed-seed mismatch, every sample at every corner | at least 1.99, at most 2.01 | 1.9935 |  | fast_hot sample 3 | 1.9935 | 1.9997 | met on the schematic |
| Comparator offset before any trim, schematic mismatch: mean +- 3 sigma | at least -60, at most 60 | -22.619 | mV | slow_hot, 3sigma of 40 samples | -22.619 | 19.919 | met on the schematic |
| Transistors: every code from 2 us after EN rises lies within 1 LSB of the settled code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Active power, transistors, 10 MS/s | at most 8 | 1.8858 | mW | tt | 1.8858 | 1.8858 | met on the schematic |
| Supply current with EN low and the clock phases still running, transistors | at most 10 | 0.16349 | uA | fast_hot | 0.066222 | 0.16349 | met on the schematic |
| Model SNDR at 10 MS/s, input near Nyquist, model fitted at that corner | at least 40 | 43.323 | dB | fast_hot | 43.323 | 43.508 | met on the schematic |
| Largest \|model code - transistor code\| on the shared 128-sample ramp | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Stretch: model SNDR near Nyquist | at least 42 | 43.323 | dB | fast_hot | 43.323 | 43.508 | met on the schematic (stretch) |
| Stretch: every code from 1 us after EN rises lies within 1 LSB of the settled code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic (stretch) |
| Transistors, first stage extracted: largest \|corrected code - ideal code\| on the 128-sample ramp at tt | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| Design review F3: the latency that fits the ramp best is 4 periods, by edges | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Each opamp's DC gain in its stage's feedback network and load (specification: at least 60 dB) | at least 60 | 71.749 | dB | fast_hot | 71.749 | 79.812 | met |
| Each opamp's differential-loop phase margin (specification: at least 55 degrees) | at least 55 | 71.026 | deg | fast_hot | 71.026 | 88.61 | met |
| Each opamp's common-mode loop phase margin (specification: at least 55 degrees) | at least 55 | 77.076 | deg | fast_hot | 77.076 | 94.635 | met |
| Design review F10: error 40 ns after a full-scale residue step, each opamp in its stage | at most 0.05 | 0.0079702 | % | slow_hot | 0.00071223 | 0.0079702 | met |
| Design review F8: worst \|code - ideal\| of every code read with DVALID high | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| The RTL testbenches: sulpipe_digital on every digit pattern, latency by edges and EN case; the model around it on ideal ramps beyond both ends (codes, OOR), no X or Z on any output after power-up or EN falling | at most 0 | 0 |  | tt | 0 | 0 | met |
| Second review, case 1: stage-1 opamp input-referred offset, mean +- 3 sigma (budget: 1.1 x 3 mV = 0.42 LSB of the static error) | at least -3, at most 3 | -2.876 | mV | tt, 3sigma of 30 samples | -2.876 | 2.4963 | met |
| Design review F12, R2-2: power-down supply current with VDDD 1.6 V under VDDA 1.9 V | at most 10 | 0.16191 | uA | fast_hot vddd=1.6 | 0.16191 | 0.16191 | met on the schematic |
| Design review F12, R2-2: power-down supply current with VDDD 1.95 V over VDDA 1.7 V | at most 10 | 0.11928 | uA | slow_hot vddd=1.95 | 0.061067 | 0.11928 | met on the schematic |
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
| Design review R4-2: on every sample of the ramp, the 3 beyond each end included, OOR equals (DOUT is 0 or 127) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Design review R4-2: OOR is high on every ramp sample beyond full scale | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Design review R4-2: the ramp has its six samples beyond full scale (3 below -FS, 3 above +FS) | at least 6 | 6 |  | tt | 6 | 6 | met on the schematic |
| Design review R4-1: the transistor record of the model bench fits the ramp best at latency 4, by edges | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| Design review R4-1: the model's record fits the ramp best at latency 4, by edges, as the transistors' does | at least 4, at most 4 | 4 |  | tt | 4 | 4 | met on the schematic |
| No missing code on the model's long ramp (64 samples a code, fitted at that corner) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| sulpipe_digital routed, OpenSTA at ss_n40C_1v60, max RC, 5% derates: worst setup-side slack over every path group (setup, recovery, clock gating, EN and FASTCHG bounds, ports) | at least 0 | 3.343 | ns | tt | 3.343 | 3.343 | met |
| sulpipe_digital routed, OpenSTA at ff_100C_1v95, min RC, 5% derates: worst setup-side slack over every path group | at least 0 | 4.507 | ns | tt | 4.507 | 4.507 | met |
| sulpipe_digital routed, OpenSTA at ss_n40C_1v60, max RC, 5% derates: worst hold-side slack over every path group (hold, clock gating, ports) | at least 0 | 0.703 | ns | tt | 0.703 | 0.703 | met |
| sulpipe_digital routed, OpenSTA at ff_100C_1v95, min RC, 5% derates: worst hold-side slack over every path group | at least 0 | 0.193 | ns | tt | 0.193 | 0.193 | met |
| sulpipe_digital: the detailed router's final count of DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| sulpipe_digital: nets that break the antenna rule in OpenROAD's check_antennas on the routed design | at most 0 | 0 |  | tt | 0 | 0 | met |

The drawn core's own rows (`signoff/mdac1.toml`, same run): residue gain into a fixed 0.35 pF a side
1.9946 (fast_hot) to 1.9985 (slow_cold); summing-node coupling N(SP) = +0.035 fF, N(SN) = +0.023 fF (limit 0.4 fF); area 48,690 um^2
(180.4 x 269.9 um).

### Run table of that CI run

Made by `python3 -m sulpipe.runtable build/signoff/sulpipe build/signoff/mdac1` from that run's folders.
Minutes per run are wall-clock times of each run folder (its command file to its last output), with up to
eight runs sharing the 8 cores; core-minutes add them up. The `model` bench runs the fit decks, the
transistor ramp and the model; each fault reruns its row's bench at every corner of that row.

| folder | bench | kind | runs | minutes a run | core-minutes |
|---|---|---|---|---|---|
| sulpipe | cells | sulpipe_mdac1 | 1 | 0.0 | 0.0 |
| sulpipe | faults/logic_stage4_weight/run/spec/logic | plain | 1 | 0.0 | 0.0 |
| sulpipe | faults/mdac2_cf_unit_missing/run/cells | sulpipe_mdac1 | 1 | 0.0 | 0.0 |
| sulpipe | faults/mdac2_cf_unit_missing/run/spec/model | plain | 4 | 9.7 to 11.3 | 41.9 |
| sulpipe | faults/slow_bias_start/run/cells | sulpipe_mdac1 | 1 | 0.0 | 0.0 |
| sulpipe | faults/slow_bias_start/run/spec/wake | plain | 4 | 3.7 to 3.9 | 15.2 |
| sulpipe | spec/clkgen | plain | 4 | 0.6 | 2.3 |
| sulpipe | spec/flow | plain | 1 | 1.3 | 1.3 |
| sulpipe | spec/logic | plain | 1 | 0.0 | 0.0 |
| sulpipe | spec/model | plain | 4 | 11.5 to 12.4 | 47.9 |
| sulpipe | spec/offset | samples | 160 | 0.1 to 0.2 | 21.3 |
| sulpipe | spec/ota | plain | 4 | 0.1 | 0.6 |
| sulpipe | spec/ota | samples | 30 | 0.1 | 4.8 |
| sulpipe | spec/powerdown | plain | 4 | 1.2 to 1.5 | 5.7 |
| sulpipe | spec/powerdown | vddd_1.6 | 1 | 1.4 | 1.4 |
| sulpipe | spec/powerdown | vddd_1.95 | 2 | 1.6 | 3.2 |
| sulpipe | spec/powerdown_ic | plain | 4 | 0.7 to 0.9 | 3.2 |
| sulpipe | spec/ramp | c0_-1_ns_34_step_4_vddd_1.6 | 1 | 4.0 | 4.0 |
| sulpipe | spec/ramp | c0_-1_ns_34_step_4_vddd_1.95 | 2 | 3.7 to 4.3 | 8.1 |
| sulpipe | spec/ramp | plain | 4 | 9.6 to 10.9 | 40.9 |
| sulpipe | spec/residue | samples | 40 | 0.8 to 1.2 | 36.3 |
| sulpipe | spec/wake | plain | 4 | 3.8 to 4.7 | 16.8 |
| sulpipe | spec/wake | vddd_1.6 | 1 | 4.1 | 4.1 |
| sulpipe | spec/wake | vddd_1.95 | 2 | 4.1 to 4.7 | 8.9 |
| mdac1 | cells | sulpipe_mdac1 | 1 | 0.0 | 0.0 |
| mdac1 | faults/sn_strap_unshielded/run/cells | sulpipe_mdac1 | 1 | 0.0 | 0.0 |
| mdac1 | faults/sn_strap_unshielded/run/spec/coupling | plain | 4 | 0.0 | 0.0 |
| mdac1 | spec/coupling | plain | 4 | 0.0 | 0.0 |
| mdac1 | spec/mdac1_residue | plain | 4 | 0.7 | 2.7 |
| all | | | 295 | | 270.8 |

Signoff runs the faults after the specification rows, so the wall-clock time is longer than the
core-minutes over 8; on a machine with 2 cores the same core-minutes would take about four times as long.
No row, corner or bench was dropped for time.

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
