"""gm/ID tables of the three devices the converter is sized with, and an
inverter delay table, swept in ngspice at the corners of the specification.

    python3 -m sulpipe.tables [--out build/tables]

For each device (nfet_01v8, nfet_01v8_lvt, pfet_01v8), each corner and each
channel length, a DC sweep of |VGS| from 0 to VDDA at |VDS| = VDDA/2 and
VSB = 0 on a W = 10 um device gives, per point:
    id_w   drain current per um of width           (A/um)
    gm_id  transconductance efficiency gm/ID       (1/V)
    gain   intrinsic gain gm/gds                   (V/V)
    ft     transit frequency gm/(2 pi cgg)         (Hz)
The inverter table gives the fan-out-of-4 delay of a Wn = 1 um, Wp = 2 um,
L = 0.15 um inverter at each corner, the unit of the clock and logic buffers.
"""
import argparse
import csv
import math
from pathlib import Path

from .kit import CORNERS, lib_line, run_ngspice

DEVICES = {
    # name: (polarity, lengths in um)
    "nfet_01v8": (+1, [0.15, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": (+1, [0.35, 0.5, 1.0, 2.0]),
    "pfet_01v8": (-1, [0.15, 0.5, 1.0, 2.0]),
}
W = 10.0
COLUMNS = ["l_um", "vgs", "id_w", "gm_id", "gain", "ft"]


def sweep_deck(device, pol, lengths, corner):
    process, vdd, temp = CORNERS[corner]
    lines = [f"* gm/ID sweep of {device} at {corner}", lib_line(process), f".temp {temp}"]
    for i, l in enumerate(lengths):
        # NMOS: source and body at 0; PMOS: source and body at VDDA.
        if pol > 0:
            lines += [f"vd{i} d{i} 0 {vdd/2}", f"xm{i} d{i} g 0 0 sky130_fd_pr__{device} w={W} l={l}"]
        else:
            lines += [f"vd{i} d{i} 0 {vdd/2}", f"xm{i} d{i} gp vdd vdd sky130_fd_pr__{device} w={W} l={l}"]
    lines += [f"vdd vdd 0 {vdd}", "vg g 0 0", "eg gp vdd g 0 -1"]
    saves = []
    for i in range(len(lengths)):
        m = f"@m.xm{i}.msky130_fd_pr__{device}"
        saves += [f"{m}[id]", f"{m}[gm]", f"{m}[gds]", f"{m}[cgg]"]
    lines += [".control",
              "save " + " ".join(saves),
              f"dc vg 0 {vdd} 0.01",
              "wrdata sweep.txt " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path, ncols):
    rows = []
    for line in Path(path).read_text().split("\n"):
        parts = line.split()
        if not parts:
            continue
        vals = [float(x) for x in parts]
        # wrdata writes (x, y) pairs per vector; keep x once and every y.
        if len(vals) != 2 * ncols:
            raise ValueError(f"{path}: a line of {len(vals)} numbers, {2*ncols} expected")
        rows.append([vals[0]] + vals[1::2])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def device_table(device, corner, work):
    pol, lengths = DEVICES[device]
    folder = Path(work) / f"{device}_{corner}"
    run_ngspice(sweep_deck(device, pol, lengths, corner), folder, "sweep")
    data = read_wrdata(folder / "sweep.txt", 4 * len(lengths))
    out = []
    for row in data:
        vgs = row[0]
        for i, l in enumerate(lengths):
            idd, gm, gds, cgg = (abs(v) for v in row[1 + 4 * i: 5 + 4 * i])
            if idd <= 0 or gm <= 0:
                continue
            out.append([l, round(vgs, 4), idd / W, gm / idd,
                        gm / gds if gds > 0 else float("inf"),
                        gm / (2 * math.pi * cgg) if cgg > 0 else float("nan")])
    return out


def inverter_deck(corner):
    process, vdd, temp = CORNERS[corner]
    # A chain: x1 shapes the edge, x2 is measured with four copies of itself as load.
    return f"""* FO4 delay of the unit inverter at {corner}
{lib_line(process)}
.temp {temp}
.subckt inv a y vdd
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)
x1 in a vdd inv
x2 a b vdd inv
x3 b c1 vdd inv
x4 b c2 vdd inv
x5 b c3 vdd inv
x6 b c4 vdd inv
.control
tran 1p 12n
meas tran tphl trig v(a) val={vdd/2} rise=1 targ v(b) val={vdd/2} fall=1
meas tran tplh trig v(a) val={vdd/2} fall=1 targ v(b) val={vdd/2} rise=1
echo "fo4 $&tphl $&tplh" > fo4.txt
.endc
.end
"""


def inverter_row(corner, work):
    folder = Path(work) / f"inverter_{corner}"
    run_ngspice(inverter_deck(corner), folder, "fo4")
    parts = (folder / "fo4.txt").read_text().split()
    if len(parts) != 3 or parts[0] != "fo4":
        raise ValueError(f"{folder}/fo4.txt: unparsed")
    return [corner, float(parts[1]), float(parts[2])]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/tables")
    args = ap.parse_args(argv)
    out = Path(args.out)
    work = out / "runs"
    for device in DEVICES:
        for corner in CORNERS:
            rows = device_table(device, corner, work)
            with open(out / f"{device}_{corner}.csv", "w", newline="") as f:
                w = csv.writer(f)
                w.writerow(COLUMNS)
                w.writerows(rows)
            print(f"{device} {corner}: {len(rows)} points -> {out}/{device}_{corner}.csv")
    with open(out / "inverter_fo4.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["corner", "tphl_s", "tplh_s"])
        for corner in CORNERS:
            row = inverter_row(corner, work)
            w.writerow(row)
            print(f"inverter {corner}: tphl {row[1]*1e12:.1f} ps, tplh {row[2]*1e12:.1f} ps")


if __name__ == "__main__":
    main()
