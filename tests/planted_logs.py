"""Planted bench logs for the gmcheck and predict tests

Each log is one of the two reference logs of tests/cases (gm2_tt.log, gm2_offset_tt.log) with one
edit, written into a temporary folder when a test first asks for it, so that only the reference
logs are committed.
"""
import atexit
import os
import re
import shutil
import tempfile

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
GM, OFFSET = "gm2_tt.log", "gm2_offset_tt.log"
TT, FF_HOT = "run at tt, 3.3 v, 27 c", "run at ff_hot, 3.6 v, 125 c"


# line edits, each a function of one line to the lines that replace it
def replace(old, new):
    return lambda line: [new] if line == old else [line]


def drop(pattern):
    return lambda line: [] if re.match(pattern, line) else [line]


def twice(pattern):
    return lambda line: [line, line] if re.match(pattern, line) else [line]


def swap(old, new):
    return lambda line: [line.replace(old, new, 1)]


def placeholders(line):
    """An offset figure's value replaced by {its name}: the template of a Monte Carlo sample."""
    return [re.sub(r"^(matched|fast)_(vos_[a-z_]*mv) = .*$", r"\1_\2 = {\1_\2}", line)]


PLANTED = {
    # one cell's gm at 50 mV with its sign flipped, doubled, or taken from 600 mV
    "gm2_tt_matched_wrong_sense.log": (GM, replace("matched_gm_us = 6.82845", "matched_gm_us = -6.82845")),
    "gm2_tt_fast_wrong_sense.log": (GM, replace("fast_gm_us = 6.95758", "fast_gm_us = -6.95758")),
    "gm2_tt_matched_factor2.log": (GM, replace("matched_gm_us = 6.82845", "matched_gm_us = 13.6569")),
    "gm2_tt_fast_factor2.log": (GM, replace("fast_gm_us = 6.95758", "fast_gm_us = 13.91516")),
    "gm2_tt_matched_other_edge.log": (GM, replace("matched_gm_us = 6.82845", "matched_gm_us = 82.9695")),
    "gm2_tt_fast_other_edge.log": (GM, replace("fast_gm_us = 6.95758", "fast_gm_us = 83.015")),

    # unreadable, missing, printed twice, out of place, stale point, other corner
    "gm2_tt_garbled.log": (GM, replace("fast_gm_us = 13.9155", "fast_gm_us = 13.9x155")),
    "gm2_tt_nan.log": (GM, replace("matched_gm_us = 6.82845", "matched_gm_us = nan")),
    "gm2_tt_matched_no_gm50.log": (GM, drop(r"matched_gm_us = 6\.82845$")),
    "gm2_tt_fast_no_gm_lo.log": (GM, drop(r"fast_gm_us = 32\.4116$")),
    "gm2_tt_matched_gm200_twice.log": (GM, twice(r"matched_gm_us = 27\.8946$")),
    "gm2_tt_fast_gm50_twice.log": (GM, twice(r"fast_gm_us = 6\.95758$")),
    "gm2_tt_before_vtune.log": (GM, drop(r"vtune_mv = 50$")),
    "gm2_tt_stale_hi.log": (GM, replace("vtune_mv = 242.9", "vtune_mv = 243")),
    "gm2_tt_ffhot_header.log": (GM, swap(TT, FF_HOT)),

    # the offset bench: the sample template, and one fault each for a sample folder
    "gm2_offset_template.log": (OFFSET, placeholders),
    "gm2_offset_tt_garbled.log": (OFFSET, replace("fast_vos_lo_mv = 3.91585E-10", "fast_vos_lo_mv = 3.91x585E-10")),
    "gm2_offset_tt_no_matched_hi.log": (OFFSET, drop(r"matched_vos_hi_mv = ")),
    "gm2_offset_tt_fast_twice.log": (OFFSET, twice(r"fast_vos_mv = ")),
    "gm2_offset_tt_stale_lo.log": (OFFSET, replace("vtune_mv = 231.4", "vtune_mv = 231.5")),
    "gm2_offset_tt_ffhot_header.log": (OFFSET, swap(TT, FF_HOT)),
}

_folder = []


def path(name):
    """The planted log's path, written on first use; the edit must change the reference log."""
    if not _folder:
        _folder.append(tempfile.mkdtemp(prefix="planted_logs."))
        atexit.register(shutil.rmtree, _folder[0], True)
    out = os.path.join(_folder[0], name)
    if not os.path.isfile(out):
        base, edit = PLANTED[name]
        with open(os.path.join(CASES, base), newline="") as fh:
            text = fh.read()
        planted = "\n".join(x for line in text.split("\n") for x in edit(line))
        assert planted != text, f"{name}: the edit left {base} unchanged"
        with open(out, "w", newline="") as fh:
            fh.write(planted)
        print(f"planted logs: wrote {name}")
    return out


def case(name):
    """A case of tests/cases, or a planted log of PLANTED."""
    return path(name) if name in PLANTED else os.path.join(CASES, name)
