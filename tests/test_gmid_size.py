"""Sizing steps of gmid/size.py on small tables with known answers."""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "gmid"))
import size  # noqa: E402


def table(density, ft, gm_ro):
    """A table whose gm/ID falls from 20 to 2 across VGS, with the other columns scaled by the given factors."""
    gm_id = np.linspace(20, 2, 91)
    return {"vgs_v": np.linspace(0.5, 1.4, 91), "gm_id_per_v": gm_id, "gm_ro": gm_ro * np.ones(91),
            "id_w_ua_per_um": density * 20 / gm_id, "ft_hz": ft * 20 / gm_id}


def test_length_between_tables_scales_from_the_longer_one():
    print("size: L 2 um from the 4 um table, density x2, fT x4, gm*ro /2")
    tables = {("nmos", 1.0): table(9.0, 9e9, 50.0), ("nmos", 4.0): table(1.0, 1e8, 200.0)}
    point = size.at_length(tables, "nmos", 2.0, 10.0)
    assert point["id_w_ua_per_um"] == pytest.approx(2 * 2.0, rel=1e-9)
    assert point["ft_hz"] == pytest.approx(4 * 2e8, rel=1e-9)
    assert point["gm_ro"] == pytest.approx(100.0, rel=1e-9)
    assert point["vgs_v"] == pytest.approx(1.0, abs=1e-9)

    # A tabulated length is read as it stands
    assert size.at_length(tables, "nmos", 4.0, 10.0)["id_w_ua_per_um"] == pytest.approx(2.0, rel=1e-9)
    assert size.at_length(tables, "nmos", 1.0, 10.0)["id_w_ua_per_um"] == pytest.approx(18.0, rel=1e-9)


def test_length_beyond_the_tables_fails():
    print("size: no table at or above the length must fail")
    tables = {("nmos", 4.0): table(1.0, 1e8, 200.0), ("pmos", 8.0): table(1.0, 1e8, 200.0)}
    with pytest.raises(size.SizingError):
        size.at_length(tables, "nmos", 6.0, 10.0)
    with pytest.raises(size.SizingError):
        size.at_length(tables, "pmos", 2.0, 30.0)
