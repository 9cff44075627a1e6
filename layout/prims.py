"""Drawing primitives of sulpipe's layout scripts (SKY130, gdstk).

Rectangles on named layers, square-cut fills, via stacks, a diffusion of fingers with its contacts,
taps and gate buses, a transmission gate, a MIM unit, straight res_high_po segments, a ptap ring,
and a same-layer short check. Placement and wiring stay in each block's own script.

Use: start('cell_name') opens the cell that every primitive draws into; write(path) runs the short
check and writes the GDS (it exits non-zero on a possible short).
"""
import os
import sys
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


LIB = None
CELL = None
WIRES = []          # (layer, box, net): a same-layer short check before writing


def start(name):
    """Open a new library holding one top cell; every primitive draws into it."""
    global LIB, CELL
    LIB = gdstk.Library('sulpipe', unit=1e-6, precision=5e-9)
    CELL = LIB.new_cell(name)
    WIRES.clear()
    return CELL



def g(v):
    return round(round(v / 0.005) * 0.005, 3)


def rect(lay, x0, y0, x1, y1, net=None):
    x0, x1 = sorted((g(x0), g(x1)))
    y0, y1 = sorted((g(y0), g(y1)))
    CELL.add(gdstk.rectangle((x0, y0), (x1, y1), *LAY[lay]))
    if net is not None and lay in METALS:
        WIRES.append((lay, (x0, y0, x1, y1), net))
    return (x0, y0, x1, y1)


def label(lay, x, y, text):
    CELL.add(gdstk.Label(text, (g(x), g(y)), layer=TXT[lay][0], texttype=TXT[lay][1]))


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


def via(x0, y0, x1, y1, lo, hi, net=None, wired=False):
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
            # the end metals join wires; a metal between two cuts stands alone: min area
            ms = MINSIDE[lay] if (not wired or lay not in (lo, hi)) else 0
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
    """A tap strip (ptap for nfets, ntap for pfets) with its contacts."""
    rect('tap', cx - 0.17, ya, cx + 0.17, yb)
    sd_contacts(cx, ya, yb)
    rect('psdm' if kind == 'ptap' else 'nsdm', cx - 0.295, ya - 0.125, cx + 0.295, yb + 0.125)


def mos(kind, xc0, y0, W, L, pitch, gates, gate_side):
    """One diffusion of fingers (poly vertical). kind n, nl (lvt), p or pl (lvt).
    Column j (source/drain) is centred at xc0 + j*pitch; finger i lies between columns i and i+1.
    gates: list of gate nets, one a finger; each finger gets its own poly pad and contact on
    gate_side ('down' or 'up'). Returns the gate contacts [(x, y, net)], one a finger."""
    nf = len(gates)
    dx0, dx1 = xc0 - 0.18, xc0 + nf * pitch + 0.18
    rect('diff', dx0, y0, dx1, y0 + W)
    imp = 'psdm' if kind in ('p', 'pl') else 'nsdm'
    rect(imp, dx0 - 0.2, y0 - 0.125, dx1 + 0.2, y0 + W + 0.125)
    if kind in ('nl', 'pl'):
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


def gate_stubs(pads, ybus):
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
    sup = 'VDDA' if kind in ('p', 'pl') else 'VSSA'
    pads = mos(kind, xc0, y0, W, L, pitch, gates, gate_side)
    if taps:
        for tx in (tapx0, tapx1):
            tap_column(tx, y0, y0 + W, 'ntap' if kind in ('p', 'pl') else 'ptap')
    if kind in ('p', 'pl'):
        rect('nwell', x0 - 0.3, y0 - 1.0, x1 + 0.3, y0 + W + 1.0)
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
    colx = [xc0 + j * pitch for j in range(nf + 1)]
    items = list(zip(colx, cols))
    if taps:
        items += [(tapx0, sup), (tapx1, sup)]
    for cx, net in items:
        yb = ybus[net]
        lo, hi = (y0, yb + 0.15) if up else (yb - 0.15, y0 + W)
        vwire('m1', cx, lo, hi, 0.26, net)
        via(cx - 0.075, yb - 0.075, cx + 0.075, yb + 0.075, 'm1', 'm2', net)
    gate_stubs(pads, gbus)
    return buses, x1


