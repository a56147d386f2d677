import numpy as np
import pytest

from benches import ta_bench

PAIR = """* two inverters in a subcircuit, with an include and a continuation line
.include inverter.sp

.subckt pair vdd vss in out
Xleft vdd vss in left_mid inverter
Xright vdd vss left_mid
+ out inverter
Nbig vss out vss vss nmos_rvt l=20n nfin=8  $ load
Cw_out out vss {wire_ff*cscale*1e-15}
.ends pair
"""

INVERTER = """.subckt inverter vdd vss in out
Np1 out in vdd vdd pmos_rvt l=20n nfin=2  $ pull-up
Nn1 out in vss vss nmos_rvt l=20n nfin=1  $ pull-down
Cw_mid out vss {wire_ff*cscale*1e-15}
.ends inverter
"""


def line(residues, slope, offset=20e-12):
    residues = np.asarray(residues, dtype=float)
    return residues, slope * residues + offset


# GAIN ERROR

def test_gain_of_eight_reads_zero():
    residues, gaps = line([0.5e-12, 2e-12, 4e-12, 7e-12, 10e-12], 8.0)
    error, slopes = ta_bench.gain_error([residues], [gaps])
    assert error == pytest.approx(0.0, abs=1e-9)
    assert slopes == pytest.approx(np.full(4, 8.0))


def test_gain_of_four_reads_fifty_percent():
    residues, gaps = line([0.5e-12, 2e-12, 4e-12], 4.0)
    error, _ = ta_bench.gain_error([residues], [gaps])
    assert error == pytest.approx(50.0)


def test_gain_of_sixteen_reads_hundred_percent():
    residues, gaps = line([0.5e-12, 2e-12, 4e-12], 16.0)
    error, _ = ta_bench.gain_error([residues], [gaps])
    assert error == pytest.approx(100.0)


