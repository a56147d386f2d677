import numpy as np


class NoiseError(ValueError):
    pass


GRID_POINTS = 3600


# INPUT CHECKS

def _vector(values, name, positive=False):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} is not numeric: {error}") from error
    if values.ndim != 1 or values.size == 0:
        raise NoiseError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} holds a value that is not finite")
    if positive and np.any(values <= 0):
        raise NoiseError(f"{name} must be positive")
    return values


def _scalar(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise NoiseError(f"{name} is not a number: {error}") from error
    if not np.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be a positive number")
    return value


def _pair(phases, values, name):
    phases = _vector(phases, f"{name} phases")
    values = _vector(values, name)
    if phases.size != values.size:
        raise NoiseError(f"{name}: {phases.size} phases for {values.size} values")
    if np.any(phases < 0) or np.any(phases >= 1):
        raise NoiseError(f"{name}: phases must lie in [0, 1)")
    if np.unique(phases).size != phases.size:
        raise NoiseError(f"{name}: a phase is repeated")
    return phases, values


# ISF

def isf_from_kicks(shifts_s, charges_c, period_s, q_max_c):
    """ISF samples from the edge delays that kicks of known charge left behind.

    A charge dq moves the phase by dphi = Gamma dq / q_max, and an edge that comes early is a
    positive phase step, so Gamma = -2 pi (shift / period) q_max / dq.
    """
    shifts = _vector(shifts_s, "shifts")
    charges = _vector(charges_c, "charges")
    if shifts.size != charges.size:
        raise NoiseError(f"{shifts.size} shifts for {charges.size} charges")
    if np.any(charges == 0):
        raise NoiseError("a kick has no charge")
    period = _scalar(period_s, "period")
    q_max = _scalar(q_max_c, "q_max")
    return -2 * np.pi * shifts / period * q_max / charges


def on_grid(phases, values, points=GRID_POINTS):
    """Values at evenly spaced phases, by linear interpolation around the cycle."""
    phases, values = _pair(phases, values, "samples")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    grid = np.arange(points) / points
    return np.interp(grid, phases, values, period=1.0)


def isf_rms(phases, gamma):
    return float(np.sqrt(np.mean(on_grid(phases, gamma) ** 2)))


def isf_dc(phases, gamma):
    return float(np.mean(on_grid(phases, gamma)))


# PHASE NOISE

def white_h2(phases, gamma, q_max_c, bias_phases, white_a2hz, stages):
    """h2 (rad^2 Hz) of S_phi = h2 / f^2 from white drain noise that changes over the cycle.

    Each node adds mean(Gamma^2 S_i) / (q_max^2 (2 pi)^2), with S_i one-sided (A^2/Hz).
    """
    q_max = _scalar(q_max_c, "q_max")
    stages = int(_scalar(stages, "stages"))
    gamma_grid = on_grid(phases, gamma)
    density = on_grid(*_pair(bias_phases, white_a2hz, "white density"))
    if np.any(density < 0):
        raise NoiseError("white density must not be negative")
    return stages * float(np.mean(gamma_grid ** 2 * density)) / (q_max * 2 * np.pi) ** 2


def flicker_h3(phases, gamma, q_max_c, bias_phases, sources, stages):
    """h3 (rad^2 Hz^2) of S_phi = h3 / f^3 from 1/f drain noise S_i = K / f.

    sources holds K (A^2) over the cycle for each independent source of a node (the pull-up and
    the pull-down). Each adds mean(Gamma sqrt(K))^2 / (q_max^2 (2 pi)^2), so that only the ISF's
    effective mean against that source converts its noise.
    """
    q_max = _scalar(q_max_c, "q_max")
    stages = int(_scalar(stages, "stages"))
    if not len(sources):
        raise NoiseError("no flicker sources")
    gamma_grid = on_grid(phases, gamma)
    total = 0.0
    for coefficient in sources:
        grid = on_grid(*_pair(bias_phases, coefficient, "flicker coefficient"))
        if np.any(grid < 0):
            raise NoiseError("flicker coefficient must not be negative")
        total += float(np.mean(gamma_grid * np.sqrt(grid))) ** 2
    return stages * total / (q_max * 2 * np.pi) ** 2


def phase_noise_dbc(h2, h3, offset_hz):
    """L(f) in dBc/Hz, half the one-sided S_phi = h2 / f^2 + h3 / f^3."""
    offset = _scalar(offset_hz, "offset")
    for value, name in ((h2, "h2"), (h3, "h3")):
        if not np.isfinite(value) or value < 0:
            raise NoiseError(f"{name} must be a finite, non-negative number")
    if h2 + h3 == 0:
        raise NoiseError("no phase noise to express in dBc/Hz")
    return float(10 * np.log10((h2 / offset ** 2 + h3 / offset ** 3) / 2))

