"""Draws the demodulator's analog core for SKY130 as GDS, one cell per block and a top cell."""

import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
DEVICES = ROOT / "build" / "layout" / "devices"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

# LAYERS
LAYER = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "cap2m": (97, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# cut layer between a metal and the one above: size, spacing, enclosure below, enclosure above
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.09),
    "met4": ("via4", 0.80, 0.80, 0.19, 0.31),
}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30, "met5": 1.60}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))


def wire(cell, layer, points, width):
    """A Manhattan path of rectangles, each segment extended by half the width at its ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def cuts(cell, name, size, space, x0, y0, x1, y1):
    """Fills a rectangle with an array of cuts, centred, at least one."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    left = (x0 + x1 - (nx * pitch - space)) / 2
    bottom = (y0 + y1 - (ny * pitch - space)) / 2
    for i in range(nx):
        for j in range(ny):
            x = snap(left + i * pitch)
            y = snap(bottom + j * pitch)
            rect(cell, name, x, y, x + size, y + size)


def via(cell, x0, y0, x1, y1, bottom, top):
    """A via stack from metal bottom to metal top whose cuts fill the rectangle given."""
    first, last = METALS.index(bottom), METALS.index(top)
    for level in METALS[first:last]:
        name, size, space, below, above = CUT[level]
        upper = METALS[METALS.index(level) + 1]
        width = max(x1 - x0, size)
        height = max(y1 - y0, size)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        cuts(cell, name, size, space, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
        for metal, margin in ((level, below), (upper, above)):
            grow = max(margin, (MIN_WIDTH[metal] - size) / 2)
            rect(cell, metal, cx - width / 2 - grow, cy - height / 2 - grow,
                 cx + width / 2 + grow, cy + height / 2 + grow)


def pin(cell, layer, x0, y0, x1, y1, name):
    """A port: metal, its pin shape and its label."""
    rect(cell, layer, x0, y0, x1, y1)
    layer_number, datatype = PIN[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer_number, datatype=datatype))
    layer_number, datatype = TEXT[layer]
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer_number, texttype=datatype))


# DEVICES FROM MAGIC'S GENERATORS

def generate(specs):
    """Draws each device with Magic's sky130 generator in one batch run and returns the cells.

    specs maps a cell name to (device, parameters); the parameters override the generator's
    defaults.
    """
    DEVICES.mkdir(parents=True, exist_ok=True)
    # Magic loads a .mag left by an earlier run and draws over it, so start from none
    for name in specs:
        (DEVICES / f"{name}.mag").unlink(missing_ok=True)
    lines = []
    for name, (device, parameters) in specs.items():
        values = " ".join(f"{key} {value}" for key, value in parameters.items())
        lines += [
            f"load {name}",
            "box 0 0 0 0",
            f"set p [dict merge [sky130::{device}_defaults] {{{values}}}]",
            f"sky130::{device}_draw $p",
            f"save {name}",
            f"gds write {name}.gds",
        ]
    lines.append("quit -noprompt")
    script = DEVICES / "generate.tcl"
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
        cwd=DEVICES, capture_output=True, text=True, timeout=600,
    )
    (DEVICES / "generate.log").write_text(result.stdout + result.stderr)
    cells = {}
    for name in specs:
        path = DEVICES / f"{name}.gds"
        if result.returncode != 0 or not path.exists():
            sys.exit(f"layout: Magic did not draw {name}, see {DEVICES / 'generate.log'}")
        for cell in gdstk.read_gds(str(path)).cells:
            if cell.name == name:
                cells[name] = cell
    return cells


def shapes(cell, layer):
    """Bounding boxes of one layer's shapes in a cell, left to right and bottom to top."""
    number, datatype = LAYER[layer]
    boxes = [p.bounding_box() for p in cell.polygons if p.layer == number and p.datatype == datatype]
    return sorted(boxes, key=lambda b: (round(b[0][0], 3), round(b[0][1], 3)))


def place(parent, cell, x, y, rotation=0, x_reflection=False):
    reference = gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection)
    parent.add(reference)
    return reference


# AVERAGING FILTER

def averaging_filter(library):
    cell = gdstk.Cell("averaging_filter")

    # Magic's generator stops a MIM at 30 um a side unless wmax and lmax are raised.
    devices = generate({
        "averaging_filter_section": ("sky130_fd_pr__pfet_01v8_lvt", {"w": 0.42, "l": 16, "nf": 1, "guard": 0}),
        "averaging_filter_cap": ("sky130_fd_pr__cap_mim_m3_1", {"w": 50, "l": 50, "wmax": 50, "lmax": 50}),
    })
    section = devices["averaging_filter_section"]
    cap = devices["averaging_filter_cap"]

    # pseudo-resistor, four sections in two rows
    left, right = 11.5, 28.5
    bottom, top = 3.0, 5.0
    for x in (left, right):
        for y in (bottom, top):
            place(cell, section, x, y)
    for y in (bottom, top):
        rect(cell, "psdm", left - 8.415, y - 0.335, right + 8.415, y + 0.335)

    # series joints
    rect(cell, "met1", left + 8.03, bottom - 0.21, right - 8.03, bottom + 0.21)
    rect(cell, "met1", left + 8.03, top - 0.21, right - 8.03, top + 0.21)
    for y in (bottom, top):
        rect(cell, "met1", right + 8.03, y - 0.21, right + 8.8, y + 0.21)
    rect(cell, "met1", right + 8.5, bottom - 0.21, right + 8.8, top + 0.21)

    # gates and the vavg end
    rect(cell, "met1", left - 7.98, bottom + 0.415, right + 7.98, top - 0.415)
    rect(cell, "met1", left - 8.26, bottom + 0.415, left - 7.98, top + 1.3)
    rect(cell, "met1", left - 8.26, top + 0.415, right + 7.98, top + 1.3)

    # n-well and its tap on venv
    tap_left, tap_right = left - 9.21, left - 8.8
    rect(cell, "nwell", tap_left - 0.3, bottom - 1.6, right + 8.6, top + 0.9)
    for x0, y0, x1, y1 in ((tap_left, bottom - 1.3, tap_right, bottom + 0.6),
                           (tap_left, bottom - 1.3, right + 8.3, bottom - 0.89)):
        rect(cell, "tap", x0, y0, x1, y1)
        rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "licon", 0.17, 0.17, tap_left + 0.12, bottom - 0.48, tap_right - 0.12, bottom + 0.48)
    cuts(cell, "licon", 0.17, 0.17, tap_right + 0.5, bottom - 1.18, right + 8.18, bottom - 1.01)
    via(cell, tap_left, bottom - 0.45, tap_right, bottom + 0.45, "li", "met1")
    rect(cell, "met1", tap_left - 1.2, bottom - 0.21, left - 8.03, bottom + 0.21)

    # venv pin
    venv_x = tap_left - 0.9
    via(cell, venv_x - 0.3, bottom - 0.3, venv_x + 0.3, bottom + 0.3, "met1", "met2")
    wire(cell, "met2", [(venv_x, bottom), (venv_x, 0.3)], 0.6)
    pin(cell, "met2", venv_x - 0.3, 0, venv_x + 0.3, 0.6, "venv")

    # capacitor, top plate up from the vavg stack
    cap_x, cap_y = 25.93, 32.8
    place(cell, cap, cap_x, cap_y)
    vavg_x = left - 2.5
    via(cell, vavg_x - 0.5, top + 0.6, vavg_x + 0.5, top + 1.1, "met1", "met4")
    rect(cell, "met4", vavg_x - 0.8, top + 0.5, vavg_x + 0.8, cap_y - 24.0)

    # vavg pin
    wire(cell, "met2", [(vavg_x, top + 0.85), (vavg_x, 0.3)], 0.6)
    pin(cell, "met2", vavg_x - 0.3, 0, vavg_x + 0.3, 0.6, "vavg")

    # vss pin on a tab of the bottom plate
    rect(cell, "met3", cap_x + 24.0, 0.6, cap_x + 25.93, cap_y - 24.0)
    pin(cell, "met3", cap_x + 24.0, 0, cap_x + 25.93, 0.6, "vss")

    # substrate tie under the tab
    tie_left, tie_right = cap_x + 24.4, cap_x + 25.5
    rect(cell, "tap", tie_left, 1.5, tie_right, 2.5)
    rect(cell, "psdm", tie_left - 0.125, 1.375, tie_right + 0.125, 2.625)
    rect(cell, "li", tie_left, 1.5, tie_right, 2.5)
    cuts(cell, "licon", 0.17, 0.17, tie_left + 0.12, 1.62, tie_right - 0.12, 2.38)
    via(cell, tie_left + 0.1, 1.65, tie_right - 0.1, 2.35, "li", "met3")
    return cell


# ENVELOPE DETECTOR

DETECTOR = "envelope_detector"
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.32
TRUNK_WIDTH = 0.4
POWER_WIDTH = 2.0


