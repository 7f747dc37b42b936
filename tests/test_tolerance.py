import numpy as np
import pytest

from viodemod.tolerance import compare_runs, find_decisions, largest_change, read_decisions, write_decisions

TIMES = [35e-6, 55e-6, 75e-6, 95e-6]
BITS = [1, 1, 0, 0]


def write(folder, differences):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "decisions.txt"
    write_decisions(path, TIMES, BITS, differences)
    return path


def test_known_change(tmp_path):
    first = read_decisions(write(tmp_path / "a", [0.030, 0.031, -0.010, -0.011]))
    second = read_decisions(write(tmp_path / "b", [0.0305, 0.029, -0.010, -0.0112]))
    assert largest_change(first, second) == pytest.approx(2.0, abs=1e-3)


def test_worst_in_both_orders(tmp_path):
    early = read_decisions(write(tmp_path / "a", [0.030, 0.030, -0.010, -0.010]))
    late = read_decisions(write(tmp_path / "b", [0.0301, 0.030, -0.010, -0.0135]))
    assert largest_change(early, late) == pytest.approx(3.5, abs=1e-3)
    assert largest_change(late, early) == pytest.approx(3.5, abs=1e-3)
    swapped = read_decisions(write(tmp_path / "c", [0.0335, 0.030, -0.010, -0.0101]))
    assert largest_change(early, swapped) == pytest.approx(3.5, abs=1e-3)


def test_units_are_millivolts(tmp_path):
    rows = read_decisions(write(tmp_path / "a", [0.001, 0.002, -0.003, -0.004]))
    assert rows[:, 0].tolist() == pytest.approx([35, 55, 75, 95])
    assert rows[:, 2].tolist() == pytest.approx([1, 2, -3, -4])


def test_different_decisions_fail(tmp_path):
    first = read_decisions(write(tmp_path / "a", [0.03, 0.03, -0.01, -0.01]))
    path = tmp_path / "b" / "decisions.txt"
    path.parent.mkdir()
    write_decisions(path, [35e-6, 55e-6, 75e-6, 105e-6], BITS, [0.03, 0.03, -0.01, -0.01])
    with pytest.raises(ValueError):
        largest_change(first, read_decisions(path))
    write_decisions(path, TIMES[:3], [1, 1, 0], [0.03, 0.03, -0.01])
    with pytest.raises(ValueError):
        largest_change(first, read_decisions(path))


def test_missing_and_garbled_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_decisions(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("# time_us bit difference_mv\n35.0 1 abc\n")
    with pytest.raises(ValueError):
        read_decisions(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("35.0 1 3.0\n")
    with pytest.raises(ValueError):
        read_decisions(headless)
    empty = tmp_path / "empty.txt"
    empty.write_text("# time_us bit difference_mv\n")
    with pytest.raises(ValueError):
        read_decisions(empty)


def test_runs_are_paired_by_record(tmp_path):
    with pytest.raises(FileNotFoundError):
        find_decisions(tmp_path)
    write(tmp_path / "bench" / "sample_1", [0.03, 0.03, -0.01, -0.01])
    write(tmp_path / "bench" / "sample_2", [0.03, 0.03, -0.01, -0.01])
    write(tmp_path / "tight" / "sample_1", [0.0302, 0.03, -0.01, -0.01])
    write(tmp_path / "tight" / "sample_2", [0.03, 0.03, -0.01, -0.0111])
    changes = compare_runs(tmp_path / "bench", tmp_path / "tight")
    assert changes == pytest.approx({"sample_1": 0.2, "sample_2": 1.1}, abs=1e-3)
    write(tmp_path / "tight" / "sample_3", [0.03, 0.03, -0.01, -0.01])
    with pytest.raises(ValueError):
        compare_runs(tmp_path / "bench", tmp_path / "tight")
