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


# ---------------- coherent sine and FFT SNDR ----------------
def coherent_sine(n, fin_bin, amplitude_dbfs, vref=0.5):
    """n samples of a sine of fin_bin cycles in the record: A sin(2 pi fin_bin k / n), k = 0 .. n - 1,
    with A = vref 10^(amplitude_dbfs / 20) (full scale is +-vref differential)."""
    k = np.arange(int(n))
    return vref * 10.0 ** (amplitude_dbfs / 20.0) * np.sin(2.0 * np.pi * fin_bin * k / n)


# The coherence test: the two bins beside the signal together may hold LEAK_DBC of the signal power or
# LEAK_FLOOR times the mean power of the other noise bins, whichever is larger. Two bins of random noise
# exceed 20 times their mean with probability 21 exp(-20) = 4e-8; leakage under that bound is at most
# about 1.65 x 20 mean bins of the ~1000 noise bins of a 2048-point record, under 0.15 dB of SNDR.
LEAK_DBC = -70.0
LEAK_FLOOR = 10.0


def sndr(codes, fs, fin_bin):
    """SNDR (dB) and ENOB of a coherent record: (sndr_db, enob).

    FFT of the codes with the mean removed and no window. The signal is bin fin_bin (with its mirror
    n - fin_bin); noise and distortion are every other bin except DC. ENOB = (SNDR - 1.76) / 6.02.
    fs (Hz) only names the rate; the bins do not depend on it.

    ValueError when the record is empty, its length is not a power of two, fin_bin is not in
    1 .. n/2 - 1 or shares a factor with n (that is, it is even: the samples would repeat within the
    record), the largest bin is not fin_bin, or the signal leaks: the power of the two bins beside it
    (fin_bin - 1 and fin_bin + 1) exceeds both LEAK_DBC (-70 dBc) of the signal and 2 LEAK_FLOOR (20)
    times the mean power of the other noise bins. A sine 0.01 bin off puts -37 dBc in those two bins,
    0.001 bin off -57 dBc; an ideal 7-bit quantiser on the coherent sine (2048 points, bin 1021,
    -0.5 dBFS) puts -93 dBc there.
    """
    x = np.asarray(codes, dtype=float).ravel()
    n = x.size
    if n == 0:
        raise ValueError("sndr: empty record")
    if n & (n - 1) or n < 8:
        raise ValueError(f"sndr: record length {n} is not a power of two (>= 8)")
    if not fs > 0:
        raise ValueError("sndr: fs must be positive")
    fin_bin = int(fin_bin)
    if not 1 <= fin_bin <= n // 2 - 1:
        raise ValueError(f"sndr: fin_bin {fin_bin} outside 1 .. {n // 2 - 1}")
    if np.gcd(fin_bin, n) != 1:
        raise ValueError(f"sndr: fin_bin {fin_bin} shares a factor with the length {n}")
    p = np.abs(np.fft.fft(x - x.mean())) ** 2
    half = p[: n // 2 + 1].copy()            # one side: bins 0 .. n/2
    half[1: n // 2] *= 2.0                   # with their mirrors (bin n/2 has none)
    signal = half[fin_bin]
    if signal <= 0.0 or np.argmax(half[1:]) + 1 != fin_bin:
        raise ValueError(f"sndr: bin {fin_bin} is not the largest: not the signal's bin")
    noise_bins = np.ones(n // 2 + 1, dtype=bool)
    noise_bins[[0, fin_bin]] = False
    noise = half[noise_bins].sum()
    beside = half[fin_bin - 1] + half[fin_bin + 1]
    others = noise_bins.copy()
    others[[fin_bin - 1, fin_bin + 1]] = False
    floor = half[others].mean() if others.any() else 0.0
    if beside > signal * 10.0 ** (LEAK_DBC / 10.0) and beside > LEAK_FLOOR * 2.0 * floor:
        raise ValueError(f"sndr: record not coherent: the bins beside the signal hold "
                         f"{10 * np.log10(beside / signal):.1f} dBc")
    if noise <= 0.0:
        raise ValueError("sndr: no noise at all: SNDR unbounded")
    s = 10.0 * np.log10(signal / noise)
    return float(s), float((s - 1.76) / 6.02)


# ---------------- pairing two records by edges (design review R4-1) ----------------
def _mean_dev(a, b, start, count, k):
    """Mean |a[start + n + k] - b[start + n]| over the n in 0 .. count-1 where both exist (None: none)."""
    n = np.arange(count)
    ia, ib = start + n + k, start + n
    ok = (ia >= 0) & (ia < len(a)) & (ib < len(b))
    if not ok.any():
        return None
    return float(np.mean(np.abs(a[ia[ok]] - b[ib[ok]])))


def pair_by_edges(codes_a, codes_b, latency, count, max_lag=2):
    """Pair two records taken at the same periods: (a, b) with a[n] = codes_a[latency + n] and
    b[n] = codes_b[latency + n], n = 0 .. count - 1.

    Both records are indexed by period from the period n0 of sample 0, so that sample n's code sits at
    index n + latency (latency 4 by edges). The lag check (design review R4-1): the mean
    |codes_a[latency + n + k] - codes_b[latency + n]| over the samples must be smaller at k = 0 than at
    every other k in -max_lag .. max_lag (each over the samples where both indices exist). A record
    one period off on a ramp fits better at k = +-1 and fails; so does a record that cannot show its
    alignment (a constant, where every k ties). ValueError on failure or when a record is shorter than
    latency + count.
    """
    a = np.asarray(codes_a, dtype=int).ravel()
    b = np.asarray(codes_b, dtype=int).ravel()
    latency, count = int(latency), int(count)
    if count < 1 or latency < 0:
        raise ValueError("pair_by_edges: count must be >= 1 and latency >= 0")
    if len(a) < latency + count or len(b) < latency + count:
        raise ValueError(f"pair_by_edges: records of {len(a)} and {len(b)} periods, "
                         f"want at least latency + count = {latency + count}")
    at0 = _mean_dev(a, b, latency, count, 0)
    for k in range(-max_lag, max_lag + 1):
        if k == 0:
            continue
        m = _mean_dev(a, b, latency, count, k)
        if m is not None and m <= at0:
            raise ValueError(f"pair_by_edges: record a fits record b as well or better shifted by {k} "
                             f"period(s): mean |a - b| {m:.3f} LSB against {at0:.3f} at the same period")
    return a[latency:latency + count].copy(), b[latency:latency + count].copy()


def dev_lsb(codes_a, codes_b, latency, count, max_lag=2):
    """Largest |a - b| (LSB) over samples 0 .. count - 1 of two records paired by pair_by_edges (which
    raises ValueError when the records are not aligned at the same period)."""
    a, b = pair_by_edges(codes_a, codes_b, latency, count, max_lag)
    return int(np.max(np.abs(a - b)))
