"""Vref table on synthetic operating points and a stand-in ladder."""

import os
from pathlib import Path
import subprocess
import sys

import pytest

from ulurx import vref_table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.2


def ideal(vdd=VDD):
    return [code * vdd / 96 for code in vref_table.CODES]


def output(values, extra=""):
    lines = ["Doing analysis at TEMP = 25"]
    lines += [f"{vref_table.POINT} {code} {value:.9g}" for code, value in enumerate(values)]
    return "\n".join(lines) + "\n" + extra


def test_ideal_ladder_reads_zero():
    values = vref_table.parse_points(output(ideal()))
    assert vref_table.table_error_mv(values, VDD) == pytest.approx(0, abs=1e-6)


def test_one_tap_off_by_known_amount():
    values = ideal()
    values[9] += 3.5e-3
    parsed = vref_table.parse_points(output(values))
    assert vref_table.table_error_mv(parsed, VDD) == pytest.approx(3.5, abs=1e-4)


@pytest.mark.parametrize("first, second", [(2.0e-3, -4.5e-3), (-4.5e-3, 2.0e-3)])
def test_worst_tap_in_either_order(first, second):
    values = ideal()
    values[3] += first
    values[28] += second
    assert vref_table.table_error_mv(values, VDD) == pytest.approx(4.5, abs=1e-6)


def test_error_uses_the_corner_supply():
    # Taps of a 1.08 V ladder read against 1.2 V would be off by 12 x 4.03 mV at code 31.
    values = ideal(1.08)
    assert vref_table.table_error_mv(values, 1.08) == pytest.approx(0, abs=1e-6)
    assert vref_table.table_error_mv(values, VDD) == pytest.approx(31 * 0.12 / 96 * 1e3, abs=1e-6)


def test_missing_point_fails():
    text = "\n".join(line for line in output(ideal()).splitlines()
                     if not line.startswith(f"{vref_table.POINT} 17 "))
    with pytest.raises(vref_table.VrefTableError, match="codes 17"):
        vref_table.parse_points(text)


def test_failed_operating_point_fails():
    text = output(ideal()).replace(f"{vref_table.POINT} 4 {4 * VDD / 96:.9g}",
                                   f"{vref_table.POINT} 4")
    with pytest.raises(vref_table.VrefTableError, match="code 4"):
        vref_table.parse_points(text)


@pytest.mark.parametrize("line", [f"{vref_table.POINT} 6 0.0x75",
                                  f"{vref_table.POINT} 6 nan",
                                  f"{vref_table.POINT} 6 0.075 V",
                                  f"{vref_table.POINT} 32 0.4",
                                  f"{vref_table.POINT} 6 0.075"])
def test_garbled_or_extra_point_fails(line):
    with pytest.raises(vref_table.VrefTableError):
        vref_table.parse_points(output(ideal(), line + "\n"))


def test_table_format(tmp_path):
    values = ideal()
    vref_table.write_table(tmp_path / "vref.tab", values, "title line")
    lines = (tmp_path / "vref.tab").read_text().splitlines()
    assert lines[0] == "# title line"
    rows = [line.split() for line in lines if not line.startswith("#")]
    assert len(rows) == 32
    assert [int(row[0]) for row in rows] == list(range(32))
    assert float(rows[16][1]) == pytest.approx(200.0, abs=1e-3)


def run_bench(folder, netlist, **changes):
    env = dict(os.environ)
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(CASES / "vref_table_header.spice"),
               SIGNOFF_NETLIST=str(CASES / netlist), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")
    env.update(changes)
    env = {name: value for name, value in env.items() if value is not None}
    print(f"test: vref_table on {netlist}", flush=True)
    return subprocess.run([sys.executable, "-m", "ulurx.vref_table"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_stand_in_ladder_through_ngspice(tmp_path):
    completed = run_bench(tmp_path, "vref_table_ladder.cir")
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.strip() == "table_error_mv = 3.0000"
    rows = [line.split() for line in (tmp_path / "vref.tab").read_text().splitlines()
            if not line.startswith("#")]
    assert float(rows[5][1]) == pytest.approx(64.5, abs=1e-3)
    assert float(rows[20][1]) == pytest.approx(247.0, abs=1e-3)


def test_simulation_that_cannot_run_fails(tmp_path):
    completed = run_bench(tmp_path, "vref_table_missing.cir")
    assert completed.returncode != 0
    assert "table_error_mv" not in completed.stdout


def test_missing_environment_fails(tmp_path):
    completed = run_bench(tmp_path, "vref_table_ladder.cir", SIGNOFF_NETLIST=None)
    assert completed.returncode != 0
    assert "SIGNOFF_NETLIST" in completed.stderr


def test_missing_netlist_file_fails(tmp_path):
    completed = run_bench(tmp_path, "no_such_netlist.cir")
    assert completed.returncode != 0
    assert "names no file" in completed.stderr
