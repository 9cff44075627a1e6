"""Model bench: fit the model at this corner, then run it on a coherent sine and a long ramp.

Command bench `model` (signoff/sulpipe.toml; sulpipe design description, section Model). It runs no
transistor converter: the model is held against the transistors by the ramp bench (benches/ramp.py,
dev_lsb), on the ramp that it simulates once a corner (design review R6-2). Through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST (the drawn leaves' extractions included) it runs, in $SIGNOFF_DIR:
  1. the fit decks of benches/fit/ (residue per DAC state and step response of each stage cell,
     .noise of each, comparator thresholds on the ladder) and fits them (python/sulpipe/fit.py),
     keeping the references that the fits' own runs saw (fit.model_params with vref_pins None);
  2. the model (model/sulpipe_model.sv with the product's sulpipe_digital, Icarus) on a 2048-point
     coherent sine (fin = 1021/2048 x 10 MHz, -0.5 dBFS) and on a long ramp (64 samples a code,
     3 codes beyond each end).
Prints the fitted parameters, sndr_db and enob, dnl_max_lsb, inl_max_lsb and missing_codes (long
ramp), and writes model_params.txt. With SIGNOFF_FIT_ONLY=1 (`--at fit_only=1`, as `make model` runs
it) it stops after the fit and writes the parameters alone.
Exits non-zero when any simulation or fit fails.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from sulpipe import fit, measure, model_run  # noqa: E402

N_SINE, FIN_BIN, AMP_DBFS = 2048, 1021, -0.5
HITS = 64             # long ramp: samples a code


def say(msg):
    print(f"# {time.strftime('%H:%M:%S')} {msg}", flush=True)


def print_fit(stages, noise, th):
    for k, (s, n) in enumerate(zip(stages, noise), start=1):
        tag = f"s{k}" if k < 3 else "s345"
        print(f"{tag}_gain_n = {s['gain_n']:.6f}")
        print(f"{tag}_gain_z = {s['gain_z']:.6f}")
        print(f"{tag}_gain_p = {s['gain_p']:.6f}")
        print(f"{tag}_vos_mv = {1e3 * s['vos']:.4f}")
        print(f"{tag}_vref_n_v = {s['vref_n']:.6f}")
        print(f"{tag}_vref_p_v = {s['vref_p']:.6f}")
        print(f"{tag}_tau_ns = {1e9 * s['tau']:.4f}")
        print(f"{tag}_slew_v_per_ns = {1e-9 * s['slew']:.4f}")
        print(f"{tag}_sigma_uv = {1e6 * n['sigma']:.2f}")
    for name in fit.TH_COL:
        print(f"th_{name}_mv = {1e3 * th[name]:.3f}")


def main():
    header, netlist, run = fit.env_paths()
    fit_only = float(os.environ.get("SIGNOFF_FIT_ONLY", "0") or 0) != 0
    t0 = time.time()
    say("fit decks")
    stages, noise, th = fit.run_fits(ROOT, header, netlist, run / "fit", log=say)
    print_fit(stages, noise, th)
    params = fit.model_params(stages, noise, th, vref_pins=None)
    model_run.write_params(run / "model_params.txt", params)
    if fit_only:
        say(f"fit only: parameters in {run / 'model_params.txt'} ({time.time() - t0:.0f} s)")
        return

    say("model on the coherent sine")
    x = measure.coherent_sine(N_SINE, FIN_BIN, AMP_DBFS)
    codes_s, _, _ = model_run.run_record(params, x, run / "model_sine")
    np.savetxt(run / "model_sine_codes.txt", codes_s, fmt="%d",
               header=f"model codes of the {N_SINE}-point sine, bin {FIN_BIN}, {AMP_DBFS} dBFS")
    sndr_db, enob = measure.sndr(codes_s, 10e6, FIN_BIN)
    print(f"sndr_db = {sndr_db:.3f}")
    print(f"enob = {enob:.3f}")

    say("model on the long ramp")
    codes_l, _, _ = model_run.run_record(params, model_run.long_ramp(steps=HITS, over=3),
                                         run / "model_long_ramp")
    np.savetxt(run / "model_long_ramp_codes.txt", codes_l, fmt="%d",
               header=f"model codes of the long ramp, {HITS} samples a code, 3 codes beyond each end")
    h = measure.dnl_inl(codes_l)
    inner = slice(1, 127)
    print(f"dnl_max_lsb = {np.nanmax(np.abs(h.dnl[inner])):.4f}")
    print(f"inl_max_lsb = {np.nanmax(np.abs(h.inl[inner])):.4f}")
    print(f"missing_codes = {len(h.missing)}")
    say(f"done in {time.time() - t0:.0f} s")


if __name__ == "__main__":
    main()
