"""Common-mode core benches on known-answer stand-ins

benches/cmloop.spice, core_ac.spice and railstart.spice run by ngspice on ideal stand-ins of
lpf_core (tests/cases/core_known_*.spice), every figure against its value by hand.
"""
import cmath
import math
import os
import re
import subprocess

import pytest

from kavsize.gmcheck import FIGURE, ngspice_dir
from kavsize.params import read_params, spice_number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PARAM = read_params(os.path.join(ROOT, "sizing", "lpf_bridge.param"))
LIBRARY = {"tt": "mos_tt", "ss_hot": "mos_ss"}
BARE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*$")


def point(corner, edge):
    return int(PARAM[f"code_{corner}_{edge}"]), PARAM[f"vtune_{corner}_{edge}"]


def code_factor(code):
    # the stand-ins' k, read from the code pins
    return 1 + code / 16


def run_deck(tmp_path, bench, cell, values, corner="tt", vdd=None, temp=None):
    """(exit status, stdout, [(name, value)]) of one bench run on a stand-in; value is None for a
    figure printed without a finite number."""
    env = ngspice_dir(str(tmp_path))   # raises if ngspice, PDK_ROOT or the kit is missing
    text = open(os.path.join(ROOT, "benches", bench)).read()
    assert ".include $ROOT/sizing/lpf_bridge.param" in text
    text = text.replace("$ROOT", ROOT)
    vdd = PARAM[f"vdd_{corner}"] if vdd is None else vdd
    temp = PARAM[f"temp_{corner}"] if temp is None else temp
    head = (f".lib cornerMOShv.lib {LIBRARY[corner]}\n.temp {temp:g}\n.param vdd = {vdd:g}\n"
            f".include {os.path.join(CASES, cell)}\n")
    head += "".join(f".param {name} = {value!r}\n" for name, value in values.items())

    # header after the title line, before the deck's own lines
    title, rest = text.split("\n", 1)
    (tmp_path / "run.sp").write_text(title + "\n" + head + rest)
    print(f"core decks: ngspice {bench} on {cell}, {corner} (vdd {vdd:g}, {temp:g} C), {values}")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=300)

    lines = []
    for line in r.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            try:
                value = float(m.group(2))
            except ValueError:
                value = None
            lines.append((m.group(1), value if value is not None and math.isfinite(value) else None))
            continue
        m = BARE.match(line)
        if m:
            lines.append((m.group(1), None))
    return r.returncode, r.stdout + r.stderr, lines


def printed(lines, name):
    return [value for head, value in lines if head == name]


def run_ok(tmp_path, bench, cell, values, corner="tt"):
    status, out, lines = run_deck(tmp_path, bench, cell, values, corner)
    assert status == 0, out[-3000:]
    return lines


def assert_point(lines, corner):
    codes = [point(corner, edge)[0] for edge in ("lo", "hi")]
    vtunes = [point(corner, edge)[1] * 1e3 for edge in ("lo", "hi")]
    print(f"core decks: {corner} points: codes {codes}, vtune {vtunes} mV")
    assert printed(lines, "code") == pytest.approx(codes, abs=1e-9)
    assert printed(lines, "vtune_mv") == pytest.approx(vtunes, abs=1e-6)


# cmloop: loops of the loop stand-in, (t0, fa, fb, sb, fc) as tests/cases/core_known_loop.spice
WIDE = (30.0, 10e3, 1e6, 1, 0)
NARROW = (100.0, 10e3, 1e6, 1, 0)
RIGHT_HALF = (1000.0, 1e6, 1e3, -1, 0)
BELOW_UNITY = (0.5, 1e3, 200e3, 1, 0)
THREE_POLE = (113.2, 10e3, 10e3, 1, 10e3)


def loop_values(loop1, loop2):
    values = {}
    for i, loop in ((1, loop1), (2, loop2)):
        for name, value in zip(("t0", "fa", "fb", "sb", "fc"), loop):
            values[f"{name}_{i}"] = value
    return values


