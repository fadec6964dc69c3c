"""Tests of the table reader and lookup (kavsize.tables) on the small made-up triode table
(tests/cases/char_triode_*.tsv, written by tests/cases/make_char_cases.py; a square-law device
with K = 100 uA/V2, VT = 0.6 V, W = 5 um, so each looked-up value has a hand value)."""
import os
import shutil

import pytest

from kavsize.tables import Tables, TableError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
K, VT, W = 100e-6, 0.6, 5.0
NAME = "triode_sg13_hv_nmos_tt.tsv"


def folder_with(tmp_path, case):
    shutil.copy(os.path.join(CASES, case), tmp_path / NAME)
    return Tables(str(tmp_path))


def hand_id(l_um, vgs, vds, w_um=W):
    return K * w_um / l_um * ((vgs - VT) * vds - vds * vds / 2)


def test_reads_the_small_table():
    header, cols, data = read_table(os.path.join(CASES, "char_triode_small.tsv"))
    assert header["kind"] == "triode" and header["corner"] == "tt"
    assert cols[:4] == ("temp_c", "l_um", "vgs_v", "vds_v")
    assert data.shape == (12, 9)


def test_lookup_at_grid_points(tmp_path):
    t = folder_with(tmp_path, "char_triode_small.tsv")
    for l in (1, 2):
        for vgs in (1.5, 1.8):
            for vds in (0.0, 0.05, 0.1):
                got = t.lookup("triode", "sg13_hv_nmos", "tt", "id_a", 27, l * 1e-6, vgs, vds)
                assert got == pytest.approx(hand_id(l, vgs, vds), rel=1e-6, abs=1e-15)


def test_lookup_between_points_is_linear_in_vgs_and_vds(tmp_path):
    t = folder_with(tmp_path, "char_triode_small.tsv")
    # ID is linear in VGS at fixed VDS: exact; gm = K W/L VDS is linear in VDS: exact
    assert t.lookup("triode", "sg13_hv_nmos", "tt", "id_a", 27, 1e-6, 1.6, 0.05) == pytest.approx(hand_id(1, 1.6, 0.05))
    assert t.lookup("triode", "sg13_hv_nmos", "tt", "gm_s", 27, 2e-6, 1.7, 0.075) == pytest.approx(K * W / 2 * 0.075)


def test_lookup_in_l_is_linear_in_one_over_l(tmp_path):
    t = folder_with(tmp_path, "char_triode_small.tsv")
    # gm goes as 1/L, so at L = 4/3 um (1/L halfway between 1 and 1/2) it is exact: 3/4 of gm at 1 um
    got = t.lookup("triode", "sg13_hv_nmos", "tt", "gm_s", 27, 4e-6 / 3, 1.5, 0.1)
    assert got == pytest.approx(K * W * 0.75 * 0.1)


def test_width_scales_currents_and_conductances(tmp_path):
    t = folder_with(tmp_path, "char_triode_small.tsv")
    got = t.lookup("triode", "sg13_hv_nmos", "tt", "gm_s", 27, 1e-6, 1.5, 0.1, w=10e-6)
    assert got == pytest.approx(2 * K * W * 0.1)


@pytest.mark.parametrize("temp,l,vgs,vds", [(27, 1e-6, 1.5, 0.11), (27, 1e-6, 1.49, 0.05),
                                            (27, 2.5e-6, 1.5, 0.05), (27, 0.9e-6, 1.5, 0.05),
                                            (28, 1e-6, 1.5, 0.05), (27, 1e-6, 1.81, 0.05)])
def test_outside_the_grid_fails(tmp_path, temp, l, vgs, vds):
    t = folder_with(tmp_path, "char_triode_small.tsv")
    with pytest.raises(TableError):
        t.lookup("triode", "sg13_hv_nmos", "tt", "id_a", temp, l, vgs, vds)


