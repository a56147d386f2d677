import heapq
import itertools
import math
import sys
import threading
from concurrent.futures import Future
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
# The ring with its band keepers settles within 0.1 LSB only 3 to 5 ns after a code change or from
# its DC point, so each code runs on its own from the DC point, with the dco bench's start-up
# conditions, and is read from READ_START_S on.
DCO_STEP_S = dco_bench.MAX_STEP_S
RATIO_STEP_S = 2.5e-12      # runs at both temperature ends, which give period ratios only
READ_START_S = 4e-9
MEASURED_PERIODS = 6
SPARE_PERIODS = 1.5         # guessed periods past the measured ones, to reach the first edge
DIV_M = 2

# rough tt periods that size the first runs of a corner, before any fit
GUESS_TOP_S = 95e-12
GUESS_BAND_S = 2.7e-12
GUESS_FINE_S = 0.11e-12
GUESS_SLOWDOWN = {"SS": 1.8, "FF": 0.8}
GUESS_FINE_SPREAD = 0.07    # period spread of the fine bank against the top period, first table only

# The bank's loads do not add exactly, so the table is fitted over every read, and the band it puts
# 5.0 GHz in is read at its own fine ends when the check runs were in another band. The curvature is
# per second of added period; a fit at either end of the scan fails.
CURVATURE_SCAN = np.linspace(-4e9, 8e9, 6001)

# BAND READS
# Every band that the band search can hold is read on transistors at one fine code, so the model
# keeps the bank's own band steps wherever its loads do not add. Drift tracking and ratio steps stay
# inside the table the search stored, and the model's runs search at 0 C (the ramps) or at the fit
# temperature, so those two tables cover every band a run can reach. The bands go in sweeps of
# consecutive bands, one transient each, stepped up one band at a time as drift tracking steps
# them, and each band is read once its step has settled: at ss_hot a 1 ns settle and 4 periods read
# the same periods within 3 fs as 1.5 ns and 6.
READ_FINE = 31
SWEEP_BANDS = 8
SWEEP_SETTLE_S = 1.0e-9     # 5 time constants of the band keepers
SWEEP_PERIODS = 4           # even, for the divider's alternate loads
SWEEP_EDGE_S = 20e-12
# the band search's guards, 234 and 422 fb edges in 256 reference cycles at N = 16, and the largest
# drift of the DCO's period from 0 to 100 C that its limits allow for
LOW_GUARD_HZ = 234 / 256 * 16 * REFERENCE_HZ
HIGH_GUARD_HZ = 422 / 256 * 16 * REFERENCE_HZ
DRIFT_PER_C = 0.087 / 100

# TDC FITS
# The sweep holds one coarse period at half a fine step, starting a quarter of tau_c below the
# boundary into thermometer 4, with a saturated conversion at each end. It runs as a few
# transients side by side, each after its own warm-up conversion, because the first conversion of
# any run reads the residue 1.6 to 1.9 ps high.
SWEEP_POINTS = 16
SWEEP_START_BINS = -0.25
SATURATED_BINS = (-1.0, 9.5)
SWEEP_CHUNKS = 3

# RUN ORDER
# Waiting runs start by rank: the DCO table's chain and tau_c for the sweep first, then the sweep's
# chunks, then the runs at the temperature ends.
CHAIN_RANK = 0
SWEEP_RANK = 1
ENDS_RANK = 2

# ngspice CPU seconds of the DCO runs, of the TDC line and sweep runs and of tau_c at the ends
CPU = {"dco": 0.0, "tdc": 0.0, "tau_ends": 0.0}


class BenchError(spice.BenchError):
    pass


class ShortRun(BenchError):
    """A DCO run that ended before its read, with the period it showed (None if too few edges)."""

    def __init__(self, message, period_s):
        super().__init__(message)
        self.period_s = period_s


# LANES

