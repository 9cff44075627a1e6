"""Switching-net coupling onto the ladder's taps or the bias lines, read from an extraction (no simulation).

    SIGNOFF_NETLIST=build/extracted/sulpipe_ladder.spice python3 benches/line_coupling.py ladder
    SIGNOFF_NETLIST=build/extracted/sulpipe_bias.spice python3 benches/line_coupling.py bias

Design review R5-4 (sulpipe design description, sections Bias and ladder, Budgets). A net that switches by
VDDA and couples C onto a line of total capacitance Ct moves it by C / Ct x VDDA at each edge. From the
capacitors of the C-only extraction (couplings() of benches/coupling.py, the MIM devices themselves not
counted), it prints every C(X, line) for each switching net X and each line, and:

  ladder  switching nets EN and its two copies enb (first inverter) and ena (second, the end switch's
          gate); lines VTFP, VTHP, VTMID, VTHN, VTFN.
            kick_<tap>_ff = sum over X of C(X, tap), the most any edge can put on the tap;
            pair_th_ff = sum over X of |C(X, VTHP) - C(X, VTHN)|, pair_tf_ff the same for VTFP, VTFN:
          a kick common to both taps of a pair cancels in the comparators, their difference does not.
          Also ladder_squares, the squares of res_high_po in series from VREFP to the end switch (dummies,
          both heads on one net, left out).
  bias    switching nets EN, FASTCHG and their copies enb, ena, fcb, fc and fcn (the NAND's inner node);
          lines VBN, VBNC, VBP, VBPC.
            kick_<line>_ff = sum over X of C(X, line).

All in fF. Exits non-zero when the netlist is missing or lacks one of the nets (a check that can't run fails).
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from coupling import couplings, read_lines  # noqa: E402

BLOCKS = {
    'ladder': (("EN", "ENB", "ENA"), ("VTFP", "VTHP", "VTMID", "VTHN", "VTFN"),
               (("th", "VTHP", "VTHN"), ("tf", "VTFP", "VTFN"))),
    'bias': (("EN", "ENB", "ENA", "FASTCHG", "FCB", "FC", "FCN"), ("VBN", "VBNC", "VBP", "VBPC"), ()),
}


def ladder_squares(path):
    """Squares (l / w) of the res_high_po segments whose two heads are on different nets."""
    sq = 0.0
    for line in read_lines(path):
        words = line.split()
        model = next((w for w in words if 'res_high_po' in w), None)
        if words[0].startswith('.') or model is None or words[1] == words[2]:
            continue
        par = dict(w.lower().split('=', 1) for w in words if '=' in w)
        m = re.search(r'res_high_po_(\d+)p(\d+)', model)
        w = float(par['w']) if 'w' in par else float(f"{m.group(1)}.{m.group(2)}")
        sq += float(par['l']) / w
    return sq


def main():
    kind = sys.argv[1] if len(sys.argv) > 1 else ''
    if kind not in BLOCKS:
        print(f"line_coupling: say which block: {' or '.join(BLOCKS)}", file=sys.stderr)
        return 2
    path = os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.isfile(path):
        print(f"line_coupling: no extracted netlist at SIGNOFF_NETLIST={path!r}", file=sys.stderr)
        return 2
    switching, lines, pairs = BLOCKS[kind]
    pair, seen = couplings(path)
    missing = [n for n in switching + lines if n not in seen]
    if missing:
        print(f"line_coupling: nets {missing} are not in {path}", file=sys.stderr)
        return 2

    def c(a, b):
        return pair.get(frozenset((a, b)), 0.0)

    for line in lines:
        total = 0.0
        for x in switching:
            print(f"c_{x.lower()}_{line.lower()}_ff = {c(x, line):.5f}")
            total += c(x, line)
        print(f"kick_{line.lower()}_ff = {total:.5f}")
    for name, p, n in pairs:
        total = 0.0
        for x in switching:
            d = c(x, p) - c(x, n)
            print(f"d_{x.lower()}_{name}_ff = {d:.5f}")
            total += abs(d)
        print(f"pair_{name}_ff = {total:.5f}")
    if kind == 'ladder':
        print(f"ladder_squares = {ladder_squares(path):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
