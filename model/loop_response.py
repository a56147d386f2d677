"""Closed-loop phase response of the ADPLL in the z-domain, with the RTL's loop delay."""

import numpy as np

REFERENCE_HZ = 250e6


def open_loop(z, alpha, beta, delay):
    """L(z) = z^-d (alpha + beta / (1 - z^-1)) z^-1 / (1 - z^-1), gains already normalised by G_b."""
    integrator = 1.0 / (1.0 - 1.0 / z)
    return z ** (-delay) * (alpha + beta * integrator) * integrator / z


def closed_loop(frequency_hz, alpha, beta, delay, reference_hz=REFERENCE_HZ):
    z = np.exp(2j * np.pi * np.asarray(frequency_hz) / reference_hz)
    loop = open_loop(z, alpha, beta, delay)
    return loop / (1.0 + loop)


def bandwidth_and_peaking(alpha, beta, delay, reference_hz=REFERENCE_HZ, points=200001):
    """-3 dB frequency of reference-to-output phase transfer, and its largest gain above 0 dB."""
    frequency = np.linspace(reference_hz * 1e-6, reference_hz / 2, points)
    with np.errstate(divide="ignore"):
        magnitude_db = 20 * np.log10(np.abs(closed_loop(frequency, alpha, beta, delay, reference_hz)))
    below = np.nonzero(magnitude_db < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed loop has no passband ending at -3 dB")
    first = below[0]

    # linear interpolation between the two grid points around -3 dB
    f0, f1 = frequency[first - 1], frequency[first]
    m0, m1 = magnitude_db[first - 1], magnitude_db[first]
    bandwidth = f0 + (f1 - f0) * (-3.0 - m0) / (m1 - m0)
    return bandwidth, max(0.0, float(magnitude_db.max()))


def largest_pole(alpha, beta, delay):
    """Largest closed-loop pole magnitude, from z^d (z - 1)^2 + (alpha + beta) z - alpha = 0."""
    characteristic = np.polyadd(np.polymul([1, -2, 1], [1] + [0] * delay), [alpha + beta, -alpha])
    return float(max(abs(np.roots(characteristic))))


# SATURATION GEAR AS A DESCRIBING FUNCTION
# Inside the TDC range of +-R the filter sees D, beyond it +-R with the saturation gear's gains.
# For a sine of amplitude A > R each path of the filter sees the clipped part with its linear gain
# and the part beyond R as a relay of height R with a dead zone of R, at the gear's extra gain.

def clipped_gain(amplitude):
    """Describing function of a unit-slope saturation at 1, amplitude in units of the range."""
    ratio = 1.0 / amplitude
    return 2 / np.pi * (np.arcsin(ratio) + ratio * np.sqrt(1 - ratio * ratio))


def relay_gain(amplitude):
    """Describing function of a relay of height 1 with a dead zone of 1, amplitude in ranges."""
    return 4 / (np.pi * amplitude) * np.sqrt(1 - 1 / amplitude ** 2)


def gear_describing_pole(linear, gear, delay, amplitudes=np.linspace(1.001, 30, 3000)):
    """Largest pole of the loop linearised with each path's describing function, over the sine
    amplitudes (in units of the range); a value under 1 predicts no limit cycle at the range."""
    worst = 0.0
    for amplitude in amplitudes:
        alpha = linear[0] * clipped_gain(amplitude) + (gear[0] - linear[0]) * relay_gain(amplitude)
        beta = linear[1] * clipped_gain(amplitude) + (gear[1] - linear[1]) * relay_gain(amplitude)
        worst = max(worst, largest_pole(alpha, beta, delay))
    return worst


if __name__ == "__main__":
    for alpha, beta in ((1 / 4, 1 / 64), (1 / 8, 1 / 256)):
        for delay in (0, 1, 2):
            bandwidth, peaking = bandwidth_and_peaking(alpha, beta, delay)
            print(f"alpha={alpha:g} beta={beta:g} d={delay}: "
                  f"{bandwidth / 1e6:.2f} MHz, {peaking:.2f} dB")
