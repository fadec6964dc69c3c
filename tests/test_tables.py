"""Tests of the table reader and lookup (kavsize.tables) on the small made-up triode and gm/ID
tables (tests/cases/char_triode_*.tsv and char_gmid_*.tsv, written by
tests/cases/make_char_cases.py; a square-law device with K = 100 uA/V2, VT = 0.6 V, W = 5 um, so
each looked-up value has a hand value)."""
import os
import shutil

import numpy as np
import pytest

from kavsize import char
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
    rows = [[w, l, 400, 9.9 / (w * l) ** 0.5, (0.49 / (w * l) + 0.18 / w ** 2 + 0.18 / l ** 2) ** 0.5, 0, 0, 6, 1]
            for w, l in char.PELGROM_GEOMETRIES]
    meta = {"command": "test", "kit": "made-up kit for tests", "ngspice": "none", "seed": 7, "date": "2026-12-23"}
    (tmp_path / "pelgrom_sg13_hv_nmos_tt.tsv").write_text(char.table_text("pelgrom", "sg13_hv_nmos", "tt", rows, meta))
    t = Tables(str(tmp_path), kit="made-up kit for tests")
    assert t.pelgrom("sg13_hv_nmos", "tt")["avt_mv_um"] == pytest.approx(9.9 / 2 ** 0.5, rel=1e-6)
    assert t.sigma_vt("sg13_hv_nmos", "tt", 6e-6, 20e-6) == pytest.approx(9.9e-3 / 2 ** 0.5 / 120 ** 0.5, rel=1e-6)
    assert t.pelgrom("sg13_hv_nmos", "tt")["abeta_pct_um"] == pytest.approx(0.7 / 2 ** 0.5, rel=1e-6)


# ---------------------------------------------------------------- drain capacitance

GMID = "gmid_sg13_hv_nmos_tt.tsv"
COX, CJ_BOT, CJ_STI, CJ_GAT, CGDO, CFR = 4.5e-15, 0.8e-3, 2.4e-11, 1.3e-11, 2.5e-10, 1.2e-10


def gmid_folder(tmp_path, case="char_gmid_small.tsv"):
    shutil.copy(os.path.join(CASES, case), tmp_path / GMID)
    return Tables(str(tmp_path))


def hand_drain(l_um, vgs, vds, w, area, sti, fingers=1, vdb=None):
    vdb = vds if vdb is None else vdb
    junction = (1 - 0.2 * vdb) * (CJ_BOT * area + CJ_STI * sti + CJ_GAT * w)
    overlap = CGDO * (1 + 0.1 * (vgs - vds)) * w + CFR * w / fingers
    intrinsic = COX * W * l_um / 10 * (w * 1e6 / W)
    return {"intrinsic": intrinsic, "junction": junction, "overlap": overlap,
            "total": intrinsic + junction + overlap}


@pytest.mark.parametrize("w,fingers,area,pd", [(30.25e-6, 1, 1.0285e-11, 61.18e-6), (30.25e-6, 2, 5.7475e-12, 31.01e-6),
                                               (30.25e-6, 3, 7.26e-12, 41.773333e-6), (0.2e-6, 2, 0.057e-12, 1.06e-6)])
def test_drain_edges_follow_the_kit(w, fingers, area, pd):
    # AD and PD as ngspice reports them for the kit's subcircuit (the narrow one held at wmin)
    got_area, sti, gate = char.drain_edges(w, fingers)
    print(f"drain of {w * 1e6:g} um in {fingers}: AD {got_area:.5g} m2, PD {sti + gate:.6g} m")
    assert got_area == pytest.approx(area, rel=1e-9)
    assert sti + gate == pytest.approx(pd, rel=1e-6)
    assert gate == w


def test_drain_cap_by_hand(tmp_path):
    t = gmid_folder(tmp_path)
    got = t.drain_cap("sg13_hv_nmos", "tt", 27, 1e-6, 1.2, 0.9, 10e-6)
    want = hand_drain(1, 1.2, 0.9, 10e-6, 3.4e-12, 10.68e-6)
    print("drain of 10 um:", {k: f"{v * 1e15:.4f} fF" for k, v in got.items()})
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-6), k
        assert type(got[k]) is float


def test_drain_cap_between_points_and_in_fingers(tmp_path):
    t = gmid_folder(tmp_path)
    got = t.drain_cap("sg13_hv_nmos", "tt", 27, 1e-6, 1.35, 1.3, 8e-6, ng=2, vdb=0.5)
    want = hand_drain(1, 1.35, 1.3, 8e-6, 8e-6 * 0.19e-6, 0.76e-6, fingers=2, vdb=0.5)
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-6), k


def test_drain_cap_of_a_population(tmp_path):
    t = gmid_folder(tmp_path)
    vgs, vds, w, fingers = np.array([0.9, 1.2, 1.5]), np.array([0.1, 0.9, 1.7]), np.array([2e-6, 10e-6, 30e-6]), np.array([1, 2, 3])
    got = t.drain_cap("sg13_hv_nmos", "tt", 27, 2e-6, vgs, vds, w, ng=fingers)
    for i in range(3):
        one = t.drain_cap("sg13_hv_nmos", "tt", 27, 2e-6, float(vgs[i]), float(vds[i]), float(w[i]), ng=int(fingers[i]))
        for k in one:
            assert got[k].shape == (3,)
            assert got[k][i] == pytest.approx(one[k], rel=1e-12)


@pytest.mark.parametrize("vdb", [0.05, 1.75, -0.5])
def test_drain_cap_reverse_bias_outside_the_grid_fails(tmp_path, vdb):
    t = gmid_folder(tmp_path)
    with pytest.raises(TableError, match="vds_v"):
        t.drain_cap("sg13_hv_nmos", "tt", 27, 1e-6, 1.2, 0.9, 10e-6, vdb=vdb)


@pytest.mark.parametrize("fingers", [0, 1.5, -1])
def test_drain_cap_of_no_whole_finger_count_fails(tmp_path, fingers):
    t = gmid_folder(tmp_path)
    with pytest.raises(TableError, match="fingers"):
        t.drain_cap("sg13_hv_nmos", "tt", 27, 1e-6, 1.2, 0.9, 10e-6, ng=fingers)


def test_gmid_table_without_the_drain_columns_fails(tmp_path):
    t = gmid_folder(tmp_path, "char_gmid_old.tsv")
    with pytest.raises(TableError, match="no cdd_f, cjbot_f_m2, cjsti_f_m, cjgat_f_m, cgdol_f_m, cgdfr_f_m.*make char"):
        t.drain_cap("sg13_hv_nmos", "tt", 27, 1e-6, 1.2, 0.9, 10e-6)
    with pytest.raises(TableError):
        t.lookup("gmid", "sg13_hv_nmos", "tt", "gm_s", 27, 1e-6, 1.2, 0.9)


@pytest.mark.parametrize("case,what", [("char_gmid_garbled.tsv", "not a number"), ("char_gmid_nan.tsv", "not finite")])
def test_gmid_table_with_a_garbled_drain_column_fails(tmp_path, case, what):
    t = gmid_folder(tmp_path, case)
    with pytest.raises(TableError, match=what):
        t.drain_cap("sg13_hv_nmos", "tt", 27, 1e-6, 1.2, 0.9, 10e-6)