def return_ratio(f, loop, k):
    t0, fa, fb, sb, fc = loop
    third = 1 + 1j * f / fc if fc else 1
    return t0 * k / ((1 + 1j * f / fa) * (sb + 1j * f / fb) * third)


def crossing_by_hand(loop, k):
    """(frequency of the last fall of |T| through 1, the bench's margin there, the same margin as
    180 deg plus the phase followed from DC), or None when |T| never reaches 1 (1 Hz to 10 GHz).
    The bench's margin is 180 plus T's phase followed from its start in [-180, 180): near 0 for
    T(0) > 0, near -180 with a right-half-plane pole (T(0) < 0)."""
    grid = [10 ** (i / 200) for i in range(2001)]
    last = None
    for low, high in zip(grid, grid[1:]):
        if abs(return_ratio(low, loop, k)) >= 1 > abs(return_ratio(high, loop, k)):
            last = (low, high)
    if last is None:
        return None
    low, high = last
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(return_ratio(middle, loop, k)) >= 1:
            low = middle
        else:
            high = middle
    f = math.sqrt(low * high)
    t0, fa, fb, sb, fc = loop
    pole_b = math.atan(f / fb) if sb > 0 else math.pi - math.atan(f / fb)
    followed = -math.degrees(math.atan(f / fa) + pole_b + (math.atan(f / fc) if fc else 0))
    # the deck's start: T(0) > 0 at 0 deg, T(0) < 0 at -180 deg
    return f, 180 + followed, 180 + followed


def loop_by_hand(loop, corner):
    """[(fu, bench margin, followed margin) at fc_lo's edge, at fc_hi's edge]."""
    return [crossing_by_hand(loop, code_factor(point(corner, edge)[0])) for edge in ("lo", "hi")]


def assert_loop(lines, number, hand):
    fu = [h[0] for h in hand]
    margin = [h[1] for h in hand]
    print(f"core decks: loop {number}: by hand fu {fu} Hz, margin {margin} deg")
    assert printed(lines, f"cm{number}_pm_deg") == pytest.approx(margin, abs=0.5)
    assert printed(lines, f"cm{number}_fu_hz") == pytest.approx(fu, rel=0.01)


@pytest.fixture(scope="module")
def two_loops(tmp_path_factory):
    return {corner: run_ok(tmp_path_factory.mktemp(f"cmloop_{corner}"), "cmloop.spice",
                           "core_known_loop.spice", loop_values(WIDE, NARROW), corner)
            for corner in ("tt", "ss_hot")}


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_cmloop_point_is_the_corners(two_loops, corner):
    assert_point(two_loops[corner], corner)


@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_cmloop_two_pole_margins_in_order(two_loops, corner):
    lines = two_loops[corner]
    wide, narrow = loop_by_hand(WIDE, corner), loop_by_hand(NARROW, corner)
    # loop 2's load is split across its break (R at cm2_o, C at cm2_i): the hand T is unchanged
    assert_loop(lines, 1, wide)
    assert_loop(lines, 2, narrow)

    # pm_deg: loop 1 then loop 2, fc_lo's edge then fc_hi's
    want = [wide[0][1], narrow[0][1], wide[1][1], narrow[1][1]]
    assert printed(lines, "pm_deg") == pytest.approx(want, abs=0.5)
    assert min(abs(a - b) for a, b in zip(want, want[1:])) > 5


def test_cmloop_right_half_plane_pole(tmp_path):
    lines = run_ok(tmp_path, "cmloop.spice", "core_known_loop.spice", loop_values(RIGHT_HALF, NARROW))
    hand = loop_by_hand(RIGHT_HALF, "tt")
    for edge in ("lo", "hi"):
        assert return_ratio(1e-3, RIGHT_HALF, code_factor(point("tt", edge)[0])).real < -1
    assert_loop(lines, 1, hand)
    assert_loop(lines, 2, loop_by_hand(NARROW, "tt"))
    assert printed(lines, "pm_deg")[0::2] == pytest.approx([h[1] for h in hand], abs=0.5)


