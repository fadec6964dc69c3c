"""Tests of benchmarks/size_speed.py: its comparison of two evaluations of a member just inside and
just past 1e-9 relative, in both orders, and its failure on missing tables or no points."""
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benchmarks", "size_speed.py")
spec = importlib.util.spec_from_file_location("size_speed", SCRIPT)
speed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(speed)

VIOL = {"offset_lo": (0.2, "tt", "tuned to fc_lo", 7.2), "window": (0.0, "ss_hot", "tuned to fc_hi", None)}
ONE = ((10.0, 0.2, 0.0), VIOL, 352.9e-6)


def test_close_just_inside_and_just_past():
    assert speed.close(1.0, 1.0 + 0.9e-9) and speed.close(1.0 + 0.9e-9, 1.0)
    assert not speed.close(1.0, 1.0 + 1.1e-9) and not speed.close(1.0 + 1.1e-9, 1.0)
    assert speed.close(None, None) and not speed.close(None, 0.0) and not speed.close(0.0, None)
    assert speed.close("tt", "tt") and not speed.close("tt", "ss_hot")


@pytest.mark.parametrize("swap", [False, True])
def test_differences_name_each_figure_in_either_order(swap):
    other = ((10.0, 0.2, 0.0), dict(VIOL, offset_lo=(0.2, "ss_hot", "tuned to fc_lo", 7.3)), 352.9e-6 * (1 + 2e-9))
    a, b = (other, ONE) if swap else (ONE, other)
    lines = speed.differences(a, b)
    assert len(lines) == 3
    assert any(x.startswith("offset_lo corner") for x in lines)
    assert any(x.startswith("offset_lo value") for x in lines)
    assert any(x.startswith("worst supply") for x in lines)
    assert speed.differences(ONE, ONE) == []


def test_a_missing_constraint_is_a_difference():
    fewer = (ONE[0], {"offset_lo": VIOL["offset_lo"]}, ONE[2])
    assert speed.differences(ONE, fewer) and speed.differences(fewer, ONE)


@pytest.mark.parametrize("args,word", [(["--tables", "build/no_such_tables"], "no table"),
                                       (["--points", "0"], "--points must be at least 1")])
def test_missing_tables_or_no_points_fail(tmp_path, args, word):
    r = subprocess.run([sys.executable, SCRIPT] + args, cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2, r.stdout + r.stderr
    assert word in r.stdout
