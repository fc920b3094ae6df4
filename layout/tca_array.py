"""tca_array layout: the weighted transconductor array of lufhr8, drawn for IHP SG13G2 with gdstk.

    python3 layout/tca_array.py [out.gds]        (default build/gds/tca_array.gds; `make layout`)

Unit (netlist/tca_unit.spice): sg13_lv_nmos w=4u l=0.25u ng=2 and sg13_lv_pmos w=12u l=0.25u ng=4, one
column of poly from the NMOS up through a poly bar into the PMOS; even finger counts, so each drain is
inside and shared by a finger pair (NMOS S D S, PMOS S D S D S) and the sources sit outside: the least
drain junction at this W and L (design law 4). The drains join on one short Metal1 strap between the
devices. Unit pitch 3.9 um x 6.8 um; rows alternate up and mirrored, so each vss rail (ptap strip) and
each vt rail (ntap strip, shared n-well) serves two rows, and every unit has the same taps.

Placement (14 x 12 active units, a ring of dummy units round it; node number, '.' = dummy):

    row 11  . 6 1 5 0 2 4 1 6 3 5 2 7 .        rows 6..11 are rows 5..0 turned by 180 degrees:
    ...                                        unit (i, j) and (13-i, 11-j) belong to one node,
    row  0  . 7 2 5 3 6 1 4 2 5 0 6 1 .        so every pair has its centroid at the array's centre

The two 12-unit and two 29-unit nodes of each side are spread over the 80 point-symmetric pairs by a
smooth weighted round robin (weights 6:14:14:6 twice) along a serpentine, so every node sees the same
gradients. 29 is odd: the four single units left over sit at the four places next to the centre,
node 1 and node 2 opposite, node 5 and node 6 opposite, so those nodes' centroids lie 1/58 of a pitch
(0.03 um) off the centre. The four corner places of the active field are dummies too (168 - 164).

Wiring (design law 10: a node's wire scales with n_i). Each vss rail carries a band of eight Metal3
gate tracks (g0..g7) for the two rows beside it; each vt rail a band of eight Metal4 drain tracks
(o0..o7). Every unit has the same two Metal2 stubs (gate pad up or down to its g track, drain strap to
its o track); tracks and the trunks that join the bands (Metal2 at the left for g, Metal3 at the right
for o) are the same length for every node and as wide as n_i (0.25 um for 12 units, 0.605 um for 29),
so each node's wire capacitance follows its weight. Dummy units: NMOS drain on vss, PMOS drain on vt,
gates on vss (off; shorted, so LVS drops them). Port labels: g_i on Metal3, o_i on Metal4, vt and vss
on Metal1, in the top cell.
"""
import sys
import gdstk

# --- SG13G2 layers (layer, datatype), from the kit's KLayout layer map ---
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}

