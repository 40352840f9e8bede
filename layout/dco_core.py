"""Draws dco_core: four class-F cores around a square with their fine banks and coupling wires."""

import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/dco_core.gds"

# LAYERS
GATPOLY, NWELL = (5, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
LABEL = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}

# FLOORPLAN (um)
CORE = 125.0        # side of one core, square so that its two drain exits line up after rotation
GAP = 8.0           # between cores, where the coupling wires sit
SIDE = 2 * CORE + GAP
ROW_PITCH = 5.0
ROW_BASE = 3.0
DRAIN_WINDOW = (78.0, 119.475)
GATE_WINDOW = (58.0, 70.0)
RINGS = {"vss": (-3.0, -1.0), "vt": (-6.0, -4.0), "vdd": (-9.0, -7.0)}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
variants = {}


# HELPERS

def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def place(cell, name, x, y, rotation=0, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", dict(params))
    cell.insert(db.DCellInstArray(variants[key].cell_index(), db.DTrans(rotation, False, x, y)))


STACK = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PADS = {"Metal2": M2, "Metal3": M3, "Metal4": M4, "Metal5": M5}


def via(cell, x, y, bottom, top, columns=1, rows=1):
    place(cell, "via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows,
          vt1_columns=1, vt1_rows=1)
    # the stack's own inner pads are below the minimum metal area (0.144 um2)
    for name in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
        if name in PADS:
            rect(cell, PADS[name], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def mos(cell, kind, x, y, width, fingers=1):
    place(cell, kind, x, y, w=width, l="0.13u", ng=str(fingers))


def resistor(cell, x, y, width, length):
    """rppd turned so that its current runs along x; (x, y) is the right end of the body."""
    place(cell, "rppd", x, y, rotation=1, w=width, l=length, b="0")


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(x, y)))


# FINE BANK ROW
# Inverters at the outer edge, the two 95 um bias resistors along the row, and the switch
# with its MIM pair in the drain columns at the inner end.

