"""Short tests of the gm/ID table code (apc/gmid.py), on typed-in rows (no simulation)."""
import pytest

from apc import gmid


def test_table_rows_known_answer_and_sign():
    # a PMOS row comes with negative ids and gm: magnitudes are kept; gm/ID = 1e-4 / 1e-5 = 10
    rows = gmid.table_rows("pmos", 1.0, [[-0.8, -1e-5, -1e-4, 1e-6, -0.6, 2e-14]])
    r = rows[0]
    assert r["gm_id"] == pytest.approx(10.0)
    assert r["id_w"] == pytest.approx(1e-5 / gmid.W_UM)
    assert r["gm_gds"] == pytest.approx(100.0)
    assert r["vgs"] == pytest.approx(0.8) and r["vth"] == pytest.approx(0.6)


def test_off_device_rows_are_dropped():
    assert gmid.table_rows("nmos", 1.0, [[0.0, 0.0, 0.0, 0.0, 0.6, 1e-14]]) == []


def test_lookup_interpolates_between_rows():
    t = [dict(l_um=1.0, vgs=v, gm_id=g, id_w=i, gm_gds=50, vth=0.6, cgg_w=1e-15, ft=1e9)
         for v, g, i in [(0.9, 8.0, 4e-6), (0.7, 16.0, 1e-6)]]
    r = gmid.lookup(t, 1.0, 12.0)
    assert r["vgs"] == pytest.approx(0.8)
    assert r["id_w"] == pytest.approx(2.5e-6)
    with pytest.raises(ValueError):
        gmid.lookup(t, 2.0, 12.0)          # length not in the table
    with pytest.raises(ValueError):
        gmid.lookup(t, 1.0, 30.0)          # outside the swept gm/ID


def test_garbled_sweep_output_fails(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text("0.1 2 3\n")
    with pytest.raises(ValueError):
        gmid.parse_wrdata(str(p))
    p.write_text("")
    with pytest.raises(ValueError):
        gmid.parse_wrdata(str(p))
    p.write_text("0 a 0 b 0 c 0 d 0 e\n")
    with pytest.raises(ValueError):
        gmid.parse_wrdata(str(p))