def test_cmloop_no_margin_below_unity(tmp_path):
    lines = run_ok(tmp_path, "cmloop.spice", "core_known_loop.spice", loop_values(BELOW_UNITY, NARROW))
    for edge in ("lo", "hi"):
        k = code_factor(point("tt", edge)[0])
        assert max(abs(return_ratio(10 ** (i / 100), BELOW_UNITY, k)) for i in range(1001)) < 1
        assert crossing_by_hand(BELOW_UNITY, k) is None

    # loop 1's figures are printed without a number, loop 2's stay right
    narrow = loop_by_hand(NARROW, "tt")
    pm = printed(lines, "pm_deg")
    print(f"core decks: pm_deg lines with |T| of loop 1 below 1: {pm}")
    assert len(pm) == 4 and pm[0] is None and pm[2] is None
    assert pm[1::2] == pytest.approx([h[1] for h in narrow], abs=0.5)
    assert printed(lines, "cm1_pm_deg") == [None, None]
    assert printed(lines, "cm1_fu_hz") == [None, None]
    assert_loop(lines, 2, narrow)


@pytest.fixture(scope="module")
def three_pole(tmp_path_factory):
    return run_ok(tmp_path_factory.mktemp("cmloop_three"), "cmloop.spice", "core_known_loop.spice",
                  loop_values(WIDE, THREE_POLE))


def test_cmloop_three_pole_crossing(three_pole):
    hand = loop_by_hand(THREE_POLE, "tt")
    followed = [h[2] for h in hand]
    print(f"core decks: three-pole loop: margin followed from DC {followed} deg, "
          f"bench's rule {[h[1] for h in hand]} deg")
    assert max(followed) < 0
    assert printed(three_pole, "cm2_fu_hz") == pytest.approx([h[0] for h in hand], rel=0.01)
    assert_loop(three_pole, 1, loop_by_hand(WIDE, "tt"))


def test_cmloop_unstable_loop_reads_negative(three_pole):
    followed = [h[2] for h in loop_by_hand(THREE_POLE, "tt")]
    assert printed(three_pole, "cm2_pm_deg") == pytest.approx(followed, abs=0.5)


# core_ac
RC = {"gr": 10e-6, "cr": 2e-12}
# C1 = C2 with the bench's load, so that Q = qb (the stand-in's header)
BIQUAD = {"gb": 25e-6, "c1b": 1.5e-12, "c2b": 1.0e-12, "rdd": 30e3, "tx": 0.0}
BIQUAD_GAIN = 0.9
DIVIDER_OHM = 25e3


def bench_param(bench, name):
    text = open(os.path.join(ROOT, "benches", bench)).read()
    found = re.findall(rf"^\.param {name} = (\S+)$", text, flags=re.M)
    assert len(found) == 1, f"{len(found)} '.param {name} = ...' lines in {bench} (want 1)"
    return spice_number(found[0])


def pole_by_hand(conductance, capacitance, corner, edge):
    code, vtune = point(corner, edge)
    return conductance * vtune / code_factor(code) / (2 * math.pi * capacitance)


def f3db_by_hand(f0, q):
    a = 1 - 1 / (2 * q * q)
    return f0 * math.sqrt(a + math.sqrt(a * a + 1))


def assert_currents(lines, idd, ivcm):
    for edge in ("lo", "hi"):
        print(f"core decks: {edge}: core vdd current by hand {idd * 1e6:.3f} uA, vcm {ivcm * 1e6:.3f} uA")
        assert printed(lines, f"core_idd_{edge}_ua") == pytest.approx([idd * 1e6], rel=1e-3, abs=1e-3)
        assert printed(lines, f"core_ivcm_{edge}_ua") == pytest.approx([ivcm * 1e6], rel=1e-3)


