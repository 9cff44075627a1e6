#!/usr/bin/env python3
"""sulpipe_bias layout: the bias distributor (SKY130, gdstk).

Writes build/gds/sulpipe_bias.gds, top cell sulpipe_bias, flat.
Floor plan: one row of devices, gates up (gate buses over each diffusion, column buses under it),
and two bands of met4 tracks, the lines' band under the row and the switching nets' band over it:
  left    the mirrors, each in one diffusion with a dummy finger at each end: the VBN units
          (XMN1, XMD1, XMD2, XMN2), the FASTCHG feeder XMFN1 (three units), the VBNC diode XMNC1;
          the VBP units (XMPM1, XMPDB, the three units of XMFD1) and the VBPC diode XMPC2.
          Every bus here goes down to the lines' band.
  middle  the line switches (XMSW, XMPK, the pull-downs and pull-ups, XMFN1S, XMFD1S): their
          drains and sources go down to the lines' band, their gates (ena, enb, fc, fcb) up to
          the switching band, the diffusion between the two.
  right   the EN and FASTCHG receivers; every bus goes up to the switching band.
The lines' band (VBN, VBNC, VBP, VBPC, nf1, pfd, IBIAS) spans the left and middle only, under a
VSSA track; the switching band (ena, enb, fcb, fc, fcn, EN, FASTCHG) spans the middle and right
only, over a VDDA track: the two never meet on one layer, and no switching net runs under the row.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from prims import *  # noqa: E402,F401,F403

start('sulpipe_bias')

Y0 = 0.0
LOW = ['VSSA', 'VBN', 'VBNC', 'VBP', 'VBPC', 'nf1', 'pfd', 'IBIAS', 'VDDA']   # top to bottom
HIGH = ['VDDA', 'VSSA', 'ena', 'enb', 'fcb', 'fc', 'fcn', 'EN', 'FASTCHG']    # bottom to top
YLOW = {n: -5.0 - 1.2 * k for k, n in enumerate(LOW)}
YHIGH = {n: 12.5 + 1.2 * k for k, n in enumerate(HIGH)}
GAP = 3.0

# (name, kind, W, L, gates, cols, column buses, gate buses); a finger between two columns of one
# net, its gate on that net too, is a dummy (all its terminals on one net)
MIRRORS = [
    # VBN units, L 1 W 4 a finger as the consumers' tails: dummy, XMN1, XMD1, XMD2, XMN2, dummy
    ('NA', 'n', 4.0, 1.0, ['VBP', 'VBN', 'VBN', 'VBN', 'VBN', 'VBPC'],
     ['VBP', 'VBP', 'VSSA', 'VBN', 'VSSA', 'VBPC', 'VBPC'],
     ['VBP', 'VSSA', 'VBN', 'VBPC'], ['VBP', 'VBN', 'VBPC']),
    # XMFN1, the FASTCHG feeder: three VBN units (W 12) between two dummies
    ('NB', 'n', 4.0, 1.0, ['nf1', 'VBN', 'VBN', 'VBN', 'VSSA'],
     ['nf1', 'nf1', 'VSSA', 'nf1', 'VSSA', 'VSSA'],
     ['nf1', 'VSSA'], ['nf1', 'VBN', 'VSSA']),
    # XMNC1, the VBNC diode (W 1 L 1, a quarter of the unit), a dummy each side
    ('NC', 'n', 1.0, 1.0, ['VBNC', 'VBNC', 'VSSA'], ['VBNC', 'VBNC', 'VSSA', 'VSSA'],
     ['VBNC', 'VSSA'], ['VBNC', 'VSSA']),
    # VBP units, L 1 W 8: dummy, XMPM1 (VBNC feeder), XMPDB (diode), XMFD1 x 3 (on pfd), dummy
    ('PA', 'p', 8.0, 1.0, ['VBNC', 'VBP', 'VBP', 'VBP', 'VBP', 'VBP', 'pfd'],
     ['VBNC', 'VBNC', 'VDDA', 'VBP', 'pfd', 'VBP', 'pfd', 'pfd'],
     ['VBNC', 'VDDA', 'VBP', 'pfd'], ['VBNC', 'VBP', 'pfd']),
    # XMPC2, the VBPC diode (W 2 L 1, a quarter of the unit), a dummy each side
    ('PB', 'p', 2.0, 1.0, ['VBPC', 'VBPC', 'VDDA'], ['VBPC', 'VBPC', 'VDDA', 'VDDA'],
     ['VBPC', 'VDDA'], ['VBPC', 'VDDA']),
]
SWITCHES = [
    ('SW', 'n', 4.0, 0.15, ['ena'], ['IBIAS', 'VBN'], ['IBIAS', 'VBN', 'VSSA'], ['ena']),      # XMSW
    ('PD1', 'n', 1.0, 0.15, ['enb'], ['VBN', 'VSSA'], ['VBN', 'VSSA'], ['enb']),              # XMPD1
    ('PD2', 'n', 1.0, 0.15, ['enb'], ['VBNC', 'VSSA'], ['VBNC', 'VSSA'], ['enb']),            # XMPD2
    ('FN1S', 'n', 2.0, 0.15, ['fc'], ['VBP', 'nf1'], ['VBP', 'nf1', 'VSSA'], ['fc']),         # XMFN1S
    ('PK', 'p', 2.0, 0.25, ['ena'], ['IBIAS', 'VDDA'], ['IBIAS', 'VDDA'], ['ena']),           # XMPK
    ('PU1', 'p', 1.0, 0.25, ['ena'], ['VBP', 'VDDA'], ['VBP', 'VDDA'], ['ena']),              # XMPU1
    ('PU2', 'p', 1.0, 0.25, ['ena'], ['VBPC', 'VDDA'], ['VBPC', 'VDDA'], ['ena']),            # XMPU2
    ('FD1S', 'p', 8.0, 0.25, ['fcb'], ['pfd', 'VDDA'], ['pfd', 'VDDA'], ['fcb']),             # XMFD1S
]
RECEIVERS = [
    ('E1N', 'n', 0.42, 0.15, ['EN'], ['VSSA', 'enb'], ['enb', 'VSSA'], ['EN']),               # XME1N
    ('E1P', 'p', 0.42, 1.0, ['EN'], ['VDDA', 'enb'], ['enb', 'VDDA'], ['EN']),                # XME1P
    ('E2N', 'n', 0.42, 0.15, ['enb'], ['VSSA', 'ena'], ['ena', 'VSSA'], ['enb']),             # XME2N
    ('E2P', 'p', 0.84, 0.25, ['enb'], ['VDDA', 'ena'], ['ena', 'VDDA'], ['enb']),             # XME2P
    ('F1N', 'n', 0.84, 0.15, ['FASTCHG'], ['fcb', 'fcn'], ['fcb', 'fcn', 'VSSA'], ['FASTCHG']),  # XMF1N
    ('F2N', 'n', 0.84, 0.15, ['ena'], ['fcn', 'VSSA'], ['fcn', 'VSSA'], ['ena']),             # XMF2N
    ('F1P', 'p', 0.42, 1.0, ['FASTCHG'], ['VDDA', 'fcb'], ['fcb', 'VDDA'], ['FASTCHG']),      # XMF1P
    ('F2P', 'p', 0.42, 0.25, ['ena'], ['VDDA', 'fcb'], ['fcb', 'VDDA'], ['ena']),             # XMF2P
    ('F3N', 'n', 0.42, 0.15, ['fcb'], ['VSSA', 'fc'], ['fc', 'VSSA'], ['fcb']),               # XMF3N
    ('F3P', 'p', 0.84, 0.25, ['fcb'], ['VDDA', 'fc'], ['fc', 'VDDA'], ['fcb']),               # XMF3P
]


def ym(b):
    return (b[1] + b[3]) / 2


def place(groups):
    """Every group's blocks left to right, GAP apart, 8 um between groups."""
    d, spans = {}, []
    x = 0.0
    for group in groups:
        gx0 = x
        for name, kind, W, L, gates, cols, cb, gb in group:
            buses, x1 = block(kind, x, Y0, W, L, gates, cols, cb, gb, gate_side='up')
            d[name] = (buses, x, x1)
            x = x1 + GAP
        spans.append((gx0, x - GAP))
        x += 8.0 - GAP
    return d, spans


