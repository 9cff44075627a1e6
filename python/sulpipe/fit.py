"""Model fit: the parameters of model/sulpipe_model.sv from block simulations at one corner.

sulpipe design description, section Model. Each stage k follows

    v_out = G_D (v_in + n - v_os) - D Vref_D - e_settle,     D in {-1, 0, +1}

and this module turns the logs of the fit decks in benches/fit/ into its parameters:

- stage{1,2,3}.sp: the residue at the end of the amplify phase, 7 inputs in each DAC state. A straight
  line a_D x + c_D for each state gives G_D = a_D, v_os = -c_0 / G_0, Vref_-1 = c_-1 + G_-1 v_os,
  Vref_+1 = -(c_+1 + G_+1 v_os). The same run's amplify waveform gives the slew rate (its steepest
  0.25 ns step) and the settling time constant: the one pole plus slew limit that reaches 1% of the
  0.45 V step at the time the waveform does. The residue was read 44.5 ns into the amplify phase, so
  the line already holds that much settling; G and Vref are divided by (1 - exp(-44.5 ns / tau)) so
  that the model, which settles them again, does not count it twice (the small-signal part only).
- noise{1,2,3}.sp: sigma^2 = (sampled differential voltage)^2 + (amplify-phase output noise / G)^2,
  from .noise: an estimate of the sampled noise referred to the stage input.
- thresholds.sp: each comparator's trip point on its ladder tap (tap plus the comparator's own offset).
- Vref at the pins: the fits ran with the references through 50 ohm under their own load; when the
  converter's transistor ramp gives its Vref at the pins, each Vref_D and each tap part of a threshold
  is scaled by the ratio of the two.
Stages 3, 4 and 5 are one cell (sulpipe_mdac3) at nominal devices, so they share one fit (stage 5
drives the flash rather than another sulpipe_mdac3).
"""
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

