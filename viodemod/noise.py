"""Integrated output noise of a group of devices, from the contributions ngspice's .noise lists."""

import math
import os
import re
import sys
from pathlib import Path

# The reference, the replica and the gate-bias path of the envelope detector, which reach venv
# through the pair's gates, and the mirror that biases the comparator.
BIAS_NETWORK = (
    "xdetector.xmpa", "xdetector.xmpb", "xdetector.xmpc", "xdetector.xmps", "xdetector.xmpr",
    "xdetector.xmna", "xdetector.xmnb",
    "xdetector.xmnc1a", "xdetector.xmnc1b", "xdetector.xmnc1c", "xdetector.xmnc1d",
    "xdetector.xmnc1e", "xdetector.xmnc1f", "xdetector.xmnc2a", "xdetector.xmnc2b",
    "xdetector.xmnc2c",
    "xdetector.xms1", "xdetector.xms2", "xdetector.xms3",
    "xdetector.xmrr", "xdetector.xm1r", "xdetector.xm3r", "xdetector.xmrf",
    "xdetector.xcfm", "xdetector.xmrs", "xdetector.xmfs", "xdetector.xmfs2",
    "xdetector.xrbp", "xdetector.xrbn",
)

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
    missing = [instance for instance in instances if instance.lower() not in devices]
    if missing:
        raise KeyError(f"no noise listed for {', '.join(missing)}")
    group = math.sqrt(sum(devices[instance.lower()] ** 2 for instance in instances))
    return total, group


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: noise.py CONTRIBUTIONS")
    # signoff starts a bench's post in the project root, with the run folder in SIGNOFF_DIR
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / argv[1]
    total, bias = group_noise(read_contributions(path), BIAS_NETWORK)
    print(f"bias_noise_mv_rms = {bias * 1e3:.4f}")
    print(f"bias_share_pct = {100 * bias ** 2 / total ** 2:.2f}")


if __name__ == "__main__":
    main(sys.argv)
