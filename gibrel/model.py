import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

from gibrel.decision import trip_point as record_trip_point

VREF = 0.5
RESISTOR_UNITS = 10
MIRROR_UNITS = 10
FIXED_UNITS = 4
WEIGHTS = (1, 2, 4, 8)
STEP = VREF / (RESISTOR_UNITS * MIRROR_UNITS)
CODES = range(16)
BOLTZMANN = 1.380649e-23

# kit mismatch, one sigma: nmos vth (V um), nmos mobility (um), nmos width (um), rppd sheet (um)
NMOS_VTH_MISMATCH = 3.9e-3
NMOS_MOBILITY_MISMATCH = 0.005
NMOS_WIDTH_MISMATCH = 4e-3
RPPD_MISMATCH = 0.015

# device sizes (um): one device of the input quad, two a side; a dac sink; a divider unit
QUAD_WIDTH, QUAD_LENGTH = 12.0, 0.5
SINK_WIDTH, SINK_LENGTH = 0.5, 24.0
UNIT_WIDTH, UNIT_LENGTH = 2.0, 115.805

# drain noise of the input pair, long channel
GAMMA = 2.0 / 3.0


class ModelError(ValueError):
    pass


@dataclass
class Parameters:
    """One corner in volts, amperes and ohms: the sense common mode; the divider's ratio, its shunt
    volts per DAC ampere and its ratio mismatch; the currents of the fixed units and of each weight;
    the comparator's offset at a common mode and its slope; the rms noise at the shunt at codes 0 and 15."""

    rail: float
    ratio: float
    transresistance: float
    mismatch: float
    fixed: float
    bits: tuple
    offset: float
    common: float
    cm_slope: float
    noise: tuple


@dataclass
class Sigmas:
    """Random terms across dies: comparator offset (V), one dac unit and one rppd unit (relative)."""

    offset: float
    unit: float
    resistor: float


