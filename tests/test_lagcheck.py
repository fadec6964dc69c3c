"""Tests of the M1 lag check (kavsize.lagcheck)"""
import math
import os
import shutil

import pytest

from kavsize import lagcheck
from kavsize.corners import Corner
from kavsize.gmcheck import CheckError
from kavsize.lagcheck import TOLERANCE, compare, corner_points, hand_lag, lag_deck, measured_lag, read_figures

F_HI = 1.5e6
# the log of the lag deck at tt, 27 C, VDS 241.2 mV on the sizing of issue 23, as ngspice printed it
REFERENCE = """
Note: No compatibility mode selected!


Circuit: * m1 at tt, vds 241.2 mv: phase of the drain current, drain held (kavsize lagcheck)

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
gm_s = 3.143310e-05
cgg_f = 4.928930e-13
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ph_lo_deg = -2.78334e-03
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 1
ph_hi_deg = -4.16764e+00
ngspice-45 done
"""


def planted(tmp_path, edit, name="run.log"):
    """The reference log with each line passed through edit (a line to the lines that replace
    it), written into tmp_path."""
    path = tmp_path / name
    path.write_text("\n".join(out for line in REFERENCE.split("\n") for out in edit(line)))
    return str(path)


@pytest.fixture
def log(tmp_path):
    return planted(tmp_path, lambda line: [line], "reference.log")


def corner(name, process="tt", temp=27.0):
    return Corner(name, process, 3.3, temp, None, None, 1.0)


# ---------------------------------------------------------------- comparison

@pytest.mark.parametrize("ratio,ok", [
    (1 + TOLERANCE + 1e-4, False),
    (1 - TOLERANCE - 1e-4, False),
    (1 + TOLERANCE - 1e-4, True),
    (1 - TOLERANCE + 1e-4, True),
    (-1.0, False),
    (2.0, False),
    (0.5, False),
])
def test_compare_limits(ratio, ok):
    model = 3.7
    got, r = compare(ratio * model, model)
    assert got is ok
    assert r == pytest.approx(ratio)


@pytest.mark.parametrize("measured,model", [(4.0, 0.0), (4.0, -3.0), (math.nan, 4.0), (4.0, math.nan),
                                             (math.inf, 4.0)])
def test_compare_undecided_fails(measured, model):
    assert compare(measured, model)[0] is False


# ---------------------------------------------------------------- log reader

def test_reference_log(log):
    figures = read_figures(log)
    assert figures["gm_s"] == pytest.approx(3.14331e-05)
    assert figures["cgg_f"] == pytest.approx(4.92893e-13)
    assert measured_lag(figures) == pytest.approx(4.16764 - 0.00278334)
    assert hand_lag(figures, F_HI) == pytest.approx(math.degrees(2 * math.pi * F_HI * 0.5 * 4.92893e-13 / 3.14331e-05))


def test_missing_log_fails(tmp_path):
    with pytest.raises(CheckError, match="no log"):
        read_figures(str(tmp_path / "run.log"))


def test_empty_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("")
    with pytest.raises(CheckError, match="no gm_s"):
        read_figures(str(path))


@pytest.mark.parametrize("old,new", [
    ("ph_hi_deg = -4.16764e+00", "ph_hi_deg = -4.16x64e+00"),
    ("ph_hi_deg = -4.16764e+00", "ph_hi_deg = nan"),
    ("gm_s = 3.143310e-05", "gm_s = 3.143310e-05 S"),
    ("ph_lo_deg = -2.78334e-03", "ph_lo_deg ="),
])
def test_garbled_figure_fails(tmp_path, old, new):
    path = planted(tmp_path, lambda line: [new] if line == old else [line])
    with pytest.raises(CheckError, match="unparsed figure line"):
        read_figures(path)


@pytest.mark.parametrize("name", lagcheck.FIGURES)
def test_missing_figure_fails(tmp_path, name):
    path = planted(tmp_path, lambda line: [] if line.startswith(name + " =") else [line])
    with pytest.raises(CheckError, match=f"no {name}"):
        read_figures(path)


def test_figure_twice_fails(tmp_path):
    path = planted(tmp_path, lambda line: [line, line] if line.startswith("ph_hi_deg") else [line])
    with pytest.raises(CheckError, match="twice"):
        read_figures(path)


def test_ngspice_error_fails(tmp_path):
    path = planted(tmp_path, lambda line: [line, "Error: no such device or model name sg13_hv_nmos"]
                   if line.startswith("Circuit:") else [line])
    with pytest.raises(CheckError, match="Error"):
        read_figures(path)


def test_negative_gm_fails(tmp_path):
    path = planted(tmp_path, lambda line: ["gm_s = -3.143310e-05"] if line.startswith("gm_s") else [line])
    with pytest.raises(CheckError, match="not an NMOS"):
        read_figures(path)


# ---------------------------------------------------------------- corners and deck

def test_corner_points():
    params = {"vtune_tt_hi": 0.2412, "vtune_ss_hot_hi": 0.4518, "vtune_tt_lo": 0.2206}
    points = corner_points(params, [corner("tt"), corner("ss_hot", "ss", 125.0)])
    assert [(c.name, v) for c, v in points] == [("tt", 0.2412), ("ss_hot", 0.4518)]


