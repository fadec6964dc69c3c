"""Tests of the block's use reader (kavsize.spec)."""
import os
import tomllib

import pytest

from kavsize.spec import SpecError, parse_value, read_spec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SPEC = os.path.join(ROOT, "spec", "lpf_bridge.yaml")


def case(name):
    return os.path.join(CASES, name)


def test_reads_the_committed_spec():
    s = read_spec(SPEC)
    assert s.fc_lo_hz == pytest.approx(300e3)
    assert s.fc_hi_hz == pytest.approx(1.5e6)
    assert s.q == pytest.approx(0.707)
    assert s.load_c_f == pytest.approx(0.5e-12)
    assert s.swing_vpp_diff == pytest.approx(1.0)
    assert s.swing_vpk_side == pytest.approx(0.25)
    assert s.vcm_v == pytest.approx(1.65)
    assert s.offset_v == pytest.approx(6e-3)
    assert s.thd_db == pytest.approx(-40.0)
    assert s.supply_current_a == pytest.approx(300e-6)
    assert s.vdd_v == pytest.approx(3.3)
    assert s.path == SPEC


def test_spec_agrees_with_the_signoff_limits():
    # the lpf specification's [[spec]] rows: fc_low, fc_high, offset_lo, thd, supply_current
    s = read_spec(SPEC)
    with open(os.path.join(ROOT, "signoff", "lpf.limits.toml"), "rb") as fh:
        rows = {r["name"]: r for r in tomllib.load(fh)["spec"]}
    assert s.fc_lo_hz == pytest.approx(rows["fc_low"]["max"])
    assert s.fc_hi_hz == pytest.approx(rows["fc_high"]["min"])
    assert s.offset_v * 1e3 == pytest.approx(rows["offset_lo"]["max"])
    assert s.thd_db == pytest.approx(rows["thd"]["max"])
    assert s.supply_current_a * 1e6 == pytest.approx(rows["supply_current"]["max"])


def test_swing_just_inside_the_supply_reads():
    s = read_spec(case("spec_swing_inside.yaml"))
    assert s.vcm_v + s.swing_vpk_side == pytest.approx(3.299)


@pytest.mark.parametrize("name,field", [
    ("spec_missing_field.yaml", "vdd"),
    ("spec_extra_field.yaml", "gain"),
    ("spec_twice.yaml", "fc_hi"),
    ("spec_wrong_unit.yaml", "fc_lo"),
    ("spec_garbled_number.yaml", "load_c"),
    ("spec_bare_number.yaml", "vcm"),
    ("spec_fc_equal.yaml", "fc_lo"),
    ("spec_fc_above.yaml", "fc_lo"),
    ("spec_swing_top.yaml", "swing"),
    ("spec_swing_bottom.yaml", "swing"),
    ("spec_zero_current.yaml", "supply_current"),
    ("spec_q_ten.yaml", "q"),
    ("spec_thd_zero.yaml", "thd"),
])
def test_faults_name_the_field_and_file(name, field):
    with pytest.raises(SpecError, match=field) as err:
        read_spec(case(name))
    assert name in str(err.value)


@pytest.mark.parametrize("name", ["spec_not_yaml.yaml", "spec_not_mapping.yaml", "no_such_spec.yaml"])
def test_unreadable_files_fail(name):
    with pytest.raises(SpecError, match=name):
        read_spec(case(name))


@pytest.mark.parametrize("text,dim", [("300 mV", "Hz"), ("300kHz", "Hz"), ("300 KHZ", "Hz"), ("1 MV", "V"),
                                      ("5 pF extra", "F"), ("nan uA", "A"), ("1e999 dB", "dB")])
def test_bad_values_fail(text, dim):
    with pytest.raises(SpecError):
        parse_value(text, dim, "test: field")
