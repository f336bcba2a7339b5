"""Delay figures read for the plots."""

import pytest

from ulurx import plots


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
