#!/usr/bin/env python3
"""sulpipe_mdac1 layout: stage-1 MDAC and its opamp (SKY130, gdstk).

Writes build/gds/sulpipe_mdac1.gds, top cell sulpipe_mdac1, flat.
Floor plan (x = 0 is the mirror axis: P half left, N half right):
  top     clock and reference tracks (met4), the ports enter here
          transmission-gate switches, nfet under pfet, sharing their source/drain columns
          bottom-plate tracks (met4)
  middle  6 x 6 MIM array: 4 x 4 common-centroid Cs/Cf core in a ring of 20 dummies
  bottom  opamp: input pair on the axis, loads, second stage, CMFB, Miller caps at the sides
Layers: met1 inside devices, met2 device buses, met3 vertical and met4 horizontal wiring,
met4/met5 for the summing nodes over the array.
"""
import os
import gdstk

LAY = {
    'nwell': (64, 20), 'diff': (65, 20), 'tap': (65, 44), 'poly': (66, 20), 'licon': (66, 44),
    'li': (67, 20), 'mcon': (67, 44), 'm1': (68, 20), 'via1': (68, 44), 'm2': (69, 20),
    'via2': (69, 44), 'm3': (70, 20), 'via3': (70, 44), 'm4': (71, 20), 'via4': (71, 44),
    'm5': (72, 20), 'nsdm': (93, 44), 'psdm': (94, 20), 'lvtn': (125, 44), 'npc': (95, 20),
    'capm': (89, 44), 'rpm': (86, 20), 'polyres': (66, 13),
}
TXT = {'li': (67, 5), 'm1': (68, 5), 'm2': (69, 5), 'm3': (70, 5), 'm4': (71, 5), 'm5': (72, 5)}
METALS = ['li', 'm1', 'm2', 'm3', 'm4', 'm5']
# cut size, cut space, enclosure below, enclosure above (kit rules, rounded up)
CUT = {'mcon': (0.17, 0.19, 0.0, 0.06), 'via1': (0.15, 0.17, 0.085, 0.085),
       'via2': (0.20, 0.20, 0.085, 0.085), 'via3': (0.20, 0.20, 0.09, 0.09),
       'via4': (0.80, 0.80, 0.19, 0.31)}
VIA_OF = {('li', 'm1'): 'mcon', ('m1', 'm2'): 'via1', ('m2', 'm3'): 'via2',
          ('m3', 'm4'): 'via3', ('m4', 'm5'): 'via4'}
MINSIDE = {'li': 0.24, 'm1': 0.29, 'm2': 0.26, 'm3': 0.5, 'm4': 0.5, 'm5': 2.0}  # min-area pads

lib = gdstk.Library('sulpipe', unit=1e-6, precision=5e-9)
top = lib.new_cell('sulpipe_mdac1')
WIRES = []          # (layer, box, net): a same-layer short check before writing


def g(v):
    return round(round(v / 0.005) * 0.005, 3)


def rect(lay, x0, y0, x1, y1, net=None):
    x0, x1 = sorted((g(x0), g(x1)))
    y0, y1 = sorted((g(y0), g(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), *LAY[lay]))
    if net is not None and lay in METALS:
        WIRES.append((lay, (x0, y0, x1, y1), net))
    return (x0, y0, x1, y1)


def label(lay, x, y, text):
    top.add(gdstk.Label(text, (g(x), g(y)), layer=TXT[lay][0], texttype=TXT[lay][1]))


