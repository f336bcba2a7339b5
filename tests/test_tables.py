"""Parsing of the sizing sweeps."""

import math

import pytest

from ulurx import tables

GMID_TEXT = """                                Constant values
Index   col_l           col_vgs         col_id          col_gm          col_gds         col_cgg         col_vdss
--------------------------------------------------------------------------------
0\t1.300000e-01\t5.000000e-01\t1.000000e-05\t1.500000e-04\t5.000000e-06\t2.000000e-15\t1.000000e-01\t
1\t2.600000e-01\t5.000000e-01\t4.000000e-06\t8.000000e-05\t1.000000e-06\t3.000000e-15\t9.000000e-02\t
"""


def test_gmid_known_answer():
    rows = tables.parse_gmid(GMID_TEXT, 2)
    first = rows[0]
    assert first["gm_id"] == pytest.approx(15.0)
    assert first["id_w_ua_um"] == pytest.approx(10.0)
    assert first["gm_gds"] == pytest.approx(30.0)
    assert first["ft_ghz"] == pytest.approx(1.5e-4 / (2 * math.pi * 2e-15) / 1e9)
    assert rows[1]["gm_id"] == pytest.approx(20.0)


def test_gmid_row_count_is_checked():
    with pytest.raises(ValueError):
        tables.parse_gmid(GMID_TEXT, 3)


def test_gmid_unphysical_point_fails():
    with pytest.raises(ValueError):
        tables.parse_gmid(GMID_TEXT.replace("1.000000e-05", "0.000000e+00"), 2)


def test_delay_known_answer():
    rows = tables.parse_delay("point 10 5 1e-10 3e-10\npoint 20 5 5e-11 7e-11\n", 2)
    assert rows[0]["delay_ps"] == pytest.approx(200.0)
    assert rows[1]["delay_ps"] == pytest.approx(60.0)


@pytest.mark.parametrize("text", [
    "point 10 5 fall_delay 3e-10\n",
    "point 10 5 1e-10\n",
    "point 10 5 -1e-10 3e-10\n",
    "",
])
def test_garbled_delay_fails(text):
    with pytest.raises(ValueError):
        tables.parse_delay(text, 1)
