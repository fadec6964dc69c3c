"""Tests of the signoff corner reader (kavsize.corners)."""
import os

import pytest

from kavsize.corners import CAP_FACTOR, CornerError, expand, kit_cap_factors, read_corners

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LIMITS = os.path.join(ROOT, "signoff", "lpf.limits.toml")


def names(corners):
    return [c.name for c in corners]


def test_reads_the_signoff_corners():
    cs = read_corners(LIMITS)
    assert names(cs) == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]
    assert [c.cap_factor for c in cs] == [1.0, 1.1, 0.9, 0.9, 1.1]
    tt, ss_hot = cs[0], cs[1]
    assert (tt.process, tt.vdd, tt.temp, tt.res, tt.cap) == ("tt", 3.3, 27.0, None, None)
    assert (ss_hot.process, ss_hot.vdd, ss_hot.temp, ss_hot.res, ss_hot.cap) == ("ss", 3.0, 125.0, "wcs", "wcs")


@pytest.mark.parametrize("pick,want", [
    ("ss", ["ss_hot", "ss_cold"]),
    ("tt,ff", ["tt", "ff_cold", "ff_hot"]),
    (["ff_hot", "ss", "ff_hot"], ["ss_hot", "ss_cold", "ff_hot"]),
    ("all", ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]),
])
def test_expand(pick, want):
    assert names(expand(read_corners(LIMITS), pick)) == want


@pytest.mark.parametrize("pick", ["nokit", "tt,,ss", "sf"])
def test_unknown_corner_names_the_allowed(pick):
    with pytest.raises(CornerError, match=r"allowed: tt, ss_hot, ff_cold, ss_cold, ff_hot, ss, ff, all"):
        expand(read_corners(LIMITS), pick)


@pytest.mark.parametrize("name,word", [
    ("corners_missing_field.toml", "temp"),
    ("corners_unknown_process.toml", "nokit"),
    ("corners_unknown_cap.toml", "nokit"),
    ("corners_duplicate_name.toml", "twice"),
    ("corners_unknown_key.toml", "capp"),
    ("corners_vdd_string.toml", "vdd"),
    ("corners_no_corner.toml", r"no \[\[corner\]\]"),
    ("no_such_limits.toml", "cannot read"),
])
def test_bad_tables_fail(name, word):
    with pytest.raises(CornerError, match=word):
        read_corners(os.path.join(CASES, name))


def test_kit_cap_factors_equal_cap_factor():
    # the kit at $PDK_ROOT (the Makefile sets it); unset or missing fails this test
    got = kit_cap_factors()
    assert set(got) == set(CAP_FACTOR)
    for word, factor in CAP_FACTOR.items():
        assert got[word] == pytest.approx(factor, rel=1e-12)


def test_kit_cap_lib_faults(tmp_path):
    with pytest.raises(CornerError, match="cannot read"):
        kit_cap_factors(tmp_path)
    lib = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                   ".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.ENDL cap_bcs\n")
    with pytest.raises(CornerError, match="cap_wcs"):
        kit_cap_factors(tmp_path)
