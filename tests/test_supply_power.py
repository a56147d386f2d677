import numpy as np
import pytest

from benches import loop, measure

CASES = loop.ROOT / "tests" / "cases"
VDD = 0.7


# AVERAGE POWER

def test_constant_current():
    time = np.linspace(0.0, 4e-9, 401)
    power = measure.average_power(time, np.full(time.size, 2e-3), VDD, 0.0, 4e-9)
    assert power == pytest.approx(1.4e-3, rel=1e-9)


def test_ramp_reads_its_mean_and_only_the_window():
    time = np.linspace(0.0, 4e-9, 401)
    current = np.where(time <= 2e-9, time / 2e-9 * 2e-3, 1.0)
    power = measure.average_power(time, current, VDD, 0.0, 2e-9)
    assert power == pytest.approx(0.7e-3, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(5e-9, 6e-9), (2e-9, 1e-9)])
def test_empty_window_fails(start, stop):
    time = np.linspace(0.0, 4e-9, 401)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.ones(time.size), VDD, start, stop)


def test_non_finite_current_fails():
    time = np.linspace(0.0, 4e-9, 401)
    current = np.ones(time.size)
    current[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, VDD, 0.0, 4e-9)


# BLOCK POWERS

def metered_run():
    time = np.linspace(0.0, 4e-9, 401)
    meters = {"dco": np.full(time.size, 1e-3),
              "refrx": 0.2e-3 * (1 + np.sin(2 * np.pi * time / 1e-9))}
    supply = -(meters["dco"] + meters["refrx"])
    return time, supply, meters


def test_blocks_of_a_known_run():
    time, supply, meters = metered_run()
    total, powers = measure.block_powers(time, supply, meters, VDD, 0.0, 4e-9, 1e-6)
    assert total == pytest.approx(0.84e-3, rel=1e-6)
    assert powers["dco"] == pytest.approx(0.7e-3, rel=1e-9)
    assert powers["refrx"] == pytest.approx(0.14e-3, rel=1e-3)


def test_meter_turned_round_fails():
    time, supply, meters = metered_run()
    meters["refrx"] = -meters["refrx"]
    with pytest.raises(measure.MeasureError):
        measure.block_powers(time, supply, meters, VDD, 0.0, 4e-9, 1e-6)


def test_supply_turned_round_fails():
    time, supply, meters = metered_run()
    with pytest.raises(measure.MeasureError):
        measure.block_powers(time, -supply, meters, VDD, 0.0, 4e-9, 1e-6)


def test_block_off_the_meters_fails():
    time, supply, meters = metered_run()
    del meters["refrx"]
    with pytest.raises(measure.MeasureError):
        measure.block_powers(time, supply, meters, VDD, 0.0, 4e-9, 1e-6)


def test_no_meters_fails():
    time, supply, _ = metered_run()
    with pytest.raises(measure.MeasureError):
        measure.block_powers(time, supply, {}, VDD, 0.0, 4e-9, 1e-6)


def test_wave_without_meter_columns_fails():
    _, meters = loop.metered_core(loop.CORE.read_text())
    names = ["v(xcore.ref_clk)", "i(vsupply)"] + list(meters.values())
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "tx10_wave_no_meters.txt", names)


# METERED CORE

def test_every_block_of_the_core_gets_a_meter():
    core, meters = loop.metered_core(loop.CORE.read_text())
    assert list(meters) == list(loop.BLOCKS)
    assert meters["refrx"] == "i(v.xcore.xphase.vpower_refrx)"
    assert meters["fine_line"] == "i(v.xcore.xphase.vpower_fine_line)"
    assert meters["outbuf"] == "i(v.xcore.vpower_outbuf)"
    assert core.count("Vpower_") == len(loop.BLOCKS)


def test_only_the_supply_pins_change():
    original = loop.CORE.read_text()
    core, _ = loop.metered_core(original)
    lines = [line for line in core.splitlines() if not line.startswith("Vpower_")]
    restored = "\n".join(lines)
    for block in loop.BLOCKS:
        restored = restored.replace(f"vdd_{block} ", "vdd ")
    assert restored.split() == original.split()


@pytest.mark.parametrize("case", ["core_without_outbuf.sp", "core_divider_twice.sp",
                                  "core_ground_first.sp"])
def test_garbled_core_fails(case):
    with pytest.raises(loop.BenchError):
        loop.metered_core((CASES / case).read_text())
