"""Tests of the second opinions on the char tables (kavsize.charcheck): each limit just inside and
just past, the worst picked from unequal values in both orders, planted errors (a missing
sqrt(2), a factor of 2, a wrong sign, a unit off by 1000, a doubled gm column) and garbled input.
`make charcheck` runs the same checks on the tables that `make char` built."""
import math
import os
import shutil

import numpy as np
import pytest

from kavsize import char
from kavsize import charcheck as cc
from kavsize.charcheck import CharCheckError
from kavsize.tables import Tables

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
KIT = {"avt_mv_um": 7.0, "abeta_pct_um": 0.5, "dw_nm": 3.0, "dl_nm": 3.0}


@pytest.mark.parametrize("tol", [cc.KIT_TOL_VT, cc.KIT_TOL_BETA, cc.GEOMETRY_TOL, cc.HAND_TOL])
def test_ratio_limits(tol):
    assert cc.ratio_ok(1 + tol - 1e-3, tol) and cc.ratio_ok(1 - tol + 1e-3, tol)
    assert not cc.ratio_ok(1 + tol + 1e-3, tol) and not cc.ratio_ok(1 - tol - 1e-3, tol)
    assert not cc.ratio_ok(float("nan"), tol) and not cc.ratio_ok(-1.0, tol)


def test_worst_in_both_orders():
    items = [("a", 1.05), ("b", 0.90), ("c", 1.01)]
    assert cc.worst(items) == ("b", 0.90)
    assert cc.worst(items[::-1]) == ("b", 0.90)
    assert cc.worst([("a", 1.2), ("b", 0.9)]) == ("a", 1.2)
    assert cc.worst([("b", 0.9), ("a", 1.2)]) == ("a", 1.2)
    assert cc.worst([("a", 1.0), ("n", float("nan"))])[0] == "n"
    with pytest.raises(CharCheckError):
        cc.worst([])


def fit_of(avt_dev, abeta_dev, pair_factor=math.sqrt(2)):
    return {"avt_mv_um": avt_dev, "avt_pair_mv_um": avt_dev * pair_factor,
            "abeta_pct_um": abeta_dev, "abeta_pair_pct_um": abeta_dev * pair_factor}


def all_ok(items):
    return all(cc.ratio_ok(r, tol) for _, r, tol in items)


def test_kit_figures_pass():
    assert all_ok(cc.pelgrom_vs_kit(fit_of(7.0, 0.5), KIT))


def test_just_inside_and_past_the_vt_limit():
    assert all_ok(cc.pelgrom_vs_kit(fit_of(7.0 * (1 + cc.KIT_TOL_VT - 0.005), 0.5), KIT))
    assert not all_ok(cc.pelgrom_vs_kit(fit_of(7.0 * (1 + cc.KIT_TOL_VT + 0.005), 0.5), KIT))
    assert not all_ok(cc.pelgrom_vs_kit(fit_of(7.0 * (1 - cc.KIT_TOL_VT - 0.005), 0.5), KIT))


def test_just_past_the_beta_limit():
    assert all_ok(cc.pelgrom_vs_kit(fit_of(7.0, 0.5 * (1 - cc.KIT_TOL_BETA + 0.005)), KIT))
    assert not all_ok(cc.pelgrom_vs_kit(fit_of(7.0, 0.5 * (1 - cc.KIT_TOL_BETA - 0.005)), KIT))


def test_missing_sqrt2_fails():
    # the pair's figure given as one device's (no division by sqrt(2))
    assert not all_ok(cc.pelgrom_vs_kit(fit_of(7.0 * math.sqrt(2), 0.5 * math.sqrt(2)), KIT))
    # one device's right, the pair's not sqrt(2) higher
    assert not all_ok(cc.pelgrom_vs_kit(fit_of(7.0, 0.5, pair_factor=1.0), KIT))


def test_factor_2_fails_both_ways():
    assert not all_ok(cc.pelgrom_vs_kit(fit_of(14.0, 0.5), KIT))
    assert not all_ok(cc.pelgrom_vs_kit(fit_of(3.5, 0.5), KIT))
    assert not all_ok(cc.pelgrom_vs_kit(fit_of(7.0, 1.0), KIT))


