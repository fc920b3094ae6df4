"""tca_array layout: the weighted transconductor array of lufhr8, drawn for IHP SG13G2 with gdstk.

    python3 layout/tca_array.py [out.gds]        (default build/gds/tca_array.gds; `make layout`)

Unit (netlist/tca_unit.spice): sg13_lv_nmos w=4u l=0.25u ng=2 and sg13_lv_pmos w=12u l=0.25u ng=4, one
column of poly from the NMOS up through a poly bar into the PMOS; even finger counts, so each drain is
inside and shared by a finger pair (NMOS S D S, PMOS S D S D S) and the sources sit outside: the least
drain junction at this W and L (design law 4). The drains join on one short Metal1 strap between the
devices. Contacts are staggered along the fingers: each source is contacted on the half of its finger next
to its rail, each drain on the 0.68 um (NMOS) or 0.75 um (PMOS, two contacts) next to the strap, so no
drain Metal1 runs beside a source's, and little of it beside a gate; the rest of each finger's current
runs along the silicided Activ, which the C-only extraction leaves out (at most ~2 um of 0.38 um wide
Activ per finger, ~5 squares: by estimate, not simulated, tens of ohms against the unit's 1/gm of 3.3
kohm, and the same in every unit). Unit pitch 3.9 um x 6.8 um; rows alternate up and mirrored, so each vss
rail (ptap strip) and each vt rail (ntap strip, shared n-well) serves two rows, and every unit has the
same taps.

Placement (22 x 8 active units, two dummy columns in the middle for the trunk channel, a ring of dummy
units round it all; node number, '.' = dummy; printed by this script):

    row 7  . 1 2 1 2 1 2 1 2 3 0 3 | 0 3 0 1 2 1 2 1 2 1 . .     band 3: side A (rfp), nodes 0..3
    row 6  . . 2 1 2 1 2 1 2 0 3 0 | 3 0 3 2 1 2 1 2 1 2 . .
    row 5  . . 5 6 5 6 5 6 5 7 4 7 | 4 7 4 6 5 6 5 6 5 6 5 .     band 2: side B (rfn), nodes 4..7
    row 4  . . 6 5 6 5 6 5 6 4 7 4 | 7 4 7 6 5 6 5 6 5 6 . .
    row 3  . . 6 5 6 5 6 5 5 7 4 7 | 4 7 4 6 5 6 5 6 5 6 . .     band 1: side B
    row 2  . 5 6 5 6 5 6 5 6 4 7 4 | 7 4 7 5 6 5 6 5 6 5 . .
    row 1  . . 2 1 2 1 2 1 1 3 0 3 | 0 3 0 2 1 2 1 2 1 2 . .     band 0: side A
    row 0  . . 1 2 1 2 1 2 1 0 3 0 | 3 0 3 2 1 2 1 2 1 2 1 .

Unit (i, j) and (21-i, 7-j) belong to one node (the pattern turned by 180 degrees is itself), so every
node has its centroid at the array's centre. Each side holds two bands of two rows, side A the outer pair
and side B the inner pair: no track of one side runs next to a track of the other, whose signal is in
antiphase (the nearest lie 4.4 um apart across a vt rail). In a band the two 12-unit nodes
interleave in the six columns next to the channel and the two 29-unit nodes in the rest. 29 is odd: node
1's odd unit sits at (7, 1) and node 2's at its mirror, node 5's at (7, 3) and node 6's at its mirror, so
those four centroids lie 0.6 um (node 1, 2) and 0.1 um (node 5, 6) off the centre. Six places a side are
dummies.

Wiring (design law 10: a node's wire scales with n_i). The g tracks of a band's side (Metal3) run across
its vss rail, within 1.2 um of it, between the two rows' NMOS drain contacts; each row has its own o
tracks (Metal4) over its PMOS, from 2.5 um off the rail (just past the drain strap) outward, packed 0.25
um apart, in the order ORDER: 1, 0, 3, 2 in the row above the rail, 2, 3, 0, 1 in the row below, so the
two 12-unit nodes' tracks have the same two places, and the two 29-unit nodes' the same two. So a unit's
drain stub (Metal2 over its own drain Metal1, Via2-Via3 onto the track) runs from the strap away from the
rail and crosses no g track, and its gate stub runs toward the rail and crosses no o track. Where two
bands of opposite sides meet (the vt rails between bands 0 and 1, 2 and 3) their outermost o tracks lie
4.4 um apart across the rail: 29-unit tracks, each of nodes 1, 2, 5, 6 once. The trunks that join a node's
tracks run in the channel at the centre (Metal2 for g, Metal5 for o), each side's 0.3 um apart, the two
sides 2.5 um apart. Every unit has the same two Metal2 stubs. A 29-unit node's tracks run the whole row; a
12-unit node's run F12 x 12/29 of that, centred on the channel, a little more than its units need (dummy
wiring). Widths: 0.2 um for 12 units, 0.485 um (0.2 x 29/12) for 29.

Output capacitance and the 12:29 ratio set the contacts, the track order and F12; their attempts and figures are in
the design notes (section on the drawn array).

Dummy units: NMOS drain and gates on vss, PMOS drain and gates on vt (every device shorted, so LVS drops
them). Port labels: g_i on Metal3, o_i on Metal4, vt and vss on Metal1, in the top cell.
"""
import sys
import gdstk