def number(values, name):
    """One figure by name, which must be there and be a finite number."""
    try:
        value = float(values[name])
    except KeyError:
        raise ModelError(f"no figure {name}") from None
    except (TypeError, ValueError):
        raise ModelError(f"figure {name} is not a number: {values[name]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"figure {name} is not finite")
    return value


def ideal(code):
    return (FIXED_UNITS + code) * STEP


def bits_of(code):
    if code not in CODES:
        raise ModelError(f"code {code} is outside 0 to 15")
    return [(code >> k) & 1 for k in range(len(WEIGHTS))]


def unit_current(parameters):
    """Mean current of the 19 output units."""
    return (parameters.fixed + sum(parameters.bits)) / (FIXED_UNITS + sum(WEIGHTS))


def gain_error(parameters):
    """Shunt volts of one mean unit against VREF / (Nvi x Nm)."""
    return parameters.transresistance * unit_current(parameters) / STEP - 1


def unit_errors(parameters):
    """Fixed units and each weight against their count of mean units."""
    unit = unit_current(parameters)
    counts = (FIXED_UNITS, *WEIGHTS)
    currents = (parameters.fixed, *parameters.bits)
    return [current / (count * unit) - 1 for current, count in zip(currents, counts)]


def comparator_common(parameters, code):
    """Both divided nodes sit at the negative pin's share when the code trips."""
    return parameters.ratio * (parameters.rail - ideal(code) / 2)


def trip_point(parameters, code):
    """Shunt voltage at which the code trips."""
    fixed_error, *bit_errors = unit_errors(parameters)
    units = FIXED_UNITS * (1 + fixed_error)
    units += sum(on * count * (1 + error) for on, count, error in zip(bits_of(code), WEIGHTS, bit_errors))
    dac = STEP * (1 + gain_error(parameters)) * units

    common = comparator_common(parameters, code)
    offset = (parameters.offset + parameters.cm_slope * (common - parameters.common)) / parameters.ratio
    divider = -parameters.mismatch * parameters.rail
    return dac + offset + divider


def trip_error(parameters, code):
    return trip_point(parameters, code) - ideal(code)


def noise(parameters, code):
    """Rms noise at the shunt: the dac's share grows with the units that are on."""
    low, high = parameters.noise
    share = code / (len(CODES) - 1)
    return math.sqrt(low**2 + (high**2 - low**2) * share)


def trip_probability(shunt, trip, sigma):
    """Probability that one clock edge trips at this shunt voltage."""
    return norm.cdf((np.asarray(shunt) - trip) / sigma)


def trip_fraction(shunt, trip, sigma, cycles, seed=1):
    """Fraction of cycles that trip at each shunt voltage, drawn with a fixed seed."""
    generator = np.random.default_rng(seed)
    shunt = np.atleast_1d(np.asarray(shunt, dtype=float))
    draws = generator.normal(0.0, sigma, size=(shunt.size, cycles))
    return np.mean(shunt[:, None] + draws > trip, axis=1)


def mismatch_sigma(parameters, sigmas):
    """Sigma of (a_p - a_n) / a from the six rppd units of the two dividers."""
    bottom = 2
    per_divider = (1 - parameters.ratio) * sigmas.resistor * math.sqrt(1 + 1 / bottom)
    return math.sqrt(2) * per_divider


def trip_sigma(parameters, sigmas, code):
    """Sigma of one code's trip point across dies."""
    step = STEP * (1 + gain_error(parameters))
    counts = [FIXED_UNITS] + [on * count for on, count in zip(bits_of(code), WEIGHTS)]
    units = sum(counts)
    # each output unit on its own, and the ten reference units in common
    dac = step * sigmas.unit * math.sqrt(units + units**2 / MIRROR_UNITS)
    offset = sigmas.offset / parameters.ratio
    divider = mismatch_sigma(parameters, sigmas) * parameters.rail
    return math.sqrt(dac**2 + offset**2 + divider**2)


def die_errors(parameters, sigmas, dies, seed=1):
    """Trip error of every code on each of a number of dies, shape (dies, 16), fixed seed."""
    generator = np.random.default_rng(seed)
    errors = np.array([trip_error(parameters, code) for code in CODES])

    offset = generator.normal(0.0, sigmas.offset, dies) / parameters.ratio

    # units in drawn order: 4 fixed, then 1, 2, 4 and 8 steered; the reference sets the unit
    output = 1 + generator.normal(0.0, sigmas.unit, (dies, FIXED_UNITS + sum(WEIGHTS)))
    reference = 1 + generator.normal(0.0, sigmas.unit, (dies, MIRROR_UNITS))
    output /= reference.mean(axis=1, keepdims=True)
    edges = np.cumsum((0, FIXED_UNITS, *WEIGHTS))
    groups = np.stack([output[:, a:b].sum(axis=1) for a, b in zip(edges[:-1], edges[1:])], axis=1)
    nominal = np.array((FIXED_UNITS, *WEIGHTS), dtype=float)
    switched = np.array([[1, *bits_of(code)] for code in CODES], dtype=float)
    step = STEP * (1 + gain_error(parameters))
    dac = step * (groups - nominal) @ switched.T

    # top unit and two bottom units of each divider
    units = 1 + generator.normal(0.0, sigmas.resistor, (dies, 6))
    top_p, top_n = units[:, 0], units[:, 3]
    bottom_p, bottom_n = units[:, 1] + units[:, 2], units[:, 4] + units[:, 5]
    ratio_p = bottom_p / (top_p + bottom_p)
    ratio_n = bottom_n / (top_n + bottom_n)
    divider = -(ratio_p - ratio_n) / ((ratio_p + ratio_n) / 2) * parameters.rail

    return errors + dac + (offset + divider)[:, None]


def yield_within(errors, limits):
    """Share of dies whose every code lies within +-limit, for each limit."""
    worst = np.max(np.abs(errors), axis=1)
    return np.array([np.mean(worst <= limit) for limit in np.atleast_1d(limits)])


def kit_sigmas(offset, unit_gm_id):
    """Random terms from the kit's mismatch and the device sizes, with the comparator's offset sigma
    as given (measured, or quad_offset_sigma); a dac unit's current varies with its threshold through
    its gm/id, with its mobility and with its width."""
    area = SINK_WIDTH * SINK_LENGTH
    unit = math.sqrt((unit_gm_id * NMOS_VTH_MISMATCH / math.sqrt(area)) ** 2
                     + (NMOS_MOBILITY_MISMATCH / math.sqrt(area)) ** 2
                     + (NMOS_WIDTH_MISMATCH / SINK_WIDTH) ** 2)
    resistor = RPPD_MISMATCH / math.sqrt(UNIT_WIDTH * UNIT_LENGTH)
    return Sigmas(offset=offset, unit=unit, resistor=resistor)


def quad_offset_sigma():
    """Threshold mismatch of the input quad, two devices a side."""
    return math.sqrt(2) * NMOS_VTH_MISMATCH / math.sqrt(2 * QUAD_WIDTH * QUAD_LENGTH)


def integrated_noise(frequency, density, high):
    """Rms of a spectrum (V^2/Hz) from its first point up to high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("the noise spectrum is empty or not a spectrum")
    if not np.all(np.diff(frequency) > 0) or high <= frequency[0]:
        raise ModelError("the noise spectrum's frequencies do not rise past the band")
    inside = frequency <= high
    return math.sqrt(np.trapezoid(density[inside], frequency[inside]))


def pair_noise(gm_time, temperature):
    """Input-referred rms noise of the integrating pair: 4 k T gamma over the integral of gm."""
    if not gm_time > 0:
        raise ModelError("the input pair's gm integral is not positive")
    return math.sqrt(4 * BOLTZMANN * (temperature + 273.15) * GAMMA / gm_time)


def precharge_noise(capacitance, gm_time, temperature):
    """Input-referred rms of the kT/C that the precharge leaves on fn and fp: sqrt(2 k T / C) at
    the outputs of stage 1, over its integration gain gm_time / C."""
    if not capacitance > 0:
        raise ModelError("fn's capacitance is not positive")
    return math.sqrt(2 * BOLTZMANN * (temperature + 273.15) * capacitance) / gm_time


def stage2_noise(stage2_gm_time, capacitance, gm_time, temperature):
    """Input-referred rms of stage 2: its own integrating pair's noise at fn and fp, over stage 1's gain."""
    return pair_noise(stage2_gm_time, temperature) * capacitance / gm_time


def comparator_noise(figures):
    """The comparator's input-referred rms, estimated: the pair's drain noise over its integration, the
    precharge kT/C of fn and fp, and stage 2, all from the transient of the comparator run."""
    def figure(name):
        return number(figures, name)

    temperature = figure("temperature")
    gm_time, capacitance = figure("gm_time_ff") * 1e-15, figure("fn_cap_ff") * 1e-15
    terms = (pair_noise(gm_time, temperature), precharge_noise(capacitance, gm_time, temperature),
             stage2_noise(figure("stage2_gm_time_ff") * 1e-15, capacitance, gm_time, temperature))
    return math.sqrt(sum(term ** 2 for term in terms)), terms


def offsets(groups):
    """Comparator offset at each common mode from a record keyed 0 and 1."""
    try:
        return [record_trip_point(groups[key]) for key in ("0", "1")]
    except KeyError as missing:
        raise ModelError(f"the comparator record has no key {missing}") from None


def extract(figures, groups, node_noise):
    """Model parameters from the block runs.

    figures holds the printed figures of the divider, dac and comparator runs, groups the comparator's
    decision record, and node_noise the rms at the divided nodes at codes 0 and 15 (V).
    """
    def figure(name):
        return number(figures, name)

    ratio = (figure("ratio_p") + figure("ratio_n")) / 2
    if not 0 < ratio < 1:
        raise ModelError(f"divider ratio {ratio} is not a divider's")
    first, second = offsets(groups)
    common_first, common_second = figure("common_first_v"), figure("common_second_v")
    if common_first == common_second:
        raise ModelError("the two common modes of the offset run are the same")
    comparator, _ = comparator_noise(figures)
    node_low, node_high = node_noise
    return Parameters(
        rail=figure("rail"),
        ratio=ratio,
        transresistance=figure("thevenin_ohm") / ratio,
        mismatch=figure("mismatch_uv") * 1e-6 / (ratio * figure("rail")),
        fixed=figure("fixed_ua") * 1e-6,
        bits=tuple(figure(f"bit{k}_ua") * 1e-6 for k in range(len(WEIGHTS))),
        offset=first,
        common=common_first,
        cm_slope=(second - first) / (common_second - common_first),
        noise=(math.hypot(node_low, comparator) / ratio, math.hypot(node_high, comparator) / ratio),
    )


def printed(parameters):
    """The parameters as the model bench prints them, in mV, uA, kohm and %."""
    fixed_error, *bit_errors = unit_errors(parameters)
    values = {
        "rail_v": parameters.rail,
        "offset_mv": 1e3 * parameters.offset,
        "comparator_common_v": parameters.common,
        "cm_slope_mv_per_v": 1e3 * parameters.cm_slope,
        "divider_ratio": parameters.ratio,
        "divider_mismatch_pct": 100 * parameters.mismatch,
        "transresistance_kohm": 1e-3 * parameters.transresistance,
        "unit_na": 1e9 * unit_current(parameters),
        "dac_gain_pct": 100 * gain_error(parameters),
        "fixed_error_pct": 100 * fixed_error,
    }
    values.update({f"bit{k}_error_pct": 100 * error for k, error in enumerate(bit_errors)})
    values["noise_code0_uv_est"] = 1e6 * parameters.noise[0]
    values["noise_uv_est"] = 1e6 * parameters.noise[1]
    return values


def from_printed(values):
    """Parameters back from the printed figures (see printed)."""
    def figure(name):
        return number(values, name)

    unit = figure("unit_na") * 1e-9
    return Parameters(
        rail=figure("rail_v"),
        ratio=figure("divider_ratio"),
        transresistance=figure("transresistance_kohm") * 1e3,
        mismatch=figure("divider_mismatch_pct") / 100,
        fixed=FIXED_UNITS * unit * (1 + figure("fixed_error_pct") / 100),
        bits=tuple(count * unit * (1 + figure(f"bit{k}_error_pct") / 100) for k, count in enumerate(WEIGHTS)),
        offset=figure("offset_mv") * 1e-3,
        common=figure("comparator_common_v"),
        cm_slope=figure("cm_slope_mv_per_v") * 1e-3,
        noise=(figure("noise_code0_uv_est") * 1e-6, figure("noise_uv_est") * 1e-6),
    )