def test_geometry_against_kit():
    kit = {"sg13_hv_nmos": KIT}
    s2 = math.sqrt(2)
    good = [[1, 1, 400, s2 * 7, s2 * math.sqrt(0.25 + 0.18)], [8, 1, 400, s2 * 7 / math.sqrt(8),
                                                               s2 * math.sqrt(0.25 / 8 + 0.09 / 64 + 0.09)]]
    assert all(cc.ratio_ok(r, cc.GEOMETRY_TOL) for _, r in cc.geometry_vs_kit(good, kit, "sg13_hv_nmos"))
    bad = [list(r) for r in good]
    bad[1][3] /= s2      # a device's sigma where a pair's belongs
    items = cc.geometry_vs_kit(bad, kit, "sg13_hv_nmos")
    assert cc.worst(items)[0] == "8x1 um dVT"
    assert not all(cc.ratio_ok(r, cc.GEOMETRY_TOL) for _, r in items)


# ---------------------------------------------------------------- hand triode

def small_tables(tmp_path, gm_factor=1.0):
    text = open(os.path.join(CASES, "char_triode_small.tsv")).read()
    if gm_factor != 1.0:
        # planted copy: the gm column scaled
        out, planted = [], 0
        for line in text.splitlines():
            f = line.split("\t")
            if not line.startswith("#") and len(f) == len(char.TRIODE_COLUMNS):
                f[5] = f"{float(f[5]) * gm_factor:.7g}"
                planted += 1
            out.append("\t".join(f))
        assert planted == 12, "the planted copy changed no row: the case's columns moved"
        text = "\n".join(out) + "\n"
    (tmp_path / "triode_sg13_hv_nmos_tt.tsv").write_text(text)
    return Tables(str(tmp_path))


def test_triode_hand_on_a_square_law_table(tmp_path):
    t = small_tables(tmp_path)
    assert cc.triode_hand(t, "sg13_hv_nmos", "tt", 27, 1.0) == pytest.approx(1.0, rel=1e-6)
    assert cc.gds_hand(t, "sg13_hv_nmos", "tt", 27, 2.0, vds=0.05, dv=0.05) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_triode_hand_catches_a_planted_gm(tmp_path, factor):
    t = small_tables(tmp_path, factor)
    assert not cc.ratio_ok(cc.triode_hand(t, "sg13_hv_nmos", "tt", 27, 1.0), cc.HAND_TOL)


def test_triode_hand_outside_the_table_fails(tmp_path):
    t = small_tables(tmp_path)
    with pytest.raises(Exception):
        cc.gds_hand(t, "sg13_hv_nmos", "tt", 27, 1.0)       # VDS 0.5 V is off this small grid


# ---------------------------------------------------------------- weak inversion

def gmid_rows(n, temp=27.0, gm_scale=1.0, l=1.0, vds=1.7):
    """A made-up gm/ID curve: ID/W = I0 exp(VGS/(n UT)) (weak inversion) up to 1 uA/um, then flat."""
    ut = (temp + 273.15) / cc.Q_OVER_K
    rows = []
    for vgs in np.arange(0.0, 1.0, 0.025):
        idw = min(1e-15 * math.exp(vgs / (n * ut)), 1e-6)
        gm_id = (1.0 / (n * ut)) if idw < 1e-6 else 0.0
        i = idw * 5
        rows.append([temp, l, vds, vgs, i, gm_id * i * gm_scale, 0.0, gm_id * gm_scale, idw, 1e-14, 1e-16,
                     8e-4, 2.4e-11, 1.3e-11, 2.5e-10, 0.0])
    assert len(rows[0]) == len(char.GMID_COLUMNS)
    return rows


def test_slope_factor_of_a_known_curve():
    (key, n), = cc.slope_factors(gmid_rows(1.4), 27.0)
    assert key == (1.0, 1.7) and n == pytest.approx(1.4, rel=1e-9)
    assert cc.n_ok(n)


@pytest.mark.parametrize("scale", [-1.0, 1e3, 1e-3])
def test_wrong_sign_or_unit_fails(scale):
    (_, n), = cc.slope_factors(gmid_rows(1.4, gm_scale=scale), 27.0)
    assert not cc.n_ok(n)


def test_slope_limits():
    assert cc.n_ok(1.0) and cc.n_ok(cc.N_MAX)
    assert not cc.n_ok(0.999) and not cc.n_ok(cc.N_MAX + 0.001) and not cc.n_ok(math.inf)


def test_worst_n_in_both_orders():
    items = [("a", 1.3), ("b", 2.7), ("c", 0.9)]
    assert cc.worst_n(items) == ("b", 2.7)
    assert cc.worst_n(items[::-1]) == ("b", 2.7)
    assert cc.worst_n([("a", 1.3), ("c", 0.5)]) == ("c", 0.5)
    assert cc.worst_n([("c", 0.5), ("a", 1.3)]) == ("c", 0.5)


