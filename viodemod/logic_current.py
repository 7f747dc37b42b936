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
TOP_PORTS = ["clk", "rst_n", "qr", "qf", "data", "valid", "locked", "hold_r", "hold_f"]
DECISIONS = ("qr", "qf")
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

def nominal_decision_edges(bits, period=10e-6, first_rise=5e-6, lead_in_clocks=4, lead=0.5e-6,
                           tau=3.2e-6, decision_delay=1e-6, hold_from=None):
    """Edge times of qr and qf for a core following a first-order envelope.

    The envelope idles at the level of a 0 before the first data edge, and data edges lie
    `lead` before a rising clock edge. Side r decides at rising edges and side f at falling
    edges. From hold_from on, the side that bit_recovery does not keep decides only in the
    slot just before the kept one and holds its level otherwise: the kept decision is two
    slots after the later of the first new decisions of the last rise and the last fall
    before hold_from. Returns {"qr": edges, "qf": edges}, both starting low, and the time of
    the first data edge.
    """
    first_edge = first_rise + (lead_in_clocks + 1) * period - lead
    bit_period = 2.0 * period
    boundaries = [first_edge + i * bit_period for i in range(len(bits) + 1)]

    # One decision every half period, side r first
    decisions = []
    envelope = -1.0
    target = -1.0
    last = 0.0
    instant = first_rise
    while instant < boundaries[-1] + period:
        for i, start in enumerate(boundaries[:-1]):
            if last < start <= instant:
                envelope = target + (envelope - target) * math.exp(-(start - last) / tau)
                last = start
                target = 1.0 if bits[i] else -1.0
        envelope = target + (envelope - target) * math.exp(-(instant - last) / tau)
        last = instant
        decisions.append((instant, 1 if envelope > 0.0 else 0))
        instant += period / 2.0

    # Side held after lock, and the slot in four where it still decides
    held = None
    before_kept = None
    if hold_from is not None:
        first_new = {}
        for slot in range(1, len(decisions)):
            (instant, decision), (_, before) = decisions[slot], decisions[slot - 1]
            if instant < hold_from and decision != before:
                first_new[decision] = slot
        if len(first_new) < 2:
            raise ValueError("no rise and fall before hold_from")
        later = first_new[1] if (first_new[0] - first_new[1]) % 4 == 3 else first_new[0]
        held = DECISIONS[1 - later % 2]
        before_kept = (later + 1) % 4

    edges = {name: [] for name in DECISIONS}
    levels = dict.fromkeys(DECISIONS, 0)
    for slot, (instant, decision) in enumerate(decisions):
        name = DECISIONS[slot % 2]
        if name == held and instant >= hold_from and slot % 4 != before_kept:
            continue
        if decision != levels[name]:
            edges[name].append(instant + decision_delay)
            levels[name] = decision
    return edges, first_edge


# DECK

def format_time(seconds):
    return f"{seconds:.9g}"


def check_decisions(edges, initial, stop):
    """Validated copies of the two decision streams and their starting levels."""
    if not hasattr(edges, "keys") or set(edges.keys()) != set(DECISIONS):
        raise ValueError(f"decision edges must be given for exactly {', '.join(DECISIONS)}")
    initial = dict.fromkeys(DECISIONS, 0) if initial is None else dict(initial)
    if not set(initial) <= set(DECISIONS):
        raise ValueError(f"initial levels are only for {', '.join(DECISIONS)}")
    streams = {}
    for name in DECISIONS:
        level = initial.get(name, 0)
        if level not in (0, 1):
            raise ValueError(f"initial level of {name} must be 0 or 1")
        times = [float(t) for t in edges[name]]
        if not all(math.isfinite(t) for t in times):
            raise ValueError(f"{name} edges must be finite")
        if any(b - a <= 2 * EDGE_TIME for a, b in zip(times, times[1:])):
            raise ValueError(f"{name} edges must be increasing and at least 10 ns apart")
        if times and (times[0] <= 0.0 or times[-1] >= stop):
            raise ValueError(f"{name} edges must lie inside the record")
        streams[name] = (times, level)
    return streams


def write_deck(path, netlist, period, edges, rst_release, stop, corner="tt", vdd=1.8,
               temp=27.0, header=None, cell_file=None, first_rise=None, initial=None,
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
    streams = check_decisions(edges, initial, stop)
    if not 0.0 < rst_release < stop:
        raise ValueError("rst_n release must lie inside the record")

    # Each decision toggles at its listed edges, starting from its initial level
    sources = []
    for name, (times, level) in streams.items():
        points = [(0.0, level)]
        for edge in times:
            points.append((edge, level))
            level = 1 - level
            points.append((edge + EDGE_TIME, level))
        pwl = " ".join(f"{format_time(t)} {v * vdd:.4g}" for t, v in points)
        sources.append(f"v{name} {name} 0 pwl({pwl})")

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
        # KLU and device bypass cut the deck of a 16-bit pattern record from 17 to 7
        # CPU-minutes and moved its average by 0.01% (18.3145 to 18.3168 nA, tt). reltol 3e-5
        # cut it to 5.3 minutes but moved it by 0.2%, and gear at 1e-4 read 98.6 nA.
        ".option klu bypass=1",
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
        *sources,
    ]
    if clock_buffer:
        lines += [
            f"xclock1 {clock_node} 0 0 vdd vdd clk_mid {CLOCK_INVERTER}",
            f"xclock2 clk_mid 0 0 vdd vdd clk {CLOCK_INVERTER}",
        ]
    else:
        lines.append(f"vclock_short {clock_node} clk 0")
    end = format_time(stop - 2 * EDGE_TIME)
    lines += [
        f"xlogic {' '.join(TOP_PORTS)} vdd 0 bit_recovery",
        "",
        ".control",
        "set num_threads=1",
        f"tran {format_time(period / 100)} {format_time(stop)} 0 {format_time(period / 20)}",
        f"meas tran logic_iavg avg i(vsupply) from={format_time(measure_from)} "
        f"to={format_time(stop)}",
        f"meas tran locked_end find v(locked) at={end}",
        f"meas tran hold_r_end find v(hold_r) at={end}",
        f"meas tran hold_f_end find v(hold_f) at={end}",
        "print logic_iavg locked_end hold_r_end hold_f_end",
        ".endc",
        ".end",
        "",
    ]
    Path(path).write_text("\n".join(lines))


