#!/usr/bin/env python3
"""Draw therm_dac: 62 MIM units and their switches, common centroid in a ring of dummies."""
import sys

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
LABEL = {MET2: (69, 5), MET5: (72, 5)}

# Tile: switch strip at the bottom, unit capacitor above it
TILE_W = 9.35
TILE_H = 14.6
COLUMNS = 11
ROWS = 6

# Strip, tile-local y (um)
VSS_RAIL = (0.0, 0.48)
PTAP = (0.07, 0.41)
NMOS_DIFF = (1.70, 2.12)
LVTN_Y = (1.45, 2.40)
X_RAIL = (2.2, 2.5)
PLATE_PAD = (2.64, 2.96)
Y_RAIL = (3.1, 3.4)
PMOS_DIFF = (3.55, 3.97)
VDDA_RAIL = (5.17, 5.65)
NTAP = (5.24, 5.58)
NWELL_Y = (3.0, 5.8)
HEAD_STEP = 0.6

# Switch group, tile-local x: two gates on one diffusion
GROUP_X = 1.0
TERMINAL = 0.29
GATE = 0.15
MIDDLE = 0.35
RISER_X = 1.615
MIDLINE = TILE_W / 2
BUS_X = (MIDLINE - 0.8, MIDLINE + 0.8)
VIA4_X = MIDLINE - 0.4

# Capacitor, tile-local
PLATE = (0.6, 6.0, 8.75, 14.55)
CAPM_BOX = (0.8, 6.6, 8.55, 14.35)
PATCH = (0.995, 6.795, 8.355, 14.155)
BRIDGE_Y = (9.475, 11.475)
# Row ends stop 0.4 short of the dummy, so that every unit sees nearly a whole bridge
STUB = TILE_W - (PATCH[2] - PATCH[0]) - 0.4
SHIELD_Y = (PATCH[3] - TILE_H + 0.45, PATCH[1] - 0.45)
VIA4_Y = ((8.0, 8.8), (10.075, 10.875), (12.2, 13.0))

# Column offset from the centre of units 1 to 30. Every prefix sum stays within
# three columns, so the centroid of each set {1..k} (k >= 2) lies within one
# column of the centre and that of {1..28} on it.
COLUMN_OFFSETS = (-1, 3, -4, 3, -3, 4, -3, 4, -4, 2, -2, 4, -4, -1, 5,
                  -2, 2, -5, -1, 5, 1, -5, 1, -2, 5, 1, -5, 2, -3, 3)
CENTRE = COLUMNS // 2

