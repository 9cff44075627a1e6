#!/usr/bin/env python3
"""sulpipe_ladder layout: the threshold ladder and its tap decoupling (SKY130, gdstk).

Writes build/gds/sulpipe_ladder.gds, top cell sulpipe_ladder, flat.
Floor plan (x = 0 is the ladder's centre, the VTMID junction):
  centre  ten res_high_po segments side by side, all vertical, heads below and above: a dummy,
          R1 ... R8 from VREFP to nbot, a dummy; jumpers alternate top and bottom, so the chain is
          mirror-symmetric about x = 0: VTHP and VTHN meet at the top at x = -2 and +2, VTFP, VTMID
          and VTFN at the bottom at x = -4, 0, +4
  above   the VTHP and VTHN decoupling MIMs (32 x 32), mirrored about x = 0
  below   the VTFP, VTMID and VTFN decoupling MIMs, VTMID on the axis
  right   past the MIMs, at the VREFN end: the EN inverters and the end switch XMSB with their
          met4 tracks; EN and its copies stay there, at least 7 um from every tap plate (the
          VTFN plate's corner, behind the VSSA met3 line) and 20 um from the others
Every MIM's bottom plate (met3) is VSSA and joins its neighbours' into one VSSA sheet, which a
met3 line at x = 54.4 takes to the switch corner; the taps run on met4 straight onto their plates.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import *  # noqa: E402,F401,F403

start('sulpipe_ladder')

PR = 2.0            # segment pitch: room for a tap's via stack between two heads
W_R, L_R = 0.35, 6.0
HEAD = 2.16
YB, YT = -HEAD / 2, L_R + HEAD / 2          # head centres, bottom and top
# (bottom-head net, top-head net) of the ten segments, left to right
SEGS = [('VSSA', 'VSSA'),                   # dummy: both heads on VSSA, carries no current
        ('VREFP', 'VTFP_7'), ('VTFP', 'VTFP_7'), ('VTFP', 'VTHP'), ('VTMID', 'VTHP'),
        ('VTMID', 'VTHN'), ('VTFN', 'VTHN'), ('VTFN', 'VTFN_1'), ('nbot', 'VTFN_1'),
        ('VSSA', 'VSSA')]                   # dummy
SX = [(k - 4.5) * PR for k in range(10)]

# MIM centres (capm 32 x 32)
CAP = 32.0
MIMS = {'VTHP': (-18.0, 26.0), 'VTHN': (18.0, 26.0),
        'VTFP': (-36.0, -22.0), 'VTMID': (0.0, -22.0), 'VTFN': (36.0, -22.0)}
XSS = 54.4          # the VSSA met3 line from the MIM sheet to the switch corner, 1.34 clear of the capm

# switch corner: one row of devices, met4 tracks above it
XC = 58.0
YN = 0.0
TRK = {n: 8.0 + 1.2 * k for k, n in enumerate(['VSSA', 'VDDA', 'VREFN', 'nbot', 'ena', 'enb', 'EN'])}
XTR1 = 82.0         # right end of the tracks


def ym(b):
    return (b[1] + b[3]) / 2


def draw_resistors():
    heads = []
    for cx, (nb, nt) in zip(SX, SEGS):
        heads.append(res_seg(cx, 0.0, W_R, L_R, nb, nt))
    res_marks(SX[0] - W_R / 2, -HEAD, SX[-1] + W_R / 2, L_R + HEAD)
    # jumpers: top heads of 1-2, 3-4, 5-6, 7-8; bottom heads of 2-3, 4-5, 6-7
    taps = {}
    for a, b, j in ((1, 2, 1), (3, 4, 1), (5, 6, 1), (7, 8, 1), (2, 3, 0), (4, 5, 0), (6, 7, 0)):
        net = SEGS[a][j]
        (xa, y), (xb, _) = heads[a][j], heads[b][j]
        rect('m1', xa - 0.2, y - 0.5, xb + 0.2, y + 0.5, net)
        taps[net] = ((xa + xb) / 2, y)
    # dummies: bottom head to top head by a met1 strip outside the row, top head to the VSSA
    # plate of the MIM above (met3)
    for k, s in ((0, -1), (9, 1)):
        cx = SX[k]
        xs = cx + s * 0.8
        rect('m1', min(cx, xs) - 0.2, YB - 0.3, max(cx, xs) + 0.2, YB + 0.3, 'VSSA')
        rect('m1', min(cx, xs) - 0.2, YT - 0.3, max(cx, xs) + 0.2, YT + 0.3, 'VSSA')
        vwire('m1', xs, YB - 0.3, YT + 0.3, 0.3, 'VSSA')
        vstack(cx, YT, 'm1', 'm3', 'VSSA')
        vwire('m3', cx, YT - 0.25, MIMS['VTHN'][1] - CAP / 2, 0.5, 'VSSA')
    return heads, taps


def draw_mims():
    plates = {}
    for net, (cx, cy) in MIMS.items():
        side = 'up' if cy > 0 else 'down'
        plates[net] = mim(cx, cy, CAP, CAP, net, 'VSSA', via2_side=side)
    # one VSSA sheet: met3 across the gaps between neighbouring bottom plates
    h = CAP / 2
    rect('m3', -2.0, 26.0 - h, 2.0, 26.0 + h, 'VSSA')
    for x in (-18.0, 18.0):
        rect('m3', x - 2.0, -22.0 - h, x + 2.0, -22.0 + h, 'VSSA')
    # top row to the bottom row and on to the switch corner: a met3 line at XSS
    rect('m3', 18.0 + h, 26.0 + h - 4.0, XSS + 0.7, 26.0 + h, 'VSSA')
    rect('m3', 36.0 + h, -22.0 - h, XSS + 0.7, -22.0 - h + 4.0, 'VSSA')
    vwire('m3', XSS, -22.0 - h, 26.0 + h, 1.4, 'VSSA')
    return plates


def route_taps(taps):
    h = CAP / 2
    # stage thresholds: straight up onto their plates
    for net in ('VTHP', 'VTHN'):
        x, y = taps[net]
        vstack(x, y, 'm1', 'm4', net)
        vwire('m4', x, y - 0.3, MIMS[net][1] - h + 0.5, 0.6, net)
    # flash references: VTMID straight down, VTFP and VTFN out along y = -3.5, then down
    x, y = taps['VTMID']
    vstack(x, y, 'm1', 'm4', 'VTMID')
    vwire('m4', x, y + 0.3, MIMS['VTMID'][1] + h - 0.5, 0.6, 'VTMID')
    for net, s in (('VTFP', -1), ('VTFN', 1)):
        x, y = taps[net]
        xe = MIMS[net][0] - s * (h - 0.5)
        vstack(x, y, 'm1', 'm4', net)
        vwire('m4', x, y + 0.3, -3.5, 0.6, net)
        hwire('m4', -3.5, min(x, xe) - 0.3, max(x, xe) + 0.3, 0.6, net)
        vwire('m4', xe, -3.5, MIMS[net][1] + h - 0.5, 0.6, net)


def draw_switches():
    """EN at VDDD swing -> XMI1 (long pfet, F12) -> enb -> XMI2 -> ena -> XMSB at the VREFN end.
    One row, gates below, buses above, 3 um apart; the end switch nearest the ladder."""
    d = {}
    x = XC
    for name, kind, W, L, gates, cols, cb, gb in (
            # W 6 as 2 fingers of 3: ~100 ohm at tt, sources on VREFN in the middle
            ('MSB', 'n', 3.0, 0.15, ['ena', 'ena'], ['nbot', 'VREFN', 'nbot'], ['nbot', 'VREFN', 'VSSA'], ['ena']),
            ('MI2N', 'n', 0.42, 0.15, ['enb'], ['VSSA', 'ena'], ['ena', 'VSSA'], ['enb']),
            ('MI2P', 'p', 0.84, 0.25, ['enb'], ['VDDA', 'ena'], ['ena', 'VDDA'], ['enb']),
            ('MI1N', 'n', 0.42, 0.15, ['EN'], ['VSSA', 'enb'], ['enb', 'VSSA'], ['EN']),
            ('MI1P', 'p', 0.42, 1.0, ['EN'], ['VDDA', 'enb'], ['enb', 'VDDA'], ['EN'])):
        buses, x1 = block(kind, x, YN, W, L, gates, cols, cb, gb, gate_side='down')
        d[name] = (buses, x, x1)
        x = x1 + 3.0
    return d


def route_switches(d, heads):
    for n, y in TRK.items():
        hwire('m4', y, XSS - 0.7 if n == 'VSSA' else XC - 2.0, XTR1, 0.6, n)
    # every bus of every device down to its track: met3 verticals 0.7 apart from the left edge
    for name, (buses, x0, x1) in d.items():
        k = 0
        for key, b in buses.items():
            net = key[1:] if key.startswith('g') and key[1:] in buses else key
            xv = x0 + 0.45 + 0.7 * k
            if xv > b[2] - 0.2:                    # past the bus: run the bus on to the vertical
                hwire('m2', ym(b), b[2] - 0.2, xv + 0.2, 0.4, net)
            vstack(xv, ym(b), 'm2', 'm3', net)
            vwire('m3', xv, min(ym(b), TRK[net]) - 0.25, max(ym(b), TRK[net]) + 0.25, 0.4, net)
            vstack(xv, TRK[net], 'm3', 'm4', net)
            k += 1
    # nbot from R8's lower head along y = -1.08 (met2) to its track
    xh, yh = heads[8][0]
    vstack(xh, yh, 'm1', 'm2', 'nbot')
    xn = XC - 1.2
    hwire('m2', yh, xh - 0.2, xn + 0.2, 0.4, 'nbot')
    vstack(xn, yh, 'm2', 'm3', 'nbot')
    vwire('m3', xn, yh - 0.25, TRK['nbot'] + 0.25, 0.4, 'nbot')
    vstack(xn, TRK['nbot'], 'm3', 'm4', 'nbot')
    # the VSSA met3 line onto the VSSA track
    vstack(XSS, TRK['VSSA'], 'm3', 'm4', 'VSSA')


def ports(heads):
    # VREFP from R1's lower head out to the left edge (met2)
    xh, yh = heads[1][0]
    vstack(xh, yh, 'm1', 'm2', 'VREFP')
    hwire('m2', yh, -54.0, xh + 0.2, 0.4, 'VREFP')
    label('m2', -53.5, yh, 'VREFP')
    for net, (cx, cy) in MIMS.items():
        label('m4', cx, cy, net)
    for n in ('EN', 'VDDA', 'VSSA', 'VREFN'):
        label('m4', XTR1 - 0.5, TRK[n], n)


if __name__ == '__main__':
    heads, taps = draw_resistors()
    draw_mims()
    route_taps(taps)
    d = draw_switches()
    route_switches(d, heads)
    ports(heads)
    write('build/gds/sulpipe_ladder.gds')
