from pathlib import Path

import pytest

from benches import logic_bench, spice

CASES = Path(__file__).resolve().parent / "cases"


def test_flops_of_the_top_block_only():
    text = (CASES / "yosys_stat_known.txt").read_text()
    assert logic_bench.count_flops(text) == 5836
    assert logic_bench.count_flops(text, top="divide") == 51


def test_report_without_cell_count_fails():
    with pytest.raises(spice.BenchError):
        logic_bench.count_flops((CASES / "yosys_stat_garbled.txt").read_text())


def test_report_without_top_fails():
    text = (CASES / "yosys_stat_known.txt").read_text()
    with pytest.raises(spice.BenchError):
        logic_bench.count_flops(text, top="band_search")
    with pytest.raises(spice.BenchError):
        logic_bench.count_flops("")
