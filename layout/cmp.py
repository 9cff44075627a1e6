#!/usr/bin/env python3
"""sulpipe_cmp layout: StrongARM comparator with reference pair, buffers and NAND SR latch (SKY130).

Writes build/gds/sulpipe_cmp.gds, top cell sulpipe_cmp, flat.
Floor plan; x = 0 is the mirror axis, side A (DA, SAN) left, side B (DB, SAP) right.
  input quad   (bottom) two nfet rows over one shared band of buses: INP/INN (XA1/XB1) below,
               REFN/REFP (XA2/XB2) above, each device as four 1 um fingers, A B B A (DA outer,
               DB inner) with a shorted dummy finger at each end; the upper row is the lower
               flipped about the band, and each drain column runs through the band
  core         one nfet row over one pfet row, every column sharing one gate level (YG) between
               the rows; from the axis outwards, side B:
                 nfet row   XT (tail, on the axis) | XLB         | XIBN | XJBN
                 pfet row   XRB, XRDB (reset)      | XPB         | XIBP | XJBP
               so SAP (XLB, XPB, XRB drains and the XIB gates) and DB (quad, XLB source, XRDB)
               are each one short met3 line; side A is side B mirrored, polygon for polygon
  logic        (top) one nfet row under one pfet row on one gate level, as the core; from the
               left: OUTN buffer, NAND2, clock gate (centred, CKI on the axis), NAND3, OUTP buffer
Layers: met1 inside devices, met2 device buses, met3 vertical and met4 horizontal wiring; VSSA and
VDDA on met3 lines at both edges, every supply bus tied to both. The core's buses are cut to the
columns they join, so that SAN, SAP, DA and DB carry only the metal they need. CKI runs on one met2
bus along the gate level, from the tail's gates to both sides' reset pfets, fed on the axis. The
cross-coupling (SAN to XLB/XPB, SAP to XLA/XPA) runs on two met4 tracks under the gate level that
swap at the axis, SAN bridging on met3 and SAP on met4 in the same shape.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import *  # noqa: E402,F401,F403  rect, via, mos, tap_column, vstack, ...

start('sulpipe_cmp')

# side A (s = -1, left) and side B (s = +1, right): generic net names of one side
SIDE = {-1: {'D': 'DA', 'S': 'SAN', 'SX': 'SAP', 'B': 'SANB', 'X': 'SANX'},
        1: {'D': 'DB', 'S': 'SAP', 'SX': 'SAN', 'B': 'SAPB', 'X': 'SAPX'}}
SUPPLY = ('VSSA', 'VDDA')


def nm(s, n):
    return SIDE[s].get(n, n) if s else n


def dev(kind, x0, y0, W, L, gates, cols, col_buses, gate_buses, taps=True, gate_side='down',
        pitch=None, trim=()):
    """prims.block with internal columns: a column whose net has no bus (the node between two
    series devices) is left as shared diffusion. A bus whose net is in trim spans only its own
    columns (trim True: every bus but a supply's, gate buses cut to their fingers), and is
    carried on by down() to whatever lands on it. Returns (buses, x1)."""
    pitch = pitch or (L + 0.36)
    nf = len(gates)
    tapx0 = x0 + 0.17
    xc0 = tapx0 + 0.17 + 0.4 + 0.18
    xcN = xc0 + nf * pitch
    tapx1 = xcN + 0.18 + 0.4 + 0.17
    x1 = tapx1 + 0.17
    sup = 'VDDA' if kind == 'p' else 'VSSA'
    pads = mos(kind, xc0, y0, W, L, pitch, gates, gate_side)
    if taps:
        for tx in (tapx0, tapx1):
            tap_column(tx, y0, y0 + W, 'ntap' if kind == 'p' else 'ptap')
    up = gate_side == 'down'
    buses, ybus, gbus = {}, {}, {}
    for k, net in enumerate(col_buses):
        yc = (y0 + W + 0.6 + 0.6 * k) if up else (y0 - 0.6 - 0.6 * k)
        ybus[net] = yc
        xa, xb = x0, x1
        if (trim is True and net not in SUPPLY) or (trim is not True and net in trim):
            xs = [xc0 + j * pitch for j, n in enumerate(cols) if n == net]
            xa, xb = min(xs) - 0.2, max(xs) + 0.2
        buses[net] = hwire('m2', yc, xa, xb, 0.4, net)
    for k, net in enumerate(gate_buses):
        yc = (y0 - 1.0 - 0.6 * k) if up else (y0 + W + 1.0 + 0.6 * k)
        gbus[net] = yc
        xa, xb = x0, x1
        if trim is True:
            xs = [xc0 + (i + 0.5) * pitch for i, n in enumerate(gates) if n == net]
            xa, xb = min(xs) - 0.2, max(xs) + 0.2
        buses['g' + net if net in ybus else net] = hwire('m2', yc, xa, xb, 0.4, net)
    items = [(xc0 + j * pitch, n) for j, n in enumerate(cols) if n in ybus]
    for j, n in enumerate(cols):
        if n not in ybus:                       # met1 over the column's contacts only
            vwire('m1', xc0 + j * pitch, y0, y0 + W, 0.26, n)
    if taps:
        items += [(tapx0, sup), (tapx1, sup)]
    for cx, net in items:
        yb = ybus[net]
        lo, hi = (y0, yb + 0.15) if up else (yb - 0.15, y0 + W)
        vwire('m1', cx, lo, hi, 0.26, net)
        via(cx - 0.075, yb - 0.075, cx + 0.075, yb + 0.075, 'm1', 'm2', net)
    gate_stubs(pads, gbus)
    return buses, x1


def implant_bridge(kind, xa, xb, y0, W):
    """One implant over the facing tap columns of two neighbouring devices (edges xa, xb),
    so that their implants do not stand closer than the spacing rule."""
    rect('nsdm' if kind == 'ntap' else 'psdm', xa - 0.5, y0 - 0.125, xb + 0.5, y0 + W + 0.125)


def width(nf, pitch):
    return 1.84 + nf * pitch


def cdev(s, kind, u0, y0, W, L, gates, cols, ybus, ygate, pitch=None):
    """A core device on side s, its inner edge u0 from the axis, gates and columns listed from the
    axis outwards in generic nets; side A is side B mirrored, polygon for polygon.
    Each column net in ybus gets a met2 bus at ybus[net] (on the far side of the diffusion from ygate),
    cut to its own columns (a supply bus spans the device, taps included); every gate goes to
    ygate, on a met2 piece cut to the fingers of its net. Returns {net: bus box}, gate buses under
    'g' + net."""
    pitch = pitch or (L + 0.36)
    nf = len(gates)
    w = width(nf, pitch)
    x0 = u0 if s > 0 else -(u0 + w)
    tapx0 = x0 + 0.17
    xc0 = tapx0 + 0.17 + 0.4 + 0.18
    tapx1 = xc0 + nf * pitch + 0.18 + 0.4 + 0.17
    x1 = tapx1 + 0.17
    g, c = [nm(s, n) for n in gates], [nm(s, n) for n in cols]
    if s < 0:
        g, c = g[::-1], c[::-1]
    sup = 'VDDA' if kind == 'p' else 'VSSA'
    pads = mos(kind, xc0, y0, W, L, pitch, g, 'down' if ygate < y0 else 'up')
    for tx in (tapx0, tapx1):
        tap_column(tx, y0, y0 + W, 'ntap' if kind == 'p' else 'ptap')
    yb = {nm(s, n): y for n, y in ybus.items()}
    for j, n in enumerate(c):
        if n not in yb:                         # between series devices: met1 on its contacts
            vwire('m1', xc0 + j * pitch, y0, y0 + W, 0.26, n)
    items = [(xc0 + j * pitch, n) for j, n in enumerate(c) if n in yb]
    items += [(tapx0, sup), (tapx1, sup)]
    buses = {}
    for net in dict.fromkeys(n for _, n in items):
        xs = [x for x, n in items if n == net]
        xa, xb = (x0, x1) if net in SUPPLY else (min(xs) - 0.2, max(xs) + 0.2)
        buses[net] = hwire('m2', yb[net], xa, xb, 0.4, net)
    for cx, net in items:
        y = yb[net]
        vwire('m1', cx, min(y0, y - 0.15), max(y0 + W, y + 0.15), 0.26, net)
        via(cx - 0.075, y - 0.075, cx + 0.075, y + 0.075, 'm1', 'm2', net)
    for net in dict.fromkeys(n for _, _, n in pads):
        xs = [fx for fx, _, n in pads if n == net]
        buses['g' + net] = hwire('m2', ygate, min(xs) - 0.2, max(xs) + 0.2, 0.4, net)
    gate_stubs(pads, {n: ygate for _, _, n in pads})
    return buses


def ym(b):
    return (b[1] + b[3]) / 2


def m3v(x, ya, yb, net):
    vwire('m3', x, min(ya, yb) - 0.25, max(ya, yb) + 0.25, 0.4, net)


def m4h(y, xa, xb, net):
    hwire('m4', y, min(xa, xb) - 0.25, max(xa, xb) + 0.25, 0.4, net)


def reach(b, x, net):
    """Carry met2 bus b on along its own line to cover x."""
    if x - 0.25 < b[0] or x + 0.25 > b[2]:
        hwire('m2', ym(b), min(b[0], x - 0.25), max(b[2], x + 0.25), 0.4, net)


def down(x, b, net):
    """met2 bus b (carried on to x if need be) up to met3 at x."""
    reach(b, x, net)
    vstack(x, ym(b), 'm2', 'm3', net)
    return ym(b)


def column(x, net, *bs):
    """met3 vertical at x landing on every met2 bus in bs."""
    ys = [down(x, b, net) for b in bs]
    m3v(x, min(ys), max(ys), net)


def track(net, y, pins):
    """met4 track at y joining met3 verticals from the buses in pins [(bus, x)]."""
    for b, x in pins:
        yb = down(x, b, net)
        m3v(x, yb, y, net)
        vstack(x, y, 'm3', 'm4', net)
    m4h(y, min(x for _, x in pins), max(x for _, x in pins), net)


# ---------------------------------------------------------------- geometry
US = 14.3           # VSSA met3 lines at x = +-US
UD = 15.0           # VDDA met3 lines at x = +-UD

Y1 = 2.6            # lower input row
Y2 = Y1 + 1.0 + 1.2 + 0.6 * 4      # upper input row: its buses are the lower row's, in reverse
YL = 12.8           # core nfet row (W 2: XT, XL; the W 1 buffer nfets top-aligned with them)
YG = YL + 3.0       # core gate level: one met2 line of gate pieces between the rows
YP = YL + 4.0       # core pfet row
YSN = YL - 1.2      # core VSSA bus (under the nfet row, the full width)
YSP = YP + 3.2      # core VDDA bus (over the pfet row, the full width; 0.6 clear of S)
# core columns, inner edges from the axis (side B); met3 verticals between them
U_R = 0.2           # reset pfets XRB, XRDB (2.86 wide)
U_L = 4.3           # XLB over XPB (2.5 wide)
U_I = 7.8           # first buffer XIBN, XIBP
U_J = 11.25         # second buffer XJBN, XJBP
U_D = 3.87          # D vertical: in the quad midway between two TAIL columns (3.44, 4.3), so DA
                    # and DB see the same quad metal; in the core between the reset pfets and XL
U_G = 5.55          # the cross-coupled gate's landing (XL/XP finger)
U_S = 7.3           # S vertical, between XL/XP and the first buffer
U_B = 10.75         # B vertical, between the buffers
U_X = 12.17         # X vertical, on the second buffer's drain column
YC1, YCM, YC2 = 13.2, 14.05, 14.9  # cross-coupling tracks (under YG) and the swap's middle
SW = 0.6            # the swap's half width
YXT = 20.6          # met4 tracks of SANX / SAPX from the core to the latch

YN3 = 22.4          # logic nfet row
YGL = YN3 + 2.0     # logic gate level
YP5 = YN3 + 3.0     # logic pfet row
SUP = {}            # supply buses to tie to the edge lines


def supply(net, y):
    SUP.setdefault(net, set()).add(round(y, 3))


# ---------------------------------------------------------------- the input quad
def draw_quad():
    # lower row: A = XA1 (INP, DA), B = XB1 (INN, DB); upper row: A = XA2 (REFN, DA),
    # B = XB2 (REFP, DB); each letter two 1 um fingers about its drain, A B B A, a dummy finger
    # (all TAIL) at each end. Columns from the left, both rows: T T DA T DB T DB T DA T T, so each
    # drain column runs straight through the band from one row to the other; the upper row is
    # the lower flipped about the band (gates up). The DA and DB buses span their own columns
    # only, and are carried on to their verticals in route_core (mirror images of each other).
    def row(y0, pa, pb, side):
        cols = ['TAIL', 'TAIL', 'DA', 'TAIL', 'DB', 'TAIL', 'DB', 'TAIL', 'DA', 'TAIL', 'TAIL']
        gates = ['TAIL', pa, pa, pb, pb, pb, pb, pa, pa, 'TAIL']
        w = width(10, 0.86)
        # the band, bottom to top: DA VSSA TAIL VSSA DB; the upper row lists it top first
        band = ['DA', 'VSSA', 'TAIL', 'VSSA', 'DB'] if side == 'down' else \
               ['DB', 'VSSA', 'TAIL', 'VSSA', 'DA']
        return dev('n', -w / 2, y0, 1.0, 0.5, gates, cols, band, ['TAIL', pa, pb],
                   gate_side=side, trim=('DA', 'DB'))[0]
    lo = row(Y1, 'INP', 'INN', 'down')
    hi = row(Y2, 'REFN', 'REFP', 'up')
    supply('VSSA', Y1 + 1.0 + 0.6 + 0.6 * 1)
    supply('VSSA', Y1 + 1.0 + 0.6 + 0.6 * 3)
    return lo, hi


# ---------------------------------------------------------------- the core
def draw_core():
    d = {}
    for s in (-1, 1):
        # XLB: W 2 L 0.3 one finger, source D (inner), drain S (outer), gate SX up to YG
        d[('L', s)] = cdev(s, 'n', U_L, YL, 2.0, 0.3, ['SX'], ['D', 'S'],
                           {'D': YL - 1.8, 'S': YL - 0.6, 'VSSA': YSN}, YG)
        # XPB: W 2 L 0.3 over XLB, gate SX down to the same YG piece
        d[('P', s)] = cdev(s, 'p', U_L, YP, 2.0, 0.3, ['SX'], ['S', 'VDDA'],
                           {'S': YP + 2.2, 'VDDA': YSP}, YG)
        # reset pfets XRB (S, inner) and XRDB (D, outer) on one VDDA column, W 1 L 0.15, CKI
        d[('R', s)] = cdev(s, 'p', U_R, YP, 1.0, 0.15, ['CKI', 'CKI'], ['S', 'VDDA', 'D'],
                           {'S': YP + 2.2, 'D': YP + 1.6, 'VDDA': YSP}, YG)
        # first buffer: XIBN W 1 L 0.15 (top-aligned with XL), XIBP W 0.5 L 0.25; gates S
        d[('IN', s)] = cdev(s, 'n', U_I, YL + 1.0, 1.0, 0.15, ['S'], ['B', 'VSSA'],
                            {'B': YL + 0.4, 'VSSA': YSN}, YG)
        # (each pfet 0.05 nearer the axis than its nfet, so that both gate stubs land on one cut)
        d[('IP', s)] = cdev(s, 'p', U_I - 0.05, YP, 0.5, 0.25, ['S'], ['B', 'VDDA'],
                            {'B': YP + 1.6, 'VDDA': YSP}, YG)
        # second buffer: XJBN W 1 L 0.15, XJBP W 1 L 0.25; gates B
        d[('JN', s)] = cdev(s, 'n', U_J, YL + 1.0, 1.0, 0.15, ['B'], ['X', 'VSSA'],
                            {'X': YL + 0.4, 'VSSA': YSN}, YG)
        d[('JP', s)] = cdev(s, 'p', U_J - 0.05, YP, 1.0, 0.25, ['B'], ['X', 'VDDA'],
                            {'X': YP + 1.6, 'VDDA': YSP}, YG)
    implant_bridge('ntap', -U_R, U_R, YP, 1.0)
    # tail XT: W 4 L 0.15 as two fingers of 2 on the axis, drain TAIL in the middle; gates up
    w = width(2, 0.51)
    d['T'] = dev('n', -w / 2, YL, 2.0, 0.15, ['CKI', 'CKI'], ['VSSA', 'TAIL', 'VSSA'],
                 ['TAIL', 'VSSA'], ['CKI'], gate_side='up', trim=('TAIL',))[0]
    supply('VSSA', YSN)
    supply('VDDA', YSP)
    # one n-well over the pfet row
    rect('nwell', -UD - 0.4, YG, UD + 0.4, YSP + 0.6)
    return d


def route_core(Q, C):
    lo, hi = Q
    for s in (-1, 1):
        D, S, B, X = (nm(s, n) for n in ('D', 'S', 'B', 'X'))
        # D: from the lower band bus (both sides, so that DA and DB cross the same quad buses)
        # to XL's source bus and the reset pfet's bus; the band buses are carried out to it
        # as mirror images (DA spans -4.12 .. +2.78, DB -2.78 .. +4.12)
        x = s * U_D
        own = lo[D]
        reach(own, x, D)
        reach(own, -s * 2.53, D)
        m3v(x, ym(lo['DA']), ym(C[('R', s)][D]), D)
        vstack(x, ym(own), 'm2', 'm3', D)
        down(x, C[('L', s)][D], D)
        down(x, C[('R', s)][D], D)
        # S: XL's drain bus (under the nfet row), the first buffer's gates (YG), XP's and the
        # reset pfet's drains (one bus over the pfet row)
        hwire('m2', ym(C[('P', s)][S]), s * 0.92, s * (U_L + 1.1), 0.4, S)
        column(s * U_S, S, C[('L', s)][S], C[('IN', s)]['g' + S], C[('P', s)][S])
        # B: first buffer drains (n, p) and the second buffer's gates
        column(s * U_B, B, C[('IN', s)][B], C[('JN', s)]['g' + B], C[('IP', s)][B])
        hwire('m2', YG, s * (U_B + 0.25), s * (U_J + 1.2), 0.4, B)
        # X: second buffer drains (n, p), on up to the latch's track
        column(s * U_X, X, C[('JN', s)][X], C[('JP', s)][X])
    # TAIL on the axis: lower row's dummy gates, the band, upper row's dummy gates, XT's drain
    column(0.0, 'TAIL', lo['gTAIL'], lo['TAIL'], hi['gTAIL'], C['T']['TAIL'])
    # CKI: one met2 piece at YG from side A's reset pfets over the tail's gates to side B's
    xr = C[('R', 1)]['gCKI']
    C['CKI'] = hwire('m2', YG, -xr[2], xr[2], 0.4, 'CKI')
    # cross-coupling: S of each side on a met4 track to the other side's gate piece (U_G).
    # Side B: SAP leaves its vertical at YC1, swaps at the axis on met4 (Z: up at +SW to
    # YCM, across, up at -SW to YC2) and reaches side A's gate piece at YC2.
    # Side A: SAN leaves at YC1, swaps on met3 in the mirror shape, reaches side B at YC2.
    for s, lay in ((1, 'm4'), (-1, 'm3')):
        S = nm(s, 'S')
        vstack(s * U_S, YC1, 'm3', 'm4', S)
        m4h(YC1, s * U_S, s * SW, S)
        if lay == 'm3':
            vstack(s * SW, YC1, 'm3', 'm4', S)
            vstack(-s * SW, YC2, 'm3', 'm4', S)
        vwire(lay, s * SW, YC1 - 0.2, YCM + 0.2, 0.4, S)
        hwire(lay, YCM, -SW - 0.2, SW + 0.2, 0.4, S)
        vwire(lay, -s * SW, YCM - 0.2, YC2 + 0.2, 0.4, S)
        m4h(YC2, -s * SW, -s * U_G, S)
        vstack(-s * U_G, YC2, 'm3', 'm4', S)
        m3v(-s * U_G, YC2, YG, S)
        vstack(-s * U_G, YG, 'm2', 'm3', S)


# ---------------------------------------------------------------- logic
# One nfet row over one pfet row, as the core: nfets gates up, pfets gates down, both onto one gate
# level (YGL), on one 0.61 um finger pitch, so that the nfet and pfet fingers of one input stand
# over each other on one met2 piece. From the left: OUTN buffer, NAND2, clock gate (centred,
# CKI's drain column on the axis), NAND3, OUTP buffer.
LP = 0.61           # logic finger pitch (the pfets' L 0.25 + 0.36)
LG = 0.8            # gap between logic devices (implants clear without a bridge)


def draw_logic():
    g = {}
    yn, yp = YN3, YP5
    nb = {'VSSA': yn - 0.6}
    pb = {'VDDA': yp + 2.8}

    def pair(key, x0, ng, nc, nbus, pg, pc, pbus):
        g['n' + key] = cdev(1, 'n', x0, yn, 1.0, 0.15, ng, nc, dict(nb, **nbus), YGL, LP)
        g['p' + key] = cdev(1, 'p', x0, yp, 1.0, 0.25, pg, pc, dict(pb, **pbus), YGL, LP)
    # clock gate: NAND2 (XG1, XG2) and the CKI inverter, XG3N W 2 as two fingers, XG3P W 4 as four
    xc = -(0.92 + 3 * LP)
    pair('C', xc, ['CLK', 'EN', 'CKN', 'CKN'], ['CKN', 'G1', 'VSSA', 'CKI', 'VSSA'],
         {'CKN': yn - 1.2, 'CKI': yn - 1.8},
         ['CLK', 'EN', 'CKN', 'CKN', 'CKN', 'CKN'],
         ['VDDA', 'CKN', 'VDDA', 'CKI', 'VDDA', 'CKI', 'VDDA'],
         {'CKN': yp + 1.6, 'CKI': yp + 2.2})
    # NAND2 (XQ1, XQ2): QP = !(SANX & QN)
    xl = xc - LG - width(2, LP)
    pair('L', xl, ['SANX', 'QN'], ['QP', 'Q1', 'VSSA'], {'QP': yn - 1.2},
         ['SANX', 'QN'], ['VDDA', 'QP', 'VDDA'], {'QP': yp + 1.6})
    # OUTN buffer: XONN W 1, XONP W 2 as two fingers
    xo = xl - LG - width(2, LP)
    pair('O', xo, ['QP'], ['OUTN', 'VSSA'], {'OUTN': yn - 1.2},
         ['QP', 'QP'], ['OUTN', 'VDDA', 'OUTN'], {'OUTN': yp + 1.6})
    # NAND3 (XN1..XN3): QN = !(SAPX & QP & EN)
    xr = -xc + LG
    pair('R', xr, ['SAPX', 'QP', 'EN'], ['QN', 'N1', 'N2', 'VSSA'], {'QN': yn - 1.2},
         ['SAPX', 'QP', 'EN'], ['QN', 'VDDA', 'QN', 'VDDA'], {'QN': yp + 1.6})
    # OUTP buffer: XOPN W 1, XOPP W 2 as two fingers
    xq = xr + width(3, LP) + LG
    pair('Q', xq, ['QN'], ['OUTP', 'VSSA'], {'OUTP': yn - 1.2},
         ['QN', 'QN'], ['OUTP', 'VDDA', 'OUTP'], {'OUTP': yp + 1.6})
    g['x'] = {'C': xc, 'L': xl, 'O': xo, 'R': xr, 'Q': xq}
    rect('nwell', -UD - 0.4, YGL, UD + 0.4, yp + 3.4)
    supply('VSSA', yn - 0.6)
    supply('VDDA', yp + 2.8)
    return g


def route_logic(C, g):
    x = g['x']
    # SANX / SAPX: from the second buffers on a met4 track under the logic to the NAND's first
    # gate piece, carried out beside its device so that the via clears the next gate's
    track('SANX', YXT, [(C[('JP', -1)]['SANX'], -U_X), (g['nL']['gSANX'], x['L'] + 0.5)])
    track('SAPX', YXT, [(C[('JP', 1)]['SAPX'], U_X), (g['nR']['gSAPX'], x['R'] + 0.65)])
    # QP: NAND2 drains (n, p) and the OUTN buffer's gates, in the gap between them; on to NAND3
    xqp = x['L'] - LG / 2
    column(xqp, 'QP', g['nL']['QP'], g['pL']['QP'], g['nO']['gQP'])
    # QN: NAND3 drains and the OUTP buffer's gates, in the gap between them; on to NAND2
    xqn = x['Q'] - LG / 2
    column(xqn, 'QN', g['nR']['QN'], g['pR']['QN'], g['nQ']['gQN'])
    # outputs
    column(x['O'] + 0.92, 'OUTN', g['nO']['OUTN'], g['pO']['OUTN'])
    column(x['Q'] + 0.92, 'OUTP', g['nQ']['OUTP'], g['pQ']['OUTP'])
    # CKN: clock NAND drains (n, p) and the inverter's gate piece
    column(1.0, 'CKN', g['nC']['CKN'], g['pC']['CKN'], g['nC']['gCKN'])
    # CKI: inverter drains (n, p) and down the axis to the core's CKI piece
    column(0.0, 'CKI', g['pC']['CKI'], g['nC']['CKI'], C['CKI'])

    # met4 tracks over the logic: EN (clock gate to NAND3), QP (to NAND3), QN (to NAND2)
    def fin(k, i):
        return x[k] + 0.92 + (i + 0.5) * LP
    for net, y, xa, ba, xb, bb in (
            ('EN', YGL + 0.8, fin('C', 1), g['nC']['gEN'], x['R'] + width(3, LP) - 0.5,
             g['nR']['gEN']),
            ('QP', YGL + 1.6, xqp, None, fin('R', 1), g['nR']['gQP']),
            ('QN', YGL + 2.4, fin('L', 1), g['nL']['gQN'], xqn, None)):
        for xx, b in ((xa, ba), (xb, bb)):
            if b is not None:
                down(xx, b, net)
                m3v(xx, YGL, y, net)
            vstack(xx, y, 'm3', 'm4', net)
        m4h(y, xa, xb, net)


def supplies(ytop):
    for net, u in (('VSSA', US), ('VDDA', UD)):
        for s in (-1, 1):
            m3v(s * u, 0.2, ytop, net)
        for y in sorted(SUP[net]):
            hwire('m2', y, -u - 0.2, u + 0.2, 0.4, net)
            for s in (-1, 1):
                vstack(s * u, y, 'm2', 'm3', net)


def ports(Q, g):
    lo, hi = Q
    label('m2', -4.0, ym(lo['INP']), 'INP')
    label('m2', 4.0, ym(lo['INN']), 'INN')
    label('m2', -4.0, ym(hi['REFN']), 'REFN')
    label('m2', 4.0, ym(hi['REFP']), 'REFP')
    for net, k in (('CLK', 'gCLK'), ('EN', 'gEN')):
        b = g['nC'][k]
        label('m2', (b[0] + b[2]) / 2, ym(b), net)
    label('m2', g['x']['O'] + 0.92, ym(g['nO']['OUTN']), 'OUTN')
    label('m2', g['x']['Q'] + 0.92, ym(g['nQ']['OUTP']), 'OUTP')
    label('m3', -US, 1.0, 'VSSA')
    label('m3', -UD, 1.0, 'VDDA')


if __name__ == '__main__':
    Q = draw_quad()
    C = draw_core()
    route_core(Q, C)
    g = draw_logic()
    route_logic(C, g)
    supplies(YP5 + 3.0)
    ports(Q, g)
    write('build/gds/sulpipe_cmp.gds')
