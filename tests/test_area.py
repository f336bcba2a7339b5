"""Area estimate from the schematics."""

import pytest

from ulurx import area


def test_device_outlines():
    cells = {"sg13g2_inv_1": 5.4432}
    assert area.device_area("sg13_lv_nmos", {"w": 2.0, "l": 0.13}, cells) == pytest.approx(2.6 * 0.73)
    assert area.device_area("sg13_lv_pmos", {"w": 8.0, "l": 0.13, "ng": 4}, cells) == pytest.approx(10.4 * 0.73 * 4)
    assert area.device_area("rppd", {"w": 3.0, "l": 1.2}, cells) == pytest.approx(3.8 * 2.8)
    assert area.device_area("cap_cmim", {"w": 26.0, "l": 26.0}, cells) == pytest.approx(27.2 ** 2)
    assert area.device_area("cparasitic", {"c": 1e-3}, cells) is None
    assert area.device_area("sg13g2_inv_1", {}, cells) == 5.4432


def test_unknown_device_fails():
    with pytest.raises(KeyError):
        area.device_area("nokit_nmos", {"w": 1.0, "l": 1.0}, {})


def test_hierarchy_counts_every_instance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "* test cells\n"
        ".subckt leaf a b\n"
        "XM1 a b 0 0 sg13_lv_nmos w=0.4u l=0.4u ; a comment\n"
        "XC1 a 0 cap_cmim w=10u l=10u\n"
        ".ends leaf\n"
        ".subckt top a b\n"
        "X1 a b leaf\n"
        "X2 a b leaf\n"
        "XI1 b a vdd 0 sg13g2_inv_1\n"
        ".ends top\n")
    subcircuits = area.read_subcircuits([netlist])
    mos, passive, standard = area.block_area("top", subcircuits, {"sg13g2_inv_1": 5.0})
    assert mos == pytest.approx(2 * 1.0 * 1.0)
    assert passive == pytest.approx(2 * 11.2 ** 2)
    assert standard == pytest.approx(5.0)


def test_no_subcircuit_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(ValueError):
        area.read_subcircuits([netlist])


def test_drawn_passives_keep_their_outline(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "blocks.spice").write_text(
        "* test blocks\n"
        ".subckt drawn a b\n"
        "XM1 a b 0 0 sg13_lv_nmos w=0.4u l=0.4u\n"
        "XR1 a b 0 rppd w=3u l=1.2u\n"
        ".ends drawn\n"
        ".subckt other a b\n"
        "XM1 a b 0 0 sg13_lv_nmos w=0.4u l=0.4u\n"
        "XM2 a b 0 0 sg13_lv_nmos w=0.4u l=0.4u\n"
        ".ends other\n")
    monkeypatch.setattr(area, "ROOT", tmp_path)
    monkeypatch.setattr(area, "BLOCKS", ("drawn", "other"))
    monkeypatch.setattr(area, "DRAWN", "drawn")
    monkeypatch.setattr(area, "standard_cell_areas", lambda: {})

    # 3.8 x 2.8 um of resistor outline, the rest scales the 1 um2 transistor
    factor, _, areas = area.estimate(3.8 * 2.8 + 4.0)
    print(f"area: factor {factor:.2f}, other {areas['other']:.2f} um2")
    assert factor == pytest.approx(4.0)
    assert areas["other"] == pytest.approx(8.0)
    with pytest.raises(ValueError):
        area.estimate(3.8 * 2.8)
