"""Tests of kavsize char (kavsize.char): names, decks, parsers, the Pelgrom fit, and the failure
paths (no ngspice, a failed run, a run that writes a short table), none of which may leave a
file in the output folder. The tables themselves are judged by kavsize charcheck
(tests/test_charcheck.py)."""
import math
import os
import stat

import numpy as np
import pytest

from kavsize import char, cli
from kavsize.char import CharError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# ---------------------------------------------------------------- names

def test_unknown_corner_names_the_allowed():
    with pytest.raises(CharError, match="tt, ss, ff, sf, fs"):
        char.parse_list("tt,nokit", char.CORNERS, "corner")


def test_unknown_device_names_the_allowed():
    with pytest.raises(CharError, match="sg13_hv_nmos, sg13_hv_pmos"):
        char.parse_list("nodevice", char.DEVICES, "device")


@pytest.mark.parametrize("text", ["", "tt,", "tt,tt", "TT"])
def test_bad_lists_fail(text):
    with pytest.raises(CharError):
        char.parse_list(text, char.CORNERS, "corner")


def test_process_names_only():
    assert char.parse_list("tt,ss,ff,sf,fs", char.CORNERS, "corner") == ("tt", "ss", "ff", "sf", "fs")
    with pytest.raises(CharError):
        char.parse_list("ss_hot", char.CORNERS, "corner")


@pytest.mark.parametrize("args,allowed", [(["--corners", "tt,nokit"], "allowed: tt, ss, ff, sf, fs"),
                                          (["--dev", "nodevice"], "allowed: sg13_hv_nmos, sg13_hv_pmos")])
def test_cli_with_an_unknown_name_writes_nothing(tmp_path, capsys, args, allowed):
    out = tmp_path / "char"
    rc = cli.main(["char"] + args + ["--out", str(out), "--run-dir", str(tmp_path / "run")])
    assert rc != 0
    assert allowed in capsys.readouterr().err
    assert not out.exists()


# ---------------------------------------------------------------- grids and decks

def test_grids_hold_their_ends_and_steps():
    assert char.grid(char.TRIODE_VDS)[0] == 0.0 and char.grid(char.TRIODE_VDS)[-1] == 1.0
    assert len(char.grid(char.TRIODE_VDS)) == 101
    assert len(char.grid(char.GMID_VGS)) == 133
    assert 1.65 in char.grid(char.TRIODE_VGS)      # the input common mode is a grid point


def test_tables_deck_loads_its_corner_once_and_sweeps_inside():
    deck = char.tables_deck("ss", char.DEVICES)
    assert deck.count(".lib cornerMOShv.lib mos_ss") == 1
    assert "mismatch" not in deck
    assert deck.count("reset") == len(char.TEMPS_C) * len(char.L_UM)
    assert deck.count("alterparam lchar=") == len(char.TEMPS_C) * len(char.L_UM)
    assert "option temp=-40" in deck and "option temp=125" in deck


def test_pelgrom_deck_has_its_pairs_and_seed():
    deck = char.pelgrom_deck("tt", ("sg13_hv_pmos",), 11)
    assert ".lib cornerMOShv.lib mos_tt_mismatch" in deck and ".option seed=11" in deck
    n = len(char.PELGROM_GEOMETRIES) * char.PELGROM_PAIRS * 2
    assert sum(1 for l in deck.splitlines() if l.startswith("Xp") and "sg13_hv_pmos" in l) == n
    assert deck.count("mm_ok=0") == len(char.PELGROM_GEOMETRIES)
    assert "sg13_hv_nmos" not in deck


# ---------------------------------------------------------------- parsers

def test_wrdata_short_or_garbled_fails(tmp_path):
    p = tmp_path / "d.txt"
    p.write_text(" v-sweep v(g) v(d)\n 0 0 1\n 1 1 1\n")
    assert list(char.read_wrdata(str(p), 2, ["v(g)"])["v(g)"]) == [0, 1]
    with pytest.raises(CharError):
        char.read_wrdata(str(p), 3, ["v(g)"])           # short
    with pytest.raises(CharError):
        char.read_wrdata(str(p), 2, ["i(vsn)"])         # no such column
    p.write_text(" v-sweep v(g) v(d)\n 0 0 1\n 1 x 1\n")
    with pytest.raises(CharError):
        char.read_wrdata(str(p), 2, ["v(g)"])
    p.write_text(" v-sweep v(g) v(d)\n 0 0 1\n 1 1\n")
    with pytest.raises(CharError):
        char.read_wrdata(str(p), 2, ["v(g)"])
    with pytest.raises(CharError):
        char.read_wrdata(str(tmp_path / "none.txt"), 2, ["v(g)"])


RAW = """Title: * t
Date: x
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\ti(va)\tcurrent
\t1\ti(vb)\tcurrent
Values:
 0\t1.5e-06
\t2.5e-06
"""


