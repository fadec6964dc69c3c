"""The gm bench's measurement lines (benches/gm.spice), run by ngspice on a known-answer stand-in
for gm_unit (tests/cases/gm_known_cell.spice): every figure against its hand value."""
import math
import os
import subprocess

import pytest

from kavsize.gmcheck import FIGURE, ngspice_dir

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "gm.spice")
CELL = os.path.join(ROOT, "tests", "cases", "gm_known_cell.spice")
VT = [50, 100, 200, 400, 600]


def run_deck(tmp_path, qx):
    env = ngspice_dir(str(tmp_path))   # raises if ngspice, PDK_ROOT or the kit is missing
    text = open(DECK).read()
    assert ".include $ROOT/sizing/lpf_bridge.param" in text
    text = text.replace("$ROOT", ROOT)
    head = (".lib cornerMOShv.lib mos_tt\n.temp 27\n.param vdd = 3.3\n"
            f".include {CELL}\n.param qx = {qx}\n")
    # after the title line, before the deck's own lines
    title, rest = text.split("\n", 1)
    (tmp_path / "run.sp").write_text(title + "\n" + head + rest)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    figs = {}
    for line in r.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figs.setdefault(m.group(1), []).append(float(m.group(2)))
    return figs


@pytest.fixture(scope="module")
def peaked(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("q2"), 2)


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("q05"), 0.5)


def test_gm_in_sense_and_scale(peaked):
    assert peaked["vtune_mv"] == pytest.approx(VT)
    assert peaked["gm_us"] == pytest.approx([50e-6 * v * 1e-3 * 1e6 for v in VT], rel=1e-4)
    assert peaked["gm1m_us"] == pytest.approx(peaked["gm_us"], rel=1e-4)
    assert peaked["gm_span"] == pytest.approx([8.0], rel=1e-4)


def test_track_rout_cin_offset(peaked):
    assert peaked["track_mv"] == pytest.approx([0.5] * 10, abs=1e-4)
    assert peaked["rout_mohm"] == pytest.approx([1000.0] * 5, rel=1e-3)
    assert peaked["cin_ff"] == pytest.approx([500.0] * 5, rel=1e-3)
    assert peaked["vos_mv"] == pytest.approx([4.0], rel=1e-3)


def test_regulator_peak_where_it_peaks(peaked):
    want = 20 * math.log10(2 / math.sqrt(1 - 1 / 16))
    assert peaked["reg_peak_db"] == pytest.approx([want] * 5, abs=0.3)
    assert peaked["reg_bw_mhz"] == pytest.approx([14.85] * 5, rel=0.02)


def test_regulator_peak_where_it_does_not(flat):
    # the greatest value now lies at the sweep's first point, not in its middle
    assert flat["reg_peak_db"] == pytest.approx([0.0] * 5, abs=0.01)
    assert flat["reg_bw_mhz"] == pytest.approx([10 * math.sqrt(math.sqrt(2) - 1)] * 5, rel=0.02)
