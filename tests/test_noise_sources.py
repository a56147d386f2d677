import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import noise_sources as ns, spice  # noqa: E402
from benches import measure  # noqa: E402
from model import oscillator_noise as osc  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 200e-12


# KICKS

def pwl_points(text):
    values = [float(item) for item in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_kick_pulses_carry_their_charge():
    times, charges = [1e-9, 2e-9], [1.5e-15, 0.75e-15]
    time_s, current = pwl_points(ns.kick_pwl(times, charges))
    assert np.all(np.diff(time_s) > 0)
    for centre, charge in zip(times, charges):
        inside = (time_s >= centre - 2e-12) & (time_s <= centre + 2e-12)
        assert np.trapezoid(current[inside], time_s[inside]) == pytest.approx(charge, rel=1e-4)


def test_kick_plan_spreads_phases_and_repeats_two_at_half_charge():
    times, charges, phases = ns.kick_plan(0.0, PERIOD)
    count = ns.KICK_PHASES
    assert sorted(np.round(phases[:count] * count - 0.5).astype(int)) == list(range(count))
    assert list(charges[count:]) == [ns.KICK_CHARGE_C, ns.KICK_CHARGE_C / 2] * 2
    assert list(phases[count:]) == [0.9, 0.9, 0.4, 0.4]
    assert np.all(np.diff(times) > ns.KICK_SPACING * PERIOD * 0.9)


# EDGE FIT

def ring_edges(kicks, shifts, cycles=120, ringing_s=40e-15):
    """Six kinds of edges of a ring whose period settles slowly, with a step per kick and a
    decaying disturbance in the first period after each kick."""
    count = np.arange(cycles)
    base = count * PERIOD + 3e-15 * 20 * (1 - np.exp(-count / 20)) * count
    sets = []
    for kind in range(6):
        edges = base + kind * PERIOD / 6 + 11e-12
        for kick, shift in zip(kicks, shifts):
            since = edges - kick
            edges = edges + np.where(since > 0, shift + ringing_s * np.exp(-since / (0.3 * PERIOD)), 0.0)
        sets.append(edges)
    return sets


def test_edge_fit_finds_known_steps():
    kicks = 5e-9 + np.arange(25) * 3.23 * PERIOD
    shifts = 600e-15 * np.sin(np.arange(25))
    found, residual = ns.kick_shifts(ring_edges(kicks, shifts), PERIOD, kicks, 1.5 * PERIOD)
    assert found == pytest.approx(shifts, abs=3e-15)
    assert residual < 3e-15


def test_edge_fit_sign_and_scale():
    kicks = 5e-9 + np.arange(6) * 3.2 * PERIOD
    shifts = np.array([300e-15, -300e-15, 150e-15, 0.0, -600e-15, 50e-15])
    found, _ = ns.kick_shifts(ring_edges(kicks, shifts), PERIOD, kicks, 1.5 * PERIOD)
    assert found == pytest.approx(shifts, abs=3e-15)


def test_edge_fit_inputs_that_must_fail():
    kicks = 5e-9 + np.arange(6) * 3.2 * PERIOD
    edges = ring_edges(kicks, np.zeros(6))
    with pytest.raises(spice.BenchError):
        ns.kick_shifts(edges, PERIOD, [5e-9, 5.1e-9], 1.5 * PERIOD)
    with pytest.raises(spice.BenchError):
        ns.kick_shifts([], PERIOD, kicks, 1.5 * PERIOD)
    garbled = [edge.copy() for edge in edges]
    garbled[2][7] = float("nan")
    with pytest.raises(spice.BenchError):
        ns.kick_shifts(garbled, PERIOD, kicks, 1.5 * PERIOD)
    with pytest.raises(spice.BenchError):
        ns.kick_shifts([edge[:40] for edge in edges], PERIOD, kicks, 1.5 * PERIOD)
    with pytest.raises(spice.BenchError):
        ns.kick_shifts(edges, float("nan"), kicks, 1.5 * PERIOD)


# DEVICE NOISE

def test_spectrum_split_into_white_and_flicker():
    frequency = np.logspace(3, 11, 41)
    power = 1e-22 + 1e-17 / frequency
    white, flicker = ns.split_spectrum(frequency, power)
    assert white == pytest.approx(1e-22, rel=0.01)
    assert flicker == pytest.approx(1e-17, rel=0.01)
    white, flicker = ns.split_spectrum(frequency, np.full(41, 1e-22))
    assert (white, flicker) == (pytest.approx(1e-22), 0.0)


def test_spectrum_that_must_fail():
    with pytest.raises(spice.BenchError):
        ns.split_spectrum(np.logspace(6, 8, 9), np.full(9, 1e-22))
    with pytest.raises(measure.MeasureError):
        ns.read_spectrum(CASES / "noise_spectrum_garbled.txt")
    with pytest.raises(measure.MeasureError):
        ns.read_spectrum(CASES / "noise_spectrum_nokit.txt")


def test_stage_is_split_into_its_halves():
    text, gate = ns.stage_netlist(CASES / "noise_ring_stage.sp", "ring_a")
    lines = {line.split()[0]: line.split() for line in text.splitlines()}
    assert gate == "ring_c"
    assert set(lines) == {"Nphead1_a", "Npring1_a", "Nnring1_a", "Nnfoot1_a", "Cw_phead_a", "Cw_nfoot_a"}
    assert lines["Npring1_a"][1:5] == ["out_p", "in", "phead_a", "vdd"]
    assert lines["Nnring1_a"][1:5] == ["out_n", "in", "nfoot_a", "0"]
    assert lines["Nnfoot1_a"][1:5] == ["nfoot_a", "vdd", "0", "0"]
    assert lines["Cw_phead_a"][1:3] == ["phead_a", "0"]


def test_stage_extraction_that_must_fail():
    with pytest.raises(spice.BenchError):
        ns.stage_netlist(CASES / "noise_ring_pullup_only.sp", "ring_a")
    with pytest.raises(spice.BenchError):
        ns.stage_netlist(CASES / "noise_ring_stage.sp", "ring_x")
    with pytest.raises(spice.BenchError):
        ns.subckt_lines(CASES / "noise_ring_stage.sp", "divider")


# EDGE NOISE

def test_edge_jitter_is_noise_over_slew_in_power():
    assert ns.edge_jitter([7e-3], [7e10]) == pytest.approx(100e-15)
    assert ns.edge_jitter([7e-3, 7e-3], [7e10, 7e10]) == pytest.approx(100e-15 * math.sqrt(2))
    assert ns.edge_jitter([3e-3, 4e-3], [1e10, 1e10]) == pytest.approx(500e-15)


@pytest.mark.parametrize("noise, slews", [([1e-3], [0.0]), ([1e-3], [1e10, 1e10]), ([], []),
                                          ([-1e-3], [1e10]), ([float("nan")], [1e10])])
def test_edge_jitter_inputs_that_must_fail(noise, slews):
    with pytest.raises(spice.BenchError):
        ns.edge_jitter(noise, slews)


def test_slew_of_a_known_ramp():
    time_s = np.arange(0, 100e-12, 1e-12)
    falling = 0.7 - 0.7 * np.clip((time_s - 40e-12) / 20e-12, 0, 1)
    assert ns.slew_at(time_s, falling, 0.35, False, 0.0) == pytest.approx(0.7 / 20e-12, rel=1e-6)
    with pytest.raises(spice.BenchError):
        ns.slew_at(time_s, falling, 0.35, True, 0.0)
    with pytest.raises(spice.BenchError):
        ns.slew_at(time_s, falling, 0.35, False, 60e-12)


def test_switching_level_from_a_sweep(tmp_path):
    sweep = np.linspace(0, 0.7, 351)
    output = 0.7 / (1 + np.exp((sweep - 0.31) / 0.01))
    path = tmp_path / "sweep.txt"
    path.write_text(" v-sweep v(out)\n" + "".join(f"{a:.6e} {b:.6e}\n" for a, b in zip(sweep, output)))
    assert ns.switching_level(path, "out", 0.7) == pytest.approx(0.31, abs=1e-4)
    path.write_text(" v-sweep v(out)\n" + "".join(f"{a:.6e} {0.1:.6e}\n" for a in sweep))
    with pytest.raises(spice.BenchError):
        ns.switching_level(path, "out", 0.7)


def test_integrated_noise_of_a_flat_spectrum(tmp_path):
    frequency = np.logspace(6, 11, 101)
    path = tmp_path / "spectrum.txt"
    path.write_text(" frequency onoise_spectrum\n" + "".join(f"{f:.8e} {1e-9:.6e}\n" for f in frequency))
    assert ns.integrated_noise(path) == pytest.approx(1e-9 * math.sqrt(1e11 - 1e6), rel=1e-6)
    path.write_text(" frequency onoise_spectrum\n" + "".join(f"{f:.8e} {1e-9:.6e}\n" for f in frequency[:50]))
    with pytest.raises(spice.BenchError):
        ns.integrated_noise(path)


# KIT FLICKER PARAMETERS

def test_card_flicker_parameters():
    assert ns.card_has_flicker(CASES / "noise_header_plain.spice") == 0
    assert ns.card_has_flicker(CASES / "noise_header_flicker.spice") == 1
    with pytest.raises(spice.BenchError):
        ns.card_has_flicker(CASES / "noise_header_missing.spice")


# DCO FIGURES

def test_dco_figures_from_a_sine_isf():
    phases = (np.arange(30) + 0.5) / 30
    q_max = 1e-13
    charges = np.full(34, ns.KICK_CHARGE_C)
    charges[[31, 33]] /= 2
    all_phases = np.concatenate([phases, [0.26, 0.2601, 0.76, 0.7601]])
    gamma = np.sin(2 * np.pi * all_phases) + 0.1
    shifts = -gamma * charges / q_max * PERIOD / (2 * np.pi)
    bias = np.arange(48) / 48
    isf = {"cycle": {"period_s": PERIOD, "q_max": q_max, "bias_phases": bias},
           "shifts_s": shifts, "charges": charges, "phases": all_phases}
    stage = {"white": {"p": np.full(48, 0.5e-22), "n": np.full(48, 0.5e-22)},
             "flicker": {"p": np.full(48, 1e-17), "n": np.zeros(48)}}
    figures = ns.dco_figures(isf, stage)
    assert figures["dco_frequency_hz"] == pytest.approx(5e9)
    assert figures["isf_kicks"] == 32
    assert figures["isf_dc"] == pytest.approx(0.1, abs=1e-3)
    assert figures["isf_rms"] == pytest.approx(math.sqrt(0.5 + 0.01), rel=0.01)
    assert figures["isf_linearity_error"] < 0.01
    h2 = 3 * 1e-22 * (0.5 + 0.01) / (q_max * 2 * np.pi) ** 2
    h3 = 3 * 0.01 * 1e-17 / (q_max * 2 * np.pi) ** 2
    assert figures["dco_h2_rad2hz"] == pytest.approx(h2, rel=0.01)
    assert figures["dco_h3_rad2hz2"] == pytest.approx(h3, rel=0.01)
    assert figures["dco_l_1mhz_dbc"] == pytest.approx(osc.phase_noise_dbc(h2, h3, 1e6), abs=0.05)


def test_dco_figures_catch_a_nonlinear_half_kick():
    phases = np.concatenate([(np.arange(30) + 0.5) / 30, [0.0, 0.0001, 0.5, 0.5001]])
    charges = np.full(34, ns.KICK_CHARGE_C)
    charges[[31, 33]] /= 2
    gamma = np.cos(2 * np.pi * phases)
    gamma[31] *= 1.2
    shifts = -gamma * charges / 1e-13 * PERIOD / (2 * np.pi)
    isf = {"cycle": {"period_s": PERIOD, "q_max": 1e-13, "bias_phases": np.arange(8) / 8},
           "shifts_s": shifts, "charges": charges, "phases": phases}
    stage = {"white": {"p": np.full(8, 1e-22), "n": np.full(8, 1e-22)},
             "flicker": {"p": np.zeros(8), "n": np.zeros(8)}}
    assert ns.dco_figures(isf, stage)["isf_linearity_error"] == pytest.approx(0.2, abs=0.01)


# TDC COPIES

def lines_by_name(text):
    return {line.split()[0]: line.split() for line in text.splitlines()}


def test_tdc_copies_hold_each_stage_with_its_loads():
    netlist = CASES / "noise_coarse_line.sp"
    tap = lines_by_name(ns.tdc_copy(netlist, "t1"))
    assert set(tap) == {"Xb1", "Xb2", "Nap1_Xa1", "Nan2_Xa1"}
    assert tap["Xb2"][1:6] == ["vdd", "0", "t1", "m2", "t2"]
    assert tap["Nap1_Xa1"][1:5] == ["vdd", "t1", "vdd", "vdd"]
    assert tap["Nan2_Xa1"][1:5] == ["0", "t1", "0", "0"]
    assert set(lines_by_name(ns.tdc_copy(netlist, "m2"))) == {"Xb2"}
    assert set(lines_by_name(ns.tdc_copy(netlist, "sx1"))) == {"Nsi1", "Nsi2", "Nsi3", "Nsi4"}
    clock = lines_by_name(ns.tdc_copy(netlist, "sclk"))
    assert set(clock) == {"Nsi7", "Nsi8", "Cw_sclk", "Nbp1_Xa1", "Xs1"}
    assert clock["Nsi8"][1:5] == ["sclk", "sm", "0", "0"]
    assert clock["Nbp1_Xa1"][1:5] == ["vdd", "sclk", "vdd", "vdd"]
    assert lines_by_name(ns.tdc_copy(netlist, "sm"))["Nlp2_Xa1"][1:5] == ["vdd", "sm", "vdd", "vdd"]


def test_tdc_copies_that_must_fail():
    with pytest.raises(spice.BenchError):
        ns.tdc_copy(CASES / "noise_coarse_line.sp", "t9")
    with pytest.raises(spice.BenchError):
        ns.tdc_copy(CASES / "noise_ring_stage.sp", "t1")


def test_flat_spectrum_is_flagged():
    assert ns.flat(np.full(41, 1.65e-17))
    frequency = np.logspace(3, 11, 41)
    assert not ns.flat(1e-22 * (1 + (frequency / 3e11) ** 2))
    assert not ns.flat(1e-22 + 1e-17 / frequency)


# FLAT SPECTRA

def sloped(level):
    return level * (1 + 1e3 / np.logspace(3, 11, 9))


def test_a_flat_spectrum_takes_the_mean_of_its_neighbours_across_the_cycle_end():
    spectra = {(side, index): sloped(1e-22 * (index + 1)) for side in "pn" for index in range(48)}
    spectra[("p", 47)] = np.full(9, 1.65e-17)
    assert ns.replace_flat(spectra, 48) == [("p", 47)]
    assert np.allclose(spectra[("p", 47)], (sloped(47e-22) + sloped(1e-22)) / 2)
    assert np.allclose(spectra[("n", 47)], sloped(48e-22))


def test_two_flat_neighbours_reach_past_each_other():
    spectra = {("p", index): sloped(1e-22 * (index + 1)) for index in range(8)}
    spectra[("p", 3)] = np.full(9, 1.65e-17)
    spectra[("p", 4)] = np.full(9, 1.65e-17)
    ns.replace_flat(spectra, 8)
    assert np.allclose(spectra[("p", 3)], (sloped(6e-22) + sloped(3e-22)) / 2)
    assert np.allclose(spectra[("p", 4)], spectra[("p", 3)])


def test_too_many_flat_spectra_fail():
    spectra = {("n", index): sloped(1e-22) for index in range(48)}
    for index in range(ns.MOST_REPLACED + 1):
        spectra[("n", index * 7)] = np.full(9, 1.65e-17)
    with pytest.raises(ns.BenchError, match="flat"):
        ns.replace_flat(spectra, 48)


def test_open_gate_is_tied_and_shared_drains_stay():
    lines = ["Nsi5 sm sx2 vdd vdd pmos_rvt l=20n nfin=12",
             "Nsi7 sclk sm vdd vdd pmos_rvt l=20n nfin=16",
             "Nsi8 sclk sm 0 0 nmos_rvt l=20n nfin=16",
             "Nfz1 frz_p sm vdd vdd pmos_rvt l=20n nfin=2",
             "Nfz3 frz sm 0 0 nmos_rvt l=20n nfin=1",
             "Cw_sm sm 0 {wire_ff*cscale*1e-15}"]
    tied = ns.tie_open_gates(lines, "sm")
    assert tied[:3] == lines[:3]
    assert tied[3] == "Nfz1 vdd sm vdd vdd pmos_rvt l=20n nfin=2"
    assert tied[4] == "Nfz3 0 sm 0 0 nmos_rvt l=20n nfin=1"
    assert tied[5] == lines[5]


# PATH STAGES SIDE BY SIDE

def test_path_stages_come_back_in_stage_order():
    import time
    from concurrent.futures import ThreadPoolExecutor

    def stage(index):
        # the first stage finishes last
        time.sleep(0.2 if index == 0 else 0.0)
        return 1e-3 * (index + 1), 0.3 + 0.01 * index, 2.0

    with ThreadPoolExecutor(max_workers=3) as pool:
        result = ns.path_noise([pool.submit(stage, index) for index in range(3)])
    assert result["noise_v"] == [1e-3, 2e-3, 3e-3]
    assert result["thresholds"] == [0.3, 0.31, 0.32]
    assert result["cpu_s"] == 6.0


def test_a_failed_path_stage_fails_the_path():
    from concurrent.futures import ThreadPoolExecutor

    def stage(index):
        if index == 1:
            raise ns.BenchError("output crosses vdd/2 3 times over the sweep")
        return 1e-3, 0.3, 1.0

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(stage, index) for index in range(3)]
        with pytest.raises(ns.BenchError, match="3 times"):
            ns.path_noise(jobs)