def bank_row(core, y):
    mos(core, "pmos", 2.0, y, "0.75u")     # MFgp, in the vdd well
    mos(core, "nmos", 5.5, y, "0.5u")      # MFgn
    mos(core, "nmos", 8.5, y, "0.5u")      # MFsn
    mos(core, "pmos", 12.0, y, "0.5u")     # MFsp, in the vt well
    for x in (2.405, 5.905, 8.905, 12.405):
        via(core, x, y - 0.31, "GatPoly", "Metal1")

    # code input f and the switch gate G
    rect(core, M1, 0.0, y - 0.45, 6.1, y - 0.2)
    rect(core, M1, 8.6, y - 0.45, 12.6, y - 0.2)
    rect(core, M1, 2.58, y, 2.74, y + 1.25)
    rect(core, M1, 5.57, y, 5.73, y + 1.25)
    rect(core, M1, 2.58, y + 0.95, 5.73, y + 1.25)
    via(core, 5.2, y + 1.1, "Metal1", "Metal2")
    rect(core, M2, 5.05, y + 1.0, 5.35, y + 1.85)
    rect(core, M2, 5.05, y + 1.55, 114.55, y + 1.85)
    rect(core, M2, 10.25, y - 0.435, 10.55, y + 1.85)
    via(core, 10.4, y - 0.33, "Metal1", "Metal2")

    # bias node S to the resistors' outer heads
    rect(core, M1, 9.08, y, 9.24, y + 1.25)
    rect(core, M1, 12.07, y, 12.23, y + 1.25)
    rect(core, M1, 9.08, y + 0.95, 17.37, y + 1.25)
    rect(core, M1, 16.9, y + 0.95, 17.37, y + 3.98)

    # supplies and ties
    rect(core, M1, 6.08, y, 6.24, y + 1.25)
    rect(core, M1, 8.57, y, 8.73, y + 1.25)
    rect(core, M1, 6.08, y + 0.95, 8.73, y + 1.25)
    rect(core, M1, 7.25, y + 1.1, 7.55, y + 2.4)
    via(core, 7.4, y + 1.1, "Metal1", "Metal3")
    place(core, "ptap1", 7.0, y + 2.2, w="0.78u", l="0.78u")
    via(core, 2.15, y + 0.375, "Metal1", "Metal3")
    place(core, "ntap1", 1.65, y + 2.3, w="1u", l="1u")
    via(core, 2.15, y + 2.8, "Metal1", "Metal3")
    via(core, 12.66, y + 0.25, "Metal1", "Metal3")
    place(core, "ntap1", 12.0, y + 2.3, w="1u", l="1u")
    via(core, 12.5, y + 2.8, "Metal1", "Metal3")

    # bias resistors RFa (to A) and RFb (to B)
    resistor(core, 112.5, y + 2.0, "0.5u", "95u")
    resistor(core, 112.5, y + 3.5, "0.5u", "95u")

    # switch MF between A and B, gate from the G track
    mos(core, "nmos", 114.0, y + 2.2, "1.5u")
    via(core, 114.405, y + 1.89, "GatPoly", "Metal1")
    via(core, 114.405, y + 1.7, "Metal1", "Metal2")
    rect(core, M1, 114.26, y + 1.595, 114.55, y + 1.97)
    rect(core, M1, 112.63, y + 2.02, 112.93, y + 3.2)
    rect(core, M1, 112.63, y + 2.9, 114.23, y + 3.2)
    rect(core, M1, 114.58, y + 3.7, 114.74, y + 4.2)
    rect(core, M1, 112.63, y + 3.9, 114.74, y + 4.2)
    place(core, "ptap1", 115.1, y + 0.1, w="0.78u", l="0.78u")
    via(core, 115.49, y + 0.49, "Metal1", "Metal3")

    # MIM pair: CFa top on dp, CFb top on dn, bottoms on A and B
    # The pair grew downwards from 1.875 um, so that the top edges keep their Metal5 gap to the B
    # strap and their overlap with the B exit.
    place(core, "cmim", 117.0, y + 0.885, w="1.990u", l="1.990u")
    place(core, "cmim", 121.8, y + 0.885, w="1.990u", l="1.990u")
    via(core, 113.5, y + 3.05, "Metal1", "Metal5")
    rect(core, M5, 113.3, y + 2.8, 116.5, y + 3.3)
    via(core, 113.5, y + 4.05, "Metal1", "Metal5")
    rect(core, M5, 113.3, y + 3.8, 121.5, y + 4.3)
    rect(core, M5, 121.2, y + 3.4, 124.275, y + 4.3)


# PAIR AND FIXED TANK

def pair(core, x, gate_via):
    """One 24u ng=8 pair device at (x, 48); its drain strips join on a Metal2 strap at y 49.5."""
    mos(core, "nmos", x, 48.0, "24u", fingers=8)
    rect(core, GATPOLY, x + 0.30, 47.30, x + 4.08, 47.82)
    for finger in range(8):
        via(core, x + 0.405 + 0.51 * finger, 47.5, "GatPoly", "Metal1")
    rect(core, M1, gate_via - 0.3, 47.35, x + 4.2, 47.65)
    for strip in range(9):
        left = x + 0.07 + 0.51 * strip
        if strip % 2:
            via(core, left + 0.08, 49.5, "Metal1", "Metal2", rows=3)
        else:
            rect(core, M1, left, 51.0, left + 0.16, 51.6)
    rect(core, M1, x + 0.07, 51.3, x + 4.31, 51.6)
    via(core, x + 3.5, 51.45, "Metal1", "Metal3")


