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


def comparator_preamp(library):
    cell = gdstk.Cell("comparator_preamp")
    width, height = 57.0, COMPARATOR_HEIGHT
    middle = width / 2
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
    devices = generate({
        "comparator_preamp_tail": (nfet, {"w": 6, "l": 10, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
        "comparator_preamp_mirror": (nfet, {"w": 6.2, "l": 10, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
        "comparator_preamp_input": (nfet, {"w": 1, "l": 8, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
        "comparator_preamp_cascode": (nfet, {"w": 1, "l": 1, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
        "comparator_preamp_reset": (pfet, {"w": 0.42, "l": 0.15, "nf": 1, "guard": 0, "topc": 0, "botc": 1}),
    })
    comparator_straps(cell, width, height)

    # vss rails under and over the input pair, tied to the bottom strap at the right edge
    for bottom in (8.2, 11.4):
        rect(cell, "met1", 0.4, bottom, width - 0.4, bottom + 0.6)
        comparator_tap(cell, 0.6, bottom + 0.05, width - 0.6, bottom + 0.55, "psdm")
    rect(cell, "met1", width - 0.9, 0, width - 0.4, 12.0)

    # TAIL MIRROR
    # XMt is four fingers of w=6 around XMb, all with the source on the left.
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
    for device in row:
        strip = device["left"]
        rect(cell, "met1", strip[0], 0.5, strip[2], strip[3])
    gate = mirror["top"]
    rect(cell, "met1", 0, gate[1], row[-1]["top"][2], gate[3])
    pin(cell, "met1", 0, gate[1], 1.0, gate[3], "ibias")
    strip = mirror["right"]
    rect(cell, "met1", gate[2] - 0.3, strip[3] - 0.3, strip[2], gate[3])
    drains = []
    for device in tail:
        strip = device["right"]
        comparator_strip_via(cell, strip)
        x, y = comparator_center(strip)
        wire(cell, "met2", [(x, y), (x, 8.5)], 0.32)
        drains.append(x)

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

    # inn joins the centre fingers and leaves on met3
    gate = b1["top"]
    rect(cell, "met1", gate[0], gate[1], b2["top"][2], gate[3])
    x, y = comparator_center(gate)
    via(cell, x, y, x, y, "met1", "met3")
    wire(cell, "met3", [(x, y), (0.2, y)], 0.4)
    pin(cell, "met3", 0, y - 0.2, 1.0, y + 0.2, "inn")

    # inp joins the outer fingers over the inn bar
    for device in (a1, a2):
        x, _ = comparator_center(device["top"])
        rect(cell, "met1", x - 0.5, device["top"][1], x + 0.5, 11.05)
    rect(cell, "met1", 0, 10.75, comparator_center(a2["top"])[0] + 0.5, 11.05)
    pin(cell, "met1", 0, 10.75, 1.0, 11.05, "inp")

    # CASCODES AND RESETS
    cascode_left = comparator_device(cell, devices["comparator_preamp_cascode"], middle - 1.6, 14.5)
    cascode_right = comparator_device(cell, devices["comparator_preamp_cascode"], middle + 1.6, 14.5)
    reset_y = 16.5
    reset_left = comparator_device(cell, devices["comparator_preamp_reset"], middle - 2.025, reset_y)
    reset_right = comparator_device(cell, devices["comparator_preamp_reset"], middle + 2.025, reset_y)
    rect(cell, "nwell", 0, 15.45, width, height)

    # CASCODE SOURCES
    # x1 and x2 run on buses of one span between the lower vss rail and a vss line, so that clk,
    # which kicks a cascode source hard, reaches neither of them.
    fingers = {"x1": [a1["right"], a2["left"]], "x2": [b1["left"], b2["right"]]}
    columns = [comparator_center(strip)[0] for strips in fingers.values() for strip in strips]
    low, high = min(columns) - 0.2, max(columns) + 0.2
    for net, level, cascode in (("x1", 12.45, cascode_left["right"]), ("x2", 13.05, cascode_right["left"])):
        rect(cell, "met1", low, level - 0.15, high, level + 0.15)
        comparator_strip_via(cell, cascode, 0.35)
        for strip in fingers[net] + [cascode]:
            if strip is not cascode:
                comparator_strip_via(cell, strip)
            x, y = comparator_center(strip)
            wire(cell, "met2", [(x, y), (x, level)], 0.32)
            via(cell, x, level, x, level, "met1", "met2")
    rect(cell, "met1", low - 0.2, 13.5, width - 0.4, 13.8)

    # cascode gates on vdd
    gate = cascode_left["top"]
    rect(cell, "met1", gate[0], gate[1], cascode_right["top"][2], gate[3])
    y = (gate[1] + gate[3]) / 2
    via(cell, middle, y, middle, y, "met1", "met2")
    wire(cell, "met2", [(middle, y), (middle, height - 0.5)], 0.32)
    via(cell, middle, height - 0.5, middle, height - 0.5, "met1", "met2")
    for strip in (reset_left["right"], reset_right["left"]):
        rect(cell, "met1", strip[0], strip[1], strip[2], height - 0.5)

    # clk to the resets only, along the vdd side
    # It starts past outn's riser so that it crosses both outputs once.
    gate = reset_left["bottom"]
    rect(cell, "met1", comparator_center(reset_left["left"])[0] - 0.5, gate[1], width, gate[3])
    pin(cell, "met1", width - 1.0, COMPARATOR_CLOCK[0], width, COMPARATOR_CLOCK[1], "clk")

    # OUTPUTS
    # Both tracks run the same length from the left cascode, so outp and outn carry equal wire.
    start = comparator_center(cascode_left["left"])[0] - 0.3
    for net, cascode, reset, track in (("outn", cascode_left["left"], reset_left["left"], COMPARATOR_OUTN),
                                       ("outp", cascode_right["right"], reset_right["right"], COMPARATOR_OUTP)):
        x, _ = comparator_center(cascode)
        comparator_strip_via(cell, cascode, 0.35)
        via(cell, x, reset_y, x, reset_y, "met1", "met2")
        wire(cell, "met2", [(x, track), (x, reset_y)], 0.32)
        via(cell, x, track, x, track, "met2", "met3")
        rect(cell, "met3", start, track - 0.2, width, track + 0.2)
        pin(cell, "met3", width - 1.0, track - 0.2, width, track + 0.2, net)

    # vss tracks on either side keep clk off outp and give both outputs the same neighbours
    tie = width - 0.65
    shields = (COMPARATOR_OUTN - 0.7, COMPARATOR_OUTP + 0.7)
    for level in shields:
        rect(cell, "met3", start, level - 0.185, width - 0.4, level + 0.185)
        via(cell, tie, level, tie, level, "met2", "met3")
    rect(cell, "met1", width - 0.9, 11.4, width - 0.4, 13.8)
    via(cell, tie, shields[0], tie, shields[0], "met1", "met2")
    wire(cell, "met2", [(tie, shields[0]), (tie, shields[1])], 0.32)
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


BLOCKS = [averaging_filter, comparator_preamp, comparator_latch]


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
