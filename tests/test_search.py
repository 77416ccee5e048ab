import pathlib
import re
import subprocess
import sys

import pytest

from gibrel.decision import read_record, trip_point

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"



def run_case(name, folder, **values):
    deck = (CASES / name).read_text().replace("$ROOT", str(ROOT))
    for key, value in values.items():
        deck, count = re.subn(rf"^let {key} = .*$", f"let {key} = {value}", deck, flags=re.M)
        assert count == 1
    path = folder / name
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, {key: float(value) for key, value in figures.items()}


# the jump falls early in the grid at one phase and late at the other, so the worst grid
# point is picked from either end
@pytest.mark.parametrize("phase", ["1.2345e-9", "3.9876e-9"])
def test_latency_search_finds_peak_between_grid_points(tmp_path, phase):
    _, figures = run_case("latency_search.sp", tmp_path, phase=phase)
    assert 5.0 <= figures["latency_ns"] <= 5.01
    assert figures["grid_ns"] < 4.99


def test_trip_search_brackets_threshold(tmp_path):
    run_case("trip_search.sp", tmp_path)
    groups = read_record(tmp_path / "record.txt")
    assert list(groups) == ["0", "1"]
    assert trip_point(groups["0"]) == pytest.approx(-1.2e-3, abs=0.05e-3)
    assert trip_point(groups["1"]) == pytest.approx(47.3e-3, abs=0.05e-3)