def test_raw_op_reads_and_refuses(tmp_path):
    p = tmp_path / "a.raw"
    p.write_text(RAW)
    assert char.read_raw_op(str(p)) == {"i(va)": 1.5e-6, "i(vb)": 2.5e-6}
    p.write_text(RAW.replace("\t2.5e-06\n", ""))
    with pytest.raises(CharError):
        char.read_raw_op(str(p))
    p.write_text(RAW.replace("2.5e-06", "2.5e-0x"))
    with pytest.raises(CharError):
        char.read_raw_op(str(p))
    p.write_text(RAW.replace("No. Points: 1", "No. Points: 2"))
    with pytest.raises(CharError):
        char.read_raw_op(str(p))


def test_drain_per_unit_over_the_char_device_lengths():
    # the char device (5 um, one finger): AD 1.7 pm2, STI edge 5.68 um, gate edge 5 um
    inst = "@n.xmn.nsg13_hv_nmos"
    data = {f"{inst}[cjdbot]": np.array([1.7e-15]), f"{inst}[cjdsti]": np.array([0.142e-15]),
            f"{inst}[cjdgat]": np.array([0.065e-15]), f"{inst}[cgdol]": np.array([1.9e-15]),
            f"{inst}[lp_cfrd]": np.array([0.6e-15])}
    got = char.drain_per_unit(data, inst, "data")
    assert got[0] == pytest.approx([1e-3, 0.025e-9, 0.013e-9, 0.26e-9, 0.12e-9])
    data[f"{inst}[cjdsti]"] = np.array([0.0])
    with pytest.raises(CharError, match="not positive"):
        char.drain_per_unit(data, inst, "data")


def test_gmid_columns_end_with_the_drain_parts():
    assert char.GMID_COLUMNS[9:] == ("cgg_f", "cdd_f", "cjbot_f_m2", "cjsti_f_m", "cjgat_f_m", "cgdol_f_m",
                                     "cgdfr_f_m")
    assert all(f"[{part}]" in " ".join(char._dev_vectors(char.DEVICES)) for part in char.DRAIN_PARTS)


# ---------------------------------------------------------------- Pelgrom

def synthetic_rows(a_vt_pair, a_b_pair, cw, cl, geos=char.PELGROM_GEOMETRIES):
    rows = []
    for w, l in geos:
        s_vt = a_vt_pair / math.sqrt(w * l)
        s_b = math.sqrt(a_b_pair ** 2 / (w * l) + 2 * cw ** 2 / w ** 2 + 2 * cl ** 2 / l ** 2)
        rows.append([w, l, 400, s_vt, s_b, 0, 0, 6, 1])
    return rows


def test_fit_recovers_known_terms():
    f = char.fit_pelgrom(synthetic_rows(9.9, 0.7, 0.3, 0.2))
    assert f["avt_pair_mv_um"] == pytest.approx(9.9)
    assert f["avt_mv_um"] == pytest.approx(9.9 / math.sqrt(2))
    assert f["abeta_pair_pct_um"] == pytest.approx(0.7)
    assert f["abeta_pct_um"] == pytest.approx(0.7 / math.sqrt(2))
    assert f["cw_pct_um"] == pytest.approx(0.3) and f["cl_pct_um"] == pytest.approx(0.2)


def test_fit_does_not_depend_on_row_order():
    rows = synthetic_rows(9.9, 0.7, 0.3, 0.2)
    a, b = char.fit_pelgrom(rows), char.fit_pelgrom(rows[::-1])
    for k in a:
        assert a[k] == pytest.approx(b[k])


def test_fit_of_a_factor_2_is_a_factor_2():
    a = char.fit_pelgrom(synthetic_rows(9.9, 0.7, 0.3, 0.2))
    b = char.fit_pelgrom(synthetic_rows(19.8, 1.4, 0.6, 0.4))
    assert b["avt_mv_um"] == pytest.approx(2 * a["avt_mv_um"])
    assert b["abeta_pct_um"] == pytest.approx(2 * a["abeta_pct_um"])


@pytest.mark.parametrize("rows", [[], [[1, 1, 400, 10, 0.9]], [[1, 1, 400, 10, 0.9]] * 2,
                                  [[1, 1, 400, 0, 0.9], [2, 2, 400, 5, 0.4], [4, 4, 400, 2.5, 0.2]],
                                  [[1, 1, 400, float("nan"), 0.9], [2, 2, 400, 5, 0.4], [4, 4, 400, 2.5, 0.2]],
                                  [[1, 1, 400, 10], [2, 2, 400, 5], [4, 4, 400, 2.5]]])
def test_fit_refuses_too_little_or_garbled(rows):
    with pytest.raises(CharError):
        char.fit_pelgrom(rows)


def test_kit_sigma_pair_by_hand():
    kit = {"sg13_hv_nmos": {"avt_mv_um": 7.0, "abeta_pct_um": 0.5, "dw_nm": 3.0, "dl_nm": 3.0}}
    vt, b = char.kit_sigma_pair(kit, "sg13_hv_nmos", 1.0, 1.0)
    assert vt == pytest.approx(9.8995, rel=1e-4)             # sqrt(2) * 7 mV
    assert b == pytest.approx(0.92736, rel=1e-4)             # sqrt(2) * sqrt(0.25 + 0.09 + 0.09) %
    vt, b = char.kit_sigma_pair(kit, "sg13_hv_nmos", 8.0, 1.0)
    assert vt == pytest.approx(math.sqrt(2) * 7 / math.sqrt(8))
    assert b == pytest.approx(math.sqrt(2) * math.sqrt(0.25 / 8 + 0.09 / 64 + 0.09))


