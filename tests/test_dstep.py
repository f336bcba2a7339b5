"""Delay line code step measures on a synthetic line."""

import pytest

import deckrun

DECK = "benches/dstep.sp"




# The worst step is at base 7 in the first case, at base 0 in the second (a runt) and at
# base 14 in the third.
@pytest.mark.parametrize("case, pulse_ps, setup_ps, hold_ps", [
    ("dstep_steps.cir", 1110.0, 150.0, 1910.0),
    ("dstep_runt.cir", 250.0, 150.0, 1910.0),
    ("dstep_last.cir", 1050.0, -10.0, 1850.0),
    ("dstep_locked.cir", 1110.0, 150.0, 1910.0),
    ("dstep_long_lock.cir", 1110.0, 150.0, 1910.0),
])
def test_known_steps(case, pulse_ps, setup_ps, hold_ps, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    assert result.returncode == 0, result.output
    assert result.figures["min_pulse_ps"] == pytest.approx(pulse_ps, abs=2.0)
    assert result.figures["dcode_setup_ps"] == pytest.approx(setup_ps, abs=2.0)
    assert result.figures["dcode_hold_ps"] == pytest.approx(hold_ps, abs=2.0)


@pytest.mark.parametrize("case, message", [
    ("dstep_binary.cir", "error: capture register holds 8 after code 8 at base 7"),
    ("dstep_still.cir", "error: 0 code changes at base 0, fewer than one step up and one down"),
    ("dstep_wrong_pair.cir", "error: dcode is 4 at base 7, neither base nor base xor mask"),
])
def test_bad_steps_fail(case, message, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    assert result.returncode != 0
    assert not result.figures
    assert message in result.errors, result.output


def test_short_run_fails(tmp_path):
    result = deckrun.run(DECK, "dstep_steps.cir", tmp_path, [("tran 10p $&stop 0 20p", "tran 10p 13n 0 20p")])
    assert result.returncode != 0
    assert not result.figures
    assert any(line.startswith("error: the run at base 0 ends at") for line in result.errors), \
        result.output


def test_run_that_ignores_the_lock_wait_fails(tmp_path):
    result = deckrun.run(DECK, "dstep_locked.cir", tmp_path,
                         [("let stop = stops[index] + lock_wait", "let stop = stops[index]")])
    assert result.returncode != 0
    assert not result.figures
