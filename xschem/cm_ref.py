"""Draw cm_ref.sch from the divider counts of the sizing."""
import argparse
import sys

sys.path.insert(0, __import__("os").path.join(__import__("os").path.dirname(__file__), ".."))
from kavsize.params import read_params  # noqa: E402

PITCH = 80          # one rhigh unit a step down a column
TOP_Y = -760        # centre of the first unit under vcm
COLUMN_TOP = -380   # centre of the first unit of every further column
COLUMN_LAST = 260   # lowest unit centre of a column
COLUMN_STEP = 120


def unit(name, x, y, group, count):
    return [f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 {{name={name}",
            'w="tcleval([kv rref_w])"', 'l="tcleval([kv rref_l])"', "model=rhigh", "body=vss",
            "spiceprefix=X", "b=0", f'm="tcleval([drawn_units {group} {count}])"', "}"]


def draw(top, bottom):
    wires, parts = [], []

    # vcm and the units above the tap
    wires.append("N 80 -830 200 -830 {lab=vcm}")
    wires.append(f"N 200 -830 200 {TOP_Y - 30} {{lab=vcm}}")
    parts.append("C {ipin.sym} 80 -830 0 0 {name=p1 lab=vcm}")
    y = TOP_Y
    for i in range(top):
        parts += unit(f"RT{i + 1}", 200, y, "rref_top", top)
        if i < top - 1:
            wires.append(f"N 200 {y + 30} 200 {y + PITCH - 30} {{}}")
        y += PITCH

    # the tap
    tap = y - PITCH + 50
    wires.append(f"N 200 {y - PITCH + 30} 200 {tap} {{lab=vcm_int}}")
    wires.append(f"N 80 {tap} 200 {tap} {{lab=vcm_int}}")
    parts.append(f"C {{opin.sym}} 80 {tap} 0 0 {{name=p2 lab=vcm_int}}")

    # the units below it, column by column
    x, y = 200, tap + 90
    wires.append(f"N 200 {tap} 200 {y - 30} {{lab=vcm_int}}")
    for i in range(bottom):
        if y > COLUMN_LAST:
            turn = y - PITCH + 50
            wires += [f"N {x} {y - PITCH + 30} {x} {turn} {{}}", f"N {x} {turn} {x + 60} {turn} {{}}",
                      f"N {x + 60} {turn} {x + 60} {COLUMN_TOP - 50} {{}}",
                      f"N {x + 60} {COLUMN_TOP - 50} {x + COLUMN_STEP} {COLUMN_TOP - 50} {{}}",
                      f"N {x + COLUMN_STEP} {COLUMN_TOP - 50} {x + COLUMN_STEP} {COLUMN_TOP - 30} {{}}"]
            x, y = x + COLUMN_STEP, COLUMN_TOP
        elif i > 0:
            wires.append(f"N {x} {y - PITCH + 30} {x} {y - 30} {{}}")
        parts += unit(f"RB{i + 1}", x, y, "rref_bottom", bottom)
        y += PITCH

    # vss
    end = y - PITCH + 30
    wires += [f"N {x} {end} {x} {end + 40} {{lab=vss}}", f"N {x} {end + 40} {x + 160} {end + 40} {{lab=vss}}"]
    parts.append(f"C {{iopin.sym}} {x + 160} {end + 40} 0 0 {{name=p3 lab=vss}}")

    head = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
            "T {cm_ref: internal common-mode reference vcm_int, a tap of an rhigh chain from vcm to vss "
            "(kavsize, lpf)} 0 -1000 0 0 0.5 0.5 {}",
            f"T {{RT1..RT{top} above the tap, RB1..RB{bottom} below it, every unit rhigh of rref_w x rref_l, "
            "b=0, body on vss.} 0 -960 0 0 0.3 0.3 {}",
            "T {The units are drawn one by one: m=tcleval([drawn_units NAME COUNT]) fails the netlist if "
            "rref_top or rref_bottom} 0 -935 0 0 0.3 0.3 {}",
            "T {no longer matches the drawn count (xschem/xschemrc). Drawn by xschem/cm_ref.py from the "
            "sizing's counts.} 0 -910 0 0 0.3 0.3 {}",
            "T {above the tap} 230 -860 0 0 0.4 0.4 {}"]
    return "\n".join(head + wires + parts) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--param", default="sizing/lpf_bridge.param")
    ap.add_argument("--out", default="xschem/cm_ref.sch")
    a = ap.parse_args()
    p = read_params(a.param)
    top, bottom = int(p["rref_top"]), int(p["rref_bottom"])
    if top < 1 or bottom < 1:
        sys.exit(f"cm_ref.py: rref_top {top} and rref_bottom {bottom} must each be 1 or more")
    with open(a.out, "w") as fh:
        fh.write(draw(top, bottom))
    print(f"cm_ref.py: drew {top} units above the tap and {bottom} below it into {a.out}")


if __name__ == "__main__":
    main()
