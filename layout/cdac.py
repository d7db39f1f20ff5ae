#!/usr/bin/env python3
# ==========================================================================
# cdac.py: DAC unit array and bottom-plate drivers
# ==========================================================================
"""Draw build/gds/cdac.gds, cdac_drv.gds and the cdac_side.gds view from the
kit devices in build/gds/pcells.gds (layout/pcells.py)."""

import argparse
import os
import sys

import gdstk

# --------------------------------------------------------------------------
# Layers
# --------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (125, 0), (126, 0), (133, 0), (134, 0)
TEXT = {METAL1: 8, METAL2: 10, METAL3: 30, TOPMETAL2: 134}

# --------------------------------------------------------------------------
# Array geometry, um (unit origin is its MIM corner)
# --------------------------------------------------------------------------
ROWS, COLUMNS = 8, 16
PITCH = 3.4
CENTRE_GAP = 3.0            # between columns 7 and 8, for the top-plate spine
RING_GAP_X = 4.2            # ring to core pitch, keeps TopMetal1 1.64 apart
MIM = 1.8
STRIP_INSET = 0.08          # top-plate strip inside the MIM edge
STRIP_OVERHANG = 0.8        # strip beyond the outer columns, as over a gap
TRACK_WIDTH, TRACK_PITCH = 0.3, 0.55
BUS_WIDTH, BUS_PITCH = 0.5, 1.0
BUSES = ["b_t1", "b_t2", "b_t3", "b16", "b8", "b4", "b2", "b1", "vrefp"]

# per quadrant: 8 + 8 + 8 + 4 + 2 + 1 + 1 = 32 units
QUADRANT = {"b_t1": 8, "b_t2": 8, "b_t3": 8, "b16": 4, "b8": 2, "b4": 1, "odd": 1}
ODD = {"ne": "b2", "sw": "b2", "nw": "b1", "se": "vrefp"}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pin(cell, layer, name, x, y):
    cell.add(gdstk.Label(name, (x, y), layer=TEXT[layer], texttype=25))


