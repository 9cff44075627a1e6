"""Ramp bench: the transistor converter on the shared ramp, then the model fitted at this corner on
the same ramp.

Command bench `ramp` (signoff/sulpipe.toml; sulpipe design description, sections Benches and rows and
Model; design review R6-2: the shared ramp is simulated once a corner). Through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the drawn leaves' extractions included) it runs, in $SIGNOFF_DIR:
  1. benches/ramp.sp: the transistor converter (sulpipe_adc with sulpipe_digital by d_cosim) on the
     128-sample ramp one code apart, or on the short ramp that signoff's `at` asks for (ns = 34,
     step = 4, c0 = -1: codes -1, 3, ..., 131). The header's parameters (vddd, ns, step, c0) replace
     the deck's own defaults (fit.assemble). Prints power_mw, vref_pins_v, q_vrefp_pc and q_vrefn_pc
     from the deck's log and, through ramp_post.report, codes_checked, max_err_lsb, end_err_lsb, lag,
     oor_samples, oor_mismatch, oor_beyond_checked and oor_beyond_missed;
  2. the fit decks of benches/fit/ at this corner (python/sulpipe/fit.py), with Vref at the pins from
     step 1; the parameters in model_params.txt;
  3. the model (model/sulpipe_model.sv with the product's sulpipe_digital, Icarus) on the same ramp:
     its input is the transistors' source voltage at each period's sampling instant, and its codes are
     read at the same PHI1 edges as the transistors'.
Prints model_lag (the model record's best-fit latency, design review R4-1), dev_lsb (largest |model
code - transistor code| over the samples at latency 4, measure.dev_lsb; none when a shift of 1 or 2
periods pairs the records better, so that its rows fail as not measured), tr_max_err_lsb,
model_max_err_lsb and codes_compared, and writes model_vs_transistors.txt.
Exits non-zero when any simulation or fit fails, and when the ramp did not run at what signoff asked:
another number of samples than $SIGNOFF_NS, logic outputs at another level than $SIGNOFF_VDDD, or
another temperature than $SIGNOFF_TEMP.
"""
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))
import ramp_post  # noqa: E402
from sulpipe import fit, measure, model_run, waves  # noqa: E402

T = 100e-9            # clock period
T_SAMPLE = 44.5e-9    # stage 1 samples as P1E falls, ~44 ns into the period
EN_RISE_NS = 330.0    # benches/ramp.sp: EN rises 30 ns into phase 1 of period 3
LATENCY = 4
MAX_LAG = ramp_post.MAX_LAG
LEVEL_TOL_V = 0.005   # the output bridges drive exactly {vddd}; the table holds 6 digits
DECK_FIGURES = ("power_mw", "vref_pins_v", "q_vrefp_pc", "q_vrefn_pc")


def say(msg):
    print(f"# {time.strftime('%H:%M:%S')} {msg}", flush=True)


def transistor_ramp(header, netlist, run):
    """Assemble and run benches/ramp.sp in `run`; returns the deck's figures and its log."""
    deck = fit.assemble(ROOT / "benches" / "ramp.sp", header, netlist, run / "ramp.sp", ROOT)
    text = fit.run_ngspice(deck)
    f = fit.figures(text)
    return {k: fit.need(f, k, "transistor ramp") for k in DECK_FIGURES}, text


