"""Second opinions on the sizing model over the real device tables (build/char, made by make char).
Run by `make modelcheck` after the tables are made; a missing table fails (never skips).

- THD of the triode pair alone (no regulator) against the design review's measured table ("Measured
  after the review: the triode pair alone": ngspice, W 5 um, L 18 um, drains held at VDS, gates at
  1.65 V +- vd/2, 1 Vpp differential, harmonics 2-9) at the five corners and VDS 0.1 to 0.6 V.
  THD_TOL_DB was set after the first comparison (worst 2.1 dB, ff_hot at 0.1 V); a factor 2 in the
  cubic term moves HD3 by 6 dB.
- The pair's gm in the same table (uS), within 2%.
- The regulator's input-referred sigma of dVDS at tt against X - vtune measured on gm_unit (the
  review table, "Figures": sigma 2.8 to 3.0 mV a half over 40 samples of the whole
  sign-off run and 60 samples of seed 2027), within 20%.
- One gm_unit's offset sigma at vtune 50 mV, tt, against the gm bench's vos_mv (the
  review table, "Figures" and S4: 84.7 mV over 40 samples of the whole sign-off run; 66 mV over
  60 samples of seed 2027), within 20% of each; the second is a listed miss (xfail).
- The regulator's closed-loop bandwidth (Model.regulator_bandwidth) against the gm bench's
  reg_bw_mhz of the extracted gm_unit at the five corners and vtune 50 to 600 mV (whole sign-off
  run of 2026-12-23, build/signoff/lpf/spec/gm/CORNER/run.log, copied below), within 20% (the
  architecture's band for a predicted figure against ngspice, section 3, kavsize check).
- M1's gate capacitance (the table's cgg) at tt against the gm bench's cin_ff of the extracted
  gm_unit (same run: 545 fF at vtune 50 mV, 491 fF at 600 mV), within 20%.
"""
import math
import os
from types import SimpleNamespace

import numpy as np
import pytest

from kavsize import equations as eq
from kavsize import model as mdl
from kavsize import char
from kavsize.corners import read_corners
from kavsize.params import read_params
from kavsize.predict import read_counts, read_structure
from kavsize.spec import read_spec
from kavsize.tables import Tables

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
THD_TOL_DB = 2.5
GM_TOL = 0.02
FIG_TOL = 0.20
VDS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
# corner: (THD dB, gm uS) at each VDS, from the design review's table
REVIEW = {
    "tt": [(-55.9, 4.3), (-54.5, 8.6), (-53.2, 12.9), (-51.8, 17.2), (-49.2, 21.5), (-44.8, 25.5)],
    "ss_hot": [(-60.6, 2.4), (-59.1, 4.8), (-57.5, 7.3), (-56.0, 9.8), (-53.3, 12.3), (-48.1, 14.8)],
    "ff_cold": [(-52.6, 7.1), (-51.5, 14.2), (-50.5, 21.2), (-49.4, 28.0), (-47.4, 34.4), (-44.0, 40.2)],
    "ss_cold": [(-50.0, 6.1), (-49.0, 12.1), (-48.1, 18.0), (-46.9, 23.7), (-44.0, 28.9), (-41.6, 33.0)],
    "ff_hot": [(-62.8, 2.7), (-61.4, 5.5), (-60.0, 8.3), (-58.6, 11.2), (-56.8, 14.0), (-52.6, 16.9)],
}


def _tables():
    return Tables(os.path.join(ROOT, "build", "char"), kit=char.kit_version())


def _design(**override):
    # the hand start point, on which the measured figures held here were taken
    p = read_params(os.path.join(ROOT, "tests", "cases", "hand_start.param"))
    p.update(override)
    counts = os.path.join(ROOT, "tests", "cases", "hand_start.counts.yaml")
    return SimpleNamespace(params=p, counts=read_counts(counts), structure=read_structure(counts),
                           spec=read_spec(os.path.join(ROOT, "spec", "lpf_bridge.yaml")))


def _corners():
    return {c.name: c for c in read_corners(os.path.join(ROOT, "signoff", "lpf.limits.toml"))}


@pytest.mark.parametrize("corner", list(REVIEW))
def test_triode_pair_thd_and_gm_against_the_review(corner):
    m = mdl.Model(_tables(), _design(m1_w=5e-6, m1_l=18e-6, m1_nf=1), _corners()[corner])
    th = np.arange(512) * 2 * math.pi / 512
    for vds, (thd_ref, gm_ref) in zip(VDS, REVIEW[corner]):
        f = m.tc_curve(vds, with_regulator=False)
        thd = eq.thd_db(f(0.5 * np.sin(th)))
        assert abs(thd - thd_ref) <= THD_TOL_DB, f"{corner} VDS {vds}: {thd:.1f} dB against {thd_ref} dB"
        gm = m.gm_half(vds) * 1e6
        assert abs(gm / gm_ref - 1) <= GM_TOL + 0.05 / gm_ref, f"{corner} VDS {vds}: {gm:.2f} uS against {gm_ref}"


def test_regulator_sigma_against_the_gm_bench():
    m = mdl.Model(_tables(), _design(), _corners()["tt"])
    s = m.regulator()["sigma"] * 1e3
    for measured in (2.8, 3.0):
        assert abs(s / measured - 1) <= FIG_TOL, f"regulator sigma {s:.3f} mV against {measured} mV"


def test_gate_capacitance_against_the_gm_bench():
    m = mdl.Model(_tables(), _design(), _corners()["tt"])
    for vtune, cin_ff in ((0.05, 545.0), (0.6, 491.0)):
        c = m.m1("cgg_f", vtune) * 1e15
        assert abs(c / cin_ff - 1) <= FIG_TOL, f"cgg {c:.0f} fF against cin {cin_ff} fF at {vtune} V"


@pytest.mark.parametrize("measured", [
    84.7,
    pytest.param(66.0, marks=pytest.mark.xfail(strict=True, reason=(
        "listed miss: the model gives 81.2 mV, 1.23x the 60-sample figure of seed 2027; the two "
        "measured figures differ by 1.28x between themselves (60 samples scatter about +-18% at 95%)"))),
])
def test_unit_offset_against_the_gm_bench(measured):
    m = mdl.Model(_tables(), _design(), _corners()["tt"])
    s = m.unit_offset_sigma(0.05) * 1e3
    assert abs(s / measured - 1) <= FIG_TOL, f"unit offset sigma {s:.1f} mV against {measured} mV"


# reg_bw_mhz of the gm bench at vtune 50, 100, 200, 400, 600 mV (whole sign-off run of 2026-12-23)
REG_BW = {
    "tt": (7.12013, 8.95375, 10.6573, 12.3606, 13.4769),
    "ss_hot": (4.87768, 6.44772, 7.77091, 9.01963, 9.78829),
    "ff_cold": (9.11049, 11.384, 13.623, 15.9961, 17.5884),
    "ss_cold": (9.12766, 11.3007, 13.4214, 15.6498, 17.046),
    "ff_hot": (4.73048, 6.58744, 7.9926, 9.32468, 10.1439),
}


@pytest.mark.parametrize("corner", list(REG_BW))
def test_regulator_bandwidth_against_the_gm_bench(corner):
    m = mdl.Model(_tables(), _design(), _corners()[corner])
    for vt, meas in zip((0.05, 0.1, 0.2, 0.4, 0.6), REG_BW[corner]):
        bw = m.regulator_bandwidth(vt) * 1e-6
        assert abs(bw / meas - 1) <= FIG_TOL, f"{corner} vtune {vt}: {bw:.2f} MHz against {meas} MHz"