def test_local_slope_not_the_fit():
    residues = np.array([0.0, 2e-12, 4e-12, 6e-12])
    gaps = np.array([0.0, 16e-12, 34e-12, 48e-12])    # slopes 8, 9, 7
    error, slopes = ta_bench.gain_error([residues], [gaps])
    assert slopes == pytest.approx([8.0, 9.0, 7.0])
    assert error == pytest.approx(12.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_seed_is_picked_in_either_order(order):
    mild = line([1e-12, 3e-12, 5e-12], 8.4)     # 5%
    severe = line([1e-12, 3e-12, 5e-12], 7.2)   # 10%
    seeds = [mild, severe]
    residues = [seeds[index][0] for index in order]
    gaps = [seeds[index][1] for index in order]
    error, slopes = ta_bench.gain_error(residues, gaps)
    assert error == pytest.approx(10.0)
    assert slopes.min() == pytest.approx(7.2)
    assert slopes.max() == pytest.approx(8.4)


def test_worst_step_within_a_seed_in_either_order():
    residues = np.array([0.0, 1e-12, 2e-12])
    for steps in ([8.8, 7.6], [7.6, 8.8]):
        gaps = np.concatenate([[0.0], np.cumsum(np.array(steps) * 1e-12)])
        error, _ = ta_bench.gain_error([residues], [gaps])
        assert error == pytest.approx(10.0)


def test_offset_is_input_referred_and_signed():
    residues, gaps = line([1e-12, 5e-12, 9e-12], 8.0, offset=16e-12)
    assert ta_bench.input_offset([residues], [gaps]) == pytest.approx(2e-12)
    residues, gaps = line([1e-12, 5e-12, 9e-12], 8.0, offset=-8e-12)
    assert ta_bench.input_offset([residues], [gaps]) == pytest.approx(-1e-12)


@pytest.mark.parametrize("residues, gaps", [
    ([], []),
    ([[]], [[]]),
    ([[1e-12]], [[8e-12]]),
    ([[1e-12, 2e-12]], [[8e-12]]),
    ([[1e-12, 2e-12]], [[8e-12, np.nan]]),
    ([[2e-12, 1e-12]], [[16e-12, 8e-12]]),
    ([[1e-12, 1e-12]], [[8e-12, 8e-12]]),
    ([[1e-12, 2e-12]], [[8e-12, 16e-12], [8e-12, 16e-12]]),
])
def test_empty_or_garbled_input_fails(residues, gaps):
    with pytest.raises(ta_bench.BenchError):
        ta_bench.gain_error(residues, gaps)


def test_seed_transfers_are_in_picoseconds_per_seed():
    def run(slope):
        return [{"residue": residue * 1e-12, "gap": slope * residue * 1e-12, "stop": 0.5e-9}
                for residue in (1.0, 2.0, 3.0)], 40e-12, 320e-12

    results = {"ta_nominal": run(8.0), "ta_seed1": run(6.0), "ta_seed2": run(10.0)}
    summary = ta_bench.summarize(results, [1, 2], 9e-12, 0.0)
    assert summary["seed_transfers"][0] == (pytest.approx([1.0, 2.0, 3.0]), pytest.approx([6.0, 12.0, 18.0]))
    assert summary["seed_transfers"][1][1] == pytest.approx([10.0, 20.0, 30.0])


@pytest.mark.parametrize("steps", [(8.8, 7.2), (7.2, 8.8)])
def test_nominal_local_gain_extremes_in_either_order(steps):
    def run(gaps):
        return [{"residue": residue * 1e-12, "gap": gap * 1e-12, "stop": 0.5e-9}
                for residue, gap in zip((1.0, 2.0, 3.0), gaps)], 40e-12, 320e-12

    nominal = run([8.0, 8.0 + steps[0], 8.0 + steps[0] + steps[1]])
    results = {"ta_nominal": nominal, "ta_seed1": run([8.0, 16.0, 24.0])}
    summary = ta_bench.summarize(results, [1], 9e-12, 0.0)
    assert summary["nominal_gain_min"] == pytest.approx(7.2)
    assert summary["nominal_gain_max"] == pytest.approx(8.8)
    assert summary["nominal_slopes"] == pytest.approx(list(steps))


def test_offset_of_nothing_fails():
    with pytest.raises(ta_bench.BenchError):
        ta_bench.input_offset([], [])


# MISMATCH GENERATOR

@pytest.fixture
def cells(tmp_path):
    (tmp_path / "inverter.sp").write_text(INVERTER)
    (tmp_path / "pair.sp").write_text(PAIR)
    return ta_bench.read_subcircuits(tmp_path / "pair.sp")


def copy(cells, seed):
    return ta_bench.mismatched_copy(cells, "pair", "pair_copy", np.random.default_rng(seed))


def shifts(text):
    values = {}
    for text_line in text.splitlines():
        words = text_line.split()
        if words and words[0].startswith("N"):
            found = [word for word in words if word.startswith("delvtrand=")]
            assert len(found) == 1, text_line
            values[words[0]] = float(found[0].split("=")[1])
    return values


def test_flat_copy_names_and_nodes(cells):
    text = copy(cells, 1)
    assert text.splitlines()[0] == ".subckt pair_copy vdd vss in out"
    assert text.splitlines()[-1] == ".ends pair_copy"
    assert "Nleft_p1 left_mid in vdd vdd pmos_rvt" in text
    assert "Nright_n1 out left_mid vss vss nmos_rvt" in text
    assert "Cleft_w_mid left_mid vss" in text
    assert "Cw_out out vss" in text


def test_every_transistor_gets_one_shift(cells):
    text = copy(cells, 3)
    values = shifts(text)
    assert sorted(values) == ["Nbig", "Nleft_n1", "Nleft_p1", "Nright_n1", "Nright_p1"]
    for text_line in text.splitlines():
        if text_line.startswith(("C", "R")):
            assert "delvtrand" not in text_line


def test_fixed_seed_gives_the_same_values(cells):
    assert shifts(copy(cells, 5)) == shifts(copy(cells, 5))
    assert shifts(copy(cells, 5)) != shifts(copy(cells, 6))


def test_sigma_scales_as_one_over_root_fins():
    devices = [f"Nd{index} a b c d nmos_rvt l=20n nfin={fin}" for index in range(4000) for fin in (1, 4)]
    lines = ta_bench.mismatch_lines(devices, np.random.default_rng(7))
    values = {1: [], 4: []}
    for text_line in lines:
        fin = int(text_line.split("nfin=")[1].split()[0])
        values[fin].append(float(text_line.split("delvtrand=")[1]))
    assert np.std(values[1]) == pytest.approx(0.025, rel=0.05)
    assert np.std(values[4]) == pytest.approx(0.0125, rel=0.05)
    assert abs(np.mean(values[1])) < 0.025 * 4 / np.sqrt(4000)


def test_device_without_fins_fails():
    with pytest.raises(ta_bench.BenchError):
        ta_bench.mismatch_lines(["Nx a b c d nmos_rvt l=20n"], np.random.default_rng(1))


def test_second_shift_on_one_device_fails():
    with pytest.raises(ta_bench.BenchError):
        ta_bench.mismatch_lines(["Nx a b c d nmos_rvt l=20n nfin=2 delvtrand=0.01"],
                                np.random.default_rng(1))


def test_unknown_subcircuit_fails(cells):
    with pytest.raises(ta_bench.BenchError):
        ta_bench.flatten(cells, "nokit_cell")


def test_garbled_netlist_fails(tmp_path):
    broken = tmp_path / "broken.sp"
    broken.write_text(".subckt pair vdd vss in out\nXleft vdd vss in inverter\n.ends pair\n")
    with pytest.raises(ta_bench.BenchError):
        ta_bench.flatten(ta_bench.read_subcircuits(broken), "pair")
    unended = tmp_path / "unended.sp"
    unended.write_text(".subckt pair vdd vss in out\nNp1 out in vdd vdd pmos_rvt l=20n nfin=1\n")
    with pytest.raises(ta_bench.BenchError):
        ta_bench.read_subcircuits(unended)
    missing = tmp_path / "missing.sp"
    missing.write_text(".include nothing_here.sp\n")
    with pytest.raises(ta_bench.BenchError):
        ta_bench.read_subcircuits(missing)


# RING PERIODS FROM A SYNTHETIC RUN

def square(time, edges, start_high=False):
    """0/1 wave that toggles at each edge time."""
    level = np.full(time.shape, 1.0 if start_high else 0.0)
    for edge in edges:
        level = np.where(time >= edge, 1.0 - level, level)
    return level


def synthetic_run(path, slow_edges):
    """One conversion: ring A runs fast (40 ps) before res_b, then the switch settles at 600 ps and
    the ring nodes make the given edges (ps after 0) before the capture."""
    ps = 1e-12
    time = np.arange(0, 1600) * ps
    waves = {
        "res_a": square(time, [300 * ps]), "res_b": square(time, [450 * ps]),
        "amp_a": square(time, [1000 * ps]), "amp_b": square(time, [1050 * ps]),
        "xta.n1a": square(time, [(310 + 20 * k) * ps for k in range(6)] + [edge * ps for edge in slow_edges]),
        "xta.n2a": square(time, [edge * ps for edge in slow_edges]),
        "xta.n1b": np.zeros_like(time), "xta.n2b": np.zeros_like(time), "xta.sn": np.zeros_like(time),
        "xta.swn": square(time, [600 * ps]), "xta.arm": square(time, [900 * ps]),
        "xta.go_a": square(time, [305 * ps, 1100 * ps]), "xta.go_b": square(time, [455 * ps, 1110 * ps]),
    }
    names = [probe[2:-1] for probe in ta_bench.PROBES]
    rows = np.column_stack([time] + [waves[name] for name in names])
    header = "time " + " ".join(ta_bench.PROBES)
    np.savetxt(path, rows, header=header, comments="")


def test_slow_period_from_like_edges(tmp_path):
    synthetic_run(tmp_path / "run.dat", [650, 750, 850, 950])
    _, fast, slow = ta_bench.read_run(tmp_path, "run", 1.0, [0.0])
    assert fast == pytest.approx(40e-12, abs=1e-12)
    assert slow == pytest.approx(200e-12, abs=2e-12)


def test_slow_period_from_opposite_edges_when_the_rings_stop_early(tmp_path):
    synthetic_run(tmp_path / "run.dat", [650, 780])
    _, _, slow = ta_bench.read_run(tmp_path, "run", 1.0, [0.0])
    assert slow == pytest.approx(260e-12, abs=2e-12)


def test_no_ring_edge_after_the_switch_fails(tmp_path):
    synthetic_run(tmp_path / "run.dat", [650])
    with pytest.raises(ta_bench.BenchError, match="no two ring edges"):
        ta_bench.read_run(tmp_path, "run", 1.0, [0.0])


# LOAD

LINE = """.subckt line vdd vss start stop q0 q1
Xa1 vdd vss start a1 inverter
Xa2 vdd vss a1 a2 inverter
Xa3 vdd vss a2 a3 inverter
Xa4 vdd vss a3 t0 inverter
Xs1 vdd vss stop s1 inverter
Xs2 vdd vss s1 s2 inverter
Xs3 vdd vss s2 s3 inverter
Xs4 vdd vss s3 sclk inverter
Ndummy vdd a3 vdd vdd pmos_rvt l=20n nfin=6  $ gate load on a3
Xb1 vdd vss t0 q0 inverter
Nlatch q1 sclk held vss nmos_rvt l=20n nfin=2  $ clocked device, not a rail inverter
Nheld held q0 vss vss nmos_rvt l=20n nfin=2
Cw_a1 a1 vss {wire_ff*cscale*1e-15}
Cw_held held vss {wire_ff*cscale*1e-15}
.ends line
"""


@pytest.fixture
def line_cells(tmp_path):
    (tmp_path / "inverter.sp").write_text(INVERTER)
    (tmp_path / "line.sp").write_text(".include inverter.sp\n" + LINE)
    return ta_bench.read_subcircuits(tmp_path / "line.sp")


def test_load_keeps_both_tapers_and_their_dummies(line_cells):
    kept = ta_bench.taper_devices(ta_bench.flatten(line_cells, "line"))
    names = {item.split()[0].lower() for item in kept}
    # eight inverters of two devices and a wire each, the dummy and the wire on a1
    assert {f"n{side}{stage}_{device}" for side in "as" for stage in range(1, 5) for device in ("p1", "n1")} <= names
    assert "ndummy" in names and "cw_a1" in names
    assert not names & {"nb1_p1", "nb1_n1", "nlatch", "nheld", "cw_held"}
    assert len(kept) == 8 * 3 + 2


def test_load_copy_has_rails_and_inputs_only(line_cells):
    text = ta_bench.load_copy(line_cells, "line", "line_input")
    assert text.splitlines()[0] == ".subckt line_input vdd vss start stop"
    assert text.rstrip().endswith(".ends line_input")


def test_mismatched_load_shifts_every_kept_transistor(line_cells):
    text = ta_bench.load_copy(line_cells, "line", "line_input", np.random.default_rng(3))
    transistors = [item for item in text.splitlines() if item.startswith("N")]
    assert len(transistors) == 17
    assert all("delvtrand=" in item for item in transistors)


def test_taper_shorter_than_its_stages_fails(line_cells):
    # past t0 the chain runs on through the buffer and the held device, then ends
    with pytest.raises(ta_bench.BenchError):
        ta_bench.taper_devices(ta_bench.flatten(line_cells, "line"), stages=8)


def test_nominal_gain_lines_give_each_step_and_the_extremes():
    result = {"nominal": [(1.0, 8.0), (2.0, 16.8), (3.0, 24.0)], "nominal_slopes": [8.8, 7.2],
              "nominal_gain_min": 7.2, "nominal_gain_max": 8.8}
    lines = ta_bench.nominal_gain_lines(result)
    assert lines[0] == "# nominal local gain  8.800 from   1.00 to   2.00 ps"
    assert lines[1] == "# nominal local gain  7.200 from   2.00 to   3.00 ps"
    assert lines[2:] == ["ta_gain_nominal_min = 7.200", "ta_gain_nominal_max = 8.800"]
