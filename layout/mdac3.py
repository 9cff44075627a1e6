#!/usr/bin/env python3
"""sulpipe_mdac3 layout: the MDAC of stages 3 to 5 and its opamp sulpipe_ota3 (SKY130, gdstk).

Writes build/gds/sulpipe_mdac3.gds, top cell sulpipe_mdac3, flat. The floor plan, placement and
wiring are stage 2's (layout/mdac2.py), drawn here at this stage's sizes:
  array   one unit a side for each of Cs_P, Cf_P, Cs_N, Cf_N, the four side by side in a ring of
          14 dummies, P and N mirrored about the axis (A B | D C): matched by adjacency, since
          one unit a group cannot be common-centroid
  opamp   input pair A B B A of 6 um fingers with dummies, no fixed loads (the CMFB-controlled
          M3C/M4C alone, X1 and X2 at the ends of one diffusion, mirrored), a two-segment
          degeneration resistor; second stage M5/M6 2 fingers and M7/M8 4 VBP units a side (40 uA,
          for the 0.35 pF budget of stage 4's input), the nulling resistors one straight l 26
          segment each
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import mdac2  # noqa: E402

# sizes of spice/sulpipe_mdac3.spice and spice/sulpipe_ota3.spice
STAGE = dict(
    name='sulpipe_mdac3',
    core=[['A', 'B', 'D', 'C']],
    # (name, fingers, Wn, Wp a finger, bottom plate, signal, nfet gate, pfet gate), P side
    sw=[('DZ', 2, 2.0, 4.0, 'BS', 'VCM', 'DZ', 'DZB'),       # 4/8: 2 x 2/4
        ('DN', 2, 2.0, 4.0, 'BS', 'DN', 'DN', 'DNB'),
        ('DP', 2, 2.0, 4.0, 'BS', 'DP', 'DP', 'DPB'),
        ('SS', 2, 1.2, 2.4, 'BS', 'VIN', 'PS', 'PSB'),       # 2.4/4.8: 2 x 1.2/2.4
        ('SF', 2, 1.2, 2.4, 'BF', 'VIN', 'PS', 'PSB'),
        ('A', 2, 2.0, 4.0, 'BF', 'VOUT', 'PA', 'PAB')],      # 4/8: 2 x 2/4
    ep=(2.0, 4.0),           # EP/EN 4/8 as 2 fingers of 2/4
    rst=(1.0, 2.0),          # output reset 2/4 as 2 fingers of 1/2
    rx=0.6,                  # X1-X2 reset 0.6/0.6
    xs=42.0,
    op=dict(
        pair_w=6.0,          # 4 fingers of W 6 a side (24), A B B A finger pairs
        pairs='ABBA',
        n5=2,                # M5/M6: 2 fingers of W 4 (8), 40 uA
        w5=4.0,
        nt=2,                # tail: 2 VBN units
        n7=4,                # M7/M8: 4 VBP units (40 uA)
        # M3C (X1) and M4C (X2) alone, 8 um fingers as M11: X1 and X2 at the diffusion's ends
        # (a dummy beside either would be a device on X1 or X2)
        load=(['CMFB', 'CMFB'], ['X1', 'VDDA', 'X2']),
        cc=10.0,             # Miller 10 x 10
        cs=6.0,              # CMFB sense 6 x 6
        rz=26.0,             # nulling resistor l (w 1.41), one straight segment up past the output line
        rdg=(17.0, 2),       # l 34 as two straight segments of 17 in series
        # the load's X drops are the pair's (the load bus runs out to them on met2)
        x=dict(px=2.7, mtv=1.1, tail=1.9, pv=4.0, gtail=5.3, lx=2.7, lvbp=0.0, lvdd=-0.5,
               m5x=9.6, m5v=11.0, m5o=12.2, m7b=12.0, m7v=6.0, m7o=7.0),
    ),
)

if __name__ == '__main__':
    mdac2.build(STAGE, 'build/gds/sulpipe_mdac3.gds')
