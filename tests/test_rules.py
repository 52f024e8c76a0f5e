import gdstk
import pytest

from layout import rules

ACTIV, CONT, METAL1, METAL2, PSD = (1, 0), (6, 0), (8, 0), (10, 0), (14, 0)


def box(cell, ld, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ld[0], datatype=ld[1]))


def tie(cell, x0):
    """A 2 um contacted P+ tie whose left edge is at x0."""
    box(cell, ACTIV, x0, 0, x0 + 2, 2)
    box(cell, PSD, x0 - 0.1, -0.1, x0 + 2.1, 2.1)
    box(cell, CONT, x0 + 0.9, 0.9, x0 + 1.06, 1.06)


def gds(tmp_path, nplus_far=5.0, m1=(0.4, 0.22, 2.0), m2=(0.5, 0.24, 2.0)):
    """N+ diffusion whose far edge lies nplus_far from the tie; two Metal1 and two Metal2
    lines of (width, space, parallel run)."""
    lib = gdstk.Library()
    c = lib.new_cell("case")
    tie(c, 0)
    box(c, ACTIV, 2 + nplus_far - 1, 0, 2 + nplus_far, 2)
    for ld, (w, s, run), y in ((METAL1, m1, 10), (METAL2, m2, 20)):
        box(c, ld, 0, y, run, y + w)
        box(c, ld, 0, y + w + s, run + 1, y + 2 * w + s)
    path = tmp_path / "case.gds"
    lib.write_gds(str(path))
    return str(path)


def run(path, capsys):
    rc = rules.main([path])
    return rc, capsys.readouterr().out


def test_clean_case_passes(tmp_path, capsys):
    rc, out = run(gds(tmp_path), capsys)
    assert rc == 0, out
    checked = ", ".join(["LU.b"] + [r[0] for r in rules.SPACING])
    assert out.strip().endswith(f"clean ({checked})")


@pytest.mark.parametrize("case, rule", [
    ({"nplus_far": 25.0}, "LU.b"),
    ({"m1": (0.4, 0.20, 2.0)}, "M1.e"),
    ({"m2": (0.5, 0.23, 2.0)}, "M2.e"),
])
def test_violation_fails(tmp_path, capsys, case, rule):
    rc, out = run(gds(tmp_path, **case), capsys)
    assert rc == 1
    assert [line.split("\t")[0] for line in out.splitlines()[:-1]] == [rule]


@pytest.mark.parametrize("case", [
    {"nplus_far": 19.5},            # tie centre at 20.5: measured from the tie's edge
    {"m1": (0.30, 0.20, 2.0)},      # not wider than 0.3
    {"m1": (0.4, 0.20, 1.0)},       # run not more than 1.0
    {"m2": (0.40, 0.23, 1.0)},
    {"m2": (0.39, 0.23, 2.0)},
])
def test_just_inside_passes(tmp_path, capsys, case):
    rc, out = run(gds(tmp_path, **case), capsys)
    assert rc == 0, out


def test_uncontacted_tie_is_no_tie(tmp_path, capsys):
    lib = gdstk.read_gds(gds(tmp_path))
    cell = lib.top_level()[0]
    cell.remove(*[p for p in cell.polygons if (p.layer, p.datatype) == CONT])
    lib.write_gds(str(tmp_path / "case.gds"))
    rc, out = run(str(tmp_path / "case.gds"), capsys)
    assert rc == 1 and out.startswith("LU.b")


def test_unusable_files_fail(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(open(gds(tmp_path), "rb").read()[:300])
    empty = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(empty))
    odd = tmp_path / "odd.gds"
    lib = gdstk.Library()
    lib.new_cell("odd").add(gdstk.rectangle((0, 0), (1, 1), layer=8, datatype=99))
    lib.write_gds(str(odd))
    for path in (tmp_path / "missing.gds", garbled, empty, odd):
        rc, out = run(str(path), capsys)
        assert rc == 2 and "can't check" in out, (path, out)