def drops(d, names, band):
    """Each bus of each block down (or up) to its track: met3 verticals 0.7 apart."""
    for name in names:
        buses, x0, x1 = d[name]
        for k, (key, b) in enumerate(buses.items()):
            net = key[1:] if key.startswith('g') and key[1:] in buses else key
            yt = band(net)
            xv = x0 + 0.45 + 0.7 * k
            if xv > b[2] - 0.2:                    # past the bus: run the bus on to the vertical
                hwire('m2', ym(b), b[2] - 0.2, xv + 0.2, 0.4, net)
            vstack(xv, ym(b), 'm2', 'm3', net)
            vwire('m3', xv, min(ym(b), yt) - 0.25, max(ym(b), yt) + 0.25, 0.4, net)
            vstack(xv, yt, 'm3', 'm4', net)


if __name__ == '__main__':
    d, spans = place([MIRRORS, SWITCHES, RECEIVERS])
    (m0, m1), (s0, s1), (r0, r1) = spans
    xl0, xl1 = m0 - 4.0, s1 + 1.0                  # the lines' band: mirrors and switches
    xh0, xh1 = s0 - 3.5, r1 + 4.0                  # the switching band: switches and receivers
    for n, y in YLOW.items():
        hwire('m4', y, xl0, xl1, 0.6, n)
    for n, y in YHIGH.items():
        hwire('m4', y, xh0, xh1, 0.6, n)
    drops(d, [m[0] for m in MIRRORS], lambda n: YLOW[n])
    # switches: gates up, drains and sources down
    for name, kind, W, L, gates, cols, cb, gb in SWITCHES:
        drops(d, [name], lambda n: YHIGH[n] if n in gb else YLOW[n])
    drops(d, [r[0] for r in RECEIVERS], lambda n: YHIGH[n])
    # the two bands' supplies joined in the gap before the switches (met3)
    for n, xv in (('VSSA', s0 - 3.0), ('VDDA', s0 - 2.0)):
        vstack(xv, YLOW[n], 'm3', 'm4', n)
        vstack(xv, YHIGH[n], 'm3', 'm4', n)
        vwire('m3', xv, YLOW[n] - 0.25, YHIGH[n] + 0.25, 0.4, n)
    for n in ('VBN', 'VBNC', 'VBP', 'VBPC', 'IBIAS', 'VSSA', 'VDDA'):
        label('m4', xl0 + 0.5, YLOW[n], n)
    for n in ('EN', 'FASTCHG'):
        label('m4', xh1 - 0.5, YHIGH[n], n)
    write('build/gds/sulpipe_bias.gds')
