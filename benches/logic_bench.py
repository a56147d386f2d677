#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from model import parameters  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODEL = [ROOT / "model" / name for name in
         ("model_params.sv", "dco_model.sv", "divider_model.sv", "tdc_model.sv", "pll_loop.sv")]
BENCHES = ROOT / "tests" / "logic"
NOMINAL = ROOT / "tests" / "cases" / "logic_params_nominal.txt"
RUN_TIMEOUT_S = 600
SYNTH_TIMEOUT_S = 600
REPORTED = ("lock_cycles", "tdc_step_fs", "loop_gain_q8", "relock_cycles", "cold_start_phase_ps",
            "capture_relock_cycles", "capture_steps", "capture_gear_cycles")

# RUNS
# Each run is one process of the bench, built by Verilator or, where named, by Icarus; a run that
# dies fails every case it holds. The drift after a cold start at ratio 24 runs in both, since the
# two evaluate a continuous assignment that calls a function differently.
RUNS = [
    ("main", "nominal", ["+case=main"],
     ["cold_start", "r2_delay", "illegal_ratio", "ratio_steps", "mode_change", "drift_switch",
      "ratio_after_drift", "lock_loss", "capture", "tdc_cal_fail"]),
    ("r5_tau6", "tau6", ["+case=r5", "+tau_c=6"],
     ["r5_tau6_slow", "r5_tau6_fast", "r5_tau6_sweep"]),
    ("r5_tau13", "tau13", ["+case=r5", "+tau_c=13"],
     ["r5_tau13_slow", "r5_tau13_fast", "r5_tau13_sweep"]),
    ("no_band", "slow_dco", ["+case=no_band"], ["no_band"]),
    ("crossing", "nominal", ["+case=crossing"], ["crossing_start", "crossing_early", "crossing_late"]),
    ("noisy_lock", "noisy", ["+case=noisy", "+tau_c=6", "+seed=7"], ["noisy_lock"]),
    ("gear_tau6", "tau6", ["+case=gear", "+tau_c=6", "+label=gear_tau6"], ["gear_tau6"]),
    ("gear_tau8p9", "tau8p9", ["+case=gear", "+tau_c=8.9", "+label=gear_tau8p9"], ["gear_tau8p9"]),
    ("gear_tau13", "tau13", ["+case=gear", "+tau_c=13", "+label=gear_tau13"], ["gear_tau13"]),
    ("drift_24_verilator", "nominal", ["+case=drift_24", "+label=drift_24_verilator"],
     ["drift_24_verilator"]),
]
ICARUS_RUNS = [
    ("drift_24_icarus", "nominal", ["+case=drift_24", "+label=drift_24_icarus"],
     ["drift_24_icarus"]),
]


# PARAMETER FILES

def with_tau_c(values, tau_c_ps):
    """Every TDC threshold is a buffer delay, so the whole code table scales with tau_c."""
    scale = tau_c_ps / float(values["tdc_tau_c_ps"])
    values = dict(values)
    values["tdc_tau_c_ps"] = tau_c_ps
    values["tdc_origin_ps"] = float(values["tdc_origin_ps"]) * scale
    values["tdc_lock_ps"] = float(values["tdc_lock_ps"]) * scale
    segments = list(values["tdc_segments"])
    for index in range(0, len(segments), 3):
        segments[index] *= scale
    values["tdc_segments"] = segments
    return values


def read_entries(path):
    """Entries of a parameter file; any the file leaves out keep the model's nominal values."""
    values = dict(parameters.NOMINAL)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] not in parameters.LENGTHS:
            raise spice.BenchError(f"{path}:{number}: the model takes no entry {fields[0]}")
        try:
            items = [float(field) for field in fields[2:]]
            count = int(fields[1])
        except (IndexError, ValueError) as error:
            raise spice.BenchError(f"{path}:{number}: {error}") from error
        if count != len(items):
            raise spice.BenchError(f"{path}:{number}: {count} values announced, {len(items)} given")
        values[fields[0]] = items if parameters.LENGTHS[fields[0]] != 1 else items[0]
    parameters.check(values)
    return values


def write_parameters(folder):
    nominal = read_entries(NOMINAL)
    slow = dict(nominal)
    # every band and fine unit set gives 3.3 GHz, below the 3.8 GHz end of the range
    slow["dco_top_period_ps"] = 300.0
    # 0.25 ps of DCO period jitter is a ring of FoM -153 dBc/Hz at 1.5 mW and 5 GHz; with 4 ps on
    # the reference the loop sees about 5 ps rms, the jitter limit
    noisy = with_tau_c(nominal, 6.0)
    noisy["dco_jitter_ps"] = 0.25
    noisy["reference_jitter_ps"] = 4.0
    variants = {"nominal": nominal, "slow_dco": slow, "tau6": with_tau_c(nominal, 6.0),
                "tau8p9": with_tau_c(nominal, 8.9),
                "tau13": with_tau_c(nominal, 13.0), "noisy": noisy}
    paths = {}
    for name, values in variants.items():
        paths[name] = folder / f"params_{name}.txt"
        parameters.write(paths[name], values, f"logic bench {name}, written by benches/logic_bench.py")
    return paths


# BUILD AND RUN

