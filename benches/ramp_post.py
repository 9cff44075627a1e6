"""Post script of the ramp bench: decodes the codes that ramp.sp wrote in
$SIGNOFF_DIR and prints max_err_lsb, lag, end_err_lsb and codes_checked.

Sample n (n = 0..127) is taken at the fall of P1E in period N0+n, at the
centre of code n; its code is read mid-period after the PHI1 rising edge that
starts period N0+n+4 (latency 4 by edges, design review F3). The ideal code is
the plan's, from the source voltage at the sampling instant. max_err_lsb and
end_err_lsb are taken at latency 4; lag is the latency that fits best, which
the project row requires to be 4.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from sulpipe import measure  # noqa: E402
from sulpipe.waves import read_timing  # noqa: E402

# the vectors that the deck writes, in its order
NAMES = "d6 d5 d4 d3 d2 d1 d0 dvalid oor vinp_s vinn_s".split()


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    t = read_timing(run / "ramp_timing.txt")
    time, data = measure.read_wrdata(run / "ramp_codes.txt", NAMES)
    n0, period, sample, strobe = int(t["n0"]), t["period"], t["sample"], t["strobe"]
    count, latency = int(t["count"]), int(t["latency"])
    bits = {f"d{k}": data[f"d{k}"] for k in range(7)}
    vin = data["vinp_s"] - data["vinn_s"]

    t_sample = (n0 + np.arange(count)) * period + sample
    ideal = measure.ideal_code(np.interp(t_sample, time, vin))
    max_lag = 8
    t_read = (n0 + np.arange(count + max_lag)) * period + strobe
    codes = measure.codes_from_bits(time, bits, t_read)

    lag = measure.best_lag(codes, ideal, max_lag=max_lag)
    at4 = codes[latency:latency + count]
    err = np.abs(at4.astype(int) - ideal.astype(int))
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
