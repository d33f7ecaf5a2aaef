"""Ophmix behavioural model: conversion gain, DSB noise, IIP3, compression, offset and LO feedthrough."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
SOURCE_RESISTANCE = 50.0


class ModelError(ValueError):
    pass


# Block parameters, as the characterisation benches print them. Arrays run over the
# RF frequency and the odd LO harmonics: 2.02, 6.02, 10.02 and 14.02 GHz.


@dataclass
class Lna:
    frequency: np.ndarray
    y_cb: np.ndarray  # short-circuit output current over rf_in voltage, A/V
    y_ce: np.ndarray
    z_cb: np.ndarray  # output impedance of each side, ohm
    z_ce: np.ndarray
    noise_total: np.ndarray  # differential short-circuit current noise, A^2/Hz
    noise_source: np.ndarray  # its part from the 50 ohm source


@dataclass
class Quad:
    frequency: np.ndarray
    alpha: np.ndarray  # differential collector current over emitter input current, switched
    z_in: np.ndarray  # input impedance a side, ohm
    rf_noise_total: np.ndarray  # differential collector current noise, switched, A^2/Hz
    rf_noise_switch: np.ndarray  # its part from the four switches
    if_noise_total: float  # differential IF voltage noise at the crossover, V^2/Hz
    if_noise_switch: float  # its part from the four switches
    z_if: complex  # differential IF voltage over collector current difference, ohm
    pair_vt: float  # effective 2 Vt of the pair transfer tanh(v / 2 Vt), V


# Switching


def pair_transfer(voltage, vt):
    """Fraction of the emitter current steered, tanh(v / 2 Vt)."""
    return np.tanh(np.asarray(voltage) / (2 * vt))


def fit_pair(voltage, current):
    """Fit current = full * tanh((voltage - offset) / 2 Vt); returns (vt, offset, full)."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape or len(voltage) < 4:
        raise ModelError("the pair sweep needs at least four points of voltage and current")
    full = current[np.argmax(np.abs(current))]
    slope = np.polyfit(voltage[np.abs(current) < 0.5 * abs(full)], current[np.abs(current) < 0.5 * abs(full)], 1)[0]
    guess = (abs(full / slope) / 2, 0.0, full)
    (vt, offset, full), _ = curve_fit(lambda v, vt, v0, k: k * np.tanh((v - v0) / (2 * vt)), voltage, current, p0=guess)
    if not vt > 0:
        raise ModelError(f"the pair fit gave Vt = {vt}")
    return float(vt), float(offset), float(full)


def harmonic_coefficients(time, switching, frequency, harmonics):
    """Fourier magnitudes c_n of a switching function over whole LO periods."""
    time = np.asarray(time, dtype=float)
    switching = np.asarray(switching, dtype=float)
    periods = math.floor((time[-1] - time[0]) * frequency + 1e-6)
    if periods < 1:
        raise ModelError("the LO record is shorter than one period")
    inside = time < time[0] + periods / frequency - 1e-18
    moment = time[inside]
    values = switching[inside]
    if np.any(np.abs(np.diff(np.diff(moment))) > 1e-6 * (moment[1] - moment[0])):
        raise ModelError("the LO record is not on a uniform time grid")
    phase = 2 * np.pi * frequency * (moment - moment[0])
    return np.array([2 * abs(np.mean(values * np.exp(-1j * n * phase))) for n in harmonics])


def switching_weight(lo_voltage, vt):
    """Time average of sech^2(v / 2 Vt): the share of time that the pair spends switching."""
    return float(np.mean(1 / np.cosh(np.asarray(lo_voltage) / (2 * vt)) ** 2))


# Gain


def quad_current(lna, quad):
    """Differential current into the quad per volt at rf_in, each side divided against its load."""
    into_p = lna.y_cb * lna.z_cb / (lna.z_cb + quad.z_in)
    into_n = lna.y_ce * lna.z_ce / (lna.z_ce + quad.z_in)
    return into_p - into_n


def conversion_gain_db(lna, quad, c1):
    """IF differential voltage over RF pin voltage: gm, division, alpha, c1 / 2 and Z_IF."""
    transfer = abs(quad_current(lna, quad)[0] * quad.alpha[0]) * c1 / 2 * abs(quad.z_if)
    return 20 * math.log10(transfer)


