"""Tests of python/sulpipe/loopbreak.py: the CM loop broken at the CMFB sense gate.

The expected netlists are written out here by hand.
"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from sulpipe import loopbreak as lb  # noqa: E402

FLAT = """* a flat extraction
.subckt amp VDD VSS INP INN OUTP OUTN
X1 xota_s9 xota_vcms xota_cmfb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1 mult=1
X2 OUTP xota_vcms VSS sky130_fd_pr__res_high_po_0p35 l=40
X3 OUTN xota_vcms sky130_fd_pr__cap_mim_m3_1 l=3.5
+ w=3.5
Cw1 VSS xota_vcms 1.4e-14
X4 sp INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""

HIER = """.subckt ota VDDA VSSA OUTP OUTN
XRS1 OUTP VCMS VSSA sky130_fd_pr__res_high_po w=0.35 l=400
XM9 CMFB VCMS S9 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1
.ends ota
.subckt stage VDDA VSSA VOUTP VOUTN
XOTA VDDA VSSA VOUTP VOUTN ota
C1 SP VOUTP 50f
C2 SN VOUTN 50f
.ends stage
"""


def test_flat():
    text, ports = lb.break_cmfb(FLAT, "amp", expose=("sp",))
    assert ports == ["sense", "gate", "sp"]
    assert text.splitlines() == [
        ".subckt amp_cmbrk VDD VSS INP INN OUTP OUTN xota_vcms cmbrk_gate sp",
        "X1 xota_s9 cmbrk_gate xota_cmfb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=1 mult=1",
        "X2 OUTP xota_vcms VSS sky130_fd_pr__res_high_po_0p35 l=40",
        "X3 OUTN xota_vcms sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5",
        "Cw1 VSS xota_vcms 1.4e-14",
        "X4 sp INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1",
        ".ends amp_cmbrk"]


def test_hierarchy():
    text, ports = lb.break_cmfb(HIER, "stage", expose=("SP", "SN"))
    assert ports == ["sense", "gate", "SP", "SN"]
    assert text.splitlines() == [
        ".subckt ota_cmbrk VDDA VSSA OUTP OUTN VCMS cmbrk_gate",
        "XRS1 OUTP VCMS VSSA sky130_fd_pr__res_high_po w=0.35 l=400",
        "XM9 CMFB cmbrk_gate S9 VSSA sky130_fd_pr__nfet_01v8 w=4 l=1",
        ".ends ota_cmbrk",
        "",
        ".subckt stage_cmbrk VDDA VSSA VOUTP VOUTN cmbrk_sense cmbrk_gate SP SN",
        "XOTA VDDA VSSA VOUTP VOUTN cmbrk_sense cmbrk_gate ota_cmbrk",
        "C1 SP VOUTP 50f",
        "C2 SN VOUTN 50f",
        ".ends stage_cmbrk"]


def test_no_sense_device():
    with pytest.raises(ValueError, match="holds 0 CMFB sense devices"):
        lb.break_cmfb(FLAT.replace("xota_s9 xota_vcms", "xota_s9 xota_vcmx"), "amp")


def test_two_sense_devices():
    two = FLAT.replace(".ends", "X9 a xota_vcms b VSS sky130_fd_pr__nfet_01v8 w=4 l=1\n.ends")
    with pytest.raises(ValueError, match="holds 2 CMFB sense devices"):
        lb.break_cmfb(two, "amp")


def test_missing_net():
    with pytest.raises(ValueError, match="has no net sn"):
        lb.break_cmfb(FLAT, "amp", expose=("sp", "sn"))


def test_missing_cell():
    with pytest.raises(ValueError, match="no subcircuit nokit_amp"):
        lb.break_cmfb(FLAT, "nokit_amp")


@pytest.mark.parametrize("k", [1, 2, 3])
def test_project_schematics(k):
    # each MDAC schematic with its opamp: one sense device, inside sulpipe_otaK
    text = (ROOT / "spice" / f"sulpipe_ota{k}.spice").read_text() + \
        (ROOT / "spice" / f"sulpipe_mdac{k}.spice").read_text()
    brk, _ = lb.break_cmfb(text, f"sulpipe_mdac{k}", expose=("SP", "SN"))
    subs = lb.subckts(brk)
    assert set(subs) == {f"sulpipe_ota{k}_cmbrk", f"sulpipe_mdac{k}_cmbrk"}
    assert subs[f"sulpipe_ota{k}_cmbrk"][1][-2:] == ["VCMS", "cmbrk_gate"]
    assert [e for e in subs[f"sulpipe_ota{k}_cmbrk"][2] if e.startswith("XM9 ")][0].split()[1:4] == \
        ["CMFB", "cmbrk_gate", "S9"]
    assert subs[f"sulpipe_mdac{k}_cmbrk"][1][-4:] == ["cmbrk_sense", "cmbrk_gate", "SP", "SN"]
