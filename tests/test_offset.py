"""Offset bench measures on a stand-in latch."""

import pytest

import deckrun

DECK = "benches/offset.sp"

# Five halvings of the 80 mV search range leave 2.5 mV, and each threshold is
# the middle of its last bracket.
RESOLUTION_MV = 80 / 2**5 / 2


@pytest.mark.parametrize("case, rise, fall, hysteresis", [
    ("offset_split.cir", 12.3, -7.4, 0),
    ("offset_swapped.cir", -12.3, 7.4, 0),
    ("offset_hysteresis.cir", 4.2, -3.3, 6.4),
    ("offset_hysteresis_q2.cir", 4.2, -3.3, 6.4),
    ("offset_drift.cir", 6.2, -4.1, 3.0),
    ("offset_kick.cir", 5.4, -3.1, 0),
])
def test_offsets_and_hysteresis(case, rise, fall, hysteresis, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    assert result.returncode == 0, result.output
    figures = result.figures
    print(f"offset: {case} rise {figures['rise_mv']} fall {figures['fall_mv']} "
          f"hysteresis {figures['hysteresis_mv']} mV")
    assert figures["rise_mv"] == pytest.approx(rise, abs=RESOLUTION_MV)
    assert figures["fall_mv"] == pytest.approx(fall, abs=RESOLUTION_MV)

    # hysteresis is the difference of two bisected thresholds
    assert figures["hysteresis_mv"] == pytest.approx(hysteresis, abs=2 * RESOLUTION_MV)


@pytest.mark.parametrize("case, message", [
    ("offset_stuck.cir", "a flip-flop missed a full-swing bit"),
    ("offset_above.cir", "threshold outside the search range"),
    ("offset_below.cir", "threshold outside the search range"),
    ("offset_stopped.cir", "transient stopped short"),
])
def test_bad_latch_fails(case, message, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    print(f"offset: {case} exits with {result.returncode}")
    assert result.returncode != 0
    assert message in result.output
    assert "rise_mv" not in result.figures
