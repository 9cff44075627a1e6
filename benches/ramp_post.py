"""Post script of the short-ramp bench (ramp_short), and the ramp figures of the command bench
ramp (benches/ramp.py, through report): decodes the codes that ramp.sp wrote in $SIGNOFF_DIR and
prints codes_checked, max_err_lsb, end_err_lsb, lag and the OOR figures.

Sample n (n = 0..count-1, count and N0 from ramp_timing.txt: 128 samples one
code apart, or the 34 of the short ramp 4 codes apart) is taken at the fall of
P1E in period N0+n; its code is read mid-period after the PHI1 rising edge that
starts period N0+n+4 (latency 4 by edges, design review F3). The ideal code is
the converter's, from the source voltage at the sampling instant. max_err_lsb and
end_err_lsb are taken at latency 4; lag is the latency that fits best, which
the project row requires to be 4.

OOR (design review R4-2): OOR means at or beyond an end code. The ramp runs 3 samples beyond each
end (from 3 sample steps before sample 0 to 3 after the last); over all of them OOR, read with the
code, must equal (DOUT is 0 or 127): oor_mismatch counts the samples where it does not. The
samples whose input lies beyond full scale (vin < -Vref or vin >= +Vref: six on the 128-sample
ramp) must show OOR high: oor_beyond_checked counts them, oor_beyond_missed those with OOR low.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from sulpipe import measure, waves  # noqa: E402

MAX_LAG = 8


def oor_figures(run):
    """OOR against the code over every sample of the ramp, the 3 beyond each end included."""
    t = waves.read_timing(run / "ramp_timing.txt")
    time, data = measure.read_wrdata(run / "ramp_codes.txt", waves.RAMP_NAMES)
    n0, period, count = int(t["n0"]), t["period"], int(t["count"])
    latency = int(t["latency"])
    s = np.arange(-3, count + 3)
    vin = np.interp((n0 + s) * period + t["sample"], time, data["vinp_s"] - data["vinn_s"])
    t_read = (n0 + s + latency) * period + t["strobe"]
    codes = measure.codes_from_bits(time, {f"d{k}": data[f"d{k}"] for k in range(7)}, t_read)
    high = max(data[f"d{k}"].max() for k in range(7))
    oor = np.interp(t_read, time, data["oor"]) > high / 2
    ends = (codes == 0) | (codes == 127)
    beyond = (vin < -0.5) | (vin >= 0.5)
    print(f"oor_samples = {len(s)}")
    print(f"oor_mismatch = {int(np.sum(oor != ends))}")
    print(f"oor_beyond_checked = {int(np.sum(beyond))}")
    print(f"oor_beyond_missed = {int(np.sum(beyond & ~oor))}")
    for i in np.nonzero(oor != ends)[0][:5]:
        print(f"# OOR {int(oor[i])} with code {codes[i]} at sample {s[i]}")


def report(run):
    """Print the figures of the ramp that ramp.sp wrote in the folder `run` (also called by the
    command bench benches/ramp.py, which runs the deck in its own folder)."""
    run = Path(run)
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
    oor_figures(run)
    worst = int(np.argmax(err))
    print(f"# worst sample {worst}: code {at4[worst]} ideal {ideal[worst]}")


def main():
    report(os.environ.get("SIGNOFF_DIR", "."))


if __name__ == "__main__":
    main()