def test_unknown_figure_device_corner_or_kind_fails(tmp_path):
    t = folder_with(tmp_path, "char_triode_small.tsv")
    with pytest.raises(TableError):
        t.lookup("triode", "sg13_hv_nmos", "tt", "gm_id_per_v", 27, 1e-6, 1.5, 0.05)
    with pytest.raises(TableError):
        t.lookup("triode", "nodevice", "tt", "id_a", 27, 1e-6, 1.5, 0.05)
    with pytest.raises(TableError):
        t.lookup("triode", "sg13_hv_nmos", "nokit", "id_a", 27, 1e-6, 1.5, 0.05)
    with pytest.raises(TableError):
        t.lookup("saturation", "sg13_hv_nmos", "tt", "id_a", 27, 1e-6, 1.5, 0.05)


@pytest.mark.parametrize("case", ["char_triode_cut.tsv", "char_triode_garbled.tsv", "char_triode_count.tsv",
                                  "char_triode_hole.tsv"])
def test_bad_tables_fail(tmp_path, case):
    t = folder_with(tmp_path, case)
    with pytest.raises(TableError):
        t.lookup("triode", "sg13_hv_nmos", "tt", "id_a", 27, 1e-6, 1.5, 0.05)


def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(TableError, match="make char"):
        Tables(str(tmp_path)).lookup("triode", "sg13_hv_nmos", "tt", "id_a", 27, 1e-6, 1.5, 0.05)


def test_table_of_another_kit_is_stale(tmp_path):
    t = Tables(str(tmp_path), kit="made-up kit for tests")
    shutil.copy(os.path.join(CASES, "char_triode_kit.tsv"), tmp_path / NAME)
    with pytest.raises(TableError, match="another kit"):
        t.lookup("triode", "sg13_hv_nmos", "tt", "id_a", 27, 1e-6, 1.5, 0.05)


def test_table_of_the_same_kit_is_taken(tmp_path):
    shutil.copy(os.path.join(CASES, "char_triode_small.tsv"), tmp_path / NAME)
    t = Tables(str(tmp_path), kit="made-up kit for tests")
    assert t.lookup("triode", "sg13_hv_nmos", "tt", "id_a", 27, 1e-6, 1.5, 0.05) > 0


def test_header_naming_another_corner_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "char_triode_small.tsv"), tmp_path / "triode_sg13_hv_nmos_ss.tsv")
    with pytest.raises(TableError, match="corner"):
        Tables(str(tmp_path)).lookup("triode", "sg13_hv_nmos", "ss", "id_a", 27, 1e-6, 1.5, 0.05)


def test_pelgrom_fit_and_sigma_vt_by_hand(tmp_path):
    # a pelgrom table of made-up sigmas with a pair's A_VT of 9.9 mV um: one device's sigma of VT
    # for 6 um x 20 um is 9.9/sqrt(2)/sqrt(120) mV
    from kavsize import char
    rows = [[w, l, 400, 9.9 / (w * l) ** 0.5, (0.49 / (w * l) + 0.18 / w ** 2 + 0.18 / l ** 2) ** 0.5, 0, 0, 6, 1]
            for w, l in char.PELGROM_GEOMETRIES]
    meta = {"command": "test", "kit": "made-up kit for tests", "ngspice": "none", "seed": 7, "date": "2026-12-23"}
    (tmp_path / "pelgrom_sg13_hv_nmos_tt.tsv").write_text(char.table_text("pelgrom", "sg13_hv_nmos", "tt", rows, meta))
    t = Tables(str(tmp_path), kit="made-up kit for tests")
    assert t.pelgrom("sg13_hv_nmos", "tt")["avt_mv_um"] == pytest.approx(9.9 / 2 ** 0.5, rel=1e-6)
    assert t.sigma_vt("sg13_hv_nmos", "tt", 6e-6, 20e-6) == pytest.approx(9.9e-3 / 2 ** 0.5 / 120 ** 0.5, rel=1e-6)
    assert t.pelgrom("sg13_hv_nmos", "tt")["abeta_pct_um"] == pytest.approx(0.7 / 2 ** 0.5, rel=1e-6)
