"""Runs a test deck of tests/cases with its .param values set (a copy in tmp_path, ngspice in a
run folder of kavsize.gmcheck.ngspice_dir: one thread). Used by the biquad, noise and THD deck
tests (tests/test_*_deck.py). A missing ngspice, a failed run, or a figure missing, printed twice or
unparsed fails the test."""
import re
import subprocess

from kavsize.gmcheck import FIGURE, ngspice_dir


def run_param_deck(tmp_path, deck, values, figures):
    """{figure: value} of the deck at path `deck` with each '.param NAME = ...' line of `values`
    rewritten (each must stand once); `figures` are the names the deck must print once each."""
    env = ngspice_dir(str(tmp_path))   # raises if ngspice, PDK_ROOT or the kit is missing
    text = open(deck).read()
    for name, value in values.items():
        text, n = re.subn(rf"^\.param {name} = \S+$", f".param {name} = {value!r}", text, flags=re.M)
        assert n == 1, f"{n} '.param {name} = ...' lines in the deck (want 1)"
    (tmp_path / "deck.sp").write_text(text)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=env, capture_output=True,
                       text=True, timeout=120)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    figs = {}
    for line in r.stdout.splitlines():
        head = line.split("=")[0].strip() if "=" in line else ""
        if head not in figures:
            continue
        m = FIGURE.match(line)
        assert m, f"unparsed figure line: {line}"
        assert head not in figs, f"{head} printed twice"
        figs[head] = float(m.group(2))   # ValueError fails the test
    assert set(figs) == set(figures), r.stdout[-2000:]
    return figs