def test_kit_mismatch_reads_the_kit():
    k = char.kit_mismatch()
    assert k["sg13_hv_nmos"]["avt_mv_um"] == pytest.approx(7.0)
    assert k["sg13_hv_pmos"]["avt_mv_um"] == pytest.approx(4.5)
    assert k["sg13_hv_nmos"]["abeta_pct_um"] == pytest.approx(0.5)
    assert k["sg13_hv_pmos"]["dw_nm"] == pytest.approx(3.0)


# ---------------------------------------------------------------- failure paths

def fake_ngspice(folder, body):
    """A stand-in ngspice in folder: '-v' prints a version; a batch run does body (shell)."""
    folder.mkdir(exist_ok=True)
    exe = folder / "ngspice"
    exe.write_text("#!/bin/sh\n"
                   "if [ \"$1\" = -v ]; then echo '** ngspice-45 : stand-in'; exit 0; fi\n" + body + "\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return str(folder)


def run_small(tmp_path, path_dir, monkeypatch):
    monkeypatch.setenv("PATH", path_dir)
    out = tmp_path / "char"
    with pytest.raises(CharError) as e:
        char.run_char(["sg13_hv_nmos"], ["tt"], jobs=1, out_dir=str(out), run_dir=str(tmp_path / "run"),
                      plots=False, echo=lambda s: None)
    assert not out.exists() or not os.listdir(out), "a failed char left files in the output folder"
    return str(e.value)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    msg = run_small(tmp_path, str(empty), monkeypatch)
    assert "ngspice is not on PATH" in msg


def test_failed_run_names_its_log(tmp_path, monkeypatch):
    msg = run_small(tmp_path, fake_ngspice(tmp_path / "bin", "echo 'Error: no such model'; exit 1"), monkeypatch)
    assert "log: " in msg and "run.log" in msg
    log = msg.split("log: ")[1].split(";")[0].strip()
    assert os.path.isfile(log)


def test_error_line_with_exit_0_fails(tmp_path, monkeypatch):
    msg = run_small(tmp_path, fake_ngspice(tmp_path / "bin", "echo 'Error: could not find library'; exit 0"),
                    monkeypatch)
    assert "run.log" in msg


def test_short_table_fails_and_leaves_nothing(tmp_path, monkeypatch):
    # a run that exits 0 and writes each data file with one row only
    body = ("for t in 0 1 2; do for l in 0 1 2 3 4 5; do "
            "printf ' v-sweep v(g) v(d) i(vsn) @n.xmn.nsg13_hv_nmos[gm] @n.xmn.nsg13_hv_nmos[gds]\\n 0 0 0 0 0 0\\n'"
            " > gmid_t${t}_l${l}.txt; cp gmid_t${t}_l${l}.txt triode_t${t}_l${l}.txt; done; done; exit 0")
    msg = run_small(tmp_path, fake_ngspice(tmp_path / "bin", body), monkeypatch)
    assert "rows" in msg or "no raw file" in msg


def test_write_atomic_leaves_no_temporary(tmp_path):
    char.write_atomic({"a.tsv": "x\n", "plots/b.png": b"\x89PNG"}, str(tmp_path))
    assert sorted(os.listdir(tmp_path)) == ["a.tsv", "plots"]
    assert os.listdir(tmp_path / "plots") == ["b.png"]


# ---------------------------------------------------------------- the batch loop against single runs

def test_batch_loop_matches_single_sweeps(tmp_path):
    """The alterparam/reset/option-temp loop of the tables run gives the same data as decks of one
    sweep each with .temp and L written in (a second simulation of the table figures); at -40 C
    and 125 C, so a temperature that the loop failed to set would show."""
    devices = char.DEVICES
    batch = tmp_path / "batch"
    env = char.run_folder(str(batch))
    char.run_ngspice(str(batch), char.tables_deck("tt", devices), env)
    cols = ["v(g)", "v(d)"] + char._dev_vectors(devices)
    for kind, ti, li in (("gmid", 0, 2), ("triode", 2, 5), ("triode", 1, 0)):
        one = tmp_path / f"one_{kind}_{ti}_{li}"
        env = char.run_folder(str(one))
        char.run_ngspice(str(one), char.single_sweep_deck("tt", devices, kind, ti, li), env)
        name = f"{kind}_t{ti}_l{li}.txt"
        n = (len(char.grid(char.GMID_VGS)) * len(char.grid(char.GMID_VDS)) if kind == "gmid"
             else len(char.grid(char.TRIODE_VDS)) * len(char.grid(char.TRIODE_VGS)))
        a = char.read_wrdata(str(batch / name), n, cols)
        b = char.read_wrdata(str(one / name), n, cols)
        for c in cols:
            scale = max(np.max(np.abs(b[c])), 1e-30)
            assert np.max(np.abs(a[c] - b[c])) <= 1e-6 * scale, f"{name} {c}"
