"""Post script of the ramp bench: decodes the codes that ramp.sp wrote in
$SIGNOFF_DIR and prints max_err_lsb, lag, end_err_lsb and codes_checked.

Sample n (n = 0..count-1, count and N0 from ramp_timing.txt: 128 samples one
code apart, or the 34 of the short ramp 4 codes apart) is taken at the fall of
P1E in period N0+n; its code is read mid-period after the PHI1 rising edge that
starts period N0+n+4 (latency 4 by edges, design review F3). The ideal code is
the converter's, from the source voltage at the sampling instant. max_err_lsb and
end_err_lsb are taken at latency 4; lag is the latency that fits best, which
the project row requires to be 4.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from sulpipe import measure, waves  # noqa: E402

MAX_LAG = 8


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    _, ideal, codes, latency = waves.ramp_codes(run, max_lag=MAX_LAG)
    count = len(ideal)
    lag = measure.best_lag(codes, ideal, max_lag=MAX_LAG)
    at4 = codes[latency:latency + count]
    err = np.abs(at4 - ideal)
    ends = (ideal <= 3) | (ideal >= 124)
    if not ends.any():
        raise SystemExit("ramp_post: no end codes in the ramp")
    print(f"codes_checked = {len(err)}")
    print(f"max_err_lsb = {err.max()}")
    print(f"end_err_lsb = {err[ends].max()}")
    print(f"lag = {lag}")
    worst = int(np.argmax(err))
    print(f"# worst sample {worst}: code {at4[worst]} ideal {ideal[worst]}")


if __name__ == "__main__":
    main()
