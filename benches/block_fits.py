import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dco_bench, measure, spice, tdc_bench  # noqa: E402

REFERENCE_HZ = 250e6
TARGET_HZ = 5.0e9
RATIOS = (16, 18, 20, 22, 24)
AMPLIFIER_GAIN = 8

# DCO FITS
DCO_STEP_S = dco_bench.MAX_STEP_S
RATIO_STEP_S = 2.5e-12      # runs at both temperature ends, which give period ratios only
SEGMENT_PERIODS = 11        # DCO periods a code is held
SKIPPED_EDGES = 3           # ck edges dropped after each code change
STARTUP_PERIODS = 8
MEASURED_PERIODS = 6
CONTROL_EDGE_S = 10e-12
DIV_M = 2

# rough tt periods that size the first runs of a corner, before any fit
GUESS_TOP_S = 95e-12
GUESS_BAND_S = 2.7e-12
GUESS_FINE_S = 0.11e-12
GUESS_SLOWDOWN = {"SS": 1.8, "FF": 0.8}

# TDC FITS
# The sweep holds one coarse period at half a fine step, starting a quarter of tau_c below the
# boundary into thermometer 4, with a saturated conversion at each end, all in one transient
# after the TDC bench's warm-up conversions.
SWEEP_POINTS = 16
SWEEP_START_BINS = -0.25
SATURATED_BINS = (-1.0, 9.5)
# The sweep is one transient with one warm-up conversion, since each more chunk costs a warm-up
# conversion and an edge run. It runs beside the DCO fits, and the tau_c runs at the temperature
# ends beside it.
SWEEP_CHUNKS = 1
TDC_WIDTH = 2

# ngspice CPU seconds of the DCO and TDC runs, added up as the runs finish
CPU = {"dco": 0.0, "tdc": 0.0}


class BenchError(spice.BenchError):
    pass


# CORNER HEADERS

def corner_header(folder, header, temperature_c=None, chgtol=False):
    """Copy of the corner header with the temperature and charge tolerance set after it."""
    text = Path(header).read_text()
    extra = []
    if temperature_c is not None:
        extra.append(f".temp {temperature_c:g}")
    if chgtol:
        extra.append(".options chgtol=1e-18")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"header_{'fit' if temperature_c is None else f'{temperature_c:g}c'}.spice"
    path = folder / name
    path.write_text(text.rstrip("\n") + "\n" + "\n".join(extra) + "\n")
    return path


def header_temperature(header):
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".temp":
            return float(fields[1])
    raise BenchError(f"no .temp in {header}")


# DCO CODE SEQUENCES

def bus(prefix, high):
    return " ".join(f"{prefix}{index}" for index in range(high, -1, -1))


def control_lines(codes, starts, vdd):
    """PWL sources that step the band and fine banks through codes at the given start times."""
    def source(name, levels):
        points = [f"0 {levels[0]:.4f}"]
        for start, before, after in zip(starts[1:], levels[:-1], levels[1:]):
            if before != after:
                points.append(f"{start:.6e} {before:.4f} {start + CONTROL_EDGE_S:.6e} {after:.4f}")
        return f"V{name} {name} 0 PWL({' '.join(points)})"

    lines = []
    for bit in range(7):
        lines.append(source(f"band{bit}", [vdd * ((band >> bit) & 1) for band, _ in codes]))
    for unit in range(63):
        lines.append(source(f"fine{unit}", [vdd * (unit < fine) for _, fine in codes]))
    for bit in range(3):
        lines.append(f"Vdiv_m{bit} div_m{bit} 0 {vdd * ((DIV_M >> bit) & 1):.4f}")
    return "\n".join(lines)


