#!/usr/bin/env python3
"""Layout pictures of the drawn leaves: doc/layouts.png from build/gds/sulpipe_BLOCK.gds.

One panel a block, each at its own scale (the axes are in um), the main drawing layers only.
Generated file: rerun `python3 layout/layouts_png.py` after `make layout`.
"""
import sys

import gdstk
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

SHOW = [((64, 20), 'nwell', '#ffff99', 0.25), ((65, 20), 'diff', '#33aa33', 0.6),
        ((65, 44), 'tap', '#88cc88', 0.6), ((66, 20), 'poly', '#cc3333', 0.6),
        ((68, 20), 'met1', '#3366ff', 0.35), ((69, 20), 'met2', '#ff66cc', 0.35),
        ((70, 20), 'met3', '#00cccc', 0.3), ((71, 20), 'met4', '#ff9900', 0.3),
        ((72, 20), 'met5', '#888888', 0.3), ((89, 44), 'capm', '#663300', 0.4)]
BLOCKS = ['mdac1', 'mdac2', 'mdac3', 'cmp', 'ladder', 'bias']


def panel(ax, block):
    cell = gdstk.read_gds(f'build/gds/sulpipe_{block}.gds').top_level()[0]
    for key, _, colour, alpha in SHOW:
        pts = [p.points for p in cell.polygons if (p.layer, p.datatype) == key]
        ax.add_collection(PolyCollection(pts, facecolors=colour, alpha=alpha, edgecolors='none'))
    (x0, y0), (x1, y1) = cell.bounding_box()
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect('equal')
    ax.set_title(f'sulpipe_{block}: {x1 - x0:.1f} x {y1 - y0:.1f} um', fontsize=9)
    ax.tick_params(labelsize=7)


def main(blocks):
    fig, axes = plt.subplots(2, 3, figsize=(12, 9))
    for ax, block in zip(axes.ravel(), blocks):
        panel(ax, block)
    for ax in axes.ravel()[len(blocks):]:
        ax.axis('off')
    fig.legend(handles=[Patch(color=c, alpha=min(1, 2 * a), label=n) for _, n, c, a in SHOW],
               loc='lower center', ncol=len(SHOW), fontsize=8)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig('doc/layouts.png', dpi=70)


if __name__ == '__main__':
    main(sys.argv[1:] or BLOCKS)
