"""Integrated output noise of a group of devices, from the contributions ngspice's .noise lists."""

import math
import os
import re
import sys
from pathlib import Path

# Nets of the envelope detector's reference, replica, start-up and gate-bias path, and of the
# mirror that biases the comparator. A device is in the bias network when its drain, gate or
# source is on one of them, which holds for the schematic and for Magic's extraction alike,
# since the extracted netlist keeps the schematic's net names and only renames devices.
BIAS_NETS = frozenset({
    "pb", "a", "x", "g", "t1", "t2", "b1", "b2", "b3", "b4", "b5", "st",
    "yn", "vb", "sr", "vbf", "fs", "fsm", "ibias",
})
DETECTOR = ("envelope_detector", "xdetector")
NOISY_MODEL = re.compile(r"^sky130_fd_pr__(nfet|pfet|res)\w*$", re.IGNORECASE)
TOTAL = "onoise_total"
# m.<path>.<model>, or r.<path>.<segment> for the kit's resistor subcircuits; the part
# names (.id, .1overf, _thermal and so on) split one device's figure and are skipped
DEVICE = re.compile(r"^onoise_total[._]([mr])\.(.+?)\.(msky130\w*|rbody|rhead|r\w*)$", re.IGNORECASE)
PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$",
                  re.IGNORECASE)


def read_contributions(path):
    """Name and value of each vector of a one-point wrdata file (header line, value line)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such noise file")
    lines = [line.split() for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) != 2:
        raise ValueError(f"{path}: expected a header and one line of values, found {len(lines)} lines")
    names, values = lines
    if len(names) != len(values):
        raise ValueError(f"{path}: {len(names)} names for {len(values)} values")
    try:
        numbers = [float(value) for value in values]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not all(math.isfinite(number) and number >= 0 for number in numbers):
        raise ValueError(f"{path}: a noise figure that is negative or not finite")
    return dict(zip((name.lower() for name in names), numbers))


def device_noise(contributions):
    """Integrated output noise (V rms) of each device, keyed by its instance path."""
    devices = {}
    for name, value in contributions.items():
        if PART.search(name):
            continue
        match = DEVICE.match(name)
        if match:
            path = match.group(2)
            devices[path] = math.hypot(devices.get(path, 0.0), value)
    return devices


def group_noise(contributions, instances, tolerance=0.01):
    """Total and group noise (V rms); the devices must add up to the total within `tolerance`."""
    if TOTAL not in contributions:
        raise KeyError(f"no {TOTAL} among the noise vectors")
    total = contributions[TOTAL]
    devices = device_noise(contributions)
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if total <= 0 or abs(summed - total) > tolerance * total:
        raise ValueError(f"the devices add up to {summed:.4g} V against a total of {total:.4g} V")
    # a kit subcircuit that wraps another (res_high_po_0p35) lists its noise one level down
    members = {instance.lower(): [value for path, value in devices.items()
                                  if path == instance.lower() or path.startswith(instance.lower() + ".")]
               for instance in instances}
    missing = [instance for instance, values in members.items() if not values]
    if missing:
        raise KeyError(f"no noise listed for {', '.join(missing)}")
    group = math.sqrt(sum(value ** 2 for values in members.values() for value in values))
    return total, group


def subcircuit_devices(netlist, name):
    """Instance name, nodes and model of every kit device in one subcircuit of a netlist text."""
    lines = []
    for line in netlist.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside = False
    devices = []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == name.lower()
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            devices.append((keyword, [node.lower() for node in nodes], model))
    if not devices:
        raise ValueError(f"no devices of subcircuit {name} in the netlist")
    return devices


def bias_network(netlist):
    """Instance paths of the noisy devices in the detector's bias network."""
    cell, instance = DETECTOR
    group = []
    for device, nodes, model in subcircuit_devices(netlist, cell):
        if not NOISY_MODEL.match(model):
            continue
        # a MOS's fourth node is its body, a resistor's third its substrate
        terminals = nodes[:3] if len(nodes) == 4 else nodes[:2]
        if BIAS_NETS.intersection(terminals):
            group.append(f"{instance}.{device}")
    if not group:
        raise ValueError(f"no device of {cell} sits on the bias nets")
    return group


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: noise.py CONTRIBUTIONS")
    # signoff starts a bench's post in the project root, with the run folder in SIGNOFF_DIR
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    group = bias_network((folder / "cells.spice").read_text())
    total, bias = group_noise(read_contributions(folder / argv[1]), group)
    print(f"bias_noise_mv_rms = {bias * 1e3:.4f}")
    print(f"bias_share_pct = {100 * bias ** 2 / total ** 2:.2f}")


if __name__ == "__main__":
    main(sys.argv)
