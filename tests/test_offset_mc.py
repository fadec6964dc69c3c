"""The offset study's Monte Carlo driver (studies.offset_mc): the candidate's sizes in its
variant's names, a size the variant does not hold, a slow pair that is not a whole number of the
variant's devices, which must fail."""
import pytest

from kavsize.params import read_params
from studies import offset_mc as om

BASE = read_params("tests/cases/hand_start.param")


def test_two_path_sizes_in_the_variant_names():
    p = dict(BASE, m1_w=6e-6, ms3_w=480e-6, ms3_l=3.3e-6, ms10_w=15e-6, ms10_l=20e-6, islow=6e-6)
    got = om.variant_sizes("gm_unit_2p", p, BASE)
    assert got["ms_m"] == 48 and got["mst_m"] == 6 and got["ml_l"] == pytest.approx(10e-6)
    assert got["m1_w"] == pytest.approx(6e-6) and "m3_w" not in got


def test_a_slow_pair_of_no_whole_count_fails():
    p = dict(BASE, ms3_w=245e-6, ms3_l=3.3e-6, ms10_w=15e-6, ms10_l=20e-6, islow=3e-6)
    with pytest.raises(om.McError, match="whole multiple"):
        om.variant_sizes("gm_unit_2p", p, BASE)


def test_pmos_variant_takes_m1_and_the_regulator_always():
    got = om.variant_sizes("gm_unit_pin", dict(BASE), BASE)
    assert set(got) == {"pm1_w", "pm1_l", "pm1_nf", "pm3_w", "pm3_l", "pm6_w", "pm6_l", "pm10_w", "pm10_l"}


def test_write_param_replaces_and_refuses_an_unknown_size(tmp_path):
    src = tmp_path / "v.param"
    src.write_text("* v\n.param m1_w = 3u\n.param m1_l = 20u\n")
    out = tmp_path / "o" / "w.param"
    om.write_param(str(src), {"m1_w": 6e-6}, str(out))
    text = out.read_text()
    assert ".param m1_w = 6e-06" in text and ".param m1_l = 20u" in text
    with pytest.raises(om.McError, match="ms_m"):
        om.write_param(str(src), {"ms_m": 48}, str(out))
