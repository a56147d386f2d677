import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import flow_bench  # noqa: E402

BENCHES = ROOT / "tests" / "logic"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
COSIM = ROOT / "benches" / "pll_cosim.sv"

RTL_MODULES = ["pll_top", "regs", "tdc_decode", "loop_filter", "dither", "therm_encode", "sequencer",
               "freq_count", "band_search", "tdc_cal", "lock_detect", "capture", "drift_track",
               "ratio_step", "divide", "clock_gate"]


def compile_bench(top, folder, extra=()):
    image = folder / f"{top}.vvp"
    sources = [BENCHES / "bench_pkg.sv", BENCHES / "harness.sv", BENCHES / f"{top}.sv", *extra, *RTL]
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(BENCHES), "-s", top,
               "-o", str(image), *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = result.stdout + result.stderr
    assert result.returncode == 0, messages
    assert not re.search(r"error|sorry|warning", messages, re.IGNORECASE), messages
    return image


def run_image(image, folder, *plusargs):
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def run_bench(top, folder, *plusargs, extra=()):
    image = compile_bench(top, folder, extra)
    code, output = run_image(image, folder, *plusargs)
    assert code == 0, output
    assert "ERROR" not in output, output
    assert f"PASS {top}" in output.splitlines(), output
    return output


# RTL CHECKS

def test_rtl_files_present():
    names = {path.stem for path in RTL}
    assert set(RTL_MODULES) <= names


def test_rtl_has_no_initial_or_delay():
    for path in RTL:
        text = re.sub(r"//.*", "", path.read_text())
        assert not re.search(r"\binitial\b", text), path.name
        assert not re.search(r"#\s*\d", text), path.name


def test_rtl_lint():
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "pll_top",
                             *map(str, RTL)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_rtl_synthesises_without_latches(tmp_path):
    # the clock gates are the kit's cells, as in the flow; no other latch may be inferred
    report = tmp_path / "stat.txt"
    sequential = [path for path in flow_bench.typical_libraries() if "_SEQ_" in path.name][0]
    script = (f"read_liberty -lib {sequential}; "
              f"read_slang -D KIT_CLOCK_GATE {' '.join(map(str, RTL))} --top pll_top; "
              f"synth -top pll_top; check -assert; tee -o {report} stat")
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = report.read_text()
    assert "DLATCH" not in text
    assert re.search(r"^\s*3\s+ICGx2_ASAP7_75t_R\s*$", text, re.M), text
    flops = sum(int(count) for count, _ in re.findall(r"(\d+)\s+\$_(DFFE?_\w+)_", text))
    # band table 7 carry levels x 25 and 5 ratio entries x 32 = 335, fb_clk words, dither, word
    # handshake and reset synchroniser 105, the registered read port 16, the RATIO write 6, the rest
    # in the reference domain (the filter's falling-edge settings, the saturation gear's 16 and the
    # handshake's offered words among them)
    assert flops == 1990, text
    assert "$_DFF_P_" not in text and "$_DFF_N_" not in text


# LOOP BEHAVIOUR

def test_decode_every_code(tmp_path):
    run_bench("tb_decode", tmp_path)


@pytest.mark.parametrize("fb_offset", [40, 0, -40])
def test_step_reaches_fine_after_two_cycles(tmp_path, fb_offset):
    run_bench("tb_delay", tmp_path, f"+fb_offset={fb_offset}")


def test_dither_average(tmp_path):
    run_bench("tb_dither", tmp_path)


def test_gain_change_keeps_code(tmp_path):
    run_bench("tb_gain", tmp_path)


def test_word_sign(tmp_path):
    run_bench("tb_sign", tmp_path)


def test_reset_outputs_known(tmp_path):
    run_bench("tb_reset", tmp_path)


def test_acquisition_gear_length(tmp_path):
    run_bench("tb_gear", tmp_path)


def test_units(tmp_path):
    run_bench("tb_units", tmp_path)


def test_ratio_step_band_choice(tmp_path):
    output = run_bench("tb_ratio", tmp_path)
    assert re.search(r"^ratio_step_cycles = \d+$", output, re.M), output


