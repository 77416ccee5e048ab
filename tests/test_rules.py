import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "make_rule_cases.py"

# one BLAS thread: the pool costs more than the geometry in these small cases
ENVIRONMENT = {**os.environ, "OPENBLAS_NUM_THREADS": "1"}

# case: lub_violations, wide_space_violations
COUNTS = {
    "lub_reach_19_9": (0, 0),
    "lub_reach_20_0": (0, 0),
    "lub_reach_20_001": (1, 0),
    "lub_reach_20_1": (1, 0),
    "lub_tie_left": (1, 0),
    "lub_tie_right": (1, 0),
    "lub_near_left": (1, 0),
    "lub_near_right": (1, 0),
    "lub_diagonal_14_1": (0, 0),
    "lub_diagonal_14_2": (1, 0),
    "lub_pythagoras": (0, 0),
    "lub_two_parts": (2, 0),
    "lub_no_tie": (2, 0),
    "lub_no_contact": (1, 0),
    "lub_tie_in_well": (1, 0),
    "lub_nplus_in_well": (0, 0),
    "m1_space_022": (0, 0),
    "m1_space_021": (0, 1),
    "m1_space_021_wide_right": (0, 1),
    "m1_width_030": (0, 0),
    "m1_run_1_0": (0, 0),
    "m1_run_1_1": (0, 1),
    "m1_run_1_1_wide_short": (0, 1),
    "m1_10um_059": (0, 1),
    "m1_10um_060": (0, 0),
    "m1_10um_run_10_0": (0, 0),
    "m1_10um_run_10_1": (0, 1),
    "m1_shielded": (0, 1),
    "m1_ring": (0, 1),
    "m1_rotated": (0, 2),
    "m2_space_024": (0, 0),
    "m2_space_023": (0, 1),
    "m2_width_039": (0, 0),
    "mn_each_023": (0, 4),
    "m3_10um_059": (0, 1),
    "tm2_space_500": (0, 0),
    "tm2_space_499": (0, 1),
    "tm2_space_499_wide_right": (0, 1),
    "tm2_width_500": (0, 0),
    "tm2_run_50_0": (0, 0),
    "tm2_run_50_1": (0, 1),
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    subprocess.run([sys.executable, str(CASES), str(folder)], check=True, env=ENVIRONMENT)
    return folder


def run(*arguments):
    result = subprocess.run([sys.executable, str(RULES), *map(str, arguments)], capture_output=True, text=True,
                            env=ENVIRONMENT)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result, {name: float(value) for name, value in figures.items()}


def rule_counts(stdout):
    return {match[0]: int(match[1]) for match in re.findall(r"^(\S+) \S+: (\d+) spaces", stdout, re.M)}


def parts(stdout):
    pattern = r"N\+ part from \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\)"
    return [tuple(map(float, match)) for match in re.findall(pattern, stdout)]


@pytest.mark.parametrize("name", COUNTS)
def test_counts(cases, name):
    result, figures = run(cases / f"{name}.gds", "top")
    assert result.returncode == 0, result.stderr
    assert figures == {"lub_violations": COUNTS[name][0], "wide_space_violations": COUNTS[name][1]}


@pytest.mark.parametrize("name, place", [
    ("m1_space_021", "at (0.415, 2.500): space 0.210 um, run 5.000 um"),
    ("m1_space_021_wide_right", "at (0.265, 2.500): space 0.210 um, run 5.000 um"),
    ("m1_run_1_1", "at (0.415, 0.550): space 0.210 um, run 1.100 um"),
    ("m1_ring", "at (1.105, 4.500): space 0.210 um, run 3.000 um"),
    ("m1_rotated", "at (-12.500, 20.415): space 0.210 um, run 5.000 um"),
    ("tm2_space_499_wide_right", "at (4.495, 30.000): space 4.990 um, run 60.000 um"),
])
def test_wide_place(cases, name, place):
    result, _ = run(cases / f"{name}.gds", "top")
    assert place in result.stdout


@pytest.mark.parametrize("name, rules", [
    ("m1_space_021", {"M1.e": 1, "M1.f": 0}),
    ("m1_10um_059", {"M1.e": 0, "M1.f": 1}),
    ("m1_shielded", {"M1.e": 0, "M1.f": 1}),
    ("mn_each_023", {"M2.e": 1, "M3.e": 1, "M4.e": 1, "M5.e": 1, "M2.f": 0}),
    ("m3_10um_059", {"M3.e": 0, "M3.f": 1}),
    ("tm2_space_499", {"TM2.bR": 1, "M1.e": 0}),
])
def test_wide_rule(cases, name, rules):
    result, _ = run(cases / f"{name}.gds", "top")
    counts = rule_counts(result.stdout)
    assert {rule: counts[rule] for rule in rules} == rules


@pytest.mark.parametrize("name, low, high", [
    ("lub_reach_20_1", 21.0, 21.1),
    ("lub_tie_left", 19.0, 21.5),
    ("lub_tie_right", 0.0, 2.5),
    ("lub_near_left", 19.0, 30.0),
    ("lub_near_right", 0.0, 11.0),
])
def test_lub_place(cases, name, low, high):
    result, _ = run(cases / f"{name}.gds", "top")
    (x0, y0, x1, y1), = parts(result.stdout)
    assert (x0, x1, y0, y1) == pytest.approx((low, high, 0.0, 1.0), abs=0.002)


@pytest.mark.parametrize("arguments", [
    ("missing.gds", "top"),
    ("garbled.gds", "top"),
    ("truncated.gds", "top"),
    ("m1_space_021.gds", "nocell"),
    ("slanted.gds", "top"),
    ("no_activ.gds", "top"),
    ("no_metal1.gds", "top"),
    ("m1_space_021.gds",),
])
def test_failures(cases, arguments):
    result, figures = run(cases / arguments[0], *arguments[1:])
    assert result.returncode != 0
    assert figures == {}
    assert result.stderr
