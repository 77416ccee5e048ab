import os
import pathlib
import re
import subprocess

import pytest

from gibrel.decision import RecordError, read_record, trip_point

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# the synthetic clock source crosses half the supply 0.45 ns into each 4 ns period; the comparator
# decides as its sampling switch opens 2.5 ps after edge + aperture, and the flag rises as its passing
# switch closes 0.5 ps after edge + aperture + delay; the 10 to 30 mV step crosses 20 mV 50 ps after it starts
SAMPLE = 0.45e-9 + 2.5e-12
PASS = 0.45e-9 + 0.5e-12
CROSSING = 50e-12


def run_case(name, folder, params=None, **values):
    deck = (CASES / name).read_text()
    for key, value in values.items():
        deck, count = re.subn(rf"^let {re.escape(key)} = .*$", f"let {key} = {value}", deck, flags=re.M)
        assert count == 1
    title, rest = deck.split("\n", 1)
    lines = [f".param {key}={value}" for key, value in (params or {}).items()]
    path = folder / name
    path.write_text("\n".join([title, rest.replace(".control", "\n".join(lines + [".control"]), 1)]))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, ROOT=str(ROOT)))
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    errors = re.findall(r"^Error: .*$", result.stdout + result.stderr, re.M)
    return errors, {key: float(value) for key, value in figures.items()}


# a jump of the trip point past the fine and the medium window makes the search widen and narrow
# again, in both directions
@pytest.mark.parametrize("offsets", [(0.123e-3, -2.71e-3, 3.3e-3), (3.3e-3, 0.123e-3, -2.71e-3)])
def test_trip_search_finds_known_trip_points(tmp_path, offsets):
    errors, _ = run_case("trip_search.sp", tmp_path, **{f"offsets[{k}]": v for k, v in enumerate(offsets)})
    assert errors == []
    groups = read_record(tmp_path / "record.txt")
    assert list(groups) == ["0", "1", "2"]
    for key, offset in enumerate(offsets):
        assert trip_point(groups[str(key)]) == pytest.approx(offset, abs=0.05e-3 + 1e-9)


def test_trip_search_fails_beyond_its_range(tmp_path):
    errors, _ = run_case("trip_search.sp", tmp_path, **{"offsets[1]": -4.3e-3})
    assert len(errors) == 1 and "key 1" in errors[0]
    groups = read_record(tmp_path / "record.txt")
    assert trip_point(groups["2"]) == pytest.approx(3.3e-3, abs=0.05e-3 + 1e-9)
    with pytest.raises(RecordError):
        trip_point(groups["1"])


# the change of edge falls early in the step range at one aperture and late at the other
@pytest.mark.parametrize("aperture, delay", [(0.1234e-9, 0.9e-9), (1.9876e-9, 0.6e-9)])
def test_latency_search_finds_worst_step(tmp_path, aperture, delay):
    errors, figures = run_case("latency_search.sp", tmp_path, {"aperture": aperture, "delay": delay})
    assert errors == []
    change = SAMPLE + 4e-9 + aperture - CROSSING
    worst = PASS + 8e-9 + aperture + delay - change
    assert change - 10.01e-12 <= figures["step_ns"] * 1e-9 <= change
    assert worst <= figures["latency_ns"] * 1e-9 <= worst + 10.01e-12


# the change of edge lies before or after the step range, or the flag comes after the last probe's end
@pytest.mark.parametrize("aperture, delay", [(-0.4e-9, 0.9e-9), (2.5e-9, 0.9e-9), (0.5e-9, 3e-9)])
def test_latency_search_fails_without_an_edge(tmp_path, aperture, delay):
    errors, _ = run_case("latency_search.sp", tmp_path, {"aperture": aperture, "delay": delay})
    assert any(line.startswith("Error: latency search") for line in errors)
