"""Edge timing, cycle counts and lock verdicts taken from ngspice waveforms and the logic's log."""

import numpy as np


class MeasureError(RuntimeError):
    pass


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not header or rows.size == 0 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: no data or a header that does not fit its columns")
    columns = {name.lower(): rows[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing vectors {missing}")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return time, [columns[name.lower()] for name in names]


# EDGES

def crossings(time, value, threshold, rising=True):
    """Times where value crosses threshold, interpolated linearly between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("waveform too short or time and value differ in length")
    above = value >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (t1 - t0) * (threshold - v0) / (v1 - v0)


def counts_between(fast_edges, slow_edges):
    """Number of fast edges in each interval [slow_k, slow_k+1)."""
    fast_edges = np.asarray(fast_edges)
    slow_edges = np.asarray(slow_edges)
    if slow_edges.size < 2:
        raise MeasureError("fewer than two slow edges")
    positions = np.searchsorted(fast_edges, slow_edges)
    return np.diff(positions)


def pair_edges(reference_edges, feedback_edges, window):
    """fb - ref time for each reference edge that has a feedback edge within +-window."""
    reference_edges = np.asarray(reference_edges)
    feedback_edges = np.asarray(feedback_edges)
    if feedback_edges.size == 0:
        raise MeasureError("no feedback edges")
    errors = []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        errors.append(nearest - edge if abs(nearest - edge) <= window else np.nan)
    return np.array(errors)


# LOGIC LOG

def read_integer_table(path, width):
    """Whitespace-separated integer rows of a logic log, each of exactly width fields."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != width:
                    raise MeasureError(f"{path}:{number}: expected {width} fields, got {len(fields)}")
                rows.append([int(field) for field in fields])
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not rows:
        raise MeasureError(f"{path}: empty")
    return np.array(rows)


def read_ctrl_log(path):
    """Rows of the logic's ctrl_log.txt: time_ps D saturated word_q6 integrator_q6 gear."""
    table = read_integer_table(path, 6)
    return {
        "time": table[:, 0] * 1e-12,
        "error": table[:, 1],
        "saturated": table[:, 2],
        "word": table[:, 3] / 64.0,
        "integrator": table[:, 4] / 64.0,
        "gear": table[:, 5],
    }


def read_code_log(path):
    """Rows of the logic's code_log.txt: time_ps band code, one at each falling fb_clk edge."""
    table = read_integer_table(path, 3)
    return {"time": table[:, 0] * 1e-12, "band": table[:, 1], "code": table[:, 2]}


def period_values(edges, times, values):
    """The value logged inside each interval [edges[k], edges[k + 1]); an interval must hold
    one value, logged once or more."""
    edges = np.asarray(edges, dtype=float)
    times = np.asarray(times, dtype=float)
    values = np.asarray(values)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("fewer than two edges, or edges out of order")
    result = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = values[(times >= start) & (times < stop)]
        if inside.size == 0:
            raise MeasureError(f"no code logged between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        if np.any(inside != inside[0]):
            raise MeasureError(f"two codes logged between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
        result.append(inside[0])
    return np.array(result)


# VERDICTS

def settle_verdict(tdc_error, phase_error, window_steps, hold_cycles, slip_s):
    """Locked when |D| stays within the window for the last hold_cycles, with no slip anywhere."""
    tdc_error = np.asarray(tdc_error)
    phase_error = np.asarray(phase_error, dtype=float)
    if tdc_error.size < hold_cycles:
        raise MeasureError(f"only {tdc_error.size} cycles, {hold_cycles} needed")
    slipped = bool(np.any(~np.isfinite(phase_error)) or np.any(np.abs(phase_error) > slip_s))
    inside = np.abs(tdc_error) <= window_steps
    tail_ok = bool(np.all(inside[-hold_cycles:]))
    outside = np.nonzero(~inside)[0]
    settle_cycle = int(outside[-1] + 1) if outside.size else 0
    return {"locked": tail_ok and not slipped, "slipped": slipped, "settle_cycle": settle_cycle}


def step_verdict(word, step_cycle, delay, expected_sign):
    """The word's first move once D of the step cycle reaches it has the expected sign.

    word[k] is registered on the falling edge of cycle k and carries D(k - delay + 1), so at d = 2
    word[step_cycle] still comes from the cycle before the step. The moves are taken from the word
    just ahead of the first one that carries D(step_cycle), up to delay + 1 cycles after the step.
    """
    word = np.asarray(word, dtype=float)
    first = step_cycle + delay - 1
    last = step_cycle + delay + 1
    if delay < 1 or first < 1 or word.size <= last:
        raise MeasureError("word log does not reach the end of the step window")
    if not np.all(np.isfinite(word[first - 1:last + 1])):
        raise MeasureError("non-finite word in the step window")
    moves = word[first:last + 1] - word[first - 1]
    moved = np.nonzero(moves)[0]
    return bool(moved.size and np.sign(moves[moved[0]]) == expected_sign)


def gap_closed(phase_error, step_cycle, check_cycle):
    """Part of the phase gap opened at step_cycle is closed by check_cycle."""
    phase_error = np.asarray(phase_error, dtype=float)
    if phase_error.size <= check_cycle or step_cycle < 1:
        raise MeasureError("phase log does not reach the check cycle")
    before = phase_error[step_cycle - 1]
    gap = phase_error[step_cycle] - before
    remaining = phase_error[check_cycle] - before
    if not np.all(np.isfinite([gap, remaining])) or gap == 0:
        raise MeasureError("no finite phase gap at the step")
    return bool(abs(remaining) < abs(gap))


def peak_to_peak_tail(values, count):
    """Peak-to-peak of the last count values: a settled loop reads 0 or 1, a limit cycle more."""
    values = np.asarray(values, dtype=float)
    if count < 1 or values.size < count:
        raise MeasureError(f"only {values.size} values, {count} needed")
    tail = values[-count:]
    if not np.all(np.isfinite(tail)):
        raise MeasureError("non-finite value in the tail")
    return int(round(tail.max() - tail.min()))


def agreement_share(reference, model, step):
    """Largest |model - reference| over the samples, as a share of the step."""
    reference = np.asarray(reference, dtype=float)
    model = np.asarray(model, dtype=float)
    if reference.size == 0 or reference.shape != model.shape:
        raise MeasureError(f"responses differ in length: {reference.size} and {model.size}")
    if not np.all(np.isfinite(reference)) or not np.all(np.isfinite(model)):
        raise MeasureError("non-finite sample in a response")
    if step == 0 or not np.isfinite(step):
        raise MeasureError("no step to compare against")
    return float(np.max(np.abs(model - reference)) / abs(step))


# SUPPLY POWER

def average_power(time, current, vdd, start, stop):
    """Mean of vdd times current over [start, stop]; current flows from the supply into the load."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape:
        raise MeasureError("time and current differ in length")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2 or not stop > start:
        raise MeasureError(f"fewer than two samples between {start:.4e} and {stop:.4e} s")
    if not np.all(np.isfinite(current[window])):
        raise MeasureError("non-finite current in the power window")
    span = time[window][-1] - time[window][0]
    return float(vdd * np.trapezoid(current[window], time[window]) / span)


def block_powers(time, supply_current, meters, vdd, start, stop, residue_w):
    """Each block's power from its own 0 V meter, checked against the supply it is fed from.

    supply_current is the supply source's branch current, negative while it delivers power, and
    each meter's current is positive into its block. The meters must account for the supply's
    power to within residue_w, which catches a block left off the meters or a meter turned round.
    """
    if not meters:
        raise MeasureError("no supply meters")
    total = average_power(time, -np.asarray(supply_current, dtype=float), vdd, start, stop)
    powers = {name: average_power(time, current, vdd, start, stop)
              for name, current in meters.items()}
    unmetered = total - sum(powers.values())
    if abs(unmetered) > residue_w:
        raise MeasureError(f"the meters miss {unmetered * 1e3:.4f} mW of the supply's "
                           f"{total * 1e3:.4f} mW")
    return total, powers