def code_deck(folder, name, header, netlist, codes, temperature_c, guesses_s, step_s):
    vdd = spice.supply(header)
    starts = [0.0]
    for guess in guesses_s[:-1]:
        starts.append(starts[-1] + SEGMENT_PERIODS * guess)
    starts[1:] = [start + STARTUP_PERIODS * guesses_s[0] for start in starts[1:]]
    stop = starts[-1] + SEGMENT_PERIODS * guesses_s[-1]
    text = spice.fill("model_dco.sp", header=header, netlist=netlist, temperature=f"{temperature_c:g}",
                      controls=control_lines(codes, starts, vdd), band_ports=bus("band", 6),
                      fine_ports=bus("fine", 62),
                      startup=dco_bench.startup_ic(dco="xdco", divider="xdivider"),
                      step=f"{step_s:.3g}", stop=f"{stop:.6e}", data=f"{name}.txt")
    spice.write_deck(folder, name, text)
    return starts + [stop]


def read_codes(folder, name, bounds, vdd):
    """DCO period held in each code, and the fb delays and counts seen across the run."""
    time_s, (clock, feedback, latch) = measure.read_wrdata(Path(folder) / f"{name}.txt",
                                                           ["v(ck)", "v(fb_clk)", "v(xdivider.mod2)"])
    clock_edges = measure.crossings(time_s, clock, vdd / 2)
    periods = []
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = clock_edges[(clock_edges > start) & (clock_edges < stop)]
        # The divide-by-2 loads alternate ck cycles differently, so an even count is averaged.
        inside = inside[SKIPPED_EDGES + (STARTUP_PERIODS if index == 0 else 0):]
        inside = inside[-(MEASURED_PERIODS + 1):]
        if inside.size < MEASURED_PERIODS + 1:
            raise BenchError(f"{name}: code {index} holds {inside.size} usable ck edges, "
                             f"{MEASURED_PERIODS + 1} needed")
        periods.append((inside[-1] - inside[0]) / (inside.size - 1))

    # fb delay after the ck edge that starts a count, and where the program latch closes (mod2
    # rising) in DCO periods from that edge
    feedback_edges = measure.crossings(time_s, feedback, vdd / 2)
    feedback_edges = feedback_edges[feedback_edges > bounds[1]]
    closes = measure.crossings(time_s, latch, vdd / 2)
    delays, reads = [], []
    for edge, following in zip(feedback_edges, list(feedback_edges[1:]) + [np.inf]):
        before = clock_edges[clock_edges < edge]
        if not before.size:
            continue
        delays.append(edge - before[-1])
        close = closes[(closes > edge) & (closes < following)]
        after = clock_edges[clock_edges > before[-1]]
        if close.size and after.size > 1:
            reads.append((close[0] - before[-1]) / (after[1] - after[0]))
    counts = measure.counts_between(clock_edges, feedback_edges) if feedback_edges.size > 1 else []
    return np.array(periods), delays, list(counts), reads


def guess_period(header, band, fine, table=None):
    """Period estimate that sizes a code's run, from the fitted table once there is one."""
    if table is not None:
        return 1.25 * fit_period(table, band, fine)
    text = Path(header).read_text().upper()
    slowdown = next((factor for corner, factor in GUESS_SLOWDOWN.items() if f"_{corner}." in text), 1.0)
    period = GUESS_TOP_S + (127 - band) * GUESS_BAND_S + (63 - fine) * GUESS_FINE_S
    return 1.3 * slowdown * period


def run_codes(folder, name, header, netlist, codes, temperature_c, table=None, step_s=DCO_STEP_S):
    guesses = [guess_period(header, band, fine, table) for band, fine in codes]
    bounds = code_deck(folder, name, header, netlist, codes, temperature_c, guesses, step_s)
    CPU["dco"] += spice.run(folder, name)
    return read_codes(folder, name, bounds, spice.supply(header))


# DCO TABLE

def load(table, band, fine):
    """Switched load of a code, as the period it adds at the fast end of the range."""
    total = table["fine_s"] * (63 - fine)
    for bit in range(7):
        if not (band >> bit) & 1:
            total += table["band_s"][bit]
    return total


def fit_period(table, band, fine):
    added = load(table, band, fine)
    return table["top_s"] + added + table["curvature"] * added ** 2


def band_for(table, frequency_hz, fine=31):
    """Band whose period at the given fine code is nearest the target."""
    periods = [fit_period(table, band, fine) for band in range(128)]
    return int(np.argmin(np.abs(np.array(periods) - 1 / frequency_hz)))


