"""Known-answer tests of the real-number model (model/sulpipe_model.sv) through its runner
(python/sulpipe/model_run.py), with Icarus.

Expected codes come from closed forms written here: the ideal code of a code centre, and a Python
re-statement of the residue law and its settling (one pole, slew limit) with the RSD sum
DOUT = 32 b1 + 16 b2 + 8 b3 + 4 b4 + 2 b5 + flash. A missing tool or a failed run is a failure, never a skip.
"""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from sulpipe import model_run as mr  # noqa: E402

LSB = 0.5 / 64
LEAD = 16           # periods before the first sample; DVALID is high from period 17 (EN rises at 330 ns)


def _record(params, samples, tmp_path):
    """Codes, OOR and DVALID of samples placed at periods LEAD.., read at latency 4 by edges."""
    x = np.concatenate([np.zeros(LEAD), samples, np.zeros(4)])
    res = mr.run(params, x, tmp_path)
    sl = slice(LEAD + 4, LEAD + 4 + len(samples))
    return res["code"][sl], res["oor"][sl], res["dvalid"][sl], res


def test_tools():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"


def test_ideal_ramp_of_code_centres(tmp_path):
    # centres c = -3 .. 130, vin = (c - 63.5) LSB: the ideal code is clip(c, 0, 127) at latency 4
    c = np.arange(-3, 131)
    code, oor, dvalid, res = _record(mr.ideal_params(), (c - 63.5) * LSB, tmp_path)
    assert np.all(dvalid == 1)
    assert list(code) == list(np.clip(c, 0, 127))
    assert list(oor) == [int(k in (0, 127)) for k in np.clip(c, 0, 127)]
    assert list(oor[:3]) == [1, 1, 1] and list(oor[-3:]) == [1, 1, 1]     # beyond full scale
    # one period earlier or later the codes differ: the latency is 4 exactly
    assert list(res["code"][LEAD + 3:LEAD + 3 + 134]) != list(np.clip(c, 0, 127))
    assert list(res["code"][LEAD + 5:LEAD + 5 + 134]) != list(np.clip(c, 0, 127))


# ---------------- the residue law, restated ----------------
def _settle(v_inf, t_amp, tau, slew):
    a = abs(v_inf)
    if tau == 0.0:
        e, branch = 0.0, "settled"
    elif a <= slew * tau:
        e, branch = a * math.exp(-t_amp / tau), "linear"
    else:
        t_sl = (a - slew * tau) / slew
        if t_sl >= t_amp:
            e, branch = a - slew * t_amp, "slew only"
        else:
            e, branch = slew * tau * math.exp(-(t_amp - t_sl) / tau), "slew then linear"
    return (v_inf + e if v_inf < 0.0 else v_inf - e), branch


def _reference_code(p, vin, branches):
    r, code = vin, 0
    for k in range(1, 6):
        s = {n: p[f"s{k}.{n}"] for n in mr.STAGE_KEYS}
        h, l = r > s["th_hi"], r > s["th_lo"]
        d = 1 if h else (0 if l else -1)
        if d == 1:
            v_inf = s["gain_p"] * (r - s["vos"]) - s["vref_p"]
        elif d == 0:
            v_inf = s["gain_z"] * (r - s["vos"])
        else:
            v_inf = s["gain_n"] * (r - s["vos"]) + s["vref_n"]
        r, branch = _settle(v_inf, p["t_amp"], s["tau"], s["slew"])
        branches.add((k, branch))
        code += (int(h) + int(l)) << (6 - k)
    return code + int(r > p["f.th_hi"]) + int(r > p["f.th_mid"]) + int(r > p["f.th_lo"])


def _non_ideal():
    p = mr.ideal_params()
    p["t_amp"] = 10e-9
    p.update({"s1.gain_n": 1.98, "s1.gain_z": 1.99, "s1.gain_p": 2.01, "s1.vos": 3e-3,
              "s1.vref_n": 0.49, "s1.vref_p": 0.505, "s1.tau": 4e-9, "s1.slew": 6e7,      # slew tau 0.24 V
              "s1.th_hi": 0.13, "s1.th_lo": -0.11})
    p.update({"s2.tau": 5e-9, "s2.slew": 1.5e7, "s2.vos": -2e-3,                         # slew tau 0.075 V
              "s2.th_hi": 0.1, "s2.th_lo": -0.14})
    p.update({"s4.gain_z": 1.97, "s4.tau": 2e-9, "s4.slew": 1e9})
    p.update({"f.th_hi": 0.26, "f.th_mid": 0.01, "f.th_lo": -0.24})
    return p


def test_non_ideal_stages_follow_the_residue_law(tmp_path):
    p = _non_ideal()
    vin = np.linspace(-0.53, 0.53, 601) + 1e-5 * np.sqrt(2.0)    # off every round value
    branches = set()
    want = [_reference_code(p, v, branches) for v in vin]
    # every branch of the settling law is taken: stage 1 linear and slew-then-linear, stage 2 slew only,
    # stage 3 settled
    for b in [(1, "linear"), (1, "slew then linear"), (2, "slew only"), (3, "settled"), (2, "linear")]:
        assert b in branches
    code, oor, dvalid, _ = _record(p, vin, tmp_path)
    assert np.all(dvalid == 1)
    assert list(code) == want
    # the errors are large enough that the ideal code would not pass for them
    ideal = np.clip(np.floor(64 * vin / 0.5) + 64, 0, 127).astype(int)
    assert np.max(np.abs(np.array(want) - ideal)) >= 4


