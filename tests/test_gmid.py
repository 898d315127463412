# ==============================================================================
# test_gmid.py            parsing and arithmetic of tools/gmid.py
# ==============================================================================
import pytest

import gmid


def test_derived_columns_of_a_known_point():
    # 25 uA at 115 uS and 0.41 uS in a 10 um device
    row = (1.2, 25e-6, 115e-6, 0.41e-6, 0.33, 42e-15)
    gm_id, id_w, gm_gds, cgg_w = gmid.derive(row, 10.0)
    assert gm_id == pytest.approx(4.6)
    assert id_w == pytest.approx(2.5e-6)
    assert gm_gds == pytest.approx(280.5, rel=1e-3)
    assert cgg_w == pytest.approx(4.2e-15)


def test_pfet_sweep_folds_vgs_positive():
    text = "-1.20 2.5e-05 1.15e-04 4.1e-07 0.33 4.2e-14\n"
    rows = gmid.parse_wrdata(text, -1)
    assert rows[0][0] == pytest.approx(1.2)
    assert rows[0][1] == pytest.approx(25e-6)


def test_points_without_current_are_dropped():
    assert gmid.derive((0.0, 0.0, 0.0, 1e-12, 0.04, 1e-15), 10.0) is None


def test_garbled_line_fails():
    with pytest.raises(ValueError, match="line 2"):
        gmid.parse_wrdata("1 2 3 4 5 6\n1 2 x 4 5 6\n", 1)


def test_short_line_fails():
    with pytest.raises(ValueError, match="fields"):
        gmid.parse_wrdata("1 2 3\n", 1)


def test_empty_sweep_fails():
    with pytest.raises(ValueError, match="no data"):
        gmid.parse_wrdata("\n", 1)


def test_lookup_interpolates_and_refuses_outside(tmp_path):
    rows = [(1.0, 10e-6, 100e-6, 1e-6, 0.2, 1e-14), (1.2, 30e-6, 200e-6, 2e-6, 0.3, 1e-14)]
    path = tmp_path / "table.csv"
    gmid.write_table(str(path), rows, 10.0)
    assert gmid.lookup(str(path), "id", "vgs", 1.1) == pytest.approx(20e-6)
    with pytest.raises(ValueError, match="outside"):
        gmid.lookup(str(path), "id", "vgs", 1.5)
