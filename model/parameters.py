"""Parameter files of the real-number loop model: one "name count values..." line per entry."""

import math
from pathlib import Path

# Entries every model run needs, with their lengths; an entry of length None has as many values
# as its count entry says. The nominal values are tt-like figures for building and trying the model
# before the corner's fits exist.
LENGTHS = {
    "fit_temperature_c": 1,
    "dco_top_period_ps": 1,
    "dco_band_step_ps": 7,
    "dco_fine_step_ps": 1,
    "dco_curvature_per_ps": 1,
    "dco_read_first_band": 1,
    "dco_read_count": 1,
    "dco_read_fine_units": 1,
    "dco_read_period_ps": None,
    "dco_read_lsb_ps": None,
    "dco_temperature_ghz": 5,
    "dco_cold_ratio": 5,
    "dco_hot_ratio": 5,
    "dco_jitter_ps": 1,
    "divider_delay_ps": 1,
    "divider_latch_periods": 1,
    "tdc_tau_c_ps": 1,
    "tdc_tau_cold_ratio": 1,
    "tdc_tau_hot_ratio": 1,
    "tdc_origin_ps": 1,
    "tdc_origin_count": 1,
    "tdc_lock_ps": 1,
    "tdc_settle_ps": 1,
    "tdc_saturation_fine": 2,
    "tdc_segment_count": 1,
    "tdc_segments": None,
    "reference_jitter_ps": 1,
}

TAU_C_PS = 10.5
NOMINAL = {
    "fit_temperature_c": 25.0,
    "dco_top_period_ps": 94.0,
    "dco_band_step_ps": [3.5 * 2 ** bit for bit in range(7)],
    "dco_fine_step_ps": 0.14,
    "dco_curvature_per_ps": 0.0,
    "dco_read_first_band": 0,
    "dco_read_count": 0,
    "dco_read_fine_units": 31,
    "dco_read_period_ps": [],
    "dco_read_lsb_ps": [],
    "dco_temperature_ghz": [4.0, 4.5, 5.0, 5.5, 6.0],
    "dco_cold_ratio": [0.99] * 5,
    "dco_hot_ratio": [1.03] * 5,
    "dco_jitter_ps": 0.0,
    "divider_delay_ps": 40.0,
    "divider_latch_periods": 5.5,
    "tdc_tau_c_ps": TAU_C_PS,
    "tdc_tau_cold_ratio": 0.95,
    "tdc_tau_hot_ratio": 1.15,
    "tdc_origin_ps": 4 * TAU_C_PS,
    "tdc_origin_count": 4,
    "tdc_lock_ps": 4 * TAU_C_PS + 4.5 * TAU_C_PS / 8,
    "tdc_settle_ps": 1400.0,
    "tdc_saturation_fine": [0, 10],
    "tdc_segment_count": 8,
    "tdc_segments": [value for step in range(8) for value in (step * TAU_C_PS / 8, 0, step + 1)],
    "reference_jitter_ps": 0.0,
}


class ParameterError(ValueError):
    pass


def as_list(value):
    return list(value) if isinstance(value, (list, tuple)) else [value]


def check(values):
    missing = sorted(set(LENGTHS) - set(values))
    if missing:
        raise ParameterError(f"model parameters missing: {missing}")
    for name, length in LENGTHS.items():
        items = as_list(values[name])
        if name == "tdc_segments":
            length = 3 * int(values["tdc_segment_count"])
        elif name in ("dco_read_period_ps", "dco_read_lsb_ps"):
            length = int(values["dco_read_count"])
        if len(items) != length:
            raise ParameterError(f"{name} holds {len(items)} values, {length} expected")
        if not all(math.isfinite(float(item)) for item in items):
            raise ParameterError(f"{name} holds a value that is not finite")


def write(path, values, note):
    check(values)
    lines = [f"# {note}"]
    for name in LENGTHS:
        items = as_list(values[name])
        lines.append(" ".join([name, str(len(items))] + [f"{float(item):.9g}" for item in items]))
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            count = int(fields[1])
            items = [float(field) for field in fields[2:]]
        except (IndexError, ValueError) as error:
            raise ParameterError(f"{path}:{number}: {error}") from error
        if count != len(items):
            raise ParameterError(f"{path}:{number}: {fields[0]} says {count} values, holds {len(items)}")
        values[fields[0]] = items if LENGTHS.get(fields[0], 0) != 1 else items[0]
    check(values)
    return values


if __name__ == "__main__":
    target = Path(__file__).resolve().parent.parent / "tests" / "cases" / "model_params_nominal.txt"
    write(target, NOMINAL, "nominal tt-like model parameters, written by model/parameters.py")
    print(target)
