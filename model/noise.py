import math

import numpy as np

from model import loop_response

REFERENCE_HZ = 250e6
OUTPUT_HZ = 5.0e9
RATIO = 20
BAND_HZ = (1e6, 100e6)

# Reference floor assumed in "gruen-tile ADPLL architecture", section "Budgets" (single
# sideband, at the 250 MHz reference). It is taken as white up to f_ref / 2, so the sampled
# reference edges carry exactly this floor.
REFERENCE_FLOOR_DBC = -150.0

SOURCE_KEYS = ("dco_frequency_hz", "dco_h2_rad2hz", "dco_h3_rad2hz2", "dco_l_1mhz_dbc", "isf_rms",
               "isf_dc", "isf_kicks", "isf_linearity_error", "tdc_noise_rms_s", "refrx_noise_rms_s",
               "flicker_modelled", "cpu_s")
SOURCE_NAMES = ("dco", "tdc_q", "tdc_noise", "refrx", "dither", "reference")

ALIAS_TERMS = 1000
GRID_POINTS = 4001          # odd, for Simpson's rule


class NoiseError(RuntimeError):
    pass


# SOURCES

def check_sources(sources):
    """The noise sources as floats, or NoiseError for a missing, unparsed or implausible entry."""
    if not isinstance(sources, dict):
        raise NoiseError(f"noise sources must be a dict, got {type(sources).__name__}")
    missing = [key for key in SOURCE_KEYS if key not in sources]
    if missing:
        raise NoiseError(f"noise sources lack {', '.join(missing)}")
    values = {}
    for key in SOURCE_KEYS:
        value = sources[key]
        if isinstance(value, str) or value is None:
            raise NoiseError(f"noise source {key} is {value!r}, not a number")
        try:
            values[key] = float(value)
        except (TypeError, ValueError) as error:
            raise NoiseError(f"noise source {key} is {value!r}, not a number") from error
        if not math.isfinite(values[key]):
            raise NoiseError(f"noise source {key} is not finite")

    # ranges that a unit slip (ps for s, dB for a ratio) falls outside
    if not 0.7 * OUTPUT_HZ < values["dco_frequency_hz"] < 1.3 * OUTPUT_HZ:
        raise NoiseError(f"DCO noise measured at {values['dco_frequency_hz']:.4g} Hz, "
                         "not near 5 GHz")
    if values["dco_h2_rad2hz"] <= 0 or values["dco_h3_rad2hz2"] < 0:
        raise NoiseError("DCO noise needs h2 > 0 and h3 >= 0")
    for key in ("tdc_noise_rms_s", "refrx_noise_rms_s"):
        if not 0 <= values[key] < 1e-10:
            raise NoiseError(f"{key} = {values[key]:.3g} s is outside 0 to 100 ps")
    if values["flicker_modelled"] not in (0.0, 1.0):
        raise NoiseError("flicker_modelled must be true or false")

    # L(1 MHz) has to follow from h2 and h3, which catches a one-sided/two-sided mix-up
    implied = 10 * math.log10(dco_free(1e6, values["dco_h2_rad2hz"], values["dco_h3_rad2hz2"]) / 2)
    if abs(implied - values["dco_l_1mhz_dbc"]) > 1.0:
        raise NoiseError(f"dco_l_1mhz_dbc = {values['dco_l_1mhz_dbc']:.2f} but h2 and h3 give "
                         f"{implied:.2f} dBc/Hz")
    return values


# LOOP TRANSFERS
# The word is held for whole reference periods, so the DCO phase follows a ramp between updates.
# The sampled loop gain is L(z) = K(z) z^-1 / (1 - z^-1), and the continuous ramp of one held
# update has the spectrum ramp(f), whose aliases add up to z^-1 / (1 - z^-1). A continuous
# source at the DCO reaches the output through 1 - Lc / (1 + L) with Lc = K ramp, and each of
# its aliases at f - k f_ref, which the TDC samples into the loop, through Lc / (1 + L). Nothing
# above f_ref / 2 is folded away: the spectra are continuous-time and averaged over a period.

def unit_delay(frequency_hz, reference_hz=REFERENCE_HZ):
    return np.exp(-2j * np.pi * np.asarray(frequency_hz, dtype=float) / reference_hz)


def ramp(frequency_hz, reference_hz=REFERENCE_HZ):
    x = 2j * np.pi * np.asarray(frequency_hz, dtype=float) / reference_hz
    return (1 - np.exp(-x)) / x ** 2


