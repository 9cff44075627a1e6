"""Runner of the real-number model (model/sulpipe_model.sv) with Icarus.

run(params, vin, workdir) simulates one record: vin[p] is the differential input held through period p
(set 1 ns into the period, so the stage-1 sample at PHI1 falling takes it), and the outputs are read at
70 ns of period p, as sulpipe.waves reads the transistor benches (period 100 ns, PHI1 high 0..45 ns,
PHI2 high 50..95 ns, strobe 70 ns). The code read at period p is the sample of period p - 4 (latency 4
by edges, sulpipe design description, section Timing). Any error raises: a failed compile or run, a
missing output line, an X or Z on an output.

Command line (prints "name = value" lines, writes codes.txt and result.txt in --out):
    python3 -m sulpipe.model_run --params FILE --sine --out DIR     # SNDR of the coherent sine
    python3 -m sulpipe.model_run --params FILE --ramp --out DIR     # DNL, INL, missing codes of a long ramp
--ideal takes ideal_params() instead of a file.
"""
import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "model" / "sulpipe_model_run.sv", ROOT / "model" / "sulpipe_model.sv",
           ROOT / "rtl" / "sulpipe_digital.sv"]

PERIOD_NS = 100.0
LATENCY = 4                 # periods from a sample to its code, by edges
STAGE_KEYS = ("gain_n", "gain_z", "gain_p", "vos", "vref_n", "vref_p", "tau", "slew", "sigma",
              "th_hi", "th_lo")
KEYS = (["t_amp", "seed"] + [f"s{k}.{n}" for k in range(1, 6) for n in STAGE_KEYS]
        + ["f.th_hi", "f.th_mid", "f.th_lo"])


def ideal_params():
    """Gains 2, no offset, Vref 0.5 V, settled (tau 0), no noise, thresholds +-Vref/4; flash +-Vref/2, 0."""
    p = {"t_amp": 40e-9, "seed": 1}
    for k in range(1, 6):
        p.update({f"s{k}.gain_n": 2.0, f"s{k}.gain_z": 2.0, f"s{k}.gain_p": 2.0, f"s{k}.vos": 0.0,
                  f"s{k}.vref_n": 0.5, f"s{k}.vref_p": 0.5, f"s{k}.tau": 0.0, f"s{k}.slew": 1e12,
                  f"s{k}.sigma": 0.0, f"s{k}.th_hi": 0.125, f"s{k}.th_lo": -0.125})
    p.update({"f.th_hi": 0.25, "f.th_mid": 0.0, "f.th_lo": -0.25})
    return p


def _check_keys(params, where):
    missing = [k for k in KEYS if k not in params]
    extra = [k for k in params if k not in KEYS]
    if missing or extra:
        raise ValueError(f"{where}: missing keys {missing}, unknown keys {extra}")
    for k in KEYS:
        v = params[k]
        if not math.isfinite(float(v)):
            raise ValueError(f"{where}: {k} = {v} is not a finite number")
    if int(params["seed"]) != params["seed"]:
        raise ValueError(f"{where}: seed {params['seed']} is not an integer")