def test_no_curve_at_that_temperature_fails():
    with pytest.raises(CharCheckError):
        cc.slope_factors(gmid_rows(1.4, temp=27.0), 125.0)


def test_points_under_the_floor_are_left_out():
    rows = gmid_rows(1.4)
    rows.append([27.0, 1.0, 1.7, 1.2, 1e-16, 1e-12, 0.0, 1e4, 2e-17] + rows[0][9:])   # leakage-level point, absurd gm/ID
    (_, n), = cc.slope_factors(rows, 27.0)
    assert n == pytest.approx(1.4, rel=1e-9)


# ---------------------------------------------------------------- drain capacitance

# an nmos of 10 um in 2 fingers on the small gm/ID case at |VGS| 1.2 V, |VDS| 0.9 V, and the
# operating point that the case's own formulas give it (AD 1.9 pm2, STI edge 0.76 um)
SMALL_CASE = ("sg13_hv_nmos", "tt", 27.0, 10e-6, 1e-6, 2, 1.2, 0.9)
SMALL_OP = {"cdd": 4.5e-15 * 10 / 10, "cjd": 0.82 * (0.8e-3 * 1.9e-12 + 2.4e-11 * 0.76e-6 + 1.3e-11 * 10e-6),
            "cgdol": 2.5e-10 * 1.03 * 10e-6 + 1.2e-10 * 5e-6, "ad": 1.9e-12, "pd": 10.76e-6}


def gmid_tables(tmp_path):
    shutil.copy(os.path.join(CASES, "char_gmid_small.tsv"), tmp_path / "gmid_sg13_hv_nmos_tt.tsv")
    return Tables(str(tmp_path))


def test_drain_ratios_on_the_hand_operating_point(tmp_path):
    items = cc.drain_ratios(gmid_tables(tmp_path), SMALL_CASE, SMALL_OP)
    for name, r, tol in items:
        print(f"drain {name}: ratio {r:.6f}")
        assert cc.ratio_ok(r, tol), name


@pytest.mark.parametrize("planted,fails", [({"cjd": 1.1}, "junction against cjd"),
                                           ({"cgdol": 1.3, "cjd": 1.3}, "total against cdd + cjd + cgdol"),
                                           ({"pd": 1.01}, "PD against the kit's"), ({"ad": 2.0}, "AD against the kit's")])
def test_drain_ratios_catch_a_planted_figure(tmp_path, planted, fails):
    op = {k: v * planted.get(k, 1.0) for k, v in SMALL_OP.items()}
    bad = [name for name, r, tol in cc.drain_ratios(gmid_tables(tmp_path), SMALL_CASE, op) if not cc.ratio_ok(r, tol)]
    assert fails in bad


def test_drain_deck_draws_each_device_the_right_way_up():
    pmos = cc.drain_deck(cc.DRAIN_CASES[0])
    assert ".lib cornerMOShv.lib mos_tt" in pmos and ".temp 27" in pmos
    assert "Vs s 0 3.3" in pmos and "Vg g 0 2.1" in pmos and "Vd d 0 1.65" in pmos
    assert "X1 d g s s sg13_hv_pmos w=435u l=20u ng=1" in pmos
    nmos = cc.drain_deck(cc.DRAIN_CASES[1])
    assert ".lib cornerMOShv.lib mos_ss" in nmos and ".temp 125" in nmos
    assert "Vs s 0 0" in nmos and "Vd d 0 1.4" in nmos and "X1 d g s s sg13_hv_nmos w=8u l=1u ng=2" in nmos
    assert "@n.x1.nsg13_hv_nmos[cgdol]" in nmos


def test_drain_op_reads_parameters_and_refuses_a_missing_vector():
    op = {"@n.x1.nsg13_hv_nmos[cdd]": 1.0, "@n.x1.nsg13_hv_nmos[cjd]": 2.0, "@n.x1.nsg13_hv_nmos[cgdol]": 3.0,
          "v(@n.x1.nsg13_hv_nmos[ad])": 4.0, "v(@n.x1.nsg13_hv_nmos[pd])": 5.0}
    assert cc.drain_op(op, "sg13_hv_nmos") == {"cdd": 1.0, "cjd": 2.0, "cgdol": 3.0, "ad": 4.0, "pd": 5.0}
    del op["@n.x1.nsg13_hv_nmos[cjd]"]
    with pytest.raises(CharCheckError, match="cjd"):
        cc.drain_op(op, "sg13_hv_nmos")