def filter_gain(frequency_hz, loop):
    """K(z) = z^-d (alpha + beta / (1 - z^-1)), the word per unit of sampled phase error."""
    z_inverse = unit_delay(frequency_hz, loop["reference_hz"])
    return z_inverse ** loop["delay"] * (loop["alpha"] + loop["beta"] / (1 - z_inverse))


def transfers(frequency_hz, loop):
    """Sampled loop gain L, its continuous part Lc = K ramp, and the three output transfers:
    error (a continuous source at the DCO, unaliased part), low (a sampled source at the TDC
    input, and each alias of a DCO source) and dither (a held frequency error, error transfer
    times the integrator, in output rad per unit of held phase step)."""
    z = 1 / unit_delay(frequency_hz, loop["reference_hz"])
    sampled = loop["gain"] * loop_response.open_loop(z, loop["alpha"], loop["beta"], loop["delay"])
    hold = ramp(frequency_hz, loop["reference_hz"])
    continuous = loop["gain"] * filter_gain(frequency_hz, loop) * hold
    return {"sampled": sampled, "continuous": continuous,
            "error": (1 + sampled - continuous) / (1 + sampled),
            "low": continuous / (1 + sampled),
            "dither": hold / (1 + sampled)}


def loop_settings(alpha, beta, delay, gain=1.0, reference_hz=REFERENCE_HZ, ratio=RATIO):
    return {"alpha": alpha, "beta": beta, "delay": delay, "gain": gain,
            "reference_hz": reference_hz, "ratio": ratio}


# SOURCE SPECTRA, ONE-SIDED, RAD^2/HZ AT THE OUTPUT

def dco_free(frequency_hz, h2, h3):
    frequency = np.abs(np.asarray(frequency_hz, dtype=float))
    return h2 / frequency ** 2 + h3 / frequency ** 3


def alias_sum(frequency_hz, h2, h3, reference_hz=REFERENCE_HZ, terms=ALIAS_TERMS):
    """Sum over k != 0 of the free-running spectrum at |f - k f_ref|, with the tail beyond the
    last term taken as an integral."""
    frequency = np.asarray(frequency_hz, dtype=float)
    total = np.zeros_like(frequency)
    for k in range(1, terms + 1):
        total += dco_free(k * reference_hz - frequency, h2, h3)
        total += dco_free(k * reference_hz + frequency, h2, h3)
    edge = (terms + 0.5) * reference_hz
    return total + (2 * h2 / edge + h3 / edge ** 2) / reference_hz


def dco_output(frequency_hz, h2, h3, loop):
    """The DCO's own noise through the error transfer, and its aliases, which the TDC samples
    back into the loop, through the low-pass transfer."""
    h = transfers(frequency_hz, loop)
    aliases = alias_sum(frequency_hz, h2, h3, loop["reference_hz"])
    own = dco_free(frequency_hz, h2, h3)
    return np.abs(h["error"]) ** 2 * own + np.abs(h["low"]) ** 2 * aliases


def sampled_output(frequency_hz, rms_s, loop, output_hz=OUTPUT_HZ):
    """White time noise of rms_s on each TDC sample, input referred, as output phase: the
    one-sided spectrum of the samples is 2 T sigma^2 and the output phase is 2 pi f_out t."""
    period = 1 / loop["reference_hz"]
    phase_variance = (2 * np.pi * output_hz * rms_s) ** 2
    return 2 * period * phase_variance * np.abs(transfers(frequency_hz, loop)["low"]) ** 2


def reference_output(frequency_hz, floor_dbc, loop):
    """The reference floor, N times in phase at the output, through the low-pass transfer."""
    reference = 2 * 10 ** (floor_dbc / 10)
    return loop["ratio"] ** 2 * reference * np.abs(transfers(frequency_hz, loop)["low"]) ** 2


def dither_output(frequency_hz, lsb_hz, loop):
    """First-order sigma-delta on the word, one code a reference period (fb_clk). The held code
    error is q[n] = -(e[n+1] - e[n]) LSB with the accumulator residue e white in [0, 1), so
    the phase step of a period is 2 pi T q[n], shaped by |1 - z^-1|^2 / 12."""
    period = 1 / loop["reference_hz"]
    shaping = np.abs(1 - unit_delay(frequency_hz, loop["reference_hz"])) ** 2 / 12
    phase_step = (2 * np.pi * period * lsb_hz) ** 2
    return 2 * period * phase_step * shaping * np.abs(transfers(frequency_hz, loop)["dither"]) ** 2


