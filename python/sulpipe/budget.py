"""The error budget of sulpipe and the sizes it implies.

    python3 -m sulpipe.budget [--tables build/tables]

Equations from the reference paper 'Pipelined ADC design requirements'
(Kledrowetz): section 2.2 (finite opamp gain, eq. 7: 1/(A beta) below a
quarter LSB of the remaining resolution), 2.3 (opamp bandwidth from the
settling equation, eq. 8) and 2.4 (Cs/Cf matching by unit area). Device
sizes come from the gm/ID tables of `make tables` (sulpipe.tables), at the
corner where each requirement is hardest. Budget shares are those of the
sulpipe design description (doc/design.md, section Budgets); the limits are
the specification's.
"""
import argparse
import csv
import math
from pathlib import Path

K_B = 1.380649e-23

# ---- the converter (specification) -------------------------------------
N_BITS = 7
VREF = 0.5                 # V; full scale is +-VREF differential
LSB = 2 * VREF / 2**N_BITS # 7.8125 mV
F_S = 10e6                 # samples/s
T_AMP = 40e-9              # amplify window that must settle (design description: 40 ns of 45)
T_SLEW = 5e-9              # share of the window left to slewing (design description)

# ---- stage 1 network (design) -------------------------------------------
C_MIM = 2.0e-15            # F/um^2, cap_mim_m3_1 (signoff-notes: about 2 fF/um^2)
UNIT_UM = 5.0              # unit capacitor side, um
N_UNITS = 4                # units in Cs and in Cf, a side
A_MISMATCH = 0.47e-2       # cap_mim_m3_1 mismatch, 0.47 %*um/sqrt(area) (kit; design review)
C_LOAD1 = 0.35e-12         # stage 1 load a side, cap-high (stage 2 sampling + comparators + wiring)
CP_RATIO = 0.2             # opamp input + summing-node wiring, as a share of Cs + Cf (estimate)

# ---- budget shares of the residue gain error of stage 1 (budget) -------
SHARE_GAIN = 0.11e-2
SHARE_SETTLE = 0.05e-2
SHARE_MISMATCH = 0.05e-2
SHARE_EXTRACTION = 0.10e-2
LIMIT_GAIN = 0.5e-2        # specification: residue gain within 0.5 % of 2

# ---- gm/ID choices that the sizes follow --------------------------------
GMID_INPUT = 15.0          # input pair: moderate inversion, gm per current at good ft
L_INPUT = 0.5
GMID_SECOND = 10.0         # second-stage device: speed before efficiency
L_SECOND = 0.5


def load_table(folder, device, corner):
    path = Path(folder) / f"{device}_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: run `make tables` first")
    rows = []
    with open(path) as f:
        for r in csv.DictReader(f):
            rows.append({k: float(v) for k, v in r.items()})
    return rows


def at_gmid(rows, l_um, gmid):
    """Interpolate id_w, gain and ft at a given gm/ID for one length."""
    pts = sorted((r for r in rows if abs(r["l_um"] - l_um) < 1e-9), key=lambda r: r["vgs"])
    for a, b in zip(pts, pts[1:]):
        # gm/ID falls with VGS above weak inversion
        if (a["gm_id"] - gmid) * (b["gm_id"] - gmid) <= 0 and a["gm_id"] != b["gm_id"]:
            t = (gmid - a["gm_id"]) / (b["gm_id"] - a["gm_id"])
            return {k: a[k] + t * (b[k] - a[k]) for k in ("vgs", "id_w", "gain", "ft")}
    raise ValueError(f"gm/ID {gmid} not reached at L={l_um}")


