import math
import subprocess

import numpy as np
import pytest

from gibrel import model, model_bench
from gibrel.decision import RecordError, read_record

UNIT = 1e-6 / 3


def design(**changes):
    values = dict(rail=1.1, ratio=2 / 3, transresistance=15e3, mismatch=0.0, fixed=4 * UNIT,
                  bits=(UNIT, 2 * UNIT, 4 * UNIT, 8 * UNIT), offset=0.0, common=0.7, cm_slope=0.0,
                  noise=(200e-6, 300e-6))
    values.update(changes)
    return model.Parameters(**values)


def test_ideal_design_trips_at_its_threshold():
    parameters = design()
    for code in model.CODES:
        assert model.trip_point(parameters, code) == pytest.approx(20e-3 + 5e-3 * code, abs=1e-9)


def test_code_6_by_hand():
    # gain +1 %: 50 mV x 0.01 = +0.5 mV; offset -0.4 mV x 3/2 = -0.6 mV; common mode at the trip
    # 2/3 x (1.1 - 0.025) = 0.716667 V, 16.667 mV above 0.7 V at 10 mV/V, x 3/2 = +0.25 mV;
    # mismatch 1e-4 x 1.1 V = -0.11 mV; in all +0.04 mV
    unit = 1.01 * 5e-3 / 15e3
    parameters = design(fixed=4 * unit, bits=(unit, 2 * unit, 4 * unit, 8 * unit), offset=-0.4e-3,
                        cm_slope=0.01, mismatch=1e-4)
    assert model.gain_error(parameters) == pytest.approx(0.01)
    assert model.trip_error(parameters, 6) == pytest.approx(0.04e-3, abs=1e-9)


def test_unit_errors_add_up_to_the_currents():
    # the equation's gain and unit errors are the dac current of the code through the transresistance
    bits = (UNIT * 0.99, 2 * UNIT * 1.02, 4 * UNIT, 8 * UNIT * 1.003)
    parameters = design(fixed=4 * UNIT * 1.01, bits=bits)
    for code in model.CODES:
        current = 4 * UNIT * 1.01 + sum(bit for k, bit in enumerate(bits) if code >> k & 1)
        assert model.trip_point(parameters, code) == pytest.approx(15e3 * current, rel=1e-12)
    fixed_error, *bit_errors = model.unit_errors(parameters)
    assert bit_errors[1] > 0 > bit_errors[0]


def test_offset_is_referred_through_the_divider():
    parameters = design(offset=1e-3)
    assert model.trip_error(parameters, 0) == pytest.approx(1.5e-3)


def test_code_outside_the_range_fails():
    with pytest.raises(model.ModelError):
        model.trip_point(design(), 16)


def test_trip_probability_and_cycles():
    assert model.trip_probability(50e-3, 50e-3, 0.3e-3) == pytest.approx(0.5)
    assert model.trip_probability(50.3e-3, 50e-3, 0.3e-3) == pytest.approx(0.8413, abs=1e-4)
    shunt = np.linspace(49e-3, 51e-3, 9)
    fraction = model.trip_fraction(shunt, 50e-3, 0.3e-3, cycles=10000, seed=3)
    assert np.max(np.abs(fraction - model.trip_probability(shunt, 50e-3, 0.3e-3))) < 0.02
    assert np.array_equal(fraction, model.trip_fraction(shunt, 50e-3, 0.3e-3, cycles=10000, seed=3))


def test_die_spread_matches_the_closed_form():
    parameters = design()
    sigmas = model.Sigmas(offset=1.6e-3, unit=0.01, resistor=0.001)
    errors = model.die_errors(parameters, sigmas, 40000, seed=2)
    for code in (0, 9, 15):
        assert np.std(errors[:, code]) == pytest.approx(model.trip_sigma(parameters, sigmas, code), rel=0.03)
    limits = [1e-3, 3e-3, 20e-3]
    shares = model.yield_within(errors, limits)
    assert shares[0] < shares[1] < shares[2] == 1.0


def comparator_file(path, offsets):
    inputs = np.arange(-2e-3, 2e-3, 0.01e-3)
    lines = [f"{key} {x:.8f} {int(x > offset)}\n" for key, offset in enumerate(offsets) for x in inputs]
    path.write_text("".join(lines))
    return path


def figures(**changes):
    values = dict(ratio_p=0.6667, ratio_n=0.6665, thevenin_ohm=10000.0, mismatch_uv=73.33, fixed_ua=1.34,
                  bit0_ua=0.335, bit1_ua=0.67, bit2_ua=1.34, bit3_ua=2.68, common_first_v=0.7,
                  common_second_v=0.6, gm_time_ff=400.0, fn_cap_ff=100.0, stage2_gm_time_ff=200.0,
                  temperature=27.0, rail=1.1)
    values.update(changes)
    return values


