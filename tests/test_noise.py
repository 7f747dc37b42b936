import math

import pytest

from viodemod.noise import bias_network, device_noise, group_noise, read_contributions

CASE = "tests/cases/noise_contributions.txt"


def test_devices_join_their_parts():
    devices = device_noise(read_contributions(CASE))
    assert set(devices) == {"xdetector.xm1", "xdetector.xmna", "xdetector.xrbp", "xpreamp.xm1"}
    assert devices["xdetector.xm1"] == pytest.approx(0.3e-3)
    assert devices["xdetector.xrbp"] == pytest.approx(math.hypot(0.09e-3, 0.04e-3))


def test_known_group():
    total, group = group_noise(read_contributions(CASE), ["xdetector.xmna", "xdetector.xrbp"])
    assert total == pytest.approx(0.52355e-3, rel=1e-4)
    assert group == pytest.approx(math.sqrt(0.4 ** 2 + 0.09 ** 2 + 0.04 ** 2) * 1e-3)
    _, single = group_noise(read_contributions(CASE), ["xpreamp.xm1"])
    assert single == pytest.approx(0.12e-3)


def test_missing_instance_fails():
    with pytest.raises(KeyError):
        group_noise(read_contributions(CASE), ["xdetector.xmrf"])


def test_devices_must_add_up(tmp_path):
    stamp, names, values = open(CASE).read().splitlines()
    numbers = values.split()
    numbers[0] = f"{2 * float(numbers[0]):.9e}"
    path = tmp_path / "short.txt"
    path.write_text(names + "\n" + " ".join(numbers) + "\n")
    with pytest.raises(ValueError):
        group_noise(read_contributions(path), ["xdetector.xmna"])
    without_total = tmp_path / "without_total.txt"
    without_total.write_text(" ".join(names.split()[1:]) + "\n" + " ".join(values.split()[1:]) + "\n")
    with pytest.raises(KeyError):
        group_noise(read_contributions(without_total), ["xdetector.xmna"])


def test_missing_and_garbled_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_contributions(tmp_path / "none.txt")
    stamp, names, values = open(CASE).read().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text(names + "\n" + " ".join(values.split()[:-1]) + "\n")
    with pytest.raises(ValueError):
        read_contributions(cut)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(names + "\n" + values.replace(values.split()[3], "nan") + "\n")
    with pytest.raises(ValueError):
        read_contributions(garbled)
    header_only = tmp_path / "header_only.txt"
    header_only.write_text(names + "\n")
    with pytest.raises(ValueError):
        read_contributions(header_only)


def test_bias_network_from_nets():
    schematic = bias_network(open("tests/cases/noise_cells_schematic.spice").read())
    assert schematic == ["xdetector.xmpb", "xdetector.xmna", "xdetector.xrbp", "xdetector.xmps"]
    extracted = bias_network(open("tests/cases/noise_cells_extracted.spice").read())
    assert extracted == ["xdetector.x0", "xdetector.x4", "xdetector.x5"]


def test_bias_network_needs_the_detector():
    with pytest.raises(ValueError):
        bias_network(".subckt averaging_filter vss venv vavg\n.ends\n")