# Noise


def noise_total(contributions):
    """Sum of uncorrelated noise powers, in any order."""
    values = [float(value) for value in contributions]
    if any(not math.isfinite(value) or value < 0 for value in values):
        raise ModelError(f"a noise contribution is negative or not a number: {values}")
    return math.fsum(values)


def dsb_noise(lna, quad, coefficients, weight):
    """DSB noise factor at the IF and its terms, all relative to the source at the fundamental.

    Both sidebands of every odd LO harmonic n reach the IF with (c_n / 2)^2. The RF noise
    is the LNA's short-circuit noise through the same division as the signal, plus the
    quad's own (tails, bias) with the switches taken out. Harmonics above the last
    characterised one fold at its level. The switches reach the IF only while switching,
    so their crossover noise is scaled by the sech^2 weight. The source at the
    fundamental is the signal.
    """
    coefficients = np.asarray(coefficients, dtype=float)
    if len(coefficients) < 1:
        raise ModelError("no LO harmonic coefficients")
    division = np.abs(quad_current(lna, quad) / (lna.y_cb - lna.y_ce)) ** 2 * np.abs(quad.alpha) ** 2
    lna_part = (lna.noise_total - lna.noise_source) * division
    source_part = lna.noise_source * division
    quad_part = quad.rf_noise_total - quad.rf_noise_switch

    def folded(density):
        # coefficient n = 2k + 1 uses characterised point k, or the last one above it
        terms = []
        for index, coefficient in enumerate(coefficients):
            point = min(index, len(density) - 1)
            terms.append(2 * (coefficient / 2) ** 2 * density[point])
        return terms

    signal = 2 * (coefficients[0] / 2) ** 2 * source_part[0]
    if not signal > 0:
        raise ModelError("the source noise at the fundamental is not positive")
    z_if_squared = abs(quad.z_if) ** 2
    terms = {
        "source_folded": noise_total(folded(source_part)[1:]),
        "lna": noise_total(folded(lna_part)),
        "quad_tails_bias": noise_total(folded(quad_part)),
        "switches": weight * quad.if_noise_switch / z_if_squared,
        "if_load": (quad.if_noise_total - quad.if_noise_switch) / z_if_squared,
    }
    relative = {name: value / signal for name, value in terms.items()}
    factor = 1 + noise_total(relative.values())
    return factor, relative


def noise_figure_db(factor):
    return 10 * math.log10(factor)


# Distortion