class Lanes:
    """Runs jobs in threads, at most width at once. A waiting job of lower rank starts first, and
    jobs of one rank start in the order they came."""

    def __init__(self, width):
        if width < 1:
            raise BenchError(f"lanes need a width of 1 or more, got {width}")
        self.width = width
        self.waiting = []
        self.running = 0
        self.order = itertools.count()
        self.changed = threading.Condition()

    def submit(self, rank, function, *args):
        future = Future()
        with self.changed:
            heapq.heappush(self.waiting, (rank, next(self.order), future, function, args))
            self._start()
        return future

    def _start(self):
        while self.running < self.width and self.waiting:
            _, _, future, function, args = heapq.heappop(self.waiting)
            if future.set_running_or_notify_cancel():
                self.running += 1
                threading.Thread(target=self._run, args=(future, function, args)).start()

    def _run(self, future, function, args):
        try:
            result = function(*args)
        except BaseException as error:
            future.set_exception(error)
        else:
            future.set_result(result)
        finally:
            with self.changed:
                self.running -= 1
                self._start()
                self.changed.notify_all()

    def close(self):
        """Cancel the waiting jobs and wait for the running ones."""
        with self.changed:
            for _, _, future, _, _ in self.waiting:
                future.cancel()
            self.waiting.clear()
            while self.running:
                self.changed.wait()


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


# DCO CODE RUNS

def code_deck(folder, name, header, netlist, code, temperature_c, guess_s, step_s):
    """Deck of one code held from the DC point until the read after READ_START_S is done."""
    band, fine = code
    stop = READ_START_S + (MEASURED_PERIODS + SPARE_PERIODS) * guess_s
    text = spice.fill("model_dco.sp", header=header, netlist=netlist, temperature=f"{temperature_c:g}",
                      controls=dco_bench.control_sources(band, fine, DIV_M),
                      band_ports=dco_bench.band_ports(), fine_ports=dco_bench.fine_ports(),
                      startup=dco_bench.startup_ic(div_m=DIV_M, band=band, fine_units=fine),
                      step=f"{step_s:.3g}", stop=f"{stop:.6e}", data=f"{name}.txt")
    spice.write_deck(folder, name, text)


def read_code(path, vdd):
    """DCO period of one code's run, read from READ_START_S on, and the fb delays, counts and
    latch reads that the run holds."""
    time_s, (clock, feedback, latch) = measure.read_wrdata(path, ["v(ck)", "v(fb_clk)",
                                                                  "v(xdivider.mod2)"])
    clock_edges = measure.crossings(time_s, clock, vdd / 2)
    # The divide-by-2 loads alternate ck cycles differently, so an even count is averaged.
    read = clock_edges[clock_edges >= READ_START_S][:MEASURED_PERIODS + 1]
    if read.size < MEASURED_PERIODS + 1:
        late = clock_edges[clock_edges >= READ_START_S / 2]
        raise ShortRun(f"{path}: {read.size} ck edges after {READ_START_S * 1e9:g} ns, "
                       f"{MEASURED_PERIODS + 1} needed",
                       float(np.mean(np.diff(late))) if late.size >= 2 else None)
    period = float((read[-1] - read[0]) / MEASURED_PERIODS)

    # fb delay after the ck edge that starts a count, and where the program latch closes (mod2
    # rising) in DCO periods from that edge. fb_clk crosses once as the run starts, before any
    # ck edge, and the divider's first count from its start state is short, so counts run from
    # the first fb edge that follows a ck edge.
    feedback_edges = measure.crossings(time_s, feedback, vdd / 2)
    feedback_edges = feedback_edges[feedback_edges > clock_edges[0]]
    closes = measure.crossings(time_s, latch, vdd / 2)
    delays, reads = [], []
    for edge, following in zip(feedback_edges, list(feedback_edges[1:]) + [np.inf]):
        before = clock_edges[clock_edges < edge]
        if not before.size:
            continue
        delays.append(float(edge - before[-1]))
        close = closes[(closes > edge) & (closes < following)]
        after = clock_edges[clock_edges > before[-1]]
        if close.size and after.size > 1:
            reads.append(float((close[0] - before[-1]) / (after[1] - after[0])))
    counts = measure.counts_between(clock_edges, feedback_edges) if feedback_edges.size > 1 else []
    return {"period_s": period, "delays": delays, "counts": [int(count) for count in counts],
            "reads": reads}


