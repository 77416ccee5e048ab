import os
import pathlib
import subprocess
import sys


def run_table(*paths):
    return subprocess.run([sys.executable, "-m", "gibrel.trip_table", *map(str, paths)], capture_output=True, text=True)


def test_table_gives_trip_point_per_code(tmp_path):
    rows = []
    for code, error in ((0, 0.0012), (15, -0.0021)):
        rows += [f"{code} {x * 1e-4:.4f} {int(x * 1e-4 > error)}\n" for x in range(-50, 51)]
    path = tmp_path / "record.txt"
    path.write_text("".join(rows))
    result = run_table(path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()[1:]
    code, threshold, trip, error = lines[1].split()
    assert (code, threshold) == ("15", "95")
    assert abs(float(trip) - 92.9) < 0.06 and abs(float(error) + 2.1) < 0.06
    assert lines[0].split()[:2] == ["0", "20"]


def test_table_fails_on_missing_record(tmp_path):
    result = run_table(tmp_path / "absent.txt")
    assert result.returncode != 0 and result.stdout == ""


def test_table_fails_on_unkeyed_record(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("0.001 1\n-0.001 0\n")
    assert run_table(path).returncode != 0


def test_table_joins_records_in_code_order(tmp_path):
    paths = []
    for code, error in ((7, 0.0004), (2, -0.0011)):
        path = tmp_path / f"record{code}.txt"
        path.write_text("".join(f"{code} {x * 1e-4:.4f} {int(x * 1e-4 > error)}\n" for x in range(-20, 21)))
        paths.append(path)
    result = run_table(*paths)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert [line.split()[0] for line in lines[1:]] == ["2", "7"]
    assert abs(float(lines[1].split()[3]) + 1.1) < 0.06 and abs(float(lines[2].split()[3]) - 0.4) < 0.06


# a stand-in for signoff sim that ends the runs of codes 15 to 0 in turn, leaving out skipped codes
FAKE_SIGNOFF = """#!/bin/sh
out=$(echo "$@" | sed 's/.*--out \\([^ ]*\\).*/\\1/')
for code in 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0; do
  case " $SKIP " in *" $code "*) continue;; esac
  mkdir -p "$out/spec/trip/tt_code_$code"
  printf '%s -0.00005 0\\n%s 0.00005 1\\n' $code $code > "$out/spec/trip/tt_code_$code/record.txt"
  : > "$out/spec/trip/tt_code_$code/post.log"
  sleep 0.05
done
echo "row trip_error, met on the schematic: 0.0000 mV (at least -3, at most 3) at tt"
[ -z "$SKIP" ]
"""


def run_sweep(tmp_path, skip=""):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)
    env = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}", SKIP=skip)
    return subprocess.run([sys.executable, "-m", "gibrel.trip_table", "--run", "--cores", "2", "--out",
                           str(tmp_path / "out")], capture_output=True, text=True, env=env, timeout=60,
                          cwd=pathlib.Path(__file__).resolve().parents[1])


def test_run_prints_every_code_once(tmp_path):
    result = run_sweep(tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "--at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 -j 2" in lines[0]
    codes = [line.split()[0] for line in lines[2:-1]]
    assert sorted(codes, key=int) == [str(code) for code in range(16)]
    assert lines[-1].startswith("row trip_error")


def test_run_fails_on_a_missing_code(tmp_path):
    result = run_sweep(tmp_path, skip="9")
    assert result.returncode != 0
    assert "no trip point for code 9" in result.stdout
