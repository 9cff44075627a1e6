"""Where the SKY130 models are, and how a plain ngspice deck of ours loads them.

The tables and the budget run ngspice outside signoff, on the same combined
model files that signoff's decks include (sky130A libs.tech/combined).
"""
import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

# The corners of signoff/sulpipe.limits.toml: process, VDDA, temperature.
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "slow_cold": ("ss", 1.7, -40),
    "slow_hot": ("ss", 1.7, 125),
    "fast_hot": ("ff", 1.9, 125),
}


def lib_line(process):
    if not COMBINED.is_file():
        raise FileNotFoundError(f"no SKY130 models at {COMBINED}")
    return f".lib {COMBINED} {process}"


def run_ngspice(deck_text, folder, name):
    """Write deck_text to folder/name.sp, run ngspice -b there, fail loudly."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                         capture_output=True, text=True, timeout=900)
    (folder / f"{name}.log").write_text(out.stdout + out.stderr)
    bad = [l for l in (out.stdout + out.stderr).splitlines() if "rror" in l]
    if out.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {deck}: {bad[:5]}")
    return out.stdout