def guess_period(header, band, fine, table=None):
    """Period estimate that sizes a code's run, from the fitted table once there is one."""
    if table is not None:
        return 1.25 * fit_period(table, band, fine)
    text = Path(header).read_text().upper()
    slowdown = next((factor for corner, factor in GUESS_SLOWDOWN.items() if f"_{corner}." in text), 1.0)
    period = GUESS_TOP_S + (127 - band) * GUESS_BAND_S + (63 - fine) * GUESS_FINE_S
    return 1.3 * slowdown * period


def run_code(folder, header, netlist, code, temperature_c, guess_s, step_s):
    """One code's run in a folder of its own; its reading and CPU seconds. A run that ends before
    its read goes again once, sized by the period it showed."""
    cpu = 0.0
    for attempt in range(2):
        code_deck(folder, "dco", header, netlist, code, temperature_c, guess_s, step_s)
        cpu += spice.run(folder, "dco")
        try:
            return read_code(Path(folder) / "dco.txt", spice.supply(header)), cpu
        except ShortRun as error:
            if attempt:
                raise
            guess_s = 1.3 * error.period_s if error.period_s else 2 * guess_s


def submit_codes(lanes, rank, folder, header, netlist, codes, temperature_c, table=None,
                 step_s=DCO_STEP_S):
    """A run for each distinct code, side by side on the lanes; the jobs by code."""
    return {(band, fine): lanes.submit(rank, run_code, Path(folder) / f"b{band}_f{fine}", header, netlist,
                                       (band, fine), temperature_c,
                                       guess_period(header, band, fine, table), step_s)
            for band, fine in dict.fromkeys(codes)}


def code_readings(jobs, codes):
    """Periods in the order of codes, with the fb delays, counts and latch reads of every run."""
    readings = {}
    for code, job in jobs.items():
        readings[code], cpu = job.result()
        CPU["dco"] += cpu
    return (np.array([readings[code]["period_s"] for code in codes]),
            [delay for reading in readings.values() for delay in reading["delays"]],
            [count for reading in readings.values() for count in reading["counts"]],
            [read for reading in readings.values() for read in reading["reads"]])


# BAND SWEEPS

def sweep_sources(bands, fine, steps_s, div_m):
    """Controls at one fine code with the band stepped to bands[k] at steps_s[k - 1], with real edges."""
    if len(steps_s) != len(bands) - 1 or list(steps_s) != sorted(steps_s):
        raise BenchError(f"{len(bands)} bands need {len(bands) - 1} step times in order")
    lines = []
    for line in dco_bench.control_sources(bands[0], fine, div_m).splitlines():
        name = line.split()[0]
        if name.startswith("Vband"):
            bit = int(name[len("Vband"):])
            levels = ["{vdd}" if (band >> bit) & 1 else "0" for band in bands]
            if len(set(levels)) > 1:
                points = [f"0 {levels[0]}"]
                for step, before, after in zip(steps_s, levels, levels[1:]):
                    points.append(f"{step:.6e} {before} {step + SWEEP_EDGE_S:.6e} {after}")
                line = f"Vband{bit} band{bit} 0 PWL({' '.join(points)})"
        lines.append(line)
    return "\n".join(lines)


def sweep_plan(guesses_s):
    """Read start of each band, the step times between bands and the run's stop, from the guessed
    periods: the first band is read from READ_START_S, each later one SWEEP_SETTLE_S after its step."""
    starts, steps = [], []
    time = 0.0
    for index, guess in enumerate(guesses_s):
        if index:
            steps.append(time)
        starts.append(READ_START_S if index == 0 else time + SWEEP_SETTLE_S)
        time = starts[-1] + (SWEEP_PERIODS + SPARE_PERIODS) * guess
    return starts, steps, time


