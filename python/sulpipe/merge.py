"""Finger merge: a drawn leaf's C-only extraction with one MOS instance a finger group.

sulpipe design description, section CI budget (design review R6-1, R6-6). Magic extracts every finger as
a device of its own; ngspice then evaluates each. Parallel MOS fingers on the same four nets (drain and
source either way round) with the same model, L and W become one instance in the kit's form for n equal
devices:

    Xname D G S B model ad=AD/n as=AS/n pd=PD/n ps=PS/n w=W l=L m=n mult=n

where AD, AS, PD, PS are the group's sums, a finger whose drain and source are swapped against the
group's first counted with its AD as AS (and PD as PS). W stays one finger's: the kit scales its
threshold terms by the instance's W and its mismatch sigma by 1/sqrt(L W mult), so each finger keeps its
corner shift and the group draws its fingers' statistics together. A MOS whose four terminals sit on one
net is dropped; a dummy tied to a signal net stays, merged like the rest. Every other line (capacitors,
resistors, MIM units) is kept as extracted, with the same net names and port order.

Usage: python3 -m sulpipe.merge IN.spice OUT.spice
A line that this reader does not know fails the merge.
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
AREA = ("ad", "as", "pd", "ps")


def _fmt(x):
    return f"{x:.10g}"


def _params(words, where):
    p = {}
    for w in words:
        m = re.fullmatch(rf"(\w+)=({NUM})", w)
        if not m:
            raise ValueError(f"{where}: parameter '{w}' is not name=number")
        if m.group(1).lower() in p:
            raise ValueError(f"{where}: parameter '{m.group(1)}' given twice")
        p[m.group(1).lower()] = float(m.group(2))
    return p


def _lines(text):
    """Physical lines joined with their '+' continuations, numbered from 1."""
    out = []
    for n, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not out:
                raise ValueError(f"line {n}: continuation with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((n, line.rstrip()))
    return out


def merge_text(text):
    """The merged netlist text of one extracted cell, and counts (MOS in, MOS out, dropped)."""
    out, groups, order = [], {}, []
    n_in = dropped = 0
    in_sub = False
    for n, line in _lines(text):
        where = f"line {n}"
        s = line.strip()
        if not s or s.startswith("*"):
            out.append(line)
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            if in_sub:
                raise ValueError(f"{where}: .subckt inside a .subckt")
            in_sub = True
            out.append(line)
            continue
        if low.startswith(".ends"):
            if not in_sub:
                raise ValueError(f"{where}: .ends without .subckt")
            for key in order:
                out.append(_merged_line(groups[key]))
            groups, order = {}, []
            in_sub = False
            out.append(line)
            continue
        if not in_sub:
            raise ValueError(f"{where}: '{s[:40]}' outside a .subckt")
        words = s.split()
        kind = words[0][0].upper()
        if kind == "C" or kind == "R":
            if len(words) < 4 or not re.fullmatch(NUM, words[3]):
                raise ValueError(f"{where}: element '{s[:40]}' is not NAME N1 N2 VALUE")
            out.append(line)
            continue
        if kind != "X":
            raise ValueError(f"{where}: unknown element '{s[:40]}'")
        model_at = next((i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")), None)
        if model_at is None:
            raise ValueError(f"{where}: instance '{s[:40]}' names no kit device")
        model = words[model_at]
        if not MOS.fullmatch(model):
            _params(words[model_at + 1:], where)   # a capacitor or resistor: kept, but read
            out.append(line)
            continue
        if model_at != 5:
            raise ValueError(f"{where}: MOS '{s[:40]}' does not have four terminals")
        name, d, g, src, b = words[:5]
        p = _params(words[6:], where)
        for k in ("w", "l") + AREA:
            if k not in p:
                raise ValueError(f"{where}: MOS {name} has no {k}")
        if set(p) - {"w", "l", "m", "mult"} - set(AREA) or p.get("m", 1) != 1 or p.get("mult", 1) != 1:
            raise ValueError(f"{where}: MOS {name} has parameters that the merge does not carry")
        n_in += 1
        if d == g == src == b:
            dropped += 1
            continue
        key = (model, _fmt(p["l"]), _fmt(p["w"]), g, b, frozenset((d, src)))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "g": g, "s": src, "b": b, "model": model,
                           "w": p["w"], "l": p["l"], "n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        grp = groups[key]
        swapped = d != grp["d"]
        grp["n"] += 1
        grp["ad"] += p["as"] if swapped else p["ad"]
        grp["as"] += p["ad"] if swapped else p["as"]
        grp["pd"] += p["ps"] if swapped else p["pd"]
        grp["ps"] += p["pd"] if swapped else p["ps"]
    if in_sub:
        raise ValueError("the netlist ends inside a .subckt")
    text_out = "\n".join(out) + "\n"
    n_out = sum(1 for ln in text_out.splitlines() if " mult=" in ln)
    return text_out, (n_in, n_out, dropped)


def _merged_line(g):
    n = g["n"]
    per = " ".join(f"{k}={_fmt(g[k] / n)}" for k in AREA)
    return (f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} {per} "
            f"w={_fmt(g['w'])} l={_fmt(g['l'])} m={n} mult={n}")


def merge_file(src, dst):
    src, dst = Path(src), Path(dst)
    text, counts = merge_text(src.read_text())
    head = (f"* {dst.stem}: finger-merged from {src} by python/sulpipe/merge.py (generated; "
            f"{counts[0]} MOS fingers -> {counts[1]} instances, {counts[2]} shorted dummies dropped)\n")
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(head + text)
    return counts


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m sulpipe.merge IN.spice OUT.spice")
    try:
        n_in, n_out, dropped = merge_file(argv[0], argv[1])
    except ValueError as e:
        raise SystemExit(f"merge: {argv[0]}: {e}")
    print(f"merge: {argv[1]}: {n_in} MOS fingers -> {n_out} instances ({dropped} shorted dummies dropped)")


if __name__ == "__main__":
    main()
