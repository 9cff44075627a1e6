"""benches/power_split.sp carries its own copy of the converter's top level with one VDDA port an instance
(sulpipe_adc_split), so that each block's supply current can be read. It must stay sulpipe_adc's netlist:
the same instances on the same nets, each instance's VDDA pin alone renamed VDDA_<instance>."""
from pathlib import Path

from subckt_body import body

ROOT = Path(__file__).resolve().parents[1]


def test_split_top_is_sulpipe_adc_with_one_supply_an_instance():
    ports, top = body(ROOT / "spice" / "sulpipe_adc.spice", "sulpipe_adc")
    sports, bench = body(ROOT / "benches" / "power_split.sp", "sulpipe_adc_split")
    supplies = []
    for name, nodes in top.items():
        if name.startswith("X"):
            assert nodes[0] == "VDDA"
            supplies.append("VDDA_" + name[1:])
            nodes = ["VDDA_" + name[1:]] + nodes[1:]
        assert bench[name] == nodes
    assert set(bench) == set(top)
    assert sports == [p for p in ports if p != "VDDA"] + supplies
