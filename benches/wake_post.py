"""Post script of the wake bench: decodes the codes that wake.sp wrote and
prints err_lsb, err_1us_lsb, dvalid_err_lsb and each wake's settled code.

Codes are read mid-period, after each PHI1 rising edge. A wake's settled code
is the median of the last 5 codes read before EN falls (or the run ends),
2.3 to 2.8 us after EN rose in wake.sp; err_lsb is the worst |code - settled| over the codes
read 2 us or more after EN rose (err_1us_lsb: 1 us or more), in both wakes.
settled_err_lsb is the worst |settled code - ideal code| of the two wakes: a
converter that settles, but to a wrong code (one whose bias is still coming
up, say), passes err_lsb and fails this.
dvalid_err_lsb is the worst |code - the ideal code of the input| over every
code read with DVALID high, whenever that is (design review F8); a run in
which DVALID never rises prints no dvalid_err_lsb, and the row fails.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from sulpipe import waves  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    t_read, codes, dvalid, ideal, t = waves.wake_codes(run)
    wakes = [(t["en_rise1"], t["en_fall1"]), (t["en_rise2"], t["end"])]
    err2, err1, off = [], [], []
    for k, (rise, fall) in enumerate(wakes, 1):
        inside = (t_read > rise) & (t_read < fall)
        settled = int(np.median(codes[inside][-5:]))
        err2.append(np.abs(codes[inside & (t_read >= rise + 2e-6)] - settled).max())
        err1.append(np.abs(codes[inside & (t_read >= rise + 1e-6)] - settled).max())
        want = int(np.median(ideal[inside][-5:]))
        off.append(abs(settled - want))
        print(f"settled_code_{k} = {settled}")
        print(f"ideal_code_{k} = {want}")
    print(f"err_lsb = {max(err2)}")
    print(f"err_1us_lsb = {max(err1)}")
    print(f"settled_err_lsb = {max(off)}")
    if dvalid.any():
        print(f"dvalid_err_lsb = {np.abs(codes[dvalid] - ideal[dvalid]).max()}")
        for k, (rise, _) in enumerate(wakes, 1):
            first = t_read[(t_read > rise) & dvalid][:1] - rise
            if len(first):
                print(f"dvalid_after_us_{k} = {first[0] * 1e6:.2f}")
    else:
        print("# DVALID never rose: no dvalid_err_lsb")


if __name__ == "__main__":
    main()
