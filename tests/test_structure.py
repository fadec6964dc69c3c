"""The structure of a sizing (kavsize.structure.parse_structure): the committed one, and each
fault of a field, which must fail naming the field."""
import copy

import pytest

from kavsize.predict import PredictError, read_counts, read_structure
from kavsize.structure import StructureError, parse_structure

BASE = {"input": "nmos", "vcm_int": "1.65 V", "regulator": "folded", "sharing": "unit",
        "ranges": [[1, 1], [2, 1], [4, 1]], "vds_window": ["0.2 V", "0.45 V"]}


def test_the_hand_start_structure():
    s = read_structure("tests/cases/hand_start.counts.yaml")
    assert (s.input, s.vcm_int, s.regulator, s.sharing, s.ranges, s.vds_window) == \
        ("nmos", 1.65, "folded", "unit", ((1, 1.0),), None)


def test_the_committed_structure_is_the_chosen_one():
    """kavsize size writes the offset study's choice: NMOS inputs, two-path regulator, cap_cmim
    banks of factors 8, 4, 2, 1 with a window."""
    s = read_structure("sizing/lpf_bridge.counts.yaml")
    assert (s.input, s.regulator, s.sharing) == ("nmos", "two_path", "unit")
    assert [f for _, f in s.ranges] == [8.0, 4.0, 2.0, 1.0] and s.vds_window is not None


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
