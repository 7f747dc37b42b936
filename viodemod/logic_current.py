import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_LIB = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"

POWER_PINS = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
TOP_PORTS = ["clk", "rst_n", "q", "data", "valid", "locked"]
CLOCK_INVERTER = "sky130_fd_sc_hd__clkinv_1"
EDGE_TIME = 5e-9
RELTOL = 1e-5
CLOCK_SOURCE_OHMS = 1e3

# The kit's cell netlists carry no junction areas. We give each device one contacted
# diffusion of this length (um) on either side of the gate so that the drain
# capacitance and leakage of the cells are not zero.
DIFFUSION_LENGTH_UM = 0.26

RECORD_PREAMBLE = [1, 0, 1, 0]
RECORD_PATTERN = [1, 1, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 1, 1, 0]


class LogicCurrentError(RuntimeError):
    pass


# CELL LIBRARY

def read_cell_library(cell_spice=CELL_SPICE):
    """Return {cell: (pins, body lines)} from the kit's cell netlist."""
    path = Path(cell_spice)
    if not path.is_file():
        raise FileNotFoundError(f"cell netlist not found: {path}")

    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif keyword == ".ends":
            name = None
        elif name is not None and not line.startswith("*"):
            cells[name][1].append(line)
    return cells


def add_junction_areas(line):
    words = line.split()
    if not words[0].upper().startswith("X") or len(words) < 6:
        return line
    if not ("nfet" in words[5] or "pfet" in words[5]):
        return line
    params = {w.split("=")[0].lower() for w in words[6:] if "=" in w}
    if {"ad", "as", "pd", "ps"} & params:
        return line
    width = next((w.split("=")[1] for w in words[6:] if w.lower().startswith("w=")), None)
    if width is None:
        raise LogicCurrentError(f"MOS line without a width: {line}")

    # Widths are written in um with a 'u' suffix, to be scaled by .option scale=1e-6
    width_um = float(width.rstrip("uU")) * 1e-6
    area = width_um * DIFFUSION_LENGTH_UM
    perimeter = 2.0 * (width_um + DIFFUSION_LENGTH_UM)
    return f"{line} ad={area:.5g} as={area:.5g} pd={perimeter:.5g} ps={perimeter:.5g}"


def write_cell_subset(cell_types, out_path, cell_spice=CELL_SPICE, junction_areas=True):
    cells = read_cell_library(cell_spice)
    text = []
    for cell in sorted(cell_types):
        if cell not in cells:
            raise LogicCurrentError(f"cell {cell} not in {cell_spice}")
        pins, body = cells[cell]
        text.append(f".subckt {cell} {' '.join(pins)}")
        for line in body:
            text.append(add_junction_areas(line) if junction_areas else line)
        text.append(".ends")
        text.append("")
    Path(out_path).write_text("\n".join(text))


# GATE NETLIST