def _detector_devices():
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    mim = "sky130_fd_pr__cap_mim_m3_1"
    plain = {"nf": 1, "guard": 0, "botc": 0}
    specs = {
        "pair": (nfet, {"w": 3, "l": 1, "nf": 1, "guard": 0, "topc": 0}),
        "ref": (nfet, {"w": 4, "l": 8, **plain}),
        "long": (nfet, {"w": 1, "l": 20, **plain}),
        "column": (nfet, {"w": 1, "l": 20, "nf": 1, "guard": 0}),
        "replica": (nfet, {"w": 1, "l": 1, **plain}),
        "hold": (nfet, {"w": 0.42, "l": 4, **plain}),
        "kick": (nfet, {"w": 0.42, "l": 1, **plain}),
        "diode": (nfet, {"w": 5, "l": 1, "nf": 48, "guard": 0, "botc": 0}),
        "short": ("sky130_fd_pr__nfet_01v8_lvt", {"w": 4, "l": 0.5, **plain}),
        "mirror": (pfet, {"w": 2, "l": 16, **plain}),
        "tail": ("sky130_fd_pr__pfet_01v8_lvt", {"w": 6, "l": 2, **plain}),
        "leak": (pfet, {"w": 2, "l": 0.5, **plain}),
        "accumulation": ("sky130_fd_pr__pfet_g5v0d10v5",
                         {"w": 22.22, "l": 20, "nf": 1, "guard": 1, "botc": 0}),  # 9 units of xcfm
        "bias": ("sky130_fd_pr__res_high_po_0p35", {"w": 0.35, "l": 12.835, "nx": 8, "snake": 1, "guard": 0}),
        "input": (mim, {"w": 16, "l": 16}),
        "small": (mim, {"w": 5, "l": 5}),
        "timer": (mim, {"w": 50, "l": 50, "wmax": 50, "lmax": 50}),
    }
    cells = generate({f"{DETECTOR}_{name}": spec for name, spec in specs.items()})
    return {name: cells[f"{DETECTOR}_{name}"] for name in specs}


def _largest(cell, layer):
    return max(shapes(cell, layer), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))


TAPS = {}


def _tap_cell(kind, height):
    """A vertical substrate (p) or n-well (n) tap strip from y = 0 to height, met1 on top.

    Its diffusion reaches down to the row's horizontal tap strip (see _tap_strip).
    """
    name = f"{DETECTOR}_{kind}tap_{round(height * 1000)}"
    if name in TAPS:
        return TAPS[name]
    cell = TAPS[name] = gdstk.Cell(name)
    rect(cell, "tap", -0.205, -1.01, 0.205, height)
    rect(cell, "psdm" if kind == "p" else "nsdm", -0.33, -1.135, 0.33, height + 0.125)
    if kind == "n":
        rect(cell, "nwell", -0.455, -1.19, 0.455, height + 0.18)
    cuts(cell, "licon", 0.17, 0.18, -0.085, 0.12, 0.085, height - 0.12)
    rect(cell, "li", -0.085, 0.04, 0.085, height - 0.04)
    cuts(cell, "mcon", 0.17, 0.2, -0.085, 0.12, 0.085, height - 0.12)
    rect(cell, "met1", -0.145, 0.06, 0.145, height - 0.06)
    return cell


def _tap_strip(cell, kind, x0, x1, y=0.0):
    """A horizontal tap under a row, on li only so that the row's met1 stubs can cross it."""
    rect(cell, "tap", x0, y - 1.01, x1, y - 0.6)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 1.135, x1 + 0.125, y - 0.475)
    if kind == "n":
        rect(cell, "nwell", x0 - 0.18, y - 1.19, x1 + 0.18, y - 0.42)
    cuts(cell, "licon", 0.17, 0.18, x0 + 0.12, y - 0.89, x1 - 0.12, y - 0.72)
    rect(cell, "li", x0 + 0.04, y - 0.89, x1 - 0.04, y - 0.72)


def _terminal(net, x, y, direction, layer="met1", top=None):
    return {"net": net, "x": x, "y": y, "dir": direction, "layer": layer, "top": top}


def _mos(row, device, x, y, strip_nets, gate):
    """Places a generated MOS device and lists its strips and gate pads.

    Gate pads above the diffusion take stubs up and the strips stubs down; a device with its
    gate pads below is the other way round.
    """
    place(row["cell"], device, x, y)
    (_, diff_bottom), (_, diff_top) = _largest(device, "diff")
    pads, strips = [], []
    for (x0, y0), (x1, y1) in shapes(device, "met1"):
        box = (x0 + x, y0 + y, x1 + x, y1 + y)
        if y0 > diff_top:
            pads.append(("up", box))
        elif y1 < diff_bottom:
            pads.append(("down", box))
        else:
            strips.append(box)
    strips.sort()
    assert len(strips) == len(strip_nets), (len(strips), strip_nets)
    flipped = any(direction == "down" for direction, _ in pads)
    for (x0, y0, x1, y1), net in zip(strips, strip_nets):
        if flipped:
            row["terminals"].append(_terminal(net, (x0 + x1) / 2, y1, "up"))
        else:
            row["terminals"].append(_terminal(net, (x0 + x1) / 2, y0, "down", top=y1))
    for direction, (x0, y0, x1, y1) in pads:
        if direction == "up":
            row["terminals"].append(_terminal(gate, (x0 + x1) / 2, y1, "up"))
        else:
            row["terminals"].append(_terminal(gate, (x0 + x1) / 2, y0, "down", top=y1))


def _mim(row, device, x, y, top_net, bottom_net, side, bottom_at="right", top_stub=True):
    """Places a MIM and brings both plates out to met3 stubs on one side (up or down)."""
    cell = row["cell"]
    place(cell, device, x, y)
    (px0, py0), (px1, py1) = _largest(device, "met3")
    (tx0, ty0), (tx1, ty1) = _largest(device, "met4")
    px0, px1, tx0, tx1 = px0 + x, px1 + x, tx0 + x, tx1 + x
    py0, py1, ty0, ty1 = py0 + y, py1 + y, ty0 + y, ty1 + y
    sign = 1 if side == "up" else -1
    edge = py1 if side == "up" else py0
    plate = ty1 if side == "up" else ty0
    if top_stub:
        tx = tx0 + 1.0 if bottom_at == "right" else tx1 - 1.0
        landing = edge + sign * 1.6
        rect(cell, "met4", tx - 0.3, plate - sign * 0.5, tx + 0.3, landing + sign * 0.3)
        via(cell, tx - 0.1, landing - 0.1, tx + 0.1, landing + 0.1, "met3", "met4")
        row["terminals"].append(_terminal(top_net, tx, landing, side, "met3"))
    bx = px1 - 1.0 if bottom_at == "right" else px0 + 1.0
    rect(cell, "met3", bx - 0.3, edge - sign * 0.5, bx + 0.3, edge + sign * 0.3)
    row["terminals"].append(_terminal(bottom_net, bx, edge, side, "met3"))
    return (tx0, ty0, tx1, ty1)


def _resistor(row, device, x, y, nets):
    """Places a snaked poly resistor with both ends at the bottom, on met1."""
    cell = row["cell"]
    place(cell, device, x, y)
    ends = sorted(shapes(device, "li"))
    for ((x0, y0), (x1, y1)), net in zip(ends, nets):
        x0, x1, y0, y1 = x0 + x, x1 + x, y0 + y, y1 + y
        cuts(cell, "mcon", 0.17, 0.2, x0, y0 + 0.1, x1, y1 - 0.1)
        rect(cell, "met1", x0, y0, x1, y1)
        row["terminals"].append(_terminal(net, (x0 + x1) / 2, y0, "down", top=y1))


def _new_row(name):
    return {"cell": gdstk.Cell(f"{DETECTOR}_row_{name}"), "terminals": [], "pins": {}, "extents": []}


def _mos_segment(row, devices, x, units, height, tap_kind="p", tap_net="vss", gap=0.4, y=0.0):
    """Devices left to right from x, bottoms aligned at y, with a tap strip at each end and under them.

    units holds (device, strip nets, gate net) or a float for extra space. Returns the right end.
    """
    cell = row["cell"]
    tap = _tap_cell(tap_kind, height)
    start = x
    place(cell, tap, x + 0.455, y)
    row["terminals"].append(_terminal(tap_net, x + 0.455, y + 0.06, "down", top=y + height - 0.06))
    x += 0.91 + 0.5
    for unit in units:
        if isinstance(unit, float):
            x += unit
            continue
        device, strip_nets, gate = devices[unit[0]], unit[1], unit[2]
        (bx0, by0), (bx1, by1) = device.bounding_box()
        _mos(row, device, x - bx0, y - by0, strip_nets, gate)
        x += bx1 - bx0 + gap
    x += 0.5 - gap
    place(cell, tap, x + 0.455, y)
    row["terminals"].append(_terminal(tap_net, x + 0.455, y + 0.06, "down", top=y + height - 0.06))
    _tap_strip(cell, tap_kind, start + 0.25, x + 0.66, y)
    if tap_kind == "n":
        top = max(devices[u[0]].bounding_box()[1][1] - devices[u[0]].bounding_box()[0][1]
                  for u in units if not isinstance(u, float))
        rect(cell, "nwell", start, y - 1.19, x + 0.91, y + top)
    return x + 0.91


def _deep_segment(row, devices, x):
    """xmrr, xmrf and xmrs in a p-well on vb inside deep n-well, with an n-well ring on vdd."""
    cell = row["cell"]
    height = 5.0
    margin, inside, outside = 1.6, 1.5, 0.6
    x += margin + inside + outside
    tap = _tap_cell("p", height)
    place(cell, tap, x + 0.455, 0)
    row["terminals"].append(_terminal("vb", x + 0.455, 0.06, "down", top=height - 0.06))
    left = x - 0.2
    x += 0.91 + 0.5
    strips = ["vb" if i % 2 == 0 else "yn" for i in range(49)]
    for name, nets, gate in (("diode", strips, "yn"), ("long", ["vbf", "vb"], "yn"),
                             ("short", ["vbf", "vb"], "fs")):
        device = devices[name]
        (bx0, by0), (bx1, by1) = device.bounding_box()
        _mos(row, device, x - bx0, -by0, nets, gate)
        x += bx1 - bx0 + 0.6
    _tap_strip(cell, "p", left + 0.2 - 0.205, x - 0.6)
    (bx0, by0), (bx1, by1) = devices["diode"].bounding_box()
    top = max(by1 - by0, height)
    inner = (left - margin, -margin, x - 0.6 + margin, top + margin)
    deep = (inner[0] - inside, inner[1] - inside, inner[2] + inside, inner[3] + inside)
    outer = (deep[0] - outside, deep[1] - outside, deep[2] + outside, deep[3] + outside)
    rect(cell, "dnwell", *deep)
    rect(cell, "nwell", outer[0], outer[1], inner[0], outer[3])
    rect(cell, "nwell", inner[2], outer[1], outer[2], outer[3])
    rect(cell, "nwell", outer[0], outer[1], outer[2], inner[1])
    rect(cell, "nwell", outer[0], inner[3], outer[2], outer[3])
    ring_tap = _tap_cell("n", height)
    ring_x = (inner[2] + outer[2]) / 2
    place(cell, ring_tap, ring_x, 0)
    row["terminals"].append(_terminal("vdd", ring_x, 0.06, "down", top=height - 0.06))
    row["extents"].append(outer)
    return outer[2]