def hub(core):
    pair(core, 100.0, 98.8)    # XMp: drain dp, gate gn
    pair(core, 108.0, 107.0)   # XMn: drain dn, gate gp
    rect(core, M3, 103.2, 51.2, 115.7, 51.7)
    place(core, "ptap1", 105.2, 48.5, w="0.78u", l="0.78u")
    via(core, 105.59, 48.89, "Metal1", "Metal3")
    rect(core, M3, 105.4, 48.8, 105.8, 51.7)

    # XMp drain to dp, XMn drain to dn
    rect(core, M2, 100.5, 49.2, 103.8, 49.8)
    rect(core, M2, 101.7, 49.2, 102.3, 53.85)
    via(core, 102.0, 53.5, "Metal2", "TopMetal1", columns=2, rows=2)
    rect(core, TM1, 100.5, 52.5, 103.5, 73.0)
    rect(core, M2, 108.5, 49.2, 123.05, 49.8)
    via(core, 122.7, 49.5, "Metal2", "TopMetal1", columns=2, rows=2)

    # XCD: top on dp, bottom on dn, kept clear of the gn bar below it to avoid drain-gate coupling
    # Its upper right corner stays where the 19.64 um MIM had it, so the Metal5 exit still lands.
    place(core, "cmim", 99.845, 74.845, w="18.295u", l="18.295u")
    rect(core, TM1, 97.3, 72.3, 119.34, 94.34)
    rect(core, M5, 118.0, 80.0, 124.0, 84.0)
    via(core, 122.7, 82.0, "Metal5", "TopMetal1", columns=2, rows=2)

    # drain columns over the bank and the exits
    rect(core, TM1, 116.4, ROW_BASE + 0.4, 119.475, 73.0)
    rect(core, TM1, 121.2, ROW_BASE + 0.4, 124.275, DRAIN_WINDOW[1])
    rect(core, TM1, 121.2, DRAIN_WINDOW[0], CORE, DRAIN_WINDOW[1])
    rect(core, TM1, 105.0, 94.0, 115.0, 121.5)
    rect(core, TM1, DRAIN_WINDOW[0], 121.0, DRAIN_WINDOW[1], CORE)

    # gates: gn leaves to the right on Metal4, gp leaves upwards on Metal4
    # The bars are 2 um wide and widen to the coupling wire only at the exit, to keep their
    # capacitance to the substrate low.
    via(core, 98.8, 47.5, "Metal1", "Metal4")
    rect(core, M4, 98.3, 47.2, 99.3, 64.0)
    rect(core, M4, 72.0, 63.0, CORE, 65.0)
    rect(core, M4, CORE - 3.0, GATE_WINDOW[0], CORE, GATE_WINDOW[1])
    rect(core, M4, 63.0, 72.0, 65.0, CORE)
    rect(core, M4, GATE_WINDOW[0], CORE - 3.0, GATE_WINDOW[1], CORE)
    via(core, 107.0, 47.5, "Metal1", "Metal3")
    rect(core, M3, 106.7, 45.7, 107.3, 47.6)
    rect(core, M3, 63.7, 45.7, 107.3, 46.3)
    rect(core, M3, 63.7, 45.7, 64.3, 73.5)
    via(core, 64.0, 73.2, "Metal3", "Metal4")

    # XCG: top on gp, bottom on gn
    place(core, "cmim", 60.0, 60.0, w="6.330u", l="6.330u")
    rect(core, TM1, 58.8, 58.8, 67.53, 67.53)
    rect(core, M5, 66.5, 61.5, 74.0, 64.5)
    via(core, 73.0, 63.0, "Metal4", "Metal5", columns=2, rows=2)
    rect(core, TM1, 61.5, 67.0, 64.5, 75.5)
    via(core, 63.0, 74.5, "Metal4", "TopMetal1", columns=2, rows=2)


# CORE

