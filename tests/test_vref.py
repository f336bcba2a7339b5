"""Reference measures on synthetic vref waveforms."""

import pytest

import deckrun

DECK = "benches/vref.sp"
STOP = "tran 0.5n 635n"




@pytest.mark.parametrize("case, settle_ns, error16_mv, error4_mv, error_mv, ripple_mv, ladder_ua", [
    ("vref_kick_above.cir", 140.0, 4.0, 3.5, 4.0, 4.0, 25.0),
    ("vref_kick_below.cir", 210.0, 3.5, 5.0, 5.0, 4.5, 30.0),
])
def test_known_settling_and_kicks(case, settle_ns, error16_mv, error4_mv, error_mv, ripple_mv,
                                  ladder_ua, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    assert result.returncode == 0, result.output
    assert result.figures["settle_ns"] == pytest.approx(settle_ns, abs=0.5)
    assert result.figures["error16_mv"] == pytest.approx(error16_mv, abs=0.02)
    assert result.figures["error4_mv"] == pytest.approx(error4_mv, abs=0.02)
    assert result.figures["error_mv"] == pytest.approx(error_mv, abs=0.02)
    assert result.figures["ripple_mv"] == pytest.approx(ripple_mv, abs=0.02)
    assert result.figures["ladder_ua"] == pytest.approx(ladder_ua, rel=0.001)


def test_slow_settling_reads_its_time_constants(tmp_path):
    result = deckrun.run(DECK, "vref_slow.cir", tmp_path)
    assert result.returncode == 0, result.output
    assert result.figures["settle_ns"] == pytest.approx(280.0, rel=0.02)


def test_spike_at_the_code_change_is_not_settled(tmp_path):
    result = deckrun.run(DECK, "vref_spike.cir", tmp_path)
    assert result.returncode == 0, result.output
    assert result.figures["settle_ns"] == pytest.approx(140.0, abs=0.5)


@pytest.mark.parametrize("case, message", [
    ("vref_stuck.cir", "error: vref does not settle"),
    ("vref_ramp.cir", "error: vref still moves at the end of the run"),
    ("vref_no_ladder.cir", "error: no ladder current"),
])
def test_bad_vref_fails(case, message, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    assert result.returncode != 0
    assert "settle_ns" not in result.figures
    assert message in result.errors, result.output


@pytest.mark.parametrize("stop", ["200n", "450n", "610n"])
def test_short_run_fails(stop, tmp_path):
    result = deckrun.run(DECK, "vref_kick_above.cir", tmp_path, [(STOP, f"tran 0.5n {stop}")])
    assert result.returncode != 0
    assert "settle_ns" not in result.figures
    assert any(line.startswith("error: the run ends at") for line in result.errors), result.output