def test_core_ac_rc_corner(tmp_path):
    lines = run_ok(tmp_path, "core_ac.spice", "core_known_rc.spice", RC)
    assert_point(lines, "tt")
    for edge in ("lo", "hi"):
        fc = pole_by_hand(RC["gr"], RC["cr"], "tt", edge)
        print(f"core decks: RC {edge}: fc by hand {fc:.1f} Hz")
        assert printed(lines, f"fc_{edge}_hz") == pytest.approx([fc], rel=0.005)
        assert printed(lines, f"gain_{edge}_db") == pytest.approx([0.0], abs=0.01)

        # a first-order phase never reaches -90 deg, so Q and both capacitances go unmeasured
        for name in (f"q_{edge}", f"c1_{edge}_ff", f"c2_{edge}_ff"):
            assert printed(lines, name) == [None]

    # nothing on the stand-in's vdd pin
    assert_currents(lines, 0.0, PARAM["vcm"] / DIVIDER_OHM)


@pytest.mark.parametrize("q, corner", [(1 / math.sqrt(2), "tt"), (0.5, "tt"), (1.0, "tt"),
                                       (1 / math.sqrt(2), "ss_hot")])
def test_core_ac_biquad(tmp_path, q, corner):
    c2 = BIQUAD["c2b"] + bench_param("core_ac.spice", "load_c")
    assert c2 == pytest.approx(BIQUAD["c1b"])
    lines = run_ok(tmp_path, "core_ac.spice", "core_known_biquad.spice", dict(BIQUAD, qb=q), corner)
    assert_point(lines, corner)
    for edge in ("lo", "hi"):
        f3db = f3db_by_hand(pole_by_hand(BIQUAD["gb"], BIQUAD["c1b"], corner, edge), q)
        print(f"core decks: biquad Q {q:.4f}, {corner} {edge}: f-3dB by hand {f3db:.1f} Hz")
        assert printed(lines, f"q_{edge}") == pytest.approx([q], rel=0.01)
        assert printed(lines, f"fc_{edge}_hz") == pytest.approx([f3db], rel=0.005)
        assert printed(lines, f"gain_{edge}_db") == pytest.approx([20 * math.log10(BIQUAD_GAIN)], abs=0.01)


# node capacitances and currents: C1 above C2 by half, so a swap or a factor 2 shows
@pytest.mark.parametrize("c1b, c2b, rdd, corner", [(1.5e-12, 0.3e-12, 30e3, "tt"),
                                                   (0.6e-12, 2.0e-12, 75e3, "ss_hot")])
def test_core_ac_node_capacitance_and_currents(tmp_path, c1b, c2b, rdd, corner):
    c1, c2 = c1b, c2b + bench_param("core_ac.spice", "load_c")
    values = dict(BIQUAD, c1b=c1b, c2b=c2b, rdd=rdd, qb=1 / math.sqrt(2))
    lines = run_ok(tmp_path, "core_ac.spice", "core_known_biquad.spice", values, corner)
    assert_point(lines, corner)
    for edge in ("lo", "hi"):
        print(f"core decks: {corner} {edge}: C1 {c1 * 1e15:.0f} fF, C2 {c2 * 1e15:.0f} fF with the load; "
              f"measured {printed(lines, f'c1_{edge}_ff')}, {printed(lines, f'c2_{edge}_ff')}")
        assert printed(lines, f"c1_{edge}_ff") == pytest.approx([c1 * 1e15], rel=0.02)
        assert printed(lines, f"c2_{edge}_ff") == pytest.approx([c2 * 1e15], rel=0.02)
    assert_currents(lines, PARAM[f"vdd_{corner}"] / rdd, PARAM["vcm"] / DIVIDER_OHM)


# excess phase: the bench's f90 method against the same biquad solved by hand, with every
# transconductor sensing through one pole
def biquad_by_hand(f, g, c1, c2, qb, tau):
    s = 2j * math.pi * f
    d = 1 / (1 + s * tau)
    return 0.9 * (g * d) ** 2 / (s * c1 * (s * c2 + g * d / qb) + (g * d) ** 2)


