"""Known-answer tests of python/sulpipe/measure.py.

Every expected value is worked by hand (shown beside it) or from a closed form written here;
none is made by calling the code under test.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from sulpipe import measure as m  # noqa: E402

LSB = 0.5 / 64          # 7.8125 mV, exact in binary


# ---------------- ideal_code ----------------
@pytest.mark.parametrize("vin, want", [
    (0.0, 64),                 # floor(0) + 64
    (-0.5, 0),                 # -FS: floor(-64) + 64
    (0.5, 127),                # +FS: 64 + 64 = 128, clipped
    (0.5 - 1e-9, 127),         # floor(63.99999987) + 64
    (0.6, 127),                # beyond +FS
    (-0.7, 0),                 # beyond -FS: floor(-89.6) + 64 = -26, clipped
    (-0.5 + 1e-9, 0),          # floor(-63.9999999) = -64
    (LSB, 65),                 # a code edge belongs to the code above: floor(1) + 64
    (LSB - 1e-7, 64),          # floor(0.9999872) + 64
    (-LSB, 63),                # floor(-1) + 64
    (-1e-6, 63),               # floor(-0.000128) = -1
    (0.1, 76),                 # 64 * 0.1 / 0.5 = 12.8
    (-0.49, 1),                # -62.72 -> -63
    (63 * LSB, 127),           # the last edge: floor(63) + 64
    (-63 * LSB, 1),            # floor(-63) + 64
])
def test_ideal_code_points(vin, want):
    assert m.ideal_code(vin) == want


def test_ideal_code_other_vref_and_array():
    # vref 0.4: 64 * 0.1 / 0.4 = 16 -> 80; 64 * -0.25 / 0.4 = -40 -> 24
    assert m.ideal_code(0.1, vref=0.4) == 80
    got = m.ideal_code(np.array([0.1, -0.25]), vref=0.4)
    assert list(got) == [80, 24]


def test_ideal_code_every_code_centre():
    # centre of code c: vin = (c - 63.5) * LSB
    c = np.arange(128)
    assert np.array_equal(m.ideal_code((c - 63.5) * LSB), c)


def test_code_error():
    # ideal of [0, LSB, 0.3] = [64, 65, floor(38.4) + 64 = 102]
    err = m.code_error([64, 66, 100], [0.0, LSB, 0.3])
    assert list(err) == [0, 1, -2]


# ---------------- best_lag ----------------
IDEAL = [5, 9, 2, 7, 1, 8, 3, 6, 0, 4]


def test_best_lag_shift_3():
    codes = [0, 0, 0] + IDEAL
    assert m.best_lag(codes, IDEAL) == 3
    # worst |codes[i+k] - ideal[i]| at k = 0: |0-5|, |0-9|, |0-2|, |5-7|, |9-1| ... -> 9 (i = 1)
    assert m.lag_errors(codes, IDEAL, max_lag=3)[0] == 9
    assert m.lag_errors(codes, IDEAL, max_lag=3)[3] == 0


def test_best_lag_with_a_1_lsb_error():
    codes = [0, 0, 0, 0] + IDEAL
    codes[7] += 1               # ideal[3] = 7 read as 8
    assert m.best_lag(codes, IDEAL) == 4
    assert m.lag_errors(codes, IDEAL)[4] == 1


def test_best_lag_one_large_error_does_not_move_it():
    # a ramp 0..19 at lag 4 with one code 2 LSB high: lag 4 has mean 2/20 = 0.1 and worst 2;
    # lag 3 has worst 1 but mean ~1 (every code 1 LSB off), so lag 4 fits best
    ideal = list(range(20))
    codes = [0] * 4 + ideal[:]
    codes[4 + 2] += 2
    assert m.lag_mean_errors(codes, ideal)[4] == 0.1
    assert m.best_lag(codes, ideal) == 4


def test_best_lag_ties_go_to_the_smallest():
    const = [5] * 12            # every lag fits with 0 error
    assert m.best_lag(const, const) == 0
    periodic = [0, 1] * 6       # lags 0, 2, 4, 6, 8 all fit with 0 error
    assert m.best_lag(periodic, periodic) == 0
    shifted = [1] + [0, 1] * 6  # lags 1, 3, 5, 7 fit; 1 is the smallest
    assert m.best_lag(shifted, periodic) == 1


def test_best_lag_respects_max_lag():
    codes = [0] * 10 + IDEAL
    assert m.lag_errors(codes, IDEAL, max_lag=8)[-1] != 0   # lag 10 is out of reach
    assert m.best_lag(codes, IDEAL, max_lag=10) == 10


# ---------------- dnl_inl ----------------
def test_dnl_inl_3bit_by_hand():
    # counts by code 0..7: ends 5 and 5 (excluded), code 3 doubled, code 4 missing
    counts = [5, 4, 4, 8, 0, 4, 4, 5]
    codes = np.repeat(np.arange(8), counts)
    r = m.dnl_inl(codes, nbits=3)
    # inner total 4+4+8+0+4+4 = 24 over 6 codes: mean 4
    # DNL = count/4 - 1 = [0, 0, 1, -1, 0, 0] for codes 1..6
    # INL = running sum      = [0, 0, 1, 0, 0, 0]
    assert np.isnan(r.dnl[0]) and np.isnan(r.dnl[7])
    assert np.isnan(r.inl[0]) and np.isnan(r.inl[7])
    assert np.allclose(r.dnl[1:7], [0, 0, 1, -1, 0, 0])
    assert np.allclose(r.inl[1:7], [0, 0, 1, 0, 0, 0])
    assert r.missing == [4]
    assert list(r.counts) == counts


def test_dnl_inl_7bit_ramp_one_doubled_one_missing():
    # 10 hits a code, code 50 has 20 and code 51 none; the ends are overdriven (100 hits)
    counts = np.full(128, 10)
    counts[0] = counts[127] = 100
    counts[50], counts[51] = 20, 0
    codes = np.repeat(np.arange(128), counts)
    r = m.dnl_inl(codes)
    # inner total 126 * 10 (20 + 0 = 2 * 10): mean 10
    want_dnl = np.zeros(128)
    want_dnl[50], want_dnl[51] = 1.0, -1.0
    want_inl = np.zeros(128)
    want_inl[50] = 1.0          # 0 up to 49, 1 at 50, back to 0 from 51
    assert np.allclose(r.dnl[1:127], want_dnl[1:127])
    assert np.allclose(r.inl[1:127], want_inl[1:127])
    assert r.missing == [51]


def test_dnl_inl_uneven_mean():
    # 3-bit, inner counts 3, 3, 3, 3, 3, 0 (code 6 missing): mean 15/6 = 2.5
    # DNL = 3/2.5 - 1 = 0.2 for codes 1..5, -1 for code 6; INL = 0.2, 0.4, 0.6, 0.8, 1.0, 0.0
    codes = np.repeat(np.arange(8), [1, 3, 3, 3, 3, 3, 0, 7])
    r = m.dnl_inl(codes, nbits=3)
    assert np.allclose(r.dnl[1:7], [0.2, 0.2, 0.2, 0.2, 0.2, -1.0])
    assert np.allclose(r.inl[1:7], [0.2, 0.4, 0.6, 0.8, 1.0, 0.0])
    assert r.missing == [6]


# ---------------- codes_from_bits and read_wrdata ----------------
T = np.array([0.0, 10e-9, 10.5e-9, 20e-9])
HI, LO = [1.8, 1.8, 0.0, 0.0], [0.0, 0.0, 1.8, 1.8]   # falls / rises between 10 and 10.5 ns


def _bits():
    z = [0.0] * 4
    # before 10 ns: d0 and d3 high -> 1 + 8 = 9; after 10.5 ns: d6, d5, d1 high -> 64 + 32 + 2 = 98
    return {"d6": LO, "d5": LO, "d4": z, "d3": HI, "d2": z, "d1": LO, "d0": HI}


def test_codes_from_bits():
    got = m.codes_from_bits(T, _bits(), [5e-9, 15e-9], vddd=1.8)
    assert list(got) == [9, 98]


def test_codes_from_bits_threshold_is_half_the_supply():
    t = [0.0, 1e-9]
    bits = {f"V(D{k})": [0.0, 0.0] for k in range(7)}
    bits["V(D0)"] = [0.85, 0.85]
    assert list(m.codes_from_bits(t, bits, [0.5e-9], vddd=1.6)) == [1]    # 0.85 > 0.8
    assert list(m.codes_from_bits(t, bits, [0.5e-9], vddd=1.95)) == [0]   # 0.85 < 0.975
    bits["vddd"] = [1.6, 1.6]
    assert list(m.codes_from_bits(t, bits, [0.5e-9])) == [1]           # from the vddd waveform


def test_codes_from_bits_supply_from_the_bits_high_level():
    # no vddd given: the supply is the highest bit level (dac_bridge out_high = vddd)
    t = [0.0, 1e-9]
    bits = {f"d{k}": [0.0, 0.0] for k in range(7)}
    bits["d0"] = [0.85, 0.85]
    bits["d6"] = [1.6, 1.6]
    assert list(m.codes_from_bits(t, bits, [0.5e-9])) == [65]          # 64 + (0.85 > 0.8)
    bits["d6"] = [1.95, 1.95]
    assert list(m.codes_from_bits(t, bits, [0.5e-9])) == [64]          # 0.85 < 0.975
    with pytest.raises(ValueError):
        m.codes_from_bits(t, bits, [2e-9], vddd=1.8)                     # outside the waveform


def test_read_wrdata_both_layouts(tmp_path):
    names = ["d6", "d5", "d4", "d3", "d2", "d1", "d0"]
    b = _bits()
    pairs = tmp_path / "pairs.txt"
    with open(pairs, "w") as f:
        for i, t in enumerate(T):
            f.write(" ".join(f"{t:.6e} {b[n][i]:.6e}" for n in names) + "\n")
    single = tmp_path / "single.txt"
    with open(single, "w") as f:
        f.write("time " + " ".join(names) + "\n")
        for i, t in enumerate(T):
            f.write(f"{t:.6e} " + " ".join(f"{b[n][i]:.6e}" for n in names) + "\n")
    for path in (pairs, single):
        t, bits = m.read_wrdata(path, names)
        assert np.allclose(t, T)
        assert list(m.codes_from_bits(t, bits, [5e-9, 15e-9], vddd=1.8)) == [9, 98]


# ---------------- coherent_sine ----------------
def test_coherent_sine_points():
    # n = 8, one cycle, 0 dBFS: 0.5 sin(pi k / 4) = 0, 0.5/sqrt(2), 0.5, 0.5/sqrt(2), 0, ...
    h = 0.5 / np.sqrt(2.0)
    want = [0.0, h, 0.5, h, 0.0, -h, -0.5, -h]
    assert np.allclose(m.coherent_sine(8, 1, 0.0), want, atol=1e-15)
    # -20 dBFS: amplitude 0.5 * 0.1 = 0.05; vref 0.4 at 0 dBFS: amplitude 0.4 (k = 2: sin(pi/2) = 1)
    assert m.coherent_sine(8, 1, -20.0)[2] == pytest.approx(0.05, rel=1e-12)
    assert m.coherent_sine(8, 1, 0.0, vref=0.4)[2] == pytest.approx(0.4, rel=1e-12)
    # the bench's record: 2048 points, 1021 cycles, -0.5 dBFS: peak 0.5 * 10^(-0.025) = 0.47197 V
    x = m.coherent_sine(2048, 1021, -0.5)
    assert len(x) == 2048
    assert np.max(np.abs(x)) == pytest.approx(0.5 * 10 ** (-0.025), rel=1e-5)


# ---------------- sndr ----------------
N_FFT, BIN = 2048, 1021
K = np.arange(N_FFT)


def test_sndr_ideal_7bit_quantised_sine():
    # Closed form: a full-scale sine of amplitude A_fs = 2^N LSB / 2 has power A_fs^2 / 2; the uniform
    # quantisation noise has LSB^2 / 12, so SNR_fs = 10 log10(1.5 * 2^(2N)) = 6.02 N + 1.76 dB. At
    # -0.5 dBFS the signal power is 0.5 dB lower and the noise the same:
    # SNDR = 6.02 * 7 + 1.76 - 0.5 = 43.40 dB; ENOB = (43.40 - 1.76) / 6.02 = 6.917.
    want = 6.02 * 7 + 1.76 - 0.5
    x = 0.5 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * BIN * K / N_FFT)   # peak 0.472 V, inside FS
    codes = np.floor(64 * x / 0.5) + 64                                  # ideal code, written here
    got, enob = m.sndr(codes, 10e6, BIN)
    assert abs(got - want) < 0.3
    assert enob == pytest.approx((got - 1.76) / 6.02)
    assert abs(enob - (want - 1.76) / 6.02) < 0.3 / 6.02


def test_sndr_sine_plus_one_tone():
    # signal of amplitude 1 in bin 1021, one tone of amplitude 0.01 in bin 300, nothing else:
    # SNDR = 10 log10((1^2 / 2) / (0.01^2 / 2)) = 40 dB exactly; ENOB = (40 - 1.76) / 6.02 = 6.35216
    x = np.sin(2 * np.pi * BIN * K / N_FFT) + 0.01 * np.cos(2 * np.pi * 300 * K / N_FFT + 0.3)
    got, enob = m.sndr(x, 10e6, BIN)
    assert got == pytest.approx(40.0, abs=1e-9)
    assert enob == pytest.approx(38.24 / 6.02, abs=1e-9)
    # a tone of amplitude 0.1 at bin 2 (near DC) and an offset of 7 (removed): 20 dB
    x = 7 + np.sin(2 * np.pi * BIN * K / N_FFT) + 0.1 * np.sin(2 * np.pi * 2 * K / N_FFT)
    assert m.sndr(x, 10e6, BIN)[0] == pytest.approx(20.0, abs=1e-9)


def test_sndr_refuses_a_non_coherent_record():
    # 1021.3 cycles: the signal leaks, the two bins beside it hold -6 dBc
    x = np.sin(2 * np.pi * 1021.3 * K / N_FFT)
    with pytest.raises(ValueError, match="not coherent"):
        m.sndr(np.floor(64 * 0.9 * x) + 64, 10e6, BIN)
    # 0.01 cycle off: -37 dBc beside the signal, still refused
    x = np.sin(2 * np.pi * 1021.01 * K / N_FFT)
    with pytest.raises(ValueError, match="not coherent"):
        m.sndr(x, 10e6, BIN)


def test_sndr_refuses_bad_records():
    with pytest.raises(ValueError, match="empty"):
        m.sndr([], 10e6, BIN)
    with pytest.raises(ValueError, match="power of two"):
        m.sndr(np.sin(2 * np.pi * 999 * np.arange(2000) / 2000), 10e6, 999)
    with pytest.raises(ValueError, match="shares a factor"):           # 1020 cycles: even, gcd 4
        m.sndr(np.sin(2 * np.pi * 1020 * K / N_FFT), 10e6, 1020)
    with pytest.raises(ValueError, match="outside"):
        m.sndr(np.sin(2 * np.pi * BIN * K / N_FFT), 10e6, 1025)
    with pytest.raises(ValueError, match="not the largest"):          # the signal is in bin 1019
        m.sndr(np.sin(2 * np.pi * 1019 * K / N_FFT), 10e6, BIN)


# ---------------- pair_by_edges, dev_lsb (design review R4-1) ----------------
# Records by period from the period n0 of sample 0: sample n's code at index n + 4 (latency 4 by edges).
RAMP = [0, 0, 0, 0] + list(range(128)) + [127, 127]


def test_dev_lsb_same_records():
    assert m.dev_lsb(RAMP, RAMP, 4, 128) == 0
    a, b = m.pair_by_edges(RAMP, RAMP, 4, 128)
    assert list(a) == list(range(128)) and list(b) == list(range(128))


def test_dev_lsb_one_error():
    b = list(RAMP)
    b[4 + 50] += 2                     # sample 50 read as 52
    assert m.dev_lsb(RAMP, b, 4, 128) == 2


def test_pairing_refuses_a_record_one_sample_off():
    # b one period late: b[i] = RAMP[i - 1]. Compared at the same period every code differs by exactly
    # 1 LSB (|n - (n - 1)|, 0 at sample 0), which a 1 LSB limit would pass; the lag check finds that b fits a shifted by
    # one period (mean |a - b| 0 against 1) and refuses the pairing.
    late = [0] + RAMP[:-1]
    assert max(abs(x - y) for x, y in zip(RAMP[4:132], late[4:132])) == 1
    with pytest.raises(ValueError, match="shifted by"):
        m.pair_by_edges(RAMP, late, 4, 128)
    with pytest.raises(ValueError, match="shifted by"):
        m.dev_lsb(RAMP, late, 4, 128)
    early = RAMP[1:] + [127]           # one period early
    with pytest.raises(ValueError, match="shifted by"):
        m.dev_lsb(RAMP, early, 4, 128)


def test_pairing_refuses_records_that_cannot_show_their_alignment():
    const = [64] * 140                 # every lag fits as well as lag 0
    with pytest.raises(ValueError, match="shifted by"):
        m.dev_lsb(const, const, 4, 128)
    with pytest.raises(ValueError, match="at least"):
        m.dev_lsb(RAMP[:100], RAMP, 4, 128)


# ---------------- dnl_inl with one missing code, as the model's long ramp reads it ----------------
def test_dnl_inl_long_ramp_one_missing_code():
    # 16 hits a code, code 77 missing (its 16 hits go to code 78): mean of the inner codes
    # (126 * 16 - 16 + 16) / 126 = 16, DNL(77) = -1, DNL(78) = +1, INL(77) = -1, 0 elsewhere
    counts = np.full(128, 16)
    counts[77], counts[78] = 0, 32
    r = m.dnl_inl(np.repeat(np.arange(128), counts))
    assert r.dnl[77] == -1.0 and r.dnl[78] == 1.0
    assert r.inl[77] == -1.0 and r.inl[78] == 0.0
    assert r.missing == [77]
