"""benches/phase_load.sp carries its own copy of the converter's top level without the clock generator
(sulpipe_adc_unclocked), so that ideal sources can drive the phase nets. It must stay sulpipe_adc's
netlist: the same instances on the same nets, XCK alone left out, and the clock generator's output nets
as ports."""
from pathlib import Path

from subckt_body import body

ROOT = Path(__file__).resolve().parents[1]


def test_unclocked_top_is_sulpipe_adc_without_xck():
    ports, top = body(ROOT / "spice" / "sulpipe_adc.spice", "sulpipe_adc")
    uports, bench = body(ROOT / "benches" / "phase_load.sp", "sulpipe_adc_unclocked")
    xck = top.pop("XCK")
    assert xck[-1].lower() == "sulpipe_clkgen"
    clock_outputs = xck[5:-1]   # VDDA VSSA PHI1 PHI2 EN, then the ten outputs
    assert clock_outputs == ["P1", "P1B", "P1E", "P1EB", "P2", "P2B", "P2E", "P2EB", "CK1", "CK2"]
    assert uports == ports + clock_outputs
    assert bench == top
