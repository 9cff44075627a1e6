"""What the benches write in their run folder, read back: the timing words a
deck echoes, and the codes of the ramp and wake benches (the waveforms come
through sulpipe.measure.read_wrdata)."""
from pathlib import Path

import numpy as np

from . import measure

# the vectors that benches/ramp.sp and benches/wake.sp write, in their order
RAMP_NAMES = "d6 d5 d4 d3 d2 d1 d0 dvalid oor vinp_s vinn_s".split()
WAKE_NAMES = "d6 d5 d4 d3 d2 d1 d0 dvalid oor en vinp_s vinn_s".split()


def read_timing(path):
    """'key value key value ...' written by a deck's echo."""
    words = Path(path).read_text().split()
    if len(words) % 2:
        raise ValueError(f"{path}: unpaired words")
    return {k: float(v) for k, v in zip(words[::2], words[1::2])}


def _bits(data):
    return {f"d{k}": data[f"d{k}"] for k in range(7)}


def ramp_codes(run, max_lag=0, stem="ramp"):
    """Sample n (n = 0..count-1) is taken at the fall of P1E in period n0+n.
    Returns (vin at each sampling instant, its ideal code, the codes read
    mid-period after the PHI1 rises that start periods n0+n for n = 0 ..
    count-1+max(latency, max_lag), and the latency). stem names the files,
    STEM_timing.txt and STEM_codes.txt: ramp (benches/ramp.sp) or sine
    (benches/sine.sp, which writes the same vectors)."""
    run = Path(run)
    t = read_timing(run / f"{stem}_timing.txt")
    time, data = measure.read_wrdata(run / f"{stem}_codes.txt", RAMP_NAMES)
    n0, period, count = int(t["n0"]), t["period"], int(t["count"])
    t_sample = (n0 + np.arange(count)) * period + t["sample"]
    vin = np.interp(t_sample, time, data["vinp_s"] - data["vinn_s"])
    t_read = (n0 + np.arange(count + max(int(t["latency"]), max_lag))) * period + t["strobe"]
    codes = measure.codes_from_bits(time, _bits(data), t_read)
    return vin, measure.ideal_code(vin).astype(int), codes.astype(int), int(t["latency"])


def wake_codes(run):
    """Codes read mid-period after every PHI1 rise of the wake bench, with the
    read times, DVALID at each, the ideal code of the input, and the timing."""
    run = Path(run)
    t = read_timing(run / "wake_timing.txt")
    time, data = measure.read_wrdata(run / "wake_codes.txt", WAKE_NAMES)
    t_read = np.arange(int(t["end"] / t["period"]) - 1) * t["period"] + t["strobe"]
    codes = measure.codes_from_bits(time, _bits(data), t_read).astype(int)
    dvalid = np.interp(t_read, time, data["dvalid"]) > 0.5 * data["en"].max()
    vin = np.interp(t_read, time, data["vinp_s"] - data["vinn_s"])
    return t_read, codes, dvalid, measure.ideal_code(vin).astype(int), t
