"""Tests of the drawn-cell check (kavsize drawn)"""
import os
import re
import shutil
import subprocess

import pytest

from kavsize import drawn
from kavsize.cli import main as cli
from kavsize.drawn import DrawnError
from kavsize.params import read_params, spice_number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SIZES = os.path.join(CASES, "drawn_sizing.param")
SIZING = os.path.join(ROOT, "sizing", "lpf_bridge.param")


def magicrc():
    """The kit's Magic setup; PDK_ROOT must be set."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")


def case(name):
    return os.path.join(CASES, name)


def check_case(name, role="fast", param=SIZES):
    print(f"drawn test: {name} against {os.path.basename(param)} ({role})")
    want = drawn.expected(read_params(param), role, param)
    have = drawn.drawn_groups(drawn.read_netlist(case(name), "gm_unit_fast"))
    ok, rows = drawn.compare(want, have)
    print(drawn.table(rows))
    return ok, {r["group"]: r for r in rows}


M1_GROUP = "sg13_hv_nmos L=12.31u"


# ---------------------------------------------------------------- roles and the table

def test_roles_come_from_the_cell_name():
    assert drawn.role_of("gm_unit_matched") == "matched"
    assert drawn.role_of("gm_unit_fast") == "fast"
    for other in ("gm_unit", "gm_unit_fast2", ""):
        with pytest.raises(DrawnError):
            drawn.role_of(other)


def test_fast_table_by_hand():
    groups = {g.label(): g for g in drawn.expected(read_params(SIZES), "fast").values()}
    print("drawn test: fast groups", sorted(groups))
    assert sorted(groups) == sorted([M1_GROUP, "sg13_hv_nmos L=1u", "sg13_hv_nmos L=10u",
                                     "sg13_hv_pmos L=4u", "cap_cmim 6u x 6u"])
    # M1 and dummies 6 x 5.54, M2 2 x 8 with M8/M9 4 x 2, M3/M4 4 x 6.69 with M5 2 x 2 and M10/M11 4 x 2
    assert (groups[M1_GROUP].count, groups[M1_GROUP].width) == (6, pytest.approx(33.24e-6))
    assert (groups["sg13_hv_nmos L=1u"].count, groups["sg13_hv_nmos L=1u"].width) == (6, pytest.approx(24e-6))
    assert (groups["sg13_hv_pmos L=4u"].count, groups["sg13_hv_pmos L=4u"].width) == (10, pytest.approx(38.76e-6))
    assert groups["cap_cmim 6u x 6u"].count == 2


def test_matched_table_by_hand():
    groups = {g.label(): g for g in drawn.expected(read_params(SIZES), "matched").values()}
    print("drawn test: matched groups", sorted(groups))
    assert len(groups) == 9
    # MST (12.425u at the L of M5) joins the 4u pmos group: 38.76 + 2 x 12.425
    pmos4 = groups["sg13_hv_pmos L=4u"]
    assert (pmos4.count, pmos4.width) == (12, pytest.approx(63.61e-6))
    # MS3/MS4: four devices of 16 fingers of 441.28/16 = 27.58
    ms3 = groups["sg13_hv_pmos L=3.3u"]
    assert (ms3.count, ms3.width) == (64, pytest.approx(64 * 27.58e-6))
    assert (groups["sg13_hv_nmos L=100u"].count, groups["sg13_hv_nmos L=100u"].width) == (4, pytest.approx(1.2e-6))
    assert (groups["sg13_hv_pmos L=1u"].count, groups["sg13_hv_pmos L=1u"].width) == (4, pytest.approx(4e-6))
    assert (groups["sg13_hv_nmos L=20u"].count, groups["sg13_hv_nmos L=20u"].width) == (4, pytest.approx(30e-6))


def test_widths_snap_to_the_grid():
    assert drawn.grid(27.5813e-6) == pytest.approx(27.58e-6, abs=1e-15)
    assert drawn.grid(27.5838e-6) == pytest.approx(27.585e-6, abs=1e-15)


def test_missing_parameter_fails():
    param = case("drawn_no_ms3_nf.param")
    drawn.expected(read_params(param), "fast", param)
    with pytest.raises(DrawnError, match="ms3_nf"):
        drawn.expected(read_params(param), "matched", param)


def test_missing_sizing_file_fails():
    with pytest.raises(DrawnError, match="sizing"):
        drawn.run("gm_unit_fast", gds=case("drawn_not_gds.txt"), param=case("no_such.param"))


# ---------------------------------------------------------------- netlists of tests/cases

def test_good_case_passes():
    ok, rows = check_case("drawn_fast_good.spice")
    assert ok
    assert rows[M1_GROUP]["ratio"] == pytest.approx(1.0)


def test_multiplier_and_fingers_read_as_the_good_case():
    ok, rows = check_case("drawn_fast_multiplier.spice")
    assert ok
    assert (rows[M1_GROUP]["drawn_count"], rows[M1_GROUP]["drawn_width"]) == (6, pytest.approx(33.24e-6))


def test_narrow_m1_fails_on_its_group():
    ok, rows = check_case("drawn_fast_m1_narrow.spice")
    assert not ok
    assert rows[M1_GROUP]["verdict"] == "W off"
    assert rows[M1_GROUP]["ratio"] == pytest.approx(0.85)
    assert [g for g, r in rows.items() if r["verdict"] != "ok"] == [M1_GROUP]


def test_extra_device_fails():
    ok, rows = check_case("drawn_fast_extra.spice")
    assert not ok
    assert rows["sg13_hv_nmos L=0.5u"]["verdict"] == "extra"


def test_missing_group_fails():
    ok, rows = check_case("drawn_fast_missing.spice")
    assert not ok
    assert rows["cap_cmim 6u x 6u"]["verdict"] == "missing"


def test_one_finger_more_fails_on_count():
    ok, rows = check_case("drawn_fast_split.spice")
    assert not ok
    row = rows["sg13_hv_pmos L=4u"]
    assert row["verdict"] == "count off"
    assert row["ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("name, message", [
    ("drawn_fast_garbled.spice", r":14: w=6\.6\.9u is not a number"),
    ("drawn_fast_cut.spice", "no .ends"),
    ("drawn_empty.spice", "empty netlist"),
])
def test_bad_netlists_fail(name, message):
    print(f"drawn test: {name}")
    with pytest.raises(DrawnError, match=message):
        drawn.read_netlist(case(name), "gm_unit_fast")


def test_another_cell_fails():
    with pytest.raises(DrawnError, match="not gm_unit_matched"):
        drawn.read_netlist(case("drawn_fast_good.spice"), "gm_unit_matched")


@pytest.mark.parametrize("line", [
    "X1 a b c sg13_hv_nmos w=1u l=1u",
    "X1 a b c d sg13_hv_nmos l=1u",
    "X1 a b c d sg13_hv_nmos w=1u l=1u m=0",
    "X1 a b c d sg13_hv_nmos w=1u l=1u nf=1.5",
    "X1 a b c d sg13_hv_nmos w=1u foo l=1u",
    "X1 a b cap_cmim w=6u",
    "X1 a b c d sg13_hv_nmos w=-1u l=1u",
])
def test_bad_device_lines_fail(line):
    with pytest.raises(DrawnError):
        drawn.device_line(line, "line")


# ---------------------------------------------------------------- tolerance

@pytest.mark.parametrize("factor, passes", [(1.004, True), (0.996, True), (1.006, False), (0.994, False)])
def test_tolerance(factor, passes):
    want = drawn.expected(read_params(SIZES), "fast")
    have = drawn.drawn_groups(drawn.read_netlist(case("drawn_fast_good.spice"), "gm_unit_fast"))
    key = next(k for k, g in have.items() if g.label() == M1_GROUP)
    have[key].width *= factor
    ok, rows = drawn.compare(want, have)
    print(f"drawn test: M1 group W x {factor}: {'pass' if ok else 'fail'}")
    assert ok == passes


# ---------------------------------------------------------------- command line

def test_cli_missing_gds_fails(tmp_path, capsys):
    rc = cli(["drawn", "gm_unit_fast", "--gds", str(tmp_path / "none.gds"), "--workdir", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert rc == 1
    assert out.strip().splitlines()[-1].startswith("drawn: gm_unit_fast FAIL: no GDS")


def test_cli_unknown_cell_fails(capsys):
    assert cli(["drawn", "gm_unit"]) == 1
    assert "unknown cell gm_unit" in capsys.readouterr().out


def test_cli_magic_failure_fails(tmp_path, capsys):
    rc = cli(["drawn", "gm_unit_fast", "--gds", case("drawn_not_gds.txt"), "--workdir", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert rc == 1
    assert "Magic extraction of gm_unit_fast failed" in out


# ---------------------------------------------------------------- end to end

def param_copy(path, scale_m1_w=1.0):
    with open(SIZING) as fh:
        text = fh.read()
    line = re.search(r"^\.param m1_w = (\S+)$", text, re.M)
    assert line, f"no m1_w line in {SIZING}"
    value = spice_number(line.group(1)) * scale_m1_w
    text = text.replace(line.group(0), f".param m1_w = {value * 1e6:.4f}u")
    with open(path, "w") as fh:
        fh.write(text)
    return path


def draw(cell, param, folder):
    """Run a unit's generator on a sizing into folder; returns the GDS."""
    assert shutil.which("magic"), "magic is not on PATH"
    script = os.path.join(ROOT, "layout", cell + ".tcl")
    assert os.path.isfile(script), f"no generator {script}"
    os.makedirs(folder, exist_ok=True)
    gds = os.path.join(folder, cell + ".gds")
    print(f"drawn test: drawing {cell} with {script}, sizes of {param}")
    env = dict(os.environ, KAVSIZE_PARAM=param, KAVSIZE_GDS_DIR=folder)
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), script], cwd=ROOT, env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    assert r.returncode == 0 and os.path.isfile(gds), f"generator failed: {(r.stdout + r.stderr)[-1500:]}"
    return gds


