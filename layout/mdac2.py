#!/usr/bin/env python3
"""sulpipe_mdac2 layout: stage-2 MDAC and its opamp sulpipe_ota2 (SKY130, gdstk).

Writes build/gds/sulpipe_mdac2.gds, top cell sulpipe_mdac2, flat. Stage 1's floor plan
(layout/mdac1.py) at stage 2's sizes; layout/mdac3.py draws stages 3 to 5 with the same
functions and its own sizes (the STAGE tables below and in that script).
Floor plan (x = 0 is the mirror axis: P half left, N half right):
  top     clock and reference tracks (met4), the ports enter here
          transmission-gate switches, nfet under pfet, the nfet tops aligned so that the supply
          and column buses of every gate share their heights
          bottom-plate tracks (met4)
  middle  MIM array: 2 x 4 common-centroid core (each of Cs_P, Cf_P, Cs_N, Cf_N twice, once in
          each row, its centroid at the array's centre) in a ring of 16 dummies, plates tied
  bottom  opamp: input pair ABBA on the axis, loads, second stage, CMFB, Miller caps at the sides
Layers as stage 1: met2 device buses and bottom-plate lines under the array, met3 vertical and
met4 horizontal wiring, met4/met5 for the summing nodes over the array, a VSSA met3 mesh in every
gap of the array and a VSSA met4 line between SP and SN. Every switching net and its complement
run as a pair: the clock tracks far from the summing nodes, PSE/PSEB mirrored about the axis with
a VSSA line between each of them and its summing node (design review R5-5).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import *  # noqa: E402,F401,F403  rect, via, mos, block, tgate, mim, res_chain, ...

P = 10.0                                   # unit pitch: 5 um capm + 5 um gap everywhere
CAPW = 5.0
# groups: top plate (summing node) and bottom plate of Cs_P (A), Cf_P (B), Cs_N (C), Cf_N (D)
GROUP = {'A': ('SP', 'BSP'), 'B': ('SP', 'BFP'), 'C': ('SN', 'BSN'), 'D': ('SN', 'BFN')}

# ---------------------------------------------------------------- stage 2's sizes
STAGE = dict(
    name='sulpipe_mdac2',
    # rows top to bottom; mirroring about x = 0 swaps A<->C and B<->D, so both halves match;
    # A at (0,0),(1,3), B at (0,1),(1,2), ...: every centroid at the array's centre
    core=[['A', 'B', 'D', 'C'],
          ['C', 'D', 'B', 'A']],
    # top switches from the axis outwards, P side: (name, fingers, Wn, Wp a finger, bottom
    # plate, signal, nfet gate, pfet gate); sizes of spice/sulpipe_mdac2.spice
    sw=[('DZ', 2, 4.0, 8.0, 'BS', 'VCM', 'DZ', 'DZB'),        # 8/16: 2 x 4/8
        ('DN', 2, 4.0, 8.0, 'BS', 'DN', 'DN', 'DNB'),         # to VREFN (P) / VREFP (N)
        ('DP', 2, 4.0, 8.0, 'BS', 'DP', 'DP', 'DPB'),         # to VREFP (P) / VREFN (N)
        ('SS', 2, 2.5, 5.0, 'BS', 'VIN', 'PS', 'PSB'),        # 5/10: 2 x 2.5/5
        ('SF', 2, 2.5, 5.0, 'BF', 'VIN', 'PS', 'PSB'),
        ('A', 2, 4.0, 8.0, 'BF', 'VOUT', 'PA', 'PAB')],       # 8/16: 2 x 4/8
    ep=(1.5, 3.0),           # EP/EN (SP, SN to VCM): 3/6 as 2 fingers of 1.5/3
    rst=(1.0, 2.0),          # output reset 2/4 as 2 fingers of 1/2
    rx=1.0,                  # X1-X2 reset 1/1
    xs=44.5,                 # the side lines' inner edge (clear of the switch row and the Miller caps)
    op=dict(
        pair_w=12.0,         # input pair: A B B A finger pairs of W 12 = 4 fingers of 12 a side (48)
        pairs='ABBA',
        n5=2,                # M5/M6: 2 fingers of W 4 (8), 40 uA
        w5=4.0,
        nt=4,                # tail: 4 VBN units
        n7=4,                # M7/M8: 4 VBP units (40 uA, for the 0.35 pF budget of stage 3's input)
        # loads: M3 (X1, VBP) M4C (X2, CMFB) M3C (X1, CMFB) M4 (X2, VBP): each pair mirrored,
        # two shorted dummies at each end
        load=(['VDDA', 'VDDA', 'VBP', 'CMFB', 'CMFB', 'VBP', 'VDDA', 'VDDA'],
              ['VDDA', 'VDDA', 'VDDA', 'X1', 'VDDA', 'X2', 'VDDA', 'VDDA', 'VDDA']),
        cc=14.0,             # Miller 14 x 14
        cs=4.0,              # CMFB sense 4 x 4
        rz=22.0,             # nulling resistor l (w 1.41), one straight segment
        rdg=(17.0, 1),       # degeneration: l of a segment, segments
        # met3 drop x (magnitudes, mirrored) of each bus, chosen inside its device and clear of
        # the other verticals: pair X, MT VSSA, pair/MT TAIL, pair VSSA, dummies' TAIL gate,
        # load X, load VBP, load dummies' VDDA, M5 X, M5 VSSA, M5 out, M7 VBP, M7 VDDA, M7 out
        x=dict(px=1.5, mtv=2.6, tail=3.4, pv=4.6, gtail=5.6, lx=5.8, lvbp=4.0, lvdd=4.8,
               m5x=9.5, m5v=11.0, m5o=12.1, m7b=12.6, m7v=15.9, m7o=14.5),
    ),
)


def cell_xy(st, r, c):
    nr, nc = len(st['core']), len(st['core'][0])
    return (c - (nc - 1) / 2) * P, ((nr - 1) / 2 - r) * P


def dims(st):
    """Half width and half height of the array (mesh lines at the rim)."""
    nr, nc = len(st['core']), len(st['core'][0])
    return (nc + 2) * P / 2, (nr + 2) * P / 2


# ---------------------------------------------------------------- the MIM array
def draw_array(st):
    core = st['core']
    nr, nc = len(core), len(core[0])
    hx, hy = dims(st)
    # VSSA met3 mesh in every gap (1.34 clear of each capm), over the bottom-plate lines
    mw = P - CAPW - 2 * 1.34
    for k in range(nc + 3):
        vwire('m3', -hx + k * P, -hy - mw / 2, hy + mw / 2, mw, 'VSSA')
    for k in range(nr + 3):
        hwire('m3', -hy + k * P, -hx - mw / 2, hx + mw / 2, mw, 'VSSA')
    lines = {}                                 # bottom-plate met2 lines: (x, y_bottom, net)
    for r in range(-1, nr + 1):
        for c in range(-1, nc + 1):
            cx, cy = cell_xy(st, r, c)
            inner = 0 <= r < nr and 0 <= c < nc
            tn, bn = GROUP[core[r][c]] if inner else ('VSSA', 'VSSA')
            x0, y0, x1, y1 = mim(cx, cy, CAPW, CAPW, tn, bn)
            if not inner:
                # dummy: plate up to the mesh; met4 top plate out to the mesh by a via3
                rect('m3', cx - 0.4, y1, cx + 0.4, cy + P / 2, 'VSSA')
                rect('m4', cx - 0.4, y1, cx + 0.4, cy + P / 2 + 0.4, 'VSSA')
                via(cx - 0.2, cy + P / 2 - 0.1, cx + 0.2, cy + P / 2 + 0.3, 'm3', 'm4', 'VSSA')
                continue
            # bottom-plate line in the gap beside the column, away from the axis; the line of
            # row 0 nearest the column, so that no stub crosses another line
            left = c < nc // 2
            gx = cx - P / 2 if left else cx + P / 2
            side = 1 if left else -1
            lx = gx + side * (0.87 - 0.58 * r)
            vy = y1 + 0.4
            via(cx - side * 2.2 - 0.1, vy - 0.1, cx - side * 2.2 + 0.1, vy + 0.1, 'm2', 'm3', bn)
            hwire('m2', vy, min(lx, cx - side * 2.2) - 0.15, max(lx, cx - side * 2.2) + 0.15, 0.3, bn)
            lines[(r, c)] = (lx, vy, bn)
    for (r, c), (lx, vy, bn) in lines.items():
        vwire('m2', lx, vy - 0.15, hy + 4.0, 0.3, bn)
    return lines


def route_array(st, lines, L):
    core = st['core']
    nr, nc = len(core), len(core[0])
    hx, hy = dims(st)
    # bottom-plate lines (met2, from under the array) up to their tracks
    for (r, c), (lx, vy, bn) in lines.items():
        vwire('m2', lx, hy + 3.9, L['BPY'][bn] + 0.15, 0.3, bn)
        vstack(lx, L['BPY'][bn], 'm2', 'm4', bn)
    for n, y in L['BPY'].items():
        trk(n, y, -L['swx'], L['swx'])
    # summing nodes: met4 trunks in the centre gap, a VSSA shield between them
    ytop = cell_xy(st, 0, 0)[1] + CAPW / 2
    for n, x in (('SP', -1.4), ('SN', 1.4)):
        vwire('m4', x, L['ybot'][n] - 0.3, ytop, 1.4, n)
    vwire('m4', 0.0, L['ybot']['SP'] + 1.0, hy - P / 2 + 0.5, 0.6, 'VSSA')
    rect('m4', -2.5, hy - P / 2 - 0.5, 2.5, hy - P / 2 + 0.5, 'VSSA')   # shield to the top dummies
    half = nc // 2
    xin, xout = CAPW / 2, (half - 0.5) * P + CAPW / 2
    for r in range(nr):
        cy = cell_xy(st, r, 0)[1]
        for s, cs in ((-1, core[r][0]), (1, core[r][nc - 1])):
            net = GROUP[cs][0]
            own = (net == 'SP') == (s < 0)                   # block beside its own trunk
            a = 1.4 if own else xin
            rect('m4', s * a, cy - CAPW / 2, s * xout, cy + CAPW / 2, net)
        if GROUP[core[r][0]][0] == 'SN':
            # met5 bridges over the shield: SP to its right block, SN to its left block
            # (the block's via4 sits over the gap between its two units, not over a capm)
            for n, xt, xc, dy in (('SP', -1.4, P, 1.9), ('SN', 1.4, -P, -1.9)):
                vstack(xt, cy + dy, 'm4', 'm5', n)
                vstack(xc, cy + dy, 'm4', 'm5', n)
                rect('m5', min(xt, xc) - 1.0, cy + dy - 0.8, max(xt, xc) + 1.0, cy + dy + 0.8, n)


# ---------------------------------------------------------------- switches over the array
def tg_width(nf):
    return 1.84 + nf * 0.71


SIG = {'P': {'VIN': 'VINP', 'VOUT': 'VOUTP', 'DN': 'VREFN', 'DP': 'VREFP', 'VCM': 'VCM'},
       'N': {'VIN': 'VINN', 'VOUT': 'VOUTN', 'DN': 'VREFP', 'DP': 'VREFN', 'VCM': 'VCM'}}


def draw_switches(st, L):
    out = {}
    for s, h in ((-1, 'P'), (1, 'N')):
        edge = 1.0
        for name, nf, wn, wp, bp, sig, gn, gp in st['sw']:
            w = tg_width(nf)
            x0 = -edge - w if s < 0 else edge
            bpn, sgn = bp + h, SIG[h][sig]
            cols = [bpn if j % 2 == 0 else sgn for j in range(nf + 1)]
            buses, x1 = tgate(x0, L['YN'] - wn, wn, wp, cols, gn, gp, plvt=True)
            out[name + h] = dict(x0=x0, x1=x1, buses=buses, bp=bpn, sig=sgn, key=sig, gn=gn, gp=gp)
            edge += w + 2.0
    return out


def route_switches(st, SW, L):
    XS, T, D = L['xs'], L['TOPY'], L['DOWN']
    for n, y in T.items():
        if n in ('VIN', 'VOUT'):
            trk(n + 'P', y, -(XS + 6.2), -0.5)
            trk(n + 'N', y, 0.5, XS + 6.2)
        else:
            trk(n, y, -(XS + 6.2), XS + 6.2)
    for t in SW.values():
        x0, x1, b = t['x0'], t['x1'], t['buses']
        # slots counted from the gate's outer edge, so that the N half mirrors the P half
        at = (lambda o: x0 + o) if x0 < 0 else (lambda o: x1 - o)
        far = (lambda o: x1 - o) if x0 < 0 else (lambda o: x0 + o)
        key = t['key'] if t['key'] in ('VIN', 'VOUT') else t['sig']
        drop(b[t['gn']], at(0.45), T[t['gn']], t['gn'])
        drop(b[t['gp']], at(1.15), T[t['gp']], t['gp'])
        drop(b[t['sig']], at(1.85), T[key], t['sig'])
        drop(b[t['bp']], at(2.55), L['BPY'][t['bp']], t['bp'])
        if x1 - x0 > 7:
            drop(b[t['sig']], far(1.15), T[key], t['sig'])
            drop(b[t['bp']], far(0.45), L['BPY'][t['bp']], t['bp'])
    # the switch row's supply rails run through every gate, out to the side lines
    any_sw = next(iter(SW.values()))['buses']
    vy, vd = ym(any_sw['VSSA']), ym(any_sw['VDDA'])
    for s in (-1, 1):
        hwire('m2', vy, 0, s * (XS + 1.0), 0.3, 'VSSA')
        hwire('m2', vd, 0, s * (XS + 0.2), 0.3, 'VDDA')
        vstack(s * -D['VSSA'], vy, 'm2', 'm3', 'VSSA')
        vstack(s * -D['VDDA'], vd, 'm2', 'm3', 'VDDA')
    # the array's met3 mesh (and through it the dummies and the trunks' shield) to the VSSA
    # side lines, on met4 over the VDDA line
    hx, hy = dims(st)
    for s in (-1, 1):
        for y in L['mesh_ties']:
            vstack(s * hx, y, 'm3', 'm4', 'VSSA')
            trk('VSSA', y, s * hx, s * -D['VSSA'])
            vstack(s * -D['VSSA'], y, 'm3', 'm4', 'VSSA')
    # side lines from the top tracks down to the opamp
    for n, x in D.items():
        for s in (-1, 1):
            net = ('VOUTP' if s < 0 else 'VOUTN') if n == 'VOUT' else n
            m3v(s * -x, T[n], L['YBOT'], net)
            vstack(s * -x, T[n], 'm3', 'm4', net)


# ---------------------------------------------------------------- opamp and its switches
def draw_opamp(st, L):
    o, x = st['op'], st['op']['x']
    Y = L['Y']
    d = {}
    # SP/SN to VCM while sampling (PSE), beside the axis; buses run 1.2 um past the gate for
    # the drops of its six nets
    wn, wp = st['ep']
    for name, s, net in (('EP', -1, 'SP'), ('EN', 1, 'SN')):
        w = tg_width(2)
        x0 = -4.0 - w if s < 0 else 4.0
        d[name] = tgate(x0, Y(-55.0), wn, wp, [net, 'VCM', net], 'PSE', 'PSEB', ext=1.2, plvt=True)[0]
        d[name + '_x'] = (x0, x0 + w)
    # bottom row: output reset (PS) on the axis, second-stage resets X1-X2, X1-OUTP, X2-OUTN;
    # buses run 1.5 um past each gate
    rn, rp = st['rst']
    for name, x0, wn, wp, cols in (('RST', -1.63, rn, rp, ['VOUTP', 'VOUTN', 'VOUTP']),
                                   ('RO1', -14.0, 1.0, 1.0, ['X1', 'VOUTP']),
                                   ('RX', 10.5, st['rx'], st['rx'], ['X1', 'X2']),
                                   ('RO2', 18.0, 1.0, 1.0, ['X2', 'VOUTN'])):
        # the output reset is a signal switch (lvt pfet); the opamp's own resets keep pfet_01v8
        d[name] = tgate(x0, Y(-160.0), wn, wp, cols, 'PS', 'PSB', ext=1.5, plvt=(name == 'RST'))[0]
        d[name + '_x'] = (x0, x0 + tg_width(len(cols) - 1))
    # input pair: finger pairs (A = XM1, gate SN; B = XM2, gate SP) on one tail, two shorted
    # dummy fingers at each end; gates face the array
    cols, gates = ['TAIL'] * 3, ['TAIL'] * 2
    for p in o['pairs']:
        cols += ['X1' if p == 'A' else 'X2', 'TAIL']
        gates += ['SN', 'SN'] if p == 'A' else ['SP', 'SP']
    cols += ['TAIL', 'TAIL']
    gates += ['TAIL', 'TAIL']
    wpair = 1.84 + len(gates) * 0.86
    d['M12'] = block('n', -wpair / 2, Y(-75.0), o['pair_w'], 0.5, gates, cols,
                     ['TAIL', 'X1', 'X2', 'VSSA'], ['SN', 'TAIL', 'SP'], gate_side='up')[0]
    d['M12_x'] = (-wpair / 2, wpair / 2)
    # second stage nfets M5 / M6: fingers of W w5 L 0.5
    w5 = 1.84 + o['n5'] * 0.86
    for name, s, out, xn in (('M5', -1, 'VOUTP', 'X1'), ('M6', 1, 'VOUTN', 'X2')):
        x0 = -wpair / 2 - 3.0 - w5 if s < 0 else wpair / 2 + 3.0
        cols = ['VSSA' if j % 2 == 0 else out for j in range(o['n5'] + 1)]
        d[name] = block('n', x0, Y(-75.0), o['w5'], 0.5, [xn] * o['n5'], cols, [out, 'VSSA'], [xn],
                        gate_side='up')[0]
    # tail MT: VBN units (W 4 L 1) on the axis
    w = 1.84 + o['nt'] * 1.36
    cols = ['VSSA' if j % 2 == 0 else 'TAIL' for j in range(o['nt'] + 1)]
    d['MT'] = block('n', -w / 2, Y(-92.0), 4.0, 1.0, ['VBN'] * o['nt'], cols, ['TAIL', 'VSSA'],
                    ['VBN'], gate_side='up')[0]
    # CMFB pairs, each stacked on its tail in one diffusion: M9 over MT9, M10 over MT10
    for name, s, dn, sn, gin in (('CM9', -1, 'CMFB', 'S9', 'VCMS'), ('CM10', 1, 'CMR', 'S10', 'VCM')):
        w = 1.84 + 2 * 1.36
        x0 = -9.0 - w if s < 0 else 9.0
        d[name] = block('n', x0, Y(-92.0), 4.0, 1.0, [gin, 'VBN'], [dn, sn, 'VSSA'], [dn, sn, 'VSSA'],
                        [gin, 'VBN'], gate_side='up')[0]
    # pfet loads and CMFB mirrors, 8 um fingers, L 1, as the VBP unit
    gates, cols = o['load']
    wl = 1.84 + len(gates) * 1.36
    gb = [g for g in ('VDDA', 'CMFB', 'VBP') if g in gates]      # nearest the diffusion first
    d['LOAD'] = block('p', -wl / 2, Y(-110.0), 8.0, 1.0, gates, cols, ['X1', 'X2', 'VDDA'], gb,
                      gate_side='up')[0]
    d['LOAD_x'] = (-wl / 2, wl / 2)
    # second-stage sources M7 / M8: VBP units
    w7 = 1.84 + o['n7'] * 1.36
    for name, s, out in (('M7', -1, 'VOUTP'), ('M8', 1, 'VOUTN')):
        x0 = -wl / 2 - 3.0 - w7 if s < 0 else wl / 2 + 3.0
        cols = ['VDDA' if j % 2 == 0 else out for j in range(o['n7'] + 1)]
        d[name] = block('p', x0, Y(-110.0), 8.0, 1.0, ['VBP'] * o['n7'], cols, [out, 'VDDA'], ['VBP'],
                        gate_side='up')[0]
    # CMFB diodes M11 (CMFB) and M12 (CMR) on one shared VDDA column
    w = 1.84 + 2 * 1.36
    d['DIO'] = block('p', -w / 2, Y(-126.0), 8.0, 1.0, ['CMFB', 'CMR'], ['CMFB', 'VDDA', 'CMR'],
                     ['CMFB', 'CMR', 'VDDA'], ['CMFB', 'CMR'], gate_side='up')[0]
    return d


def draw_passives(st, L):
    o, Y = st['op'], L['Y']
    d = {}
    RW, OL = L['rw'], L['OL']
    # Miller caps (top plate Z1/Z2, bottom OUTP/OUTN) beside their own half, their top edge
    # under the output line; the bottom plate reaches 1.2 um past the capm for a via3
    cc = o['cc']
    for name, s, z, out in (('CC1', -1, 'Z1', 'VOUTP'), ('CC2', 1, 'Z2', 'VOUTN')):
        d[name] = mim(s * L['xcc'], OL - 0.9 - cc / 2, cc, cc, z, out, ext=1.2)
    # CMFB sense caps (top OUTP/OUTN, bottom VCMS)
    for name, s, out in (('CS1', -1, 'VOUTP'), ('CS2', 1, 'VOUTN')):
        d[name] = mim(s * L['xcs'], Y(-100.0), o['cs'], o['cs'], out, 'VCMS', via2_side='down')
    # nulling resistors: res_high_po w 1.41, the lower head inside the Miller cap's height
    for name, s in (('RZ1', -1), ('RZ2', 1)):
        d[name] = res_chain(s * (RW + 4.5) - 0.705, OL - 0.9 - cc + 2.5, 1.41, o['rz'], 1, None, None)
    # CMFB sense resistors: w 0.35 l 400 as 10 straight segments of l 40 in series
    for name, s in (('RS1', -1), ('RS2', 1)):
        x0 = -(L['xr'] + 11.15) if s < 0 else L['xr']
        d[name] = res_chain(x0, Y(-120.0), 0.35, 40.0, 10, None, None)
    # CMFB degeneration, inside the guard ring on the N side
    lr, nr = o['rdg']
    d['RDG'] = res_chain(16.0, Y(-93.0), 0.35, lr, nr, None, None)
    return d


# ---------------------------------------------------------------- wiring
# The wiring helpers are stage 1's own (ym, m3v, trk, drop, link); importing layout/mdac1.py
# opens its cell, which build() replaces with this stage's.
from mdac1 import ym, m3v, trk, drop, link  # noqa: E402


def route_opamp(st, OP, PSV, L):
    o, x = st['op'], st['op']['x']
    Y, XS, RW, OL = L['Y'], L['xs'], L['rw'], L['OL']
    DOWN = L['DOWN']

    def side(n, s):
        return ('VOUTP' if s < 0 else 'VOUTN') if n == 'VOUT' else n

    def tap_down(n, y, s):
        vstack(s * -DOWN[n], y, 'm3', 'm4', side(n, s))

    # --- EP / EN row: tracks over it, each half on its own side of the trunks
    T = {'PSEB': Y(-38.0), 'VDDA': Y(-39.2), 'VCM': Y(-40.4), 'VSSA': Y(-52.4), 'PSE': Y(-53.6)}
    for n, y in T.items():
        for s in (-1, 1):
            trk(n, y, s * (XS + 6.0), s * 3.5)
            tap_down(n, y, s)
    for name, s, sn in (('EP', -1, 'SP'), ('EN', 1, 'SN')):
        b = OP[name]
        x0, x1 = OP[name + '_x']
        pos = (lambda k: x0 - 0.75 + 0.7 * k) if s < 0 else (lambda k: x1 + 0.75 - 0.7 * k)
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
        rect('m4', s * 3.1, Y(-57.0), s * 2.5, Y(-35.0), 'VSSA')
        trk('VSSA', T['VSSA'], s * 3.5, s * 2.8)
    # VSSA met2 shield between the PSE gate buses and the input pair's gate buses under them: SP's
    # bus is the nearer of the two, and without it PSE coupled 0.072 fF more onto SP than onto SN in
    # stage 2 (a constant ~0.3 mV in what the stage samples); tied to the met4 shields above
    ysh = (ym(OP['EP']['PSE']) + ym(OP['M12']['SP'])) / 2
    xsh = max(abs(OP['EP']['PSE'][0]), abs(OP['EN']['PSE'][2]))
    hwire('m2', ysh, -xsh, xsh, 0.4, 'VSSA')
    for s in (-1, 1):
        vstack(s * 2.8, ysh, 'm2', 'm4', 'VSSA')
        rect('m4', s * 3.1, ysh - 0.3, s * 2.5, Y(-57.0), 'VSSA')
    # --- summing nodes onto the input pair's gate buses
    M = OP['M12']
    vstack(-1.4, ym(M['SP']), 'm2', 'm4', 'SP')
    vstack(1.4, ym(M['SN']), 'm2', 'm4', 'SN')
    # --- tail: pair's tail bus to MT, and the dummies' gate bus to the tail
    for s in (-1, 1):
        link(M['TAIL'], OP['MT']['TAIL'], s * x['tail'], 'TAIL')
        link(M['gTAIL'], M['TAIL'], s * x['gtail'], 'TAIL')
    # --- band under the first nfet row
    C = {'VSSA': Y(-78.2), 'X': Y(-79.4), 'VBN': Y(-81.8), 'S9': Y(-84.2)}
    xcv = max(x['m5v'], 11.0) + 0.4
    trk('VSSA', C['VSSA'], -xcv, xcv)
    trk('X1', C['X'], -(RW + 4.9), -(x['px'] - 0.3))
    trk('X2', C['X'], x['px'] - 0.3, RW + 4.9)
    trk('VBN', C['VBN'], -9.8, 9.8)
    (ga, gb) = PSV['RDG']
    trk('S9', C['S9'], -13.6, gb[0] + 0.3)
    D = {'CM': Y(-94.6), 'VCM': Y(-95.8), 'VBP': Y(-97.0), 'VSSA': Y(-98.2)}
    trk('CMFB', D['CM'], -12.4, -1.2)
    trk('CMR', D['CM'], 1.2, 12.4)
    trk('VCM', D['VCM'], 9.6, XS + 2.8)
    tap_down('VCM', D['VCM'], 1)
    trk('VBP', D['VBP'], -13.4, 13.4)
    trk('VSSA', D['VSSA'], -(XS + 1.2), XS + 1.2)
    for s in (-1, 1):
        tap_down('VSSA', D['VSSA'], s)
    E0 = Y(-112.6)
    trk('VDDA', E0, -(XS + 0.4), XS + 0.4)
    for s in (-1, 1):
        tap_down('VDDA', E0, s)
    F = {'VDDA': Y(-129.0), 'X1': Y(-130.2), 'X2': Y(-131.4), 'VOUTP': Y(-132.6),
         'VOUTN': Y(-133.8), 'PSB': Y(-135.0), 'PS': Y(-162.4), 'VSSA': Y(-163.6)}
    L_ = OP['LOAD']
    for s, xn, out in ((-1, 'X1', 'VOUTP'), (1, 'X2', 'VOUTN')):
        m5 = OP['M5' if s < 0 else 'M6']
        drop(M['VSSA'], s * x['pv'], C['VSSA'], 'VSSA')
        drop(m5['VSSA'], s * x['m5v'], C['VSSA'], 'VSSA')
        drop(M[xn], s * x['px'], C['X'], xn)
        drop(m5[xn], s * x['m5x'], C['X'], xn)
        cm = OP['CM9' if s < 0 else 'CM10']
        drop(OP['MT']['VSSA'], s * x['mtv'], C['VSSA'], 'VSSA')
        drop(cm['VSSA'], s * 11.0, C['VSSA'], 'VSSA')
        vstack(s * 11.0, D['VSSA'], 'm3', 'm4', 'VSSA')
        m3v(s * 11.0, ym(cm['VSSA']), D['VSSA'], 'VSSA')
        drop(cm['VBN'], s * 9.3, C['VBN'], 'VBN')
        dn = 'CMFB' if s < 0 else 'CMR'
        drop(cm[dn], s * 12.0, D['CM'], dn)
        # second-stage pfets
        m7 = OP['M7' if s < 0 else 'M8']
        drop(m7['VBP'], s * x['m7b'], D['VBP'], 'VBP')
        drop(m7['VDDA'], s * x['m7v'], E0, 'VDDA')
        # X1/X2: load bus up to the band, and on down to the bottom row's track; a load
        # narrower than its drop reaches it by its own bus, run out on met2
        lb = L_[xn]
        if x['lx'] + 0.2 > lb[2]:
            hwire('m2', ym(lb), 0, s * (x['lx'] + 0.2), 0.4, xn)
        drop(lb, s * x['lx'], C['X'], xn)
        m3v(s * x['lx'], ym(lb), F[xn], xn)
        vstack(s * x['lx'], F[xn], 'm3', 'm4', xn)
        # Miller branch: X -> RZ (upper head) ; RZ lower head -> CC top plate
        (xa, ya), (xb, yb) = PSV['RZ1' if s < 0 else 'RZ2']
        vstack(xa, yb, 'm1', 'm3', xn)
        m3v(xa, yb, C['X'], xn)
        vstack(xa, C['X'], 'm3', 'm4', xn)
        z = 'Z1' if s < 0 else 'Z2'
        vstack(xa, ya, 'm1', 'm4', z)
        rect('m4', s * (L['xcc'] - o['cc'] / 2), ya - 0.3, xa, ya + 0.3, z)
        # outputs: a met4 line just over the first nfet row
        xo = min(x['m5o'], x['m7o']) - 0.3
        trk(out, OL, s * (L['xr'] + 11.15), s * xo)
        tap_down('VOUT', OL, s)
        drop(m5[out], s * x['m5o'], OL, out)
        drop(m7[out], s * x['m7o'], OL, out)
        vstack(s * L['xcc'], OL + 0.1, 'm3', 'm4', out)          # CC bottom plate
        csx = s * L['xcs']
        rect('m4', csx - 0.3, Y(-100.0) + o['cs'] / 2, csx + 0.3, OL, out)   # CS top plate
        # sense resistors: outer end to the output, inner end to VCMS
        (ra, rb) = PSV['RS1' if s < 0 else 'RS2']
        oe, ie = (ra, rb) if s < 0 else (rb, ra)
        vstack(oe[0], oe[1], 'm1', 'm3', out)
        m3v(oe[0], oe[1], OL, out)
        vstack(oe[0], OL, 'm3', 'm4', out)
        vstack(ie[0], ie[1], 'm1', 'm4', 'VCMS')
        # CS bottom plate (met3, below the capm) down to the VCMS line
        m3v(csx, Y(-100.0) - o['cs'] / 2 - 0.5, ie[1], 'VCMS')
        vstack(csx, ie[1], 'm3', 'm4', 'VCMS')
    trk('VCMS', PSV['RS1'][1][1], PSV['RS1'][1][0] - 0.3, PSV['RS2'][0][0] + 0.3)
    # MT and the CMFB pair's inputs
    drop(OP['MT']['VBN'], 0.0, C['VBN'], 'VBN')
    drop(OP['CM9']['S9'], -13.2, C['S9'], 'S9')
    drop(OP['CM9']['VCMS'], -10.0, PSV['RS1'][1][1], 'VCMS')
    drop(OP['CM10']['VCM'], 10.0, D['VCM'], 'VCM')
    # S10 bus straight on to the degeneration resistor's first head; its last head up to S9
    b = OP['CM10']['S10']
    hwire('m2', ym(b), b[2] - 0.2, ga[0] + 0.2, 0.3, 'S10')
    vstack(ga[0], ym(b), 'm1', 'm2', 'S10')
    vstack(gb[0], gb[1], 'm1', 'm3', 'S9')
    m3v(gb[0], gb[1], C['S9'], 'S9')
    vstack(gb[0], C['S9'], 'm3', 'm4', 'S9')
    # loads (the dummies' gates and the fixed loads' VBP, where the opamp has them), CMFB diodes
    if 'VBP' in L_:
        drop(L_['VBP'], x['lvbp'], D['VBP'], 'VBP')
    if 'gVDDA' in L_:
        drop(L_['gVDDA'], x['lvdd'], E0, 'VDDA', extra=[L_['VDDA']])
    else:
        drop(L_['VDDA'], x['lvdd'], E0, 'VDDA')
    G = OP['DIO']
    drop(G['CMFB'], -1.6, D['CM'], 'CMFB', extra=[G['gCMFB'], L_['CMFB']])
    drop(G['CMR'], 1.6, D['CM'], 'CMR', extra=[G['gCMR']])
    drop(G['VDDA'], 0.7, F['VDDA'], 'VDDA')
    trk('VDDA', F['VDDA'], -(XS + 0.4), XS + 0.4)
    trk('X1', F['X1'], -12.6, 12.6)
    trk('X2', F['X2'], min(8.2, x['lx'] - 0.3), 20.1)
    trk('VOUTP', F['VOUTP'], -(XS + 2.0), 0.45)
    trk('VOUTN', F['VOUTN'], 0.5, XS + 2.0)
    trk('PSB', F['PSB'], -(XS + 4.4), XS + 4.4)
    trk('PS', F['PS'], -(XS + 3.6), XS + 3.6)
    trk('VSSA', F['VSSA'], -(XS + 1.2), XS + 1.2)
    for s in (-1, 1):
        tap_down('VDDA', F['VDDA'], s)
        tap_down('VOUT', F['VOUTP' if s < 0 else 'VOUTN'], s)
        tap_down('PSB', F['PSB'], s)
        tap_down('PS', F['PS'], s)
        tap_down('VSSA', F['VSSA'], s)
    # one ptap guard ring round the opamp's transistors, tied to the VSSA line on both sides
    guard_ring(-RW, Y(-130.0), RW, Y(-58.0))
    for s in (-1, 1):
        vstack(s * (RW - 0.17), D['VSSA'], 'li', 'm4', 'VSSA')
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
    return C, D


def ports(st, L, C, D):
    XS = L['xs']
    for n, y in L['TOPY'].items():
        if n in ('VIN', 'VOUT'):
            label('m4', -(XS - 2.0), y, n + 'P')
            label('m4', XS - 2.0, y, n + 'N')
        else:
            label('m4', XS - 12.0, y, n)
    label('m4', 0.0, C['VBN'], 'VBN')
    label('m4', 0.0, D['VBP'], 'VBP')
    # VBNC and VBPC: ports of the opamp that it does not use; a labelled pad each
    for n, xp in (('VBNC', -L['rw']), ('VBPC', L['rw'])):
        rect('m4', xp - 1.0, L['YBOT'] - 3.0, xp + 1.0, L['YBOT'] - 1.0, n)
        label('m4', xp, L['YBOT'] - 2.0, n)


def plan(st):
    """Heights and widths of the floor plan from the stage's sizes."""
    o = st['op']
    hx, hy = dims(st)
    L = {}
    dy = 30.0 - hy                       # the opamp sits as far under the array as stage 1's
    L['Y'] = lambda v: v + dy
    wn_max = max(s[2] for s in st['sw'])
    wp_max = max(s[3] for s in st['sw'])
    L['YN'] = hy + 14.0 + wn_max         # top of every switch's nfet
    top = L['YN'] + 3.0 + wp_max + 4.0
    L['TOPY'] = {n: top + 1.2 * k for k, n in enumerate(
        ['VSSA', 'VDDA', 'VIN', 'VOUT', 'VREFP', 'VREFN', 'VCM', 'PS', 'PSB', 'PA', 'PAB', 'DP',
         'DPB', 'DN', 'DNB', 'DZ', 'DZB', 'PSE', 'PSEB'])}
    L['BPY'] = {'BSP': hy + 5.2, 'BFP': hy + 6.4, 'BSN': hy + 7.6, 'BFN': hy + 8.8}
    L['swx'] = 1.0 + sum(tg_width(s[1]) + 2.0 for s in st['sw'])
    XS = st['xs']
    L['xs'] = XS
    L['DOWN'] = {n: -(XS + 0.8 * k) for k, n in enumerate(
        ['VDDA', 'VSSA', 'VOUT', 'VCM', 'PS', 'PSB', 'PSE', 'PSEB'])}
    L['YBOT'] = L['Y'](-164.0)
    L['mesh_ties'] = [-hy + k * P for k in range(1, len(st['core']) + 2)]
    # the input pair's gate buses (SN nearest the diffusion): the trunks' feet
    py = L['Y'](-75.0) + o['pair_w']
    L['ybot'] = {'SN': py + 1.0, 'SP': py + 2.2}
    # guard ring round the widest device (M7/M8, M5/M6, the CMFB pairs, the degeneration)
    wl = 1.84 + len(o['load'][0]) * 1.36
    w7 = 1.84 + o['n7'] * 1.36
    lr, nr = o['rdg']
    L['rw'] = max(wl / 2 + 3.0 + w7, 13.56, 16.0 + 0.35 + 1.2 * (nr - 1)) + 2.8
    L['OL'] = L['Y'](-71.1)
    L['xcc'] = L['rw'] + 7.0 + o['cc'] / 2
    L['xcs'] = XS + 11.0
    L['xr'] = L['xcs'] + 5.85
    return L


def build(st, path):
    start(st['name'])
    L = plan(st)
    lines = draw_array(st)
    SW = draw_switches(st, L)
    OP = draw_opamp(st, L)
    PSV = draw_passives(st, L)
    route_array(st, lines, L)
    route_switches(st, SW, L)
    C, D = route_opamp(st, OP, PSV, L)
    ports(st, L, C, D)
    write(path)


if __name__ == '__main__':
    build(STAGE, 'build/gds/sulpipe_mdac2.gds')
