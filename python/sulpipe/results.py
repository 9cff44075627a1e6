"""The datasheet's results tables, from one finished sign-off run.

    python3 -m sulpipe.results build/signoff/sulpipe build/signoff > build/results.md

The first folder is the converter's run (signoff/sulpipe.toml); the second holds the drawn blocks' runs
(signoff/BLOCK.toml for mdac1, mdac2, mdac3, cmp, ladder, bias), one folder a block.

Reads the figures ("name = value" lines) that each bench printed in its run folders
(SPEC/BENCH/CORNER[_...]/run.log and post.log for decks, command.log for command benches) and prints one markdown
table a subject, a row a corner. Several samples, or a name printed more than once in a run (one for
each opamp, say), give the range of the values. A figure
that a run did not print is an error: nothing is filled in.
"""
import json
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
NUM = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def figures(folder):
    """Every value printed under each name in a run's logs (run.log of the deck, post.log of its post
    script, command.log of a command bench); a name may be printed more than once."""
    out, found = {}, False
    for name in ("run.log", "post.log", "command.log"):
        p = Path(folder) / name
        if p.exists():
            found = True
            for m in NUM.finditer(p.read_text(errors="replace")):
                out.setdefault(m.group(1), []).append(float(m.group(2)))
    if not found:
        raise SystemExit(f"results: no log in {folder}")
    return out


def runs(spec, bench, corner, suffix=""):
    """Run folders of a bench at a corner: the plain one, or its samples."""
    base = Path(spec) / bench
    plain = base / (corner + suffix)
    if plain.is_dir():
        return [plain]
    found = sorted(base.glob(f"{corner}{suffix}_sample_*"))
    if not found:
        raise SystemExit(f"results: no run of {bench} at {corner}{suffix} under {base}")
    return found


def value(spec, bench, corner, name, fmt, suffix=""):
    """The value (or the range of the values) printed under `name`, or under each of a tuple of names."""
    vals = []
    for r in runs(spec, bench, corner, suffix):
        f = figures(r)
        for n in (name if isinstance(name, tuple) else (name,)):
            if n not in f:
                raise SystemExit(f"results: {r} printed no {n}")
            vals += f[n]
    lo, hi = min(vals), max(vals)
    return fmt.format(lo) if lo == hi else f"{fmt.format(lo)} to {fmt.format(hi)}"