def f90_by_hand(g, c1, c2, qb, tau):
    low, high = 0.2 * g / (2 * math.pi * math.sqrt(c1 * c2)), 2 * g / (2 * math.pi * math.sqrt(c1 * c2))
    for _ in range(200):
        middle = math.sqrt(low * high)
        if cmath.phase(biquad_by_hand(middle, g, c1, c2, qb, tau)) > -math.pi / 2:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def reading_by_hand(g, c1, c2, qb, tau, probe):
    base = f90_by_hand(g, c1, c2, qb, tau)
    return (probe / ((base / f90_by_hand(g, c1 + probe, c2, qb, tau)) ** 2 - 1),
            probe / ((base / f90_by_hand(g, c1, c2 + probe, qb, tau)) ** 2 - 1))


def test_core_ac_excess_phase_moves_the_c2_reading(tmp_path):
    corner, qb = "tt", 1 / math.sqrt(2)
    c1, c2 = BIQUAD["c1b"], BIQUAD["c2b"] + bench_param("core_ac.spice", "load_c")
    probe = bench_param("core_ac.spice", "probe_c")

    # 7 deg at fc_hi's f0, about what the model gives lpf_core's units there
    code, vtune = point(corner, "hi")
    tau = math.tan(math.radians(7)) / (2 * math.pi * pole_by_hand(BIQUAD["gb"], c1, corner, "hi"))
    lines = run_ok(tmp_path, "core_ac.spice", "core_known_biquad.spice", dict(BIQUAD, qb=qb, tx=tau), corner)
    for edge in ("lo", "hi"):
        code, vtune = point(corner, edge)
        g = BIQUAD["gb"] * vtune / code_factor(code)
        read1, read2 = reading_by_hand(g, c1, c2, qb, tau, probe)
        print(f"core decks: excess phase, {edge}: C1 reads {read1 / c1:.3f} of its value, C2 {read2 / c2:.3f} by hand; "
              f"bench {printed(lines, f'c1_{edge}_ff')}, {printed(lines, f'c2_{edge}_ff')} fF")
        assert printed(lines, f"c1_{edge}_ff") == pytest.approx([read1 * 1e15], rel=0.01)
        assert printed(lines, f"c2_{edge}_ff") == pytest.approx([read2 * 1e15], rel=0.01)

    # the shift of f90 with Q reads C2 high and leaves C1 near its value
    assert read2 > 1.1 * c2 and abs(read1 / c1 - 1) < 0.03


# railstart
def start_by_hand(v1cm_mv, corner, edge, rail):
    code, _ = point(corner, edge)
    vcm = PARAM["vcm"]
    vdd = PARAM[f"vdd_{corner}"] if rail == "vdd" else 0.0
    return vcm * 21 / 25 + v1cm_mv / 1e3 + code_factor(code) / 2 * (vdd - vcm)


@pytest.mark.parametrize("settled, corner", [((50.5, 25.5, 10.2), "tt"),
                                             ((-50.5, -25.5, -10.2), "ss_hot")])
def test_railstart_settles_past_the_limits(tmp_path, settled, corner):
    v1cm, v2cm, vod = settled
    lines = run_ok(tmp_path, "railstart.spice", "core_known_rail.spice",
                   {"v1cm_mv": v1cm, "v2cm_mv": v2cm, "vod_mv": vod, "ring_mv": 0.0}, corner)
    assert_point(lines, corner)
    for name, value in (("v1_cm_mv", v1cm), ("v2_cm_mv", v2cm), ("vod_mv", vod)):
        assert printed(lines, name) == pytest.approx([value] * 4, abs=0.05)

    # fc_lo's edge then fc_hi's, vdd before vss
    start = [start_by_hand(v1cm, corner, edge, rail) for edge in ("lo", "hi") for rail in ("vdd", "vss")]
    print(f"core decks: railstart {corner}: V1 start by hand {start} V")
    assert printed(lines, "v1_start_v") == pytest.approx(start, abs=1e-5)


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    return run_ok(tmp_path_factory.mktemp("railstart_ring"), "railstart.spice", "core_known_rail.spice",
                  {"v1cm_mv": 0.0, "v2cm_mv": 0.0, "vod_mv": 0.0, "ring_mv": 100.0})


