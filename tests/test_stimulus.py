"""PRBS7 stimulus."""

from pathlib import Path

import pytest

from ulurx import stimulus

ROOT = Path(__file__).resolve().parent.parent


def test_prbs7_is_maximal_length():
    bits = stimulus.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert "0" * 7 not in "".join(map(str, bits))
    assert bits[:14] == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]


def test_zero_seed_is_refused():
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed=0)


def test_edges_start_on_unit_interval_boundaries():
    points = stimulus.pwl_points([0, 1, 1, 0], 800, skew_ps=0.0)
    assert points == [(0.0, 0.0), (1250.0, 0.0), (1350.0, 0.4), (3750.0, 0.4), (3850.0, 0.0)]
    points = stimulus.pwl_points([1, 0], 1200)
    assert points[1][0] == pytest.approx(834.333, abs=1e-3)


@pytest.mark.parametrize("rate", sorted(stimulus.STREAMS))
def test_committed_includes_match_the_generator(rate):
    committed = stimulus.include_path(ROOT / "benches", rate).read_text()
    assert committed == stimulus.include_text(rate, stimulus.STREAMS[rate])