@pytest.fixture(scope="module", params=["gm_unit_fast", "gm_unit_matched"])
def layouts(request, tmp_path_factory):
    cell = request.param
    folder = str(tmp_path_factory.mktemp(cell))
    sized = draw(cell, SIZING, os.path.join(folder, "sized"))
    narrow = draw(cell, param_copy(os.path.join(folder, "narrow.param"), 0.85), os.path.join(folder, "narrow"))
    return cell, folder, sized, narrow


def test_drawn_with_the_sizing_passes(layouts):
    cell, folder, gds, _ = layouts
    ok, text = drawn.run(cell, gds=gds, param=SIZING, workdir=os.path.join(folder, "check_sized"))
    print(text)
    assert ok, text.splitlines()[-1]
    assert text.splitlines()[-1] == f"drawn: {cell} PASS"


def test_drawn_narrow_m1_fails_on_its_group(layouts):
    cell, folder, _, gds = layouts
    ok, text = drawn.run(cell, gds=gds, param=SIZING, workdir=os.path.join(folder, "check_narrow"))
    print(text)
    last = text.splitlines()[-1]
    assert not ok
    assert last.startswith(f"drawn: {cell} FAIL: ")
    m1 = read_params(SIZING)["m1_l"]
    assert f"sg13_hv_nmos L={drawn.um(m1)} (M1, MD1/MD2) W off" in last
    assert last.count(";") == 0, "only M1's group may be off"


