"""Known answers for benches/coupling.py, the summing-node coupling read from an extraction."""
import os
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "coupling.py"

NETLIST = """* a made-up extraction of sulpipe_mdac1 (only the lines the reader needs)
.subckt sulpipe_mdac1 VDDA VSSA VINP VINN VOUTP VOUTN PS PSB PSE PSEB PA PAB DP DPB DZ DZB DN DNB
X0 SP BSP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X1 SP BFP sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X2 SN BSN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X3 SN BFN sky130_fd_pr__cap_mim_m3_1 w=5 l=5
C0 SP BSP 0.30f
C1 BFP SP 0.10f
C2 SP BSN 0.05f
C3 SP BFN 0.02f
C4 SP VOUTN 0.01f
C5 SP VOUTP 0.2f
C6 SP BSP 1e-16
C7 SN VSSA 5.0f
C8 DP SP 0.08f
C9 SN DPB 0.05f
C10 DZ SP 0.02f
C11 DZB SP 0.02f
C12 PSE SP 0.7f
C13 PSE SN 0.6f
C14 PSEB SP 0.55f
C15 SN PSEB 0.6f
+
.ends
"""


def run(tmp_path, text):
    path = tmp_path / "x.spice"
    path.write_text(text)
    env = dict(os.environ, SIGNOFF_NETLIST=str(path))
    out = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    figs = dict(l.split(" = ") for l in out.stdout.splitlines() if " = " in l)
    return out.returncode, {k: float(v) for k, v in figs.items()}


def test_signed_net_coupling(tmp_path):
    rc, f = run(tmp_path, NETLIST)
    assert rc == 0
    # N(SP) = (0.30 + 0.10) - 0.10 - 0.05 + 0.02 + 2 (0.01 - 0.2) = -0.11 fF
    assert abs(f["c_sp_bsp_ff"] - 0.40) < 1e-9
    assert abs(f["n_sp_ff"] - (-0.11)) < 1e-9
    # SN has no coupling to the listed nets: N(SN) = 0
    assert f["n_sn_ff"] == 0.0


def test_switching_imbalance(tmp_path):
    rc, f = run(tmp_path, NETLIST)
    assert rc == 0
    # DP: (0.08 - 0) - (0 - 0.05) = 0.13 fF; DZ and its complement couple alike: 0; DN: none
    assert abs(f["imb_dp_ff"] - 0.13) < 1e-9
    assert abs(f["imb_dz_ff"]) < 1e-9
    assert f["imb_dn_ff"] == 0.0
    assert abs(f["imb_dac_ff"] - 0.13) < 1e-9
    # PSE: (0.7 - 0.6) - (0.55 - 0.6) = 0.15 fF; PS and PA: none
    assert abs(f["imb_pse_ff"] - 0.15) < 1e-9
    assert abs(f["imb_phase_ff"] - 0.15) < 1e-9


def test_missing_switching_net_fails(tmp_path):
    rc, _ = run(tmp_path, NETLIST.replace(" PAB", ""))
    assert rc != 0


def test_missing_net_fails(tmp_path):
    rc, _ = run(tmp_path, NETLIST.replace("BFN", "XYZ"))
    assert rc != 0


def test_missing_netlist_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    out = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env)
    assert out.returncode != 0
