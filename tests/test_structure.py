"""The structure of a sizing (kavsize.structure.parse_structure): the committed one, and each
fault of a field, which must fail naming the field."""
import copy

import pytest

from kavsize.predict import PredictError, read_counts, read_structure
from kavsize.structure import StructureError, parse_structure

BASE = {"damping": "v2", "input": "nmos", "vcm_int": "1.65 V", "regulator": "folded", "sharing": "unit",
        "code_rule": "fastest", "ranges": [[1, 1], [2, 1], [4, 1]], "vds_window": ["0.2 V", "0.45 V"]}
CODE = dict({k: v for k, v in BASE.items() if k != "ranges"}, code_bits=3,
            regulator={"matched": "two_path", "other": "folded"}, sharing={"matched": "half", "other": "unit"})


def test_the_hand_start_structure():
    s = read_structure("tests/cases/hand_start.counts.yaml")
    assert (s.damping, s.input, s.vcm_int, s.regulator, s.sharing, s.ranges, s.vds_window, s.code_rule) == \
        ("v1", "nmos", 1.65, "folded", "unit", ((1, 1.0),), None, "slowest")
    assert s.reg("matched") == s.reg("other") == "folded"


def test_the_committed_structure_is_the_chosen_one():
    """kavsize size writes the second round's structure: damped on V2, NMOS inputs, the two-path
    regulator on gm1 and gm2 and the folded one on gm3 and gm4, a binary range code with a window
    and the fastest-code rule."""
    s = read_structure("sizing/lpf_bridge.counts.yaml")
    assert (s.damping, s.input, s.reg("matched"), s.reg("other"), s.code_rule) == \
        ("v2", "nmos", "two_path", "folded", "fastest")
    assert s.bits is not None and s.vds_window is not None
    assert [f for _, f in s.ranges] == [float(2 ** s.bits - c) for c in range(2 ** s.bits)]


def test_binary_code_by_role():
    s = parse_structure(CODE, 2, "case")
    assert s.bits == 3 and s.k == 8
    assert s.ranges[0] == (2, 8.0) and s.ranges[-1] == (2, 1.0)
    assert [s.code(k) for k in range(s.k)] == [7, 6, 5, 4, 3, 2, 1, 0]
    assert (s.reg("matched"), s.reg("other"), s.share("matched"), s.share("other")) == \
        ("two_path", "folded", "half", "unit")


def test_listed_ranges_keep_their_index_as_code():
    s = parse_structure(BASE, 4, "case")
    assert [s.code(k) for k in range(s.k)] == [0, 1, 2]


def test_three_ranges_of_cells():
    s = parse_structure(BASE, 4, "case")
    assert s.k == 3 and s.ranges[0] == (1, 1.0) and s.vds_window == pytest.approx((0.2, 0.45))


def _bad(**change):
    d = copy.deepcopy(BASE)
    for k, v in change.items():
        if v is None:
            del d[k]
        else:
            d[k] = v
    return d


@pytest.mark.parametrize("change, field", [
    ({"input": None}, "input"),
    ({"regulator": "chopper"}, "regulator"),
    ({"sharing": "all"}, "sharing"),
    ({"input": "nokit"}, "input"),
    ({"vcm_int": "1.65 A"}, "vcm_int"),
    ({"vcm_int": 1.65}, "vcm_int"),
    ({"ranges": []}, "ranges"),
    ({"ranges": [[1, 1], [5, 1]]}, "ranges"),          # 5 active units of 4: one past the count
    ({"ranges": [[1, 0.99], [4, 1]]}, "ranges"),       # cap factor just under 1
    ({"ranges": [[1, 1], [2, 1]]}, "ranges"),          # the last row is not the base sizing
    ({"ranges": [[1, 1, 1], [4, 1]]}, "ranges"),
    ({"ranges": [[True, 1], [4, 1]]}, "ranges"),
    ({"vds_window": ["0.45 V", "0.2 V"]}, "vds_window"),
    ({"vds_window": ["0.2 V", "0.2 V"]}, "vds_window"),
    ({"vds_window": "none"}, "vds_window"),            # three ranges need a window
    ({"vds_window": ["0.2 V"]}, "vds_window"),
    ({"extra": 1}, "extra"),
])
def test_a_fault_names_its_field(change, field):
    with pytest.raises(StructureError, match=field):
        parse_structure(_bad(**change), 4, "case")


@pytest.mark.parametrize("change, field", [
    ({"code_bits": 0}, "code_bits"),
    ({"code_bits": 7}, "code_bits"),                   # one past the largest bank
    ({"code_bits": "3"}, "code_bits"),
    ({"code_bits": True}, "code_bits"),
    ({"code_bits": 2.5}, "code_bits"),
    ({"ranges": [[1, 1]]}, "code_bits or ranges"),     # both given
    ({"code_bits": None}, "code_bits or ranges"),      # neither given
    ({"regulator": {"matched": "two_path"}}, "regulator"),
    ({"regulator": {"matched": "two_path", "other": "chopper"}}, "regulator.other"),
    ({"regulator": {"matched": "two_path", "other": "folded", "third": "folded"}}, "regulator"),
    ({"sharing": {"matched": "all", "other": "unit"}}, "sharing.matched"),
    ({"damping": "v3"}, "damping"),
    ({"damping": None}, "damping"),
    ({"code_rule": "middle"}, "code_rule"),
    ({"code_rule": None}, "code_rule"),
])
def test_a_code_or_role_fault_names_its_field(change, field):
    d = copy.deepcopy(CODE)
    for k, v in change.items():
        if v is None:
            del d[k]
        else:
            d[k] = v
    with pytest.raises(StructureError, match=field.replace(".", r"\.")):
        parse_structure(d, 2, "case")


def test_not_a_mapping():
    with pytest.raises(StructureError, match="not a mapping"):
        parse_structure(["nmos"], 4, "case")


def test_counts_without_a_structure_fail(tmp_path):
    text = open("sizing/lpf_bridge.counts.yaml").read()
    cut = text[:text.index("structure:")]
    p = tmp_path / "c.yaml"
    p.write_text(cut)
    with pytest.raises(PredictError, match="structure"):
        read_counts(str(p))
