"""kavsize COMMAND (also python -m kavsize) ...: the commands built so far (gmcheck)."""
import argparse

from . import gmcheck
from .params import ParamError


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kavsize")
    sub = ap.add_subparsers(dest="cmd", required=True)
    g = sub.add_parser("gmcheck", help="second opinion on the gm bench's gm (hand triode formula)")
    g.add_argument("--log", required=True, help="run.log of the gm bench (typical corner)")
    g.add_argument("--param", default="sizing/lpf_bridge.param")
    g.add_argument("--vtune-mv", type=float, default=50.0)
    a = ap.parse_args(argv)
    try:
        ok, text = gmcheck.run(a.log, a.param, a.vtune_mv)
    except (OSError, ParamError, gmcheck.CheckError) as e:
        print(f"gmcheck: FAIL: {e}")
        return 1
    print(text)
    return 0 if ok else 1