def test_extraction_of_a_synthetic_record(tmp_path):
    # offset -0.3 mV at 0.7 V and -0.5 mV at 0.6 V: slope +2 mV/V; 0.335 uA through 15 kohm: +0.5 %
    groups = read_record(comparator_file(tmp_path / "comparator.txt", [-0.3e-3, -0.5e-3]))
    parameters = model.extract(figures(), groups, (50e-6, 70e-6))
    assert parameters.ratio == pytest.approx(0.6666)
    assert parameters.transresistance == pytest.approx(15001.5, rel=1e-6)
    assert parameters.offset == pytest.approx(-0.3e-3, abs=0.01e-3)
    assert parameters.cm_slope == pytest.approx(2e-3, abs=0.2e-3)
    assert model.gain_error(parameters) == pytest.approx(0.0051, abs=0.0002)
    assert parameters.mismatch == pytest.approx(1e-4, rel=1e-3)
    assert model.unit_errors(parameters) == pytest.approx([0.0, 0.0, 0.0, 0.0, 0.0], abs=1e-9)
    # pair 4kT gamma / gm_time; precharge sqrt(2kT/C) over a gain of 4; stage 2's pair over the same gain
    kt = 1.380649e-23 * 300.15
    pair = math.sqrt(4 * kt * 2 / 3 / 400e-15)
    precharge = math.sqrt(2 * kt / 100e-15) / 4
    stage2 = math.sqrt(4 * kt * 2 / 3 / 200e-15) / 4
    comparator = math.sqrt(pair ** 2 + precharge ** 2 + stage2 ** 2)
    assert parameters.noise[1] == pytest.approx(math.hypot(70e-6, comparator) / 0.6666, rel=1e-6)


def test_integrated_noise_of_a_flat_spectrum():
    frequency = np.logspace(3, 10, 141)
    density = np.where(frequency <= 1e6, 4e-16, 0.0)
    assert model.integrated_noise(frequency, density, 1e9) == pytest.approx(20e-6, rel=0.03)


@pytest.mark.parametrize("name, value", [("thevenin_ohm", None), ("bit2_ua", "abc"), ("ratio_p", "nan")])
def test_missing_or_garbled_figure_fails(tmp_path, name, value):
    groups = read_record(comparator_file(tmp_path / "comparator.txt", [0.0, 0.0]))
    values = figures()
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(model.ModelError):
        model.extract(values, groups, (50e-6, 70e-6))


def test_comparator_record_without_a_common_mode_fails(tmp_path):
    groups = read_record(comparator_file(tmp_path / "comparator.txt", [0.0]))
    with pytest.raises(model.ModelError):
        model.extract(figures(), groups, (50e-6, 70e-6))


def test_garbled_comparator_record_fails(tmp_path):
    path = tmp_path / "comparator.txt"
    path.write_text("0 -0.0003 1\n0 minus 0\n")
    with pytest.raises(RecordError):
        read_record(path)


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise_code0.txt"
    path.write_text("1e3 4e-16\n1e4 -4e-16\n")
    with pytest.raises(model.ModelError):
        model.integrated_noise(*model_bench.spectrum(path), 1e9)


def test_missing_trip_code_fails(tmp_path):
    folder = tmp_path / "trip0"
    folder.mkdir()
    (folder / "record.txt").write_text("".join(f"{code} -0.0004 0\n{code} -0.0003 1\n" for code in range(15)))
    with pytest.raises(model_bench.BenchError):
        model_bench.trip_errors([folder])


def test_ngspice_error_fails_the_run(tmp_path, monkeypatch):
    printed = "ratio_p = 6.6e-01\nError: trip search at key 3: no change of decision in the windows\n"
    monkeypatch.setattr(subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, printed, ""))
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate("divider", tmp_path / "divider", {})


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VCM", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "model_bench" in capsys.readouterr().err


def test_printed_figures_give_the_parameters_back():
    parameters = design(fixed=4 * UNIT * 1.01, bits=(UNIT * 0.99, 2 * UNIT, 4 * UNIT * 1.002, 8 * UNIT),
                        offset=-0.35e-3, cm_slope=0.2e-3, mismatch=2e-5)
    text = {name: f"{value:.6g}" for name, value in model.printed(parameters).items()}
    again = model.from_printed(text)
    for code in model.CODES:
        assert model.trip_error(again, code) == pytest.approx(model.trip_error(parameters, code), abs=1e-6)
    del text["unit_na"]
    with pytest.raises(model.ModelError):
        model.from_printed(text)