def spice_net_name(name):
    name = name.lstrip("\\").strip()
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def write_gate_netlist(json_path, spice_path, cell_spice=CELL_SPICE, top="bit_recovery"):
    """Convert the Yosys JSON netlist into a SPICE subcircuit of kit cells."""
    json_path = Path(json_path)
    if not json_path.is_file():
        raise FileNotFoundError(f"synthesised netlist not found: {json_path}")
    design = json.loads(json_path.read_text())
    if top not in design.get("modules", {}):
        raise LogicCurrentError(f"module {top} missing from {json_path}")
    module = design["modules"][top]
    library = read_cell_library(cell_spice)

    # Port names win, then visible wires, then Yosys internal ones
    bit_names = {}
    for port in TOP_PORTS:
        if port not in module["ports"]:
            raise LogicCurrentError(f"port {port} missing from {top}")
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            raise LogicCurrentError(f"port {port} is not a single bit")
        bit_names[bits[0]] = port
    netnames = sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
    for name, net in netnames:
        for index, bit in enumerate(net["bits"]):
            if bit in bit_names or isinstance(bit, str):
                continue
            suffix = f"_{index}" if len(net["bits"]) > 1 else ""
            base = f"n{bit}" if net.get("hide_name") else spice_net_name(name) + suffix
            if base in bit_names.values():
                base = f"{base}_n{bit}"
            bit_names[bit] = base

    lines = [f".subckt {top} {' '.join(TOP_PORTS)} vdd vss"]
    counts = {}
    unused = 0
    for cell_name, cell in sorted(module["cells"].items()):
        cell_type = cell["type"]
        if cell_type not in library:
            raise LogicCurrentError(f"cell {cell_type} not in {cell_spice}")
        pins = library[cell_type][0]
        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                # Only an unused output of a tie cell may be left open
                if cell_type.startswith("sky130_fd_sc_hd__conb"):
                    unused += 1
                    nodes.append(f"open_{unused}")
                    continue
                raise LogicCurrentError(f"{cell_name} ({cell_type}) has pin {pin} unconnected")
            bit = bits[0]
            if bit == "0":
                nodes.append("vss")
            elif bit == "1":
                nodes.append("vdd")
            elif bit in bit_names:
                nodes.append(bit_names[bit])
            else:
                raise LogicCurrentError(f"{cell_name} pin {pin} is on an unnamed or unknown net")
        lines.append(f"x{spice_net_name(cell_name)} {' '.join(nodes)} {cell_type}")
        counts[cell_type] = counts.get(cell_type, 0) + 1
    lines.append(f".ends {top}")
    Path(spice_path).write_text("\n".join(lines) + "\n")
    return counts


def netlist_cell_types(netlist_path):
    types = set()
    for line in Path(netlist_path).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            types.add(words[-1])
    return types


# STIMULUS

def nominal_q_edges(bits, period=10e-6, first_rise=5e-6, lead_in_clocks=4, phase=0.5e-6,
                    tau=3.2e-6, decision_delay=1e-6):
    """Edge times of q for a comparator following a first-order envelope.

    Data edges lie `phase` before a rising clock edge. Returns the edge list and the
    time of the first data edge.
    """
    first_edge = first_rise + (lead_in_clocks + 1) * period - phase
    bit_period = 2.0 * period
    edges = []
    level = 0
    envelope = 0.0
    target = -1.0
    last = first_edge
    boundaries = [first_edge + i * bit_period for i in range(len(bits) + 1)]
    rise = first_rise
    while rise < boundaries[-1] + period:
        if rise >= first_edge:
            for i, start in enumerate(boundaries[:-1]):
                if last < start <= rise:
                    envelope = target + (envelope - target) * math.exp(-(start - last) / tau)
                    last = start
                    target = 1.0 if bits[i] else -1.0
            envelope = target + (envelope - target) * math.exp(-(rise - last) / tau)
            last = rise
            decision = 1 if envelope > 0.0 else 0
            if decision != level:
                edges.append(rise + decision_delay)
                level = decision
        rise += period
    return edges, first_edge


# DECK

def format_time(seconds):
    return f"{seconds:.9g}"


