#!/usr/bin/env python3
"""sulpipe_cmp layout: StrongARM comparator with reference pair, buffers and NAND SR latch (SKY130).

Writes build/gds/sulpipe_cmp.gds, top cell sulpipe_cmp, flat.
Floor plan, bottom to top; x = 0 is the mirror axis, side A (DA, SAN) left, side B (DB, SAP) right:
  input quad   two nfet rows over one shared band of buses: INP/INN (XA1/XB1) below, REFN/REFP
               (XA2/XB2) above, each device as four 1 um fingers, A B B A (DA outer, DB inner)
               with a shorted dummy finger at each end; the upper row is the lower flipped about
               the band, and each drain column runs through the band from row to row
  latch row    XLA | tail XT on the axis | XLB, gates up to the bus they share with the pfets above
  pfet rows    XPA | XPB, then the reset pfets XRDA, XRA | XRB, XRDB, then the first and second
               buffer pfets; one n-well
  nfet row     buffer nfets XIAN, XJAN | XJBN, XIBN
  logic rows   NAND2 and OUTN buffer (left), clock gate (centre, CKI on the axis), NAND3 and OUTP
               buffer (right); output pfets on top
Everything from the quad to the buffers is drawn once for side B and mirrored for side A.
Layers: met1 inside devices, met2 device buses, met3 vertical and met4 horizontal wiring; VSSA and
VDDA on met3 lines at both edges, every supply bus tied to both. The cross-coupling (SAN to XLB/XPB,
SAP to XLA/XPA) runs on two met4 tracks that swap at the axis, SAN bridging on met3 and SAP on met4
in the same shape.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import *  # noqa: E402,F401,F403  rect, via, mos, tap_column, vstack, ...

start('sulpipe_cmp')

# side A (s = -1, left) and side B (s = +1, right): generic net names of one side
SIDE = {-1: {'D': 'DA', 'S': 'SAN', 'SX': 'SAP', 'B': 'SANB', 'X': 'SANX'},
        1: {'D': 'DB', 'S': 'SAP', 'SX': 'SAN', 'B': 'SAPB', 'X': 'SAPX'}}


def nm(s, n):
    return SIDE[s].get(n, n) if s else n


def dev(kind, x0, y0, W, L, gates, cols, col_buses, gate_buses, taps=True, gate_side='down',
        pitch=None):
    """prims.block with internal columns: a column whose net has no bus (the node between two
    series devices) is left as shared diffusion. Returns (buses, x1)."""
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
        buses[net] = hwire('m2', yc, x0, x1, 0.4, net)
    for k, net in enumerate(gate_buses):
        yc = (y0 - 1.0 - 0.6 * k) if up else (y0 + W + 1.0 + 0.6 * k)
        gbus[net] = yc
        buses['g' + net if net in ybus else net] = hwire('m2', yc, x0, x1, 0.4, net)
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


def mdev(s, kind, u0, y0, W, L, gates, cols, col_buses, gate_buses, gate_side='down', pitch=None):
    """dev() on side s, its inner edge u0 from the axis; gates and columns listed from the axis
    outwards in generic nets. Side A is side B mirrored, polygon for polygon."""
    pitch = pitch or (L + 0.36)
    w = width(len(gates), pitch)
    g, c = [nm(s, n) for n in gates], [nm(s, n) for n in cols]
    x0 = u0 if s > 0 else -(u0 + w)
    if s < 0:
        g, c = g[::-1], c[::-1]
    return dev(kind, x0, y0, W, L, g, c, [nm(s, n) for n in col_buses],
               [nm(s, n) for n in gate_buses], True, gate_side, pitch)[0]


def ym(b):
    return (b[1] + b[3]) / 2


def m3v(x, ya, yb, net):
    vwire('m3', x, min(ya, yb) - 0.25, max(ya, yb) + 0.25, 0.4, net)


def m4h(y, xa, xb, net):
    hwire('m4', y, min(xa, xb) - 0.25, max(xa, xb) + 0.25, 0.4, net)


def down(x, b, net):
    """met2 bus b up to met3 at x."""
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
US = 6.2            # VSSA met3 lines at x = +-US
UD = 6.9            # VDDA met3 lines at x = +-UD
U_S, U_G, U_D = 2.42, 3.12, 3.82    # met3 verticals of S, the cross-coupled gate and D (side B):
                                    # D outermost, so that the cross tracks and their swap at the
                                    # axis pass no D line; in the quad it runs between two TAIL
                                    # columns on either side
U_B, U_X = 1.72, 1.02               # met3 verticals of the buffers' B and X nodes

Y1 = 2.6            # lower input row
Y2 = Y1 + 1.0 + 1.2 + 0.6 * 4      # upper input row: its buses are the lower row's, in reverse
YL = 12.8           # latch row: XLA, XT, XLB (W 2)
YGB = YL + 3.0      # gate bus shared by the latch nfets and the cross-coupled pfets
YP1 = YGB + 1.0     # XPA, XPB
YP2 = 21.6          # reset pfets
YP3 = 26.0          # first buffer pfets (W 0.5)
YP4 = 29.3          # second buffer pfets
YN2 = 33.7          # buffer nfets
YN3 = 39.6          # logic nfets
YP5 = 44.8          # logic pfets
YP6 = YP5 + 4.8     # output pfets
YN4 = YP6 + 3.8     # output nfets
YC1, YCM, YC2 = 13.1, 13.95, 14.8  # cross-coupling tracks and the swap's middle
SW = 0.6            # the swap's half width
SUP = {}            # supply buses to tie to the edge lines: [(net, y, x extent)]


def supply(net, y):
    SUP.setdefault(net, set()).add(round(y, 3))


# ---------------------------------------------------------------- the input quad
def draw_quad():
    # lower row: A = XA1 (INP, DA), B = XB1 (INN, DB); upper row: A = XA2 (REFN, DA),
    # B = XB2 (REFP, DB); each letter two 1 um fingers about its drain, A B B A, a dummy finger
    # (all TAIL) at each end. Columns from the left, both rows: T T DA T DB T DB T DA T T, so each
    # drain column runs straight through the band from one row to the other; the upper row is
    # the lower flipped about the band (gates up).
    def row(y0, pa, pb, side):
        cols = ['TAIL', 'TAIL', 'DA', 'TAIL', 'DB', 'TAIL', 'DB', 'TAIL', 'DA', 'TAIL', 'TAIL']
        gates = ['TAIL', pa, pa, pb, pb, pb, pb, pa, pa, 'TAIL']
        w = width(10, 0.86)
        # the band, bottom to top: DA VSSA TAIL VSSA DB; the upper row lists it top first
        band = ['DA', 'VSSA', 'TAIL', 'VSSA', 'DB'] if side == 'down' else \
               ['DB', 'VSSA', 'TAIL', 'VSSA', 'DA']
        return dev('n', -w / 2, y0, 1.0, 0.5, gates, cols, band, ['TAIL', pa, pb],
                   gate_side=side)[0]
    lo = row(Y1, 'INP', 'INN', 'down')
    hi = row(Y2, 'REFN', 'REFP', 'up')
    supply('VSSA', Y1 + 1.0 + 0.6 + 0.6 * 1)
    supply('VSSA', Y1 + 1.0 + 0.6 + 0.6 * 3)
    return lo, hi


# ---------------------------------------------------------------- latch row and pfets
def draw_core():
    d = {}
    for s in (-1, 1):
        # XLA / XLB: W 2 L 0.3 one finger, source D, drain S, gate SX; gates up
        d[('L', s)] = mdev(s, 'n', 2.1, YL, 2.0, 0.3, ['SX'], ['D', 'S'], ['S', 'VSSA', 'D'], ['SX'],
                           gate_side='up')
        # XPA / XPB: W 2 L 0.3 one finger over the latch nfet, gates down onto the shared bus
        d[('P', s)] = mdev(s, 'p', 2.1, YP1, 2.0, 0.3, ['SX'], ['S', 'VDDA'], ['S', 'VDDA'], ['SX'])
        # reset pfets XRDA (D) and XRA (S) on one VDDA column, W 1 L 0.15, gates CKI
        d[('R', s)] = mdev(s, 'p', 0.2, YP2, 1.0, 0.15, ['CKI', 'CKI'], ['D', 'VDDA', 'S'],
                           ['D', 'S', 'VDDA'], ['CKI'])
        # first buffer pfet (XIAP: W 0.5 L 0.25), second (XJAP: W 1 L 0.25)
        d[('I', s)] = mdev(s, 'p', 0.6, YP3, 0.5, 0.25, ['S'], ['B', 'VDDA'], ['B', 'VDDA'], ['S'])
        d[('J', s)] = mdev(s, 'p', 0.6, YP4, 1.0, 0.25, ['B'], ['X', 'VDDA'], ['X', 'VDDA'], ['B'])
        # buffer nfets XIAN, XJAN (W 1 L 0.15) on one VSSA column
        d[('N', s)] = mdev(s, 'n', 0.2, YN2, 1.0, 0.15, ['S', 'B'], ['B', 'VSSA', 'X'],
                           ['B', 'X', 'VSSA'], ['S', 'B'])
    implant_bridge('ntap', -0.2, 0.2, YP2, 1.0)
    implant_bridge('ptap', -0.2, 0.2, YN2, 1.0)
    # tail XT: W 4 L 0.15 as two fingers of 2 on the axis, drain TAIL in the middle; gates up
    w = width(2, 0.51)
    d['T'] = dev('n', -w / 2, YL, 2.0, 0.15, ['CKI', 'CKI'], ['VSSA', 'TAIL', 'VSSA'],
                 ['TAIL', 'VSSA'], ['CKI'], gate_side='up')[0]
    supply('VSSA', YL - 1.2)
    supply('VDDA', YP1 + 2.0 + 1.2)
    supply('VDDA', YP2 + 1.0 + 1.8)
    supply('VDDA', YP3 + 0.5 + 1.2)
    supply('VDDA', YP4 + 1.0 + 1.2)
    supply('VSSA', YN2 + 1.0 + 1.8)
    # one n-well over the pfet rows
    rect('nwell', -UD - 0.4, YGB, UD + 0.4, YP4 + 2.0)
    return d


def route_core(Q, C):
    lo, hi = Q
    for s in (-1, 1):
        x = s * U_D
        D = nm(s, 'D')
        # D: the band's own bus, up through the latch row to the reset pfet; the vertical of each
        # side starts at the lower of the two band buses, so DA and DB cross the same buses
        own = lo[D]
        yb = down(x, own, D)
        m3v(x, ym(lo['DA']), ym(C[('R', s)][D]), D)
        down(x, C[('L', s)][D], D)
        down(x, C[('R', s)][D], D)
        # the reset pfets' D bus reaches out to the vertical
        b = C[('R', s)][D]
        hwire('m2', ym(b), s * 3.0, s * (U_D + 0.2), 0.4, D)
        # S: latch nfet, pfet, reset pfet, first buffer gates (pfet and nfet)
        S = nm(s, 'S')
        column(s * U_S, S, C[('L', s)][S], C[('P', s)][S], C[('R', s)][S], C[('I', s)][S],
               C[('N', s)][S])
        # B: first buffer drains (p, n), second buffer gates (p, n)
        B = nm(s, 'B')
        column(s * U_B, B, C[('I', s)][B], C[('J', s)][B], C[('N', s)]['g' + B],
               C[('N', s)][B])
        # X: second buffer drains (p up to n); carried on to the latch from the nfet row
        X = nm(s, 'X')
        column(s * U_X, X, C[('J', s)][X], C[('N', s)][X])
    # TAIL on the axis: lower row's dummy gates, the band, upper row's dummy gates, XT's drain
    column(0.0, 'TAIL', lo['gTAIL'], lo['TAIL'], hi['gTAIL'], C['T']['TAIL'])
    # the VSSA bus under the latch row runs through XLA, XT and XLB
    hwire('m2', YL - 1.2, -2.1, 2.1, 0.4, 'VSSA')
    # reset pfets' CKI buses and VDDA buses join over the axis
    hwire('m2', YP2 - 1.0, -0.3, 0.3, 0.4, 'CKI')
    # cross-coupling: S of each side on a met4 track to the other side's gate column (U_G).
    # Side B: SAP leaves its drain column at YC1, swaps at the axis on met4 (Z: up at +SW to
    # YCM, across, up at -SW to YC2) and reaches SAP's gate column on side A at YC2.
    # Side A: SAN leaves at YC1, swaps on met3 in the mirror shape, reaches side B at YC2.
    for s, lay in ((1, 'm4'), (-1, 'm3')):
        S = nm(s, 'S')
        # leave the drain column
        vstack(s * U_S, YC1, 'm3', 'm4', S)
        m4h(YC1, s * U_S, s * SW, S)
        if lay == 'm3':
            vstack(s * SW, YC1, 'm3', 'm4', S)
            vstack(-s * SW, YC2, 'm3', 'm4', S)
        # Z from (s*SW, YC1) to (-s*SW, YC2)
        vwire(lay, s * SW, YC1 - 0.2, YCM + 0.2, 0.4, S)
        hwire(lay, YCM, -SW - 0.2, SW + 0.2, 0.4, S)
        vwire(lay, -s * SW, YCM - 0.2, YC2 + 0.2, 0.4, S)
        # on to the other side's gate column, up to the shared gate bus there
        m4h(YC2, -s * SW, -s * U_G, S)
        vstack(-s * U_G, YC2, 'm3', 'm4', S)
        m3v(-s * U_G, YC2, YGB, S)
        vstack(-s * U_G, YGB, 'm2', 'm3', S)


# ---------------------------------------------------------------- logic
def draw_logic():
    g = {}
    # nfets (W 1 L 0.15, gates down): NAND2 (XQ1N, XQ2N) left; clock NAND (XG1N, XG2N) and the
    # CKI inverter nfet XG3N (W 2 as two fingers) in the centre; NAND3 (XN1N..XN3N) right
    g['nL'] = dev('n', -6.0, YN3, 1.0, 0.15, ['SANX', 'QN'], ['QP', 'Q1', 'VSSA'],
                  ['VSSA', 'QP'], ['SANX', 'QN'])[0]
    g['nC'] = dev('n', -1.94, YN3, 1.0, 0.15, ['CLK', 'EN', 'CKN', 'CKN'],
                  ['CKN', 'G1', 'VSSA', 'CKI', 'VSSA'], ['VSSA', 'CKN', 'CKI'],
                  ['CLK', 'EN', 'CKN'])[0]
    g['nR'] = dev('n', 2.24, YN3, 1.0, 0.15, ['SAPX', 'QP', 'EN'], ['QN', 'N1', 'N2', 'VSSA'],
                  ['VSSA', 'QN'], ['SAPX', 'QP', 'EN'])[0]
    # pfets (W 1 L 0.25, gates up): NAND2 pfets left; clock NAND pfets and XG3P (W 4 as four
    # fingers) in the centre; NAND3 pfets right
    g['pL'] = dev('p', -6.42, YP5, 1.0, 0.25, ['SANX', 'QN'], ['VDDA', 'QP', 'VDDA'],
                  ['VDDA', 'QP'], ['SANX', 'QN'], gate_side='up')[0]
    g['pC'] = dev('p', -3.06, YP5, 1.0, 0.25, ['CLK', 'EN', 'CKN', 'CKN', 'CKN', 'CKN'],
                  ['VDDA', 'CKN', 'VDDA', 'CKI', 'VDDA', 'CKI', 'VDDA'], ['VDDA', 'CKN', 'CKI'],
                  ['CLK', 'EN', 'CKN'], gate_side='up')[0]
    g['pR'] = dev('p', 2.74, YP5, 1.0, 0.25, ['SAPX', 'QP', 'EN'], ['QN', 'VDDA', 'QN', 'VDDA'],
                  ['VDDA', 'QN'], ['SAPX', 'QP', 'EN'], gate_side='up')[0]
    # output pfets (W 2 as two fingers of 1, L 0.25): XONP (OUTN) left, XOPP (OUTP) right
    g['oL'] = dev('p', -4.4, YP6, 1.0, 0.25, ['QP', 'QP'], ['OUTN', 'VDDA', 'OUTN'],
                  ['VDDA', 'OUTN'], ['QP'])[0]
    g['oR'] = dev('p', 2.8, YP6, 1.0, 0.25, ['QN', 'QN'], ['OUTP', 'VDDA', 'OUTP'],
                  ['VDDA', 'OUTP'], ['QN'])[0]
    # output nfets (W 1 L 0.15): XONN left, XOPN right
    g['mL'] = dev('n', -4.4, YN4, 1.0, 0.15, ['QP'], ['OUTN', 'VSSA'], ['VSSA', 'OUTN'], ['QP'])[0]
    g['mR'] = dev('n', 3.5, YN4, 1.0, 0.15, ['QN'], ['VSSA', 'OUTP'], ['VSSA', 'OUTP'], ['QN'])[0]
    implant_bridge('ptap', -3.14, -1.94, YN3, 1.0)
    implant_bridge('ptap', 1.94, 2.24, YN3, 1.0)
    implant_bridge('ntap', -3.36, -3.06, YP5, 1.0)
    implant_bridge('ntap', 2.44, 2.74, YP5, 1.0)
    rect('nwell', -UD - 0.4, YP5 - 2.2, UD + 0.4, YP6 + 2.0)
    supply('VSSA', YN3 + 1.6)
    supply('VDDA', YP5 - 0.6)
    supply('VDDA', YP6 + 1.6)
    supply('VSSA', YN4 + 1.6)
    return g


def route_logic(C, g):
    nL, nC, nR, pL, pC, pR, oL, oR, mL, mR = (g[k] for k in (
        'nL', 'nC', 'nR', 'pL', 'pC', 'pR', 'oL', 'oR', 'mL', 'mR'))
    # SANX / SAPX: from the buffer nfet row on a met4 track to the NAND's nfet and pfet gates
    for s, X, bn, bp in ((-1, 'SANX', nL, pL), (1, 'SAPX', nR, pR)):
        u = 5.3 if s < 0 else 3.1
        column(s * u, X, bn[X], bp[X])
        track(X, YN2 + 2.3, [(C[('N', s)][X], s * U_X), (bn[X], s * u)])
    # left: NAND2 gates QN (n, p); NAND2 drains QP (n, p) on up to the OUTN buffer gates
    column(-4.6, 'QN', nL['QN'], pL['QN'])
    column(-3.9, 'QP', nL['QP'], pL['QP'], oL['QP'], mL['QP'])
    # right: NAND3 gates QP and EN (n, p); NAND3 drains QN (n, p) on up to the OUTP buffer gates
    column(3.8, 'QP', nR['QP'], pR['QP'])
    column(4.5, 'EN', nR['EN'], pR['EN'])
    column(5.2, 'QN', nR['QN'], pR['QN'], oR['QN'], mR['QN'])
    # centre: clock NAND gates CLK and EN, its output CKN to the inverter gates
    column(-1.4, 'CLK', nC['CLK'], pC['CLK'])
    column(-0.7, 'EN', nC['EN'], pC['EN'])
    column(0.7, 'CKN', nC['CKN'], pC['CKN'], nC['gCKN'], pC['gCKN'])
    # cross tracks between the sides (met4)
    m4h(YN3 + 3.0, -3.9, 3.8, 'QP')
    m4h(YN3 + 3.7, -4.6, 5.2, 'QN')
    m4h(YN3 + 4.4, -0.7, 4.5, 'EN')
    for x, n, y in ((-3.9, 'QP', YN3 + 3.0), (3.8, 'QP', YN3 + 3.0), (-4.6, 'QN', YN3 + 3.7),
                    (5.2, 'QN', YN3 + 3.7), (-0.7, 'EN', YN3 + 4.4), (4.5, 'EN', YN3 + 4.4)):
        vstack(x, y, 'm3', 'm4', n)
    # CKI: inverter drains (p, n) and down the axis to the reset pfets and the tail
    column(0.0, 'CKI', pC['CKI'], nC['CKI'], C[('R', 1)]['CKI'], C['T']['CKI'])
    # OUTN / OUTP: buffer drains
    column(-3.2, 'OUTN', oL['OUTN'], mL['OUTN'])
    column(4.5, 'OUTP', oR['OUTP'], mR['OUTP'])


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
    label('m2', -1.0, ym(g['nC']['CLK']), 'CLK')
    label('m2', 1.0, ym(g['nC']['EN']), 'EN')
    label('m2', 4.5, ym(g['mR']['OUTP']), 'OUTP')
    label('m2', -3.2, ym(g['mL']['OUTN']), 'OUTN')
    label('m3', -US, 1.0, 'VSSA')
    label('m3', -UD, 1.0, 'VDDA')


if __name__ == '__main__':
    Q = draw_quad()
    C = draw_core()
    route_core(Q, C)
    g = draw_logic()
    route_logic(C, g)
    supplies(YN4 + 2.0)
    ports(Q, g)
    write('build/gds/sulpipe_cmp.gds')
