"""Known answers for python/sulpipe/fit.py's assemble, which the command benches (ramp, model) use to
run their decks: the header's parameters (the corner's, and signoff's `at` values) must stand over a
deck's own defaults, as signoff makes them stand for a plain deck. One case runs ngspice.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from sulpipe import fit  # noqa: E402

DECK = """assemble test deck
.param T=100n NS=128 STEP=1 C0=0
.param TB={(NS+3)*T}
.subckt keep a b
.param ns=5
R1 a b {ns}
.ends keep
.subckt dup a b
R1 a b 1
.ends dup
"""
HEADER = """* fast_hot vddd=1.6 ns=34 step=4 c0=-1
.temp 125
.param vdd=1.9
.param vddd=1.6
.param ns=34
.param step=4
.param c0=-1
"""
NETLIST = """* cells
.subckt dup a b
R1 a b 2
.ends dup
"""


def files(tmp_path, deck=DECK):
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "cells.spice").write_text(NETLIST)
    return tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice"


def test_header_params(tmp_path):
    _, header, _ = files(tmp_path)
    assert fit.header_params(header) == {"vdd", "vddd", "ns", "step", "c0"}


def test_deck_defaults_give_way(tmp_path):
    deck, header, netlist = files(tmp_path)
    text = fit.assemble(deck, header, netlist, tmp_path / "out.sp", ROOT).read_text()
    lines = text.splitlines()
    assert lines[0] == "assemble test deck"
    assert lines[1] == f".include {header.resolve()}" and lines[2] == f".include {netlist.resolve()}"
    params = [ln for ln in lines if ln.lower().startswith(".param")]
    # T stays; NS, STEP and C0 are the header's; TB, which only uses NS, stays; the subcircuit's own ns stays
    assert params == [".param T=100n", ".param TB={(NS+3)*T}", ".param ns=5"]
    assert "* the header sets NS, STEP, C0; the deck's own: .param T=100n NS=128 STEP=1 C0=0" in lines
    # the configured cell's copy in the deck is left out, its body from the netlist stands
    assert "R1 a b 1" not in lines and ".subckt keep a b" in lines


def test_continued_param_line_is_refused(tmp_path):
    deck, header, netlist = files(tmp_path, DECK.replace(".param TB={(NS+3)*T}", ".param TB={(NS+3)*T}\n+ TC=1"))
    with pytest.raises(RuntimeError, match="continued"):
        fit.assemble(deck, header, netlist, tmp_path / "out.sp", ROOT)


def test_ngspice_takes_the_header_values(tmp_path):
    # ngspice on the assembled deck: 34 samples 4 codes apart from -1, as the header says, not the deck's 128
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck, header, netlist = files(tmp_path, DECK + """.csparam ns={NS}
.csparam stepv={STEP}
.csparam c0v={C0}
.csparam tb={TB}
.control
echo "ns_seen = $&ns"
echo "step_seen = $&stepv"
echo "c0_seen = $&c0v"
echo "tb_seen = $&tb"
.endc
.end
""")
    out = fit.assemble(deck, header, netlist, tmp_path / "out.sp", ROOT)
    run = subprocess.run(["ngspice", "-b", out.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    seen = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+_seen) = (\S+)", run.stdout, re.M)}
    assert seen == {"ns_seen": 34, "step_seen": 4, "c0_seen": -1, "tb_seen": pytest.approx(3.7e-6)}, run.stdout + run.stderr