def write_deck(path, netlist, period, q_edges, rst_release, stop, corner="tt", vdd=1.8,
               temp=27.0, header=None, cell_file=None, first_rise=None, q_initial=0,
               measure_from=0.0, clock_buffer=True):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FileNotFoundError(f"gate netlist not found: {netlist}")
    if header is not None and not Path(header).is_file():
        raise FileNotFoundError(f"model header not found: {header}")
    if header is None and not MODEL_LIB.is_file():
        raise FileNotFoundError(f"model library not found: {MODEL_LIB}")
    cell_file = Path(cell_file or CELL_SPICE).resolve()
    if not cell_file.is_file():
        raise FileNotFoundError(f"cell netlist not found: {cell_file}")
    if first_rise is None:
        first_rise = period / 2.0
    if not 0.0 <= measure_from < stop:
        raise ValueError("measure window is empty")
    edges = list(q_edges)
    if any(b - a <= 2 * EDGE_TIME for a, b in zip(edges, edges[1:])):
        raise ValueError("q edges must be increasing and at least 10 ns apart")
    if edges and (edges[0] <= 0.0 or edges[-1] >= stop):
        raise ValueError("q edges must lie inside the record")
    if not 0.0 < rst_release < stop:
        raise ValueError("rst_n release must lie inside the record")

    # q toggles at each listed edge, starting from q_initial
    points = [(0.0, q_initial)]
    level = q_initial
    for edge in edges:
        points.append((edge, level))
        level = 1 - level
        points.append((edge + EDGE_TIME, level))
    q_pwl = " ".join(f"{format_time(t)} {v * vdd:.4g}" for t, v in points)

    models = f".include {Path(header).resolve()}" if header else f".lib {MODEL_LIB} {corner}"
    clock_node = "clk_pad"
    lines = [
        "bit_recovery supply current, synthesised cells",
        models,
        f".include {cell_file}",
        f".include {netlist}",
        ".option scale=1e-6",
        # At the default reltol the trapezoidal rule rang after one clock edge and left a
        # false 14 uA for the last 4.5 us of a record (221 nA in place of 22). At 1e-5 the
        # average agrees within 3% between trap and gear and for steps of 10 ns to 0.5 us.
        f".option reltol={RELTOL:g}",
        f".temp {temp}",
        f".param vdd={vdd}",
        "",
        "vsupply vdd 0 {vdd}",
        f"vclk clk_source 0 pulse(0 {{vdd}} {format_time(first_rise - EDGE_TIME / 2)} "
        f"{format_time(EDGE_TIME)} {format_time(EDGE_TIME)} "
        f"{format_time(period / 2 - EDGE_TIME)} {format_time(period)})",
        f"rclk clk_source {clock_node} {CLOCK_SOURCE_OHMS:g}",
        f"vrst rst_n 0 pwl(0 0 {format_time(rst_release)} 0 "
        f"{format_time(rst_release + EDGE_TIME)} {{vdd}})",
        f"vq q 0 pwl({q_pwl})",
    ]
    if clock_buffer:
        lines += [
            f"xclock1 {clock_node} 0 0 vdd vdd clk_mid {CLOCK_INVERTER}",
            f"xclock2 clk_mid 0 0 vdd vdd clk {CLOCK_INVERTER}",
        ]
    else:
        lines.append(f"vclock_short {clock_node} clk 0")
    lines += [
        "xlogic clk rst_n q data valid locked vdd 0 bit_recovery",
        "",
        ".control",
        "set num_threads=1",
        f"tran {format_time(period / 100)} {format_time(stop)} 0 {format_time(period / 20)}",
        f"meas tran logic_iavg avg i(vsupply) from={format_time(measure_from)} "
        f"to={format_time(stop)}",
        "meas tran locked_end find v(locked) at=" + format_time(stop - 2 * EDGE_TIME),
        "print logic_iavg locked_end",
        ".endc",
        ".end",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def run_deck(deck, timeout=1800):
    deck = Path(deck)
    ngspice = os.environ.get("NGSPICE", "ngspice")
    if shutil.which(ngspice) is None:
        raise FileNotFoundError(f"ngspice not found: {ngspice}")
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, timeout=timeout,
                                capture_output=True, text=True)
    except subprocess.TimeoutExpired as error:
        raise LogicCurrentError(f"ngspice timed out after {timeout} s on {deck}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicCurrentError(f"ngspice failed ({result.returncode}), see {log}")
    for marker in ("Simulation interrupted", "Error:", "error:", "Timestep too small"):
        if marker in result.stdout or marker in result.stderr:
            raise LogicCurrentError(f"ngspice reported '{marker.strip(':')}', see {log}")

    values = {}
    for name in ("logic_iavg", "locked_end"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if match is None:
            raise LogicCurrentError(f"measurement {name} missing, see {log}")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise LogicCurrentError(f"measurement {name} is not finite, see {log}")
        values[name] = value
    return values


def simulate_logic(netlist, period, q_edges, rst_release, stop, corner="tt", vdd=1.8,
                   temp=27.0, header=None, workdir=None, first_rise=None, q_initial=0,
                   measure_from=0.0, junction_areas=True, clock_buffer=True, timeout=1800):
    """Average vdd current of the synthesised logic (nA) and whether it ends locked."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"gate netlist not found: {netlist}")

    owned = workdir is None
    workdir = Path(tempfile.mkdtemp(prefix="logic_current_")) if owned else Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        cell_file = None
        if junction_areas:
            cell_file = workdir / "cells.spice"
            types = netlist_cell_types(netlist) | {CLOCK_INVERTER}
            write_cell_subset(types, cell_file)
        deck = workdir / "logic_current.cir"
        write_deck(deck, netlist, period, q_edges, rst_release, stop, corner=corner, vdd=vdd,
                   temp=temp, header=header, cell_file=cell_file, first_rise=first_rise,
                   q_initial=q_initial, measure_from=measure_from, clock_buffer=clock_buffer)
        values = run_deck(deck, timeout=timeout)
    finally:
        if owned:
            shutil.rmtree(workdir, ignore_errors=True)
    return {"current_na": -values["logic_iavg"] * 1e9, "locked": values["locked_end"] > vdd / 2}


def logic_current_na(netlist, period, q_edges, rst_release, stop, **options):
    """Average current drawn from vdd by the synthesised logic, in nA."""
    return simulate_logic(netlist, period, q_edges, rst_release, stop, **options)["current_na"]


# COMMAND LINE

def parse_time(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    text = text.strip().lower().rstrip("s")
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def read_edges(text):
    if text is None:
        return None
    path = Path(text)
    if path.is_file():
        text = path.read_text()
    return [parse_time(word) for word in re.split(r"[\s,]+", text.strip()) if word]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m viodemod.logic_current")
    commands = parser.add_subparsers(dest="command", required=True)

    convert = commands.add_parser("netlist", help="Yosys JSON to a SPICE netlist of kit cells")
    convert.add_argument("json")
    convert.add_argument("spice")

    current = commands.add_parser("current", help="average vdd current of the gate netlist")
    current.add_argument("--netlist", required=True)
    current.add_argument("--period", default="10u")
    current.add_argument("--q-edges", help="file or list of q edge times; default is the "
                         "nominal record of preamble 1010 and pattern 1111 0000 1010 0110")
    current.add_argument("--q-initial", type=int, default=0, choices=[0, 1])
    current.add_argument("--rst-release", default="13u")
    current.add_argument("--stop", help="end of the record")
    current.add_argument("--measure-from", default="0")
    current.add_argument("--corner", default="tt", help="section of the combined model library")
    current.add_argument("--header", help="file included in place of the .lib line")
    current.add_argument("--vdd", type=float, default=1.8)
    current.add_argument("--temp", type=float, default=27.0)
    current.add_argument("--workdir")
    current.add_argument("--kit-cells", action="store_true",
                         help="include the kit's cell netlist as it is, without junction areas")
    current.add_argument("--no-clock-buffer", action="store_true")
    args = parser.parse_args(argv)

    try:
        if args.command == "netlist":
            counts = write_gate_netlist(args.json, args.spice)
            flops = sum(n for cell, n in counts.items() if "__df" in cell)
            print(f"cells = {sum(counts.values())}")
            print(f"flops = {flops}")
            return 0

        period = parse_time(args.period)
        edges = read_edges(args.q_edges)
        if edges is None:
            edges, first_edge = nominal_q_edges(RECORD_PREAMBLE + RECORD_PATTERN, period=period)
            stop = first_edge + (len(RECORD_PREAMBLE) + len(RECORD_PATTERN) + 1) * 2 * period
        elif args.stop is None:
            raise ValueError("--stop is needed with --q-edges")
        if args.stop is not None:
            stop = parse_time(args.stop)
        result = simulate_logic(args.netlist, period, edges, parse_time(args.rst_release), stop,
                                 corner=args.corner, vdd=args.vdd, temp=args.temp,
                                 header=args.header, workdir=args.workdir,
                                 q_initial=args.q_initial,
                                 measure_from=parse_time(args.measure_from),
                                 junction_areas=not args.kit_cells,
                                 clock_buffer=not args.no_clock_buffer)
    except (OSError, ValueError, LogicCurrentError) as error:
        print(f"logic_current: {error}", file=sys.stderr)
        return 1
    print(f"logic_current_na = {result['current_na']:.3f}")
    print(f"locked = {int(result['locked'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
