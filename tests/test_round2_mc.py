"""Offset study, second round: the result table and the slow path mapping."""
import os
import shutil

import pytest

from kavsize.params import read_params
from studies import round2_mc as r2

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
HAND = read_params(os.path.join(CASES, "hand_start.param"))


def results(tmp_path, lo, hi):
    # place case files under the names the table reads
    for name, edge in ((lo, "fc_lo"), (hi, "fc_hi")):
        if name is not None:
            shutil.copy(os.path.join(CASES, f"round2_mc_{name}.json"), tmp_path / f"tt_{edge}.json")
    return str(tmp_path)


# ---------------------------------------------------------------- the table

def test_ratios_just_inside_pass(tmp_path):
    print("rows: ratios 1.19 and 0.81 on each figure")
    lines, misses = r2.rows(results(tmp_path, "lo_inside", "hi_inside"))
    assert misses == []
    assert len(lines) == 4
    assert "| 1.19 / 0.81 / 1.19 | yes |" in lines[2]
    assert "| 0.81 / 1.19 / 0.81 | yes |" in lines[3]
    assert lines[2].startswith("| fc_lo | 200.0 | 4.00 | 200 | 7 | 0.297, 0.203 | 0.250 | 2.38 | 2.00 |")
    assert "`python -m studies.round2_mc --samples 200 --seed 7` (2026-12-23)" in lines[2]


def test_ratios_just_past_are_misses(tmp_path):
    print("rows: ratios 1.21 and 0.79 on each figure")
    lines, misses = r2.rows(results(tmp_path, "lo_past", "hi_past"))
    assert "| 1.21 / 0.79 / 1.21 | no: p, n, offset |" in lines[2]
    assert "| 0.79 / 1.21 / 0.79 | no: p, n, offset |" in lines[3]
    assert len(misses) == 6
    assert misses[0].startswith("tt fc_lo, VDS 200.0 mV: X - vtune sigma (p) 0.302 mV against the model's 0.250 mV")
    assert misses[5].startswith("tt fc_hi, VDS 300.0 mV: unit offset sigma 1.580 mV against the model's 2.000 mV")


def test_one_edge_past_the_other_inside(tmp_path):
    lines, misses = r2.rows(results(tmp_path, "lo_inside", "hi_past"))
    assert len(misses) == 3 and all(m.startswith("tt fc_hi") for m in misses)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(r2.Round2Error, match="no result folder .*nowhere"):
        r2.rows(str(tmp_path / "nowhere"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(r2.Round2Error, match="no result .*tt_fc_hi.json"):
        r2.rows(results(tmp_path, "lo_inside", None))


def test_garbled_json_fails(tmp_path):
    with pytest.raises(r2.Round2Error, match="tt_fc_hi.json: not JSON"):
        r2.rows(results(tmp_path, "lo_inside", "garbled"))


def test_json_without_summary_fails(tmp_path):
    with pytest.raises(r2.Round2Error, match="tt_fc_hi.json: no summary"):
        r2.rows(results(tmp_path, "lo_inside", "no_summary"))


def test_other_edge_in_the_file_fails(tmp_path):
    with pytest.raises(r2.Round2Error, match="tt_fc_lo.json: not the fc_lo row"):
        r2.rows(results(tmp_path, "hi_inside", "hi_inside"))


# ---------------------------------------------------------------- the slow path

def test_mapping_of_an_off_grid_sizing():
    # 553.59 um: 56 devices of 9.8855 um; 7.78 uA / 0.67 uA = 11.61: 12 devices, 8.04 uA
    s = r2.slow_path(553.59e-6, 7.78e-6, 0.67e-6)
    assert s["ms_m"] == 56
    assert s["ms_w"] == pytest.approx(9.88554e-6, rel=1e-5)
    assert s["mst_m"] == 12
    assert s["islow"] == pytest.approx(8.04e-6)


def test_whole_multiples_stay_as_they_are():
    s = r2.slow_path(240e-6, 3e-6, 1e-6)
    assert (s["ms_m"], s["mst_m"]) == (24, 3)
    assert s["ms_w"] == pytest.approx(10e-6)
    assert s["islow"] == pytest.approx(3e-6)


def test_just_past_a_multiple_takes_another_device():
    s = r2.slow_path(240.01e-6, 3e-6, 1e-6)
    assert s["ms_m"] == 25
    assert s["ms_w"] == pytest.approx(9.6004e-6)


def test_tail_rounds_to_the_nearest_device():
    assert r2.slow_path(240e-6, 11.4e-6, 1e-6)["mst_m"] == 11
    assert r2.slow_path(240e-6, 11.6e-6, 1e-6)["mst_m"] == 12
    assert r2.slow_path(240e-6, 0.6e-6, 1e-6)["mst_m"] == 1


def test_tail_under_half_a_device_fails():
    with pytest.raises(r2.Round2Error, match="less than half of ireg"):
        r2.slow_path(240e-6, 0.4e-6, 1e-6)


def test_variant_sizes_take_the_sizing():
    print("variant_sizes: hand_start sizes with a slow path of 553.59 um and 7.78 uA")
    p = dict(HAND, ireg=0.67e-6, ms3_w=553.59e-6, ms3_l=3.3e-6, ms10_w=7.5e-6, ms10_l=20e-6, islow=7.78e-6)
    variant = read_params(os.path.join(ROOT, r2.VARIANT_PARAM))
    sizes, slow = r2.variant_sizes(p, variant)
    assert sizes["ms_m"] == 56 and sizes["mst_m"] == 12
    assert sizes["ms_m"] * sizes["ms_w"] == pytest.approx(553.59e-6)
    assert sizes["ms_l"] == pytest.approx(3.3e-6)
    assert sizes["ml_w"] == pytest.approx(7.5e-6) and sizes["ml_l"] == pytest.approx(10e-6)
    assert sizes["ireg"] == pytest.approx(0.67e-6) and sizes["m1_w"] == HAND["m1_w"]
    assert set(sizes) <= set(variant)
    assert slow["islow"] == pytest.approx(8.04e-6)


def test_sizing_with_a_folded_regulator_fails(tmp_path):
    for src, dst in (("hand_start.param", "lpf_bridge.param"), ("hand_start.counts.yaml", "lpf_bridge.counts.yaml")):
        shutil.copy(os.path.join(CASES, src), tmp_path / dst)
    (tmp_path / "lpf_codes.tsv").write_text("")
    with pytest.raises(r2.Round2Error, match="folded regulator"):
        r2.load_sizing(str(tmp_path), os.path.join(ROOT, "spec", "lpf_bridge.yaml"))


def test_missing_sizing_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "hand_start.param"), tmp_path / "lpf_bridge.param")
    with pytest.raises(r2.Round2Error, match="no lpf_bridge.counts.yaml"):
        r2.load_sizing(str(tmp_path), os.path.join(ROOT, "spec", "lpf_bridge.yaml"))

