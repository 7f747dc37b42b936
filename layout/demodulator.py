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
