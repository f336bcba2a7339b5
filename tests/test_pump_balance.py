"""Detector and pump cut out of the loop for the held-node balance runs."""

import pytest

from ulurx import pump_balance


def test_replica_is_dropped_and_inputs_are_ports():
    text = pump_balance.detector_and_pump(pump_balance.ROOT / "cells")
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0] == ".subckt dll_pump ck_rx rst vbn vbp vbn_dl vbp_dl vdd vss rep0 rep15"
    assert lines[-1] == ".ends dll_pump"
    assert not [line for line in lines if line.startswith(("Xcell", "Xtap", "Xend", ".include"))]
    assert any(line.startswith("Xrefbuf ref rep0") for line in lines)
    assert any(line.startswith("Xrepbuf late rep15") for line in lines)


def test_folder_without_the_loop_fails(tmp_path):
    (tmp_path / "dll.spice").write_text("* no loop here\n")
    with pytest.raises(pump_balance.BalanceError):
        pump_balance.detector_and_pump(tmp_path)
