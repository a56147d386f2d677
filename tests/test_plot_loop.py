import json
import shutil
import subprocess
import sys

import pytest

from benches import loop

SCRIPT = loop.ROOT / "doc" / "plots" / "plot_loop.py"
CASE = loop.ROOT / "tests" / "cases" / "lock_response"


def plot(run, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), str(output)],
                          capture_output=True, text=True)


def test_plot_of_a_known_run(tmp_path):
    result = plot(CASE, tmp_path / "lock.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "lock.png").stat().st_size > 10000


@pytest.mark.parametrize("change", ["missing key", "missing fine step", "short model", "garbled"])
def test_plot_fails_on_a_bad_run(tmp_path, change):
    shutil.copytree(CASE, tmp_path / "run")
    path = tmp_path / "run" / "lock_response.json"
    if change == "garbled":
        path.write_text(path.read_text()[:-40])
    else:
        data = json.loads(path.read_text())
        if change == "missing key":
            del data["tx10_phase_ps"]
        elif change == "missing fine step":
            del data["fine_step_ps"]
        else:
            data["model_phase_ps"] = data["model_phase_ps"][:-1]
        path.write_text(json.dumps(data))
    result = plot(tmp_path / "run", tmp_path / "lock.png")
    assert result.returncode != 0
    assert not (tmp_path / "lock.png").exists()


def test_plot_fails_without_a_run(tmp_path):
    assert plot(tmp_path, tmp_path / "lock.png").returncode != 0