def tgate(x0, y0, Wn, Wp, cols, gn, gp, ext=0.0, plvt=False):
    """Transmission gate: lvt nfet (L 0.35) under a pfet (L 0.15; with plvt an lvt pfet, L 0.35)
    on one pitch, so each source/drain column is one met1 strip through both. The column buses
    (met2) run between the two diffusions: VSSA, the column nets, VDDA. nfet gates down, pfet
    gates up; ext runs every bus past the gate for more landing room. Returns (buses, x1)."""
    pitch = 0.71
    nf = len(cols) - 1
    tapx0 = x0 + 0.17
    xc0 = tapx0 + 0.17 + 0.4 + 0.18
    xcN = xc0 + nf * pitch
    tapx1 = xcN + 0.18 + 0.4 + 0.17
    x1 = tapx1 + 0.17
    yp = y0 + Wn + 3.0                                   # pfet diffusion bottom
    npads = mos('nl', xc0, y0, Wn, 0.35, pitch, [gn] * nf, 'down')
    ppads = mos('pl', xc0, yp, Wp, 0.35, pitch, [gp] * nf, 'up') if plvt else \
        mos('p', xc0, yp, Wp, 0.15, pitch, [gp] * nf, 'up')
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
        buses[net] = hwire('m2', yc, x0 - ext, x1 + ext, 0.4, net)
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
    buses[gn] = hwire('m2', yg, x0 - ext, x1 + ext, 0.4, gn)
    gate_stubs(npads, {gn: yg})
    ygp = yp + Wp + 1.0
    buses[gp] = hwire('m2', ygp, x0 - ext, x1 + ext, 0.4, gp)
    gate_stubs(ppads, {gp: ygp})
    return buses, x1


def mim(cx, cy, w, l, top_net, bot_net, via2_side='up', ext=0.6):
    """MIM unit (cap_mim_m3_1): capm on a met3 bottom plate, via3 grid to met4.
    The bottom plate reaches past the capm on one side for its via2 (kept 0.25 from the capm)."""
    x0, y0, x1, y1 = cx - w / 2, cy - l / 2, cx + w / 2, cy + l / 2
    rect('capm', x0, y0, x1, y1)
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
    npc are drawn over a whole resistor by res_marks."""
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
    alternate top and bottom. Returns the head centres of its two ends: the first segment's
    lower head, and the last segment's free head (lower for an even nseg)."""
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


def guard_ring(x0, y0, x1, y1):
    """ptap ring (tap, licon, li, psdm) round the opamp's transistors; VSSA through the
    substrate and by two li-to-met4 stacks onto the VSSA line."""
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + 0.34), (x0, y1 - 0.34, x1, y1),
                               (x0, y0, x0 + 0.34, y1), (x1 - 0.34, y0, x1, y1)):
        rect('tap', bx0, by0, bx1, by1)
        rect('psdm', bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        cx0, cy0, cx1, cy1 = bx0 + 0.085, by0 + 0.085, bx1 - 0.085, by1 - 0.085
        rect('li', cx0, cy0, cx1, cy1, 'VSSA')
        cuts('licon', cx0 + 0.1, cy0, cx1 - 0.1, cy1) if bx1 - bx0 > by1 - by0 else \
            cuts('licon', cx0, cy0 + 0.6, cx1, cy1 - 0.6)    # clear of the corners' cuts



def vstack(x, y, lo, hi, net):
    via(x - 0.1, y - 0.1, x + 0.1, y + 0.1, lo, hi, net, wired=True)



def check_shorts():
    """Same-layer wiring of different nets closer than the layer's spacing: a bug here."""
    space = {'li': 0.17, 'm1': 0.14, 'm2': 0.14, 'm3': 0.3, 'm4': 0.3, 'm5': 1.6}
    grid = {}
    bad = 0
    for i, (lay, b, net) in enumerate(WIRES):
        for gx in range(int(b[0] // 5) - 1, int(b[2] // 5) + 2):
            for gy in range(int(b[1] // 5) - 1, int(b[3] // 5) + 2):
                grid.setdefault((lay, gx, gy), []).append(i)
    seen = set()
    for key, idx in grid.items():
        sp = space[key[0]]
        for a in range(len(idx)):
            for c in range(a + 1, len(idx)):
                i, j = idx[a], idx[c]
                if (i, j) in seen:
                    continue
                seen.add((i, j))
                (la, ba, na), (lb, bb, nb) = WIRES[i], WIRES[j]
                if na == nb:
                    continue
                dx = max(ba[0] - bb[2], bb[0] - ba[2])
                dy = max(ba[1] - bb[3], bb[1] - ba[3])
                if max(dx, dy) < sp - 1e-6:
                    bad += 1
                    if bad <= 40:
                        print('short?', la, na, ba, nb, bb)
    return bad


def write(path):
    """Run the short check, then write the GDS; a possible short is an error."""
    n = check_shorts()
    if n:
        print(n, 'possible shorts')
        sys.exit(1)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    LIB.write_gds(path)
