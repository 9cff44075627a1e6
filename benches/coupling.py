"""Summing-node coupling of a drawn MDAC, read from its extraction (no simulation).

    SIGNOFF_NETLIST=build/extracted/sulpipe_mdac1.spice python3 benches/coupling.py

The three MDACs share their port and inner net names, so one reader serves each of them.

Design review F11 and R4-5 (sulpipe design description, section Budgets): each summing node's signed
net coupling, from the capacitors of the C-only extraction (the MIM devices themselves excluded),

    N(SP) = C(SP,BSP) - C(SP,BFP) - C(SP,BSN) + C(SP,BFN) + 2 [C(SP,VOUTN) - C(SP,VOUTP)]
    N(SN) = C(SN,BSN) - C(SN,BFN) - C(SN,BSP) + C(SN,BFP) + 2 [C(SN,VOUTP) - C(SN,VOUTN)]

SP carries the charge of the units that sampled VINP (Cs_P with bottom plate BSP, Cf_P with BFP) and
its Cf closes on VOUTP. A capacitance from SP to its own Cs plate adds to Cs, to its own Cf plate to Cf,
to the other side's plates and outputs the other way round; 1 fF of N moves the stage gain by 0.25%.
Prints every term and n_sp_ff, n_sn_ff in fF.

Switching imbalance (design review R5-5, same section): a capacitance C from a switching net onto one
summing node alone leaves C * VDDA on Cf at each of its edges (1 fF is about 0.58 LSB at the input at
any stage). A net and its complement have opposite edges, so for each pair X, XB

    imb_x = [C(X,SP) - C(X,SN)] - [C(XB,SP) - C(XB,SN)]

is the charge that the pair leaves on one side and not the other, per volt. The DAC pairs (DP, DZ,
DN) switch by the code, a step at the stage's transitions that RSD does not absorb; the phase pairs
(PS, PSE, PA) switch the same way every sample, a constant offset. Prints every C(X,SP) and C(X,SN),
the signed imb_dp_ff ... imb_pa_ff, and the largest magnitude of each kind, imb_dac_ff and
imb_phase_ff. Exits non-zero when the netlist is missing or lacks one of the nets (a check that
can't run fails).
"""
import os
import re
import sys
from collections import defaultdict

NETS = ("SP", "SN", "BSP", "BFP", "BSN", "BFN", "VOUTP", "VOUTN")
DAC_PAIRS = ("DP", "DZ", "DN")
PHASE_PAIRS = ("PS", "PSE", "PA")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    """A SPICE number such as 0.123f, 1.2e-16 or 3.4fF, in farads."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnuma])?\w*", text.lower())
    if not m:
        raise ValueError(f"not a capacitance: {text}")
    scale = 1e6 if m.group(2) == "meg" else SUFFIX.get(m.group(2), 1.0)
    return float(m.group(1)) * scale


def read_lines(path):
    """Logical lines: comments dropped, '+' continuations joined."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and out:
                out[-1] += " " + line[1:].strip()
            else:
                out.append(line)
    return out


def couplings(path):
    """Coupling capacitance between each pair of nets, in fF, and the set of nets seen."""
    pair = defaultdict(float)
    seen = set()
    for line in read_lines(path):
        words = line.split()
        if words[0].startswith("."):
            if words[0].lower() == ".subckt":
                seen.update(w.upper() for w in words[2:])
            continue
        seen.update(w.upper() for w in words[1:] if "=" not in w)
        if words[0][0] in "cC" and len(words) >= 4:
            a, b = words[1].upper(), words[2].upper()
            val = words[3].split("=", 1)[-1]
            if a != b:
                pair[frozenset((a, b))] += value(val) * 1e15
    return pair, seen


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.isfile(path):
        print(f"coupling: no extracted netlist at SIGNOFF_NETLIST={path!r}", file=sys.stderr)
        return 2
    pair, seen = couplings(path)
    switching = [n for x in DAC_PAIRS + PHASE_PAIRS for n in (x, x + "B")]
    missing = [n for n in NETS + tuple(switching) if n not in seen]
    if missing:
        print(f"coupling: nets {missing} are not in {path}", file=sys.stderr)
        return 2

    def c(a, b):
        return pair.get(frozenset((a, b)), 0.0)

    for node, own, other in (("SP", "P", "N"), ("SN", "N", "P")):
        terms = {
            f"BS{own}": c(node, f"BS{own}"), f"BF{own}": c(node, f"BF{own}"),
            f"BS{other}": c(node, f"BS{other}"), f"BF{other}": c(node, f"BF{other}"),
            f"VOUT{own}": c(node, f"VOUT{own}"), f"VOUT{other}": c(node, f"VOUT{other}"),
        }
        for net, cap in terms.items():
            print(f"c_{node.lower()}_{net.lower()}_ff = {cap:.5f}")
        n = (terms[f"BS{own}"] - terms[f"BF{own}"] - terms[f"BS{other}"] + terms[f"BF{other}"]
             + 2 * (terms[f"VOUT{other}"] - terms[f"VOUT{own}"]))
        print(f"n_{node.lower()}_ff = {n:.5f}")

    worst = {}
    for kind, pairs in (("dac", DAC_PAIRS), ("phase", PHASE_PAIRS)):
        for x in pairs:
            for net in (x, x + "B"):
                print(f"c_{net.lower()}_sp_ff = {c(net, 'SP'):.5f}")
                print(f"c_{net.lower()}_sn_ff = {c(net, 'SN'):.5f}")
            imb = (c(x, "SP") - c(x, "SN")) - (c(x + "B", "SP") - c(x + "B", "SN"))
            print(f"imb_{x.lower()}_ff = {imb:.5f}")
            worst[kind] = max(worst.get(kind, 0.0), abs(imb))
        print(f"imb_{kind}_ff = {worst[kind]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