def check_conditions(run, text, env=os.environ):
    """The ramp ran at what signoff asked: its sample count, the logic's supply (the level that the
    D outputs swing to) and the temperature of the analysis. SystemExit otherwise."""
    count = int(waves.read_timing(run / "ramp_timing.txt")["count"])
    _, data = measure.read_wrdata(run / "ramp_codes.txt", waves.RAMP_NAMES)
    level = max(float(data[f"d{k}"].max()) for k in range(7))
    temps = {float(x) for x in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    say(f"ramp: {count} samples, logic outputs at {level:.4f} V, analysis at {sorted(temps)} C")
    if env.get("SIGNOFF_NS") and int(float(env["SIGNOFF_NS"])) != count:
        raise SystemExit(f"ramp: the deck ran {count} samples, not SIGNOFF_NS = {env['SIGNOFF_NS']}")
    if env.get("SIGNOFF_VDDD") and abs(level - float(env["SIGNOFF_VDDD"])) > LEVEL_TOL_V:
        raise SystemExit(f"ramp: the logic's outputs swing to {level:.4f} V, not SIGNOFF_VDDD = {env['SIGNOFF_VDDD']}")
    if env.get("SIGNOFF_TEMP") and (len(temps) != 1 or abs(min(temps) - float(env["SIGNOFF_TEMP"])) > 0.01):
        raise SystemExit(f"ramp: the analysis ran at {sorted(temps)} C, not SIGNOFF_TEMP = {env['SIGNOFF_TEMP']}")


def model_on_ramp(params, run, work):
    """The model on the transistors' own ramp input (what ramp.sp wrote in `run`), read at the same
    PHI1 edges. Writes model_vs_transistors.txt in `run`; returns the figures (dev_lsb None when
    measure.dev_lsb refuses the pairing)."""
    vin_t, ideal, codes_t, latency = waves.ramp_codes(run, max_lag=MAX_LAG)
    if latency != LATENCY:
        raise SystemExit(f"ramp: the deck's latency is {latency}, not {LATENCY}")
    count = len(ideal)
    n0 = int(waves.read_timing(run / "ramp_timing.txt")["n0"])
    t, data = measure.read_wrdata(run / "ramp_codes.txt", waves.RAMP_NAMES)
    periods = np.arange(n0 + count + MAX_LAG)
    vin_p = np.interp(periods * T + T_SAMPLE, t, data["vinp_s"] - data["vinn_s"])
    m = model_run.run(params, vin_p, work, en_rise_ns=EN_RISE_NS)
    codes_m = np.asarray(m["code"][n0:n0 + count + MAX_LAG], dtype=int)
    try:
        dev = measure.dev_lsb(codes_m, codes_t, LATENCY, count)
    except ValueError as e:
        # the records do not line up at the same edges (design review R4-1): no dev_lsb is printed,
        # so the rows on it fail as not measured
        print(f"# pairing refused: {e}")
        dev = None
    at_t = codes_t[LATENCY:LATENCY + count]
    at_m = codes_m[LATENCY:LATENCY + count]
    np.savetxt(run / "model_vs_transistors.txt",
               np.column_stack([np.arange(count), vin_t, ideal, at_t, at_m]), fmt="%d %.6f %d %d %d",
               header="sample vin ideal transistor_code model_code (latency 4 by edges)")
    return {"codes_compared": count,
            "tr_max_err_lsb": int(np.max(np.abs(at_t - ideal))),
            "model_max_err_lsb": int(np.max(np.abs(at_m - ideal))),
            "model_lag": measure.best_lag(codes_m, ideal, max_lag=MAX_LAG),
            "dev_lsb": dev}


def main():
    header, netlist, run = fit.env_paths()
    t0 = time.time()
    say("transistor ramp (benches/ramp.sp)")
    figs, text = transistor_ramp(header, netlist, run)
    check_conditions(run, text)
    for k, v in figs.items():
        print(f"{k} = {v:.10g}")
    ramp_post.report(run)

    say("fit decks")
    stages, noise, th = fit.run_fits(ROOT, header, netlist, run / "fit", log=say)
    params = fit.model_params(stages, noise, th, vref_pins=figs["vref_pins_v"])
    model_run.write_params(run / "model_params.txt", params)

    say("model on the same ramp")
    res = model_on_ramp(params, run, run / "model_ramp")
    for k, v in res.items():
        if v is not None:
            print(f"{k} = {v}")
    say(f"done in {time.time() - t0:.0f} s")


if __name__ == "__main__":
    main()