def table(spec, title, cols, suffix=""):
    out = [f"**{title}**", "", "| corner | " + " | ".join(h for h, *_ in cols) + " |",
           "|---|" + "---|" * len(cols)]
    for c in CORNERS:
        cells = [value(spec, b, c, n, f, suffix) for _, b, n, f in cols]
        out.append(f"| {c} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


def areas(blocks):
    """Each drawn block's area and extracted wiring from its run's report.json (signoff's CELL.area_um2, CELL.wiring_fF)."""
    out = ["**Drawn leaves (signoff/BLOCK.toml, lvs: area of the layout)**", "",
           "| block | area (um^2) | extracted wiring (fF) |", "|---|---|---|"]
    for b in BLOCKS:
        f = json.loads((blocks / b / "report.json").read_text())["figures"]
        try:
            out.append(f"| sulpipe_{b} | {f[f'sulpipe_{b}.area_um2']:,.0f} | {f[f'sulpipe_{b}.wiring_fF']:.0f} |")
        except KeyError as e:
            raise SystemExit(f"results: {blocks / b / 'report.json'} has no {e}")
    return "\n".join(out) + "\n"


BLOCKS = ["mdac1", "mdac2", "mdac3", "cmp", "ladder", "bias"]
# each MDAC k and its opamp k drive the next stage's input at its worst corner, pF a side (bench stage_load)
LOADS = {1: "0.59", 2: "0.34", 3: "0.34"}
# the stages whose CM loop bench cm_loop measures with opamp k inside (opamp 3: stages 3 and 5)
CM_STAGES = {1: ("s1_cm_pm_deg",), 2: ("s2_cm_pm_deg",), 3: ("s3_cm_pm_deg", "s5_cm_pm_deg")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit(__doc__)
    conv, blocks = Path(argv[0]) / "spec", Path(argv[1])
    t = []
    t.append(areas(blocks))
    t.append(table(conv, "Converter on the 128-sample ramp (transistors, the six drawn leaves extracted and finger-merged; bench ramp)", [
        ("max code error (LSB)", "ramp", "max_err_lsb", "{:.0f}"),
        ("end codes (LSB)", "ramp", "end_err_lsb", "{:.0f}"),
        ("best lag", "ramp", "lag", "{:.0f}"),
        ("OOR mismatches", "ramp", "oor_mismatch", "{:.0f}"),
        ("OOR low beyond FS (of 6)", "ramp", "oor_beyond_missed", "{:.0f}"),
        ("Vref at the pins (V)", "ramp", "vref_pins_v", "{:.5f}"),
        ("power (mW)", "ramp", "power_mw", "{:.3f}")]))
    t.append(table(conv, "Model against transistors on the same ramp (model fitted at the corner; bench ramp)", [
        ("dev_lsb", "ramp", "dev_lsb", "{:.0f}"),
        ("transistor lag", "ramp", "lag", "{:.0f}"),
        ("model_lag", "ramp", "model_lag", "{:.0f}")]))
    t.append(table(conv, "Model alone (model fitted at the corner; bench model)", [
        ("SNDR (dB)", "model", "sndr_db", "{:.2f}"),
        ("ENOB", "model", "enob", "{:.2f}"),
        ("DNL max (LSB)", "model", "dnl_max_lsb", "{:.3f}"),
        ("INL max (LSB)", "model", "inl_max_lsb", "{:.3f}"),
        ("missing codes", "model", "missing_codes", "{:.0f}")]))
    t.append(table(conv, "Fitted stage parameters (bench model; the six drawn leaves extracted and finger-merged)", [
        ("stage 1 gain, D = 0", "model", "s1_gain_z", "{:.4f}"),
        ("stage 2 gain", "model", "s2_gain_z", "{:.4f}"),
        ("stages 3-5 gain", "model", "s345_gain_z", "{:.4f}"),
        ("stage 1 tau (ns)", "model", "s1_tau_ns", "{:.2f}"),
        ("stage 1 slew (V/ns)", "model", "s1_slew_v_per_ns", "{:.2f}"),
        ("stage 1 noise (uV rms)", "model", "s1_sigma_uv", "{:.0f}"),
        ("stage threshold (mV)", "model", "th_s_hi_mv", "{:.2f}"),
        ("flash threshold (mV)", "model", "th_f_hi_mv", "{:.2f}")]))
    t.append(table(conv, "First stage and what stage 2 holds of it (bench residue: stages 1 and 2 extracted and finger-merged, 10 fixed-seed mismatch samples)", [
        ("residue gain", "residue", "gain", "{:.4f}"),
        ("input-referred offset, D = 0 (mV)", "residue", "offset_z_mv", "{:.2f}"),
        ("held by stage 2, largest error (% of FS)", "residue", "hold_err_pct", "{:.3f}"),
        ("its mean (mV)", "residue", "hold_offset_mv", "{:.2f}"),
        ("its largest deviation about the mean (% of FS)", "residue", "hold_dev_pct", "{:.3f}")]))
    t.append(table(conv, "Each stage's load: the next stage's input a side while it samples (bench stage_load: extracted MDAC and comparators, 30 fF of route; the largest over 0.65, 0.9 and 1.15 V)", [
        ("after stage 1: stage 2's input (fF)", "stage_load", "load2_ff", "{:.1f}"),
        ("after stages 2 to 4: stage 3's input (fF)", "stage_load", "load3_ff", "{:.1f}")]))
    t.append(table(conv, "Converter on a coherent sine near Nyquist, transistors, beside the model (benches sine and model)", [
        ("transistors: SNDR (dB), 128 points, 63/128 x 10 MHz", "sine", "sndr_db", "{:.2f}"),
        ("ENOB", "sine", "enob", "{:.2f}"),
        ("model: SNDR (dB), 2048 points, 1021/2048 x 10 MHz", "model", "sndr_db", "{:.2f}")]))
    t.append(table(conv, "Interfaces: mean charge each reference source gives per conversion, on the ramp (bench ramp; negative: the converter returns charge into the source)", [
        ("VREFP (pC)", "ramp", "q_vrefp_pc", "{:.3f}"),
        ("VREFN (pC)", "ramp", "q_vrefn_pc", "{:.3f}")]))
    for k, load in LOADS.items():
        b = f"mdac{k}"
        t.append(table(blocks / b / "spec", f"Drawn sulpipe_{b} alone into {load} pF a side, its next stage's input (signoff/{b}.toml)", [
            ("residue gain", f"{b}_residue", "gain", "{:.4f}"),
            ("overshoot of a full-scale step (%)", f"{b}_residue", "overshoot_pct", "{:.2f}"),
            ("N(SP) (fF)", "coupling", "n_sp_ff", "{:.3f}"),
            ("N(SN) (fF)", "coupling", "n_sn_ff", "{:.3f}"),
            ("imbalance, DAC pairs (fF)", "coupling", "imb_dac_ff", "{:.3f}"),
            ("imbalance, phase pairs (fF)", "coupling", "imb_phase_ff", "{:.3f}")]))
    t.append(table(blocks / "cmp" / "spec", "Drawn comparator alone, no mismatch (signoff/cmp.toml, benches cmp_vos and strobe)", [
        ("systematic offset (mV)", "cmp_vos", "vos_mv", "{:.2f}"),
        ("need before its input may collapse, 25 mV overdrive (ns)", "strobe", "t_need_ns", "{:.2f}"),
        ("sub-ADC on the clock generator: wrong decisions", "strobe", "subadc_wrong", "{:.0f}")]))
    t.append(table(conv, "Wake-up and power-down (transistors, the six drawn leaves extracted and finger-merged; benches wake, powerdown, powerdown_ic)", [
        ("worst code from 2 us (LSB)", "wake", "err_lsb", "{:.0f}"),
        ("from 1 us (LSB)", "wake", "err_1us_lsb", "{:.0f}"),
        ("settled vs ideal (LSB)", "wake", "settled_err_lsb", "{:.0f}"),
        ("DVALID after EN (us)", "wake", "dvalid_after_us_1", "{:.2f}"),
        ("worst code with DVALID (LSB)", "wake", "dvalid_err_lsb", "{:.0f}"),
        ("power-down VDDA current (uA)", "powerdown", "idd_ua", "{:.3f}"),
        ("from a latch midpoint (uA)", "powerdown_ic", "idd_quiet_ua", "{:.3f}")]))
    t.append(table(conv, "Clock generator and the strobe window's two sides (bench clkgen, schematic)", [
        ("CK1 after P1E falls (ns)", "clkgen", "ck1_delay_ns", "{:.2f}"),
        ("CK2 after P2E falls (ns)", "clkgen", "ck2_delay_ns", "{:.2f}"),
        ("CK1 to P1's first opening (ns)", "clkgen", "ck1_to_p1_ns", "{:.2f}"),
        ("CK2 to P2's first opening (ns)", "clkgen", "ck2_to_p2_ns", "{:.2f}"),
        ("non-overlap (ns)", "clkgen", "nonoverlap_ns", "{:.2f}"),
        ("CK1 peak when EN rises in phase 1 (V)", "clkgen", "ck_wake_peak_v", "{:.1e}")]))
    for k, load in LOADS.items():
        t.append(table(conv, f"Opamp {k} in its stage's network, into {load} pF a side and 0.13 pF of wiring (bench ota, schematic), and its CM loop in its drawn stage (bench cm_loop, the MDACs extracted and finger-merged)", [
            ("supply current (uA)", "ota", f"ota{k}_idd_ua", "{:.1f}"),
            ("DC gain (dB)", "ota", f"ota{k}_gain_db", "{:.1f}"),
            ("loop crossover (MHz)", "ota", f"ota{k}_fc_mhz", "{:.1f}"),
            ("phase margin (deg)", "ota", f"ota{k}_pm_deg", "{:.1f}"),
            ("CM phase margin, this network (deg)", "ota", f"ota{k}_cm_pm_deg", "{:.1f}"),
            (f"CM phase margin in its drawn stage{'s 3 and 5' if k == 3 else ' ' + str(k)} (deg)", "cm_loop",
             CM_STAGES[k], "{:.1f}"),
            ("error 40 ns after a full step (%)", "ota", f"ota{k}_settle_err_pct", "{:.4f}")]))
    print("\n".join(t))


if __name__ == "__main__":
    main()