def read_sweep(path, vdd, starts_s, steps_s):
    """Period of each band of a sweep, over SWEEP_PERIODS from its read start; a read that runs
    into the next step or past the run's end fails."""
    time_s, (clock,) = measure.read_wrdata(path, ["v(ck)"])
    edges = measure.crossings(time_s, clock, vdd / 2)
    ends = list(steps_s) + [time_s[-1]]
    periods = []
    for index, (start, end) in enumerate(zip(starts_s, ends)):
        read = edges[edges >= start][:SWEEP_PERIODS + 1]
        if read.size < SWEEP_PERIODS + 1 or read[-1] > end:
            raise BenchError(f"{path}: band {index} of the sweep has {read.size} ck edges from "
                             f"{start * 1e9:.3f} ns before {end * 1e9:.3f} ns, "
                             f"{SWEEP_PERIODS + 1} needed")
        periods.append(float((read[-1] - read[0]) / SWEEP_PERIODS))
    return periods


def run_sweep(folder, header, netlist, bands, temperature_c, guesses_s, step_s):
    """Periods of consecutive bands at READ_FINE in one transient, and its CPU seconds."""
    starts, steps, stop = sweep_plan(guesses_s)
    # A stop of seven digits once ended a sweep at ff_cold with a step too small at its last
    # point, so the stop is rounded up to a whole picosecond.
    text = spice.fill("model_dco.sp", header=header, netlist=netlist, temperature=f"{temperature_c:g}",
                      controls=sweep_sources(bands, READ_FINE, steps, DIV_M),
                      band_ports=dco_bench.band_ports(), fine_ports=dco_bench.fine_ports(),
                      startup=dco_bench.startup_ic(div_m=DIV_M, band=bands[0], fine_units=READ_FINE),
                      step=f"{step_s:.3g}", stop=f"{math.ceil(stop * 1e12)}p", data="sweep.txt")
    spice.write_deck(folder, "sweep", text)
    cpu = spice.run(folder, "sweep")
    return read_sweep(Path(folder) / "sweep.txt", spice.supply(header), starts, steps), cpu


def band_lsbs(bands, periods, lsb_reads):
    """Fine LSB (period per unit) of every read band, from the LSBs read at a few of them: a
    quadratic in the band's read period through those reads, a line through two. The fitted law's
    LSB moved 15% from band 15 to band 72 at ff_cold, where the ring's moved 3.6%."""
    period_of = dict(zip(bands, periods))
    known = sorted(band for band in lsb_reads if band in period_of)
    if len(known) < 2 or len(known) != len(lsb_reads):
        raise BenchError(f"fine LSBs read at bands {sorted(lsb_reads)}, of which {known} are read bands; "
                         f"two or more are needed")
    x = np.array([period_of[band] for band in known])
    y = np.array([lsb_reads[band] for band in known])
    if not np.all(np.isfinite(y)) or np.any(y <= 0):
        raise BenchError(f"a fine LSB read is not positive: {y.tolist()}")
    coefficients = np.polyfit(x, y, min(2, len(known) - 1))
    lsbs = np.polyval(coefficients, np.asarray(periods, dtype=float))
    if np.any(lsbs <= 0):
        raise BenchError("the fine LSB fitted to the reads is not positive over every read band")
    return [float(value) for value in lsbs]


def table_bands(table, fit_c):
    """Lowest and highest band the band search can hold at 0 C and at the fit temperature, one
    band beyond each: its low guard is the highest band below LOW_GUARD_HZ at fine code 62, its
    high guard the band above the highest one at or below HIGH_GUARD_HZ at code 0."""
    lows, highs = [], []
    for temperature in (0.0, fit_c):
        slower = 1 + DRIFT_PER_C * (temperature - fit_c)
        below = [band for band in range(128)
                 if 1 / (fit_period(table, band, 62) * slower) < LOW_GUARD_HZ]
        within = [band for band in range(128)
                  if 1 / (fit_period(table, band, 0) * slower) <= HIGH_GUARD_HZ]
        lows.append(max(below) if below else 0)
        highs.append(min(max(within) + 1, 127) if within else 0)
    return max(min(lows) - 1, 0), min(max(highs) + 1, 127)


