"""Tests of the sizing file reader."""
import os

import pytest

from kavsize.params import ParamError, read_params, spice_number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def test_reads_the_committed_sizing_on_the_grid():
    p = read_params(os.path.join(ROOT, "sizing", "lpf_bridge.param"))
    for k in ("m1_w", "m1_l", "m2_w", "m3_w", "cap_w", "cap_l"):
        assert abs(p[k] / 1e-8 - round(p[k] / 1e-8)) < 1e-6, k     # 0.01 um
    assert p["vcm"] == pytest.approx(1.65)


def test_reads_the_hand_start_point():
    p = read_params(os.path.join(CASES, "hand_start.param"))
    assert p["m1_w"] == pytest.approx(3e-6)
    assert p["m1_l"] == pytest.approx(20e-6)
    assert p["vcm"] == pytest.approx(1.65)
    # the start point of issue 2: W/L 0.3 and W*L >= 100 um2 a device
    w = p["m1_w"] * p["m1_nf"]
    assert w / p["m1_l"] == pytest.approx(0.3)
    assert w * p["m1_l"] >= 100e-12


@pytest.mark.parametrize("text,value", [("3u", 3e-6), ("1.5meg", 1.5e6), ("2", 2.0), ("-4.7n", -4.7e-9),
                                        ("1e-3", 1e-3), ("10f", 1e-14)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["3x", "u3", "", "1.2.3", "abc"])
def test_bad_numbers_fail(text):
    with pytest.raises(ParamError):
        spice_number(text)


@pytest.mark.parametrize("name", ["param_garbled.param", "param_bad_suffix.param", "param_twice.param"])
def test_bad_files_fail(name):
    with pytest.raises(ParamError):
        read_params(os.path.join(CASES, name))


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_params(os.path.join(CASES, "no_such.param"))