def test_top_outputs_known_after_reset(tmp_path):
    image = tmp_path / "reset.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
               str(BENCHES / "tb_reset_top.sv"), *map(str, RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    code, output = run_image(image, tmp_path)
    assert code == 0, output
    samples = re.search(r"^reset_samples = (\d+)$", output, re.MULTILINE)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", output, re.MULTILINE)
    assert samples and unknowns, output
    assert int(samples.group(1)) > 10000
    assert int(unknowns.group(1)) == 0, output


# CO-SIMULATION WRAPPER

def expected_log(code_q6, gain_q8, error, updates):
    gain = Fraction(gain_q8, 256)
    integrator = Fraction(code_q6, 64)
    lines = [(code_q6, code_q6, 0)]
    for n in range(1, updates):
        tracking = n > 24
        beta = Fraction(1, 256) if tracking else Fraction(1, 32)
        alpha = Fraction(1, 8) if tracking else Fraction(1, 4)
        integrator = min(max(integrator + gain * beta * error, 0), Fraction(4031, 64))
        word = min(max(gain * alpha * error + integrator, 0), Fraction(4031, 64))
        lines.append((int(word * 64), int(integrator * 64), int(tracking)))
    return lines


@pytest.mark.parametrize("ones_c, ones_f, error", [(5, 5, 8), (3, 7, -6)])
def test_cosim_log(tmp_path, ones_c, ones_f, error):
    (tmp_path / "pll_preset.txt").write_text("50 2000\n200 2 0\n")
    run_bench("tb_cosim", tmp_path, f"+ones_c={ones_c}", f"+ones_f={ones_f}", "+cycles=40",
              extra=[COSIM])

    rows = [line.split() for line in (tmp_path / "ctrl_log.txt").read_text().splitlines()]
    assert len(rows) == 40
    assert all(len(row) == 6 for row in rows)
    rows = [[int(value) for value in row] for row in rows]
    times = [row[0] for row in rows]
    assert all(later - earlier == 4000 for earlier, later in zip(times, times[1:]))
    assert all(row[1] == error and row[2] == 0 for row in rows)
    assert [tuple(row[3:]) for row in rows] == expected_log(2000, 200, error, 40)


@pytest.mark.parametrize("content", [None, "", "50 2000 200 2", "50 2000 two 2 0", "50 2000 200 7 0"])
def test_cosim_rejects_bad_preset(tmp_path, content):
    if content is not None:
        (tmp_path / "pll_preset.txt").write_text(content)
    image = compile_bench("tb_cosim", tmp_path, extra=[COSIM])
    code, output = run_image(image, tmp_path)
    assert code != 0, output
    assert "FATAL" in output
    assert "PASS tb_cosim" not in output


def test_cosim_under_ngspice(tmp_path):
    image = tmp_path / "pll_cosim.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(COSIM), *map(str, RTL)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "pll_preset.txt").write_text("50 2000 200 2 0\n")

    outputs = ([f"band{i}" for i in range(6, -1, -1)] + [f"fine{i}" for i in range(62, -1, -1)]
               + ["div_m2", "div_m1", "div_m0", "ta_en"])
    therm_c = ["lo"] * 3 + ["hi"] * 5
    therm_f = ["lo"] * 5 + ["hi"] * 5
    probes = ["band6", "band5", "band4", "band3", "band2", "band1", "band0", "div_m2", "div_m1",
              "div_m0", "ta_en", "fine30", "fine31"]
    measures = "\n".join(f"meas tran {name}_early find v(v_{name}) at=5n\n"
                         f"meas tran {name}_late find v(v_{name}) at=69n" for name in probes)
    deck = f"""pll_cosim under d_cosim
.model bridge adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model levels dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.model logic d_cosim simulation="ivlng" sim_args=["pll_cosim.vvp"]
vref aref 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vfb afb 0 pulse(0 0.7 1.04n 20p 20p 1.98n 4n)
vrst arst 0 pwl(0 0 10n 0 10.02n 0.7)
vhi ahi 0 0.7
vlo alo 0 0
abridge [aref afb arst ahi alo] [ref fb rst hi lo] bridge
alogic [ref fb rst {' '.join(therm_c)} {' '.join(therm_f)}] [{' '.join(outputs)}] logic
alevels [{' '.join(probes)}] [{' '.join('v_' + name for name in probes)}] levels
.control
tran 10p 70n
{measures}
quit
.endc
.end
"""
    (tmp_path / "cosim.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "cosim.cir"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"unable to open|mismatched|error", log, re.IGNORECASE), log

    values = {name: float(value) for name, value in
              re.findall(r"^(\w+_(?:early|late))\s*=\s*(\S+)", log, re.MULTILINE)}
    assert len(values) == 2 * len(probes), log
    band = [int(values[f"band{i}_late"] > 0.5) for i in range(6, -1, -1)]
    assert band == [0, 1, 1, 0, 0, 1, 0]
    assert [values[f"{name}_late"] > 0.5 for name in ("div_m2", "div_m1", "div_m0", "ta_en")] \
        == [False, True, False, True]
    # preset code 31 before handover, about 33 after 14 updates with D = 8
    assert values["fine30_early"] > 0.5 and values["fine31_early"] < 0.5
    assert values["fine31_late"] > 0.5

    rows = [[int(value) for value in line.split()]
            for line in (tmp_path / "ctrl_log.txt").read_text().splitlines()]
    assert len(rows) == 15
    assert [tuple(row[3:]) for row in rows] == expected_log(2000, 200, 8, 15)
