"""Writes the gm bench log cases of tests/test_predict.py from gm_tt.log (run from the repository
root: python3 tests/cases/make_predict_cases.py). Generated files, committed with this generator;
each is gm_tt.log with one sed-like edit:

- predict_gm_no200.log: the line 'gm_us = 9.03949' (vtune 200 mV) deleted.
- predict_gm_garbled.log: 'gm_us = 4.49766' (vtune 100 mV, line 63) written as 'gm_us = 4.49x766'.
- predict_gm_before_vtune.log: the line 'vtune_mv = 50' (line 14) deleted; the first gm_us
  (line 23 then) comes before any vtune_mv.

An edit whose line is not found exactly once stops the generator.
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
SOURCE = os.path.join(HERE, "gm_tt.log")

# (case file, line as in gm_tt.log, its replacement; None deletes it)
EDITS = (
    ("predict_gm_no200.log", "gm_us = 9.03949", None),
    ("predict_gm_garbled.log", "gm_us = 4.49766", "gm_us = 4.49x766"),
    ("predict_gm_before_vtune.log", "vtune_mv = 50", None),
)


def edit(lines, old, new):
    hits = [i for i, s in enumerate(lines) if s.rstrip("\n") == old]
    if len(hits) != 1:
        raise SystemExit(f"{SOURCE}: {old!r} found {len(hits)} times, want once")
    i = hits[0]
    return lines[:i] + ([] if new is None else [new + "\n"]) + lines[i + 1:]


def main():
    with open(SOURCE) as fh:
        lines = fh.readlines()
    for name, old, new in EDITS:
        with open(os.path.join(HERE, name), "w") as fh:
            fh.writelines(edit(lines, old, new))


if __name__ == "__main__":
    main()
