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

RESULTS_TABLE

## Set-up on a fresh machine

Two commands, from the repository's root:

    make sim            # the converter at the typical corner: the ramp bench at tt, 27 C
    bash .ci/run        # installs what the tests use, then runs the tests (make test)

## Make targets

| target | what it does |
|---|---|
| `make tables` | ngspice sweeps of nfet_01v8, nfet_01v8_lvt and pfet_01v8 into gm/ID tables, and an inverter delay table, under `build/tables` |
| `make budget` | prints the error budget of the plan and the sizes it implies, from those tables |
| `make sim CORNER=ss TEMP=-40` | the `ramp` bench at the locked corner of that process (tt, ss: slow_cold, ff: fast_hot), at that temperature; default tt and 27 |
| `make logic` | the RTL testbench of `sulpipe_digital` (Icarus); prints `failures = N` |
| `make pytest` | the known-answer tests of the measurements and the d_cosim pattern deck |
| `make test` | pytest, the RTL bench, `signoff run signoff/sulpipe.toml`, then prints `signoff/pending` |

## Layout of the repository

`spice/` blocks (one subcircuit a file), `benches/` ngspice decks and their post scripts, `rtl/` the logic,
`tb/` its testbench, `python/sulpipe/` tables, budget and measurements, `tests/` known-answer tests,
`signoff/` the configuration, the locked limits and `pending`, `docs/` datasheet, failure notes and the
review table.

## Tools needed

ngspice 45 (with XSPICE and the `ivlng` d_cosim back end), Icarus Verilog, Yosys, Python 3 with numpy
(pytest and matplotlib for the tests and plots, installed by `.ci/run`), the SKY130 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. `signoff run signoff/sulpipe.toml` judges every row of the
specification at every corner and prints a verdict as its last line: only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands on the list `signoff/pending`, with its reason.
