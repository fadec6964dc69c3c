"""kavsize COMMAND (also python -m kavsize) ...: the commands built so far (char, charcheck, drawn,
gmcheck, lagcheck, predict, size)."""
import argparse
import sys

from . import char, charcheck, drawn, gmcheck, lagcheck, predict
from .params import ParamError


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = argparse.ArgumentParser(prog="kavsize")
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("char", help="device tables (gm/ID, triode, Pelgrom) from batch ngspice")
    c.add_argument("--dev", default="sg13_hv_nmos,sg13_hv_pmos",
                   help=f"devices, comma-separated, of: {', '.join(char.DEVICES)}")
    c.add_argument("--corners", default="tt,ss,ff",
                   help=f"model corners (process names), comma-separated, of: {', '.join(char.CORNERS)}")
    c.add_argument("-j", "--jobs", type=int, default=None, help="ngspice runs side by side (default: the cores)")
    c.add_argument("--seed", type=int, default=char.DEFAULT_SEED, help="seed of the mismatch draws")
    c.add_argument("--out", default="build/char", help="folder of the tables")
    c.add_argument("--run-dir", default="build/run/char", help="folder of the ngspice run folders")
    c.add_argument("--no-plots", action="store_true", help="write the tables only")
    k = sub.add_parser("charcheck", help="second opinions on the char tables (kit mismatch, hand triode gm)")
    k.add_argument("--tables", default="build/char", help="folder of the tables")
    k.add_argument("--corners", default="tt,ss,ff", help="model corners to check, comma-separated")
    d = sub.add_parser("drawn", help="the devices of a drawn unit cell against the sizing")
    d.add_argument("cell", help=f"unit cell, of: {', '.join(drawn.CELLS)}")
    d.add_argument("--gds", default=None, help="layout (default: build/gds/CELL.gds)")
    d.add_argument("--param", default="sizing/lpf_bridge.param")
    d.add_argument("--workdir", default=None, help="folder of the extraction (default: build/drawn/CELL)")
    g = sub.add_parser("gmcheck", help="second opinion on the gm bench's gm (hand triode formula)")
    g.add_argument("--log", required=True, help="run.log of the gm bench (typical corner)")
    g.add_argument("--param", default="sizing/lpf_bridge.param")
    g.add_argument("--vtune-mv", type=float, default=50.0)
    g.add_argument("--cell", action="append", metavar="CELL",
                   help=f"unit cell to check, of: {', '.join(gmcheck.CELLS)} (default: both)")
    lag = sub.add_parser("lagcheck", help="second opinion on M1's own lag (ngspice AC of M1 alone, every corner)")
    lag.add_argument("--param", default="sizing/lpf_bridge.param")
    lag.add_argument("--counts", default=None, help="counts (default: PARAM without .param, plus .counts.yaml)")
    lag.add_argument("--spec", default="spec/lpf_bridge.yaml", help="use of the block (spec file)")
    lag.add_argument("--limits", default="signoff/lpf.limits.toml", help="the specification: [[corner]]")
    lag.add_argument("--tables", default="build/char", help="folder of the device tables (make char)")
    lag.add_argument("--corners", default="all", help="corner or process names, comma-separated, or all")
    lag.add_argument("--out", default="build/kavsize/lagcheck.md", help="report")
    lag.add_argument("--workdir", default=None, help="folder of the ngspice runs (default: a temporary one)")
    p = sub.add_parser("predict", help="the sizing model on a given sizing, at every corner")
    p.add_argument("sizing", help="sizes and currents (.param), e.g. sizing/lpf_bridge.param")
    p.add_argument("--counts", default=None, help="counts (default: SIZING without .param, plus .counts.yaml)")
    p.add_argument("--spec", default="spec/lpf_bridge.yaml", help="use of the block (spec file)")
    p.add_argument("--limits", default="signoff/lpf.limits.toml", help="the specification: [[corner]] and [[spec]]")
    p.add_argument("--tables", default="build/char", help="folder of the device tables (make char)")
    p.add_argument("--corners", default="all", help="corner or process names, comma-separated, or all")
    p.add_argument("--gm-log", action="append", metavar="LABEL=PATH",
                   help="a gm bench log of the typical corner to hold the unit gm prediction against")
    p.add_argument("--offset-runs", action="append", metavar="LABEL=DIR",
                   help="a folder of gm_offset Monte Carlo samples (tt_sample_N/run.log) to hold the unit "
                        "offset prediction against")
    p.add_argument("--core-runs", action="append", metavar="LABEL=DIR",
                   help="a folder of core_ac runs (CORNER/run.log) to hold the biquad's fc, Q and gain against")
    p.add_argument("--out", default="build/size", help="folder of predict.json and predict.md")
    z = sub.add_parser("size", help="the optimiser over the sizing model: the sizing and its arrays")
    z.add_argument("spec", help="use of the block (spec file), e.g. spec/lpf_bridge.yaml")
    z.add_argument("--limits", default="signoff/lpf.limits.toml", help="the specification: [[corner]] and [[spec]]")
    z.add_argument("--tables", default="build/char", help="folder of the device tables (make char)")
    z.add_argument("--corners", default="all", help="corner or process names, comma-separated, or all")
    z.add_argument("--out", default="build/size", help="folder of the written sizing")
    z.add_argument("-j", "--jobs", type=int, default=1, help="(N, M) runs side by side")
    z.add_argument("--accept-miss", action="append", metavar="ROW",
                   help="a predicted miss accepted by name (the Makefile passes the rows of signoff/pending)")
    a = ap.parse_args(argv)
    if a.cmd == "size":
        from . import size
        return size.main(a, argv)
    if a.cmd == "predict":
        return predict.main(a, argv)
    if a.cmd == "char":
        return char.main(a, argv)
    if a.cmd == "charcheck":
        return charcheck.main(a)
    if a.cmd == "drawn":
        return drawn.main(a)
    if a.cmd == "lagcheck":
        return lagcheck.main(a)
    try:
        ok, text = gmcheck.run(a.log, a.param, a.vtune_mv, a.cell or tuple(gmcheck.CELLS))
    except (OSError, ParamError, gmcheck.CheckError) as e:
        print(f"gmcheck: FAIL: {e}")
        return 1
    print(text)
    return 0 if ok else 1
