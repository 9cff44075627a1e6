"""Known answers of the finger merge (python/sulpipe/merge.py) on a small hand-written netlist."""
from collections import defaultdict

import pytest

from sulpipe import merge

N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"
NETLIST = f"""* test cell, as Magic writes it
.subckt tcell VDD VSS IN OUT BIAS
X0 OUT IN mid VSS {N} ad=0.36 pd=2.72 as=0.18 ps=1.36 w=1 l=0.15
X1 mid IN OUT VSS {N} ad=0.18 pd=1.36 as=0.36 ps=2.72 w=1 l=0.15
X2 OUT IN mid VSS {N} ad=0.2 pd=1.5 as=0.18 ps=1.36 w=1 l=0.15
X3 OUT IN mid VSS {N} ad=0.36 pd=2.72 as=0.18 ps=1.36 w=1 l=0.3
X4 OUT IN mid VSS {N} ad=0.72 pd=4.72 as=0.36 ps=2.36 w=2 l=0.15
X5 VSS VSS VSS VSS {N} ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=0.15
X6 OUT OUT OUT VDD {P} ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=0.25
X7 OUT OUT OUT VDD {P} ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=0.25
X8 VDD BIAS OUT VDD {P} ad=0.36 pd=2.72
+ as=0.18 ps=1.36 w=1 l=0.25
X9 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X10 IN BIAS VSS sky130_fd_pr__res_high_po_0p35 l=6
C0 OUT IN 1.5e-16
C1 OUT VSS 2.25e-15
C2 mid VSS 3e-17
.ends tcell
"""


def _mos(text):
    out = []
    for line in text.replace("\n+", " ").splitlines():
        w = line.split()
        if line.startswith("X") and len(w) > 5 and w[5] in (N, P):
            p = {k: float(v) for k, v in (x.split("=") for x in w[6:])}
            out.append((w[0], w[1:5], w[5], p))
    return out


def _sums(text):
    """Sums of W, AD, AS, PD, PS for each model, L and net set (drain/source as in each line,
    ordered so that a swapped finger counts on the right side)."""
    s = defaultdict(lambda: defaultdict(float))
    for name, (d, g, src, b), model, p in _mos(text):
        n = p.get("m", 1)
        a, c = (d, src) if d <= src else (src, d)
        swap = d > src
        key = (model, p["l"], a, g, c, b)
        s[key]["w"] += n * p["w"]
        s[key]["ad"] += n * (p["as"] if swap else p["ad"])
        s[key]["as"] += n * (p["ad"] if swap else p["as"])
        s[key]["pd"] += n * (p["ps"] if swap else p["pd"])
        s[key]["ps"] += n * (p["pd"] if swap else p["ps"])
    return s


def _caps(text):
    c = defaultdict(float)
    for line in text.splitlines():
        w = line.split()
        if line.startswith("C"):
            c[frozenset(w[1:3])] += float(w[3])
    return c


def test_fingers_merge_in_the_kits_form():
    text, (n_in, n_out, dropped) = merge.merge_text(NETLIST)
    assert (n_in, n_out, dropped) == (9, 5, 1)
    mos = {name: (nets, p) for name, nets, _, p in _mos(text)}
    # X0, X1 (swapped), X2: one group of three 1 um fingers, the first finger's name and orientation
    nets, p = mos["X0"]
    assert nets == ["OUT", "IN", "mid", "VSS"]
    assert p["m"] == 3 and p["mult"] == 3 and p["w"] == 1 and p["l"] == 0.15
    # the swapped finger's AD (on mid) is counted as AS
    assert p["ad"] == pytest.approx((0.36 + 0.36 + 0.2) / 3)
    assert p["as"] == pytest.approx((0.18 + 0.18 + 0.18) / 3)
    assert p["pd"] == pytest.approx((2.72 + 2.72 + 1.5) / 3)
    assert p["ps"] == pytest.approx((1.36 + 1.36 + 1.36) / 3)
    assert "X1" not in mos and "X2" not in mos


def test_other_l_or_w_kept_apart():
    text, _ = merge.merge_text(NETLIST)
    mos = {name: p for name, _, _, p in _mos(text)}
    assert mos["X3"]["l"] == 0.3 and mos["X3"]["m"] == 1
    assert mos["X4"]["w"] == 2 and mos["X4"]["m"] == 1


def test_shorted_dummy_dropped_signal_dummy_kept():
    text, _ = merge.merge_text(NETLIST)
    names = {name for name, *_ in _mos(text)}
    assert "X5" not in names                      # all four terminals on VSS
    mos = {name: p for name, _, _, p in _mos(text)}
    assert mos["X6"]["m"] == 2                    # tied to OUT (gate, drain, source) with VDD body: kept, merged
    assert "X7" not in names


def test_sums_and_capacitance_kept():
    text, _ = merge.merge_text(NETLIST)
    before = _sums(NETLIST)
    after = _sums(text)
    before = {k: v for k, v in before.items() if k[2:] != ("VSS", "VSS", "VSS", "VSS")}
    assert set(before) == set(after)
    for k in before:
        for q in ("w", "ad", "as", "pd", "ps"):
            assert after[k][q] == pytest.approx(before[k][q]), (k, q)
    assert _caps(text) == _caps(NETLIST)
    for keep in ("X9 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=5 w=5",
                 "X10 IN BIAS VSS sky130_fd_pr__res_high_po_0p35 l=6", ".subckt tcell VDD VSS IN OUT BIAS"):
        assert keep in text


def test_continuation_line_read():
    text, _ = merge.merge_text(NETLIST)
    mos = {name: (nets, p) for name, nets, _, p in _mos(text)}
    assert mos["X8"][1]["as"] == pytest.approx(0.18) and mos["X8"][0] == ["VDD", "BIAS", "OUT", "VDD"]


@pytest.mark.parametrize("bad", [
    "X11 OUT IN mid VSS {N} ad=0.36 pd=2.72 as=0.18 ps=1.36 w=1",          # no l
    "X11 OUT IN mid VSS {N} ad=0.36 pd=2.72 as=0.18 ps=1.36 w=1 l=abc",    # garbled number
    "X11 OUT IN VSS {N} ad=0.36 pd=2.72 as=0.18 ps=1.36 w=1 l=0.15",       # three terminals
    "M11 OUT IN mid VSS nmos w=1 l=0.15",                                  # an element it does not know
    "C9 OUT",                                                              # a capacitor with no value
])
def test_garbled_line_fails(bad):
    text = NETLIST.replace(".ends tcell", bad.format(N=N) + "\n.ends tcell")
    with pytest.raises(ValueError):
        merge.merge_text(text)


def test_unclosed_subckt_fails():
    with pytest.raises(ValueError):
        merge.merge_text(NETLIST.replace(".ends tcell\n", ""))
