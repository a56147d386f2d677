import pytest

from benches import loop, spice


def test_first_edge_one_period_ahead_of_the_target():
    # target 5.076 ns, 3.997 ns at the preset and 4.049 ns at code 0
    assert loop.first_fb_edge(5.076e-9, 3.997e-9, 4.049e-9) == pytest.approx(1.079e-9, abs=1e-15)


def test_target_inside_the_first_idle_period():
    assert loop.first_fb_edge(1.0e-9, 4.0e-9, 4.2e-9) == pytest.approx(1.0e-9, abs=1e-15)


def test_first_edge_is_never_past_the_idle_period():
    # an idle period shorter than the preset period still holds the first edge
    first = loop.first_fb_edge(9.0e-9, 4.0e-9, 1.5e-9)
    assert 0 < first <= 1.5e-9
    assert first == pytest.approx(1.0e-9, abs=1e-15)


@pytest.mark.parametrize("target", [0.0, -1e-9])
def test_no_edge_before_time_zero(target):
    with pytest.raises(spice.BenchError):
        loop.first_fb_edge(target, 4.0e-9, 4.2e-9)