def fit_cubic(amplitudes, fundamentals):
    """Fit fundamental = a1 A + (3/4) a3 A^3 by least squares; returns (a1, a3).

    Fundamentals given as phasors give complex coefficients, whose a3 also holds the
    phase that the block's transfer turns through with level (AM-PM).
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    fundamentals = np.asarray(fundamentals)
    if amplitudes.shape != fundamentals.shape or len(amplitudes) < 2:
        raise ModelError("the cubic fit needs at least two amplitudes and their fundamentals")
    if not np.all(np.isfinite(fundamentals)):
        raise ModelError("a fundamental of the cubic fit is not a finite number")
    basis = np.column_stack([amplitudes, 0.75 * amplitudes**3])
    if np.iscomplexobj(fundamentals):
        (a1, a3), *_ = np.linalg.lstsq(basis.astype(complex), fundamentals, rcond=None)
        return complex(a1), complex(a3)
    (a1, a3), *_ = np.linalg.lstsq(basis, fundamentals.astype(float), rcond=None)
    return float(a1), float(a3)


def cascade_cubic(first, second):
    """Third-order cascade of y = a1 x + a3 x^3 into z = b1 y + b3 y^3.

    With complex coefficients the second stage's cubic acts on a1 |a1|^2, because a
    third-order product of two tones holds one of them conjugated.
    """
    a1, a3 = first
    b1, b3 = second
    return b1 * a1, b1 * a3 + b3 * a1 * abs(a1) ** 2


def iip3_amplitude(a1, a3):
    """Input amplitude at which the extrapolated third-order product meets the fundamental."""
    if a3 == 0:
        raise ModelError("no third-order term: the intercept is infinite")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def available_power_dbm(amplitude, resistance=SOURCE_RESISTANCE):
    """Available power of a source of peak EMF amplitude and the given resistance."""
    return 10 * math.log10(amplitude**2 / (8 * resistance) / 1e-3)


def source_amplitude(power_dbm, resistance=SOURCE_RESISTANCE):
    """Peak EMF of a source with this available power."""
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (power_dbm / 10))


# Compression


def pair_current(drive, ratio):
    """RF current of a quad pair for an LNA drive current, both over the pair's tail current.

    The pair's emitter moves by V_T ln(1 + i) as its current moves by i, and the LNA's
    output impedance takes that voltage back from the drive, so drive = i + ratio ln(1 + i)
    with ratio = z_in / z_out = V_T / (I_tail z_out). On the negative half the pair runs out
    of tail current and i never reaches -1.
    """
    drive = np.asarray(drive, dtype=float)
    if not ratio > 0:
        raise ModelError(f"the pair's impedance ratio is {ratio}, not positive")
    if not np.all(np.isfinite(drive)):
        raise ModelError("a drive current is not a finite number")

    # Newton on the emitter swing x = ln(1 + i), from a start where the residual is not
    # negative, so that the convex residual converges from above without overshoot.
    swing = np.log1p(np.maximum(drive, 0))
    for _ in range(200):
        step = (np.expm1(swing) + ratio * swing - drive) / (np.exp(swing) + ratio)
        swing = swing - step
        if np.max(np.abs(step)) < 1e-12 * max(1.0, float(np.max(np.abs(swing)))):
            return np.expm1(swing)
    raise ModelError("the pair current did not converge")


def compression_point_dbm(gm_cb, gm_ce, tail, ratio_cb, ratio_ce, drop_db=1.0):
    """Available source power at which the pairs' tail limit takes drop_db off the fundamental.

    gm_cb and gm_ce are each LNA side's RF current per volt of source EMF, in antiphase, each
    into its own pair through pair_current. The LNA is linear here.
    """
    for name, value in (("gm_cb", gm_cb), ("gm_ce", gm_ce), ("tail", tail)):
        if not value > 0:
            raise ModelError(f"{name} is {value}, not positive")
    phase = 2 * np.pi * (np.arange(256) + 0.5) / 256
    carrier = np.cos(phase)

    def transfer(power_dbm):
        amplitude = source_amplitude(power_dbm)
        into_cb = pair_current(gm_cb * amplitude * carrier / tail, ratio_cb)
        into_ce = pair_current(-gm_ce * amplitude * carrier / tail, ratio_ce)
        fundamental = 2 * abs(np.mean((into_cb - into_ce) * np.exp(-1j * phase))) * tail
        return fundamental / amplitude

    target = 10 ** (-drop_db / 20) * transfer(-80.0)
    low, high = -80.0, 20.0
    if transfer(high) > target:
        raise ModelError(f"the pairs lose less than {drop_db:g} dB up to {high:g} dBm")
    while high - low > 1e-4:
        middle = (low + high) / 2
        low, high = (middle, high) if transfer(middle) > target else (low, middle)
    return (low + high) / 2


# Mismatch


def if_offset(tail_p, tail_n, offset_p, offset_n, vt, lo_voltage, load, load_mismatch, common_current):
    """IF DC offset from tail, switch and load mismatch, as the switching average sees it.

    Each pair steers its tail by the mean of tanh((v_LO - offset) / 2 Vt); the second pair is
    driven in antiphase. The load mismatch adds the common current times the resistor step.
    """
    steer_p = np.mean(pair_transfer(np.asarray(lo_voltage) - offset_p, vt))
    steer_n = np.mean(pair_transfer(-np.asarray(lo_voltage) - offset_n, vt))
    difference = tail_p * steer_p + tail_n * steer_n
    return float(load * difference + common_current * load_mismatch)


def lo_feedthrough(tail_p, tail_n, c1, z_if_lo):
    """LO amplitude at the IF pins: the tails' difference commutated at c1, into the IF load at f_LO."""
    return abs(tail_p - tail_n) * c1 * z_if_lo
