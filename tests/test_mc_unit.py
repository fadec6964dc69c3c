"""studies.mc_unit on small stand-in cells (tests/cases/mc_*.spice): the hand figures of an ideal
cell in both input senses, the load pairs, and the faults that must stop the study (exit 1, no
JSON)."""
import json
import os
import subprocess
import sys

import pytest

from studies import mc_unit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
KNOWN = os.path.join(CASES, "mc_known_cell.spice")
PARAM = os.path.join(ROOT, "sizing", "lpf_bridge.param")


def study(tmp_path, *extra, cell=KNOWN, subckt="mc_known"):
    out = tmp_path / "mc.json"
    argv = ["--cell", cell, "--subckt", subckt, "--corner", "tt", "--vds", "0.05", "--samples", "3",
            "--param", PARAM, "--run-dir", str(tmp_path / "run"), "--out", str(out), *extra]
    rc = mc_unit.main(argv, echo=lambda *a: None)
    return rc, (json.loads(out.read_text()) if out.exists() else None)


@pytest.fixture(scope="module")
def nmos(tmp_path_factory):
    rc, res = study(tmp_path_factory.mktemp("nmos"), "--load", "10u,4u,2u", "-j", "2")
    assert rc == 0
    return res


def test_hand_figures_nmos_input(nmos):
    # gm = 50 uS/V * 50 mV; the planted +10 mV on inp; X at vtune + 0.7 mV and - 0.4 mV
    s = nmos["samples"]
    assert s["gm"] == pytest.approx([2.5e-6] * 3, rel=1e-6)
    assert s["vos"] == pytest.approx([10e-3] * 3, rel=1e-5)
    assert s["track_p"] == pytest.approx([0.7e-3] * 3, abs=1e-9)
    assert s["track_n"] == pytest.approx([-0.4e-3] * 3, abs=1e-9)
    m = nmos["summary"]
    assert m["count"] == 3
    assert m["gm_mean"] == pytest.approx(2.5e-6, rel=1e-6)
    assert m["vos_mean"] == pytest.approx(10e-3, rel=1e-5)
    assert m["vos_sigma"] == pytest.approx(0.0, abs=1e-9)
    assert nmos["inputs"]["vtune"] == pytest.approx(0.05)
    assert len(nmos["runs"]) == 1 and nmos["runs"][0]["seed"] == 7


def test_load_pairs_drawn(nmos):
    rel = nmos["samples"]["load_rel"]
    assert len(rel) == 3 and len(set(rel)) == 3
    assert all(0 < abs(x) < 0.2 for x in rel)
    assert nmos["summary"]["load_rel_sigma"] > 0
    assert nmos["inputs"]["load"]["device"] == "sg13_hv_pmos"


def test_hand_figures_pmos_input(tmp_path):
    # vtune = vdd - VDS = 3.25 V: gm = 50 uS/V * 3.25 V
    # and the load pairs of the other type: sg13_hv_nmos sinks
    rc, res = study(tmp_path, "--input", "pmos", "--load", "10u,4u,2u")
    assert rc == 0
    assert res["samples"]["gm"] == pytest.approx([162.5e-6] * 3, rel=1e-6)
    assert res["samples"]["vos"] == pytest.approx([10e-3] * 3, rel=1e-5)
    assert res["samples"]["track_p"] == pytest.approx([0.7e-3] * 3, abs=1e-9)
    assert res["inputs"]["load"]["device"] == "sg13_hv_nmos"
    assert all(0 < abs(x) < 0.2 for x in res["samples"]["load_rel"])


def test_cell_without_the_pins_fails(tmp_path, capsys):
    rc, res = study(tmp_path, cell=os.path.join(CASES, "mc_pins_cell.spice"), subckt="mc_pins")
    assert rc == 1 and res is None
    assert "missing vbcas" in capsys.readouterr().err


def test_failed_ngspice_run_fails(tmp_path, capsys):
    rc, res = study(tmp_path, cell=os.path.join(CASES, "mc_fail_cell.spice"), subckt="mc_fail")
    assert rc == 1 and res is None
    assert "run.log" in capsys.readouterr().err


