"""Post script of the sine bench: the SNDR of the converter's codes on a coherent sine near Nyquist.

Reads sine_codes.txt and sine_timing.txt that benches/sine.sp wrote in $SIGNOFF_DIR. Sample n
(n = 0..count-1) is taken at the fall of P1E in period n0+n and read mid-period after the PHI1
rising edge that starts period n0+n+4 (latency 4 by edges, design review F3). Prints sndr_db and
enob (python/sulpipe/measure.py: FFT of the 128 codes with no window, the signal at bin fin and
everything else but DC counted as noise and distortion; it refuses a record that is not coherent),
codes_checked, and the codes themselves as comment lines, for comparing solver settings.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from sulpipe import measure, waves  # noqa: E402

FS = 10e6


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    t = waves.read_timing(run / "sine_timing.txt")
    _, _, codes, latency = waves.ramp_codes(run, stem="sine")
    count = int(t["count"])
    record = codes[latency:latency + count]
    if len(record) != count:
        raise SystemExit(f"sine_post: {len(record)} codes read, {count} expected")
    sndr_db, enob = measure.sndr(record, FS, int(t["fin"]))
    print(f"codes_checked = {count}")
    print(f"sndr_db = {sndr_db:.4f}")
    print(f"enob = {enob:.4f}")
    print("# codes " + " ".join(str(int(c)) for c in record))


if __name__ == "__main__":
    main()
