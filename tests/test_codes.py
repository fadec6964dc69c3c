"""The range code table reader (kavsize.codes.read_codes): a good table, and each fault of a line
or field, which must fail naming it. The faulty tables are the good one with one line edited."""
import os

import pytest

from kavsize.codes import CodeError, read_codes

GOOD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "codes_good.tsv")
CORNERS = ["tt", "ss_hot"]


def edited(tmp_path, line, text):
    """The good table with line `line` (1-based) replaced by text, or deleted when text is None."""
    lines = open(GOOD).read().splitlines()
    if text is None:
        del lines[line - 1]
    else:
        lines[line - 1] = text
    path = tmp_path / "codes.tsv"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def row(*cells):
    return "\t".join(cells)


def test_good_table():
    rows = read_codes(GOOD, corners=CORNERS, bits=3)
    assert [(r["corner"], r["edge"], r["code"]) for r in rows] == [
        ("tt", "fc_lo", 7), ("tt", "fc_hi", 0), ("ss_hot", "fc_lo", 6), ("ss_hot", "fc_hi", 0)]
    first = rows[0]
    assert first["f_hz"] == 300e3 and first["g"] == 1.8 and first["in_window"] is True
    assert first["ictl_a"] == pytest.approx(3.21e-6, rel=1e-12)
    assert first["vds_v"] == pytest.approx(0.25, rel=1e-12)
    assert rows[3]["in_window"] is False
    # without corners and bits the same rows
    assert read_codes(GOOD) == rows


def test_code_of_the_top_bank_passes_and_one_past_fails(tmp_path):
    # code 7 is the top of 3 bits; with 2 bits it is past 3
    assert read_codes(GOOD, bits=3)[0]["code"] == 7
    with pytest.raises(CodeError, match=r"codes_good\.tsv:3: code 7 is outside the banks of 2 bits"):
        read_codes(GOOD, bits=2)
    path = edited(tmp_path, 3, row("tt", "fc_lo", "300000", "8", "3.210", "250.0", "1.800", "yes"))
    with pytest.raises(CodeError, match=r"codes\.tsv:3: code 8 is outside the banks of 3 bits \(0 \.\. 7\)"):
        read_codes(path, bits=3)


@pytest.mark.parametrize("line,text,word", [
    (2, row("corner", "edge", "f_hz", "code", "ictl_ua", "vds_mv", "g", "inside"), r":2: header"),
    (4, row("tt", "fc_hi", "1500000", "0", "9.870", "410.0", "1.100"), r":4: 7 columns, want 8"),
    (4, row("tt", "fc_hi", "1500000", "0", "9.870", "410.0", "1.100", "yes", ""), r":4: 9 columns, want 8"),
    (3, row("tt", "fc_lo", "3e5x", "7", "3.210", "250.0", "1.800", "yes"), r":3: f_hz = '3e5x' is not a number"),
    (5, row("ss_hot", "fc_lo", "300000", "6", "2.500", "nan", "1.500", "yes"), r":5: vds_mv = 'nan' is not a finite"),
    (5, row("ss_hot", "fc_lo", "300000", "6", "-2.500", "300.0", "1.500", "yes"), r":5: .*must be positive"),
    (5, row("ss_hot", "fc_lo", "300000", "-1", "2.500", "300.0", "1.500", "yes"), r":5: code '-1' is not a whole"),
    (5, row("ss_hot", "fc_lo", "300000", "6.0", "2.500", "300.0", "1.500", "yes"), r":5: code '6.0' is not a whole"),
    (5, row("ss_hot", "fc_mid", "300000", "6", "2.500", "300.0", "1.500", "yes"), r":5: edge 'fc_mid'"),
    (6, row("ss_hot", "fc_lo", "300000", "6", "2.500", "300.0", "1.500", "yes"), r":6: ss_hot fc_lo twice"),
    (4, row("tt", "fc_hi", "1500000", "0", "9.870", "410.0", "1.100", "maybe"), r":4: in_window 'maybe'"),
    (4, row("tt", "fc_hi", "1500000", "0", "9.870", "410.0", "1.100", "Yes"), r":4: in_window 'Yes'"),
])
def test_fault_names_its_line(tmp_path, line, text, word):
    with pytest.raises(CodeError, match=r"codes\.tsv" + word):
        read_codes(edited(tmp_path, line, text), corners=CORNERS, bits=3)


def test_corner_missing_one_edge_fails(tmp_path):
    path = edited(tmp_path, 6, None)
    assert len(read_codes(path)) == 3
    with pytest.raises(CodeError, match="no row for ss_hot fc_hi"):
        read_codes(path, corners=CORNERS)


def test_corner_of_the_specification_missing_fails():
    with pytest.raises(CodeError, match="no row for ff_cold fc_lo"):
        read_codes(GOOD, corners=CORNERS + ["ff_cold"])


def test_corner_not_of_the_list_fails():
    with pytest.raises(CodeError, match="corners not of the specification: ss_hot"):
        read_codes(GOOD, corners=["tt"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(CodeError, match="no code table .*none.tsv"):
        read_codes(str(tmp_path / "none.tsv"))


@pytest.mark.parametrize("text,word", [
    ("", "no header line"),
    ("# a comment alone\n", "no header line"),
    (row("corner", "edge", "f_hz", "code", "ictl_ua", "vds_mv", "g", "in_window") + "\n", "no rows"),
])
def test_empty_table_fails(tmp_path, text, word):
    path = tmp_path / "codes.tsv"
    path.write_text(text)
    with pytest.raises(CodeError, match=word):
        read_codes(str(path))


def test_not_text_fails(tmp_path):
    path = tmp_path / "codes.tsv"
    path.write_bytes(open(GOOD, "rb").read().replace(b"tt\tfc_hi", b"t\xfft\tfc_hi"))
    with pytest.raises(CodeError, match="not text"):
        read_codes(str(path))