def test_missing_x_node_fails(tmp_path, capsys):
    rc, res = study(tmp_path, "--xnodes", "xp,nokit")
    assert rc == 1 and res is None
    assert "no vector v(x1.nokit)" in capsys.readouterr().err


def test_zero_samples_fails(tmp_path, capsys):
    rc, res = study(tmp_path, "--samples", "0")
    assert rc == 1 and res is None
    assert "--samples 0" in capsys.readouterr().err


def test_missing_cell_file_fails_from_the_command_line(tmp_path):
    r = subprocess.run([sys.executable, "-m", "studies.mc_unit", "--cell", str(tmp_path / "nokit.spice"),
                        "--subckt", "mc_known", "--corner", "tt", "--vds", "0.05",
                        "--run-dir", str(tmp_path), "--out", str(tmp_path / "mc.json")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1
    assert "no cell file" in r.stderr
    assert not (tmp_path / "mc.json").exists()


def test_runs_split_by_device_count():
    # gm_unit: 26 devices an instance, 3 diodes: 200 samples are 5203 devices, two runs of 100
    assert mc_unit.split_runs(200, 26, 3) == [100, 100]
    assert mc_unit.split_runs(150, 26, 3) == [150]
    assert mc_unit.split_runs(7, 1000, 3) == [4, 3]
    assert mc_unit.split_runs(9, 1000, 3) == [3, 3, 3]


def _ops(draw2=1e-4, drop=None):
    """Op points of a run of 2 instances of a cell with one kit MOS XM1p (hand-made vectors)."""
    a = mc_unit.parser().parse_args(["--cell", KNOWN, "--subckt", "mc_known", "--corner", "tt",
                                     "--vds", "0.05", "--samples", "2"])
    mc_unit.check_args(a)
    cell = {"pins": list(mc_unit.PINS), "devices": 1, "mos": [("xm1p", "sg13_hv_nmos")]}
    ops = []
    for k, dv in ((1, 0.0), (2, 1e-3)):
        o = {"v(inp)": 1.65 + dv, "v(inn)": 1.65 - dv, "v(vtune)": 0.05}
        for i in (1, 2):
            o[f"i(vop{i})"], o[f"i(von{i})"] = -2e-6 - 2.5e-6 * dv, -2e-6 + 2.5e-6 * dv
            o[f"v(x{i}.xp)"], o[f"v(x{i}.xn)"] = 0.0507, 0.0496
            o[f"v(@n.x{i}.xm1p.nsg13_hv_nmos[delvto])"] = 1e-4 if k == 1 else draw2
        for d in ("xmbp.nsg13_hv_pmos", "xmbn.nsg13_hv_nmos", "xmbc.nsg13_hv_nmos"):
            o[f"v(@n.{d}[delvto])"] = 0.0
        ops.append(o)
    if drop:
        del ops[1][drop]
    return a, cell, ops


def test_figures_by_hand_and_their_guards():
    a, cell, (o1, o2) = _ops()
    f = mc_unit.figures(a, cell, 2, None, o1, o2, "hand")
    assert f["gm"] == pytest.approx([2.5e-6] * 2) and f["vos"] == pytest.approx([0.0, 0.0], abs=1e-12)
    assert f["track_p"] == pytest.approx([0.7e-3] * 2) and f["track_n"] == pytest.approx([-0.4e-3] * 2)
    a, cell, (o1, o2) = _ops(draw2=2e-4)
    with pytest.raises(mc_unit.McError, match="not the same draw"):
        mc_unit.figures(a, cell, 2, None, o1, o2, "hand")
    a, cell, (o1, o2) = _ops(drop="i(von2)")
    with pytest.raises(mc_unit.McError, match=r"no vector i\(von2\)"):
        mc_unit.figures(a, cell, 2, None, o1, o2, "hand")


@pytest.mark.parametrize("line,abort", [
    ("Transient op started", True),
    ("Note: Transient op started", True),
    ("Note: Starting dynamic gmin stepping", False),
    ("Transient op finished successfully", False),
    ("doAnalyses: iteration limit reached", True),
])
def test_abort_lines(line, abort):
    """A transient op is ngspice's last resort when every stepping method fails: its end point is
    not a DC solution, so the study stops on it as on an abort."""
    assert bool(mc_unit.ABORT.search(line)) is abort
