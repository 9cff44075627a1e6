"""Model bench: fit the model at this corner, then hold it against the transistors.

Command bench `model` (signoff/sulpipe.toml; sulpipe design description, section Model). Through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (the extracted stage-1 core included) it runs, in $SIGNOFF_DIR:
  1. the fit decks of benches/fit/ (residue per DAC state and step response of each stage cell,
     .noise of each, comparator thresholds on the ladder) and fits them (python/sulpipe/fit.py);
  2. the transistor converter on the shared 128-sample ramp (benches/ramp.sp, as the ramp bench);
  3. the model (model/sulpipe_model.sv with the product's sulpipe_digital, Icarus) on the same
     ramp, on a 2048-point coherent sine (fin = 1021/2048 x 10 MHz, -0.5 dBFS) and on a long ramp
     (64 samples a code, 3 codes beyond each end).
Prints dev_lsb (largest |model code - transistor code| over the 128 samples, both records read at
the same PHI1 edges, latency 4; none when a shift of 1 or 2 periods pairs them better, so that
the row fails as not measured), lag and model_lag (the best-fit latency of each record, design
review R4-1), sndr_db and enob, dnl_max_lsb, inl_max_lsb and missing_codes (long ramp), and the
fitted parameters. With SIGNOFF_FIT_ONLY=1 (`--at fit_only=1`, as `make model` runs it) it stops
after the fit and writes the parameters alone, with the fits' own references.
Exits non-zero when any simulation or fit fails.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from sulpipe import fit, measure, model_run, waves  # noqa: E402

T = 100e-9            # clock period
T_SAMPLE = 44.5e-9    # stage 1 samples as P1E falls, ~44 ns into the period
EN_RISE_NS = 330.0    # benches/ramp.sp: EN rises 30 ns into phase 1 of period 3
LATENCY = 4
MAX_LAG = 8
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
    if fit_only:
        params = fit.model_params(stages, noise, th, vref_pins=None)
        model_run.write_params(run / "model_params.txt", params)
        say(f"fit only: parameters in {run / 'model_params.txt'} ({time.time() - t0:.0f} s)")
        return

    say("transistor ramp (benches/ramp.sp)")
    rdir = run / "ramp"
    rdir.mkdir(exist_ok=True)
    deck = fit.assemble(ROOT / "benches" / "ramp.sp", header, netlist, rdir / "ramp.sp", ROOT)
    text = fit.run_ngspice(deck, timeout_s=3600)
    vref_pins = fit.need(fit.figures(text), "vref_pins_v", "transistor ramp")
    vin_t, ideal, codes_t, latency = waves.ramp_codes(rdir, max_lag=MAX_LAG)
    if latency != LATENCY:
        raise SystemExit(f"model: the ramp deck's latency is {latency}, not {LATENCY}")
    count = len(ideal)
    tim = waves.read_timing(rdir / "ramp_timing.txt")
    n0 = int(tim["n0"])

    params = fit.model_params(stages, noise, th, vref_pins=vref_pins)
    model_run.write_params(run / "model_params.txt", params)
    print(f"vref_pins_v = {vref_pins:.6f}")

    # the model on the transistors' own input, read at the same PHI1 edges
    say("model on the same ramp")
    t, data = measure.read_wrdata(rdir / "ramp_codes.txt", waves.RAMP_NAMES)
    periods = np.arange(n0 + count + MAX_LAG)
    vin_p = np.interp(periods * T + T_SAMPLE, t, data["vinp_s"] - data["vinn_s"])
    m = model_run.run(params, vin_p, run / "model_ramp", en_rise_ns=EN_RISE_NS)
    codes_m = np.asarray(m["code"][n0:n0 + count + MAX_LAG], dtype=int)
    lag_t = measure.best_lag(codes_t, ideal, max_lag=MAX_LAG)
    lag_m = measure.best_lag(codes_m, ideal, max_lag=MAX_LAG)
    try:
        dev = measure.dev_lsb(codes_m, codes_t, LATENCY, count)
    except ValueError as e:
        # the records do not line up at the same edges (design review R4-1): no dev_lsb is printed,
        # so the row model_matches_transistors fails as not measured; the bench goes on to the sine
        print(f"# pairing refused: {e}")
        dev = None
    at_t = codes_t[LATENCY:LATENCY + count]
    at_m = codes_m[LATENCY:LATENCY + count]
    np.savetxt(run / "model_vs_transistors.txt",
               np.column_stack([np.arange(count), vin_t, ideal, at_t, at_m]), fmt="%d %.6f %d %d %d",
               header="sample vin ideal transistor_code model_code (latency 4 by edges)")
    print(f"codes_compared = {count}")
    print(f"tr_max_err_lsb = {int(np.max(np.abs(at_t - ideal)))}")
    print(f"model_max_err_lsb = {int(np.max(np.abs(at_m - ideal)))}")
    print(f"lag = {lag_t}")
    print(f"model_lag = {lag_m}")
    if dev is not None:
        print(f"dev_lsb = {dev}")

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
