"""Clock receiver measures on synthetic ck_rx waveforms."""

import pytest

import deckrun

DECK = "benches/clkrx.sp"
STOP = "tran $&step 15n 0 10p"




@pytest.mark.parametrize("case, delay_ps, duty_pct, power_mw", [
    ("clkrx_late_fall.cir", 255.0, 6.0, 0.84),
    ("clkrx_late_rise.cir", 210.0, 7.2, 0.60),
])
def test_known_edges_and_supply(case, delay_ps, duty_pct, power_mw, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    assert result.returncode == 0, result.output
    assert result.figures["delay_ps"] == pytest.approx(delay_ps, abs=2.0)
    assert result.figures["duty_error_pct"] == pytest.approx(duty_pct, abs=0.1)
    assert result.figures["power_mw"] == pytest.approx(power_mw, rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("clkrx_stuck.cir", "ck_rx has 0 rises and 0 falls"),
    ("clkrx_inverted.cir", "not in phase"),
    ("clkrx_inverted_late.cir", "not in phase"),
    ("clkrx_extra_edge.cir", "ck_rx has 4 rises and 4 falls"),
    ("clkrx_low_swing.cir", "CMOS levels"),
    ("clkrx_no_current.cir", "no supply current"),
])
def test_bad_ck_rx_fails(case, message, tmp_path):
    result = deckrun.run(DECK, case, tmp_path)
    assert result.returncode != 0
    assert not result.figures
    assert any(message in line for line in result.errors), result.output


@pytest.mark.parametrize("stop", ["4n", "10n", "12n"])
def test_short_run_fails(stop, tmp_path):
    result = deckrun.run(DECK, "clkrx_late_fall.cir", tmp_path, [(STOP, f"tran $&step {stop} 0 10p")])
    assert result.returncode != 0
    assert not result.figures
    assert "error: the run ends inside the measured cycles" in result.errors
