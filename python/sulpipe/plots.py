"""The datasheet's plots, drawn from a bench's run folder.

    python3 -m sulpipe.plots ramp RUN_FOLDER doc/ramp_tt.png
    python3 -m sulpipe.plots dnl MODEL_RUN_FOLDER doc/model_dnl_inl_tt.png
    python3 -m sulpipe.plots fft MODEL_RUN_FOLDER doc/model_fft_tt.png
    python3 -m sulpipe.plots wake WAKE_RUN_FOLDER doc/wake_tt.png

`ramp`: the corrected codes of the 128-sample ramp against the ideal code of
each sample (latency 4), and their difference, from what benches/ramp.sp wrote
(ramp_codes.txt, ramp_timing.txt) in RUN_FOLDER.
`dnl`: ramp-histogram DNL and INL of the model's long ramp (model_long_ramp_codes.txt, written by the
model bench, benches/model.py). `fft`: the spectrum of the model's 2048-point coherent sine
(model_sine_codes.txt). `wake`: the codes read every period of the wake bench against the time after
each EN rise, with DVALID (wake_codes.txt, wake_timing.txt).
"""
import sys
from pathlib import Path

import numpy as np

from . import measure
from .waves import ramp_codes, wake_codes


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_dnl(run, out, title):
    plt = _plt()
    codes = np.loadtxt(Path(run) / "model_long_ramp_codes.txt", dtype=int)
    h = measure.dnl_inl(codes)
    c = np.arange(len(h.dnl))
    fig, (a, b) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    a.step(c, h.dnl, where="mid")
    a.set_ylabel("DNL (LSB)")
    a.set_title(title)
    b.step(c, h.inl, where="mid")
    b.set_ylabel("INL (LSB)")
    b.set_xlabel("code")
    for ax in (a, b):
        ax.axhline(0, color="0.6", lw=0.8)
        ax.set_ylim(-0.5, 0.5)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def plot_fft(run, out, title, fs=10e6, fin_bin=1021):
    plt = _plt()
    codes = np.loadtxt(Path(run) / "model_sine_codes.txt", dtype=float)
    n = len(codes)
    spec = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full = (2 ** measure.NBITS / 2) ** 2 * (n / 2) ** 2     # a full-scale sine's bin power
    db = 10 * np.log10(np.maximum(spec, 1e-30) / full)
    sndr_db, enob = measure.sndr(codes.astype(int), fs, fin_bin)
    f = np.arange(len(spec)) * fs / n
    fig, ax = plt.subplots(figsize=(6, 3.5))
    ax.plot(f[1:] / 1e6, db[1:], lw=0.7)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBFS")
    ax.set_ylim(-110, 5)
    ax.set_title(f"{title}: SNDR {sndr_db:.2f} dB, ENOB {enob:.2f}")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def plot_wake(run, out, title):
    plt = _plt()
    t_read, codes, dvalid, ideal, t = wake_codes(run)
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for k, (rise, fall) in enumerate([(t["en_rise1"], t["en_fall1"]), (t["en_rise2"], t["end"])], 1):
        m = (t_read > rise) & (t_read < fall)
        x = (t_read[m] - rise) * 1e6
        ax.plot(x, codes[m], ".-", ms=3, lw=0.6, label=f"wake {k}: code read each period")
        ax.plot(x[dvalid[m]], codes[m][dvalid[m]], "o", mfc="none", ms=5, color="k",
                label="DVALID high" if k == 1 else None)
    ax.axvline(2.0, color="r", lw=0.8)
    ax.set_xlabel("time after EN rises (us)")
    ax.set_ylabel("DOUT")
    ax.set_title(title)
    ax.legend(fontsize=7, loc="center right")
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def plot_ramp(run, out, title):
    plt = _plt()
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
    kinds = {"ramp": (plot_ramp, "sulpipe ramp"), "dnl": (plot_dnl, "sulpipe model, long ramp"),
             "fft": (plot_fft, "sulpipe model, 2048-point sine"), "wake": (plot_wake, "sulpipe wake-up")}
    if len(argv) != 3 or argv[0] not in kinds:
        raise SystemExit(__doc__)
    fn, what = kinds[argv[0]]
    fn(argv[1], argv[2], f"{what}, {Path(argv[1]).name}")


if __name__ == "__main__":
    main()