def submit_sweeps(lanes, rank, folder, header, netlist, low, high, temperature_c, table,
                  step_s=DCO_STEP_S):
    """Sweeps over bands low to high, SWEEP_BANDS a run, side by side on the lanes."""
    bands = list(range(low, high + 1))
    jobs = []
    for first in range(0, len(bands), SWEEP_BANDS):
        part = bands[first:first + SWEEP_BANDS]
        guesses = [guess_period(header, band, READ_FINE, table) for band in part]
        jobs.append((part, lanes.submit(rank, run_sweep, Path(folder) / f"b{part[0]}_{part[-1]}", header,
                                        netlist, part, temperature_c, guesses, step_s)))
    return jobs


def sweep_readings(jobs):
    """Bands and their periods from the sweep jobs, in band order."""
    bands, periods = [], []
    for part, job in jobs:
        read, cpu = job.result()
        CPU["dco"] += cpu
        bands += part
        periods += read
    return bands, periods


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


def guess_table(top, bit_periods):
    """First table, to pick the 5.0 GHz band for the check runs: loads as measured, no curvature."""
    return {"top_s": top, "curvature": 0.0, "band_s": [period - top for period in bit_periods],
            "fine_s": GUESS_FINE_SPREAD * top / 63}


def scaled_table(table, factor):
    """The table with every period scaled, to size runs at another temperature."""
    scaled = dict(table, top_s=table["top_s"] * factor, fine_s=table["fine_s"] * factor,
                  curvature=table["curvature"] / factor)
    scaled["band_s"] = [step * factor for step in table["band_s"]]
    return scaled


def code_loads(codes):
    """Cleared band bits and off fine units of each code, the columns of the load fit."""
    return np.array([[0.0 if (band >> bit) & 1 else 1.0 for bit in range(7)] + [63.0 - fine]
                     for band, fine in codes])


def fit_dco(codes, periods):
    """Band table by least squares over every read: for each curvature of a scan, the bit and fine
    loads that best give the loads the reads imply, and the curvature whose table best gives the
    periods. The top code (127, 63) must be among the reads; it sets the period without load."""
    codes = [tuple(code) for code in codes]
    periods = np.asarray(periods, dtype=float)
    if (127, 63) not in codes:
        raise BenchError("the DCO fit has no read at the top code (127, 63)")
    if len(codes) != periods.size or periods.size < 9:
        raise BenchError(f"the DCO fit needs at least 9 reads with a period each, not "
                         f"{len(codes)} codes and {periods.size} periods")
    top = periods[codes.index((127, 63))]
    columns = code_loads(codes)
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise BenchError(f"the DCO reads {codes} do not fix every band bit and the fine step")
    best = None
    for index, curvature in enumerate(CURVATURE_SCAN):
        with np.errstate(invalid="ignore"):
            added = solve_load(periods - top, curvature)
        if not np.all(np.isfinite(added)):
            continue
        loads = np.linalg.lstsq(columns, added, rcond=None)[0]
        if np.any(loads <= 0):
            continue
        fitted = columns @ loads
        errors = periods - (top + fitted + curvature * fitted ** 2)
        cost = float(np.sum(np.square(errors)))
        if best is None or cost < best[0]:
            best = (cost, index, loads, errors)
    if best is None:
        raise BenchError("no DCO table with positive loads fits the reads")
    _, index, loads, errors = best
    if index in (0, CURVATURE_SCAN.size - 1):
        raise BenchError(f"the DCO fit's curvature sits at the end of its scan, "
                         f"{CURVATURE_SCAN[index] * 1e-9:g} per ns")
    table = {"top_s": top, "curvature": float(CURVATURE_SCAN[index]),
             "band_s": [float(load) for load in loads[:7]], "fine_s": float(loads[7])}
    return table, list(errors / table["fine_s"])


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