def test_railstart_ring_run(ring):
    v1cm = printed(ring, "v1_cm_mv")
    print(f"core decks: railstart with V1 ringing 100 mV at 100 kHz: v1_cm_mv {v1cm}")
    assert len(v1cm) == 4 and None not in v1cm
    assert printed(ring, "v2_cm_mv") == pytest.approx([0.0] * 4, abs=0.05)


@pytest.mark.xfail(strict=True, reason="railstart reads each figure at the run's last point only, "
                   "so a common mode that rings 100 mV about its target reads as settled whenever "
                   "that point falls on a zero of the ring")
def test_railstart_ring_is_not_settled(ring):
    assert all(abs(value) > 50 for value in printed(ring, "v1_cm_mv"))


def test_railstart_ring_shows_in_the_ripple(ring):
    ripple = printed(ring, "ripple_mv")
    print(f"core decks: railstart ripple with V1 ringing 100 mV: {ripple}")
    # three a run (V1, V2, outp - outn), four runs
    assert len(ripple) == 12
    assert ripple[0::3] == pytest.approx([200.0] * 4, rel=0.02)
    assert ripple[1::3] == pytest.approx([0.0] * 4, abs=0.01)
    assert ripple[2::3] == pytest.approx([0.0] * 4, abs=0.01)


# every bench: a run that matches no corner
NO_CORNER = [("cmloop.spice", "core_known_loop.spice", loop_values(WIDE, NARROW), 3.1, None),
             ("core_ac.spice", "core_known_biquad.spice", dict(BIQUAD, qb=1.0), 3.1, None),
             ("core_ac.spice", "core_known_biquad.spice", dict(BIQUAD, qb=1.0), 3.3, 125.0),
             ("railstart.spice", "core_known_rail.spice",
              {"v1cm_mv": 10.0, "v2cm_mv": 5.0, "vod_mv": 1.0, "ring_mv": 0.0}, 3.1, None)]


@pytest.mark.parametrize("bench, cell, values, vdd, temp", NO_CORNER)
def test_no_corner_prints_nothing(tmp_path, bench, cell, values, vdd, temp):
    status, out, lines = run_deck(tmp_path, bench, cell, values, "tt", vdd=vdd, temp=temp)
    numbers = [(name, value) for name, value in lines if value is not None]
    assert status == 1, out[-3000:]
    assert numbers == []
    assert f"{bench.split('.')[0]}: not exactly one corner of the sizing has this run's vdd and temp" in out


def test_predict_reads_the_nodes_with_the_bench_probe():
    from kavsize.equations import node_reading
    from kavsize.predict import CORE_PROBE_F
    assert CORE_PROBE_F == pytest.approx(bench_param("core_ac.spice", "probe_c"))

    # the model's reading against the hand solution: all four lagged as the stand-in's units
    c1, c2 = BIQUAD["c1b"], BIQUAD["c2b"] + bench_param("core_ac.spice", "load_c")
    g, qb = BIQUAD["gb"] * 0.3, 1 / math.sqrt(2)
    tau = math.tan(math.radians(7)) * math.sqrt(c1 * c2) / g
    want = reading_by_hand(g, c1, c2, qb, tau, CORE_PROBE_F)
    got = node_reading([g, g, g, g / qb], c1, c2, [tau] * 4, CORE_PROBE_F)
    print(f"core decks: node reading {got[0] * 1e15:.1f}, {got[1] * 1e15:.1f} fF against {want[0] * 1e15:.1f}, "
          f"{want[1] * 1e15:.1f} fF by hand")
    assert got == pytest.approx(want, rel=1e-4)
    assert got[1] > 1.1 * c2

    # without lag the reading is the node itself
    assert node_reading([g, g, g, g / qb], c1, c2, [0.0] * 4, CORE_PROBE_F) == pytest.approx((c1, c2), rel=1e-6)