# --- SG13G2 layers (layer, datatype), from the kit's KLayout layer map ---
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
V4, M5 = (66, 0), (67, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}

N_UNITS = [12, 29, 29, 12, 12, 29, 29, 12]
NI, NJ = 22, 8                   # active field, columns x rows
NCH = 2                          # dummy columns of the trunk channel at the centre
INNER = list(range(8, 14))       # columns of the 12-unit nodes, next to the channel
OUTER = list(range(0, 8)) + list(range(14, 22))
SINGLE = ((7, 1), (7, 3))        # the odd unit of node 1 (mirror: node 2) and of node 5 (node 6)
SPARES = (((0, 0), (21, 1), (0, 1)), ((21, 2), (0, 3), (21, 3)))   # dummies in the field, per band
WU, H = 3.9, 6.8                 # unit pitch, um
XP = 0.25                        # PMOS Activ left edge in the unit
XN = XP + 0.63                   # NMOS Activ left edge (centred under the PMOS)
W12, W29 = 0.20, 0.485           # track and trunk widths of 12- and 29-unit nodes (0.2 x 29/12, on grid)
ORDER = ((1, 0, 3, 2), (2, 3, 0, 1))   # o tracks from the strap outward, by node within the side, in the
                                       # row above the rail and the row below it
G_ORDER = (1, 0, 3, 2)           # g tracks upward across the rail
G_SPAN = 2.4                     # g tracks within rail +- 1.2 um, clear of both rows' NMOS drain Metal1
O_FIRST, O_GAP = 2.5, 0.25       # o tracks from 2.5 um off the rail, 0.25 um apart (M4.e)
SG, XG = 0.3, 2.5                # trunk gaps in the channel: within a side, between the sides
F12 = 0.76                       # 12-unit track length over 12/29 of a 29-unit track (trimmed on the extraction)
VIA = 0.19                       # Via1..Via3 side (V*.a); metal end cap 0.05 (V*.c1)


