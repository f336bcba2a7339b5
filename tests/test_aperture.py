"""Aperture bench measures on a stand-in sampler."""

import pytest

import deckrun

DECK = "benches/aperture.sp"
WINDOWS = ("q1_high_ps", "q2_high_ps", "q1_low_ps", "q2_low_ps")

# Half the last bracket of each search: 1125 ps of setup range and 1000 ps of
# hold range over eight halvings.
RESOLUTION_PS = (1125 + 1000) / 2**8 / 2


# Each case but the graded one is widest on a different flip-flop and polarity
@pytest.mark.parametrize("case, widths", [
    ("aperture_q1_high.cir", (80, 40, 60, 50)),
    ("aperture_q2_high.cir", (40, 80, 50, 60)),
    ("aperture_q1_low.cir", (60, 50, 80, 40)),
    ("aperture_q2_low.cir", (50, 60, 40, 80)),
    ("aperture_graded.cir", (80, 40, 60, 50)),
])
def test_windows_and_worst(case, widths, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    assert result.returncode == 0, result.output
    for name, width in zip(WINDOWS, widths):
        print(f"aperture: {case} {name} = {result.figures[name]} (known {width})")
        assert result.figures[name] == pytest.approx(width, abs=RESOLUTION_PS)
    worst = max(result.figures[name] for name in WINDOWS)
    assert result.figures["aperture_ps"] == pytest.approx(worst, abs=1e-3)
    assert result.figures["aperture_ps"] == pytest.approx(80, abs=RESOLUTION_PS)


@pytest.mark.parametrize("case, message", [
    ("aperture_stuck.cir", "q2 did not start from the background before test 5"),
    ("aperture_slow.cir", "reference test 1 has no q edge"),
    ("aperture_late.cir", "search 1 reached the end of its range"),
    ("aperture_early.cir", "search 2 reached the end of its range"),
    ("aperture_stopped.cir", "transient stopped short"),
])
def test_bad_sampler_fails(case, message, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    print(f"aperture: {case} exits with {result.returncode}")
    assert result.returncode != 0
    assert message in result.output
    assert "aperture_ps" not in result.figures