def code_for(table, band, frequency_hz):
    """Fine code (fractional) that gives the frequency in the band."""
    codes = np.linspace(0, 63, 6301)
    periods = np.array([fit_period(table, band, code) for code in codes])
    return float(codes[np.argmin(np.abs(periods - 1 / frequency_hz))])


def lsb_hz(table, band, frequency_hz):
    """Frequency step of one fine unit at the frequency in the band."""
    added = load(table, band, code_for(table, band, frequency_hz))
    return table["fine_s"] * (1 + 2 * table["curvature"] * added) * frequency_hz ** 2


def solve_load(added_period, curvature):
    """Load that adds the given period at the fast end: x + k x^2 = added."""
    if abs(curvature) < 1e-3:
        return added_period
    return (-1 + np.sqrt(1 + 4 * curvature * added_period)) / (2 * curvature)


def dco_table(top, bit_periods, fine_band, fine_ends, curvature):
    """Band table for one curvature: bit loads from single cleared bits, fine load from the ends."""
    table = {"top_s": top, "curvature": curvature,
             "band_s": [solve_load(period - top, curvature) for period in bit_periods],
             "fine_s": 0.0}
    base = load(table, fine_band, 63)
    spread = fine_ends[0] - fine_ends[1]
    a, b = curvature * 63 ** 2, 63 * (1 + 2 * curvature * base)
    table["fine_s"] = spread / b if abs(a) < 1e-30 else (-b + np.sqrt(b * b + 4 * a * spread)) / (2 * a)
    return table


def scaled_table(table, factor):
    """The table with every period scaled, to size runs at another temperature."""
    scaled = dict(table, top_s=table["top_s"] * factor, fine_s=table["fine_s"] * factor,
                  curvature=table["curvature"] / factor)
    scaled["band_s"] = [step * factor for step in table["band_s"]]
    return scaled


def fit_dco(top, bit_periods, fine_band, fine_ends, checks):
    """Curvature that best predicts the check codes, from a scan of 4001 values."""
    best = None
    for curvature in np.linspace(-1e9, 1e9, 4001):
        with np.errstate(invalid="ignore"):
            table = dco_table(top, bit_periods, fine_band, fine_ends, curvature)
        loads = np.array(table["band_s"] + [table["fine_s"]])
        if not np.all(np.isfinite(loads)) or np.any(loads <= 0):
            continue
        errors = [measured - fit_period(table, band, fine) for measured, (band, fine) in checks]
        cost = float(np.sum(np.square(errors)))
        if best is None or cost < best[0]:
            best = (cost, table, errors)
    if best is None:
        raise BenchError("no DCO table with positive loads fits the band runs")
    _, table, errors = best
    return table, [error / table["fine_s"] for error in errors]


# TDC TABLE

def tdc_table(offsets_s, coarse, fine, tau_c_s):
    """Periodic code table from one swept coarse period: origin, swept count and segments."""
    offsets_ps = np.asarray(offsets_s) * 1e12
    coarse = np.asarray(coarse, dtype=int)
    fine = np.asarray(fine, dtype=int)
    tau_ps = tau_c_s * 1e12
    moved = np.nonzero(coarse != coarse[0])[0]
    if moved.size == 0:
        raise BenchError(f"TDC sweep over one tau_c shows no coarse transition: {coarse.tolist()}")
    first = moved[0]
    origin_ps = (offsets_ps[first - 1] + offsets_ps[first]) / 2
    origin_count = int(coarse[first])

    samples = []
    for offset, count, fine_count in zip(offsets_ps, coarse, fine):
        if offset < origin_ps:
            samples.append((offset + tau_ps - origin_ps, int(count) + 1 - origin_count, int(fine_count)))
        else:
            samples.append((offset - origin_ps, int(count) - origin_count, int(fine_count)))
    samples = sorted(sample for sample in samples if 0 <= sample[0] < tau_ps)

    segments = []
    for index, (residue, offset_count, fine_count) in enumerate(samples):
        start = 0.0 if index == 0 else (samples[index - 1][0] + residue) / 2
        if segments and segments[-1][1:] == (offset_count, fine_count):
            continue
        segments.append((float(start), offset_count, fine_count))
    return {"origin_ps": origin_ps, "origin_count": origin_count, "segments": segments,
            "tau_ps": tau_ps}


