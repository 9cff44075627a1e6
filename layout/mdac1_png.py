#!/usr/bin/env python3
"""sulpipe_mdac1 layout picture: doc/mdac1_layout.png from build/gds/sulpipe_mdac1.gds."""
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

cell = gdstk.read_gds('build/gds/sulpipe_mdac1.gds').top_level()[0]
fig, ax = plt.subplots(figsize=(7, 9))
for key, name, colour, alpha in SHOW:
    pts = [p.points for p in cell.polygons if (p.layer, p.datatype) == key]
    ax.add_collection(PolyCollection(pts, facecolors=colour, alpha=alpha, edgecolors='none'))
(x0, y0), (x1, y1) = cell.bounding_box()
ax.set_xlim(x0, x1)
ax.set_ylim(y0, y1)
ax.set_aspect('equal')
ax.set_xlabel('x (um)')
ax.set_ylabel('y (um)')
ax.set_title('sulpipe_mdac1: switches (top), MIM array, opamp (bottom)')
ax.legend(handles=[Patch(color=c, alpha=min(1, 2 * a), label=n) for _, n, c, a in SHOW],
          loc='upper left', bbox_to_anchor=(1.01, 1), fontsize=8)
fig.savefig('doc/mdac1_layout.png', dpi=90, bbox_inches='tight')
