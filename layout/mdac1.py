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
met4/met5 for the summing nodes over the array, which a VSSA met3 mesh in every gap of the
array keeps from the bottom-plate lines (met2) under it; a VSSA met4 line runs between SP and SN.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import *  # noqa: E402,F401,F403  rect, via, mos, block, tgate, mim, res_chain, ...

start('sulpipe_mdac1')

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
            buses, x1 = tgate(x0, TGY, 10.0, 20.0, cols, gn, gp)
            out[name] = dict(x0=x0, x1=x1, buses=buses, bp=bp, sig=sig, gn=gn, gp=gp)
            edge += w + 2.0
    return out


# ---------------------------------------------------------------- opamp and its switches
OY_TG = -55.0      # nfet bottom of the summing-node reset switches EP, EN (under the array)
OY1 = -75.0        # nfet row: input pair, second stage
OY2 = -92.0        # nfet row: tail, CMFB pairs
OY3 = -110.0       # pfet row: loads, second-stage sources, CMFB diodes
OY_B = -160.0      # bottom switch row: output and second-stage resets


def draw_opamp():
    d = {}
    # SP/SN to VCM while sampling (PSE): W 20/40 as 4 fingers of 5/10 um, beside the axis
    for name, s, net in (('EP', -1, 'SP'), ('EN', 1, 'SN')):
        w = tg_width(4)
        x0 = -4.0 - w if s < 0 else 4.0
        d[name] = tgate(x0, OY_TG, 5.0, 10.0, [net, 'VCM', net, 'VCM', net], 'PSE', 'PSEB')[0]
        d[name + '_x'] = (x0, x0 + w)
    # bottom row: output reset (PS, W 10/20 as 2 fingers of 5/10 um) on the axis, second-stage
    # resets X1-X2 (W 2/2), X1-OUTP and X2-OUTN (W 1/1); buses run 1.5 um past each gate
    for name, x0, wn, cols in (('RST', -1.63, 5.0, ['VOUTP', 'VOUTN', 'VOUTP']),
                               ('RO1', -14.0, 1.0, ['X1', 'VOUTP']),
                               ('RX', 10.5, 2.0, ['X1', 'X2']),
                               ('RO2', 18.0, 1.0, ['X2', 'VOUTN'])):
        nf = len(cols) - 1
        d[name] = tgate(x0, OY_B, wn, 2 * wn if name == 'RST' else wn, cols, 'PS', 'PSB',
                        ext=1.5)[0]
        d[name + '_x'] = (x0, x0 + tg_width(nf))

    # input pair: 8 + 8 fingers of W 12 L 0.5 in finger pairs A B B A A B B A (A = XM1, gate SN;
    # B = XM2, gate SP) on one tail, two shorted dummy fingers at each end; gates face the array.
    # 12 um fingers keep the diffusion 17 um long: every finger within 15 um of a tap (LU.2)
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
                     ['SN', 'TAIL', 'SP'], gate_side='up')[0]      # SP and SN each beside the dummies' bus
    d['M12_x'] = (-wpair / 2, wpair / 2)
    # second stage nfets M5 / M6: 4 fingers of W 4 L 0.5
    for name, s, out, x in (('M5', -1, 'VOUTP', 'X1'), ('M6', 1, 'VOUTN', 'X2')):
        w = 1.84 + 4 * 0.86
        x0 = -wpair / 2 - 3.0 - w if s < 0 else wpair / 2 + 3.0
        cols = ['VSSA' if j % 2 == 0 else out for j in range(5)]
        d[name] = block('n', x0, OY1, 4.0, 0.5, [x] * 4, cols, [out, 'VSSA'], [x], gate_side='up')[0]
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
        x0 = -9.0 - w if s < 0 else 9.0
        d[name] = block('n', x0, OY2, 4.0, 1.0, [gin, 'VBN'], [dn, sn, 'VSSA'], [dn, sn, 'VSSA'],
                        [gin, 'VBN'], gate_side='up')[0]
        d[name + '_x'] = (x0, x0 + w)
    # pfet loads M3/M4 with the CMFB mirrors M3C/M4C: X1 and X2 finger pairs in A B B A, two
    # shorted dummies at each end; 8 um fingers, L 1, as the VBP unit. 3 + 1 fingers a side
    # can't be exactly centred: M3 on fingers 2, 8, 9 and M4 on 5, 6, 7 (centroids 6.3 and 6.0
    # of 0..11), M3C on 3 and M4C on 4, beside the axis
    gates = ['VDDA', 'VDDA', 'VBP', 'CMFB', 'CMFB', 'VBP', 'VBP', 'VBP', 'VBP', 'VBP', 'VDDA', 'VDDA']
    cols = ['VDDA', 'VDDA', 'VDDA', 'X1', 'VDDA', 'X2', 'VDDA', 'X2', 'VDDA', 'X1', 'VDDA', 'VDDA',
            'VDDA']
    w = 1.84 + 12 * 1.36
    d['LOAD'] = block('p', -w / 2, OY3, 8.0, 1.0, gates, cols, ['X1', 'X2', 'VDDA'],
                      ['VDDA', 'CMFB', 'VBP'], gate_side='up')[0]
    d['LOAD_x'] = (-w / 2, w / 2)
    # second-stage sources M7 / M8: 8 VBP units
    for name, s, out in (('M7', -1, 'VOUTP'), ('M8', 1, 'VOUTN')):
        w7 = 1.84 + 8 * 1.36
        x0 = -w / 2 - 3.0 - w7 if s < 0 else w / 2 + 3.0
        cols = ['VDDA' if j % 2 == 0 else out for j in range(9)]
        d[name] = block('p', x0, OY3, 8.0, 1.0, ['VBP'] * 8, cols, [out, 'VDDA'], ['VBP'],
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
    # Miller caps 21 x 25.15 (top plate Z1/Z2, bottom OUTP/OUTN) beside their own half: 0.4 from
    # the VSSA band's met4 and 1.2 (bottom plate to met3) from the side lines and the nulling
    # resistor's heads; upper edge where the 20 x 20 caps had it; the bottom plate reaches 1.2 um
    # past the capm for a via3 clear of the top plate's met4
    for name, s, z, out in (('CC1', -1, 'Z1', 'VOUTP'), ('CC2', 1, 'Z2', 'VOUTN')):
        d[name] = mim(s * 49.93, -84.575, 21.0, 25.15, z, out, ext=1.2)
    # neutralisation caps 2.9 x 4.2 (the area of 3.5 x 3.5) over the input pair's gate buses
    # (which cross both alike), 1.34 clear of every other met3 (the PSE drop above, the tail
    # link beside, the X1/X2 drop): top plate SP (SN) on met4 to its trunk; bottom plate X1 (X2)
    # reaching 1.2 below the capm for a via3, then met4 to the X1 (X2) drop of the pair
    for name, s, top, bot in (('CN1', -1, 'SP', 'X1'), ('CN2', 1, 'SN', 'X2')):
        d[name] = mim(s * 6.0, -59.7, 2.9, 4.2, top, bot, via2_side='down', ext=1.2)
    # CMFB sense caps 5 x 5 (top OUTP/OUTN, bottom VCMS)
    for name, s, out in (('CS1', -1, 'VOUTP'), ('CS2', 1, 'VOUTN')):
        d[name] = mim(s * 73.0, -100.0, 5.0, 5.0, out, 'VCMS', via2_side='down')
    # nulling resistors: res_high_po w 1.41 l 5.0 (l is the body, poly under the polyres mark)
    for name, s in (('RZ1', -1), ('RZ2', 1)):
        d[name] = res_chain(s * 37.5 - 0.705, -92.0, 1.41, 5.0, 1, None, None)
    # CMFB sense resistors: w 0.35 l 400 as 10 straight segments of l 40 in series
    for name, s in (('RS1', -1), ('RS2', 1)):
        x0 = -90.0 if s < 0 else 78.85
        d[name] = res_chain(x0, -120.0, 0.35, 40.0, 10, None, None)
    # CMFB degeneration: w 0.35 l 8.6
    d['RDG'] = res_chain(20.0, -93.0, 0.35, 8.6, 1, None, None)
    return d


# ---------------------------------------------------------------- wiring
def ym(b):
    return (b[1] + b[3]) / 2


def m3v(x, ya, yb, net):
    vwire('m3', x, min(ya, yb) - 0.25, max(ya, yb) + 0.25, 0.4, net)


def trk(net, y, x0, x1, lay='m4', w=0.6):
    hwire(lay, y, x0, x1, w, net)


def drop(b, x, yt, net, extra=()):
    """met2 bus b -> met3 vertical at x -> via3 onto the met4 track at yt (extra: more met2
    buses the vertical also lands on)."""
    yb = ym(b)
    vstack(x, yb, 'm2', 'm3', net)
    ys = [yb, yt]
    for e in extra:
        vstack(x, ym(e), 'm2', 'm3', net)
        ys.append(ym(e))
    m3v(x, min(ys), max(ys), net)
    vstack(x, yt, 'm3', 'm4', net)


def link(b1, b2, x, net):
    """two met2 buses joined by a met3 vertical at x."""
    vstack(x, ym(b1), 'm2', 'm3', net)
    vstack(x, ym(b2), 'm2', 'm3', net)
    m3v(x, ym(b1), ym(b2), net)


# top channel: met4 tracks over the switches; the ports enter here, far from the summing nodes
TOPY = {n: 81.0 + 1.2 * k for k, n in enumerate(
    ['VSSA', 'VDDA', 'VIN', 'VOUT', 'VREFP', 'VREFN', 'VCM', 'PS', 'PSB', 'PA', 'PAB', 'DP',
     'DPB', 'DN', 'DNB', 'DZ', 'DZB', 'PSE', 'PSEB'])}
# bottom-plate tracks between the array and the switches
BPY = {'BSP': 35.2, 'BFP': 36.4, 'BSN': 37.6, 'BFN': 38.8}
# lines down each side to the opamp (met3), x on the P side; the N side mirrors them
DOWN = {'VDDA': -62.0, 'VSSA': -62.8, 'VOUT': -63.6, 'VCM': -64.4, 'PS': -65.2, 'PSB': -66.0,
        'PSE': -66.8, 'PSEB': -67.6}
YBOT = -164.0


def route_array(lines):
    # bottom-plate lines (met2, from under the array) up to their tracks
    for (r, c), (lx, vy, bn) in lines.items():
        vwire('m2', lx, 33.9, BPY[bn] + 0.15, 0.3, bn)
        vstack(lx, BPY[bn], 'm2', 'm4', bn)
    for n, y in BPY.items():
        trk(n, y, -58.0, 58.0)
    # summing nodes: met4 trunks in the centre gap, a VSSA shield between them
    trunk = {'SP': -1.4, 'SN': 1.4}
    ybot = {'SP': -60.8, 'SN': -62.0}
    for n, x in trunk.items():
        vwire('m4', x, ybot[n] - 0.3, 17.5, 1.4, n)
    vwire('m4', 0.0, -59.8, 25.5, 0.6, 'VSSA')
    rect('m4', -2.5, 24.5, 2.5, 25.5, 'VSSA')                   # shield to the top dummies
    for r in range(4):
        cy = (1.5 - r) * P
        for half, cs in ((-1, (0, 1)), (1, (2, 3))):
            net = GROUP[CORE[r][cs[0]]][0]
            xa, xb = (-17.5, -2.5) if half < 0 else (2.5, 17.5)
            own = (net == 'SP') == (half < 0)                  # block beside its own trunk
            if own:
                xa, xb = (xa, -1.4) if half < 0 else (1.4, xb)
            rect('m4', xa, cy - 2.5, xb, cy + 2.5, net)
        if r in (1, 3):
            # met5 bridges over the shield: SP to its right block, SN to its left block
            # (the block's via4 sits over the gap between its two units, not over a capm)
            for n, xt, xc, dy in (('SP', -1.4, 10.0, 1.9), ('SN', 1.4, -10.0, -1.9)):
                vstack(xt, cy + dy, 'm4', 'm5', n)
                vstack(xc, cy + dy, 'm4', 'm5', n)
                rect('m5', min(xt, xc) - 1.0, cy + dy - 0.8, max(xt, xc) + 1.0, cy + dy + 0.8, n)


def route_switches(SW):
    for n, y in TOPY.items():
        if n in ('VIN', 'VOUT'):
            trk({'VIN': 'VINP', 'VOUT': 'VOUTP'}[n], y, -68.2, -0.5)
            trk({'VIN': 'VINN', 'VOUT': 'VOUTN'}[n], y, 0.5, 68.2)
        else:
            trk(n, y, -68.2, 68.2)
    for name, t in SW.items():
        x0, x1, b = t['x0'], t['x1'], t['buses']
        # slots counted from the gate's outer edge, so that the N half mirrors the P half
        at = (lambda o: x0 + o) if x0 < 0 else (lambda o: x1 - o)
        far = (lambda o: x1 - o) if x0 < 0 else (lambda o: x0 + o)
        drop(b[t['gn']], at(0.45), TOPY[t['gn']], t['gn'])
        drop(b[t['gp']], at(1.15), TOPY[t['gp']], t['gp'])
        sig = t['sig']
        key = {'VINP': 'VIN', 'VINN': 'VIN', 'VOUTP': 'VOUT', 'VOUTN': 'VOUT'}.get(sig, sig)
        drop(b[sig], at(1.85), TOPY[key], sig)
        drop(b[t['bp']], at(2.55), BPY[t['bp']], t['bp'])
        if x1 - x0 > 10:
            drop(b[sig], far(1.15), TOPY[key], sig)
            drop(b[t['bp']], far(0.45), BPY[t['bp']], t['bp'])
    # the switch row's supply rails run through every gate, out to the side lines
    vy = ym(SW['DZP']['buses']['VSSA'])
    vd = ym(SW['DZP']['buses']['VDDA'])
    for s in (-1, 1):
        hwire('m2', vy, 0, s * 63.0, 0.3, 'VSSA')
        hwire('m2', vd, 0, s * 62.2, 0.3, 'VDDA')
        vstack(s * -DOWN['VSSA'], vy, 'm2', 'm3', 'VSSA')
        vstack(s * -DOWN['VDDA'], vd, 'm2', 'm3', 'VDDA')
    # the array's met3 mesh (and through it the dummies and the trunks' shield) to the VSSA
    # side lines, on met4 over the VDDA line
    for s in (-1, 1):
        for y in (-20.0, 0.0, 20.0):
            vstack(s * 30.0, y, 'm3', 'm4', 'VSSA')
            trk('VSSA', y, s * 30.0, s * -DOWN['VSSA'])
            vstack(s * -DOWN['VSSA'], y, 'm3', 'm4', 'VSSA')
    # side lines from the top tracks down to the opamp
    for n, x in DOWN.items():
        for s in (-1, 1):
            net = ('VOUTP' if s < 0 else 'VOUTN') if n == 'VOUT' else n
            m3v(s * -x, TOPY[n], YBOT, net)
            vstack(s * -x, TOPY[n], 'm3', 'm4', net)


def route_opamp(OP, PSV):
    def side(n, s):
        return ('VOUTP' if s < 0 else 'VOUTN') if n == 'VOUT' else n

    def tap_down(n, y, s):
        vstack(s * -DOWN[n], y, 'm3', 'm4', side(n, s))

    # --- EP / EN row: tracks over it, each half on its own side of the trunks
    T = {'PSEB': -38.0, 'VDDA': -39.2, 'VCM': -40.4, 'VSSA': -52.4, 'PSE': -53.6}
    for n, y in T.items():
        for s in (-1, 1):
            trk(n, y, s * 68.0, s * 3.5)
            tap_down(n, y, s)
    for name, s, sn in (('EP', -1, 'SP'), ('EN', 1, 'SN')):
        b = OP[name]
        x0, x1 = OP[name + '_x']
        pos = (lambda k: x0 + 0.45 + 0.7 * k) if s < 0 else (lambda k: x1 - 0.45 - 0.7 * k)
        drop(b['PSE'], pos(0), T['PSE'], 'PSE')
        drop(b['PSEB'], pos(1), T['PSEB'], 'PSEB')
        drop(b['VSSA'], pos(2), T['VSSA'], 'VSSA')
        drop(b['VCM'], pos(3), T['VCM'], 'VCM')
        drop(b['VDDA'], pos(4), T['VDDA'], 'VDDA')
        xs = pos(5)
        vstack(xs, ym(b[sn]), 'm2', 'm3', sn)
        hwire('m3', ym(b[sn]), xs, s * 1.4, 0.4, sn)
        vstack(s * 1.4, ym(b[sn]), 'm3', 'm4', sn)
    # VSSA shields (met4) between each trunk and the PSE/PSEB gate beside it, tied to the VSSA track
    for s in (-1, 1):
        rect('m4', s * 3.1, -57.0, s * 2.5, -35.0, 'VSSA')
        trk('VSSA', T['VSSA'], s * 3.5, s * 2.8)
    # --- summing nodes onto the input pair's gate buses
    vstack(-1.4, ym(OP['M12']['SP']), 'm2', 'm4', 'SP')
    vstack(1.4, ym(OP['M12']['SN']), 'm2', 'm4', 'SN')
    M = OP['M12']
    # --- neutralisation caps: top plate to its own trunk on met4 (under the trunk shield's end),
    # bottom plate on met3 to the X1 (X2) drop, which runs on up over the pair to meet it
    for s, sn, xn in ((-1, 'SP', 'X1'), (1, 'SN', 'X2')):
        rect('m4', min(s * 4.55, s * 2.1), -60.1, max(s * 4.55, s * 2.1), -59.3, sn)
        vstack(s * 6.0, -62.7, 'm3', 'm4', xn)
        trk(xn, -62.7, s * 6.0, s * 3.0)
        vstack(s * 3.0, -62.7, 'm3', 'm4', xn)
        m3v(s * 3.0, ym(M[xn]), -62.7, xn)
    # --- tail: pair's tail bus to MT, and the dummies' gate bus to the tail
    for s in (-1, 1):
        link(M['TAIL'], OP['MT']['TAIL'], s * 5.5, 'TAIL')
        link(M['gTAIL'], M['TAIL'], s * 9.0, 'TAIL')
    # --- band under the first nfet row
    C = {'VSSA': -78.2, 'X': -79.4, 'VBN': -81.8, 'S9': -84.2}
    trk('VSSA', C['VSSA'], -39.0, 39.0)
    trk('X1', C['X'], -37.9, -2.6)
    trk('X2', C['X'], 2.6, 37.9)
    trk('VBN', C['VBN'], -9.8, 9.8)
    trk('S9', C['S9'], -13.6, 20.5)
    D = {'CM': -94.6, 'VCM': -99.4, 'VBP': -97.0, 'VSSA': -98.2}    # VCM under the taller CC2
    trk('CMFB', D['CM'], -12.4, -1.2)
    trk('CMR', D['CM'], 1.2, 12.4)
    trk('VCM', D['VCM'], 9.6, 64.8)
    tap_down('VCM', D['VCM'], 1)
    trk('VBP', D['VBP'], -13.4, 13.4)
    trk('VSSA', D['VSSA'], -63.2, 63.2)
    for s in (-1, 1):
        tap_down('VSSA', D['VSSA'], s)
    E0 = -112.6
    trk('VDDA', E0, -62.4, 62.4)
    for s in (-1, 1):
        tap_down('VDDA', E0, s)
    for s, xn, out in ((-1, 'X1', 'VOUTP'), (1, 'X2', 'VOUTN')):
        m5 = OP['M5' if s < 0 else 'M6']
        drop(M['VSSA'], s * 7.0, C['VSSA'], 'VSSA')
        drop(m5['VSSA'], s * 16.0, C['VSSA'], 'VSSA')
        drop(M[xn], s * 3.0, C['X'], xn)
        drop(m5[xn], s * 13.0, C['X'], xn)
        cm = OP['CM9' if s < 0 else 'CM10']
        drop(OP['MT']['VSSA'], s * 4.5, C['VSSA'], 'VSSA')
        drop(cm['VSSA'], s * 11.0, C['VSSA'], 'VSSA')
        vstack(s * 11.0, D['VSSA'], 'm3', 'm4', 'VSSA')
        m3v(s * 11.0, ym(cm['VSSA']), D['VSSA'], 'VSSA')
        drop(cm['VBN'], s * 9.3, C['VBN'], 'VBN')
        dn = 'CMFB' if s < 0 else 'CMR'
        drop(cm[dn], s * 12.0, D['CM'], dn)
        # load and second-stage pfets
        L = OP['LOAD']
        m7 = OP['M7' if s < 0 else 'M8']
        drop(m7['VBP'], s * 13.0, D['VBP'], 'VBP')
        drop(m7['VDDA'], s * 20.0, E0, 'VDDA')
        # X1/X2: load bus up to the band, and on down to the bottom row's track
        FX = -130.2 if s < 0 else -131.4
        drop(L[xn], s * 8.5, C['X'], xn)
        m3v(s * 8.5, ym(L[xn]), FX, xn)
        vstack(s * 8.5, FX, 'm3', 'm4', xn)
        # Miller branch: X -> RZ (head above) ; RZ head below -> CC top plate
        rz = PSV['RZ1' if s < 0 else 'RZ2']
        (xa, ya), (xb, yb) = rz
        vstack(xa, yb, 'm1', 'm3', xn)
        m3v(xa, yb, C['X'], xn)
        vstack(xa, C['X'], 'm3', 'm4', xn)
        z = 'Z1' if s < 0 else 'Z2'
        vstack(xa, ya, 'm1', 'm4', z)
        rect('m4', s * 40.0, ya - 0.3, xa, ya + 0.3, z)
        # outputs: a met4 line just over the first nfet row
        OL = -71.1
        trk(out, OL, s * 90.0, s * 16.9)
        tap_down('VOUT', OL, s)
        drop(m5[out], s * 17.2, OL, out)
        drop(m7[out], s * 23.9, OL, out)
        vstack(s * 50.0, -70.7 - 0.3, 'm3', 'm4', out)          # CC bottom plate
        csx = s * 73.0
        rect('m4', csx - 0.3, -97.5, csx + 0.3, OL, out)          # CS top plate
        # sense resistors: outer end to the output, inner end to VCMS
        (ra, rb) = PSV['RS1' if s < 0 else 'RS2']
        oe, ie = (ra, rb) if s < 0 else (rb, ra)
        vstack(oe[0], oe[1], 'm1', 'm3', out)
        m3v(oe[0], oe[1], OL, out)
        vstack(oe[0], OL, 'm3', 'm4', out)
        vstack(ie[0], ie[1], 'm1', 'm4', 'VCMS')
        # CS bottom plate (met3, below the capm) down to the VCMS line
        m3v(csx, -103.0, ie[1], 'VCMS')
        vstack(csx, ie[1], 'm3', 'm4', 'VCMS')
    trk('VCMS', PSV['RS1'][1][1], PSV['RS1'][1][0] - 0.3, PSV['RS2'][0][0] + 0.3)
    # MT and the CMFB pair's inputs
    drop(OP['MT']['VBN'], 0.0, C['VBN'], 'VBN')
    drop(OP['CM9']['S9'], -13.2, C['S9'], 'S9')
    drop(OP['CM9']['VCMS'], -10.0, PSV['RS1'][1][1], 'VCMS')
    drop(OP['CM10']['VCM'], 10.0, D['VCM'], 'VCM')
    # S10 bus straight on to the degeneration resistor's lower head; S9 to its upper head
    (ga, gb) = PSV['RDG']
    b = OP['CM10']['S10']
    hwire('m2', ym(b), b[2] - 0.2, ga[0] + 0.2, 0.3, 'S10')
    vstack(ga[0], ym(b), 'm1', 'm2', 'S10')
    vstack(gb[0], C['S9'], 'm1', 'm4', 'S9')
    # loads, CMFB diodes
    L = OP['LOAD']
    drop(L['VBP'], 4.0, D['VBP'], 'VBP')
    drop(L['gVDDA'], 6.0, E0, 'VDDA', extra=[L['VDDA']])
    G = OP['DIO']
    drop(G['CMFB'], -1.6, D['CM'], 'CMFB', extra=[G['gCMFB'], L['CMFB']])
    drop(G['CMR'], 1.6, D['CM'], 'CMR', extra=[G['gCMR']])
    F = {'VDDA': -129.0, 'X1': -130.2, 'X2': -131.4, 'VOUTP': -132.6, 'VOUTN': -133.8,
         'PSB': -135.0, 'PS': -162.4, 'VSSA': -163.6}
    drop(G['VDDA'], 0.7, F['VDDA'], 'VDDA')
    trk('VDDA', F['VDDA'], -62.4, 62.4)
    trk('X1', F['X1'], -12.6, 12.6)
    trk('X2', F['X2'], 8.2, 20.1)
    trk('VOUTP', F['VOUTP'], -64.0, 0.45)
    trk('VOUTN', F['VOUTN'], 0.5, 64.0)
    trk('PSB', F['PSB'], -66.4, 66.4)
    trk('PS', F['PS'], -65.6, 65.6)
    trk('VSSA', F['VSSA'], -63.2, 63.2)
    for s in (-1, 1):
        tap_down('VDDA', F['VDDA'], s)
        tap_down('VOUT', F['VOUTP' if s < 0 else 'VOUTN'], s)
        tap_down('PSB', F['PSB'], s)
        tap_down('PS', F['PS'], s)
        tap_down('VSSA', F['VSSA'], s)
    # one ptap guard ring round the opamp's transistors, tied to the VSSA line on both sides
    guard_ring(-33.0, -130.0, 33.0, -58.0)
    for s in (-1, 1):
        vstack(s * 32.83, D['VSSA'], 'li', 'm4', 'VSSA')
    trk('VSSA', D['VSSA'], -63.2, 63.2)
    # bottom row of switches
    for name in ('RST', 'RO1', 'RX', 'RO2'):
        b = OP[name]
        x0, x1 = OP[name + '_x']
        x0 -= 1.5
        nets = [n for n in b if n not in ('PS', 'PSB', 'VSSA', 'VDDA')]
        xs = [x0 + 0.45 + 0.7 * k for k in range(7)]
        drop(b['PS'], xs[0], F['PS'], 'PS')
        drop(b['PSB'], xs[1], F['PSB'], 'PSB')
        drop(b['VSSA'], xs[2], F['VSSA'], 'VSSA')
        drop(b['VDDA'], xs[3], F['VDDA'], 'VDDA')
        for k, n in enumerate(nets):
            drop(b[n], xs[4 + k], F[n], n)


def ports():
    for n, y in TOPY.items():
        if n in ('VIN', 'VOUT'):
            label('m4', -60.0, y, n + 'P')
            label('m4', 60.0, y, n + 'N')
        else:
            label('m4', 50.0, y, n)
    label('m4', 0.0, -81.8, 'VBN')
    label('m4', 0.0, -97.0, 'VBP')
    # VBNC and VBPC: ports of the opamp that it does not use; a labelled pad each
    for n, x in (('VBNC', -30.0), ('VBPC', 30.0)):
        rect('m4', x - 1.0, YBOT - 3.0, x + 1.0, YBOT - 1.0, n)
        label('m4', x, YBOT - 2.0, n)


if __name__ == '__main__':
    lines, ytop = draw_array()
    SW = draw_switches()
    OP = draw_opamp()
    PSV = draw_passives()
    route_array(lines)
    route_switches(SW)
    route_opamp(OP, PSV)
    ports()
    write('build/gds/sulpipe_mdac1.gds')
