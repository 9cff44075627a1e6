"""benches/phase_load.sp carries its own copy of the converter's top level without the clock generator
(sulpipe_adc_unclocked), so that ideal sources can drive the phase nets. It must stay sulpipe_adc's
netlist: the same instances on the same nets, XCK alone left out, and the clock generator's output nets
as ports."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def body(path, name):
    """The subcircuit's port list and its element lines (continuations joined, comments dropped)."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        if re.match(rf"\s*\.subckt\s+{name}\b", line, re.I):
            inside = True
        if not inside:
            continue
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
        if re.match(r"\s*\.ends\b", line, re.I):
            break
    head, elements = lines[0].split(), lines[1:-1]
    return head[2:], {e.split()[0].upper(): e.split()[1:] for e in elements}


def test_unclocked_top_is_sulpipe_adc_without_xck():
    ports, top = body(ROOT / "spice" / "sulpipe_adc.spice", "sulpipe_adc")
    uports, bench = body(ROOT / "benches" / "phase_load.sp", "sulpipe_adc_unclocked")
    xck = top.pop("XCK")
    assert xck[-1].lower() == "sulpipe_clkgen"
    clock_outputs = xck[5:-1]   # VDDA VSSA PHI1 PHI2 EN, then the ten outputs
    assert clock_outputs == ["P1", "P1B", "P1E", "P1EB", "P2", "P2B", "P2E", "P2EB", "CK1", "CK2"]
    assert uports == ports + clock_outputs
    assert bench == top
