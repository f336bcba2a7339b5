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
