"""Writes the small table cases of tests/test_tables.py (run from the repository root:
python3 tests/cases/make_char_cases.py). Generated files, committed with this generator:

- char_triode_small.tsv: a whole triode table of a made-up square-law device on a small grid
  (27 C; L 1 and 2 um; |VGS| 1.5 and 1.8 V; |VDS| 0, 0.05, 0.1 V): ID = K (W/L) ((VGS - VT) VDS -
  VDS^2/2), K = 100 uA/V2, VT = 0.6 V, W = 5 um; gm = K (W/L) VDS; gds = K (W/L) (VGS - VT - VDS);
  cgg = COX W L and cdd = COX W L / 2, COX = 4.5 fF/um2.
- char_triode_cut.tsv: the same, cut after its 7th row (no closing '# rows:' line).
- char_triode_garbled.tsv: the same with one ID written as '1.2.3e-6'.
- char_triode_count.tsv: the same with a closing line that counts one row more.
- char_triode_kit.tsv: the same with another kit in its header (a stale table).
- char_triode_hole.tsv: the same with one row missing and the count made to match (a grid with a
  hole).
- char_gmid_small.tsv: a whole gm/ID table of a made-up square-law device (27 C; L 1 and 2 um;
  |VDS| 0.1, 0.9, 1.7 V; |VGS| 0.9, 1.2, 1.5 V): ID = K/2 (W/L) (VGS - VT)^2 (1 + LAM VDS), gm, gds
  and gm/ID from it, LAM = 0.05 /V; cgg = 2/3 COX W L, cdd = COX W L / 10; the drain's parts
  linear in the biases, so that interpolation gives them exactly: cjbot = CJ_BOT (1 - 0.2 VDS),
  cjsti = CJ_STI (1 - 0.2 VDS), cjgat = CJ_GAT (1 - 0.2 VDS), cgdol = CGDO (1 + 0.1 (VGS - VDS)),
  cgdfr = CFR.
- char_gmid_old.tsv: the same without the drain columns (cdd_f onwards), as an older kavsize char
  wrote it.
- char_gmid_garbled.tsv: the same with one cjsti_f_m written as '2.4.0e-11'.
- char_gmid_nan.tsv: the same with one cgdol_f_m written as nan.
"""
import os

HERE = os.path.dirname(os.path.abspath(__file__))
K, VT, W, COX = 100e-6, 0.6, 5.0, 4.5e-15
LAM = 0.05
CJ_BOT, CJ_STI, CJ_GAT, CGDO, CFR = 0.8e-3, 2.4e-11, 1.3e-11, 2.5e-10, 1.2e-10   # F/m2, F/m
GMID_COLUMNS = ("temp_c l_um vds_v vgs_v id_a gm_s gds_s gm_id_per_v id_w_a_per_um cgg_f cdd_f cjbot_f_m2 "
                "cjsti_f_m cjgat_f_m cgdol_f_m cgdfr_f_m")
HEAD = """# kavsize char: triode table of sg13_hv_nmos at model corner tt (test case, made-up device)
# kind: triode
# device: sg13_hv_nmos
# corner: tt
# command: python3 tests/cases/make_char_cases.py
# kit: {kit}
# ngspice: none (written by formula)
# seed: 7
# date: 2026-12-23
# grid: temp_c 27; l_um 1,2; vgs_v 1.5 1.8 0.3; vds_v 0 0.1 0.05; w_um 5
# columns: temp_c l_um vgs_v vds_v id_a gm_s gds_s cgg_f cdd_f
"""

GMID_HEAD = """# kavsize char: gm/ID table of sg13_hv_nmos at model corner tt (test case, made-up device)
# kind: gmid
# device: sg13_hv_nmos
# corner: tt
# command: python3 tests/cases/make_char_cases.py
# kit: {kit}
# ngspice: none (written by formula)
# seed: 7
# date: 2026-12-23
# grid: temp_c 27; l_um 1,2; vds_v 0.1 1.7 0.8; vgs_v 0.9 1.5 0.3; w_um 5
# columns: """ + GMID_COLUMNS + "\n"


def rows():
    out = []
    for l in (1.0, 2.0):
        for vgs in (1.5, 1.8):
            for vds in (0.0, 0.05, 0.1):
                b = K * W / l
                out.append([27.0, l, vgs, vds, b * ((vgs - VT) * vds - vds * vds / 2), b * vds, b * (vgs - VT - vds),
                            COX * W * l, COX * W * l / 2])
    return out


def text(rs, kit="made-up kit for tests", count=None, tail=True, head=HEAD):
    body = "".join("\t".join(f"{x:.7g}" for x in r) + "\n" for r in rs)
    end = f"# rows: {len(rs) if count is None else count}\n" if tail else ""
    return head.format(kit=kit) + body + end


def gmid_rows():
    out = []
    for l in (1.0, 2.0):
        for vds in (0.1, 0.9, 1.7):
            for vgs in (0.9, 1.2, 1.5):
                b = K * W / l
                ov = vgs - VT
                i = b / 2 * ov * ov * (1 + LAM * vds)
                gm = b * ov * (1 + LAM * vds)
                junction = 1 - 0.2 * vds
                out.append([27.0, l, vds, vgs, i, gm, b / 2 * ov * ov * LAM, gm / i, i / W, 2 / 3 * COX * W * l,
                            COX * W * l / 10, CJ_BOT * junction, CJ_STI * junction, CJ_GAT * junction,
                            CGDO * (1 + 0.1 * (vgs - vds)), CFR])
    return out


def main():
    rs = rows()
    files = {
        "char_triode_small.tsv": text(rs),
        "char_triode_cut.tsv": text(rs[:7], tail=False),
        "char_triode_garbled.tsv": text(rs).replace(f"{rs[4][4]:.7g}", "1.2.3e-6", 1),
        "char_triode_count.tsv": text(rs, count=len(rs) + 1),
        "char_triode_kit.tsv": text(rs, kit="another kit"),
        "char_triode_hole.tsv": text(rs[:5] + rs[6:]),
    }
    gs = gmid_rows()
    small = text(gs, head=GMID_HEAD)
    old = GMID_HEAD.replace(GMID_COLUMNS, GMID_COLUMNS.split(" cdd_f")[0])
    cgdol = f"{gs[4][14]:.7g}"
    files.update({
        "char_gmid_small.tsv": small,
        "char_gmid_old.tsv": text([r[:10] for r in gs], head=old),
        "char_gmid_garbled.tsv": small.replace(f"\t{gs[4][12]:.7g}\t", "\t2.4.0e-11\t", 1),
        "char_gmid_nan.tsv": small.replace(f"\t{cgdol}\t", "\tnan\t", 1),
    })
    for name, t in files.items():
        with open(os.path.join(HERE, name), "w") as fh:
            fh.write(t)


if __name__ == "__main__":
    main()
