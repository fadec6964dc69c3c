"""The range code that Model.tune picks, with the tuned VDS of each code and the window set by
hand. Range index k runs slowest first (k 0 has the most C); the fastest rule takes the highest k
whose VDS lies in the window, the slowest rule the highest VDS in it, and with none inside both
take the code nearest to the window. The window's edges belong to it."""
import dataclasses

import numpy as np
import pytest

from kavsize import model as mdl
from kavsize.structure import binary_ranges
from test_model import TT, FakeTables, design

WINDOW = (0.2, 0.5)


def picked(rule, vds, window=WINDOW):
    """Model.tune on a 2-bit code whose code k tunes to vds[k] (None: not reached)."""
    d = design()
    d.structure = dataclasses.replace(d.structure, damping="v2", ranges=binary_ranges(1, 2), bits=2,
                                      vds_window=window, code_rule=rule)
    m = mdl.Model(FakeTables(), d, TT)
    m.vds_for_fc = lambda f, k=None: by_code(vds, k)
    m.tune_window = lambda: window
    return m.tune(1e6)


def by_code(vds, k):
    """The stand-in of Model.vds_for_fc: vds[k] of each code of the array k (NaN: not reached)."""
    return np.array([np.nan if vds[i] is None else vds[i] for i in np.ravel(k)]).reshape(np.shape(k))


@pytest.mark.parametrize("vds,fastest,slowest", [
    # VDS falling with k, as C falls: two inside
    ([0.55, 0.40, 0.25, 0.10], (2, 0.25), (1, 0.40)),
    # the other order: the fastest is not the least VDS, the slowest not the least k
    ([0.10, 0.25, 0.40, 0.55], (2, 0.40), (2, 0.40)),
    # one inside alone
    ([0.70, 0.60, 0.45, 0.10], (2, 0.45), (2, 0.45)),
    # on each edge and just past it
    ([0.5001, 0.5, 0.2, 0.1999], (2, 0.2), (1, 0.5)),
    ([0.1999, 0.2, 0.5, 0.5001], (2, 0.5), (2, 0.5)),
    # unreached codes are passed over
    ([None, 0.45, 0.30, None], (2, 0.30), (1, 0.45)),
])
def test_pick_inside_the_window(vds, fastest, slowest):
    assert picked("fastest", vds) == (*fastest, True)
    assert picked("slowest", vds) == (*slowest, True)


@pytest.mark.parametrize("vds,want", [
    ([0.5003, 0.1999, None, None], (1, 0.1999)),
    ([None, None, 0.1999, 0.5003], (2, 0.1999)),
    ([0.5001, 0.1997, None, None], (0, 0.5001)),
    ([None, None, 0.1997, 0.5001], (3, 0.5001)),
    ([0.9, 0.8, 0.7, 0.6], (3, 0.6)),
    ([0.15, 0.1, 0.05, 0.01], (0, 0.15)),
])
@pytest.mark.parametrize("rule", ["fastest", "slowest"])
def test_none_inside_takes_the_nearest(rule, vds, want):
    assert picked(rule, vds) == (*want, False)


@pytest.mark.parametrize("rule", ["fastest", "slowest"])
def test_none_reached(rule):
    assert picked(rule, [None] * 4) == (3, None, False)


def test_fastest_tie_in_vds_takes_the_fastest():
    assert picked("fastest", [0.55, 0.30, 0.30, 0.10]) == (2, 0.30, True)


def test_slowest_tie_in_vds_takes_the_slowest():
    assert picked("slowest", [0.40, 0.40, 0.25, 0.10]) == (0, 0.40, True)


def test_nearest_tie_under_the_fastest_rule_takes_the_fastest():
    # 0.125 below and 0.125 above the window (0.25, 0.5): exact in binary
    assert picked("fastest", [0.625, 0.125, None, None], (0.25, 0.5)) == (1, 0.125, False)


def test_nearest_tie_under_the_slowest_rule_takes_the_slowest():
    assert picked("slowest", [0.625, 0.125, None, None], (0.25, 0.5)) == (0, 0.625, False)


def test_one_range_ignores_the_rule():
    d = design()
    for rule in ("fastest", "slowest"):
        d.structure = dataclasses.replace(d.structure, damping="v2", code_rule=rule)
        m = mdl.Model(FakeTables(), d, TT)
        m.vds_for_fc = lambda f, k=None: {0: 0.9}[k]
        assert m.tune(1e6) == (0, 0.9, True)
        m.vds_for_fc = lambda f, k=None: np.nan
        assert m.tune(1e6) == (0, None, False)