N_UNITS = [12, 29, 29, 12, 12, 29, 29, 12]
NI, NJ = 14, 12                  # active field, columns x rows
WU, H = 3.9, 6.8                 # unit pitch, um
XP = 0.25                        # PMOS Activ left edge in the unit
XN = XP + 0.63                   # NMOS Activ left edge (centred under the PMOS)
W12 = 0.25                       # track and trunk width of a 12-unit node; 29-unit: x 29/12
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
X_GATE = (XP + 3.08, XP + 3.53)  # gate via (Metal2 stub) x in up rows, mirrored rows
X_DRAIN = (XP + 0.95, XP + 1.87) # drain via x in up rows, mirrored rows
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
        contacts_col(c, x, YN0, YN1)
        if k == 1 and not dummy:
            rect(c, M1, x, YN0, x + 0.16, YS1)          # drain up to the strap
        else:
            rect(c, M1, x, -0.2, x + 0.16, YN1 - 0.02)  # source (dummy: drain too) down to vss
    # PMOS: S D S D S
    rect(c, ACTIV, XP, YP0, XP + 2.82, YP1)
    rect(c, PSD, 0, 2.85, WU, 6.45)
    for k in range(5):
        x = XP + 0.07 + 0.63 * k
        contacts_col(c, x, YP0, YP1)
        if k % 2 == 1 and not dummy:
            rect(c, M1, x, YS0, x + 0.16, YP1)          # drain down to the strap
        else:
            rect(c, M1, x, YP0, x + 0.16, H)            # source (dummy: drain too) up to vt
    if not dummy:
        # gates: four PMOS fingers, the middle two run on down as the NMOS fingers, joined by a poly bar
        for k in range(4):
            x = XP + 0.34 + 0.63 * k
            rect(c, GATPOLY, x, YN0 - 0.18 if k in (1, 2) else YBAR0, x + 0.25, YP1 + 0.18)
        rect(c, GATPOLY, XP + 0.34, YBAR0, XP + 3.23, YBAR1)
        rect(c, CONT, XP + 3.00, 2.77, XP + 3.16, 2.93)
        rect(c, M1, XP + 2.93, YBAR0, XP + 3.70, YBAR1)  # gate pad, room for either stub's via
        rect(c, M1, XP + 0.70, YS0, XP + 2.12, YS1)      # drain strap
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
    """Node of each active place (i, j), or None for a dummy; point-symmetric pairs."""
    node = {}
    spare = [(0, 0), (13, 0)]
    single = {(6, 5): 1, (7, 5): 5}                     # partners (7, 6) -> 2, (6, 6) -> 6
    partner_single = {1: 2, 5: 6}
    lower = []
    for j in range(NJ // 2):
        cols = range(NI) if j % 2 == 0 else range(NI - 1, -1, -1)
        lower += [(i, j) for i in cols if (i, j) not in spare and (i, j) not in single]
    weights = [n // 2 for n in N_UNITS]                 # 6 or 14 pairs a node
    credit = [0] * 8
    for p in lower:                                     # smooth weighted round robin
        for k in range(8):
            credit[k] += weights[k]
        k = max(range(8), key=lambda q: credit[q])
        credit[k] -= sum(weights)
        node[p] = k
    for p, k in single.items():
        node[p] = k
    for (i, j), k in list(node.items()):
        mirror = (NI - 1 - i, NJ - 1 - j)
        node[mirror] = partner_single.get(k, k) if (i, j) in single else k
    for (i, j) in spare:
        node[(i, j)] = None
        node[(NI - 1 - i, NJ - 1 - j)] = None
    counts = [sum(1 for v in node.values() if v == k) for k in range(8)]
    assert counts == N_UNITS, counts
    return node


def track_offsets():
    """Centre offsets of the eight tracks of a band (about its rail) and their widths."""
    widths = [W12 * n / 12 for n in N_UNITS]
    widths = [snap(w) for w in widths]
    gap = (H - sum(widths)) / 8
    y, offs = -H / 2 + gap / 2, []
    for w in widths:
        offs.append(snap(y + w / 2))
        y += w + gap
    return offs, [snap(w) for w in widths]


def build():
    lib = gdstk.Library("lufhr8", unit=1e-6, precision=1e-9)
    unit, dummy = unit_cell("tca_unit_cell", False), unit_cell("tca_dummy_cell", True)
    top = gdstk.Cell("tca_array")
    lib.add(unit, dummy, top)
    node = placement()
    ncol, nrow = NI + 2, NJ + 2
    wtot, htot = ncol * WU, nrow * H
    offs, widths = track_offsets()
    # each cell of the ring and field: rows alternate up / mirrored about x
    for r in range(nrow):
        for col in range(ncol):
            k = node.get((col - 1, r - 1))
            cell = unit if k is not None else dummy
            if r % 2 == 0:
                top.add(gdstk.Reference(cell, (col * WU, r * H)))
            else:
                top.add(gdstk.Reference(cell, (col * WU, (r + 1) * H), x_reflection=True))
            if k is None:
                continue
            par = r % 2
            ymap = (lambda y: r * H + y) if par == 0 else (lambda y: (r + 1) * H - y)
            x0 = col * WU
            # gate stub: Via1 on the pad, Metal2 to the g track of the band on this row's vss rail
            yg_rail = r * H if par == 0 else (r + 1) * H
            yt = yg_rail + offs[k]
            xg, yv = x0 + X_GATE[par], ymap(Y_GVIA)
            via(top, V1, xg, yv)
            stub(top, xg, yv, yt)
            via(top, V2, xg, yt)
            # drain stub: Via1 on the strap, Metal2 to the o track of the band on this row's vt rail
            yo_rail = (r + 1) * H if par == 0 else r * H
            yt = yo_rail + offs[k]
            xd, yv = x0 + X_DRAIN[par], ymap(Y_DVIA)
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
    # g bands on the vss rails of the field (rows 1..12), o bands on its vt rails
    g_rails = [r * H for r in range(2, nrow - 1, 2)]
    o_rails = [r * H for r in range(1, nrow, 2)]
    x_trunk_g, x_trunk_o = [], []
    x = -1.5
    for k in range(8):                   # Metal2 g trunks at the left, outside the vss strap
        x_trunk_g.append(snap(x - widths[k] / 2))
        x -= widths[k] + 0.4
    x = wtot + 1.5
    for k in range(8):                   # Metal3 o trunks at the right, outside the vt strap
        x_trunk_o.append(snap(x + widths[k] / 2))
        x += widths[k] + 0.4
    for k in range(8):
        w = widths[k]
        xg = x_trunk_g[k]
        for y in g_rails:
            yt = y + offs[k]
            rect(top, M3, xg - max(w / 2, 0.145), yt - w / 2, wtot - WU, yt + w / 2)
            via(top, V2, xg, yt)
        e = max(w / 2, 0.145)
        rect(top, M2, xg - w / 2, g_rails[0] + offs[k] - e, xg + w / 2, g_rails[-1] + offs[k] + e)
        top.add(gdstk.Label(f"g{k}", (xg, g_rails[0] + offs[k]), layer=TEXT[M3][0], texttype=TEXT[M3][1]))
        xo = x_trunk_o[k]
        for y in o_rails:
            yt = y + offs[k]
            rect(top, M4, WU, yt - w / 2, xo + max(w / 2, 0.145), yt + w / 2)
            via(top, V3, xo, yt)
        rect(top, M3, xo - w / 2, o_rails[0] + offs[k] - e, xo + w / 2, o_rails[-1] + offs[k] + e)
        top.add(gdstk.Label(f"o{k}", (xo, o_rails[0] + offs[k]), layer=TEXT[M4][0], texttype=TEXT[M4][1]))
    return lib, node


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/tca_array.gds"
    lib, node = build()
    import os
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    for j in range(NJ - 1, -1, -1):
        print(f"row {j:2d}  . " + " ".join("." if node[(i, j)] is None else str(node[(i, j)]) for i in range(NI)) + " .")


if __name__ == "__main__":
    main()