def test_noise_is_seeded_and_sized(tmp_path):
    # stage 1 sampled noise sigma = 2 LSB on a DC input at the centre of code 64: the codes spread with
    # std sqrt(2^2 + 1/12) = 2.02 LSB (noise and quantisation); 1024 samples estimate it within +-0.05
    # (1 sigma), so 1.75 .. 2.3 is a +-5 sigma band; the mean is 64.0 within 5 * 2 / 32 = 0.31
    p = mr.ideal_params()
    p["s1.sigma"] = 2 * LSB
    vin = np.full(1024, 0.5 * LSB)
    c1 = _record(p, vin, tmp_path / "a")[0]
    c2 = _record(p, vin, tmp_path / "b")[0]
    p["seed"] = 2
    c3 = _record(p, vin, tmp_path / "c")[0]
    assert list(c1) == list(c2)
    assert list(c1) != list(c3)
    assert 1.75 < np.std(c1) < 2.3
    assert abs(np.mean(c1) - 64.0) < 0.31


def test_ideal_sine_sndr_and_long_ramp(tmp_path):
    # the ideal model is an ideal 7-bit quantiser: SNDR 6.02 * 7 + 1.76 - 0.5 = 43.40 dB at -0.5 dBFS
    # (tests/test_measure.py derives it); the long ramp hits every code equally: DNL 0, nothing missing
    assert mr.main(["--ideal", "--sine", "--out", str(tmp_path / "sine")]) == 0
    fig = dict(l.split(" = ") for l in (tmp_path / "sine" / "result.txt").read_text().splitlines())
    assert abs(float(fig["sndr_db"]) - 43.40) < 0.3
    assert mr.main(["--ideal", "--ramp", "--out", str(tmp_path / "ramp")]) == 0
    fig = dict(l.split(" = ") for l in (tmp_path / "ramp" / "result.txt").read_text().splitlines())
    assert float(fig["dnl_max_lsb"]) == 0.0 and float(fig["dnl_min_lsb"]) == 0.0
    assert int(fig["missing_codes"]) == 0 and int(fig["oor_mismatches"]) == 0


# ---------------- parameter files ----------------
def test_params_round_trip_and_refusals(tmp_path):
    p = _non_ideal()
    mr.write_params(tmp_path / "p.txt", p)
    assert mr.read_params(tmp_path / "p.txt") == p
    assert mr.read_params(Path(__file__).resolve().parents[1] / "tb" / "ideal_params.txt") == mr.ideal_params()
    q = dict(p)
    del q["s3.tau"]
    with pytest.raises(ValueError, match="s3.tau"):
        mr.write_params(tmp_path / "q.txt", q)
    text = (tmp_path / "p.txt").read_text()
    (tmp_path / "bad.txt").write_text(text.replace("s2.slew 15000000.0", "s2.slew fast"))
    with pytest.raises(ValueError, match="not a number"):
        mr.read_params(tmp_path / "bad.txt")
    (tmp_path / "dup.txt").write_text(text + "s1.vos 0.0\n")
    with pytest.raises(ValueError, match="twice"):
        mr.read_params(tmp_path / "dup.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("s4.sigma 0.0\n", ""), "key s4.sigma missing"),
    (lambda t: t.replace("f.th_mid 0.0", "f.th_mid zero"), "not \"key value\""),
    (lambda t: t.replace("s2.tau 0.0", "s2.tau 0.0 1e-9"), "not \"key value\""),
    (lambda t: t + "s5.vos 1e-3\n", "key s5.vos given 2 times"),
])
def test_model_refuses_bad_parameter_files(tmp_path, edit, message):
    # the model itself (not the runner) must stop with a non-zero exit on a bad file
    mr.run(mr.ideal_params(), [0.0], tmp_path)                      # compiles model.vvp
    text = (tmp_path / "params.txt").read_text()
    bad = tmp_path / "bad.txt"
    bad.write_text(edit(text))
    assert bad.read_text() != text
    sim = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+params={bad}",
                          f"+vin={tmp_path / 'vin.txt'}", f"+out={tmp_path / 'o.txt'}", "+n=1",
                          "+en_rise=330.0"], capture_output=True, text=True)
    assert sim.returncode != 0
    assert message in sim.stdout + sim.stderr


def test_runner_raises_on_a_failed_run(tmp_path):
    with pytest.raises(ValueError):
        mr.run(mr.ideal_params(), [], tmp_path)
    with pytest.raises(ValueError):
        mr.run(mr.ideal_params(), [0.0, float("nan")], tmp_path)
    with pytest.raises(RuntimeError, match="vvp failed"):
        mr.run(mr.ideal_params(), [0.0], tmp_path, en_rise_ns=0.0)   # the harness refuses EN before 0.25 ns