def tdc_code(table, offset_ps, low_fine=0, high_fine=10):
    """The model's conversion (tdc_model.sv) at the fit temperature, for the bench's own checks."""
    position = (offset_ps - table["origin_ps"]) / table["tau_ps"]
    bin_index = int(np.floor(position))
    residue = (position - bin_index) * table["tau_ps"]
    segment = [item for item in table["segments"] if item[0] <= residue][-1]
    count = table["origin_count"] + bin_index + segment[1]
    if count <= 0:
        return 0, low_fine
    if count >= 8:
        return 8, high_fine
    return count, segment[2]


def lock_offset(table):
    """Centre of the offsets that read D = 0, or the middle of the gap where D changes sign."""
    grid = table["origin_ps"] + np.arange(-4 * table["tau_ps"], 4 * table["tau_ps"], 0.01)
    codes = np.array([tdc_bench.decode(count, fine_count)
                      for count, fine_count in (tdc_code(table, offset) for offset in grid)])
    zero = grid[codes == 0]
    if zero.size:
        return float(zero.mean())
    below, above = grid[codes < 0], grid[codes > 0]
    if not below.size or not above.size:
        raise BenchError("TDC table never changes sign")
    return float((below.max() + above[above > below.max()].min()) / 2)


# FITS

def fit_blocks(base, header, netlist):
    fit_c = header_temperature(header)
    headers = {"fit": corner_header(base / "headers", header, chgtol=True),
               0.0: corner_header(base / "headers", header, 0.0, chgtol=True),
               100.0: corner_header(base / "headers", header, 100.0, chgtol=True)}
    dco_dir, tdc_dir = base / "dco", base / "tdc"

    # the DCO chain one run at a time, the TDC runs side by side
    pool = ThreadPoolExecutor(max_workers=spice.RUN_WIDTH)
    tdc_pool = ThreadPoolExecutor(max_workers=TDC_WIDTH)

    # band bits at the fast end, and tau_c for the sweep
    table_codes = [(127, 63)] + [(127 - (1 << bit), 63) for bit in range(7)]
    bits_job = pool.submit(run_codes, dco_dir / "bits", "bits", header, netlist, table_codes, fit_c)
    line_job = tdc_pool.submit(tdc_bench.line_delays, tdc_dir / "tau_fit", str(headers["fit"]), str(netlist))
    line, line_cpu = line_job.result()
    CPU["tdc"] += line_cpu
    tau_c = line["tau_c"]
    periods, delays, counts, reads = bits_job.result()

    top = periods[0]
    if min(periods[1:]) <= top:
        raise BenchError(f"a cleared band bit does not slow the DCO: {(periods * 1e12).round(2)}")

    # fine ends at the 5.0 GHz band, and codes across the largest carries for the curvature
    guess = dco_table(top, periods[1:], 127, (top * 1.07, top), 0.0)
    band5 = band_for(guess, TARGET_HZ)
    nearest16 = int(min(max(16 * round(band5 / 16), 16), 112))
    check_codes = [(band5, 0), (band5, 63), (band5, 31), (63, 31), (64, 31),
                   (nearest16 - 1, 31), (nearest16, 31)]
    check_job = pool.submit(run_codes, dco_dir / "check", "check", header, netlist, check_codes, fit_c,
                            guess)

    # TDC sweep over one coarse period from the line's own boundary into thermometer 4
    boundary = line["start_tap"] + 3 * tau_c - line["stop_clock"]
    sweep = [boundary + (SWEEP_START_BINS + index / 16) * tau_c for index in range(SWEEP_POINTS)]
    offsets = [tau_c * SATURATED_BINS[0]] + sweep + [tau_c * SATURATED_BINS[1]]
    chunks = [list(chunk) for chunk in np.array_split(np.asarray(offsets), SWEEP_CHUNKS)]
    sweep_jobs = [tdc_pool.submit(tdc_bench.tdc_transient, tdc_dir / f"sweep{index}", str(headers["fit"]),
                                  str(netlist), chunk) for index, chunk in enumerate(chunks)]

    check_periods, check_delays, check_counts, check_reads = check_job.result()
    if check_periods[0] <= check_periods[1]:
        raise BenchError("the fine bank does not raise the DCO frequency")
    table, errors = fit_dco(top, periods[1:], band5, check_periods[:2],
                            list(zip(check_periods[2:], check_codes[2:])))
    band5 = band_for(table, TARGET_HZ)

    # bands near each ratio at both ends of the temperature range
    ratio_bands = [band_for(table, ratio * REFERENCE_HZ) for ratio in RATIOS]
    temperature_jobs = {end: pool.submit(run_codes, dco_dir / f"t{end:g}", f"t{end:g}", header,
                                         netlist, [(band, 31) for band in ratio_bands], end,
                                         scaled_table(table, 1.15), RATIO_STEP_S)
                        for end in (0.0, 100.0)}
    tau_jobs = {end: tdc_pool.submit(tdc_bench.tau_c, tdc_dir / f"tau_{end:g}", str(headers[end]),
                                     str(netlist)) for end in (0.0, 100.0)}

    converted = []
    for job in sweep_jobs:
        chunk, sweep_cpu = job.result()
        converted += chunk
        CPU["tdc"] += sweep_cpu
    cold_periods = temperature_jobs[0.0].result()[0]
    hot_periods = temperature_jobs[100.0].result()[0]
    tau_ends = {end: job.result() for end, job in tau_jobs.items()}
    pool.shutdown()
    tdc_pool.shutdown()

    # temperature ratios against the period at the fit temperature, interpolated between the ends
    at_fit = cold_periods + (hot_periods - cold_periods) * fit_c / 100.0
    dco_temperature = {"ghz": [1e-9 / fit_period(table, band, 31) for band in ratio_bands],
                       "cold": (cold_periods / at_fit).tolist(), "hot": (hot_periods / at_fit).tolist()}

    # TDC table, saturation codes and settling
    if len(converted) != len(offsets):
        raise BenchError(f"TDC sweep gave {len(converted)} conversions for {len(offsets)} offsets")
    low, swept, high = converted[0], converted[1:-1], converted[-1]
    if low["nc"] != 0 or high["nc"] != 8:
        raise BenchError(f"TDC does not saturate at {SATURATED_BINS} tau_c: nc {low['nc']} and {high['nc']}")
    tdc = tdc_table([item["offset"] for item in swept], [item["nc"] for item in swept],
                    [item["nf"] for item in swept], tau_c)
    tdc["low_fine"], tdc["high_fine"] = low["nf"], high["nf"]
    tdc["settle_ps"] = max(item["settle"] for item in converted) * 1e12
    tdc["lock_ps"] = lock_offset(tdc)
    tdc["codes"] = [(item["offset"] * 1e12, item["nc"], item["nf"]) for item in converted]

    all_delays = delays + check_delays
    all_counts = counts + check_counts
    all_reads = reads + check_reads
    if not all_delays or not all_reads:
        raise BenchError("no fb_clk edge or program latch closing in the DCO runs")
    return {
        "fit_c": fit_c, "table": table, "band5": band5, "carry_errors_lsb": errors,
        "ratio_bands": ratio_bands, "dco_temperature": dco_temperature,
        "divider_delay_s": float(np.median(all_delays)), "divider_counts": all_counts,
        "divider_latch_periods": 2 * (8 + DIV_M) - float(np.median(all_reads)),
        "tau_c_s": tau_c, "tau_cold_s": tau_ends[0.0], "tau_hot_s": tau_ends[100.0], "tdc": tdc,
    }


def table_from_parameters(values):
    """The DCO band table held in a parameter file that model_bench.model_parameters wrote."""
    return {"top_s": values["dco_top_period_ps"] * 1e-12,
            "band_s": [step * 1e-12 for step in values["dco_band_step_ps"]],
            "fine_s": values["dco_fine_step_ps"] * 1e-12,
            "curvature": values["dco_curvature_per_ps"] * 1e12}