def test_missing_corner_fails():
    with pytest.raises(CheckError, match="vtune_ff_hot_hi"):
        corner_points({"vtune_tt_hi": 0.2412, "vtune_ff_hot_lo": 0.29}, [corner("tt"), corner("ff_hot", "ff")])


@pytest.mark.parametrize("nf,vds,f_hi,match", [
    (2.5, 0.24, F_HI, "not a count"),
    (0, 0.24, F_HI, "not a count"),
    (6, 0.0, F_HI, "triode range"),
    (6, 1.01, F_HI, "triode range"),
    (6, 0.24, 1e3, "not above"),
])
def test_deck_rejects(nf, vds, f_hi, match):
    with pytest.raises(CheckError, match=match):
        lag_deck(1.73e-6, 11.57e-6, nf, 1.65, vds, "tt", 27, f_hi)


def test_deck_draws_the_unit():
    deck = lag_deck(1.73e-6, 11.57e-6, 6, 1.65, 0.2412, "ss", 125, F_HI)
    assert ".lib cornerMOShv.lib mos_ss" in deck
    assert ".temp 125" in deck
    assert "XM1 d g 0 0 sg13_hv_nmos w=1.73e-06 l=1.157e-05 ng=1 m=6" in deck
    assert "Vd d 0 0.2412" in deck
    assert "ac lin 1 1.5e+06 1.5e+06" in deck


# ---------------------------------------------------------------- ngspice on the kit

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    deck = lag_deck(2e-6, 5e-6, 2, 1.65, 0.3, "tt", 27, F_HI)
    with pytest.raises(CheckError):
        lagcheck.run_deck(deck, str(tmp_path))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    deck = lag_deck(2e-6, 5e-6, 2, 1.65, 0.3, "tt", 27, F_HI)
    with pytest.raises(CheckError, match="PDK_ROOT"):
        lagcheck.run_deck(deck, str(tmp_path))


def test_unknown_model_section_fails(tmp_path):
    deck = lag_deck(2e-6, 5e-6, 2, 1.65, 0.3, "xx", 27, F_HI)
    with pytest.raises(CheckError):
        read_figures(lagcheck.run_deck(deck, str(tmp_path)))


def test_kit_lag_against_hand(tmp_path):
    """M1 of 2 x 2 um x 5 um at tt, 27 C, VGS 1.65 V, VDS 0.3 V: the measured lag against
    2*pi*f*0.5*cgg/gm from the same run's operating point. 10 % catches a factor of 2, a lost
    sign or degrees taken for radians."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = lag_deck(2e-6, 5e-6, 2, 1.65, 0.3, "tt", 27, F_HI)
    figures = read_figures(lagcheck.run_deck(deck, str(tmp_path)))
    measured, hand = measured_lag(figures), hand_lag(figures, F_HI)
    print(f"lag at tt: measured {measured:.4g} deg, hand 0.5*cgg/gm {hand:.4g} deg")
    assert measured > 0
    ok, ratio = compare(measured, hand, tolerance=0.10)
    assert ok, f"measured/hand = {ratio:.4g}"


# ---------------------------------------------------------------- whole check

class StubSpec:
    fc_hi_hz = F_HI


class StubDesign:
    params = {"m1_w": 1.73e-6, "m1_l": 11.57e-6, "m1_nf": 6.0, "vtune_tt_hi": 0.2412, "vtune_ss_hot_hi": 0.4518}
    spec = StubSpec()


@pytest.mark.parametrize("log_of", [
    lambda corner_name, folder, ref: ref,
    lambda corner_name, folder, ref: ref if corner_name == "tt" else os.path.join(folder, "none.log"),
])
def test_run_fails_on_a_silent_corner(tmp_path, monkeypatch, log_of, log):
    """The model sits at the tt log's lag, so tt passes; ss_hot is given the tt log too (its
    figures then lie outside) or no log at all."""
    model = {"tt": 4.1, "ss_hot": 2.0}
    monkeypatch.setattr(lagcheck, "model_lag", lambda tables, design, c, vds, f: (model[c.name], 1.65))
    monkeypatch.setattr(lagcheck, "run_deck", lambda deck, folder, pdk_root=None:
                        log_of(os.path.basename(folder), folder, log))
    out = tmp_path / "lagcheck.md"
    ok, rows = lagcheck.run(StubDesign(), None, [corner("tt"), corner("ss_hot", "ss", 125.0)],
                            out=str(out), workdir=str(tmp_path / "runs"), echo=lambda *a, **k: None)
    assert ok is False
    assert [r["ok"] for r in rows] == [True, False]
    assert "Result: FAIL" in out.read_text()


def test_run_passes_when_every_corner_agrees(tmp_path, monkeypatch, log):
    monkeypatch.setattr(lagcheck, "model_lag", lambda tables, design, c, vds, f: (4.0, 1.65))
    monkeypatch.setattr(lagcheck, "run_deck", lambda deck, folder, pdk_root=None: log)
    ok, rows = lagcheck.run(StubDesign(), None, [corner("tt"), corner("ss_hot", "ss", 125.0)],
                            workdir=str(tmp_path), echo=lambda *a, **k: None)
    assert ok is True
    assert rows[0]["ratio"] == pytest.approx(4.16486 / 4.0, rel=1e-4)


def test_run_without_corners_fails():
    with pytest.raises(CheckError, match="no corner"):
        lagcheck.run(StubDesign(), None, [])