def test_m1_width_read_back_by_hand(layouts):
    cell, folder, gds, _ = layouts
    netlist = drawn.extract(gds, cell, os.path.join(folder, "hand"))
    sizes = read_params(SIZING)
    nf, w, l = int(sizes["m1_nf"]), sizes["m1_w"], sizes["m1_l"]
    lines = [d for d in drawn.read_netlist(netlist, cell) if d[1] == "sg13_hv_nmos" and abs(d[4] - l) < 1e-9]
    total = sum(d[6] for d in lines)
    print(f"drawn test: {cell} M1 group: {len(lines)} lines, W {total * 1e6:.3f} um, "
          f"by hand {(2 * nf * w + 2 * w) * 1e6:.3f} um")
    assert len(lines) == 2 * nf + 2
    assert total == pytest.approx(2 * nf * w + 2 * w, rel=1e-6)


def test_hierarchy_is_flattened(layouts, tmp_path):
    cell, folder, gds, _ = layouts
    python = os.environ.get("PYTHON_EXE")
    assert python and os.path.isfile(python), "PYTHON_EXE (a Python with klayout) is not set"

    # place the unit inside a wrapper cell
    wrapped = str(tmp_path / "wrap.gds")
    script = ("import sys, klayout.db as db\n"
              "ly = db.Layout(); ly.read(sys.argv[1])\n"
              "top = ly.create_cell('wrap')\n"
              "top.insert(db.CellInstArray(ly.cell(sys.argv[2]).cell_index(), db.Trans(1000, 2000)))\n"
              "ly.write(sys.argv[3])\n")
    subprocess.run([python, "-c", script, gds, cell, wrapped], check=True)

    # compare its groups with those of the unit alone
    flat = drawn.drawn_groups(drawn.read_netlist(drawn.extract(wrapped, "wrap", str(tmp_path / "x")), "wrap"))
    own = drawn.drawn_groups(drawn.read_netlist(drawn.extract(gds, cell, str(tmp_path / "y")), cell))
    print(f"drawn test: {cell} inside a wrapper cell: {len(flat)} groups")
    with open(tmp_path / "x" / "extract.log") as fh:
        assert "extract: wrap flattened" in fh.read()
    assert {k: (g.count, round(g.width * 1e9)) for k, g in flat.items()} == \
           {k: (g.count, round(g.width * 1e9)) for k, g in own.items()}


@pytest.mark.parametrize("python", ["", "/nonexistent/python3"])
def test_generator_fails_without_a_klayout_python(tmp_path, python):
    """The GDS layer check cannot run without PYTHON_EXE, so the generator must fail, not skip."""
    script = os.path.join(ROOT, "layout", "gm_unit_fast.tcl")
    env = dict(os.environ, KAVSIZE_GDS_DIR=str(tmp_path), PYTHON_EXE=python)
    print(f"drawn test: gm_unit_fast with PYTHON_EXE={python!r}")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), script], cwd=ROOT, env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    assert r.returncode == 1, (r.stdout + r.stderr)[-1500:]
    assert "PYTHON_EXE" in r.stdout + r.stderr
    assert not os.path.exists(tmp_path / "gm_unit_fast.gds")


def test_extraction_without_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DrawnError, match="PDK_ROOT is not set"):
        drawn.extract(case("drawn_not_gds.txt"), "gm_unit_fast", str(tmp_path))
