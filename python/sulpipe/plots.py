"""The datasheet's plots, drawn from a bench's run folder.

    python3 -m sulpipe.plots ramp RUN_FOLDER doc/ramp_tt.png

`ramp`: the corrected codes of the 128-sample ramp against the ideal code of
each sample (latency 4), and their difference, from what benches/ramp.sp wrote
(ramp_codes.txt, ramp_timing.txt) in RUN_FOLDER.
"""
import sys
from pathlib import Path

from .waves import ramp_codes


def plot_ramp(run, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    vin, ideal, codes, latency = ramp_codes(run)
    codes = codes[latency:latency + len(ideal)]
    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                               gridspec_kw={"height_ratios": [2, 1]})
    a.step(vin, ideal, where="mid", color="0.6", label="ideal code")
    a.plot(vin, codes, ".", ms=3, label="corrected code")
    a.set_ylabel("code")
    a.legend(loc="upper left")
    a.set_title(title)
    b.plot(vin, codes - ideal, ".", ms=3)
    b.axhline(1, color="r", lw=0.8)
    b.axhline(-1, color="r", lw=0.8)
    b.set_ylim(-3, 3)
    b.set_xlabel("input VINP - VINN at the sampling instant (V)")
    b.set_ylabel("code - ideal (LSB)")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "ramp":
        raise SystemExit(__doc__)
    plot_ramp(argv[1], argv[2], f"sulpipe ramp, {Path(argv[1]).name}")


if __name__ == "__main__":
    main()