def cuts(lay, x0, y0, x1, y1, size=None, space=None):
    """Fill a box with square cuts, centred."""
    s, sp = CUT[lay][:2] if lay in CUT else (0.17, 0.17)
    s = size or s
    sp = space or sp
    nx = max(1, int((x1 - x0 + sp + 1e-6) // (s + sp)))
    ny = max(1, int((y1 - y0 + sp + 1e-6) // (s + sp)))
    ox = (x0 + x1) / 2 - (nx * s + (nx - 1) * sp) / 2
    oy = (y0 + y1) / 2 - (ny * s + (ny - 1) * sp) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = g(ox + i * (s + sp) + s / 2), g(oy + j * (s + sp) + s / 2)
            rect(lay, cx - s / 2, cy - s / 2, cx + s / 2, cy + s / 2)


def via(x0, y0, x1, y1, lo, hi, net=None):
    """Via stack from metal lo up to metal hi; the box holds the cuts of every level."""
    i0, i1 = METALS.index(lo), METALS.index(hi)
    for i in range(i0, i1):
        a, b = METALS[i], METALS[i + 1]
        c = VIA_OF[(a, b)]
        s, sp, e0, e1 = CUT[c]
        bx0, by0, bx1, by1 = x0, y0, x1, y1
        if bx1 - bx0 < s:
            m = (bx0 + bx1) / 2; bx0, bx1 = m - s / 2, m + s / 2
        if by1 - by0 < s:
            m = (by0 + by1) / 2; by0, by1 = m - s / 2, m + s / 2
        cuts(c, bx0, by0, bx1, by1)
        for lay, e in ((a, e0), (b, e1)):
            px0, py0, px1, py1 = bx0 - e, by0 - e, bx1 + e, by1 + e
            ms = MINSIDE[lay]
            if px1 - px0 < ms:
                m = (px0 + px1) / 2; px0, px1 = m - ms / 2, m + ms / 2
            if py1 - py0 < ms:
                m = (py0 + py1) / 2; py0, py1 = m - ms / 2, m + ms / 2
            rect(lay, px0, py0, px1, py1, net)


def vwire(lay, x, y0, y1, w, net):
    return rect(lay, x - w / 2, y0, x + w / 2, y1, net)


def hwire(lay, y, x0, x1, w, net):
    return rect(lay, x0, y - w / 2, x1, y + w / 2, net)


# ---------------------------------------------------------------- devices
def sd_contacts(cx, ya, yb):
    """licon / li / mcon column over a source or drain between ya and yb."""
    cuts('licon', cx - 0.085, ya + 0.13, cx + 0.085, yb - 0.13)
    rect('li', cx - 0.085, ya, cx + 0.085, yb)
    cuts('mcon', cx - 0.085, ya + 0.1, cx + 0.085, yb - 0.1)


def tap_column(cx, ya, yb, kind):
    """A tap strip (ptap for nfets, ntap for pfets) with its contacts; returns its x span."""
    rect('tap', cx - 0.17, ya, cx + 0.17, yb)
    sd_contacts(cx, ya, yb)
    rect('psdm' if kind == 'ptap' else 'nsdm', cx - 0.295, ya - 0.125, cx + 0.295, yb + 0.125)


def mos(kind, xc0, y0, W, L, pitch, gates, gate_side):
    """One diffusion of fingers (poly vertical). kind n, nl (lvt) or p.
    Column j (source/drain) is centred at xc0 + j*pitch; finger i lies between columns i and i+1.
    gates: list of gate nets, one a finger (None: no contact drawn, the poly is a dummy).
    Each finger gets its own poly pad and contact on gate_side ('down' or 'up').
    Returns the gate contact points [(x, y_pad_edge)] a finger."""
    nf = len(gates)
    dx0, dx1 = xc0 - 0.18, xc0 + nf * pitch + 0.18
    rect('diff', dx0, y0, dx1, y0 + W)
    imp = 'psdm' if kind == 'p' else 'nsdm'
    rect(imp, dx0 - 0.2, y0 - 0.125, dx1 + 0.2, y0 + W + 0.125)
    if kind == 'nl':
        rect('lvtn', dx0 - 0.18, y0 - 0.18, dx1 + 0.18, y0 + W + 0.18)
    for j in range(nf + 1):
        sd_contacts(xc0 + j * pitch, y0, y0 + W)
    pads = []
    pw = max(L, 0.27)
    for i, gnet in enumerate(gates):
        fx = xc0 + (i + 0.5) * pitch
        if gate_side == 'down':
            rect('poly', fx - L / 2, y0 - 0.35, fx + L / 2, y0 + W + 0.13)
            rect('poly', fx - pw / 2, y0 - 0.7, fx + pw / 2, y0 - 0.35)
            cy = y0 - 0.525
        else:
            rect('poly', fx - L / 2, y0 - 0.13, fx + L / 2, y0 + W + 0.35)
            rect('poly', fx - pw / 2, y0 + W + 0.35, fx + pw / 2, y0 + W + 0.7)
            cy = y0 + W + 0.525
        rect('licon', fx - 0.085, cy - 0.085, fx + 0.085, cy + 0.085)
        rect('li', fx - 0.085, cy - 0.165, fx + 0.085, cy + 0.165)
        rect('mcon', fx - 0.085, cy - 0.085, fx + 0.085, cy + 0.085)
        pads.append((fx, cy, gnet))
    ny0, ny1 = (y0 - 0.8, y0 - 0.25) if gate_side == 'down' else (y0 + W + 0.25, y0 + W + 0.8)
    rect('npc', xc0 + 0.5 * pitch - pw / 2 - 0.1, ny0, xc0 + (nf - 0.5) * pitch + pw / 2 + 0.1, ny1)
    return pads


def gate_stubs(pads, ybus, net_of_bus):
    """met1 from each gate pad to its gate bus (met2) with a via1."""
    for fx, cy, gnet in pads:
        yb = ybus[gnet]
        ya = cy
        lo, hi = sorted((ya, yb))
        vwire('m1', fx, lo - 0.15, hi + 0.15, 0.23, gnet)
        via(fx - 0.075, yb - 0.075, fx + 0.075, yb + 0.075, 'm1', 'm2', gnet)


def block(kind, x0, y0, W, L, gates, cols, col_buses, gate_buses, taps=True, gate_side='down',
          pitch=None):
    """A single diffusion with taps at both ends.
    cols: net of each source/drain column; col_buses: nets of the met2 buses on the far side of
    the diffusion from the gates, nearest first (the tap's supply is one of them).
    gate_buses: nets of the gate buses beyond the gate pads, nearest first.
    x0 is the left edge of the left tap. Returns (buses {net: box}, x1 right edge)."""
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
    if kind == 'p':
        rect('nwell', x0 - 0.3, y0 - 1.0, x1 + 0.3, y0 + W + 1.0)
    up = gate_side == 'down'
    buses, ybus, gbus = {}, {}, {}
    for k, net in enumerate(col_buses):
        yc = (y0 + W + 0.6 + 0.6 * k) if up else (y0 - 0.6 - 0.6 * k)
        ybus[net] = yc
        buses[net] = hwire('m2', yc, x0, x1, 0.3, net)
    for k, net in enumerate(gate_buses):
        yc = (y0 - 1.0 - 0.6 * k) if up else (y0 + W + 1.0 + 0.6 * k)
        gbus[net] = yc
        buses['g' + net if net in ybus else net] = hwire('m2', yc, x0, x1, 0.3, net)
    colx = [xc0 + j * pitch for j in range(nf + 1)]
    items = list(zip(colx, cols))
    if taps:
        items += [(tapx0, sup), (tapx1, sup)]
    for cx, net in items:
        yb = ybus[net]
        lo, hi = (y0, yb + 0.15) if up else (yb - 0.15, y0 + W)
        vwire('m1', cx, lo, hi, 0.26, net)
        via(cx - 0.075, yb - 0.075, cx + 0.075, yb + 0.075, 'm1', 'm2', net)
    gate_stubs([p for p in pads if p[2] is not None], gbus, None)
    return buses, x1


def tgate(x0, y0, Wn, Wp, cols, gn, gp, nbus, pbus='VDDA'):
    """Transmission gate: lvt nfet (L 0.35) under a pfet (L 0.15) on one pitch, so each
    source/drain column is one met1 strip through both. The column buses (met2) run between the
    two diffusions: VSSA, the column nets, VDDA. nfet gates down, pfet gates up.
    Returns (buses, x1)."""
    pitch = 0.71
    nf = len(cols) - 1
    tapx0 = x0 + 0.17
    xc0 = tapx0 + 0.17 + 0.4 + 0.18
    xcN = xc0 + nf * pitch
    tapx1 = xcN + 0.18 + 0.4 + 0.17
    x1 = tapx1 + 0.17
    yp = y0 + Wn + 3.0                                   # pfet diffusion bottom
    npads = mos('nl', xc0, y0, Wn, 0.35, pitch, [gn] * nf, 'down')
    ppads = mos('p', xc0, yp, Wp, 0.15, pitch, [gp] * nf, 'up')
    for tx in (tapx0, tapx1):
        tap_column(tx, y0, y0 + Wn, 'ptap')
        tap_column(tx, yp, yp + Wp, 'ntap')
    rect('nwell', x0 - 1.0, yp - 0.4, x1 + 1.0, yp + Wp + 1.0)   # neighbours' wells merge
    nets = []
    for n in ['VSSA'] + list(dict.fromkeys(cols)) + ['VDDA']:
        if n not in nets:
            nets.append(n)
    ybus, buses = {}, {}
    for k, net in enumerate(nets):
        yc = y0 + Wn + 0.5 + k * (2.0 / max(1, len(nets) - 1))
        ybus[net] = yc
        buses[net] = hwire('m2', yc, x0, x1, 0.3, net)
    for j, net in enumerate(cols):
        cx = xc0 + j * pitch
        vwire('m1', cx, y0, yp + Wp, 0.26, net)
        via(cx - 0.075, ybus[net] - 0.075, cx + 0.075, ybus[net] + 0.075, 'm1', 'm2', net)
    for tx in (tapx0, tapx1):
        vwire('m1', tx, y0, ybus['VSSA'] + 0.15, 0.26, 'VSSA')
        via(tx - 0.075, ybus['VSSA'] - 0.075, tx + 0.075, ybus['VSSA'] + 0.075, 'm1', 'm2', 'VSSA')
        vwire('m1', tx, ybus['VDDA'] - 0.15, yp + Wp, 0.26, 'VDDA')
        via(tx - 0.075, ybus['VDDA'] - 0.075, tx + 0.075, ybus['VDDA'] + 0.075, 'm1', 'm2', 'VDDA')
    yg = y0 - 1.0
    buses[gn] = hwire('m2', yg, x0, x1, 0.3, gn)
    gate_stubs(npads, {gn: yg}, None)
    ygp = yp + Wp + 1.0
    buses[gp] = hwire('m2', ygp, x0, x1, 0.3, gp)
    gate_stubs(ppads, {gp: ygp}, None)
    return buses, x1


def mim(cx, cy, w, l, top_net, bot_net, via2_side='up'):
    """MIM unit (cap_mim_m3_1): capm on a met3 bottom plate, via3 grid to met4.
    The bottom plate reaches past the capm on one side for its via2 (kept 0.25 from the capm)."""
    x0, y0, x1, y1 = cx - w / 2, cy - l / 2, cx + w / 2, cy + l / 2
    rect('capm', x0, y0, x1, y1)
    ext = 0.6
    if via2_side == 'up':
        rect('m3', x0 - 0.14, y0 - 0.14, x1 + 0.14, y1 + ext, bot_net)
    else:
        rect('m3', x0 - 0.14, y0 - ext, x1 + 0.14, y1 + 0.14, bot_net)
    rect('m4', x0, y0, x1, y1, top_net)
    cuts('via3', x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 0.6)
    return (x0, y0, x1, y1)


def res_seg(cx, y0, w, lbody, net_a=None, net_b=None):
    """One straight res_high_po segment, body from y0 to y0+lbody, heads below and above
    (poly 2.16 past the body, 0.19 x 2.0 licon slots, li and met1 on each head). rpm, psdm and
    npc are drawn over a whole resistor by res_marks. Magic reads its length as body + 0.16."""
    head = 2.16
    ya, yb = y0 - head, y0 + lbody + head
    rect('poly', cx - w / 2, ya, cx + w / 2, yb)
    rect('polyres', cx - w / 2, y0, cx + w / 2, y0 + lbody)
    ends = []
    for (hy0, net) in ((ya, net_a), (y0 + lbody, net_b)):
        nsl = max(1, int((w - 0.16 + 0.35) // 0.54))
        span = nsl * 0.19 + (nsl - 1) * 0.35
        sx = cx - span / 2
        for k in range(nsl):
            rect('licon', sx + k * 0.54, hy0 + 0.08, sx + k * 0.54 + 0.19, hy0 + 2.08)
        rect('li', cx - max(w, 0.35) / 2, hy0, cx + max(w, 0.35) / 2, hy0 + head)
        cuts('mcon', cx - 0.085, hy0 + 0.1, cx + 0.085, hy0 + head - 0.1)
        rect('m1', cx - 0.2, hy0 + 0.05, cx + 0.2, hy0 + head - 0.05, net)
        ends.append((cx, hy0 + head / 2))
    return ends   # (x, y) of the two head centres (met1)


def res_marks(x0, y0, x1, y1):
    """rpm and psdm 0.2 round a resistor's poly (body and heads), npc 0.095."""
    if x1 - x0 < 0.87:                                # rpm at least 1.27 wide
        m = (x0 + x1) / 2; x0, x1 = m - 0.435, m + 0.435
    rect('rpm', x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect('psdm', x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect('npc', x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


def res_chain(x0, y0, w, lbody, nseg, net_a, net_b, pitch=1.2):
    """A resistor of nseg straight segments side by side, in series by met1 jumpers that
    alternate top and bottom. Returns (end a, end b) head centres, both at the bottom when
    nseg is even... (a: first segment bottom; b: last segment's free head)."""
    head = 2.16
    segs = []
    for k in range(nseg):
        cx = x0 + w / 2 + k * pitch
        na = net_a if k == 0 else None
        nb = None
        segs.append(res_seg(cx, y0, w, lbody, na, nb))
    for k in range(nseg - 1):
        j = 1 if k % 2 == 0 else 0          # top heads of 0-1, bottom heads of 1-2, ...
        (xa, ya), (xb, yb) = segs[k][j], segs[k + 1][j]
        rect('m1', xa - 0.2, ya - 0.5, xb + 0.2, ya + 0.5)
    res_marks(x0, y0 - head, x0 + w + (nseg - 1) * pitch, y0 + lbody + head)
    last = segs[-1][1 if (nseg - 1) % 2 == 0 else 0]
    return segs[0][0], last


# ---------------------------------------------------------------- the MIM array
P = 10.0                                   # unit pitch: 5 um capm + 5 um gap everywhere
CAPW = 5.0
# 4 x 4 core, rows top to bottom: each of A (Cs_P), B (Cf_P), C (Cs_N), D (Cf_N) once in every
# row and column; mirroring about x = 0 swaps A<->C and B<->D, so both halves match.
CORE = [['A', 'B', 'D', 'C'],
        ['D', 'C', 'A', 'B'],
        ['B', 'A', 'C', 'D'],
        ['C', 'D', 'B', 'A']]
GROUP = {'A': ('SP', 'BSP'), 'B': ('SP', 'BFP'), 'C': ('SN', 'BSN'), 'D': ('SN', 'BFN')}


def cell_xy(r, c):
    return (c - 1.5) * P, (1.5 - r) * P


def draw_array():
    half = 3 * P                              # mesh lines at the gap centres, +-30 at the rim
    # VSSA met3 mesh in every gap (1.34 clear of each capm), over the bottom-plate lines
    mw = P - CAPW - 2 * 1.34
    for k in range(7):
        gc = -half + k * P
        vwire('m3', gc, -half - mw / 2, half + mw / 2, mw, 'VSSA')
        hwire('m3', gc, -half - mw / 2, half + mw / 2, mw, 'VSSA')
    lines = {}                                 # bottom-plate met2 lines: (x, y_bottom, net)
    for r in range(-1, 5):
        for c in range(-1, 5):
            cx, cy = cell_xy(r, c)
            core = 0 <= r < 4 and 0 <= c < 4
            if core:
                tn, bn = GROUP[CORE[r][c]]
            else:
                tn, bn = 'VSSA', 'VSSA'
            x0, y0, x1, y1 = mim(cx, cy, CAPW, CAPW, tn, bn)
            if not core:
                # dummy: plate up to the mesh; met4 top plate out to the mesh by a via3
                rect('m3', cx - 0.4, y1, cx + 0.4, cy + P / 2, 'VSSA')
                rect('m4', cx - 0.4, y1, cx + 0.4, cy + P / 2 + 0.4, 'VSSA')
                via(cx - 0.2, cy + P / 2 - 0.1, cx + 0.2, cy + P / 2 + 0.3, 'm3', 'm4', 'VSSA')
                continue
            # bottom-plate line of this cell: in the gap beside its column, away from the axis;
            # the line of row 0 nearest the column, so that no stub crosses another line
            gx = cx - P / 2 if c < 2 else cx + P / 2
            side = 1 if c < 2 else -1
            lx = gx + side * (0.87 - 0.58 * r)
            vy = y1 + 0.4
            via(cx - side * 2.2 - 0.1, vy - 0.1, cx - side * 2.2 + 0.1, vy + 0.1, 'm2', 'm3', bn)
            hwire('m2', vy, min(lx, cx - side * 2.2) - 0.15, max(lx, cx - side * 2.2) + 0.15, 0.3, bn)
            lines[(r, c)] = (lx, vy, bn)
    ytop = half + 4.0
    for (r, c), (lx, vy, bn) in lines.items():
        vwire('m2', lx, vy - 0.15, ytop, 0.3, bn)
    return lines, ytop


# ---------------------------------------------------------------- switches over the array
TGY = 44.0                                  # nfet diffusion bottom of the switch row
# (name, nf, bottom-plate net, signal net, nfet gate, pfet gate) from the axis outwards, P side;
# 10 um nfet / 20 um pfet fingers: W 170/340 = 17 fingers, 80/160 = 8, 20/40 = 2
SW_P = [('DZP', 2, 'BSP', 'VCM', 'DZ', 'DZB'), ('DNP', 2, 'BSP', 'VREFN', 'DN', 'DNB'),
        ('DPP', 2, 'BSP', 'VREFP', 'DP', 'DPB'), ('SSP', 17, 'BSP', 'VINP', 'PS', 'PSB'),
        ('SFP', 17, 'BFP', 'VINP', 'PS', 'PSB'), ('AP', 8, 'BFP', 'VOUTP', 'PA', 'PAB')]
SW_N = [('DZN', 2, 'BSN', 'VCM', 'DZ', 'DZB'), ('DNN', 2, 'BSN', 'VREFP', 'DN', 'DNB'),
        ('DPN', 2, 'BSN', 'VREFN', 'DP', 'DPB'), ('SSN', 17, 'BSN', 'VINN', 'PS', 'PSB'),
        ('SFN', 17, 'BFN', 'VINN', 'PS', 'PSB'), ('AN', 8, 'BFN', 'VOUTN', 'PA', 'PAB')]


def tg_width(nf):
    return 1.84 + nf * 0.71


def draw_switches():
    out = {}
    for side, lst in ((-1, SW_P), (1, SW_N)):
        edge = 1.0
        for name, nf, bp, sig, gn, gp in lst:
            w = tg_width(nf)
            x0 = -edge - w if side < 0 else edge
            cols = [bp if j % 2 == 0 else sig for j in range(nf + 1)]
            buses, x1 = tgate(x0, TGY, 10.0, 20.0, cols, gn, gp, None)
            out[name] = dict(x0=x0, x1=x1, buses=buses, bp=bp, sig=sig, gn=gn, gp=gp)
            edge += w + 2.0
    return out


# ---------------------------------------------------------------- opamp and its switches
OY_TG = -55.0      # nfet bottom of the opamp's switch row (EP, EN, RST, second-stage resets)
OY1 = -75.0        # nfet row: input pair, second stage
OY2 = -92.0        # nfet row: tail, CMFB pairs
OY3 = -110.0       # pfet row: loads, second-stage sources, CMFB diodes


def draw_opamp():
    d = {}
    # SP/SN to VCM while sampling (PSE): W 20/40 as 4 fingers of 5/10 um, beside the axis
    for name, s, net in (('EP', -1, 'SP'), ('EN', 1, 'SN')):
        w = tg_width(4)
        x0 = -4.0 - w if s < 0 else 4.0
        d[name] = tgate(x0, OY_TG, 5.0, 10.0, [net, 'VCM', net, 'VCM', net], 'PSE', 'PSEB', None)[0]
        d[name + '_x'] = (x0, x0 + w)
    # output reset (PS): W 10/20 as 2 fingers of 5/10 um
    w = tg_width(2)
    x0 = -24.0 - w
    d['RST'] = tgate(x0, OY_TG, 5.0, 10.0, ['VOUTP', 'VOUTN', 'VOUTP'], 'PS', 'PSB', None)[0]
    d['RST_x'] = (x0, x0 + w)
    # second-stage resets: X1-X2 (W 2/2), X1-OUTP and X2-OUTN (W 1/1)
    x0 = 14.0
    d['RX'] = tgate(x0, OY_TG, 2.0, 2.0, ['X1', 'X2'], 'PS', 'PSB', None)[0]
    d['RX_x'] = (x0, x0 + tg_width(1))
    x0 = -14.0 - tg_width(1)
    d['RO1'] = tgate(x0, OY_TG, 1.0, 1.0, ['X1', 'VOUTP'], 'PS', 'PSB', None)[0]
    d['RO1_x'] = (x0, x0 + tg_width(1))
    x0 = 20.0
    d['RO2'] = tgate(x0, OY_TG, 1.0, 1.0, ['X2', 'VOUTN'], 'PS', 'PSB', None)[0]
    d['RO2_x'] = (x0, x0 + tg_width(1))

    # input pair: 8 + 8 fingers of W 12 L 0.5 in finger pairs A B B A A B B A (A = XM1, gate SN;
    # B = XM2, gate SP) on one tail, two shorted dummy fingers at each end; gates face the array
    pairs = 'ABBAABBA'
    cols = ['TAIL', 'TAIL', 'TAIL']
    gates = ['TAIL', 'TAIL']
    for p in pairs:
        cols += ['X1' if p == 'A' else 'X2', 'TAIL']
        gates += ['SN', 'SN'] if p == 'A' else ['SP', 'SP']
    cols += ['TAIL', 'TAIL']
    gates += ['TAIL', 'TAIL']
    wpair = 1.84 + len(gates) * 0.86
    d['M12'] = block('n', -wpair / 2, OY1, 12.0, 0.5, gates, cols, ['TAIL', 'X1', 'X2', 'VSSA'],
                     ['TAIL', 'SN', 'SP'], gate_side='up')[0]
    d['M12_x'] = (-wpair / 2, wpair / 2)
    # second stage nfets M5 / M6: 6 fingers of W 4 L 0.5
    for name, s, out, x in (('M5', -1, 'OUTP', 'X1'), ('M6', 1, 'OUTN', 'X2')):
        w = 1.84 + 6 * 0.86
        x0 = -wpair / 2 - 3.0 - w if s < 0 else wpair / 2 + 3.0
        cols = ['VSSA' if j % 2 == 0 else out for j in range(7)]
        d[name] = block('n', x0, OY1, 4.0, 0.5, [x] * 6, cols, [out, 'VSSA'], [x], gate_side='up')[0]
        d[name + '_x'] = (x0, x0 + w)
    # tail MT: 8 VBN units (W 4 L 1) on the axis
    w = 1.84 + 8 * 1.36
    cols = ['VSSA' if j % 2 == 0 else 'TAIL' for j in range(9)]
    d['MT'] = block('n', -w / 2, OY2, 4.0, 1.0, ['VBN'] * 8, cols, ['TAIL', 'VSSA'], ['VBN'],
                    gate_side='up')[0]
    d['MT_x'] = (-w / 2, w / 2)
    # CMFB pairs, each stacked on its tail in one diffusion: M9 over MT9, M10 over MT10
    for name, s, dn, sn, gin in (('CM9', -1, 'CMFB', 'S9', 'VCMS'), ('CM10', 1, 'CMR', 'S10', 'VCM')):
        w = 1.84 + 2 * 1.36
        x0 = -w / 2 - 3.0 - w if s < 0 else w / 2 + 3.0
        x0 = -9.0 - w if s < 0 else 9.0
        d[name] = block('n', x0, OY2, 4.0, 1.0, [gin, 'VBN'], [dn, sn, 'VSSA'], [dn, sn, 'VSSA'],
                        [gin, 'VBN'], gate_side='up')[0]
        d[name + '_x'] = (x0, x0 + w)
    # pfet loads M3/M4 with the CMFB mirrors M3C/M4C: X1 and X2 finger pairs in A B B A, two
    # shorted dummies at each end; 8 um fingers, L 1, as the VBP unit
    gates = ['VDDA', 'VDDA', 'CMFB', 'VBP', 'VBP', 'VBP', 'VBP', 'CMFB', 'VBP', 'VBP', 'VDDA', 'VDDA']
    cols = ['VDDA', 'VDDA', 'VDDA', 'X1', 'VDDA', 'X2', 'VDDA', 'X2', 'VDDA', 'X1', 'VDDA', 'VDDA',
            'VDDA']
    w = 1.84 + 12 * 1.36
    d['LOAD'] = block('p', -w / 2, OY3, 8.0, 1.0, gates, cols, ['X1', 'X2', 'VDDA'],
                      ['VDDA', 'CMFB', 'VBP'], gate_side='up')[0]
    d['LOAD_x'] = (-w / 2, w / 2)
    # second-stage sources M7 / M8: 12 VBP units
    for name, s, out in (('M7', -1, 'OUTP'), ('M8', 1, 'OUTN')):
        w7 = 1.84 + 12 * 1.36
        x0 = -w / 2 - 3.0 - w7 if s < 0 else w / 2 + 3.0
        cols = ['VDDA' if j % 2 == 0 else out for j in range(13)]
        d[name] = block('p', x0, OY3, 8.0, 1.0, ['VBP'] * 12, cols, [out, 'VDDA'], ['VBP'],
                        gate_side='up')[0]
        d[name + '_x'] = (x0, x0 + w7)
    # CMFB diodes M11 (CMFB) and M12 (CMR) on one shared VDDA column
    w = 1.84 + 2 * 1.36
    x0 = -w / 2
    d['DIO'] = block('p', x0, OY3 - 16.0, 8.0, 1.0, ['CMFB', 'CMR'], ['CMFB', 'VDDA', 'CMR'],
                     ['CMFB', 'CMR', 'VDDA'], ['CMFB', 'CMR'], gate_side='up')[0]
    d['DIO_x'] = (x0, x0 + w)
    return d


def draw_passives():
    d = {}
    # Miller caps 20 x 20 (top plate Z1/Z2, bottom OUTP/OUTN) beside their own half
    for name, s, z, out in (('CC1', -1, 'Z1', 'OUTP'), ('CC2', 1, 'Z2', 'OUTN')):
        cx, cy = s * 55.0, -80.0
        d[name] = mim(cx, cy, 20.0, 20.0, z, out)
    # CMFB sense caps 5 x 5 (top OUTP/OUTN, bottom VCMS)
    for name, s, out in (('CS1', -1, 'OUTP'), ('CS2', 1, 'OUTN')):
        d[name] = mim(s * 55.0, -100.0, 5.0, 5.0, out, 'VCMS')
    # nulling resistors: res_high_po w 1.41, Magic's l = body + 0.16 = 3.5
    for name, s in (('RZ1', -1), ('RZ2', 1)):
        x0 = s * 42.0 - 0.705
        d[name] = res_chain(x0, -70.0, 1.41, 3.34, 1, None, None)
    # CMFB sense resistors: w 0.35 l 400 as 10 straight segments of l 40 (body 39.84)
    for name, s in (('RS1', -1), ('RS2', 1)):
        x0 = s * 75.0 - (0 if s > 0 else 10 * 1.2)
        d[name] = res_chain(x0, -120.0, 0.35, 39.84, 10, None, None)
    # CMFB degeneration: w 0.35 l 8.6 (body 8.44)
    d['RDG'] = res_chain(20.0, -125.0, 0.35, 8.44, 1, None, None)
    return d


if __name__ == '__main__':
    lines, ytop = draw_array()
    SW = draw_switches()
    OP = draw_opamp()
    PS = draw_passives()
    os.makedirs('build/gds', exist_ok=True)
    lib.write_gds('build/gds/sulpipe_mdac1.gds')
