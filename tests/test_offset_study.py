"""The offset study's judge (studies.offset_study: violations, feasible, pick) on made-up figures:
a structure just past the offset limit and one just inside, the least-current pick with unequal
candidates in both orders, the least-violating pick when none is feasible; and a garbled figure
set, which must fail."""
import pytest

from kavsize.spec import read_spec
from studies import offset_study as st

st.set_limits(read_spec("spec/lpf_bridge.yaml"))
LIM = st.OFFSET_MARGIN * st.LIM["offset"]      # 5.4 mV on 3 sigma


def fig(lo_3s=3e-3, hi_3s=3e-3, supply=200e-6, reach=True, head=0.1, thd=-50.0):
    return {"tuned": {"lo": {"sigma": lo_3s / 3}, "hi": {"sigma": hi_3s / 3}},
            "supply_a": {"lo": supply / 2, "hi": supply}, "reach": reach,
            "headroom_v": ("tt", head), "thd_db": thd}


def test_just_inside_and_just_past_the_offset_limit():
    assert st.feasible(fig(lo_3s=LIM * 0.999))
    assert not st.feasible(fig(lo_3s=LIM * 1.001))
    assert st.feasible(fig(hi_3s=LIM * 0.999))
    assert not st.feasible(fig(hi_3s=LIM * 1.001))


def test_each_other_requirement_just_past():
    assert st.feasible(fig(supply=299.9e-6)) and not st.feasible(fig(supply=300.1e-6))
    assert not st.feasible(fig(reach=False))
    assert st.feasible(fig(head=0.0)) and not st.feasible(fig(head=-0.001))
    assert st.feasible(fig(thd=-40.01)) and not st.feasible(fig(thd=-39.99))


def test_a_missing_edge_is_a_miss():
    f = fig()
    del f["tuned"]["lo"]
    assert not st.feasible(f)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_current_feasible_in_both_orders(order):
    a = {"name": "a", "figures": fig(supply=250e-6)}
    b = {"name": "b", "figures": fig(supply=180e-6)}
    c = {"name": "c", "figures": fig(supply=100e-6, lo_3s=7e-3)}     # least current, infeasible
    pair = [a, b]
    got = st.pick([pair[order[0]], pair[order[1]], c])
    assert got["name"] == "b"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_violating_in_both_orders(order):
    a = {"name": "a", "figures": fig(lo_3s=2 * LIM)}         # worst violation 1.0
    b = {"name": "b", "figures": fig(lo_3s=1.2 * LIM)}       # worst violation 0.2
    pair = [a, b]
    assert st.pick([pair[order[0]], pair[order[1]]])["name"] == "b"


def test_nothing_to_pick_fails():
    with pytest.raises(st.StudyError):
        st.pick([])


def test_limits_from_another_spec_file():
    """A spec file with supply 500 uA and THD -30 dB is judged against those."""
    try:
        st.set_limits(read_spec("tests/cases/spec_supply_500.yaml"))
        assert st.feasible(fig(supply=499.9e-6)) and not st.feasible(fig(supply=500.1e-6))
        assert st.feasible(fig(thd=-30.01)) and not st.feasible(fig(thd=-29.99))
    finally:
        st.set_limits(read_spec("spec/lpf_bridge.yaml"))


def test_unset_limits_fail(monkeypatch):
    monkeypatch.setattr(st, "LIM", {})
    with pytest.raises(st.StudyError, match="limits"):
        st.violations(fig())


def test_a_garbled_figure_set_fails():
    f = fig()
    del f["supply_a"]
    with pytest.raises(KeyError):
        st.violations(f)