# Straps left and right of the array
STRAP_NETS = ("vss", "vdda", "ve1", "ve5")
STRAP_W = 1.2
STRAP_PITCH = 1.8
MARGIN = 8.0


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill a rectangle with centred square cuts."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = snap(x0 + (x1 - x0 - (nx - 1) * pitch - size) / 2)
    sy = snap(y0 + (y1 - y0 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = snap(sx + i * pitch)
            y = snap(sy + j * pitch)
            box(cell, layer, x, y, x + size, y + size)


def label(cell, layer, text, x, y):
    lab = LABEL[layer]
    cell.add(gdstk.Label(text, (x, y), layer=lab[0], texttype=lab[1]))


def line_x(slot, net):
    """Each unit's a and b lines lie mirrored about the tile's centre line.

    The extraction couples every line to the top plates' edges on both sides, so
    a pair placed off-centre would put a net charge on the top plate each time
    its unit switches.
    """
    offset = 0.35 + 0.7 * slot
    return MIDLINE - offset if net == "a" else MIDLINE + offset


def placement():
    """(column, row) of each unit half, and the lines of each column."""
    tiles = {}
    lines = {c: {} for c in range(COLUMNS)}
    slots = {c: 0 for c in range(COLUMNS)}
    units = [(0, CENTRE, 1)]
    for unit, offset in enumerate(COLUMN_OFFSETS, start=1):
        column = CENTRE + offset
        units.append((unit, column, slots[column]))
        slots[column] += 1
    for unit, column, slot in units:
        # P half in row 2p, N half in row 5 - 2p: every unit is centred in y
        tiles[(column, 2 * slot)] = (unit, "P")
        tiles[(column, ROWS - 1 - 2 * slot)] = (unit, "N")
        lines[column][f"a{unit}"] = line_x(slot, "a")
        lines[column][f"b{unit}"] = line_x(slot, "b")
    return tiles, lines


def switch_spec(unit, side):
    """Gate nets of the NMOS and PMOS pair, and where the outer terminals go."""
    a, b = f"a{unit}", f"b{unit}"
    if unit > 0:
        return {"nmos": (a, b), "pmos": (b, a), "left": "x", "right": "y"}
    # VBE unit: vss on the left NMOS terminal, one PMOS on the right
    if side == "P":
        return {"nmos": (b, a), "pmos": (None, b), "left": "vss", "right": "x"}
    return {"nmos": (a, b), "pmos": (None, a), "left": "vss", "right": "y"}


def gate_head(cell, gx, yc, line_x):
    """Poly contact of one gate and its met1 jumper to a control line."""
    box(cell, POLY, gx - 0.165, yc - 0.165, gx + 0.165, yc + 0.165)
    box(cell, LICON, gx - 0.085, yc - 0.085, gx + 0.085, yc + 0.085)
    box(cell, LI, gx - 0.175, yc - 0.085, gx + 0.175, yc + 0.085)
    box(cell, MCON, gx - 0.085, yc - 0.085, gx + 0.085, yc + 0.085)
    box(cell, MET1, gx - 0.145, yc - 0.13, line_x + 0.16, yc + 0.13)
    box(cell, VIA1, line_x - 0.075, yc - 0.075, line_x + 0.075, yc + 0.075)


def switches(cell, ox, oy, spec, lines):
    x0 = ox + GROUP_X
    left_gate = x0 + TERMINAL
    right_gate = left_gate + GATE + MIDDLE
    right_end = right_gate + GATE + TERMINAL
    left_col = x0 + 0.06
    mid_col = left_gate + GATE + MIDDLE / 2 - 0.085
    right_col = right_gate + GATE + 0.06
    gates = (left_gate + GATE / 2, right_gate + GATE / 2)

    # NMOS pair, heads below
    ny0, ny1 = oy + NMOS_DIFF[0], oy + NMOS_DIFF[1]
    box(cell, DIFF, x0, ny0, right_end, ny1)
    box(cell, NSDM, x0 - 0.125, ny0 - 0.125, right_end + 0.125, ny1 + 0.125)
    heads = (ny0 - 0.32, ny0 - 0.32 - HEAD_STEP)
    for k, net in enumerate(spec["nmos"]):
        gx = gates[k]
        box(cell, POLY, gx - GATE / 2, heads[k], gx + GATE / 2, ny1 + 0.13)
        gate_head(cell, gx, heads[k], ox + lines[net])
    box(cell, NPC, gates[0] - 0.185, heads[1] - 0.185, gates[1] + 0.185, heads[0] + 0.185)

    # PMOS pair, heads above; the VBE unit has only the right device
    py0, py1 = oy + PMOS_DIFF[0], oy + PMOS_DIFF[1]
    pmos_left = spec["pmos"][0] is not None
    px0 = x0 if pmos_left else left_gate + GATE
    box(cell, DIFF, px0, py0, right_end, py1)
    box(cell, PSDM, px0 - 0.125, py0 - 0.125, right_end + 0.125, py1 + 0.125)
    heads = (py1 + 0.32, py1 + 0.32 + HEAD_STEP)
    for k, net in enumerate(spec["pmos"]):
        if net is None:
            continue
        gx = gates[k]
        box(cell, POLY, gx - GATE / 2, py0 - 0.13, gx + GATE / 2, heads[k])
        gate_head(cell, gx, heads[k], ox + lines[net])
    first = 0 if pmos_left else 1
    box(cell, NPC, gates[first] - 0.185, heads[0] - 0.185, gates[1] + 0.185, heads[1] + 0.185)

    # diffusion contacts
    ncon = (ny0 + ny1) / 2 - 0.085
    pcon = (py0 + py1) / 2 - 0.085
    for col in (left_col, mid_col, right_col):
        box(cell, LICON, col, ncon, col + 0.17, ncon + 0.17)
        if col != left_col or pmos_left:
            box(cell, LICON, col, pcon, col + 0.17, pcon + 0.17)

    # li columns: plate in the middle, outer terminals to their rails
    top = pcon + 0.17 + 0.08
    bottom = ncon - 0.08
    box(cell, LI, mid_col, bottom, mid_col + 0.17, top)
    box(cell, LI, right_col, bottom, right_col + 0.17, top)
    rails = {"x": X_RAIL, "y": Y_RAIL}
    if spec["left"] == "vss":
        box(cell, LI, left_col, bottom, left_col + 0.17, ncon + 0.17 + 0.09)
        box(cell, MCON, left_col, ncon, left_col + 0.17, ncon + 0.17)
        stub_y = (ncon - 0.03, ncon + 0.2)
        box(cell, MET1, ox + 0.4, stub_y[0], left_col + 0.23, stub_y[1])
        box(cell, MET1, ox + 0.4, oy + VSS_RAIL[0], ox + 0.7, stub_y[1])
    else:
        box(cell, LI, left_col, bottom, left_col + 0.17, top)
        rail = rails[spec["left"]]
        yc = oy + (rail[0] + rail[1]) / 2
        box(cell, MCON, left_col, yc - 0.085, left_col + 0.17, yc + 0.085)
    rail = rails[spec["right"]]
    yc = oy + (rail[0] + rail[1]) / 2
    box(cell, MCON, right_col, yc - 0.085, right_col + 0.17, yc + 0.085)

    # plate pad and riser
    yc = oy + (PLATE_PAD[0] + PLATE_PAD[1]) / 2
    box(cell, MCON, mid_col, yc - 0.085, mid_col + 0.17, yc + 0.085)
    box(cell, MET1, mid_col - 0.09, oy + PLATE_PAD[0], mid_col + 0.26, oy + PLATE_PAD[1])
    box(cell, VIA1, mid_col + 0.01, yc - 0.075, mid_col + 0.16, yc + 0.075)
    riser(cell, ox, oy, oy + PLATE_PAD[0])


def riser(cell, ox, oy, bottom):
    """Met2 from the strip up to the bottom plate's margin, below the capm."""
    x = ox + RISER_X
    box(cell, MET2, x - 0.15, bottom, x + 0.15, oy + PLATE[1] + 0.385)
    box(cell, VIA2, x - 0.1, oy + PLATE[1] + 0.1, x + 0.1, oy + PLATE[1] + 0.3)


def capacitor(cell, ox, oy):
    box(cell, MET3, ox + PLATE[0], oy + PLATE[1], ox + PLATE[2], oy + PLATE[3])
    box(cell, CAPM, ox + CAPM_BOX[0], oy + CAPM_BOX[1], ox + CAPM_BOX[2], oy + CAPM_BOX[3])
    # Magic reads via4 over the top plate's via3 as a narrow contact: keep them apart
    y0, y1 = oy + CAPM_BOX[1] + 0.3, oy + CAPM_BOX[3] - 0.3
    cuts(cell, VIA3, ox + CAPM_BOX[0] + 0.3, y0, ox + BUS_X[0], y1, 0.2, 0.2)
    cuts(cell, VIA3, ox + BUS_X[1], y0, ox + CAPM_BOX[2] - 0.3, y1, 0.2, 0.2)
    box(cell, MET4, ox + PATCH[0], oy + PATCH[1], ox + PATCH[2], oy + PATCH[3])


def dummy(cell, ox, oy):
    """Both plates on vss, so that LVS drops the device."""
    capacitor(cell, ox, oy)
    for x in (4.0, 5.0):
        box(cell, VIA3, ox + x, oy + PLATE[1] + 0.15, ox + x + 0.2, oy + PLATE[1] + 0.35)
        box(cell, MET4, ox + x - 0.065, oy + PLATE[1] + 0.085, ox + x + 0.265, oy + PATCH[1] + 0.1)
    riser(cell, ox, oy, oy + VSS_RAIL[0])
    yc = oy + (VSS_RAIL[0] + VSS_RAIL[1]) / 2
    box(cell, VIA1, ox + RISER_X - 0.075, yc - 0.075, ox + RISER_X + 0.075, yc + 0.075)


def via4(cell, x0, y0):
    box(cell, VIA4, x0, y0, x0 + 0.8, y0 + 0.8)


def build():
    lib = gdstk.Library("therm_dac", unit=1e-6, precision=5e-9)
    cell = lib.new_cell("therm_dac")
    tiles, lines = placement()

    grid_w = (COLUMNS + 2) * TILE_W
    grid_h = (ROWS + 2) * TILE_H
    left = MARGIN
    right = left + grid_w
    straps_left = {net: 0.4 + k * STRAP_PITCH for k, net in enumerate(STRAP_NETS)}
    straps_right = {net: right + MARGIN - 0.4 - STRAP_W - k * STRAP_PITCH
                    for k, net in enumerate(STRAP_NETS)}
    rail_x = (0.4, right + MARGIN - 0.4)

    def tile_origin(gc, gr):
        return left + gc * TILE_W, gr * TILE_H

    # supply straps
    for straps in (straps_left, straps_right):
        for net, x in straps.items():
            box(cell, MET2, x, 0.0, x + STRAP_W, grid_h)
    for net, x in straps_left.items():
        label(cell, MET2, net, x + STRAP_W / 2, 0.5)

    def rail(gr, net, y_range, body=None):
        y0, y1 = gr * TILE_H + y_range[0], gr * TILE_H + y_range[1]
        box(cell, MET1, rail_x[0], y0, rail_x[1], y1)
        for x in (straps_left[net], straps_right[net]):
            cuts(cell, VIA1, x + 0.1, y0 + 0.055, x + STRAP_W - 0.1, y1 - 0.055, 0.15, 0.17)
        if body is None:
            return
        tap_y, implant = body
        t0, t1 = gr * TILE_H + tap_y[0], gr * TILE_H + tap_y[1]
        tx0, tx1 = left - 1.0, right + 1.0
        box(cell, TAP, tx0, t0, tx1, t1)
        box(cell, implant, tx0 - 0.125, t0 - 0.125, tx1 + 0.125, t1 + 0.125)
        box(cell, LI, tx0, t0, tx1, t1)
        cuts(cell, LICON, tx0 + 0.1, t0, tx1 - 0.1, t1, 0.17, 0.17)
        cuts(cell, MCON, tx0 + 0.1, y0 + 0.03, tx1 - 0.1, y1 - 0.03, 0.17, 0.19)

    # rails, taps and wells of every row
    for gr in range(ROWS + 2):
        if gr in (0, ROWS + 1):
            rail(gr, "vss", VSS_RAIL)
            continue
        side = "P" if (gr - 1) % 2 == 0 else "N"
        x_net, y_net = ("ve1", "ve5") if side == "P" else ("ve5", "ve1")
        rail(gr, "vss", VSS_RAIL, (PTAP, PSDM))
        rail(gr, x_net, X_RAIL)
        rail(gr, y_net, Y_RAIL)
        rail(gr, "vdda", VDDA_RAIL, (NTAP, NSDM))
        box(cell, NWELL, left - 1.5, gr * TILE_H + NWELL_Y[0], right + 1.5, gr * TILE_H + NWELL_Y[1])
        box(cell, LVTN, left, gr * TILE_H + LVTN_Y[0], right, gr * TILE_H + LVTN_Y[1])

    # tiles
    for gr in range(ROWS + 2):
        for gc in range(COLUMNS + 2):
            ox, oy = tile_origin(gc, gr)
            key = (gc - 1, gr - 1)
            if key not in tiles:
                dummy(cell, ox, oy)
                continue
            unit, side = tiles[key]
            capacitor(cell, ox, oy)
            switches(cell, ox, oy, switch_spec(unit, side), lines[gc - 1])

    # control lines up each column, ports at the bottom edge
    top = ROWS * TILE_H + VDDA_RAIL[0]
    for column, nets in lines.items():
        ox, _ = tile_origin(column + 1, 0)
        for net, x in nets.items():
            box(cell, MET2, ox + x - 0.15, 0.0, ox + x + 0.15, top)
            label(cell, MET2, net, ox + x, 0.3)

    # top plates: met4 along each row, met5 over the centre column's dummies,
    # covering both neighbours whole to keep their lines' coupling balanced
    for r in range(ROWS):
        gr = r + 1
        for c in range(COLUMNS):
            if (c, r) not in tiles:
                continue
            ox, oy = tile_origin(c + 1, gr)
            y0, y1 = oy + BRIDGE_Y[0], oy + BRIDGE_Y[1]
            box(cell, MET4, ox + PATCH[0] - STUB, y0, ox + PATCH[2] + STUB, y1)
            if (c + 1, r) in tiles:
                box(cell, MET4, ox + PATCH[2], y0, ox + TILE_W + PATCH[0], y1)
        if (CENTRE, r) not in tiles:
            x_left, oy = tile_origin(CENTRE, gr)
            x_right, _ = tile_origin(CENTRE + 2, gr)
            via4(cell, x_left + VIA4_X, oy + VIA4_Y[1][0])
            via4(cell, x_right + VIA4_X, oy + VIA4_Y[1][0])
            box(cell, MET5, x_left + PATCH[0], oy + VIA4_Y[1][0] - 0.4,
                x_right + PATCH[2], oy + VIA4_Y[1][1] + 0.4)

    # The control lines cross each strip with nothing above them, where the top
    # plates' fringe would reach them. A met4 band on vss covers every strip; it
    # meets the dummies' own met4, which ties it to vss.
    for gr in range(ROWS + 2):
        y0 = max(0.0, gr * TILE_H + SHIELD_Y[0])
        box(cell, MET4, left, y0, right, gr * TILE_H + SHIELD_Y[1])

    # topp bus over the first column, topn over the last
    for net, column, first_row in (("topp", 0, 0), ("topn", COLUMNS - 1, 1)):
        ox, _ = tile_origin(column + 1, 0)
        bottom = (first_row + 1) * TILE_H + VIA4_Y[0][0] - 0.4
        box(cell, MET5, ox + BUS_X[0], bottom, ox + BUS_X[1], grid_h)
        for r in range(first_row, ROWS, 2):
            for y0, _ in VIA4_Y:
                via4(cell, ox + VIA4_X, (r + 1) * TILE_H + y0)
        label(cell, MET5, net, ox + (BUS_X[0] + BUS_X[1]) / 2, grid_h - 1.0)

    return lib


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/therm_dac.gds"
    build().write_gds(path)


if __name__ == "__main__":
    main()