# TDC QUANTISATION

def quantisation(offsets_s, codes, period_s):
    """Step and rms quantisation error of a TDC read on a uniform grid of offsets over whole
    coarse periods. The step is the period over the codes a period adds, which is the long-run
    slope the loop sees; nonuniform and missing codes show up as an error above step / sqrt(12)."""
    offsets = np.asarray(offsets_s, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if offsets.size < 16 or offsets.shape != codes.shape:
        raise NoiseError("quantisation needs 16 or more offsets, each with its code")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(codes))) or not period_s > 0:
        raise NoiseError("quantisation got a value that is not finite")
    spacing = np.diff(offsets)
    per_period = int(round(period_s / spacing[0]))
    whole = offsets.size % per_period == 0 \
        and abs(per_period * spacing[0] - period_s) < 1e-6 * period_s
    if not np.allclose(spacing, spacing[0], rtol=1e-6) or per_period < 8 or not whole:
        raise NoiseError("quantisation needs a uniform grid over whole periods")
    added = codes[per_period:] - codes[:-per_period]
    if added.size == 0 or np.any(added <= 0):
        raise NoiseError("the TDC code does not rise over every period")
    step = period_s / float(np.mean(added))

    # error of each offset against the code times the step, mean removed
    error = offsets - step * codes
    widths = [np.count_nonzero(codes == code) * spacing[0] for code in np.unique(codes)]
    return {"step_s": float(step), "rms_s": float(np.std(error)),
            "widest_steps": float(max(widths) / step)}


# INTEGRATION

def log_grid(low_hz, high_hz, points=GRID_POINTS):
    return np.geomspace(low_hz, high_hz, points)


def simpson(values, spacing):
    if values.size % 2 == 0 or values.size < 3:
        raise NoiseError("Simpson's rule needs an odd number of points, at least 3")
    inner = 4 * values[1:-1:2].sum() + 2 * values[2:-1:2].sum()
    return spacing / 3 * (values[0] + values[-1] + inner)


def integrate_grid(frequency_hz, spectrum):
    """Integral of a one-sided spectrum sampled on a log grid (odd length), by Simpson's rule in
    ln f, and its error estimated from the same rule on every other point."""
    frequency = np.asarray(frequency_hz, dtype=float)
    values = np.asarray(spectrum, dtype=float) * frequency
    if values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise NoiseError("spectrum is not finite and non-negative over the band")
    spacing = np.log(frequency[-1] / frequency[0]) / (frequency.size - 1)
    if not np.allclose(np.diff(np.log(frequency)), spacing, rtol=1e-6):
        raise NoiseError("integration needs a log grid")
    fine = simpson(values, spacing)
    coarse = simpson(values[::2], 2 * spacing) if (frequency.size - 1) % 4 == 0 else fine
    return float(fine), float(abs(fine - coarse) / 15)


def integrate(spectrum, low_hz=BAND_HZ[0], high_hz=BAND_HZ[1], points=GRID_POINTS):
    frequency = log_grid(low_hz, high_hz, points)
    return integrate_grid(frequency, spectrum(frequency))


def jitter_s(variance_rad2, output_hz=OUTPUT_HZ):
    return math.sqrt(variance_rad2) / (2 * math.pi * output_hz)


# BUDGET

def output_spectra(frequency_hz, sources, mode, loop):
    """One-sided output phase spectrum of every source in one mode (TDC error, LSB). Without the
    measured sources (None) only quantisation, dither and reference are given."""
    spectra = {}
    if sources is not None:
        scale = (OUTPUT_HZ / sources["dco_frequency_hz"]) ** 2
        spectra["dco"] = dco_output(frequency_hz, scale * sources["dco_h2_rad2hz"],
                                    scale * sources["dco_h3_rad2hz2"], loop)
    spectra["tdc_q"] = sampled_output(frequency_hz, mode["tdc_q_rms_s"], loop)
    if sources is not None:
        spectra["tdc_noise"] = sampled_output(frequency_hz, sources["tdc_noise_rms_s"], loop)
        spectra["refrx"] = sampled_output(frequency_hz, sources["refrx_noise_rms_s"], loop)
    spectra["dither"] = dither_output(frequency_hz, mode["lsb_hz"], loop)
    spectra["reference"] = reference_output(frequency_hz, REFERENCE_FLOOR_DBC, loop)
    return spectra