T_AMP = 44e-9          # PA rises at 50 ns, the next stage's sampling edge falls at 94 ns
T_READ = 44.5e-9       # the stage fit reads the residue at 94.5 ns
STEP_T0 = 1450e-9      # period 14's amplify phase starts (PA rises) here
STEP_V = 0.45          # its ideal residue: 2 x 0.225 V at D = 0
SETTLE_FRAC = 0.01     # the settling point fitted: 1% of the step
RES_INPUTS = [-0.475 + 0.25 * (i // 7) + 0.075 * (i % 7) for i in range(21)]
STATES = (-1, 0, 1)    # periods 1..7, 8..14, 15..21 (benches/residue_stim.py)
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------- decks

def subckt_names(netlist):
    """Names of the subcircuits that a netlist file defines (lower case)."""
    names = set()
    for line in Path(netlist).read_text().splitlines():
        m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if m:
            names.add(m.group(1).lower())
    return names


def _inline(path, drop, root, seen):
    """A deck's lines with its .include files inlined (paths relative to each file), the
    subcircuits named in `drop` left out, and $ROOT replaced by the project root."""
    path = Path(path).resolve()
    out, skip = [], False
    for line in path.read_text().splitlines():
        m = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if m and not skip:
            inc = Path(m.group(1).strip("'\""))
            inc = inc if inc.is_absolute() else path.parent / inc
            if inc.resolve() in seen:
                continue
            seen.add(inc.resolve())
            out += _inline(inc, drop, root, seen)
            continue
        s = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if s and s.group(1).lower() in drop:
            skip = True
        if not skip:
            out.append(line.replace("$ROOT", str(root)))
        if skip and re.match(r"\s*\.ends\b", line, re.I):
            skip = False
    return out


PARAM_WORD = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def header_params(header):
    """Names (lower case) of the parameters that the header's own .param lines set: vdd, the corner's
    parameters and the values of signoff's `at` (the header's included model files are not read)."""
    names = set()
    for line in Path(header).read_text().splitlines():
        m = re.match(r"\s*\.param\s+", line, re.I)
        if m:
            names |= {w.group(1).lower() for w in PARAM_WORD.finditer(line[m.end():])}
    return names


def _header_wins(lines, given):
    """The deck's top-level .param assignments of the names in `given` taken out, so that the
    header's values stand: the header comes first, and in ngspice the last .param wins (signoff puts
    its own after a plain deck for that reason). The deck's values stay as defaults for a run by hand."""
    out, depth = [], 0
    for i, line in enumerate(lines):
        if re.match(r"\s*\.subckt\b", line, re.I):
            depth += 1
        elif re.match(r"\s*\.ends\b", line, re.I):
            depth -= 1
        m = re.match(r"\s*\.param\s+", line, re.I)
        if not m or depth:
            out.append(line)
            continue
        if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
            raise RuntimeError(f"assemble: a .param line continued on the next line is not read: {line!r}")
        words = list(PARAM_WORD.finditer(line[m.end():]))
        taken = [w.group(1) for w in words if w.group(1).lower() in given]
        if not taken:
            out.append(line)
            continue
        kept = [w.group(0) for w in words if w.group(1).lower() not in given]
        out.append(f"* the header sets {', '.join(taken)}; the deck's own: {line.strip()}")
        if kept:
            out.append(".param " + " ".join(kept))
    return out


def assemble(deck, header, netlist, out, root, extra=()):
    """Write a runnable deck: the deck's title, the corner's header and the configured cells
    ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) and any `extra` netlist files, then the deck with its includes
    inlined, its own copies of the configured cells left out, and its own values of the header's
    parameters taken out (as signoff does for a deck bench, where its values come last)."""
    deck = Path(deck)
    title = deck.read_text().splitlines()[0]
    body = _header_wins(_inline(deck, subckt_names(netlist), root, set())[1:], header_params(header))
    text = ([title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
            + [f".include {Path(e).resolve()}" for e in extra] + body)
    Path(out).write_text("\n".join(text) + "\n")
    return Path(out)


def run_ngspice(deck, timeout_s=3600, signoff_init=False):
    """Run ngspice in batch mode in the deck's folder. Returns the log text; raises when ngspice
    fails, times out or reports an error. By default a .spiceinit there sets one thread, and ngspice
    reads no other start-up file. With signoff_init, no file is written there, and ngspice reads the
    one that signoff gives its plain decks ($SPICE_USERINIT_DIR/.spiceinit: one thread and the kit's
    compatibility mode), so that the deck simulates as a plain deck bench would; without that file it
    raises."""
    deck = Path(deck)
    if signoff_init:
        init = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
        if not init.is_file():
            raise RuntimeError(f"{deck}: signoff's start-up file ($SPICE_USERINIT_DIR/.spiceinit) is not there")
        if (deck.parent / ".spiceinit").exists():
            raise RuntimeError(f"{deck}: a .spiceinit in the run folder would take the place of signoff's")
    else:
        (deck.parent / ".spiceinit").write_text("set num_threads=1\n")
    log = deck.with_suffix(".log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=f,
                            stderr=subprocess.STDOUT, timeout=timeout_s).returncode
    text = log.read_text(errors="replace")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|interrupted|aborted|timestep too small|failed", ln, re.I)
           and "no error" not in ln.lower()]
    if re.search(r"(true gmin|source) stepping completed", text, re.I):
        # dynamic gmin stepping may fail on the way to an operating point that a later method finds
        bad = [ln for ln in bad if "dynamic gmin stepping failed" not in ln.lower()]
    if rc != 0 or bad:
        raise RuntimeError(f"{deck}: ngspice exit {rc}; " + "; ".join(bad[:5]))
    return text


def figures(text):
    """'name = number' lines of a log."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(rf"^(\w+)\s*=\s*({NUM})\s*$", text, re.M)}


def rows(text, tag):
    """Numbers of the lines 'TAG n1 n2 ...' of a log."""
    return [[float(x) for x in ln.split()[1:]] for ln in text.splitlines()
            if ln.startswith(tag + " ") and re.fullmatch(rf"{tag}(\s+{NUM})+", ln.strip())]


def need(d, key, what):
    if key not in d:
        raise RuntimeError(f"{what}: no '{key}' in the log")
    return d[key]


# ---------------------------------------------------------------- fits

def settle_time(t, v, frac=SETTLE_FRAC, step=STEP_V):
    """First time after which |v(t_end) - v| stays within frac * step."""
    err = np.abs(v[-1] - v)
    above = np.nonzero(err > frac * step)[0]
    if len(above) == 0 or above[-1] + 1 >= len(t):
        raise RuntimeError("step response: no settling point inside the amplify phase")
    return t[above[-1] + 1]


def tau_from_settling(t_s, slew, frac=SETTLE_FRAC, step=STEP_V):
    """The tau of a one-pole response with slew limit `slew` that reaches frac * step at t_s:
    slewing while the error exceeds slew*tau, then exp(-t/tau) (solved by bisection)."""
    def t_of(tau):
        if step <= slew * tau:
            return tau * math.log(1 / frac)
        return (step - slew * tau) / slew + tau * math.log(slew * tau / (frac * step))
    lo, hi = 1e-13, 1e-6
    if t_of(lo) > t_s:
        return 0.0
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if t_of(mid) < t_s else (lo, mid)
    return math.sqrt(lo * hi)


def fit_stage(text):
    """Stage parameters from a stage-fit log (benches/fit/stage_fit.inc)."""
    res = {int(r[0]): r[1] for r in rows(text, "res")}
    if sorted(res) != list(range(1, 22)):
        raise RuntimeError("stage fit: residue of periods 1..21 not all in the log")
    step = np.array(rows(text, "step"))
    if len(step) < 100:
        raise RuntimeError("stage fit: step response missing")
    t, v = step[:, 0] - STEP_T0, step[:, 1]
    slew = float(np.max(np.abs(np.diff(v))) / np.median(np.diff(t)))
    t_s = settle_time(t, v)
    tau = tau_from_settling(t_s, slew)
    lin = 1.0 - math.exp(-T_READ / tau) if tau > 0 else 1.0
    x, y = np.array(RES_INPUTS), np.array([res[n] for n in range(1, 22)]) / lin
    a, c = {}, {}
    for i, d in enumerate(STATES):
        a[d], c[d] = np.polyfit(x[7 * i:7 * i + 7], y[7 * i:7 * i + 7], 1)
    vos = -c[0] / a[0]
    p = {"gain_n": a[-1], "gain_z": a[0], "gain_p": a[1], "vos": vos,
         "vref_n": c[-1] + a[-1] * vos, "vref_p": -(c[1] + a[1] * vos),
         "tau": tau, "slew": slew}
    p = {k: float(val) for k, val in p.items()}
    p["settle_1pct_s"] = float(t_s)
    p["vref_pins_v"] = need(figures(text), "vref_pins_v", "stage fit")
    return p


def fit_noise(text, gain=2.0):
    """Input-referred rms sampled noise (V) from a noise-fit log."""
    f = figures(text)
    s2 = need(f, "noise_sample_v2", "noise fit")
    a2 = need(f, "noise_amp_v2", "noise fit")
    if not (s2 > 0 and a2 > 0):
        raise RuntimeError(f"noise fit: non-positive noise ({s2}, {a2})")
    return {"sigma": math.sqrt(s2 + a2 / gain ** 2), "sigma_sample": math.sqrt(s2),
            "sigma_amp_in": math.sqrt(a2) / gain}


TH_NOM = {"s_hi": 0.125, "s_lo": -0.125, "f_hi": 0.25, "f_mid": 0.0, "f_lo": -0.25}
TH_COL = ["s_hi", "s_lo", "f_hi", "f_mid", "f_lo"]


def fit_thresholds(text, n0=10, np_=60, span=0.030):
    """Each comparator's trip point: the ramp's value half a step before the first period from
    which it decides high for good. Also the taps and Vref at the pins of that run."""
    dec = np.array(rows(text, "dec"))
    if dec.shape != (np_ + 1, 6):
        raise RuntimeError(f"threshold fit: {dec.shape[0] if dec.size else 0} decision rows, {np_ + 1} expected")
    f = figures(text)
    out = {}
    for j, name in enumerate(TH_COL):
        q = dec[:, 1 + j] > 0.5 * max(dec[:, 1 + j].max(), 0.9)
        low = np.nonzero(~q)[0]
        if q.all() or not q.any() or low[-1] == len(q) - 1:
            raise RuntimeError(f"threshold fit: comparator {name} does not trip inside its +-15 mV window")
        first = low[-1] + 1
        out[name] = float(TH_NOM[name] - span / 2 + span * (first - 0.5) / np_)
    out["tap_h_v"] = need(f, "tap_h_v", "threshold fit")
    out["tap_f_v"] = need(f, "tap_f_v", "threshold fit")
    out["vref_pins_v"] = need(f, "vref_pins_v", "threshold fit")
    return out


def model_params(stages, noise, th, vref_pins=None, seed=1):
    """The model's parameter set (keys of model/sulpipe_model.sv). stages and noise: lists of three
    fits (stage 1, stage 2, stages 3 to 5); th: the threshold fit; vref_pins: the converter's
    Vref at the pins (None: the fits' own references are kept)."""
    p = {"t_amp": T_AMP, "seed": seed}
    for k in range(1, 6):
        s, n = stages[min(k, 3) - 1], noise[min(k, 3) - 1]
        r = 1.0 if vref_pins is None else vref_pins / s["vref_pins_v"]
        for key in ("gain_n", "gain_z", "gain_p", "vos", "tau", "slew"):
            p[f"s{k}.{key}"] = s[key]
        p[f"s{k}.vref_n"] = s["vref_n"] * r
        p[f"s{k}.vref_p"] = s["vref_p"] * r
        p[f"s{k}.sigma"] = n["sigma"]
    rt = 1.0 if vref_pins is None else vref_pins / th["vref_pins_v"]
    taps = {"s_hi": th["tap_h_v"], "s_lo": -th["tap_h_v"], "f_hi": th["tap_f_v"],
            "f_mid": 0.0, "f_lo": -th["tap_f_v"]}
    thr = {k: taps[k] * rt + (th[k] - taps[k]) for k in TH_COL}
    for k in range(1, 6):
        p[f"s{k}.th_hi"], p[f"s{k}.th_lo"] = thr["s_hi"], thr["s_lo"]
    p["f.th_hi"], p["f.th_mid"], p["f.th_lo"] = thr["f_hi"], thr["f_mid"], thr["f_lo"]
    return p


FIT_DECKS = ("stage1", "stage2", "stage3", "noise1", "noise2", "noise3", "thresholds")


def run_fits(root, header, netlist, work, log=print):
    """Run the seven fit decks of benches/fit/ at this corner in `work`, and fit them.
    Returns (stages, noise, thresholds)."""
    root, work = Path(root), Path(work)
    work.mkdir(parents=True, exist_ok=True)
    texts = {}
    for name in FIT_DECKS:
        deck = assemble(root / "benches" / "fit" / f"{name}.sp", header, netlist,
                        work / f"{name}.sp", root)
        log(f"# fit: ngspice {name}.sp")
        texts[name] = run_ngspice(deck)
    stages = [fit_stage(texts[f"stage{k}"]) for k in (1, 2, 3)]
    noise = [fit_noise(texts[f"noise{k}"]) for k in (1, 2, 3)]
    th = fit_thresholds(texts["thresholds"])
    return stages, noise, th


def env_paths():
    """$SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR, each required."""
    out = []
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        v = os.environ.get(k)
        if not v or not Path(v).exists():
            raise SystemExit(f"fit: ${k} is not set or does not exist")
        out.append(Path(v))
    return out
