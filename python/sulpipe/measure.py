"""Measurements of sulpipe's codes (numpy only).

Conventions of the whole converter (sulpipe design description, doc/design.md, section Signal levels): Vref = 0.5 V, full scale +-Vref differential,
LSB = 2 Vref / 128; DOUT offset binary, 0 is -FS and 127 is +FS;
ideal code = clip(floor(64 vin / Vref) + 64, 0, 127), vin at the stage-1 sampling instant.
"""
from typing import NamedTuple

import numpy as np

NBITS = 7


def ideal_code(vin, vref=0.5):
    """Ideal code of the converter: clip(floor(64 vin / vref) + 64, 0, 127), as int (array or scalar).

    Code c spans vin from (c - 64) * vref / 64 (included) to (c - 63) * vref / 64.
    """
    half = 2 ** (NBITS - 1)
    x = np.floor(half * np.asarray(vin, dtype=float) / vref) + half
    c = np.clip(x, 0, 2 ** NBITS - 1).astype(int)
    return int(c) if c.ndim == 0 else c


def code_error(codes, vin, vref=0.5):
    """codes - ideal_code(vin, vref), element by element, in LSB (int)."""
    return np.asarray(codes, dtype=int) - ideal_code(vin, vref)


def _per_lag(codes, ideal, max_lag, reduce):
    """reduce(|codes[i + k] - ideal[i]|) over the overlap, for k = 0 .. max_lag (None: no overlap)."""
    c = np.asarray(codes, dtype=int)
    d = np.asarray(ideal, dtype=int)
    out = []
    for k in range(max_lag + 1):
        n = min(len(c) - k, len(d))
        out.append(None if n <= 0 else reduce(np.abs(c[k:k + n] - d[:n])))
    return out


def lag_errors(codes, ideal, max_lag=8):
    """Worst |codes[i + k] - ideal[i]| over the overlap, for k = 0 .. max_lag (None: no overlap)."""
    return _per_lag(codes, ideal, max_lag, lambda e: int(np.max(e)))


def lag_mean_errors(codes, ideal, max_lag=8):
    """Mean |codes[i + k] - ideal[i]| over the overlap, for k = 0 .. max_lag (None: no overlap)."""
    return _per_lag(codes, ideal, max_lag, lambda e: float(np.mean(e)))


def best_lag(codes, ideal, max_lag=8):
    """Lag k in 0 .. max_lag that fits best: the smallest mean |codes[i + k] - ideal[i]| over the
    overlap, then the smallest worst error, then the smallest k.

    codes[i + k] is compared with ideal[i] for i = 0 .. min(len(codes) - k, len(ideal)) - 1. The mean
    decides, so that one large error does not move the lag (on a ramp that moves 1 LSB a sample, a
    one-sample shift costs about 1 LSB on every code). Raises ValueError when no lag has any overlap.
    """
    worst = lag_errors(codes, ideal, max_lag)
    mean = lag_mean_errors(codes, ideal, max_lag)
    valid = [(m, w, k) for k, (m, w) in enumerate(zip(mean, worst)) if w is not None]
    if not valid:
        raise ValueError("no lag in 0..max_lag overlaps the two sequences")
    return min(valid)[2]


class DnlInl(NamedTuple):
    dnl: np.ndarray        # by code, LSB; NaN at the two end codes
    inl: np.ndarray        # by code, LSB; NaN at the two end codes
    missing: list          # inner codes (1 .. 2^n - 2) that never occur
    counts: np.ndarray     # histogram by code


def dnl_inl(codes, nbits=NBITS):
    """Ramp-histogram DNL and INL (uniform ramp through the whole range, overdriving both ends).

    The end codes 0 and 2^n - 1 collect the overdrive and are excluded: the mean count per code is
    taken over the inner codes 1 .. 2^n - 2, DNL[c] = count[c] / mean - 1, and
    INL[c] = DNL[1] + ... + DNL[c] (the error of code c's upper transition, end-point fit: the
    last inner code's INL is 0 by construction). A missing code has DNL = -1.
    """
    n = 2 ** nbits
    c = np.asarray(codes, dtype=int).ravel()
    if c.size and (c.min() < 0 or c.max() >= n):
        raise ValueError("code out of range")
    counts = np.bincount(c, minlength=n).astype(float)
    inner = counts[1:n - 1]
    if inner.sum() == 0:
        raise ValueError("no inner code hit")
    mean = inner.sum() / (n - 2)
    dnl = np.full(n, np.nan)
    inl = np.full(n, np.nan)
    dnl[1:n - 1] = inner / mean - 1.0
    inl[1:n - 1] = np.cumsum(dnl[1:n - 1])
    missing = [int(k) for k in range(1, n - 1) if counts[k] == 0]
    return DnlInl(dnl, inl, missing, counts.astype(int))


def read_wrdata(path, names):
    """Read an ngspice wrdata file written for the vectors `names`, in that order.

    Accepts both layouts: a (time, value) pair of columns for each vector (the default) or one time
    column and then the values (set wr_singlescale); a header line (set wr_vecnames) is skipped.
    Returns (times, {name: values}).
    """
    rows = []
    with open(path) as f:
        for line in f:
            parts = line.split()
            if not parts:
                continue
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                continue          # header line
    a = np.array(rows, dtype=float)
    if a.ndim != 2:
        raise ValueError(f"{path}: no data")
    k = len(names)
    if a.shape[1] == 2 * k:
        return a[:, 0], {nm: a[:, 2 * i + 1] for i, nm in enumerate(names)}
    if a.shape[1] == k + 1:
        return a[:, 0], {nm: a[:, i + 1] for i, nm in enumerate(names)}
    raise ValueError(f"{path}: {a.shape[1]} columns do not fit {k} vectors")


def _norm(name):
    s = name.strip().lower()
    if s.startswith("v(") and s.endswith(")"):
        s = s[2:-1]
    return s


def codes_from_bits(times, bits_by_name, t_strobe, vddd=None):
    """Integer codes from the sampled D6..D0 waveforms at the strobe times.

    bits_by_name maps d6 .. d0 (any case, "v(d6)" also) to voltage arrays sampled at `times`.
    Each bit is read by linear interpolation at each strobe time and is 1 when above half the
    logic supply. The supply is, in this order: the argument vddd; a "vddd" waveform in
    bits_by_name (its value at the strobe); else the highest level that the D6..D0 waveforms
    reach, which is the supply itself because dcosim.inc drives them with dac_bridge
    out_high = {vddd} (if no bit is ever high every code is 0 whatever the threshold).
    A strobe outside the waveform's time span is an error.
    """
    t = np.asarray(times, dtype=float)
    ts = np.atleast_1d(np.asarray(t_strobe, dtype=float))
    if ts.size and (ts.min() < t[0] or ts.max() > t[-1]):
        raise ValueError("strobe time outside the waveform")
    bits = {_norm(k): np.asarray(v, dtype=float) for k, v in bits_by_name.items()}
    for k in range(NBITS):
        if f"d{k}" not in bits:
            raise ValueError(f"bit d{k} missing")
    if vddd is not None:
        vth = np.full(ts.shape, float(vddd) / 2.0)
    elif "vddd" in bits:
        vth = np.interp(ts, t, bits["vddd"]) / 2.0
    else:
        vth = np.full(ts.shape, max(bits[f"d{k}"].max() for k in range(NBITS)) / 2.0)
    code = np.zeros(ts.shape, dtype=int)
    for k in range(NBITS):
        code += (np.interp(ts, t, bits[f"d{k}"]) > vth).astype(int) << k
    return code