def column_x(column):
    return column * PITCH + (CENTRE_GAP if column >= COLUMNS // 2 else 0.0)


# --------------------------------------------------------------------------
# Common-centroid placement
# --------------------------------------------------------------------------
def slot_features(column, row):
    """What sets a unit's parasitic and gradient error: outer row, outer
    column, the column beside the spine, and the squared distance."""
    x = (column + 0.5) * PITCH + CENTRE_GAP / 2
    y = (row + 0.5) * PITCH
    return (row == ROWS // 2 - 1, column == COLUMNS // 2 - 1, column == 0, (x * x + y * y) / 400)


def imbalance(order):
    """Sum over groups and features of the squared distance from the even share."""
    slots = list(order)
    total = len(slots)
    cost = 0.0
    for feature in range(4):
        whole = sum(slot_features(*slot)[feature] for slot in slots)
        for group, count in QUADRANT.items():
            held = sum(slot_features(*slot)[feature] for slot in slots if order[slot] == group)
            cost += (held - count * whole / total) ** 2
    return cost


def quadrant_order():
    """Group of each quadrant slot.

    Slots are first dealt from the centre outwards to the group furthest
    behind its even share, then pairs are swapped while that lowers the
    imbalance, so that edge rows and columns, the spine and the distance
    from the centre are shared by the groups in proportion to their size."""
    slots = sorted(((column, row) for column in range(COLUMNS // 2) for row in range(ROWS // 2)),
                   key=lambda slot: slot_features(*slot)[3])
    total = sum(QUADRANT.values())
    given = {group: 0 for group in QUADRANT}
    order = {}
    for index, slot in enumerate(slots):
        group = max(QUADRANT, key=lambda name: (QUADRANT[name] * (index + 1) / total - given[name],
                                                -QUADRANT[name]))
        given[group] += 1
        order[slot] = group

    cost, improved = imbalance(order), True
    while improved:
        improved = False
        for first in slots:
            for second in slots:
                if order[first] == order[second]:
                    continue
                order[first], order[second] = order[second], order[first]
                trial = imbalance(order)
                if trial < cost - 1e-9:
                    cost, improved = trial, True
                else:
                    order[first], order[second] = order[second], order[first]
    return order


def placement():
    """{(column, row): net} for the 128 units, mirrored into four quadrants."""
    units = {}
    half_columns, half_rows = COLUMNS // 2, ROWS // 2
    for (column, row), group in quadrant_order().items():
        for quadrant, flip_x, flip_y in (("ne", 1, 1), ("nw", -1, 1), ("se", 1, -1), ("sw", -1, -1)):
            net = ODD[quadrant] if group == "odd" else group
            place = (half_columns + column if flip_x > 0 else half_columns - 1 - column,
                     half_rows + row if flip_y > 0 else half_rows - 1 - row)
            units[place] = net
    return units


# --------------------------------------------------------------------------
# Unit array
# --------------------------------------------------------------------------
def dummy(cell, unit, x, y, side):
    """Ring unit with both plates on vrefp: a TopVia1 outside the MIM joins them."""
    cell.add(gdstk.Reference(unit, (x, y)))
    near, far = MIM + 0.68, MIM + 1.10
    if side == "up":
        via_box, metal_box = (0.69, near, 1.11, far), (0.08, 0.08, 1.72, far + 0.42)
    elif side == "down":
        via_box, metal_box = (0.69, MIM - far, 1.11, MIM - near), (0.08, MIM - far - 0.42, 1.72, 1.72)
    elif side == "left":
        via_box, metal_box = (MIM - far, 0.69, MIM - near, 1.11), (MIM - far - 0.42, 0.08, 1.72, 1.72)
    else:
        via_box, metal_box = (near, 0.69, far, 1.11), (0.08, 0.08, far + 0.42, 1.72)
    rect(cell, TOPVIA1, x + via_box[0], y + via_box[1], x + via_box[2], y + via_box[3])
    rect(cell, TOPMETAL1, x + metal_box[0], y + metal_box[1], x + metal_box[2], y + metal_box[3])


def draw_cdac(unit, units):
    cell = gdstk.Cell("cdac")
    left, right = column_x(0) - RING_GAP_X, column_x(COLUMNS - 1) + RING_GAP_X
    bottom, top = -PITCH, ROWS * PITCH

    # units and top-plate strips
    for column, row in units:
        cell.add(gdstk.Reference(unit, (column_x(column), row * PITCH)))
    for row in range(ROWS):
        y = row * PITCH
        rect(cell, TOPMETAL1, column_x(0) - STRIP_OVERHANG, y + STRIP_INSET,
             column_x(COLUMNS - 1) + MIM + STRIP_OVERHANG, y + MIM - STRIP_INSET)

    # top-plate spine over the centre gap
    # The net leaves on TopMetal2, because TopMetal1 would need 1.64 um of
    # clearance to the ring's own TopMetal1 on either side.
    spine_x = column_x(COLUMNS // 2 - 1) + MIM + (PITCH + CENTRE_GAP - MIM) / 2
    middle_y = ROWS // 2 * PITCH - (PITCH - MIM) / 2
    rect(cell, TOPMETAL1, spine_x - 0.95, STRIP_INSET, spine_x + 0.95, (ROWS - 1) * PITCH + MIM - STRIP_INSET)
    via(cell, TOPVIA2, spine_x, middle_y, 0.9)
    spine_top = top + MIM + 1.6
    rect(cell, TOPMETAL2, spine_x - 1.0, middle_y - 1.0, spine_x + 1.0, spine_top)
    pin(cell, TOPMETAL2, "top", spine_x, spine_top - 1.0)

    # dummy ring on vrefp, Metal5 joined all round
    for column in range(COLUMNS):
        dummy(cell, unit, column_x(column), top, "up")
        dummy(cell, unit, column_x(column), bottom, "down")
    for x in (left, right):
        dummy(cell, unit, x, top, "up")
        dummy(cell, unit, x, bottom, "down")
    for row in range(ROWS):
        dummy(cell, unit, left, row * PITCH, "left")
        dummy(cell, unit, right, row * PITCH, "right")
    rect(cell, METAL5, left - 0.6, top - 0.6, right + 2.4, top + 3.0)
    rect(cell, METAL5, left - 0.6, bottom - 1.2, right + 2.4, bottom + 2.4)
    rect(cell, METAL5, left - 1.2, bottom - 1.2, left + 2.4, top + 3.0)
    rect(cell, METAL5, right - 0.6, bottom - 1.2, right + 3.0, top + 3.0)

    # bottom-plate buses on Metal3 under the ring
    bus_y = {net: bottom - 1.2 - 1.0 - BUS_PITCH * (index + 0.5) for index, net in enumerate(BUSES)}
    for net, y in bus_y.items():
        rect(cell, METAL3, left - 1.2, y - BUS_WIDTH / 2, right + 3.0, y + BUS_WIDTH / 2)
        pin(cell, METAL3, net, left - 0.9, y)

    # Metal4 tracks under each column, one a net, kept under the Metal5 plates
    for column in range(COLUMNS):
        nets = sorted({net for (c, _), net in units.items() if c == column}, key=BUSES.index)
        for track, net in enumerate(nets):
            x = column_x(column) - 0.6 + 0.2 + TRACK_WIDTH / 2 + track * TRACK_PITCH
            rows = [row for (c, row), n in units.items() if c == column and n == net]
            for row in rows:
                via(cell, VIA4, x, row * PITCH + MIM / 2, 0.19)
            rect(cell, METAL4, x - TRACK_WIDTH / 2, bus_y[net] - 0.2,
                 x + TRACK_WIDTH / 2, max(rows) * PITCH + MIM / 2 + 0.2)
            via(cell, VIA3, x, bus_y[net], 0.19)

    # ring to the vrefp bus at both bottom corners
    for x in (left + MIM / 2, right + MIM / 2):
        via(cell, VIA4, x, bottom - 0.8, 0.19)
        rect(cell, METAL4, x - TRACK_WIDTH / 2, bus_y["vrefp"] - 0.2, x + TRACK_WIDTH / 2, bottom - 0.6)
        via(cell, VIA3, x, bus_y["vrefp"], 0.19)
    return cell, bus_y


# --------------------------------------------------------------------------
# Drivers
# --------------------------------------------------------------------------
DRIVERS = [("t1", "b_t1", "t"), ("t2", "b_t2", "t"), ("t3", "b_t3", "t"), ("16", "b16", "16"),
           ("8", "b8", "8"), ("4", "b4", "4"), ("2", "b2", "2"), ("1", "b1", "1")]
SLICE = 4.2
DRV_WIDTH = 35.0
NMOS_TOP, PMOS_BOTTOM = 4.6, 6.8        # active edges facing the gate joint
MIDDLE = 5.7                            # output bar and gate contact
DRV_TOP = 11.8


def extent(cell, layer):
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == layer]
    return min(b[0][0] for b in boxes), min(b[0][1] for b in boxes), \
        max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)


def stripes(cell):
    """Source and drain Metal1 stripes, left to right: (x0, y0, x1, y1)."""
    found = {}
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == METAL1:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found[round(x0, 3)] = (x0, y0, x1, y1)
    return [found[key] for key in sorted(found)]


def device(drv, cell, x, y_edge, upward):
    """Place a device with its active edge at y_edge and strap its gates
    beyond that edge; return its stripes and its right edge."""
    _, ay0, ax1, ay1 = extent(cell, ACTIV)
    y = y_edge - ay1 if upward else y_edge - ay0
    drv.add(gdstk.Reference(cell, (x, y)))
    px1 = extent(cell, GATPOLY)[2]
    if upward:
        strap = (y + ay1 + 0.08, y + ay1 + 0.38)
    else:
        strap = (y + ay0 - 0.38, y + ay0 - 0.08)
    rect(drv, GATPOLY, x - 0.5, strap[0], x + px1, strap[1])
    return [(x + x0, y + y0, x + x1, y + y1) for x0, y0, x1, y1 in stripes(cell)], x + ax1


def draw_drv(cells):
    drv = gdstk.Cell("cdac_drv")
    drv.add(gdstk.Reference(cells["tap_vss"], (0.5, 0.3)))
    drv.add(gdstk.Reference(cells["tap_vrefp"], (0.5, 10.0)))
    rect(drv, NWELL, 0.0, PMOS_BOTTOM - 0.4, DRV_WIDTH, 11.5)
    rect(drv, METAL1, 0.5, 1.6, DRV_WIDTH - 0.5, 2.1)
    pin(drv, METAL1, "vss", 1.0, 0.69)
    pin(drv, METAL1, "vrefn", 1.0, 1.85)
    pin(drv, METAL1, "vrefp", 1.0, 10.5)
    outputs = {}
    for index, (name, net, size) in enumerate(DRIVERS):
        x = 1.2 + index * SLICE
        nmos, n_right = device(drv, cells["nmos_" + size], x, NMOS_TOP, True)
        pmos, p_right = device(drv, cells["pmos_" + size], x, PMOS_BOTTOM, False)

        # sources (even stripes) to the rails, drains to the output bar
        for k, (x0, y0, x1, y1) in enumerate(nmos):
            rect(drv, METAL1, x0, 2.0 if k % 2 == 0 else y0, x1, y1 if k % 2 == 0 else MIDDLE + 0.15)
        for k, (x0, y0, x1, y1) in enumerate(pmos):
            rect(drv, METAL1, x0, y0 if k % 2 == 0 else MIDDLE - 0.15, x1, 10.5 if k % 2 == 0 else y1)
        drains = [s for k, s in enumerate(nmos) if k % 2] + [s for k, s in enumerate(pmos) if k % 2]
        out_x = max(n_right, p_right) + 0.45
        rect(drv, METAL1, min(s[0] for s in drains), MIDDLE - 0.15, out_x + 0.2, MIDDLE + 0.15)
        rect(drv, METAL1, out_x - 0.2, MIDDLE - 0.2, out_x + 0.2, MIDDLE + 0.2)
        via(drv, VIA1, out_x, MIDDLE, 0.19)
        rect(drv, METAL2, out_x - 0.2, MIDDLE - 0.2, out_x + 0.2, DRV_TOP)
        pin(drv, METAL2, net, out_x, DRV_TOP - 0.3)
        outputs[net] = out_x

        # gate joint, contact and input
        rect(drv, GATPOLY, x - 0.5, NMOS_TOP + 0.08, x - 0.2, PMOS_BOTTOM - 0.08)
        via(drv, CONT, x - 0.35, MIDDLE, 0.16)
        rect(drv, METAL1, x - 0.55, MIDDLE - 0.2, x - 0.15, MIDDLE + 0.2)
        via(drv, VIA1, x - 0.35, MIDDLE, 0.19)
        rect(drv, METAL2, x - 0.55, 0.0, x - 0.15, MIDDLE + 0.2)
        pin(drv, METAL2, "in_" + name, x - 0.35, 0.3)
    return drv, outputs


# --------------------------------------------------------------------------
# Array and drivers side by side (picture and top level only)
# --------------------------------------------------------------------------
def draw_side(cdac, bus_y, drv, outputs):
    side = gdstk.Cell("cdac_side")
    side.add(gdstk.Reference(cdac))
    low = min(bus_y.values()) - 1.0
    shift_x = (column_x(0) + column_x(COLUMNS - 1) + MIM - DRV_WIDTH) / 2
    shift_y = low - 1.0 - DRV_TOP
    side.add(gdstk.Reference(drv, (shift_x, shift_y)))
    for net, x in outputs.items():
        x += shift_x
        rect(side, METAL2, x - 0.2, shift_y + DRV_TOP - 0.4, x + 0.2, bus_y[net] + 0.25)
        via(side, VIA2, x, bus_y[net], 0.19)
    return side


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pcells", default="build/gds/pcells.gds")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)

    cells = {cell.name: cell for cell in gdstk.read_gds(args.pcells).cells}
    units = placement()
    counts = {net: list(units.values()).count(net) for net in BUSES}
    expected = {"b_t1": 32, "b_t2": 32, "b_t3": 32, "b16": 16, "b8": 8, "b4": 4, "b2": 2, "b1": 1, "vrefp": 1}
    if counts != expected:
        raise SystemExit(f"placement gives {counts}")

    cdac, bus_y = draw_cdac(cells["unit_cmim"], units)
    drv, outputs = draw_drv(cells)
    os.makedirs(args.out, exist_ok=True)
    write(cdac, os.path.join(args.out, "cdac.gds"))
    write(drv, os.path.join(args.out, "cdac_drv.gds"))
    write(draw_side(cdac, bus_y, drv, outputs), os.path.join(args.out, "cdac_side.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
