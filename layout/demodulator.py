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


# TOP CELL

# leaf ports and the top nets they join, in floorplan order from left to right
NETS = {
    "envelope_detector": {"vdd": "vdd", "vss": "vss", "rfp": "rfp", "rfn": "rfn",
                          "vavg": "vavg", "venv": "venv", "ibias": "ibias"},
    "averaging_filter": {"vss": "vss", "venv": "venv", "vavg": "vavg"},
    "comparator_preamp": {"vdd": "vdd", "vss": "vss", "clk": "clki", "ibias": "ibias",
                          "inp": "vavg", "inn": "venv", "outp": "outp", "outn": "outn"},
    "comparator_latch": {"vdd": "vdd", "vss": "vss", "clk": "clki", "inp": "outp", "inn": "outn",
                         "q": "q", "qb": "qb"},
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


BLOCKS = [averaging_filter]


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