def write_params(path, params):
    """Write every key of the model, one "key value" a line (floats with full precision)."""
    _check_keys(params, "write_params")
    lines = ["# sulpipe model parameters, SI units (model/sulpipe_model.sv)"]
    for k in KEYS:
        v = int(params[k]) if k == "seed" else repr(float(params[k]))
        lines.append(f"{k} {v}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file as the model does: "key value" lines, "#" comments; every key once, no other."""
    params = {}
    for i, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if len(line) != 2:
            raise ValueError(f"{path} line {i}: not 'key value': {raw!r}")
        k, v = line
        if k in params:
            raise ValueError(f"{path} line {i}: {k} given twice")
        try:
            params[k] = float(v)
        except ValueError:
            raise ValueError(f"{path} line {i}: {v!r} is not a number") from None
        if k == "seed":
            if params[k] != int(params[k]):
                raise ValueError(f"{path} line {i}: seed {v!r} is not an integer")
            params[k] = int(params[k])
    _check_keys(params, str(path))
    return params


def run(params, vin, workdir, en_rise_ns=330.0):
    """Simulate the model on vin (V, one value a period); returns numpy arrays code, oor, dvalid and
    fastchg indexed by period p = 0 .. len(vin) - 1, read at 70 ns of period p."""
    vin = np.asarray(vin, dtype=float).ravel()
    if vin.size == 0:
        raise ValueError("run: empty input")
    if not np.all(np.isfinite(vin)):
        raise ValueError("run: input not finite")
    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    fpar, fvin, fout, vvp = work / "params.txt", work / "vin.txt", work / "out.txt", work / "model.vvp"
    write_params(fpar, params)
    fvin.write_text("".join(f"{v!r}\n" for v in vin.tolist()))
    if fout.exists():
        fout.unlink()
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp)] + [str(s) for s in SOURCES],
                          capture_output=True, text=True)
    (work / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise RuntimeError(f"iverilog failed ({comp.returncode}):\n{comp.stdout}{comp.stderr}")
    sim = subprocess.run(["vvp", "-n", str(vvp), f"+params={fpar}", f"+vin={fvin}", f"+out={fout}",
                          f"+n={vin.size}", f"+en_rise={float(en_rise_ns)!r}"],
                         capture_output=True, text=True)
    (work / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise RuntimeError(f"vvp failed ({sim.returncode}):\n{sim.stdout}{sim.stderr}")
    if not fout.exists():
        raise RuntimeError(f"vvp wrote no {fout}")
    lines = fout.read_text().splitlines()
    if len(lines) != vin.size + 1 or lines[-1].split() != ["end", str(vin.size)]:
        raise RuntimeError(f"{fout}: {len(lines)} lines, want {vin.size} and 'end {vin.size}'")
    out = {k: np.zeros(vin.size, dtype=int) for k in ("code", "oor", "dvalid", "fastchg")}
    for p, line in enumerate(lines[:-1]):
        w = line.split()
        if len(w) != 5 or w[0] != str(p):
            raise RuntimeError(f"{fout} line {p + 1}: {line!r}")
        for word in w[1:]:
            if set(word) - {"0", "1"}:
                raise RuntimeError(f"period {p}: X or Z on an output: {line!r}")
        out["code"][p] = int(w[1], 2)
        out["oor"][p], out["dvalid"][p], out["fastchg"][p] = int(w[2]), int(w[3]), int(w[4])
    return out


# ---------------- records of the command line ----------------
LEAD = 16   # periods before the first sample: with EN rising at 330 ns DVALID is high from period 17


def run_record(params, samples, workdir, lead=LEAD):
    """Samples at periods lead .. lead + n - 1, their codes at lead + 4 .. (latency 4 by edges).
    Raises when DVALID is low on any of those codes. Returns (codes, oor, result of run)."""
    samples = np.asarray(samples, dtype=float)
    vin = np.concatenate([np.full(lead, samples[0]), samples, np.full(LATENCY, samples[-1])])
    res = run(params, vin, workdir)
    sl = slice(lead + LATENCY, lead + LATENCY + samples.size)
    if not np.all(res["dvalid"][sl] == 1):
        raise RuntimeError("DVALID low on a code of the record: lead too short")
    return res["code"][sl], res["oor"][sl], res


def long_ramp(steps=16, over=2, vref=0.5):
    """A ramp from `over` LSB below -FS to `over` LSB above +FS, `steps` samples an LSB, each at the
    centre of its 1/steps slot (never on a code edge)."""
    lsb = 2 * vref / 2 ** measure.NBITS
    k = np.arange((2 ** measure.NBITS + 2 * over) * steps)
    return -vref - over * lsb + (k + 0.5) * lsb / steps


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m sulpipe.model_run", description=__doc__.split("\n")[0])
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--params", help="parameter file (the fit's)")
    src.add_argument("--ideal", action="store_true", help="ideal parameters")
    what = ap.add_mutually_exclusive_group(required=True)
    what.add_argument("--sine", action="store_true", help="coherent sine: SNDR and ENOB")
    what.add_argument("--ramp", action="store_true", help="long ramp: DNL, INL, missing codes")
    ap.add_argument("--n", type=int, default=2048, help="sine record length (power of two)")
    ap.add_argument("--fin-bin", type=int, default=1021, help="sine cycles in the record")
    ap.add_argument("--dbfs", type=float, default=-0.5, help="sine amplitude, dB of full scale")
    ap.add_argument("--steps", type=int, default=16, help="ramp samples an LSB")
    ap.add_argument("--out", required=True, help="output folder")
    a = ap.parse_args(argv)

    params = ideal_params() if a.ideal else read_params(a.params)
    out = Path(a.out)
    if a.sine:
        x = measure.coherent_sine(a.n, a.fin_bin, a.dbfs)
        codes, oor, _ = run_record(params, x, out / "sim")
        sndr_db, enob = measure.sndr(codes, 10e6, a.fin_bin)
        figures = {"sndr_db": sndr_db, "enob": enob, "n": a.n, "fin_bin": a.fin_bin,
                   "fin_mhz": a.fin_bin / a.n * 10.0, "amplitude_dbfs": a.dbfs}
    else:
        x = long_ramp(a.steps)
        codes, oor, _ = run_record(params, x, out / "sim")
        r = measure.dnl_inl(codes)
        bad_oor = int(np.sum(oor != ((codes == 0) | (codes == 127))))
        figures = {"dnl_max_lsb": float(np.nanmax(r.dnl)), "dnl_min_lsb": float(np.nanmin(r.dnl)),
                   "inl_max_lsb": float(np.nanmax(np.abs(r.inl))), "missing_codes": len(r.missing),
                   "oor_mismatches": bad_oor, "samples": int(x.size)}
        if r.missing:
            print("missing = " + " ".join(str(c) for c in r.missing))
    with open(out / "codes.txt", "w") as f:
        f.write("# sample vin_v code oor\n")
        for i, (v, c, o) in enumerate(zip(x, codes, oor)):
            f.write(f"{i} {v:.9g} {c} {o}\n")
    text = "".join(f"{k} = {v:.6g}\n" if isinstance(v, float) else f"{k} = {v}\n"
                   for k, v in figures.items())
    (out / "result.txt").write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
