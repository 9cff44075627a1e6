"""Known answers for the post scripts of the ramp and wake benches, and for the parts of the ramp
bench's command (benches/ramp.py) that follow the transistor run.

Each test writes, in a temporary run folder, the files that the deck would
write (ramp_timing.txt / wake_timing.txt and the wrdata table of the D bits,
DVALID, EN and the input), for a converter whose codes are set by hand, and
checks the printed figures against what was set. The ramp bench's model cases
run the model with its ideal parameters (Icarus) on the fixture's input.
"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))
import ramp  # noqa: E402  (benches/ramp.py)
from sulpipe import model_run  # noqa: E402
VDDD = 1.8
PERIOD = 100e-9


def write_table(path, names, time, columns):
    with open(path, "w") as f:
        f.write(" ".join(["time"] + [f"v({n})" for n in names]) + "\n")
        for i, t in enumerate(time):
            f.write(" ".join(f"{x:.9e}" for x in [t] + [c[i] for c in columns]) + "\n")


def bits_of(codes_per_period, time):
    """D6..D0 waveforms: the code of period k is driven from 10 ns after its start."""
    k = np.clip(((time - 10e-9) // PERIOD).astype(int), 0, len(codes_per_period) - 1)
    code = np.asarray(codes_per_period)[k]
    return [((code >> b) & 1) * VDDD for b in range(6, -1, -1)]


def run_post(script, folder):
    out = subprocess.run([sys.executable, str(ROOT / "benches" / script)], capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)}, timeout=120)
    assert out.returncode == 0, out.stderr
    figs = {}
    for line in out.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            k, v = line.split(" = ")
            figs[k] = float(v)
    return figs


def ramp_folder(tmp_path, latency, error_at=None, oor="ends"):
    """oor: "ends" drives OOR high with code 0 or 127 (as the logic does), "low" never,
    "zero" only with code 0."""
    n0, count = 25, 128
    time = np.arange(0, (n0 + count + 12) * PERIOD, 10e-9)
    # the bench's input: code n at the sampling instant of period n0+n (45 ns in)
    ts0 = n0 * PERIOD + 45e-9
    vin = -0.5 + ((time - ts0) / PERIOD + 0.5) / 128
    # before the ramp the input is below -FS (code 0), after it above +FS (code 127)
    codes = np.zeros(n0 + count + 12, dtype=int)
    codes[n0 + count + latency:] = 127
    for n in range(count):
        codes[n0 + n + latency] = n
    if error_at is not None:
        codes[n0 + error_at + latency] += 2
    k = np.clip(((time - 10e-9) // PERIOD).astype(int), 0, len(codes) - 1)
    code_t = codes[k]
    oor_t = {"ends": (code_t == 0) | (code_t == 127), "low": np.zeros_like(time, dtype=bool),
             "zero": code_t == 0}[oor] * VDDD
    cols = bits_of(codes, time) + [np.full_like(time, VDDD), oor_t,
                                   0.9 + vin / 2, 0.9 - vin / 2]
    write_table(tmp_path / "ramp_codes.txt", "d6 d5 d4 d3 d2 d1 d0 dvalid oor vinp_s vinn_s".split(), time, cols)
    (tmp_path / "ramp_timing.txt").write_text(
        "n0 25 period 100e-9 sample 45e-9 strobe 70e-9 count 128 latency 4\n")
    return tmp_path


def test_ramp_ideal_converter(tmp_path):
    f = run_post("ramp_post.py", ramp_folder(tmp_path, latency=4))
    assert f == {"codes_checked": 128, "max_err_lsb": 0, "end_err_lsb": 0, "lag": 4,
                 "oor_samples": 134, "oor_mismatch": 0, "oor_beyond_checked": 6, "oor_beyond_missed": 0}


# OOR (design review R4-2), samples -3 .. 130 at latency 4. The codes read are 0 for samples -3 .. 0
# (the fixture's input is below -FS before the ramp and at code 0's centre at sample 0) and 127 for
# samples 127 .. 130: 8 end-code samples, of which 6 (-3, -2, -1 and 128, 129, 130) lie beyond full scale.
def test_ramp_oor_stuck_low(tmp_path):
    f = run_post("ramp_post.py", ramp_folder(tmp_path, latency=4, oor="low"))
    assert f["oor_mismatch"] == 8 and f["oor_beyond_checked"] == 6 and f["oor_beyond_missed"] == 6


def test_ramp_oor_at_code_0_only(tmp_path):
    # OOR misses the 4 samples read as 127, 3 of them beyond +FS
    f = run_post("ramp_post.py", ramp_folder(tmp_path, latency=4, oor="zero"))
    assert f["oor_mismatch"] == 4 and f["oor_beyond_missed"] == 3 and f["max_err_lsb"] == 0


def test_ramp_one_period_early(tmp_path):
    # codes one period early: the best lag is 3, and at latency 4 every code is 1 LSB high
    f = run_post("ramp_post.py", ramp_folder(tmp_path, latency=3))
    assert f["lag"] == 3 and f["max_err_lsb"] == 1


def test_ramp_one_bad_code(tmp_path):
    # sample 2 reads 2 LSB high: an end code
    f = run_post("ramp_post.py", ramp_folder(tmp_path, latency=4, error_at=2))
    assert f["max_err_lsb"] == 2 and f["end_err_lsb"] == 2 and f["lag"] == 4


# ---------------- the ramp bench's command: conditions and the model on the same ramp ----------------
LOG_27 = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def test_ramp_conditions_as_asked(tmp_path):
    run = ramp_folder(tmp_path, latency=4)
    ramp.check_conditions(run, LOG_27, {"SIGNOFF_NS": "128", "SIGNOFF_VDDD": "1.8", "SIGNOFF_TEMP": "27"})


@pytest.mark.parametrize("env, text", [
    ({"SIGNOFF_NS": "34"}, LOG_27),                  # the deck's own 128 samples ran, not the 34 asked
    ({"SIGNOFF_VDDD": "1.6"}, LOG_27),               # the D outputs swing to 1.8 V, not 1.6
    ({"SIGNOFF_TEMP": "125"}, LOG_27),               # the analysis ran at 27 C
    ({"SIGNOFF_TEMP": "27"}, "no analysis line\n"),   # no temperature in the log: not shown, so refused
])
def test_ramp_conditions_refused(tmp_path, env, text):
    run = ramp_folder(tmp_path, latency=4)
    with pytest.raises(SystemExit):
        ramp.check_conditions(run, text, env)


def test_ramp_model_ideal(tmp_path):
    # the ideal model on the fixture's input (each sample at its code's centre) gives the fixture's codes
    run = ramp_folder(tmp_path, latency=4)
    f = ramp.model_on_ramp(model_run.ideal_params(), run, tmp_path / "model_ramp")
    assert f == {"codes_compared": 128, "tr_max_err_lsb": 0, "model_max_err_lsb": 0, "model_lag": 4, "dev_lsb": 0}
    table = np.loadtxt(run / "model_vs_transistors.txt")
    assert table.shape == (128, 5) and list(table[:, 3]) == list(range(128)) and list(table[:, 4]) == list(range(128))


def test_ramp_model_one_bad_transistor_code(tmp_path):
    # the transistors read sample 2 as 4: dev_lsb 2 with the model right
    run = ramp_folder(tmp_path, latency=4, error_at=2)
    f = ramp.model_on_ramp(model_run.ideal_params(), run, tmp_path / "model_ramp")
    assert f["dev_lsb"] == 2 and f["tr_max_err_lsb"] == 2 and f["model_max_err_lsb"] == 0 and f["model_lag"] == 4


def test_ramp_model_pairing_refused(tmp_path, capsys):
    # the transistors one period early: the model's record fits theirs better shifted by a period, so no dev_lsb
    run = ramp_folder(tmp_path, latency=3)
    f = ramp.model_on_ramp(model_run.ideal_params(), run, tmp_path / "model_ramp")
    assert f["dev_lsb"] is None and f["model_lag"] == 4 and f["tr_max_err_lsb"] == 1
    assert "# pairing refused" in capsys.readouterr().out


def test_wake(tmp_path):
    # EN high 0.33-3.33 us and 3.87-6.9 us; codes: 124 in wake 1, 3 in wake 2, except a
    # code 121 read at 2.37 us (2.04 us after EN: err_lsb = 3) and 100 at 1.37 us (err_1us_lsb = 24);
    # DVALID high from 1.75 us in wake 1 with the code 121 inside it: dvalid_err_lsb = 3
    time = np.arange(0, 6.9e-6, 10e-9)
    n = int(6.9e-6 / PERIOD) + 1
    codes = np.full(n, 124)
    codes[int(3.33e-6 / PERIOD):] = 3
    codes[23] = 121
    codes[13] = 100
    en = ((time > 0.33e-6) & (time < 3.33e-6)) | (time > 3.87e-6)
    dvalid = (time > 1.75e-6) & (time < 3.33e-6)
    vhi, vlo = -0.5 + 124.5 / 128, -0.5 + 3.5 / 128
    vin = np.where(time < 3.5e-6, vhi, vlo)
    cols = bits_of(codes, time) + [dvalid * VDDD, np.zeros_like(time), en * VDDD,
                                   0.9 + vin / 2, 0.9 - vin / 2]
    write_table(tmp_path / "wake_codes.txt", "d6 d5 d4 d3 d2 d1 d0 dvalid oor en vinp_s vinn_s".split(), time, cols)
    (tmp_path / "wake_timing.txt").write_text(
        "period 100e-9 strobe 70e-9 en_rise1 330e-9 en_fall1 3330e-9 en_rise2 3870e-9 end 6900e-9\n")
    f = run_post("wake_post.py", tmp_path)
    assert f["settled_code_1"] == 124 and f["settled_code_2"] == 3
    assert f["err_lsb"] == 3 and f["err_1us_lsb"] == 24 and f["dvalid_err_lsb"] == 3
    assert f["settled_err_lsb"] == 0


def test_wake_settled_on_a_wrong_code(tmp_path):
    # a converter that settles at 95 in the first wake (input at code 124): err_lsb 0, settled_err_lsb 29
    time = np.arange(0, 6.9e-6, 10e-9)
    n = int(6.9e-6 / PERIOD) + 1
    codes = np.full(n, 95)
    codes[int(3.33e-6 / PERIOD):] = 3
    en = ((time > 0.33e-6) & (time < 3.33e-6)) | (time > 3.87e-6)
    vhi, vlo = -0.5 + 124.5 / 128, -0.5 + 3.5 / 128
    vin = np.where(time < 3.5e-6, vhi, vlo)
    cols = bits_of(codes, time) + [np.zeros_like(time), np.zeros_like(time), en * VDDD,
                                   0.9 + vin / 2, 0.9 - vin / 2]
    write_table(tmp_path / "wake_codes.txt", "d6 d5 d4 d3 d2 d1 d0 dvalid oor en vinp_s vinn_s".split(), time, cols)
    (tmp_path / "wake_timing.txt").write_text(
        "period 100e-9 strobe 70e-9 en_rise1 330e-9 en_fall1 3330e-9 en_rise2 3870e-9 end 6900e-9\n")
    f = run_post("wake_post.py", tmp_path)
    assert f["err_lsb"] == 0 and f["settled_err_lsb"] == 29 and "dvalid_err_lsb" not in f