MEASUREMENTS = ("logic_iavg", "locked_end", "hold_r_end", "hold_f_end")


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
    for name in MEASUREMENTS:
        match = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, re.MULTILINE)
        if match is None:
            raise LogicCurrentError(f"measurement {name} missing, see {log}")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise LogicCurrentError(f"measurement {name} is not finite, see {log}")
        values[name] = value
    return values


def simulate_logic(netlist, period, edges, rst_release, stop, corner="tt", vdd=1.8, temp=27.0,
                   header=None, workdir=None, first_rise=None, initial=None, measure_from=0.0,
                   junction_areas=True, clock_buffer=True, timeout=1800):
    """Average vdd current of the synthesised logic (nA) and its state at the end.

    edges maps "qr" and "qf" to the times at which each decision toggles, and initial
    gives their levels at time 0 (both 0 when omitted). Returns current_na and the final
    locked, hold_r and hold_f as booleans.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"gate netlist not found: {netlist}")
    check_decisions(edges, initial, stop)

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
        write_deck(deck, netlist, period, edges, rst_release, stop, corner=corner, vdd=vdd,
                   temp=temp, header=header, cell_file=cell_file, first_rise=first_rise,
                   initial=initial, measure_from=measure_from, clock_buffer=clock_buffer)
        values = run_deck(deck, timeout=timeout)
    finally:
        if owned:
            shutil.rmtree(workdir, ignore_errors=True)
    return {
        "current_na": -values["logic_iavg"] * 1e9,
        "locked": values["locked_end"] > vdd / 2,
        "hold_r": values["hold_r_end"] > vdd / 2,
        "hold_f": values["hold_f_end"] > vdd / 2,
    }


def logic_current_na(netlist, period, edges, rst_release, stop, **options):
    """Average current drawn from vdd by the synthesised logic, in nA."""
    return simulate_logic(netlist, period, edges, rst_release, stop, **options)["current_na"]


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
    for name in DECISIONS:
        current.add_argument(f"--{name}-edges", help=f"file or list of {name} edge times; "
                             "without both, the nominal record of preamble 1010 and pattern "
                             "1111 0000 1010 0110, with the unread side held from the pattern on")
        current.add_argument(f"--{name}-initial", type=int, default=0, choices=[0, 1])
    current.add_argument("--rst-release", default="13u")
    current.add_argument("--stop", help="end of the record")
    current.add_argument("--measure-from", help="start of the average; for the nominal record "
                         "the default is the first pattern bit, after lock")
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
        given = {name: read_edges(getattr(args, f"{name}_edges")) for name in DECISIONS}
        measure_from = 0.0
        if all(edges is None for edges in given.values()):
            first_edge = nominal_decision_edges([], period=period)[1]
            measure_from = first_edge + len(RECORD_PREAMBLE) * 2 * period
            edges, _ = nominal_decision_edges(RECORD_PREAMBLE + RECORD_PATTERN, period=period,
                                              hold_from=measure_from)
            stop = first_edge + (len(RECORD_PREAMBLE) + len(RECORD_PATTERN) + 1) * 2 * period
        elif any(edges is None for edges in given.values()):
            raise ValueError("--qr-edges and --qf-edges go together")
        elif args.stop is None:
            raise ValueError("--stop is needed with --qr-edges and --qf-edges")
        else:
            edges = given
        if args.stop is not None:
            stop = parse_time(args.stop)
        if args.measure_from is not None:
            measure_from = parse_time(args.measure_from)
        initial = {name: getattr(args, f"{name}_initial") for name in DECISIONS}
        result = simulate_logic(args.netlist, period, edges, parse_time(args.rst_release), stop,
                                corner=args.corner, vdd=args.vdd, temp=args.temp,
                                header=args.header, workdir=args.workdir, initial=initial,
                                measure_from=measure_from, junction_areas=not args.kit_cells,
                                clock_buffer=not args.no_clock_buffer)
    except (OSError, ValueError, LogicCurrentError) as error:
        print(f"logic_current: {error}", file=sys.stderr)
        return 1
    print(f"logic_current_na = {result['current_na']:.3f}")
    for name in ("locked", "hold_r", "hold_f"):
        print(f"{name} = {int(result[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
