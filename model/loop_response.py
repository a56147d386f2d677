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


if __name__ == "__main__":
    for alpha, beta in ((1 / 4, 1 / 64), (1 / 8, 1 / 256)):
        for delay in (0, 1, 2):
            bandwidth, peaking = bandwidth_and_peaking(alpha, beta, delay)
            print(f"alpha={alpha:g} beta={beta:g} d={delay}: "
                  f"{bandwidth / 1e6:.2f} MHz, {peaking:.2f} dB")
