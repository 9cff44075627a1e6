# Design failures

Each entry: what failed, its cause, its fix. Figures name the run that showed them.

## Clock generator: 9.4 uA in power-down at fast_hot
- What: `signoff sim signoff/dev/lead.toml support --corner fast_hot` (a development bench of the clock
  generator, bias and ladder) gave 9.4 uA from VDDA with EN low, against a 3 uA budget for the whole
  converter.
- Cause: every pfet was L = 0.15 um. An off pfet_01v8 of L = 0.15 leaks about 190 nA per um of width at
  ff, 125 C, 1.9 V, against 0.03 nA/um at L = 0.25 (a one-device ngspice operating point at the ff
  corner); half of the clock generator's pfets are off in power-down.
- Fix: every pfet of the clock generator, bias and ladder is L = 0.25 um; the same run then gave 18 nA.
