"""Return ratio from Middlebrook's voltage and current injection, and its phase margin (numpy).

At the break, a voltage source v_z in series (its + side on the receiving node y, its - side on the
driving node x) and, in a second analysis, a current source i_z into y give

    Tv = -v(x) / v(y)                      (voltage injection)
    Ti = i(x side) / i(y side)             (current injection: the current that i_z sends into the
                                            driving side's network over the current into the load)
    T  = (Tv Ti - 1) / (Tv + Ti + 2)       (R. D. Middlebrook, "Measurement of loop gain in feedback
                                            systems", 1975)

the return ratio with both sides' loading kept, whatever the two impedances at the break. With a
driving-side Thevenin gain A, source impedance Zs and load Zl: Tv = A + Zs/Zl, Ti = (1 + A) Zl/Zs and
T = A Zl / (Zs + Zl).

The phase margin is the angle between T(fc) and -1 at T's single unity crossing fc, 180 deg less the
magnitude of T's phase there (taken in -180..180 deg): the phase that the loop may lose at fc before
1 + T = 0 there. It does not ask T to be positive at the lowest frequency: in an MDAC's amplify phase
the output common mode also returns to the opamp's inputs through Cf (the summing nodes float), and
that inner loop can make T negative below the crossover. margin_of_run reads the two injections as a
deck writes them (wrdata, measure.read_wrdata).
"""
from typing import NamedTuple

import numpy as np

from .measure import read_wrdata

INJECTIONS = ["tvr", "tvi", "tir", "tii"]   # a deck's wrdata of one break: Tv and Ti, real and imaginary


def return_ratio(tv, ti):
    """Middlebrook's T from the two injections' ratios (arrays of complex numbers)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


class Margin(NamedTuple):
    pm_deg: float       # 180 - |phase of T at fc|
    fc_hz: float        # the unity crossing (log-linear interpolation)
    dc_db: float        # |T| at the lowest frequency
    phase0_deg: float   # T's phase at the lowest frequency


def phase_margin(freq, t):
    """Margin of a return ratio sampled at increasing frequencies `freq`. ValueError unless |T|
    starts above unity and crosses it exactly once over the sweep."""
    f = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or len(f) != len(t) or len(f) < 3 or np.any(np.diff(f) <= 0):
        raise ValueError("phase_margin: needs increasing frequencies and one T a frequency")
    mag_db = 20 * np.log10(np.abs(t))
    if mag_db[0] <= 0:
        raise ValueError(f"phase_margin: |T| starts at {mag_db[0]:.2f} dB, not above unity")
    above = mag_db > 0
    idx = np.nonzero(above[:-1] != above[1:])[0]
    if len(idx) != 1:
        raise ValueError(f"phase_margin: |T| crosses unity {len(idx)} times, not once")
    i = idx[0]
    w = mag_db[i] / (mag_db[i] - mag_db[i + 1])
    lf = np.log10(f)
    fc = 10 ** (lf[i] + w * (lf[i + 1] - lf[i]))
    # T's phase at fc: between the two points about the crossing, the step taken the short way round
    p0 = np.angle(t[i], deg=True)
    step = (np.angle(t[i + 1], deg=True) - p0 + 180) % 360 - 180
    phase = (p0 + w * step + 180) % 360 - 180
    return Margin(float(180 - abs(phase)), float(fc), float(mag_db[0]), float(np.angle(t[0], deg=True)))


def margin_of_run(path):
    """The Margin of the break whose Tv and Ti a deck wrote to `path` (wrdata of INJECTIONS)."""
    f, d = read_wrdata(path, INJECTIONS)
    return phase_margin(f, return_ratio(d["tvr"] + 1j * d["tvi"], d["tir"] + 1j * d["tii"]))