def _accumulation(row, device, cx, cy):
    """xcfm as 3 x 3 units in abutted guard rings, under the filter stack.

    One long device would leave its middle more than 15 um from an n-tap (LU.3). The gate pads
    of a column are joined by a met1 line down its middle, and the strips reach their rings
    through mcon.
    """
    cell = row["cell"]
    diff_top = _largest(device, "diff")[1][1]
    pad = [b for b in shapes(device, "met1") if b[0][1] > diff_top][0]
    strips = [b for b in shapes(device, "met1") if b[0][1] < diff_top]
    ring_x = max(b[1][0] for b in shapes(device, "tap")) - 0.145
    ring_y = max(b[1][1] for b in shapes(device, "tap")) - 0.145
    for i in (-1, 0, 1):
        x = cx + 2 * ring_x * i
        for j in (-1, 0, 1):
            y = cy + 2 * ring_y * j
            place(cell, device, x, y)
            for (x0, y0), (x1, y1) in strips:
                rect(cell, "met1", x + x0, y - ring_y - 0.145, x + x1, y + y0 + 0.1)
                if j > -1:
                    rect(cell, "mcon", x + x0 + 0.03, y - ring_y - 0.085, x + x1 - 0.03, y - ring_y + 0.085)
        (px0, py0), (px1, py1) = pad
        middle = x + (px0 + px1) / 2
        rect(cell, "met1", middle - 0.115, cy - 2 * ring_y + py0, middle + 0.115, cy + 2 * ring_y + py1)
        row["terminals"].append(_terminal("vbf", middle, cy + 2 * ring_y + py1, "up"))

    # vss along the bottom ring and up the left ring
    bottom = cy - 3 * ring_y
    left = cx - 3 * ring_x
    cuts(cell, "mcon", 0.17, 0.2, left + 0.2, bottom - 0.085, cx + 3 * ring_x - 0.2, bottom + 0.085)
    rect(cell, "met1", left - 0.115, bottom - 0.145, cx + 3 * ring_x, bottom + 0.145)
    row["terminals"].append(_terminal("vss", left, bottom, "up"))


def _filter_stack(row, ox, oy):
    """xcf and xcf2 stacked on one 70 x 70 um footprint, drawn directly.

    The generators' via3 and via4 arrays overlap when stacked (cap2m.8), so the top-plate
    contacts are drawn in alternate stripes. Metal 3 and metal 5 are vss, metal 4 is vbf.
    """
    cell = row["cell"]
    half = 35.0
    rect(cell, "met3", ox - half - 0.2, oy - half - 0.2, ox + half + 0.2, oy + half + 0.2)
    rect(cell, "capm", ox - half, oy - half, ox + half, oy + half)
    rect(cell, "met4", ox - half - 0.4, oy - half - 0.4, ox + half + 0.4, oy + half + 0.4)
    rect(cell, "cap2m", ox - half, oy - half, ox + half, oy + half)
    rect(cell, "met5", ox - half + 0.1, oy - half + 0.1, ox + half - 0.1, oy + half - 0.1)
    for k in range(9):
        x = ox - 32 + 8 * k
        cuts(cell, "via3", 0.2, 0.21, x - 1.0, oy - 34.6, x + 1.0, oy + 34.6)
    for k in range(8):
        x = ox - 28 + 8 * k
        cuts(cell, "via4", 0.8, 0.81, x - 1.2, oy - 34.4, x + 1.2, oy + 34.4)

    # vss from metal 5 down to a tab of the bottom plate
    rect(cell, "met3", ox + 20, oy + half, ox + 24, oy + 39.0)
    rect(cell, "met4", ox + 20.2, oy + 36.5, ox + 23.8, oy + 38.8)
    cuts(cell, "via3", 0.2, 0.21, ox + 20.4, oy + 36.7, ox + 23.6, oy + 38.6)
    cuts(cell, "via4", 0.8, 0.81, ox + 20.6, oy + 36.8, ox + 23.4, oy + 38.4)
    rect(cell, "met5", ox + 20, oy + half - 0.5, ox + 24, oy + 38.8)
    row["terminals"].append(_terminal("vss", ox + 22, oy + 38.8, "up", "met3"))

    # vbf tab with a landing on metal 3
    rect(cell, "met4", ox - 30.3, oy + half, ox - 29.7, oy + 37.4)
    via(cell, ox - 30.1, oy + 37.0, ox - 29.9, oy + 37.2, "met3", "met4")
    row["terminals"].append(_terminal("vbf", ox - 30, oy + 37.1, "up", "met3"))


COLUMN_PITCH = 1.55  # gate contacts of stacked units coincide


def _series_column(row, device, cx, base, nets, gate, exits):
    """Series devices stacked downwards, gate contacts shared, joined in a serpentine on met1.

    nets runs from the top device's first strip to the bottom device's last; exits maps a
    node index to the x offset of its stub going up (10.6 next to the strips, further out
    to pass the jogs above).
    """
    cell = row["cell"]
    count = len(nets) - 1
    centre = [base + (count - 1 - k) * COLUMN_PITCH for k in range(count)]
    for y in centre:
        place(cell, device, cx, y)
    rect(cell, "nsdm", cx - 10.415, centre[-1] - 0.625, cx + 10.415, centre[0] + 0.625)
    strip, jog = 10.145, 10.6

    def side(k, node):
        # device k has node k on its left when k is even
        return -1 if (k % 2 == 0) == (node == k) else 1

    def spur(k, sign, to):
        y = centre[k]
        rect(cell, "met1", cx + sign * strip, y - 0.115, cx + sign * to, y + 0.115)

    for node in range(1, count):
        sign = side(node - 1, node)
        spur(node - 1, sign, jog + 0.115)
        spur(node, sign, jog + 0.115)
        rect(cell, "met1", cx + sign * jog - 0.115, centre[node], cx + sign * jog + 0.115, centre[node - 1])
    for node, offset in exits.items():
        k = min(node, count - 1)
        sign = side(k, node)
        if 0 < node < count:
            y = (centre[node - 1] + centre[node]) / 2
            rect(cell, "met1", cx + sign * jog, y - 0.115, cx + sign * (offset + 0.115), y + 0.115)
        else:
            y = centre[k]
            spur(k, sign, offset + 0.115)
        row["terminals"].append(_terminal(nets[node], cx + sign * offset, y, "up"))
    if nets[0] == gate:
        sign = side(0, 0)
        y = centre[0]
        spur(0, sign, jog + 0.115)
        rect(cell, "met1", cx + sign * jog - 0.115, y, cx + sign * jog + 0.115, y + 0.89)
        rect(cell, "met1", cx + sign * jog, y + 0.66, cx, y + 0.89)
    row["terminals"].append(_terminal(gate, cx, centre[0] + 0.89, "up"))
    return centre[0] + 0.96


def _column_segment(row, devices, x, y):
    """The self-cascode stack and the timer's pair as two columns between substrate taps.

    Every stub goes up, so the segment can sit on top of a MIM.
    """
    cell = row["cell"]
    device = devices["column"]
    chain = ["g", "t1", "t2", "x", "b1", "b2", "b3", "b4", "b5", "vss"]
    first = x + 0.91 + 0.5 + 11.5
    second = first + 11.5 + 0.6 + 12.2
    height = _series_column(row, device, first, y + 0.7, chain, "g", {3: 11.3, 9: 12.0}) - y
    _series_column(row, device, second, y + 0.7, ["fs", "fsm", "vss"], "sr", {0: 10.6, 2: 11.3})
    tap = _tap_cell("p", height)
    end = second + 11.5 + 0.5
    for tx in (x + 0.455, end + 0.455):
        place(cell, tap, tx, y)
        row["terminals"].append(_terminal("vss", tx, y + height - 0.06, "up"))
    _tap_strip(cell, "p", x + 0.25, end + 0.66, y)
    return end + 0.91


