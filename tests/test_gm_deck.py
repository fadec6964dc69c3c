"""The gm and offset benches' measurement lines (benches/gm.spice, benches/gm_offset.spice), run by
ngspice on known-answer stand-ins for both unit cells (tests/cases/gm_known_cell.spice): every
figure against its hand value."""
import math
import os
import subprocess

import pytest

from kavsize.gmcheck import FIGURE, ngspice_dir
from kavsize.params import read_params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "tests", "cases", "gm_known_cell.spice")
PARAM = read_params(os.path.join(ROOT, "sizing", "lpf_bridge.param"))
LO, HI = PARAM["vtune_lo"] * 1e3, PARAM["vtune_hi"] * 1e3
VT = [50, 100, 200, LO, HI, 400, 600]
KG = {"matched": 50e-6, "fast": 100e-6}
F0 = 1e7
STEP_AT = 200.5e-9      # the pulse's 1 ns edge, taken at its middle


def run_deck(tmp_path, bench, qx):
    env = ngspice_dir(str(tmp_path))   # raises if ngspice, PDK_ROOT or the kit is missing
    text = open(os.path.join(ROOT, "benches", bench)).read()
    assert ".include $ROOT/sizing/lpf_bridge.param" in text
    text = text.replace("$ROOT", ROOT)
    head = (".lib cornerMOShv.lib mos_tt\n.temp 27\n.param vdd = 3.3\n"
            f".include {CELL}\n.param qx = {qx}\n")
    # after the title line, before the deck's own lines
    title, rest = text.split("\n", 1)
    (tmp_path / "run.sp").write_text(title + "\n" + head + rest)
    print(f"gm deck: ngspice {bench}, qx {qx}")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    figs = {}
    for line in r.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figs.setdefault(m.group(1), []).append(float(m.group(2)))
    return figs


def settle_by_hand(q, tol=0.01):
    """Last time (s, from the step) where the unit step response of a second-order low-pass
    (f0 F0, quality q) is outside 1 +- tol, on a 0.05 ns grid."""
    w0, z = 2 * math.pi * F0, 1 / (2 * q)
    last = 0.0
    for i in range(1, 40000):
        t = i * 0.05e-9
        if z < 1:
            wd = w0 * math.sqrt(1 - z * z)
            y = 1 - math.exp(-z * w0 * t) * (math.cos(wd * t) + z / math.sqrt(1 - z * z) * math.sin(wd * t))
        else:
            y = 1 - math.exp(-w0 * t) * (1 + w0 * t)
        if abs(1 - y) > tol:
            last = t
    return last


@pytest.fixture(scope="module")
def peaked(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("q2"), "gm.spice", 2)


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("q05"), "gm.spice", 0.5)


@pytest.fixture(scope="module")
def offset(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("os"), "gm_offset.spice", 2)


def test_vtune_points_are_the_sizings(peaked):
    assert peaked["vtune_mv"] == pytest.approx(VT, abs=1e-6)


@pytest.mark.parametrize("cell", ["matched", "fast"])
def test_gm_in_sense_and_scale(peaked, cell):
    k = KG[cell]
    assert peaked[f"{cell}_gm_us"] == pytest.approx([k * v * 1e-3 * 1e6 for v in VT], rel=1e-4)
    assert peaked[f"{cell}_gm1m_us"] == pytest.approx(peaked[f"{cell}_gm_us"], rel=1e-4)
    assert peaked[f"{cell}_gm_span"] == pytest.approx([8.0], rel=1e-4)


@pytest.mark.parametrize("cell", ["matched", "fast"])
def test_track_rout_cin(peaked, cell):
    assert peaked[f"{cell}_track_mv"] == pytest.approx([0.5] * 2 * len(VT), abs=1e-4)
    assert peaked[f"{cell}_rout_mohm"] == pytest.approx([1000.0] * len(VT), rel=1e-3)
    assert peaked[f"{cell}_cin_ff"] == pytest.approx([500.0] * len(VT), rel=1e-3)


@pytest.mark.parametrize("cell", ["matched", "fast"])
def test_regulator_peak_where_it_peaks(peaked, cell):
    want = 20 * math.log10(2 / math.sqrt(1 - 1 / 16))
    assert peaked[f"{cell}_reg_peak_db"] == pytest.approx([want] * len(VT), abs=0.3)
    assert peaked[f"{cell}_reg_bw_mhz"] == pytest.approx([14.85] * len(VT), rel=0.02)


@pytest.mark.parametrize("cell", ["matched", "fast"])
def test_regulator_peak_where_it_does_not(flat, cell):
    # the greatest value now lies at the sweep's first point, not in its middle
    assert flat[f"{cell}_reg_peak_db"] == pytest.approx([0.0] * len(VT), abs=0.01)
    assert flat[f"{cell}_reg_bw_mhz"] == pytest.approx([10 * math.sqrt(math.sqrt(2) - 1)] * len(VT), rel=0.02)


@pytest.mark.parametrize("q, fixture", [(2, "peaked"), (0.5, "flat")])
def test_step_settling_against_the_hand_response(q, fixture, request):
    figs = request.getfixturevalue(fixture)
    want = (settle_by_hand(q) + STEP_AT - 200e-9) * 1e9
    print(f"gm deck: settling at Q {q}: by hand {want:.1f} ns")
    for cell in ("matched", "fast"):
        assert figs[f"{cell}_settle_ns"] == pytest.approx([want], rel=0.03)


def test_offset_sense_and_scale(offset):
    assert offset["vtune_mv"] == pytest.approx([50, LO, HI], abs=1e-6)
    for cell, k in KG.items():
        # 10 nA sunk at outp over the stand-in's gm at each point
        for name, v in (("vos_mv", 50), ("vos_lo_mv", LO), ("vos_hi_mv", HI)):
            assert offset[f"{cell}_{name}"] == pytest.approx([1e3 * 10e-9 / (k * v * 1e-3)], rel=1e-3)
