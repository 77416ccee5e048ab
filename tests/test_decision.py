import subprocess
import sys

import numpy as np
import pytest

from gibrel.decision import RecordError, read_record, trip_point, worst


def comparator_record(offset, low=-0.010, high=0.010, step=0.0001):
    inputs = np.arange(low, high + step / 2, step)
    return [(float(x), int(x > offset)) for x in inputs]


def write(path, rows):
    path.write_text("".join(" ".join(str(v) for v in row) + "\n" for row in rows))
    return path


@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_offset_sign_and_size(offset):
    assert trip_point(comparator_record(offset)) == pytest.approx(offset, abs=0.06e-3)


def test_order_of_edges_does_not_matter():
    record = comparator_record(0.0023)
    assert trip_point(record[::-1]) == trip_point(record)


def test_stray_decision_near_crossing():
    record = comparator_record(0.001)
    index = next(i for i, (x, _) in enumerate(record) if x > 0.0012)
    record[index] = (record[index][0], 0)
    assert trip_point(record) == pytest.approx(0.001, abs=0.3e-3)


def test_bisection_probes():
    probes = [(0.0, 0), (0.01, 1), (0.005, 1), (0.0025, 0), (0.00375, 1), (0.003125, 0)]
    assert trip_point(probes) == pytest.approx(0.0034375)


def test_one_sided_record_fails():
    with pytest.raises(RecordError):
        trip_point([(x, 1) for x in (0.0, 0.001, 0.002)])


@pytest.mark.parametrize("values, expected", [([1.0, -2.0], -2.0), ([-2.0, 1.0], -2.0),
                                               ([0.5, 2.5], 2.5), ([2.5, 0.5], 2.5)])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


def test_keyed_record(tmp_path):
    rows = [(code, x, d) for code, offset in ((0, 0.001), (15, -0.002))
            for x, d in comparator_record(offset)]
    groups = read_record(write(tmp_path / "record.txt", rows))
    assert list(groups) == ["0", "15"]
    assert trip_point(groups["0"]) == pytest.approx(0.001, abs=0.06e-3)
    assert trip_point(groups["15"]) == pytest.approx(-0.002, abs=0.06e-3)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "gibrel.decision", *args],
                          capture_output=True, text=True)


def test_cli_prints_figure(tmp_path):
    path = write(tmp_path / "record.txt", comparator_record(-0.005))
    result = run_cli(str(path), "offset_mv", "--scale", "1000")
    assert result.returncode == 0
    name, value = result.stdout.split("=")
    assert name.strip() == "offset_mv"
    assert float(value) == pytest.approx(-5.0, abs=0.06)


def test_cli_missing_record_fails(tmp_path):
    result = run_cli(str(tmp_path / "absent.txt"), "offset_mv")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("text", ["0.001 1\n0.002 x\n", "0.001\n", "0.001 2\n", "nan 1\n0.2 0\n", ""])
def test_cli_garbled_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    result = run_cli(str(path), "offset_mv")
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_keyed_record_with_one_bad_group_prints_nothing(tmp_path):
    rows = [(0, x, d) for x, d in comparator_record(0.001)] + [(1, 0.0, 1), (1, 0.001, 1)]
    result = run_cli(str(write(tmp_path / "record.txt", rows)), "error_mv")
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("first, second", [(0.0012, -0.0003), (-0.0003, 0.0012)])
def test_cli_shift_between_pairs(tmp_path, first, second):
    rows = [(key, x, d) for key, offset in ((0, first), (1, second), (150, 0.0), (151, 0.0005))
            for x, d in comparator_record(offset)]
    result = run_cli(str(write(tmp_path / "record.txt", rows)), "shift_mv", "--scale", "1000", "--shift")
    assert result.returncode == 0
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines()]
    assert values == pytest.approx([1.5, 0.5], abs=0.06)


def test_cli_shift_needs_pairs(tmp_path):
    rows = [(key, x, d) for key in (0, 1, 150) for x, d in comparator_record(0.0)]
    result = run_cli(str(write(tmp_path / "record.txt", rows)), "shift_mv", "--shift")
    assert result.returncode != 0