def _detector_rows(devices):
    rows = []

    # filter capacitors
    row = _new_row("capacitors")
    ox, oy = 36.5, 35.5
    _filter_stack(row, ox, oy)
    _accumulation(row, devices["accumulation"], ox - 0.7, oy)
    timer = devices["timer"]
    (bx0, by0), (bx1, by1) = timer.bounding_box()
    x = ox + 37.2 - bx0
    _mim(row, timer, x, -by0, "vdd", "fs", "up", bottom_at="left")
    _column_segment(row, devices, x + bx0, by1 - by0 + 3.0)
    rows.append(row)

    # replica, filter device and start-up
    row = _new_row("deep")
    x = _deep_segment(row, devices, 0.0)
    units = [("replica", ["vb", "sr"], "vb"), ("replica", ["sr", "vss"], "sr"),
             ("hold", ["st", "vss"], "a"), ("kick", ["pb", "vss"], "st")]
    _mos_segment(row, devices, x + 3.0, units, 1.0)
    row["gap_below"] = 2.0
    rows.append(row)

    # reference ratio devices
    row = _new_row("reference")
    unit_b = ("ref", ["x", "pb"], "a")
    units = [("ref", ["vss", "vss"], "vss")] + [unit_b] * 4 + [("ref", ["vss", "a"], "a")] \
        + [unit_b] * 4 + [("ref", ["vss", "vss"], "vss")]
    _mos_segment(row, devices, 0.0, units, 4.0)
    rows.append(row)

    # mirror and tail
    row = _new_row("mirror")
    dummy = ("mirror", ["vdd", "vdd"], "vdd")
    units = [dummy, ("mirror", ["vdd", "ibias"], "pb"), ("mirror", ["vdd", "g"], "pb"),
             ("mirror", ["vdd", "pb"], "pb"), ("mirror", ["vdd", "a"], "pb"),
             ("mirror", ["vdd", "yn"], "pb"), dummy, 0.6,
             ("tail", ["vdd", "venv"], "vavg"), ("tail", ["venv", "vdd"], "vavg"), 0.4,
             ("leak", ["st", "vdd"], "vdd")]
    _mos_segment(row, devices, 0.0, units, 2.0, tap_kind="n", tap_net="vdd", gap=0.3)
    rows.append(row)

    # input coupling
    row = _new_row("coupling")
    x = 0.0
    pins = {}
    for kind, nets in (("mim", ("rfp", "g1", "right")), ("res", ("g1", "vbf")), ("res", ("vbf", "g2")),
                       ("mim", ("rfn", "g2", "left")), ("mim", ("venv", "vss", "right")),
                       ("mim", ("vdd", "st", "right"))):
        pad = nets[0] in ("rfp", "rfn")
        device = devices["input"] if pad else devices["small"] if kind == "mim" else devices["bias"]
        (bx0, by0), (bx1, by1) = device.bounding_box()
        if kind == "mim":
            plate = _mim(row, device, x - bx0, -by0, nets[0], nets[1], "down",
                         bottom_at=nets[2], top_stub=not pad)
            if pad:
                pins[nets[0]] = plate
        else:
            _resistor(row, device, x - bx0, -by0, nets)
        x += bx1 - bx0 + 2.0
    row["pins"] = pins

    # pair and degeneration
    dummy = ("pair", ["vss", "vss"], "vss")
    one, two = ("pair", ["s1", "venv"], "g1"), ("pair", ["s2", "venv"], "g2")
    three, four = ("pair", ["vss", "s1"], "s1"), ("pair", ["vss", "s2"], "s2")
    units = [dummy, one, two, two, one, two, one, one, two, dummy, 0.6,
             dummy, three, four, four, three, four, three, three, four, dummy]
    (bx0, by0), (bx1, by1) = devices["pair"].bounding_box()
    top = row["cell"].bounding_box()[1][1]
    _mos_segment(row, devices, x + 1.0, units, 3.0, gap=0.5, y=top - (by1 - by0))
    rows.append(row)
    return rows


def envelope_detector(library):
    """Rows of devices whose terminals run on met1 (met3 from MIM plates) to one met2 track per
    net beside the row. A net on several tracks is joined by a vertical met3 trunk."""
    devices = _detector_devices()
    rows = _detector_rows(devices)
    cell = gdstk.Cell(DETECTOR)
    outputs = ["venv", "vavg", "ibias"]
    power = ["vss", "vdd"]

    # bridges between neighbouring strips
    rows_of = {}
    for index, row in enumerate(rows):
        for terminal in row["terminals"]:
            rows_of.setdefault(terminal["net"], set()).add(index)
    for row in rows:
        down = sorted((t for t in row["terminals"] if t["dir"] == "down"), key=lambda t: t["x"])
        bridged = []
        for left, right in zip(down, down[1:]):
            net = left["net"]
            same = [t for t in row["terminals"] if t["net"] == net]
            if net != right["net"] or len(same) != 2 or len(rows_of[net]) != 1 or net in outputs + power:
                continue
            if left["layer"] != "met1" or right["layer"] != "met1":
                continue
            middle = (max(left["y"], right["y"]) + min(left["top"], right["top"])) / 2
            rect(row["cell"], "met1", left["x"], middle - 0.115, right["x"], middle + 0.115)
            bridged += [left, right]
        row["terminals"] = [t for t in row["terminals"] if not any(t is b for b in bridged)]

    # row stack
    cursor = 0.0
    zones = {}
    for index, row in enumerate(rows):
        (x0, y0), (x1, y1) = row["cell"].bounding_box()
        for extent in row["extents"]:
            y0, y1 = min(y0, extent[1]), max(y1, extent[3])
        nets = {}
        for direction in ("down", "up"):
            found = list(dict.fromkeys(t["net"] for t in row["terminals"] if t["dir"] == direction))
            nets[direction] = sorted(found, key=lambda net: net != "venv")
        cursor += row.get("gap_below", 0.0)
        zone_below = len(nets["down"]) * TRACK_PITCH + 0.6 if nets["down"] else 0.0
        shift = cursor + zone_below - y0
        place(cell, row["cell"], 0, shift)
        row["shift"] = shift
        for i, net in enumerate(nets["down"]):
            zones[(index, "down", net)] = shift + y0 - 0.75 - i * TRACK_PITCH
        for i, net in enumerate(nets["up"]):
            zones[(index, "up", net)] = shift + y1 + 0.75 + i * TRACK_PITCH
        cursor = shift + y1 + (len(nets["up"]) * TRACK_PITCH + 0.6 if nets["up"] else 0.0) + 0.6
    top = cursor
    right = max(r["cell"].bounding_box()[1][0] for r in rows)

    # stubs
    spans = {}
    obstacles = []
    for index, row in enumerate(rows):
        for t in row["terminals"]:
            track = zones[(index, t["dir"], t["net"])]
            y = t["y"] + row["shift"]
            width = 0.23 if t["layer"] == "met1" else 0.6
            rect(cell, t["layer"], t["x"] - width / 2, y, t["x"] + width / 2, track)
            if t["layer"] == "met1":
                via(cell, t["x"] - 0.075, track - 0.075, t["x"] + 0.075, track + 0.075, "met1", "met2")
            else:
                via(cell, t["x"] - 0.1, track - 0.1, t["x"] + 0.1, track + 0.1, "met2", "met3")
                obstacles.append((t["x"], min(y, track) - 0.5, max(y, track) + 0.5))
            low, high = spans.get((index, t["dir"], t["net"]), (t["x"], t["x"]))
            spans[(index, t["dir"], t["net"])] = (min(low, t["x"]), max(high, t["x"]))

    # trunks
    tracks = {}
    for key, y in zones.items():
        tracks.setdefault(key[2], []).append((key, y))
    trunks = {}
    strap = right + 1.0
    for net in power:
        trunks[net] = (strap + POWER_WIDTH / 2, 0.0, top)
        strap += POWER_WIDTH + 1.0
    others = [net for net in tracks if net not in trunks and len(tracks[net]) > 1]
    others.sort(key=lambda net: -(max(y for _, y in tracks[net]) - min(y for _, y in tracks[net])))
    for net in others:
        low = min(y for _, y in tracks[net]) - 0.3
        high = max(y for _, y in tracks[net]) + 0.3
        x = right - 0.5
        while True:
            taken = any(abs(tx - x) < 0.75 and ty0 < high + 0.6 and low - 0.6 < ty1
                        for tx, ty0, ty1 in trunks.values())
            blocked = any(abs(ox - x) < 0.85 and oy0 < high and low < oy1 for ox, oy0, oy1 in obstacles)
            if not taken and not blocked:
                break
            x -= 0.8
        trunks[net] = (x, low, high)

    for net, items in tracks.items():
        width = POWER_WIDTH if net in power else TRUNK_WIDTH
        tx = trunks[net][0] if net in trunks else None
        for key, y in items:
            low, high = spans[key]
            if tx is not None:
                low, high = min(low, tx - width / 2 + 0.16), max(high, tx + width / 2 - 0.16)
                via(cell, tx - width / 2 + 0.1, y - 0.1, tx + width / 2 - 0.1, y + 0.1, "met2", "met3")
            rect(cell, "met2", low - 0.16, y - TRACK_WIDTH / 2, high + 0.16, y + TRACK_WIDTH / 2)
    for net, (tx, low, high) in trunks.items():
        width = POWER_WIDTH if net in power else TRUNK_WIDTH
        rect(cell, "met3", tx - width / 2, low, tx + width / 2, high)
        if net in power:
            pin(cell, "met3", tx - width / 2, 0, tx + width / 2, top, net)

    # output pins on the east side
    edge = strap - 1.0
    for net in outputs:
        key, y = max(tracks[net], key=lambda item: item[1])
        pin(cell, "met2", spans[key][1], y - TRACK_WIDTH / 2, edge, y + TRACK_WIDTH / 2, net)

    # rfp and rfn on the west side
    left = min(r["cell"].bounding_box()[0][0] for r in rows)
    coupling = rows[-1]
    shift = coupling["shift"]
    tx0, ty0, tx1, ty1 = coupling["pins"]["rfp"]
    middle = (ty0 + ty1) / 2 + shift
    rect(cell, "met4", left, middle - 1.5, tx0 + 1.0, middle + 1.5)
    pin(cell, "met4", left, middle - 1.5, left + 2.0, middle + 1.5, "rfp")
    tx0, ty0, tx1, ty1 = coupling["pins"]["rfn"]
    middle = (tx0 + tx1) / 2
    y = ty1 + shift + 1.5
    rect(cell, "met4", middle - 1.5, ty1 + shift - 1.0, middle + 1.5, y + 0.75)
    rect(cell, "met4", left, y - 0.75, middle + 1.5, y + 0.75)
    pin(cell, "met4", left, y - 0.75, left + 2.0, y + 0.75, "rfn")
    return cell



# COMPARATOR PREAMP

