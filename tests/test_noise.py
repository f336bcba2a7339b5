"""Noise and jitter arithmetic."""

import math

import pytest

from ulurx import noise


def test_charge_jitter_of_a_known_stage():
    # 4 pA/sqrt(Hz) into a node charged by 50 uA for 60 ps
    expected = math.sqrt((4e-12) ** 2 * 60e-12 / 2) / 50e-6
    assert noise.charge_jitter(4e-12, 50e-6, 60e-12) == pytest.approx(expected, rel=1e-12)
    assert noise.charge_jitter(4e-12, 50e-6, 60e-12) == pytest.approx(8.764e-15, rel=1e-3)


def test_charge_jitter_scales_with_current_and_delay():
    base = noise.charge_jitter(1e-12, 10e-6, 100e-12)
    assert noise.charge_jitter(1e-12, 20e-6, 100e-12) == pytest.approx(base / 2)
    assert noise.charge_jitter(1e-12, 10e-6, 400e-12) == pytest.approx(base * 2)


@pytest.mark.parametrize("density, current, delay", [(0, 1e-5, 1e-10), (1e-12, -1e-5, 1e-10), (1e-12, 1e-5, 0)])
def test_charge_jitter_refuses_unphysical_inputs(density, current, delay):
    with pytest.raises(noise.NoiseError):
        noise.charge_jitter(density, current, delay)


def test_band_rms_of_a_white_density():
    frequency = [10 ** (6 + k / 10) for k in range(51)]
    density = [20e-9] * len(frequency)
    assert noise.band_rms(frequency, density, 1e7, 1e10) == pytest.approx(20e-9 * math.sqrt(1e10 - 1e7), rel=1e-9)


def test_band_rms_takes_only_the_band():
    frequency = [1e6, 1e7, 1e8, 1e9, 1e10]
    density = [1e-6, 1e-9, 1e-9, 1e-9, 1e-3]
    assert noise.band_rms(frequency, density, 1e7, 1e9) == pytest.approx(1e-9 * math.sqrt(1e9 - 1e7), rel=1e-9)


def test_band_rms_needs_two_points():
    with pytest.raises(noise.NoiseError):
        noise.band_rms([1e6, 1e11], [1e-9, 1e-9], 1e7, 1e10)


def test_figures_reads_named_values():
    text = "junk\ndelay_plain = 1.5e-11\ncurrent_clkrx = 1.2E-04\nother = 3\n"
    assert noise.figures(text, ["delay_plain", "current_clkrx"]) == {
        "delay_plain": 1.5e-11, "current_clkrx": 1.2e-4}


@pytest.mark.parametrize("text", [
    "delay_plain = 1.5e-11\n",
    "delay_plain = 1.5e-11\ncurrent_clkrx =\n",
    "delay_plain = 1.5e-11\ncurrent_clkrx = -2e-4\n",
])
def test_figures_fail_on_a_missing_or_bad_value(text):
    with pytest.raises(noise.NoiseError):
        noise.figures(text, ["delay_plain", "current_clkrx"])


def test_density_file_must_have_two_columns(tmp_path):
    path = tmp_path / "density.txt"
    path.write_text(" 1e6 2e-8\n 1e7\n")
    with pytest.raises(noise.NoiseError):
        noise.read_density(path)