def snap(v):
    return round(v / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def stub(cell, x, y0, y1):
    """Metal2 stub between two vias at x: end caps 0.05 (V*.c1), at least 0.76 um long (M2.d area)."""
    lo, hi = min(y0, y1) - 0.145, max(y0, y1) + 0.145
    if hi - lo < 0.76:
        lo, hi = (lo + hi) / 2 - 0.38, (lo + hi) / 2 + 0.38
    rect(cell, M2, x - 0.1, lo, x + 0.1, hi)


def contacts_col(cell, x0, y0, y1):
    """A column of 0.16 um contacts over y0..y1 (Activ edges), enclosure 0.07, spacing >= 0.18 (Cnt.*)."""
    span = y1 - y0 - 0.14
    n = int((span + 0.18) // 0.34)
    pitch = (span - 0.16) / (n - 1)
    for k in range(n):
        y = y0 + 0.07 + k * pitch
        rect(cell, CONT, x0, y, x0 + 0.16, y + 0.16)


# Unit geometry (local um, vss rail at y = 0, vt rail at y = H)
YN0, YN1 = 0.50, 2.50            # NMOS Activ (2 fingers of 2 um)
YP0, YP1 = 3.15, 6.15            # PMOS Activ (4 fingers of 3 um)
YBAR0, YBAR1 = 2.70, 3.00        # poly bar joining the fingers, gate contact at its right end
YS0, YS1 = 2.68, 2.93            # Metal1 drain strap
YN_MID, YN_D = 1.50, 1.82        # staggered contacts: NMOS sources on the lower half, drain on the top 0.68 um;
YP_MID, YP_D = 4.65, 3.90        # PMOS sources on the upper half, drains on the lower 0.75 um (two contacts
                                 # each), so no drain Metal1 runs beside a source's or far along a gate
X_GATE = (XP + 3.08, XP + 3.53)  # gate via (Metal2 stub) x in up rows, mirrored rows
X_DRAIN = XP + 0.78              # drain via x, over the first PMOS drain
Y_GVIA, Y_DVIA = 2.85, (YS0 + YS1) / 2


def unit_cell(name, dummy):
    c = gdstk.Cell(name)
    # rails and taps (shared with the mirrored row beside): ptap on vss, ntap in the n-well on vt
    rect(c, M1, 0, -0.2, WU, 0.2)
    rect(c, M1, 0, H - 0.2, WU, H + 0.2)
    rect(c, ACTIV, 0, -0.15, WU, 0.15)
    rect(c, PSD, 0, -0.18, WU, 0.18)
    rect(c, ACTIV, 0, H - 0.15, WU, H + 0.15)
    rect(c, NWELL, 0, 2.84, WU, H + 0.4)
    for k in range(10):
        x = 0.115 + 0.39 * k
        rect(c, CONT, x, -0.08, x + 0.16, 0.08)
        rect(c, CONT, x, H - 0.08, x + 0.16, H + 0.08)
    # NMOS: S D S
    rect(c, ACTIV, XN, YN0, XN + 1.56, YN1)
    for k in range(3):
        x = XN + 0.07 + 0.63 * k
        if dummy:
            contacts_col(c, x, YN0, YN1)
            rect(c, M1, x, -0.2, x + 0.16, YN1 - 0.02)  # source and drain down to vss
        elif k == 1:
            contacts_col(c, x, YN_D, YN1)               # drain: contacts on the third next to the strap
            rect(c, M1, x, YN_D, x + 0.16, YS1)
        else:
            contacts_col(c, x, YN0, YN_MID)             # source: contacts on the half next to vss
            rect(c, M1, x, -0.2, x + 0.16, YN_MID)
    # PMOS: S D S D S
    rect(c, ACTIV, XP, YP0, XP + 2.82, YP1)
    rect(c, PSD, 0, 2.85, WU, 6.45)
    for k in range(5):
        x = XP + 0.07 + 0.63 * k
        if dummy:
            contacts_col(c, x, YP0, YP1)
            rect(c, M1, x, YP0, x + 0.16, H)            # source and drain up to vt
        elif k % 2 == 1:
            contacts_col(c, x, YP0, YP_D)               # drain: contacts on the quarter next to the strap
            rect(c, M1, x, YS0, x + 0.16, YP_D)
        else:
            contacts_col(c, x, YP_MID, YP1)             # source: contacts on the half next to vt
            rect(c, M1, x, YP_MID, x + 0.16, H)
    if not dummy:
        # gates: four PMOS fingers, the middle two run on down as the NMOS fingers, joined by a poly bar
        for k in range(4):
            x = XP + 0.34 + 0.63 * k
            rect(c, GATPOLY, x, YN0 - 0.18 if k in (1, 2) else YBAR0, x + 0.25, YP1 + 0.18)
        rect(c, GATPOLY, XP + 0.34, YBAR0, XP + 3.23, YBAR1)
        rect(c, CONT, XP + 3.00, 2.77, XP + 3.16, 2.93)
        rect(c, M1, XP + 2.93, YBAR0, XP + 3.70, YBAR1)  # gate pad, room for either stub's via
        rect(c, M1, XP + 0.63, YS0, XP + 2.12, YS1)      # drain strap
    else:
        # dummy: NMOS gates to vss (thin bar above the NMOS, contact at the right), PMOS gates to vt
        # (bar above the PMOS, contact under the vt column), so every dummy device is shorted
        for k in (1, 2):
            x = XP + 0.34 + 0.63 * k
            rect(c, GATPOLY, x, YN0 - 0.18, x + 0.25, 2.76)
        rect(c, GATPOLY, XP + 0.97, 2.58, XP + 3.23, 2.76)
        rect(c, GATPOLY, XP + 2.93, 2.58, XP + 3.23, 2.88)
        rect(c, CONT, XP + 3.00, 2.65, XP + 3.16, 2.81)
        rect(c, M1, XP + 2.93, -0.2, XP + 3.23, 2.88)
        for k in range(4):
            x = XP + 0.34 + 0.63 * k
            rect(c, GATPOLY, x, YP0 - 0.18, x + 0.25, 6.53)
        rect(c, GATPOLY, XP + 0.34, 6.23, XP + 2.48, 6.53)
        rect(c, CONT, XP + 0.70, 6.30, XP + 0.86, 6.46)
    return c


def placement():
    """Node of each active place (i, j), or None for a dummy.

    Bands of two rows (j = 0,1 | 2,3 | 4,5 | 6,7) hold one side each: A (nodes 0..3, rfp) in the outer
    bands, B (nodes 4..7, rfn) in the inner ones. In each band the 12-unit nodes take the six columns
    next to the trunk channel (INNER), the 29-unit nodes the rest. Place (i, j) and (NI-1-i, NJ-1-j)
    belong to one node, except one single pair per side (SINGLE: node 1 there, node 2 at its mirror;
    node 5 / node 6)."""
    node = {}
    for band, side in ((0, 0), (1, 4)):
        rows = (2 * band, 2 * band + 1)
        single, spares = SINGLE[band], SPARES[band]
        for region, nodes in ((INNER, (side, side + 3)), (OUTER, (side + 1, side + 2))):
            order = []
            for j in rows:
                cols = region if j % 2 == 0 else region[::-1]
                order += [(i, j) for i in cols if (i, j) != single and (i, j) not in spares]
            weights = [N_UNITS[k] // 2 for k in nodes]            # pairs: 6 and 6, or 14 and 14
            credit = [0, 0]
            for p in order:                                     # smooth weighted round robin
                credit = [c + w for c, w in zip(credit, weights)]
                q = 0 if credit[0] >= credit[1] else 1
                credit[q] -= sum(weights)
                node[p] = nodes[q]
        node[single] = side + 1
        for p in spares:
            node[p] = None
    for (i, j), k in list(node.items()):
        mirror = (NI - 1 - i, NJ - 1 - j)
        node[mirror] = k + 1 if (i, j) in SINGLE else k
    counts = [sum(1 for v in node.values() if v == k) for k in range(8)]
    assert counts == N_UNITS and len(node) == NI * NJ, counts
    return node


def track_offsets():
    """Offsets from the band's rail of one side's g tracks (across the rail, between the two rows'
    NMOS drain contacts) and of its o tracks (over each row's PMOS, just past the drain strap), with
    their widths. The o tracks of one side lie side by side, in phase; the next band's are past the vt
    rail."""
    widths = [W12 if n == 12 else W29 for n in N_UNITS[:4]]
    gap = (G_SPAN - sum(widths)) / 3
    y, g_offs = -G_SPAN / 2, [0.0] * 4
    for k in G_ORDER:
        g_offs[k] = snap(y + widths[k] / 2)
        y += widths[k] + gap
    o_offs = []
    for order in ORDER:
        y, offs = O_FIRST, [0.0] * 4
        for k in order:
            offs[k] = snap(y + widths[k] / 2)
            y += widths[k] + O_GAP
        o_offs.append(offs)
    return g_offs, o_offs, widths


def column_x(i):
    """Left edge of active column i: the edge dummy column, then the field with the channel in its middle."""
    return (1 + i + (NCH if i >= NI // 2 else 0)) * WU


def build():
    lib = gdstk.Library("lufhr8", unit=1e-6, precision=1e-9)
    unit, dummy = unit_cell("tca_unit_cell", False), unit_cell("tca_dummy_cell", True)
    top = gdstk.Cell("tca_array")
    lib.add(unit, dummy, top)
    node = placement()
    ncol, nrow = NI + NCH + 2, NJ + 2
    wtot, htot = ncol * WU, nrow * H
    xc = wtot / 2                                               # centre of the trunk channel
    g_offs, o_offs, widths = track_offsets()
    rails = [(2 * b + 2) * H for b in range(NJ // 2)]            # the vss rail of each band
    side_bands = {0: [0, 3], 4: [1, 2]}
    g_y = lambda k, b: rails[b] + g_offs[k % 4]                  # g tracks (Metal3) across the rail
    o_y = lambda k, b, up: rails[b] + (o_offs[0][k % 4] if up else -o_offs[1][k % 4])   # o tracks (Metal4)
    place = {}
    for (i, j), k in node.items():
        place[(round(column_x(i) / WU), j + 1)] = k
    # each cell of the ring and field: rows alternate up / mirrored about x
    for r in range(nrow):
        for col in range(ncol):
            k = place.get((col, r))
            cell = unit if k is not None else dummy
            if r % 2 == 0:
                top.add(gdstk.Reference(cell, (col * WU, r * H)))
            else:
                top.add(gdstk.Reference(cell, (col * WU, (r + 1) * H), x_reflection=True))
            if k is None:
                continue
            par = r % 2
            ymap = (lambda y: r * H + y) if par == 0 else (lambda y: (r + 1) * H - y)
            b = (r - 1) // 2
            x0 = col * WU
            # gate stub: Via1 on the pad, Metal2 to the g track of its band
            yt = g_y(k, b)
            xg, yv = x0 + X_GATE[par], ymap(Y_GVIA)
            via(top, V1, xg, yv)
            stub(top, xg, yv, yt)
            via(top, V2, xg, yt)
            # drain stub: Via1 on the strap, Metal2, Via2, a Metal3 pad and Via3 to the o track
            yt = o_y(k, b, par == 0)
            xd, yv = x0 + X_DRAIN, ymap(Y_DVIA)
            via(top, V1, xd, yv)
            stub(top, xd, yv, yt)
            via(top, V2, xd, yt)
            rect(top, M3, xd - 0.25, yt - 0.145, xd + 0.25, yt + 0.145)   # >= 0.144 um2 (M3.d)
            via(top, V3, xd, yt)
    # n-well past the ends of the rows (PMOS and ntap enclosure)
    for r in range(1, nrow, 2):
        rect(top, NWELL, -0.5, r * H - H + 2.84, wtot + 0.5, r * H + H - 2.84)
    # supplies: vss rails joined at the left, vt rails at the right, Metal1 straps
    for r in range(0, nrow + 1, 2):
        rect(top, M1, -1.0, r * H - 0.2, 0, r * H + 0.2)
        rect(top, PSD, -0.1, r * H - 0.18, wtot + 0.1, r * H + 0.18)   # ptap ends (pSD.c1)
    for r in range(1, nrow, 2):
        rect(top, M1, wtot, r * H - 0.2, wtot + 1.0, r * H + 0.2)
    rect(top, M1, -1.0, -0.2, -0.6, htot + 0.2)
    rect(top, M1, wtot + 0.6, H - 0.2, wtot + 1.0, htot - H + 0.2)
    top.add(gdstk.Label("vss", (-0.8, htot / 2), layer=TEXT[M1][0], texttype=TEXT[M1][1]))
    top.add(gdstk.Label("vt", (wtot + 0.8, htot / 2), layer=TEXT[M1][0], texttype=TEXT[M1][1]))
    # trunks in the channel over the dummy columns at the centre: Metal2 for g, Metal5 for o (the two
    # may lie over each other); each as wide as its tracks
    x_at, x = {}, xc - (sum(widths) * 2 + 6 * SG + XG) / 2
    for k in (0, 3, 1, 2, 5, 6, 4, 7):          # one side beside the other, 29-unit trunks between
        w = widths[k % 4]
        x_at[k] = snap(x + w / 2)
        x += w + (XG if k == 2 else SG)
    # tracks: a 29-unit node's runs the whole row; a 12-unit node's, 12/29 of that, centred on the channel
    half29 = xc - 0.3                                            # over the edge dummy columns too
    for k in range(8):
        w, e = widths[k % 4], max(widths[k % 4] / 2, 0.145)
        half = half29 if N_UNITS[k] == 29 else snap(half29 * 12 / 29 * F12)
        bands = side_bands[k - k % 4]
        xt = x_at[k]
        ys = []
        for b in bands:
            rect(top, M3, xc - half, g_y(k, b) - w / 2, xc + half, g_y(k, b) + w / 2)
            via(top, V2, xt, g_y(k, b))
            for up in (False, True):
                yo = o_y(k, b, up)
                ys.append(yo)
                rect(top, M4, xc - half, yo - w / 2, xc + half, yo + w / 2)
                via(top, V4, xt, yo)
        rect(top, M2, xt - w / 2, g_y(k, bands[0]) - e, xt + w / 2, g_y(k, bands[1]) + e)
        rect(top, M5, xt - w / 2, min(ys) - e, xt + w / 2, max(ys) + e)
        top.add(gdstk.Label(f"g{k}", (xt, g_y(k, bands[0])), layer=TEXT[M3][0], texttype=TEXT[M3][1]))
        top.add(gdstk.Label(f"o{k}", (xt, o_y(k, bands[0], True)), layer=TEXT[M4][0], texttype=TEXT[M4][1]))
    return lib, node


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tca_array.gds"
    lib, node = build()
    import os
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    for j in range(NJ - 1, -1, -1):
        cells = ["." if node[(i, j)] is None else str(node[(i, j)]) for i in range(NI)]
        print(f"row {j}  . " + " ".join(cells[:NI // 2]) + " | " + " ".join(cells[NI // 2:]) + " .")


if __name__ == "__main__":
    main()
