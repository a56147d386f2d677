"""The model's phase-step run starts its loop on the placed edge, as the settling run's logic does.

The settling run's logic holds manual start from reset, loads the preset on the falling edge of
cycle 0 and runs from cycle 1. The model must do the same whichever side of the reference its fb
edges sit on before the step is placed, since align takes one of two branches on that.
"""

import pytest

from benches import model_bench

PRESET_CODE = 11
FITS = {"band": 113, "code_center": 9.8, "hz_per_lsb": 3.78e6, "step_s": 1.54e-12,
        "lock_s": 41.6e-12, "tau_c_s": 12.34e-12, "divider_delay_s": 59e-12}


def first_words(folder, offset_hz):
    fits = dict(FITS, f_center=5.0e9 + offset_hz)
    preset = {"band": FITS["band"], "code": PRESET_CODE, "gain": 0.5, "phase_s": 25e-12}
    model_bench.phase_step_response(folder, model_bench.loop_fit_parameters(fits), preset, cycles=6)
    log = model_bench.read_log(folder / "phase_step.log")
    after = log["time_s"] > model_bench.aligned_edge(folder, "phase_step")
    return log["word"][after][:3], log["error_ps"][after][:3]


# With align and a plain write in their place, the loop started on cycle 1 at -6 MHz and on cycle 2
# at -1 MHz, where the falling edge ahead of the placed edge had passed when align returned.
@pytest.mark.parametrize("offset_hz", [-6.0e6, -1.0e6])
def test_preset_on_cycle_0_and_the_loop_from_cycle_1(tmp_path, offset_hz):
    words, errors = first_words(tmp_path, offset_hz)
    assert errors[0] == pytest.approx(25.0, abs=0.01)
    # cycle 0 registers the preset, cycle 1 the first correction of a late fb edge (word up)
    assert words[0] == PRESET_CODE * 64
    assert words[1] > PRESET_CODE * 64 + 32


def first_errors(folder, offset_hz):
    fits = dict(FITS, f_center=5.0e9)
    preset = {"band": FITS["band"], "code": PRESET_CODE, "gain": 0.5, "phase_s": 25e-12,
              "offset_hz": offset_hz}
    return model_bench.phase_step_response(folder, model_bench.loop_fit_parameters(fits), preset,
                                           cycles=4) * 1e12


def test_oscillator_offset_moves_the_first_cycles(tmp_path):
    plain = first_errors(tmp_path / "plain", 0.0)
    fast = first_errors(tmp_path / "fast", 2.0e6)
    # cycles 0 to 2 run at the preset: 2 MHz fast takes 20 / 5.0 GHz * 2 MHz / 5.0 GHz = 1.6 ps a cycle
    assert fast[0] == pytest.approx(plain[0], abs=0.01)
    assert fast[1] - plain[1] == pytest.approx(-1.6, abs=0.05)
    assert fast[2] - plain[2] == pytest.approx(-3.2, abs=0.1)