def line(name, value, unit, note=""):
    print(f"  {name:<44s} {value:>12.4g} {unit:<6s} {note}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--tables", default="build/tables")
    args = ap.parse_args(argv)

    c_unit = C_MIM * UNIT_UM**2
    cs = cf = N_UNITS * c_unit
    cp = CP_RATIO * (cs + cf)
    beta = cf / (cs + cf + cp)
    c_load_eff = C_LOAD1 + cf * (1 - beta)

    print("sulpipe error budget (stage 1 sets the converter; stages 2..5 are scaled copies)")
    print(f"  LSB = {LSB*1e3:.4f} mV, Vref = {VREF} V, fs = {F_S/1e6:g} MHz")
    print("\n1. Finite opamp gain (paper 2.2, eq. 7)")
    line("unit capacitor", c_unit * 1e15, "fF", f"{UNIT_UM} x {UNIT_UM} um cap_mim_m3_1")
    line("Cs = Cf", cs * 1e15, "fF", f"{N_UNITS} units a side")
    line("feedback factor beta = Cf/(Cs+Cf+Cp)", beta, "", f"Cp = {CP_RATIO:.0%} of Cs+Cf")
    a_eq7 = 4 * 2**(N_BITS - 1) / beta
    line("eq. 7: A > 4*2^(N-1)/beta", 20 * math.log10(a_eq7), "dB", "a quarter LSB of the 6 bits behind stage 1")
    a_share = 1 / (beta * SHARE_GAIN)
    line("budget: 1/(A beta) <= 0.11 %", 20 * math.log10(a_share), "dB", "budget >= 66 dB; limit 60 dB")

    print("\n2. Bandwidth (paper 2.3, eq. 8, and settling to 2^-11)")
    n_tau = 11 * math.log(2)
    tau = (T_AMP - T_SLEW) / n_tau
    f_loop = 1 / (2 * math.pi * tau)
    f_u = f_loop / beta
    line("time constants to 2^-11", n_tau, "")
    line("closed-loop time constant", tau * 1e9, "ns", f"({T_AMP*1e9:g} - {T_SLEW*1e9:g} ns slewing)/{n_tau:.2f}")
    line("opamp unity-gain frequency f_u", f_u / 1e6, "MHz", "budget: >= 80 MHz at slow_hot")
    f_eq8 = (N_BITS - 1) * math.log(2) / (beta * math.pi) * F_S
    line("eq. 8 with N-n = 6 (whole period)", f_eq8 / 1e6, "MHz", "for comparison")
    line("settling error left", math.exp(-n_tau) * 100, "%", f"share {SHARE_SETTLE*100:.2f} %")

    print("\n3. Capacitor matching (paper 2.4)")
    s_unit = A_MISMATCH / UNIT_UM
    s_c = s_unit / math.sqrt(N_UNITS)
    s_ratio = math.sqrt(2) * s_c
    line("sigma of one unit", s_unit * 100, "%")
    line("sigma of Cs/Cf", s_ratio * 100, "%", "budget: 0.07 %")
    line("gain error from mismatch, 3 sigma", 3 * s_ratio / 2 * 100, "%", f"share {SHARE_MISMATCH*100:.2f} % (1.5 sigma)")
    kt = math.sqrt(K_B * 300 / (cs + cf))
    line("kT/C on Cs+Cf, a side", kt * 1e3, "mV rms", "budget: 0.15 mV")

    print("\n4. Residue gain error of stage 1")
    total = SHARE_GAIN + SHARE_SETTLE + SHARE_MISMATCH + SHARE_EXTRACTION
    line("gain + settling + mismatch + extraction", total * 100, "%", f"limit {LIMIT_GAIN*100:.1f} %")

    print("\n5. Opamp sizes implied (two-stage Miller, stage 1)")
    rows_n_ss = load_table(args.tables, "nfet_01v8", "slow_hot")
    rows_p_ss = load_table(args.tables, "pfet_01v8", "slow_hot")
    c_c = 0.5 * c_load_eff
    gm1 = 2 * math.pi * f_u * c_c
    gm2 = 1.73 * 2 * math.pi * f_loop * (c_load_eff + c_c) * 1.0
    p_in = at_gmid(rows_n_ss, L_INPUT, GMID_INPUT)
    i1 = gm1 / GMID_INPUT
    line("effective load a side", c_load_eff * 1e12, "pF", "C_load + (1-beta) Cf")
    line("Miller capacitor Cc (half the load)", c_c * 1e12, "pF")
    line("gm of each input device", gm1 * 1e3, "mS", "f_u = gm1/(2 pi Cc)")
    line("input device current", i1 * 1e6, "uA", f"gm/ID = {GMID_INPUT:g} at L = {L_INPUT} (slow_hot)")
    line("input device width", i1 / p_in["id_w"], "um", f"id/W = {p_in['id_w']*1e6:.3g} uA/um")
    line("input device intrinsic gain", p_in["gain"], "V/V")
    p2 = at_gmid(rows_p_ss, L_SECOND, GMID_SECOND)
    i2 = gm2 / GMID_SECOND
    line("gm of each second-stage device", gm2 * 1e3, "mS", "p2 = gm2/C >= 1.73 x loop crossover (60 deg)")
    line("second-stage current", i2 * 1e6, "uA", f"pfet gm/ID = {GMID_SECOND:g} at L = {L_SECOND}")
    line("second-stage pfet width", i2 / p2["id_w"], "um", f"id/W = {p2['id_w']*1e6:.3g} uA/um")
    line("opamp current (2 x (I1 + I2))", 2 * (i1 + i2) * 1e6, "uA", "budget: 400 uA with CMFB")

    print("\n6. Thresholds (RSD tolerance Vref/4 = 125 mV)")
    slope = 2 * math.pi * (F_S / 2) * VREF
    items = {"comparator offset, 3 sigma": 40e-3, "ladder tap error": 5e-3,
             "1 ns sampling skew at Nyquist": slope * 1e-9,
             "kickback": 10e-3, "noise": 2e-3, "opamp offset, 3 sigma x 2": 8e-3}
    for k, v in items.items():
        line(k, v * 1e3, "mV")
    line("sum", sum(items.values()) * 1e3, "mV", "budget 100 mV, tolerance 125 mV")

    print("\n7. Static error at the input (ramp codes within 1 LSB)")
    r_ladder = 32e3
    d_vref = (2 * VREF / 2) / r_ladder * 2 * 50   # ladder current through both 50 ohm sources
    items = {"Vref shrink, ladder 32 kohm": 64 * d_vref / VREF,
             "residue gain error 0.31 % at full scale": 64 * total,
             "opamp offset of stage 1, 1.1 x 3 mV (row ota1_offset)": 1.1 * 3e-3 / LSB}
    for k, v in items.items():
        line(k, v, "LSB")
    line("sum", sum(items.values()), "LSB", "budget: 0.75 LSB")

    print("\n8. Tracking (input switch, 0.25 LSB at 5 MHz)")
    tau_t = 0.25 * LSB / (2 * math.pi * (F_S / 2) * VREF)
    line("allowed tracking time constant", tau_t * 1e12, "ps")
    line("switch + source resistance on Cs+Cf", tau_t / (cs + cf), "ohm", "budget: TG <= 500 ohm")


if __name__ == "__main__":
    main()