# TDC SWEEP

def sweep_chunks(offsets, chunks=SWEEP_CHUNKS):
    """The sweep's offsets split into consecutive runs of nearly equal length."""
    offsets = list(offsets)
    if not 1 <= chunks <= len(offsets):
        raise BenchError(f"{len(offsets)} offsets cannot be split into {chunks} runs")
    return [list(chunk) for chunk in np.array_split(np.asarray(offsets, dtype=float), chunks)]


def joined_sweep(chunks, converted):
    """Conversions of the chunks' runs in the sweep's order; each run must give one conversion for
    each offset of its chunk, in its order."""
    if len(converted) != len(chunks):
        raise BenchError(f"{len(converted)} sweep runs for {len(chunks)} chunks")
    joined = []
    for index, (chunk, results) in enumerate(zip(chunks, converted)):
        offsets = [item["offset"] for item in results]
        if len(offsets) != len(chunk) or not np.allclose(offsets, chunk, rtol=0, atol=1e-18):
            raise BenchError(f"sweep run {index} gave {len(offsets)} conversions for "
                             f"{len(chunk)} offsets, or at other offsets")
        joined += results
    return joined


# FITS

def fit_blocks(base, header, netlist, temperature_ends=True, band_reads=True, lanes=None, dco_done=None):
    """DCO table, TDC code table, divider figures and, with temperature_ends, the DCO period
    ratios and tau_c at 0 and 100 C, and with band_reads, the period of every band the band search
    can hold (table_bands) at READ_FINE. The runs go side by side on the lanes given, or on lanes of
    spice.RUN_WIDTH of their own. dco_done, if given, is called with the fit temperature, the DCO
    table and the band for 5.0 GHz as soon as they are known."""
    fit_c = header_temperature(header)
    ends = (0.0, 100.0) if temperature_ends else ()
    headers = {"fit": corner_header(base / "headers", header, chgtol=True)}
    headers.update({end: corner_header(base / "headers", header, end, chgtol=True) for end in ends})
    dco_dir, tdc_dir = base / "dco", base / "tdc"
    CPU.update(dco=0.0, tdc=0.0, tau_ends=0.0)
    own = lanes is None
    lanes = Lanes(spice.RUN_WIDTH) if own else lanes
    try:
        # tau_c for the sweep, the band bits at the fast end and tau_c at the ends
        line_job = lanes.submit(CHAIN_RANK, tdc_bench.line_delays, tdc_dir / "tau_fit", str(headers["fit"]),
                                str(netlist))
        table_codes = [(127, 63)] + [(127 - (1 << bit), 63) for bit in range(7)]
        bits_jobs = submit_codes(lanes, CHAIN_RANK, dco_dir / "bits", header, netlist, table_codes, fit_c)
        tau_jobs = {end: lanes.submit(ENDS_RANK, tdc_bench.line_delays, tdc_dir / f"tau_{end:g}",
                                      str(headers[end]), str(netlist)) for end in ends}

        # TDC sweep over one coarse period from the line's own boundary into thermometer 4
        line, line_cpu = line_job.result()
        CPU["tdc"] += line_cpu
        tau_c = line["tau_c"]
        boundary = line["start_tap"] + 3 * tau_c - line["stop_clock"]
        sweep = [boundary + (SWEEP_START_BINS + index / 16) * tau_c for index in range(SWEEP_POINTS)]
        offsets = [tau_c * SATURATED_BINS[0]] + sweep + [tau_c * SATURATED_BINS[1]]
        chunks = sweep_chunks(offsets)
        sweep_jobs = []

        def submit_sweep():
            sweep_jobs.extend(lanes.submit(SWEEP_RANK, tdc_bench.tdc_transient, tdc_dir / f"sweep{index}",
                                           str(headers["fit"]), str(netlist), chunk)
                              for index, chunk in enumerate(chunks))

        # A caller that waits for the DCO table has the chunks wait for the check runs, which
        # would otherwise go one at a time beside them.
        if dco_done is None:
            submit_sweep()

        # fine ends at the 5.0 GHz band, and codes across the largest carries for the curvature
        periods, delays, counts, reads = code_readings(bits_jobs, table_codes)
        top = periods[0]
        if min(periods[1:]) <= top:
            raise BenchError(f"a cleared band bit does not slow the DCO: {(periods * 1e12).round(2)}")
        guess = guess_table(top, periods[1:])
        band5 = band_for(guess, TARGET_HZ)
        nearest16 = int(min(max(16 * round(band5 / 16), 16), 112))
        check_codes = [(band5, 0), (band5, 63), (band5, 31), (63, 31), (64, 31),
                       (nearest16 - 1, 31), (nearest16, 31)]
        check_jobs = submit_codes(lanes, CHAIN_RANK, dco_dir / "check", header, netlist, check_codes,
                                  fit_c, guess)
        if not sweep_jobs:
            submit_sweep()
        check_periods, check_delays, check_counts, check_reads = code_readings(check_jobs, check_codes)
        if check_periods[0] <= check_periods[1]:
            raise BenchError("the fine bank does not raise the DCO frequency")
        codes = table_codes + check_codes
        code_periods = list(periods) + list(check_periods)
        table, errors = fit_dco(codes, code_periods)
        band5 = band_for(table, TARGET_HZ)
        lock_codes = [code for code in ((band5, 0), (band5, 63)) if code not in codes]
        if lock_codes:
            lock_jobs = submit_codes(lanes, CHAIN_RANK, dco_dir / "lock", header, netlist, lock_codes,
                                     fit_c, table)
            lock_periods, lock_delays, lock_counts, lock_reads = code_readings(lock_jobs, lock_codes)
            check_delays, check_counts, check_reads = (check_delays + lock_delays, check_counts + lock_counts,
                                                       check_reads + lock_reads)
            codes += lock_codes
            code_periods += list(lock_periods)
            table, errors = fit_dco(codes, code_periods)
            band5 = band_for(table, TARGET_HZ)
        errors = dict(zip(codes, errors))
        if dco_done is not None:
            dco_done({"fit_c": fit_c, "table": table, "band5": band5})

        # bands near each ratio at both ends of the temperature range, and every band of the table
        ratio_bands = [band_for(table, ratio * REFERENCE_HZ) for ratio in RATIOS]
        ratio_codes = [(band, 31) for band in ratio_bands]
        end_jobs = {end: submit_codes(lanes, ENDS_RANK, dco_dir / f"t{end:g}", header, netlist, ratio_codes,
                                      end, scaled_table(table, 1.15), RATIO_STEP_S) for end in ends}
        band_jobs, lsb_jobs, lsb_bands, lsb_codes = [], {}, [], []
        if band_reads:
            first_band, last_band = table_bands(table, fit_c)
            band_jobs = submit_sweeps(lanes, CHAIN_RANK, dco_dir / "bands", header, netlist, first_band,
                                      last_band, fit_c, table)
            lsb_bands = sorted({first_band, (first_band + last_band) // 2, last_band, band5})
            lsb_codes = [(band, fine) for band in lsb_bands for fine in (0, 63) if (band, fine) not in codes]
            lsb_jobs = submit_codes(lanes, CHAIN_RANK, dco_dir / "lsb", header, netlist, lsb_codes, fit_c, table)

        converted = []
        for job in sweep_jobs:
            chunk, sweep_cpu = job.result()
            converted.append(chunk)
            CPU["tdc"] += sweep_cpu
        read_bands, read_periods = sweep_readings(band_jobs)
        lsb_periods = code_readings(lsb_jobs, lsb_codes)[0] if lsb_codes else []
        end_periods = {end: code_readings(jobs, ratio_codes)[0] for end, jobs in end_jobs.items()}
        tau_ends = {}
        for end, job in tau_jobs.items():
            values, tau_cpu = job.result()
            tau_ends[end] = values["tau_c"]
            CPU["tau_ends"] += tau_cpu
    finally:
        if own:
            lanes.close()

    # temperature ratios against the period at the fit temperature, interpolated between the ends
    dco_temperature = {"ghz": [1e-9 / fit_period(table, band, 31) for band in ratio_bands],
                       "cold": None, "hot": None}
    if temperature_ends:
        cold_periods, hot_periods = end_periods[0.0], end_periods[100.0]
        at_fit = cold_periods + (hot_periods - cold_periods) * fit_c / 100.0
        dco_temperature.update(cold=(cold_periods / at_fit).tolist(), hot=(hot_periods / at_fit).tolist())

    # TDC table, saturation codes and settling
    converted = joined_sweep(chunks, converted)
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
    if not all_delays or not all_reads or not all_counts:
        raise BenchError("no fb_clk edge, full divider count or program latch closing in the DCO runs")
    reads = None
    if band_reads:
        ends = dict(zip(codes, code_periods)) | dict(zip(lsb_codes, lsb_periods))
        lsb_reads = {band: (ends[(band, 0)] - ends[(band, 63)]) / 63 for band in lsb_bands}
        reads = {"first": read_bands[0], "fine": READ_FINE, "periods": read_periods,
                 "lsb_s": band_lsbs(read_bands, read_periods, lsb_reads), "lsb_reads": lsb_reads}
    return {
        "fit_c": fit_c, "table": table, "band5": band5, "fit_errors_lsb": errors, "band_reads": reads,
        "ratio_bands": ratio_bands, "dco_temperature": dco_temperature,
        "divider_delay_s": float(np.median(all_delays)), "divider_counts": all_counts,
        "divider_latch_periods": 2 * (8 + DIV_M) - float(np.median(all_reads)),
        "tau_c_s": tau_c, "temperature_ends": temperature_ends,
        "tau_cold_s": tau_ends.get(0.0), "tau_hot_s": tau_ends.get(100.0), "tdc": tdc,
    }


def carry_level(band):
    """Lowest clear bit of a band, the level of the carry from it to the next band."""
    if not 0 <= band < 127:
        raise BenchError(f"band {band} has no band above it")
    return next(bit for bit in range(7) if not (band >> bit) & 1)


def read_steps(table, reads):
    """Step from each read band to the next in fine LSB, with the lower band's LSB, and the read's
    difference from the law in LSB, by band."""
    first, fine = reads["first"], reads["fine"]
    periods, lsbs = np.asarray(reads["periods"], dtype=float), np.asarray(reads["lsb_s"], dtype=float)
    if periods.size < 2 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise BenchError(f"band reads need two or more positive periods, got {periods.tolist()}")
    if lsbs.shape != periods.shape or not np.all(np.isfinite(lsbs)) or np.any(lsbs <= 0):
        raise BenchError("band reads need a positive LSB for every band")
    steps, errors = {}, {}
    for index, (period, lsb_s) in enumerate(zip(periods, lsbs)):
        band = first + index
        errors[band] = float((period - fit_period(table, band, fine)) / lsb_s)
        if index + 1 < periods.size:
            steps[band] = float((period - periods[index + 1]) / lsb_s)
    return steps, errors


def carry_spread(steps):
    """Widest spread, in LSB, between the steps of the pairs of one carry level, and that level."""
    levels = {}
    for band, step in steps.items():
        levels.setdefault(carry_level(band), []).append(step)
    spread, worst = max((max(values) - min(values), level) for level, values in levels.items())
    return float(spread), worst


def table_from_parameters(values):
    """The DCO band table held in a parameter file that model_bench.model_parameters wrote."""
    return {"top_s": values["dco_top_period_ps"] * 1e-12,
            "band_s": [step * 1e-12 for step in values["dco_band_step_ps"]],
            "fine_s": values["dco_fine_step_ps"] * 1e-12,
            "curvature": values["dco_curvature_per_ps"] * 1e12}
