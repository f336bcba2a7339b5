"""Drift of the clock delay against supply and temperature."""

import pytest

from ulurx import drift


def write_run(root, name, delays):
    folder = root / "delay" / name
    folder.mkdir(parents=True)
    lines = [f"delay_code_{code}_ps = {delay:.2f}" for code, delay in enumerate(delays)]
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def line(base, step):
    return [base + step * code for code in range(16)]


def test_slope_against_supply(tmp_path):
    # 3 ps/mV falling with supply at every code
    for vdd in (1.08, 1.2, 1.32):
        write_run(tmp_path, f"tt_vdd_{vdd:g}", line(1000 - 3000 * (vdd - 1.2), 100))
    sweep = drift.read_sweep(tmp_path, "vdd")
    assert list(sweep) == [1.08, 1.2, 1.32]
    assert drift.slope(sweep, 7) / 1000 == pytest.approx(-3.0)


def test_slope_against_temperature_in_either_order(tmp_path):
    write_run(tmp_path, "tt_temp_125", line(1100, 100))
    write_run(tmp_path, "tt_temp_-40", line(968, 100))
    sweep = drift.read_sweep(tmp_path, "temp")
    assert list(sweep) == [-40.0, 125.0]
    assert drift.slope(sweep, 0) == pytest.approx(0.8)


def test_allowed_drift_leaves_the_margin_and_half_a_step():
    assert drift.allowed_drift_ps(118) == pytest.approx(625 - 200 - 59)


def test_one_setting_is_not_a_sweep(tmp_path):
    write_run(tmp_path, "tt_vdd_1.2", line(1000, 100))
    with pytest.raises(ValueError):
        drift.read_sweep(tmp_path, "vdd")


def test_a_run_without_every_code_fails(tmp_path):
    write_run(tmp_path, "tt_vdd_1.08", line(1000, 100))
    write_run(tmp_path, "tt_vdd_1.32", line(1000, 100)[:15])
    with pytest.raises(ValueError):
        drift.read_sweep(tmp_path, "vdd")


def test_steepest_slope_is_the_largest_between_neighbours(tmp_path):
    write_run(tmp_path, "tt_vdd_1.08", line(2100, 140))
    write_run(tmp_path, "tt_vdd_1.2", line(1740, 118))
    write_run(tmp_path, "tt_vdd_1.32", line(1520, 105))
    sweep = drift.read_sweep(tmp_path, "vdd")
    assert drift.steepest(sweep, 0) / 1000 == pytest.approx(-3.0)
    assert drift.slope(sweep, 0) / 1000 == pytest.approx(-2.4167, rel=1e-3)


# Drift bench

def delay_run(base, step, code_instant=None, code=5):
    instants = [base + 120.0 + step * index for index in range(16)]
    if code_instant is not None:
        instants[code] = code_instant
    return {"instants": instants, "mean_step_ps": step}


def test_instant_drift_over_the_supply_range():
    low, high = delay_run(900.0, 167.0), delay_run(900.0, 167.0)
    low["instants"][5] = 1800.0
    high["instants"][5] = 1560.0
    instant, step = drift.supply_figures(low, high, 5)
    assert instant == pytest.approx(1.0)
    assert step == pytest.approx(0.0)


@pytest.mark.parametrize("low_ps, high_ps", [(1800.0, 1680.0), (1680.0, 1800.0)])
def test_instant_drift_is_a_magnitude_either_way(low_ps, high_ps):
    instant, _ = drift.supply_figures(delay_run(900.0, 167.0, low_ps), delay_run(900.0, 167.0, high_ps), 5)
    assert instant == pytest.approx(0.5)


def test_instant_drift_is_read_at_the_named_code():
    low, high = delay_run(900.0, 167.0), delay_run(900.0, 167.0)
    low["instants"][9] += 480.0
    assert drift.supply_figures(low, high, 9)[0] == pytest.approx(2.0)
    assert drift.supply_figures(low, high, 8)[0] == pytest.approx(0.0)


@pytest.mark.parametrize("low_step, high_step, percent", [
    (172.0, 167.0, 2.994),
    (167.0, 172.0, 2.907),
    (334.0, 167.0, 100.0),
])
def test_step_change_is_low_against_high(low_step, high_step, percent):
    _, step = drift.supply_figures(delay_run(900.0, low_step), delay_run(900.0, high_step), 0)
    assert step == pytest.approx(percent, abs=1e-3)


def test_a_step_that_is_not_positive_fails():
    with pytest.raises(drift.DriftError):
        drift.supply_figures(delay_run(900.0, 167.0), delay_run(900.0, -1.0), 5)


def test_receive_code_is_read_from_the_code_file(tmp_path):
    path = tmp_path / "codes.inc"
    path.write_text("* codes\n.param aligned_code=6 aligned_interval=1\n.param leading_code=11 leading_interval=1\n")
    assert drift.receive_code(path) == 6
    assert drift.receive_code(path, "leading_code") == 11


def test_committed_code_file_names_a_code():
    assert drift.receive_code() in range(16)


@pytest.mark.parametrize("text", [
    "",
    ".param aligned_interval=1\n",
    ".param aligned_code=16\n",
    ".param aligned_code=five\n",
    ".param aligned_code=5\n.param aligned_code=6\n",
    ".param aligned_code={2+3}\n",
])
def test_bad_code_file_fails(tmp_path, text):
    path = tmp_path / "codes.inc"
    path.write_text(text)
    with pytest.raises(drift.DriftError):
        drift.receive_code(path)


def test_missing_code_file_fails(tmp_path):
    with pytest.raises(drift.DriftError):
        drift.receive_code(tmp_path / "absent.inc")


def test_supply_deck_takes_the_signoff_netlist_and_supply():
    text = drift.DELAY_DECK.read_text()
    deck = drift.supply_deck(text, "/run/header.spice", "/run/cells.spice", 1.08)
    lines = deck.splitlines()
    assert lines[0].startswith("* ") and lines[0].endswith("at 1.08 V")
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice", ".param vdd=1.08"]
    assert not [line for line in lines if line.startswith(".include cells/")]
    assert "Xdll ck_rx rst vbn vbp vbn_dl vbp_dl vdd 0 dll" in lines
    assert sum(line.startswith(".param vdd") for line in lines) == 1


def test_deck_without_a_title_fails():
    with pytest.raises(drift.DriftError):
        drift.supply_deck(".include cells/dline.spice\n", "/h", "/n", 1.2)


def test_simulation_that_writes_nothing_fails(tmp_path, monkeypatch):
    deck = tmp_path / "empty.sp"
    deck.write_text("* nothing\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setattr(drift, "DELAY_DECK", deck)
    with pytest.raises(drift.DriftError):
        drift.run_supply(tmp_path / "run", header, netlist, 1.08)


def test_bench_without_signoff_variables_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert drift.main(["--bench"]) != 0
    assert "=" not in capsys.readouterr().out