def budget(sources, mode, loop, limit_cycle_s):
    """Jitter of each random source, their root sum of squares, and the total with the
    deterministic limit cycle added as a separate part. With sources None there is no total."""
    if sources is not None:
        sources = check_sources(sources)
    if not math.isfinite(limit_cycle_s) or limit_cycle_s < 0:
        raise NoiseError(f"limit cycle of {limit_cycle_s!r} s")
    frequency = log_grid(*BAND_HZ)
    spectra = output_spectra(frequency, sources, mode, loop)
    figures, largest_error = {}, 0.0
    for name, spectrum in spectra.items():
        variance, error = integrate_grid(frequency, spectrum)
        figures[name] = jitter_s(variance)
        largest_error = max(largest_error, error / max(variance, 1e-300))
    figures["integration_error"] = largest_error
    figures["limit_cycle"] = limit_cycle_s
    if sources is not None:
        random = math.sqrt(sum(figures[name] ** 2 for name in SOURCE_NAMES))
        figures["random"] = random
        figures["total"] = math.sqrt(random ** 2 + limit_cycle_s ** 2)
    return figures


def write_spectra(path, frequency_hz, spectra, note):
    names = list(spectra)
    rows = np.column_stack([frequency_hz] + [spectra[name] for name in names])
    header = f"{note}\nfrequency_hz " + " ".join(names) + " (one-sided S_phi, rad^2/Hz)"
    np.savetxt(path, rows, fmt="%.6e", header=header)


def read_spectra(path):
    with open(path) as handle:
        lines = [line for line in handle if line.startswith("#")]
    names = next((line[1:].split("(")[0].split() for line in lines if "frequency_hz" in line), None)
    if not names:
        raise NoiseError(f"{path}: no column line")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if rows.shape[1] != len(names) or rows.shape[0] < 2:
        raise NoiseError(f"{path}: {rows.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(rows)) or np.any(rows < 0):
        raise NoiseError(f"{path}: a value that is negative or not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


# LIMIT CYCLE AND SPURS
# The noiseless model gives the output time error at each reference edge. Between edges the
# DCO frequency is held, so the continuous error is the straight line between the samples, and
# each line of the sampled spectrum reaches the output scaled by sinc^2(f T).

def line_spectrum(samples_s, reference_hz=REFERENCE_HZ):
    """Frequencies and the mean-square power in each bin (Hann window, mean removed), with
    the straight-line interpolation between edges applied."""
    samples = np.asarray(samples_s, dtype=float)
    if samples.size < 64 or not np.all(np.isfinite(samples)):
        raise NoiseError("limit cycle needs 64 or more finite samples")
    window = np.hanning(samples.size)
    spectrum = np.fft.rfft((samples - samples.mean()) * window)
    power = 2 * np.abs(spectrum) ** 2 / (samples.size ** 2 * np.mean(window ** 2))
    power[0] /= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    frequency = np.fft.rfftfreq(samples.size, 1 / reference_hz)
    return frequency, power * np.sinc(frequency / reference_hz) ** 4


def limit_cycle(samples_s, reference_hz=REFERENCE_HZ, output_hz=OUTPUT_HZ,
                low_hz=BAND_HZ[0], high_hz=BAND_HZ[1]):
    """Rms of the deterministic error between low and high, and its largest line from low to
    f_ref / 2 as a spur in dBc with its frequency. A line at f_ref itself is zero here because
    the word is held for whole reference periods."""
    frequency, power = line_spectrum(samples_s, reference_hz)
    band = (frequency >= low_hz) & (frequency <= high_hz)
    rms = math.sqrt(float(power[band].sum()))
    above = np.nonzero(frequency >= low_hz)[0]
    if above.size == 0:
        raise NoiseError("limit cycle record too short for its lowest frequency")
    peak = above[np.argmax(power[above])]
    line = float(power[max(peak - 2, 0):peak + 3].sum())
    phase = (2 * np.pi * output_hz) ** 2 * line
    spur = 10 * math.log10(phase / 2) if phase > 0 else -300.0
    return {"rms_s": rms, "spur_dbc": spur, "spur_hz": float(frequency[peak])}
