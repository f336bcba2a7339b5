"""Delay and shmoo figures read for the plots."""

import pytest

from ulurx import plots
from ulurx.waveform import WaveformError


def test_delay_per_code_reads_every_code(tmp_path):
    log = tmp_path / "post.log"
    lines = [f"delay_code_{code}_ps = {900 + 117 * code}" for code in reversed(range(16))]
    log.write_text("noise = 3\n" + "\n".join(lines) + "\n")
    delays = plots.delay_per_code(log)
    assert delays[0] == 900
    assert delays[15] == 900 + 117 * 15


def test_missing_code_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("\n".join(f"delay_code_{code}_ps = 1" for code in range(15)) + "\n")
    with pytest.raises(ValueError):
        plots.delay_per_code(log)


def shmoo_text(width_rows, height_rows):
    lines = ["# phase_ps codes_0_to_15"]
    lines += [f"{phase:9.3f} {row}" for phase, row in width_rows]
    lines += ["# vcode vref_mv result"]
    lines += [f"{code:2d} {code * 12.5:8.3f} {mark}" for code, mark in height_rows]
    return "\n".join(lines) + "\n"


def test_shmoo_reads_width_and_height(tmp_path):
    path = tmp_path / "shmoo.txt"
    marks = ["F"] * 5 + ["P"] * 19 + ["F"] * 8
    path.write_text(shmoo_text([(0.0, "P" * 16), (14.75, "PPPF" + "P" * 12)], list(enumerate(marks))))
    width, height = plots.read_shmoo(path)
    assert width[1][0] == 14.75 and width[1][1][3] is False and width[1][1][2] is True
    assert [passed for _, passed in height] == [mark == "P" for mark in marks]
    assert height[5] == (62.5, True)


def test_shmoo_with_a_short_height_scan_fails(tmp_path):
    path = tmp_path / "shmoo.txt"
    path.write_text(shmoo_text([(0.0, "P" * 16)], list(enumerate(["P"] * 31))))
    with pytest.raises(ValueError):
        plots.read_shmoo(path)


def test_shmoo_with_a_garbled_row_fails(tmp_path):
    path = tmp_path / "shmoo.txt"
    path.write_text(shmoo_text([(0.0, "P" * 15 + "X")], list(enumerate(["P"] * 32))))
    with pytest.raises(ValueError):
        plots.read_shmoo(path)


def test_lock_errors_follow_each_corner(tmp_path):
    import test_dll
    for corner in plots.CORNERS:
        folder = tmp_path / "dll" / corner
        folder.mkdir(parents=True)
        test_dll.write_run(folder / "dll.txt", {0: -800.0, 10: 12.0}, {0: 12.0}, end=60000.0, gap=False)
    curves = plots.lock_errors(tmp_path)
    assert set(curves) == set(plots.CORNERS)
    for samples in curves.values():
        assert samples[0][1] == pytest.approx(-800.0, abs=1.0)
        assert samples[-1][1] == pytest.approx(12.0, abs=1.0)
        assert samples[0][0] > 0


def test_lock_without_a_corner_fails(tmp_path):
    with pytest.raises(WaveformError):
        plots.lock_errors(tmp_path)
