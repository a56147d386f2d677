import numpy as np

from model import loop_response


class ResponseError(RuntimeError):
    pass


# SINUSOIDAL TRANSFER

def tone(time_s, signal, frequency_hz):
    """Complex amplitude of one tone by least squares over the samples (offset removed too)."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.size < 8 or time_s.shape != signal.shape or not np.all(np.isfinite(signal)):
        raise ResponseError("tone fit needs at least 8 finite samples with their times")
    angle = 2 * np.pi * frequency_hz * time_s
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return complex(cosine, -sine)


def bandwidth_from_points(frequency_hz, gain):
    """-3 dB frequency (log-frequency interpolation) and peaking in dB of a measured |H|."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    with np.errstate(divide="ignore"):
        gain_db = 20 * np.log10(np.asarray(gain, dtype=float))
    if frequency_hz.size < 3 or np.any(np.diff(frequency_hz) <= 0):
        raise ResponseError("transfer needs three or more rising frequencies")
    if not np.all(np.isfinite(gain_db)):
        raise ResponseError("transfer holds a gain that is zero or not finite")
    below = np.nonzero(gain_db < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ResponseError("measured transfer has no passband ending at -3 dB")
    first = below[0]
    f0, f1 = np.log(frequency_hz[first - 1]), np.log(frequency_hz[first])
    g0, g1 = gain_db[first - 1], gain_db[first]
    bandwidth = float(np.exp(f0 + (f1 - f0) * (-3.0 - g0) / (g1 - g0)))
    return bandwidth, max(0.0, float(gain_db.max()))


# SETTLING AND SLIPS

def moving_average(values, width):
    values = np.asarray(values, dtype=float)
    if width < 1 or values.size < width:
        raise ResponseError(f"moving average of {width} over {values.size} samples")
    sums = np.cumsum(np.insert(values, 0, 0.0))
    return (sums[width:] - sums[:-width]) / width


def settle_time(time_s, value, target, tolerance, start_s):
    """Time from start_s until value stays within target +- tolerance to the end of the record."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    after = time_s >= start_s
    if np.count_nonzero(after) < 2:
        raise ResponseError("no samples after the start")
    outside = np.nonzero(after & (np.abs(value - target) > tolerance))[0]
    if outside.size and outside[-1] == time_s.size - 1:
        raise ResponseError("value has not settled by the end of the record")
    if outside.size == 0:
        return 0.0
    return float(time_s[outside[-1] + 1] - start_s)


def excursions(value, limit):
    """Number of separate runs of |value| beyond limit."""
    beyond = np.abs(np.asarray(value, dtype=float)) > limit
    return int(np.count_nonzero(beyond[1:] & ~beyond[:-1]) + int(beyond.size > 0 and beyond[0]))


def drops(flag):
    """Number of 1 to 0 transitions of a flag."""
    flag = np.asarray(flag).astype(bool)
    return int(np.count_nonzero(flag[:-1] & ~flag[1:]))


# NOISE AT THE JITTER LIMIT

def error_shares(alpha, beta, delay, points=20000):
    """Phase error variance per unit variance of white reference jitter and of the DCO's
    per-cycle phase walk, through the loop's error transfer 1 / (1 + L)."""
    frequency = (np.arange(points) + 0.5) / points * 0.5
    z = np.exp(2j * np.pi * frequency)
    error = 1.0 / (1.0 + loop_response.open_loop(z, alpha, beta, delay))
    reference = 2 * np.mean(np.abs(error) ** 2) * 0.5
    walk = 2 * np.mean(np.abs(error / (1 - 1 / z)) ** 2) * 0.5
    return float(reference), float(walk)


def noise_at_limit(rms_ps, alpha, beta, delay):
    """White reference jitter and DCO walk per reference cycle that each give half the variance
    of a phase error of rms_ps."""
    reference, walk = error_shares(alpha, beta, delay)
    half = rms_ps ** 2 / 2
    return float(np.sqrt(half / reference)), float(np.sqrt(half / walk))
