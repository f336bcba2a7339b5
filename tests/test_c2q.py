"""Clock-to-Q bench measures on known edges."""

import pytest

import deckrun

DECK = "benches/c2q.sp"
EDGES = ("q1_rise_ps", "q1_fall_ps", "q2_rise_ps", "q2_fall_ps")


# Each case has its worst edge in a different place
@pytest.mark.parametrize("case, delays", [
    ("c2q_comparator.cir", (430, 350, 320, 410)),
    ("c2q_edges.cir", (325, 445, 280, 390)),
    ("c2q_q2_rise_worst.cir", (325, 290, 470, 390)),
    ("c2q_q2_fall_worst.cir", (325, 290, 390, 470)),
])
def test_edges_and_worst(case, delays, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    assert result.returncode == 0, result.output
    for name, delay in zip(EDGES, delays):
        print(f"c2q: {case} {name} = {result.figures[name]} (known {delay})")
        assert result.figures[name] == pytest.approx(delay, abs=0.5)
    assert result.figures["c2q_ps"] == pytest.approx(max(delays), abs=0.5)


@pytest.mark.parametrize("case, part", [
    ("c2q_missing_edge.cir", "q2_fall_s"),
    ("c2q_late_edge.cir", "q1_rise_s"),
    ("c2q_stopped.cir", "q2_fall_s"),
])
def test_bad_edge_fails(case, part, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    print(f"c2q: {case} exits with {result.returncode}")
    assert result.returncode != 0
    assert f"{part} has no edge within half a period" in result.output
    assert "c2q_ps" not in result.figures