def draw_core():
    core = layout.create_cell("dco_core_quarter")
    for row in range(8):
        bank_row(core, ROW_BASE + row * ROW_PITCH)
    hub(core)

    # wells and supply rails down to the rings
    last = ROW_BASE + 7 * ROW_PITCH
    rect(core, NWELL, 0.6, ROW_BASE - 1.0, 4.0, last + 4.0)
    rect(core, NWELL, 10.6, ROW_BASE - 1.0, 14.0, last + 4.0)
    for x, net in ((2.15, "vdd"), (7.4, "vss"), (12.6, "vt"), (115.5, "vss")):
        low = RINGS[net][0]
        rect(core, M3, x - 0.3, low, x + 0.3, last + 3.0 if x < 100 else 51.7)
        via(core, x, sum(RINGS[net]) / 2, "Metal3", "Metal4")
    return core


# SQUARE AND COUPLING WIRES
# Core i is core 0 turned by i quarter turns about the centre, so its drains dp and dn face
# the nodes Ni and Ni+1. The gap after core i holds the node Ni+1, where the mode-rejection
# wires join dn and gn of core i to dp and gp of core i+1.

def turn(i):
    return [db.DTrans(0, False, 0, 0), db.DTrans(1, False, SIDE, 0),
            db.DTrans(2, False, SIDE, SIDE), db.DTrans(3, False, 0, SIDE)][i]


def coupling_wire(name, window, width, top_layer):
    """One rppd across the gap with rows of vias up to the exits on either side."""
    cell = layout.create_cell(name)
    low, high = window
    resistor(cell, CORE + GAP / 2 + 0.25, low + 0.5, width, "0.5u")
    body_high = low + 0.5 + float(width.rstrip("u"))
    rect(cell, M1, CORE + 1.2, low + 0.5, CORE + 3.62, body_high)
    rect(cell, M1, CORE + 4.38, low + 0.5, CORE + 6.8, body_high)
    y = low + 1.0
    while y < body_high - 0.5:
        via(cell, CORE + 1.6, y, "Metal1", top_layer, columns=2, rows=2)
        via(cell, CORE + 6.4, y, "Metal1", top_layer, columns=2, rows=2)
        y += 2.0
    layer = TM1 if top_layer == "TopMetal1" else M4
    rect(cell, layer, CORE - 0.5, low, CORE + 2.5, high)
    rect(cell, layer, CORE + 5.5, low, CORE + GAP + 0.5, high)
    return cell


def draw_top():
    top = layout.create_cell("dco_core")
    core = draw_core()
    for i in range(4):
        top.insert(db.DCellInstArray(core.cell_index(), turn(i)))

    # 40.5u and 11.5u at the least rppd length keep the schematic's 4.9 and 17.4 ohm
    wires = [coupling_wire("drain_wire", DRAIN_WINDOW, "40.5u", "TopMetal1"),
             coupling_wire("gate_wire", GATE_WINDOW, "11.5u", "Metal4")]
    for wire in range(8):
        top.insert(db.DCellInstArray(wires[wire // 4].cell_index(), turn(wire % 4)))

    # LABELS
    # drains and gates on their exits, code inputs on their bars (unit k sits in core k mod 4)
    for i in range(4):
        exits = ((f"d{i}p", TM1, 100.0, CORE - 2.0), (f"d{i}n", TM1, CORE - 2.0, 100.0),
                 (f"g{i}p", M4, 64.0, CORE - 2.0), (f"g{i}n", M4, CORE - 2.0, 64.0))
        exits += tuple((f"f{i + 4 * row}", M1, 0.3, ROW_BASE + row * ROW_PITCH - 0.33) for row in range(8))
        for text, layer, x, y in exits:
            point = turn(i) * db.DPoint(x, y)
            label(top, layer, text, point.x, point.y)

    # SUPPLY RINGS
    for net, (low, high) in RINGS.items():
        for i in range(4):
            box = turn(i) * db.DBox(low, low, SIDE - low, high)
            rect(top, M4, box.left, box.bottom, box.right, box.top)
        label(top, M4, net, SIDE / 2, (low + high) / 2)
    return top


top = draw_top()
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