def comparator_device(cell, device, x, y):
    """Places a one-finger device with its diffusion centred on (x, y) and returns its met1 terminals.

    The generator shifts the device off its origin when only one gate contact is drawn.
    """
    (x0, y0), (x1, y1) = shapes(device, "diff")[0]
    dx, dy = x - (x0 + x1) / 2, y - (y0 + y1) / 2
    place(cell, device, dx, dy)
    boxes = [(b[0][0] + dx, b[0][1] + dy, b[1][0] + dx, b[1][1] + dy) for b in shapes(device, "met1")]
    left = min(boxes, key=lambda b: b[0])
    right = max(boxes, key=lambda b: b[2])
    gates = [b for b in boxes if b is not left and b is not right]
    return {
        "left": left,
        "right": right,
        "top": next((b for b in gates if b[1] > y), None),
        "bottom": next((b for b in gates if b[3] < y), None),
    }


def comparator_tap(cell, x0, y0, x1, y1, implant):
    """A tap stripe contacted up to met1; n-well is the caller's."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", 0.17, 0.17, x0 + 0.12, y0, x1 - 0.12, y1)
    rect(cell, "li", x0, y0, x1, y1)
    cuts(cell, "mcon", 0.17, 0.19, x0 + 0.1, y0, x1 - 0.1, y1)
    rect(cell, "met1", x0, y0, x1, y1)


def comparator_straps(cell, width, height):
    """vss along the bottom and vdd along the top, at the same heights in both comparator cells."""
    comparator_tap(cell, 0.3, 0.25, width - 0.3, 0.75, "psdm")
    rect(cell, "psdm", 0, 0.125, width, 0.875)
    pin(cell, "met1", 0, 0, width, 1.0, "vss")
    comparator_tap(cell, 0.3, height - 0.75, width - 0.3, height - 0.25, "nsdm")
    rect(cell, "nsdm", 0, height - 0.875, width, height - 0.125)
    pin(cell, "met1", 0, height - 1.0, width, height, "vdd")


def comparator_center(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def comparator_strip_via(cell, box, margin=0.2):
    """A column of via1 cuts down the middle of a source or drain strip."""
    x, _ = comparator_center(box)
    via(cell, x, box[1] + margin, x, box[3] - margin, "met1", "met2")


COMPARATOR_HEIGHT = 18.0
COMPARATOR_OUTN = 14.1  # preamp outn, latch inn
COMPARATOR_OUTP = 14.8  # preamp outp, latch inp
COMPARATOR_CLOCK = (15.855, 16.085)  # met1 clk where the two cells meet

PREAMP_WIDTH = 60.0
PREAMP_CASCODE = (0.42, 0.5)  # w, l of XMc1r, XMc2r, XMc1f, XMc2f
PREAMP_BLOCK = 7.0     # each side's cascodes, centre from the middle
PREAMP_RESETS = 7.0    # each side's resets, centre from its edge
PREAMP_CLOCK = 0.35    # clock riser from the edge
PREAMP_STEER = 2.1     # steering riser from the edge
PREAMP_INPUTS = 0.8    # inp and inn risers, either side of the middle


def comparator_preamp(library):
    cell = gdstk.Cell("comparator_preamp")
    width, height = PREAMP_WIDTH, COMPARATOR_HEIGHT
    middle = width / 2
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    cascode_w, cascode_l = PREAMP_CASCODE
    devices = generate({
        "comparator_preamp_tail": (nfet, {"w": 6, "l": 10, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
        "comparator_preamp_mirror": (nfet, {"w": 6.2, "l": 10, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
        "comparator_preamp_input": (nfet, {"w": 1, "l": 8, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
        "comparator_preamp_cascode": (nfet, {"w": cascode_w, "l": cascode_l, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
        "comparator_preamp_reset": (pfet, {"w": 0.42, "l": 0.15, "nf": 1, "guard": 0, "topc": 0, "botc": 1}),
    })
    comparator_straps(cell, width, height)

    # RAILS
    # Columns at both ends tie the two rails and the vss line over the x buses to the bottom strap.
    vss_line = (13.3, 13.55)
    columns = (2.3, width - 2.6)
    for x in columns:
        rect(cell, "met1", x, 0, x + 0.3, vss_line[1])
    for bottom, top in ((8.2, 8.8), (11.3, 11.8)):
        rect(cell, "met1", columns[0], bottom, columns[1] + 0.3, top)
        comparator_tap(cell, 0.6, bottom + 0.05, width - 0.6, top - 0.05, "psdm")
    rect(cell, "met1", columns[0], vss_line[0], columns[1] + 0.3, vss_line[1])

    # TAIL MIRROR
    # XMt is four fingers of w=6 around XMb, each with its source toward the nearer end, so
    # that the steering risers there face vss rather than the pair's tail node.
    pitch = 10.92
    first = middle - 2 * pitch
    tail = []
    for index in range(5):
        x = first + index * pitch
        if index == 2:
            mirror = comparator_device(cell, devices["comparator_preamp_mirror"], x, 4.3)
        else:
            tail.append(comparator_device(cell, devices["comparator_preamp_tail"], x, 4.4))
    row = tail[:2] + [mirror] + tail[2:]
    rect(cell, "nsdm", first - 5.415, 1.07, first + 4 * pitch + 5.415, 7.53)
    outward = ["left", "left", "left", "right", "right"]
    for device, side in zip(row, outward):
        strip = device[side]
        rect(cell, "met1", strip[0], 0.5, strip[2], strip[3])
    gate = mirror["top"]
    rect(cell, "met1", row[0]["top"][0], gate[1], row[-1]["top"][2], gate[3])
    strip = mirror["right"]
    rect(cell, "met1", gate[2] - 0.3, strip[3] - 0.3, strip[2], gate[3])
    drains = []
    for device, side in zip(row, outward):
        if device is mirror:
            continue
        strip = device["right" if side == "left" else "left"]
        comparator_strip_via(cell, strip)
        x, y = comparator_center(strip)
        wire(cell, "met2", [(x, y), (x, 8.5)], 0.32)
        drains.append(x)

    # ibias leaves down the diode's drain
    x, _ = comparator_center(mirror["right"])
    y = (gate[1] + gate[3]) / 2
    via(cell, x, y, x, y, "met1", "met2")
    wire(cell, "met2", [(x, y), (x, 0.3)], 0.32)
    pin(cell, "met2", x - 0.16, 0, x + 0.16, 0.6, "ibias")

    # INPUT PAIR
    # ABBA in w=1 fingers between dummies, mirrored about the middle
    pitch = 8.92
    first = middle - 2.5 * pitch
    pair = [comparator_device(cell, devices["comparator_preamp_input"], first + index * pitch, 9.6)
            for index in range(6)]
    dummy_left, a1, b1, b2, a2, dummy_right = pair
    sources = [a1["left"], b1["right"], b2["left"], a2["right"]]
    for strip in sources:
        comparator_strip_via(cell, strip)
        x, y = comparator_center(strip)
        wire(cell, "met2", [(x, y), (x, 8.5)], 0.32)
        drains.append(x)
    rect(cell, "met2", min(drains) - 0.16, 8.3, max(drains) + 0.16, 8.7)
    rect(cell, "nsdm", first - 4.415, 8.97, first + 5 * pitch + 4.415, 10.23)

    # dummies on vss
    for dummy, outer in ((dummy_left, "left"), (dummy_right, "right")):
        for side in ("left", "right"):
            strip = dummy[side]
            rect(cell, "met1", strip[0], 8.5, strip[2], strip[3])
        strip, gate = dummy[outer], dummy["top"]
        if outer == "left":
            rect(cell, "met1", strip[0], strip[3] - 0.2, gate[0] + 0.3, gate[3])
        else:
            rect(cell, "met1", gate[2] - 0.3, strip[3] - 0.2, strip[2], gate[3])

    # inn joins the centre fingers, inp the outer ones over the inn bar
    gate = b1["top"]
    rect(cell, "met1", gate[0], gate[1], b2["top"][2], gate[3])
    inn_y = (gate[1] + gate[3]) / 2
    for device in (a1, a2):
        x, _ = comparator_center(device["top"])
        rect(cell, "met1", x - 0.5, device["top"][1], x + 0.5, 11.05)
    rect(cell, "met1", comparator_center(a1["top"])[0] - 0.5, 10.75, comparator_center(a2["top"])[0] + 0.5, 11.05)

    # both leave through the bottom edge on met3, either side of the middle
    for net, x, y in (("inn", middle - PREAMP_INPUTS, inn_y), ("inp", middle + PREAMP_INPUTS, 10.9)):
        via(cell, x, y, x, y, "met1", "met3")
        wire(cell, "met3", [(x, y), (x, 0.3)], 0.4)
        pin(cell, "met3", x - 0.2, 0, x + 0.2, 0.6, net)

    # SIDES
    # Side r sits right of the middle and side f is its mirror image. Each side has its two
    # cascodes near the middle, on the x buses, and its two resets near its edge, where its
    # clock stays. Output tracks run from the cascodes to the edge between two shields.
    cascode = devices["comparator_preamp_cascode"]
    (x0, y0), (x1, y1) = shapes(cascode, "diff")[0]
    cascode_top = 16.4
    if cascode_top - (y1 - y0) < 15.3:
        sys.exit(f"layout: comparator_preamp cascodes of w={cascode_w} do not fit between the shield and the vdd strap")
    cascode_y = cascode_top - (y1 - y0) / 2
    (right, _), (right_end, _) = shapes(cascode, "met1")[-1]
    strip_offset = (right + right_end - x0 - x1) / 2
    cascode_offset = strip_offset + 0.955
    reset_offset, reset_y = 2.025, 16.5
    contact_y = cascode_top - (y1 - y0) + 0.25
    levels = {"x1": 12.25, "x2": 12.85}
    track = {"n": COMPARATOR_OUTN, "p": COMPARATOR_OUTP}
    clock_y = sum(COMPARATOR_CLOCK) / 2
    cascode_sources = {"x1": [], "x2": []}

    for side, sign in (("r", 1), ("f", -1)):
        def at(offset):
            return middle + sign * offset

        def edge(offset):
            return middle + sign * (middle - offset)

        near, far = ("left", "right") if sign > 0 else ("right", "left")
        block, resets = at(PREAMP_BLOCK), edge(PREAMP_RESETS)
        clock_start = resets - sign * (reset_offset + 0.22 + 1.5)
        cascode_n = comparator_device(cell, cascode, block - sign * cascode_offset, cascode_y)
        cascode_p = comparator_device(cell, cascode, block + sign * cascode_offset, cascode_y)
        reset_n = comparator_device(cell, devices["comparator_preamp_reset"], resets - sign * reset_offset, reset_y)
        reset_p = comparator_device(cell, devices["comparator_preamp_reset"], resets + sign * reset_offset, reset_y)
        rect(cell, "nwell", resets - 2.8, 15.45, resets + 2.8, height)
        cascode_sources["x1"].append(cascode_n[far])
        cascode_sources["x2"].append(cascode_p[near])

        # output tracks between a vss shield below and a vdd shield above
        start = comparator_center(cascode_n[near])[0] - sign * 0.355
        for name in ("n", "p"):
            net = f"out{name}{side}"
            rect(cell, "met3", start, track[name] - 0.2, edge(0), track[name] + 0.2)
            pin(cell, "met3", edge(1.0), track[name] - 0.2, edge(0), track[name] + 0.2, net)
        rect(cell, "met3", start, 13.2, edge(0.4), 13.6)
        rect(cell, "met3", start, 15.3, edge(0.4), 17.1)
        tie = (comparator_center(cascode_p[far])[0] + sign * 0.355 + clock_start) / 2
        via(cell, tie, 13.4, tie, 13.4, "met1", "met3")
        via(cell, tie, 15.5, tie, 15.5, "met1", "met3")
        rect(cell, "met1", tie - 0.15, 15.5, tie + 0.15, height - 0.5)

        # drains of both outputs on risers of one shape, each crossing the other's track once
        for name, device, y in (("n", cascode_n, contact_y), ("p", cascode_p, contact_y),
                                ("n", reset_n, reset_y), ("p", reset_p, reset_y)):
            x, _ = comparator_center(device[near if name == "n" else far])
            via(cell, x, y, x, y, "met1", "met2")
            wire(cell, "met2", [(x, COMPARATOR_OUTN), (x, y)], 0.32)
            via(cell, x, track[name], x, track[name], "met2", "met3")
        for device in (reset_n, reset_p):
            strip = device[far if device is reset_n else near]
            rect(cell, "met1", strip[0], strip[1], strip[2], height - 0.5)

        # vdd riser between outp's reset drain and the clock risers
        # Without it the steering riser, 2.3 um from that drain, couples 0.06 fF more to outp than to outn.
        x = (comparator_center(reset_p[far])[0] + edge(PREAMP_STEER)) / 2
        via(cell, x, 17.15, x, 17.15, "met1", "met2")
        wire(cell, "met2", [(x, 13.0), (x, 17.15)], 0.32)

        # steering gates: one bar, up the middle of the pair to a met2 run over the vdd strap
        gates = (cascode_n["top"], cascode_p["top"])
        y = (gates[0][1] + gates[0][3]) / 2
        rect(cell, "met1", min(g[0] for g in gates), gates[0][1], max(g[2] for g in gates), gates[0][3])
        via(cell, block, y, block, y, "met1", "met2")
        x = edge(PREAMP_STEER)
        wire(cell, "met2", [(block, y), (block, 17.7), (x, 17.7), (x, 0.3)], 0.32)
        wire(cell, "met2", [(block, 17.7), (block - sign * (cascode_offset + strip_offset + 0.45), 17.7)], 0.32)
        pin(cell, "met2", x - 0.16, 0, x + 0.16, 0.6, f"steer{side}")

        # reset clock along the reset gates to the edge, where the latch's clk meets it
        # It starts 1.5 um past the outn riser so that both outputs see it pass on either side.
        rect(cell, "met1", clock_start, COMPARATOR_CLOCK[0], edge(0), COMPARATOR_CLOCK[1])
        x = edge(PREAMP_CLOCK)
        via(cell, x, clock_y, x, clock_y, "met1", "met2")
        wire(cell, "met2", [(x, clock_y), (x, 0.3)], 0.32)
        pin(cell, "met2", x - 0.16, 0, x + 0.16, 0.6, f"clk{side}")
    rect(cell, "nwell", 0, 16.75, width, height)

    # CASCODE SOURCES
    # x1 and x2 run on buses of one span inside a vss ring (the upper rail, the vss line and two
    # ties), so that no clock reaches them.
    fingers = {"x1": [a1["right"], a2["left"]], "x2": [b1["left"], b2["right"]]}
    taps = [comparator_center(strip)[0] for strips in list(fingers.values()) + list(cascode_sources.values())
            for strip in strips]
    low, high = min(taps) - 0.2, max(taps) + 0.2
    for x in (low - 0.6, high + 0.3):
        rect(cell, "met1", x, 11.3, x + 0.3, vss_line[1])
    for net, level in levels.items():
        rect(cell, "met1", low, level - 0.15, high, level + 0.15)
        for strip in fingers[net]:
            comparator_strip_via(cell, strip)
            x, y = comparator_center(strip)
            wire(cell, "met2", [(x, y), (x, level)], 0.32)
            via(cell, x, level, x, level, "met1", "met2")
        for strip in cascode_sources[net]:
            x, _ = comparator_center(strip)
            via(cell, x, contact_y, x, contact_y, "met1", "met2")
            wire(cell, "met2", [(x, level), (x, contact_y)], 0.32)
            via(cell, x, level, x, level, "met1", "met2")
    return cell


# COMPARATOR LATCH

def comparator_latch(library):
    cell = gdstk.Cell("comparator_latch")
    height = COMPARATOR_HEIGHT
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    lvt_nfet, lvt_pfet = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"
    sizes = {
        "input": (lvt_pfet, 1.2, 3), "pmin": (pfet, 0.42, 0.15), "done": (pfet, 0.42, 1),
        "hold": (pfet, 0.42, 15), "cross": (lvt_nfet, 0.42, 0.15), "nmin": (nfet, 0.42, 0.15),
        "trip": (nfet, 0.42, 0.5), "write": (nfet, 0.84, 0.15),
    }
    devices = {}
    for name, (device, w, l) in sizes.items():
        top = 0 if device in (pfet, lvt_pfet) else 1
        devices[name] = (device, {"w": w, "l": l, "nf": 1, "guard": 0, "topc": top, "botc": 1 - top})
    devices = generate({f"comparator_latch_{name}": spec for name, spec in devices.items()})

    # ROWS
    # Each entry names the size, then the nets of the left strip, the gate and the right strip.
    # Gates face the channel between the rows.
    pfets = [
        ("pmin", "vdd", "clk", "ckb"),        # XCp
        ("pmin", "vdd", "dn", "inp"),         # XPu1
        ("input", "vdd", "vdd", "vdd"),       # dummy
        ("input", "vdd", "inp", "l1"),        # XMi1
        ("input", "l2", "inn", "vdd"),        # XMi2
        ("input", "vdd", "vdd", "vdd"),       # dummy
        ("pmin", "inn", "dn", "vdd"),         # XPu2
        ("done", "vdd", "clk", "dn"),         # XDp
        ("pmin", "vsr", "qb", "q"),           # XSap
        ("pmin", "qb", "q", "vsr"),           # XSbp
        ("hold", "vsr", "vss", "vdd"),        # XSl
    ]
    nfets = [
        ("write", "vss", "l1", "q"),          # XSw1
        ("trip", "q", "l1", "dn"),            # XDn1
        ("nmin", "vss", "ckb", "l1"),         # XMr1
        ("cross", "vss", "l2", "l1"),         # XMn1
        ("cross", "l2", "l1", "vss"),         # XMn2
        ("nmin", "l2", "ckb", "vss"),         # XMr2
        ("trip", "dn", "l2", "qb"),           # XDn2
        ("write", "qb", "l2", "vss"),         # XSw2
        ("nmin", "q", "qb", "vss"),           # XSan
        ("nmin", "vss", "q", "qb"),           # XSbn
        ("nmin", "vss", "clk", "ckb"),        # XCn
    ]
    terminals = []  # (net, x, y, layer)

    def draw_row(row, start, y, rail):
        """Places a row left to right; signal terminals get a via on an arm, rail terminals run to the strap."""
        x = start
        for index, (size, left, gate_net, right) in enumerate(row):
            device = devices[f"comparator_latch_{size}"]
            (x0, _), (x1, _) = shapes(device, "diff")[0]
            half = (x1 - x0) / 2
            if index:
                x += half
            ends = comparator_device(cell, device, x, y)
            gate = ends["top"] or ends["bottom"]
            for side, net in (("left", left), ("right", right)):
                strip = ends[side]
                if net == rail:
                    reach = 0.5 if rail == "vss" else height - 0.5
                    rect(cell, "met1", strip[0], min(strip[1], reach), strip[2], max(strip[3], reach))
                    continue
                _, center = comparator_center(strip)
                edge = strip[0] - 0.3 if side == "left" else strip[2] + 0.3
                rect(cell, "met1", min(edge, strip[0]), center - 0.15, max(edge, strip[2]), center + 0.15)
                terminals.append((net, edge, center, "met1"))
            gate_x, _ = comparator_center(gate)
            if gate_net == rail:
                strip = ends["left"]
                rect(cell, "met1", strip[0], min(gate[1], strip[1] + 0.2), gate[0] + 0.3, max(gate[3], strip[3] - 0.2))
            else:
                gate_y = gate[3] if ends["top"] else gate[1]
                terminals.append((gate_net, gate_x, gate_y, "met1"))
            x += half + 1.3
        return x

    right_p = draw_row(pfets, 5.5, 14.0, "vdd")
    right_n = draw_row(nfets, 10.85, 2.2, "vss")
    width = round(max(right_p, right_n) + 0.25, 1)
    comparator_straps(cell, width, height)
    rect(cell, "nwell", 0, 12.5, width, height)

    # EDGE TERMINALS
    # inp, inn and clk meet the preamp's outp, outn and clk at the left edge, and clk also leaves
    # on the right. The clk riser runs midway between the inp and inn risers, so its kick is common mode.
    pin(cell, "met3", 0, COMPARATOR_OUTP - 0.2, 0.8, COMPARATOR_OUTP + 0.2, "inp")
    terminals.append(("inp", 0.6, COMPARATOR_OUTP, "met3"))
    pin(cell, "met3", 0, COMPARATOR_OUTN - 0.2, 2.2, COMPARATOR_OUTN + 0.2, "inn")
    terminals.append(("inn", 2.0, COMPARATOR_OUTN, "met3"))
    rect(cell, "met1", 0, COMPARATOR_CLOCK[0], 1.5, COMPARATOR_CLOCK[1])
    terminals.append(("clk", 1.3, sum(COMPARATOR_CLOCK) / 2, "met1"))
    terminals.append(("vss", width - 0.6, 0.5, "met1"))

    # CHANNEL
    # One met3 track a net between the rows and a met2 stub from every terminal. Each pair of
    # mirrored nets lies between two vss tracks over the same span, so both see the same load.
    order = ["clk", "ckb", "dn", "vsr", "vss", "q", "qb", "vss", "l1", "l2", "vss", "inn", "inp", "vss"]
    levels = {}
    for index, net in enumerate(order):
        levels.setdefault(net, []).append(3.6 + 0.67 * index)
    stubs = []
    landed = []  # (net, x, level) of every via2 on a track
    for net, x, y, layer in terminals:
        reach = levels[net][-1]
        if layer == "met3":
            via(cell, x, y, x, y, "met2", "met3")
        else:
            via(cell, x, y, x, y, "met1", "met2")
        wire(cell, "met2", [(x, y), (x, reach)], 0.32)
        for level in levels[net]:
            if min(y, reach) <= level <= max(y, reach):
                near = [x2 for net2, x2, level2 in landed if net2 == net and level2 == level and abs(x2 - x) < 0.6]
                if near:
                    wire(cell, "met2", [(near[0], level), (x, level)], 0.32)
                else:
                    via(cell, x, level, x, level, "met2", "met3")
                    landed.append((net, x, level))
        stubs.append((net, x, min(y, reach), max(y, reach)))
    for index, (net, x, bottom, top) in enumerate(stubs):
        for other, x2, bottom2, top2 in stubs[index + 1:]:
            if other != net and abs(x - x2) < 0.6 and bottom < top2 + 0.3 and bottom2 < top + 0.3:
                sys.exit(f"layout: comparator_latch stubs of {net} and {other} collide at x={x:.2f}")

    pairs = [("q", "qb"), ("l1", "l2"), ("inn", "inp")]
    span = {}
    for pair in pairs:
        xs = [x for name, x, _, _ in stubs if name in pair]
        for net in pair:
            span[net] = (min(xs) - 0.185, max(xs) + 0.185)
    for net in ("clk", "ckb", "dn", "vsr"):
        xs = [x for name, x, _, _ in stubs if name == net]
        span[net] = (min(xs) - 0.185, max(xs) + 0.185)
    shield = (min(low for low, _ in span.values()), width - 0.6 + 0.185)
    for net in ("clk", "q", "qb"):
        span[net] = (span[net][0], width)
    for net, ys in levels.items():
        low, high = shield if net == "vss" else span[net]
        for level in ys:
            rect(cell, "met3", low, level - 0.185, high, level + 0.185)
    for net in ("clk", "q", "qb"):
        level = levels[net][0]
        pin(cell, "met3", width - 1.0, level - 0.185, width, level + 0.185, net)
    return cell


# TOP CELL

# leaf ports and the top nets they join, in floorplan order from left to right
NETS = {
    "envelope_detector": {"vdd": "vdd", "vss": "vss", "rfp": "rfp", "rfn": "rfn",
                          "vavg": "vavg", "venv": "venv", "ibias": "ibias"},
    "averaging_filter": {"vss": "vss", "venv": "venv", "vavg": "vavg"},
    "comparator_preamp": {"vdd": "vdd", "vss": "vss", "clkr": "clkr", "clkf": "clkf", "steerr": "steerr",
                          "steerf": "steerf", "ibias": "ibias", "inp": "vavg", "inn": "venv",
                          "outpr": "outpr", "outnr": "outnr", "outpf": "outpf", "outnf": "outnf"},
    "comparator_latch": {"vdd": "vdd", "vss": "vss", "clk": "clkr", "inp": "outpr", "inn": "outnr",
                         "q": "qr", "qb": "qrb"},
}
PORTS = ["rfp", "rfn", "q"]
BELOW = ["vavg", "venv", "ibias"]  # buses under the row, far from the clock
ABOVE = ["clki", "vdd"]
UNROUTED = ["qb"]
REACH = 1.0   # pin stub out of a leaf
EDGE = 2.2    # leaf edge to the first track or bus
PITCH = 1.5
WIDTH = 0.5
STRAP = 2.0


def leaf(library, name):
    # A leaf missing from library is read from this run's GDS, so the leaves come before the top in BLOCKS.
    for cell in library.cells:
        if cell.name == name:
            return cell
    path = OUT / f"{name}.gds"
    if not path.exists():
        sys.exit(f"layout: the top cell needs {path}")
    for cell in gdstk.read_gds(str(path)).top_level():
        if cell.name == name:
            return cell
    sys.exit(f"layout: {path} holds no cell {name}")


def ports(cell):
    """Label text to (metal, pin box, edge) for every pin() of a leaf."""
    metal = {key: name for name, key in TEXT.items()}
    (left, bottom), (right, top) = cell.bounding_box()
    found = {}
    for label in cell.labels:
        layer = metal.get((label.layer, label.texttype))
        if layer is None:
            continue
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) == PIN[layer] and polygon.contain(label.origin):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                gaps = {"left": x0 - left, "right": right - x1, "bottom": y0 - bottom, "top": top - y1}
                edge = min(gaps, key=gaps.get)
                if gaps[edge] > 1.0:
                    sys.exit(f"layout: pin {label.text} of {cell.name} is {gaps[edge]:.2f} um inside its edge")
                found[label.text] = (layer, (x0, y0, x1, y1), edge)
    return found


def stack(cell, x, y, lower, upper, size=WIDTH):
    if lower != upper:
        lower, upper = sorted((lower, upper), key=METALS.index)
        via(cell, x - size / 2, y - size / 2, x + size / 2, y + size / 2, lower, upper)


def stub(cell, layer, box, edge, to):
    """Carries a pin out of its leaf by REACH and up or down to metal to; returns the end."""
    x0, y0, x1, y1 = box
    half = max(MIN_WIDTH[layer], min(WIDTH, x1 - x0, y1 - y0)) / 2
    x, y = (x0 + x1) / 2, (y0 + y1) / 2
    end = {"left": (x0 - REACH, y), "right": (x1 + REACH, y),
           "bottom": (x, y0 - REACH), "top": (x, y1 + REACH)}[edge]
    if edge in ("left", "right"):
        rect(cell, layer, min(end[0], x), y - half, max(end[0], x), y + half)
    else:
        rect(cell, layer, x - half, min(end[1], y), x + half, max(end[1], y))
    stack(cell, *end, layer, to)
    return end


def clock_buffer():
    """Two inverters, clk to clkb to clki, between a vss rail and a vdd rail."""
    cell = gdstk.Cell("demodulator_clock_buffer")
    devices = generate({
        "demodulator_clock_n1": ("sky130_fd_pr__nfet_01v8", {"w": 0.42, "l": 0.15, "nf": 1, "guard": 0}),
        "demodulator_clock_p1": ("sky130_fd_pr__pfet_01v8", {"w": 0.84, "l": 0.15, "nf": 1, "guard": 0}),
        "demodulator_clock_n2": ("sky130_fd_pr__nfet_01v8", {"w": 0.84, "l": 0.15, "nf": 1, "guard": 0}),
        "demodulator_clock_p2": ("sky130_fd_pr__pfet_01v8", {"w": 1.68, "l": 0.15, "nf": 1, "guard": 0}),
    })
    width, middle, nfets, pfets, rail = 4.8, 3.5, 2.0, 5.0, 7.2

    # inverters
    inputs = 0.0
    for x, stage in ((1.2, "1"), (3.6, "2")):
        nfet, pfet = devices[f"demodulator_clock_n{stage}"], devices[f"demodulator_clock_p{stage}"]
        place(cell, nfet, x, nfets)
        place(cell, pfet, x, pfets)
        n_source, n_bottom, n_gate, n_drain = shapes(nfet, "met1")
        p_source, p_gate, p_top, p_drain = shapes(pfet, "met1")
        rect(cell, "met1", x - 0.8, nfets + n_source[0][1], x + n_source[1][0], nfets + n_source[1][1])
        rect(cell, "met1", x - 0.8, 0, x - 0.55, nfets + n_source[1][1])
        rect(cell, "met1", x - 0.8, pfets + p_source[0][1], x + p_source[1][0], pfets + p_source[1][1])
        rect(cell, "met1", x - 0.8, pfets + p_source[0][1], x - 0.55, rail + 0.5)
        rect(cell, "met1", x + n_drain[0][0], nfets + n_drain[0][1], x + 0.8, nfets + n_drain[1][1])
        rect(cell, "met1", x + p_drain[0][0], pfets + p_drain[0][1], x + 0.8, pfets + p_drain[1][1])
        rect(cell, "met1", x + 0.55, nfets + n_drain[0][1], x + 0.8, pfets + p_drain[1][1])
        rect(cell, "met1", x + n_gate[0][0], nfets + n_gate[0][1], x + n_gate[1][0], pfets + p_gate[1][1])
        rect(cell, "met1", x + n_bottom[0][0], nfets + n_bottom[0][1] - 0.1, x + n_bottom[1][0], nfets + n_bottom[1][1])
        rect(cell, "met1", x + p_top[0][0], pfets + p_top[0][1], x + p_top[1][0], pfets + p_top[1][1] + 0.1)
        rect(cell, "met1", inputs, middle - 0.15, x + n_gate[1][0], middle + 0.15)
        inputs = x + 0.55
    rect(cell, "met1", inputs, middle - 0.15, width, middle + 0.15)

    # rails and their taps
    rect(cell, "nwell", 0, 3.8, width, rail + 0.8)
    for bottom, implant in ((0.0, "psdm"), (rail, "nsdm")):
        rect(cell, "met1", 0, bottom, width, bottom + 0.5)
        rect(cell, "tap", 0.3, bottom + 0.045, width - 0.3, bottom + 0.455)
        rect(cell, implant, 0.175, bottom - 0.08, width - 0.175, bottom + 0.58)
        rect(cell, "li", 0.3, bottom + 0.045, width - 0.3, bottom + 0.455)
        cuts(cell, "licon", 0.17, 0.17, 0.42, bottom + 0.165, width - 0.42, bottom + 0.335)
        via(cell, 0.42, bottom + 0.165, width - 0.42, bottom + 0.335, "li", "met1")
    return cell, width, middle, rail + 0.25


def demodulator(library):
    top = gdstk.Cell("demodulator")
    leaves = {name: leaf(library, name) for name in NETS}
    pins = {}
    for name, cell in leaves.items():
        pins[name] = ports(cell)
        missing = [port for port in NETS[name] if port not in pins[name]]
        if missing:
            sys.exit(f"layout: {name} has no pin for {' '.join(missing)}")
        for edge in ("left", "right", "bottom", "top"):
            axis = 1 if edge in ("left", "right") else 0
            along = sorted(((box[axis] + box[axis + 2]) / 2, port) for port, (layer, box, side) in pins[name].items()
                           if side == edge and NETS[name].get(port) not in UNROUTED + [None])
            for (first, port), (second, other) in zip(along, along[1:]):
                if second - first < PITCH:
                    sys.exit(f"layout: pins {port} and {other} of {name} are closer than {PITCH} um")

    # tracks in the gaps left of, between and right of the leaves
    names = list(NETS)
    gaps = [[] for _ in range(len(names) + 1)]
    for index, name in enumerate(names):
        for port, (layer, box, edge) in pins[name].items():
            net = NETS[name].get(port)
            if net is None or net in PORTS + UNROUTED or edge not in ("left", "right"):
                continue
            gap = gaps[index if edge == "left" else index + 1]
            if net not in gap:
                gap.append(net)
    widths = [2 * EDGE + max(len(gap) - 1, 0) * PITCH for gap in gaps]

    # floorplan: leaves in a row on y = 0
    origin, tracks, x = {}, [], 0.0
    for index, name in enumerate(names):
        tracks.append({net: x + EDGE + k * PITCH for k, net in enumerate(gaps[index])})
        x += widths[index]
        (x0, y0), (x1, y1) = leaves[name].bounding_box()
        origin[name] = (x - x0, -y0)
        place(top, leaves[name], *origin[name])
        x += x1 - x0
    tracks.append({net: x + EDGE + k * PITCH for k, net in enumerate(gaps[-1])})
    row_right = x + widths[-1]
    row_top = max(cell.bounding_box()[1][1] - cell.bounding_box()[0][1] for cell in leaves.values())

    # buses and straps
    lane = {net: -(EDGE + k * PITCH) for k, net in enumerate(BELOW)}
    vss_low = -(EDGE + len(BELOW) * PITCH + STRAP / 2 - 0.25)
    lane["clki"] = row_top + EDGE
    vss_high = lane["clki"] + PITCH + STRAP / 2 - 0.25
    buffer, buffer_width, buffer_middle, buffer_rail = clock_buffer()
    buffer_x, buffer_y = row_right + 1.0, vss_high - 0.25
    place(top, buffer, buffer_x, buffer_y)
    lane["vdd"] = buffer_y + buffer_rail
    right = buffer_x + buffer_width + 4.0
    bottom, high = vss_low - STRAP / 2 - 0.5, lane["vdd"] + STRAP / 2 + 1.0
    reach = {net: [] for net in lane}

    def land(net, x, y, edge=None):
        """Ends a vertical on its bus or strap."""
        if net == "vss":
            target = vss_low if edge == "bottom" or (edge is None and y < row_top / 2) else vss_high
            wire(top, "met3", [(x, y), (x, target)], WIDTH)
            via(top, x - WIDTH / 2, target - 0.6, x + WIDTH / 2, target + 0.6, "met2", "met3")
            return
        wire(top, "met3", [(x, y), (x, lane[net])], WIDTH)
        size = 1.2 if net == "vdd" else WIDTH
        via(top, x - WIDTH / 2, lane[net] - size / 2, x + WIDTH / 2, lane[net] + size / 2, "met2", "met3")
        reach[net].append(x)

    # leaf pins
    zigzag = {}
    for index, name in enumerate(names):
        ox, oy = origin[name]
        for port, (layer, box, edge) in pins[name].items():
            net = NETS[name].get(port)
            if net is None or net in UNROUTED:
                continue
            box = (box[0] + ox, box[1] + oy, box[2] + ox, box[3] + oy)
            if net in PORTS:
                x, y = stub(top, layer, box, edge, "met2" if edge in ("left", "right") else "met3")
                if edge in ("left", "right"):
                    edge_x = 0.0 if edge == "left" else right
                    wire(top, "met2", [(x, y), (edge_x, y)], WIDTH)
                    pin(top, "met2", min(edge_x, x), y - WIDTH / 2, max(edge_x, x), y + WIDTH / 2, net)
                else:
                    edge_y = bottom if edge == "bottom" else high
                    wire(top, "met3", [(x, y), (x, edge_y)], WIDTH)
                    pin(top, "met3", x - WIDTH / 2, min(edge_y, y), x + WIDTH / 2, max(edge_y, y), net)
                continue
            if edge in ("top", "bottom"):
                if net not in {"top": ABOVE, "bottom": BELOW}[edge] + ["vss"]:
                    sys.exit(f"layout: pin {port} of {name} is on the {edge} edge, which its net {net} cannot use")
                x, y = stub(top, layer, box, edge, "met3")
                land(net, x, y, edge)
                continue

            # side pins: metal 2 out of a right edge, metal 4 out of a left one
            gap = index if edge == "left" else index + 1
            track = tracks[gap][net]
            run = "met4" if edge == "left" else "met2"
            x, y = stub(top, layer, box, edge, run)
            wire(top, run, [(x, y), (track, y)], WIDTH)
            stack(top, track, y, run, "met3")
            if net in lane or net == "vss":
                land(net, track, y)
            else:
                zigzag.setdefault(net, []).append((track, y))
    for net, ends in zigzag.items():
        if len(ends) < 2 or len({x for x, y in ends}) > 1:
            sys.exit(f"layout: net {net} needs pins on both sides of one gap")
        wire(top, "met3", [ends[0], ends[-1]], WIDTH)

    # clock buffer: clk from the top edge, clki down to its bus
    clk_x, clki_x, middle = buffer_x - 0.6, buffer_x + buffer_width + 0.6, buffer_y + buffer_middle
    rect(top, "met1", clk_x - 0.25, middle - 0.15, buffer_x, middle + 0.15)
    stack(top, clk_x, middle, "met1", "met3")
    wire(top, "met3", [(clk_x, middle), (clk_x, high - 0.3)], WIDTH)
    pin(top, "met3", clk_x - WIDTH / 2, high - 0.6, clk_x + WIDTH / 2, high, "clk")
    rect(top, "met1", buffer_x + buffer_width, middle - 0.15, clki_x + 0.25, middle + 0.15)
    stack(top, clki_x, middle, "met1", "met3")
    land("clki", clki_x, middle)
    for y in (buffer_y, buffer_y + buffer_rail - 0.25):
        via(top, buffer_x + 0.3, y + 0.1, buffer_x + buffer_width - 0.3, y + 0.4, "met1", "met2")

    # buses, straps and the vss tie between the two vss straps
    for net, xs in reach.items():
        if net != "vdd" and xs:
            wire(top, "met2", [(min(xs), lane[net]), (max(xs), lane[net])], WIDTH)
    for y in (vss_low, vss_high, lane["vdd"]):
        rect(top, "met2", 0, y - STRAP / 2, right, y + STRAP / 2)
    tie = right - 1.5
    rect(top, "met3", tie - 0.75, vss_low - STRAP / 2, tie + 0.75, vss_high + STRAP / 2)
    for y in (vss_low, vss_high):
        via(top, tie - 0.6, y - 0.85, tie + 0.6, y + 0.85, "met2", "met3")
    pin(top, "met2", 0, vss_low - STRAP / 2, 4.0, vss_low + STRAP / 2, "vss")
    pin(top, "met2", 0, lane["vdd"] - STRAP / 2, 4.0, lane["vdd"] + STRAP / 2, "vdd")
    return top


BLOCKS = [averaging_filter, envelope_detector, comparator_preamp, comparator_latch]


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for block in BLOCKS:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = block(library)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(str(OUT / f"{cell.name}.gds"))
        print(f"layout: {OUT / (cell.name + '.gds')}")


if __name__ == "__main__":
    main()