def build(folder):
    obj = folder / "obj"
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "-j", "2", "--top-module", "tb_loop", "-Mdir", str(obj),
               *map(str, MODEL), *map(str, RTL), str(BENCHES / "tb_loop.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.BenchError(f"Verilator build failed, see {folder / 'build.log'}")
    return [str(obj / "Vtb_loop")]


def build_icarus(folder):
    image = folder / "tb_loop.vvp"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-o", str(image),
               *map(str, MODEL), *map(str, RTL), str(BENCHES / "tb_loop.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "build_icarus.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise spice.BenchError(f"Icarus build failed, see {folder / 'build_icarus.log'}")
    return ["vvp", "-n", str(image)]


def run_case(command, folder, name, params_path, plusargs, cases):
    try:
        result = subprocess.run([*command, f"+model_params={params_path}", *plusargs],
                                capture_output=True, text=True, cwd=folder, timeout=RUN_TIMEOUT_S)
        output = result.stdout + result.stderr
        code = result.returncode
    except subprocess.TimeoutExpired as error:
        output = (error.stdout or b"").decode(errors="replace") if isinstance(error.stdout, bytes) \
            else (error.stdout or "")
        output += f"\ntime-out after {RUN_TIMEOUT_S} s\n"
        code = -1
    (folder / f"{name}.out").write_text(output)

    results = {case: int(value) for case, value in re.findall(r"^case_(\w+) = (\d+)$", output, re.M)}
    checks = re.findall(r"^failures = (\d+)$", output, re.M)
    finished = code == 0 and checks and "$finish" in output
    verdicts = {}
    for case in cases:
        verdicts[case] = results.get(case, 1) if finished else 1
    figures = dict(re.findall(r"^(\w+) = (-?[\d.]+)\b", output, re.M))
    return verdicts, figures, output


def reset_test(folder):
    image = folder / "reset.vvp"
    compile_result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                                     str(BENCHES / "tb_reset_top.sv"), *map(str, RTL)],
                                    capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise spice.BenchError("reset test did not compile: " + compile_result.stderr)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder,
                            timeout=RUN_TIMEOUT_S)
    output = result.stdout + result.stderr
    (folder / "reset.out").write_text(output)
    found = re.search(r"^reset_unknowns = (\d+)$", output, re.M)
    if result.returncode != 0 or not found:
        raise spice.BenchError(f"reset test gave no count, see {folder / 'reset.out'}")
    return int(found.group(1))


# SYNTHESIS
FLOP_CELL = re.compile(r"^\s*(\d+)\s+\$_(?:S?DFFE?|DFFSRE?|ALDFFE?)_\w+\s*$", re.M)


def count_flops(text, top="pll_top"):
    """Flip-flops in the top module's block of a Yosys stat report."""
    block = re.search(rf"^=== {top} ===$(.*?)(?=^=== |\Z)", text, re.M | re.S)
    if not block:
        raise spice.BenchError(f"no statistics of {top} in the synthesis report")
    if not re.search(r"^\s*\d+\s+cells\s*$", block.group(1), re.M):
        raise spice.BenchError(f"no cell count for {top} in the synthesis report")
    return sum(int(count) for count in FLOP_CELL.findall(block.group(1)))


def synthesis_flops(folder):
    report = folder / "synth_stat.txt"
    report.unlink(missing_ok=True)
    sources = " ".join(str(path) for path in RTL)
    script = f"read_slang --top pll_top {sources}; synth -top pll_top -flatten; tee -o {report} stat"
    try:
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                                timeout=SYNTH_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise spice.BenchError(f"synthesis ran past {SYNTH_TIMEOUT_S} s") from error
    (folder / "synth.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not report.exists():
        raise spice.BenchError(f"synthesis failed, see {folder / 'synth.log'}")
    return count_flops(report.read_text())


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    paths = write_parameters(folder)
    verilated = build(folder)
    icarus = build_icarus(folder)
    runs = [(verilated, *run) for run in RUNS] + [(icarus, *run) for run in ICARUS_RUNS]

    with ThreadPoolExecutor(max_workers=2) as pool:
        flops = pool.submit(synthesis_flops, folder)
        jobs = [pool.submit(run_case, command, folder, name, paths[variant], plusargs, cases)
                for command, name, variant, plusargs, cases in runs]
        outcomes = [job.result() for job in jobs]
        flops = flops.result()

    verdicts = {}
    for (_, name, _, _, _), (run_verdicts, figures, output) in zip(runs, outcomes):
        verdicts.update(run_verdicts)
        for line in output.splitlines():
            if line.startswith(("FAIL ", f"{name} ")):
                print(f"# {name}: {line}")
        for key, value in figures.items():
            if key in REPORTED or key.startswith(("r5_", "noisy_", "gear_", "crossing_")):
                print(f"{key} = {value}")

    unknowns = reset_test(folder)

    for case, verdict in verdicts.items():
        print(f"case_{case} = {verdict}")
    print(f"failures = {sum(verdicts.values())}")
    print(f"reset_unknowns = {unknowns}")
    print(f"flops = {flops}")
    print(f"cpu_s = {spice.children_cpu():.1f}")


if __name__ == "__main__":
    main()
