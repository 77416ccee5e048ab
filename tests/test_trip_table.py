import subprocess
import sys


def run_table(path):
    return subprocess.run([sys.executable, "-m", "gibrel.trip_table", str(path)], capture_output=True, text=True)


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
