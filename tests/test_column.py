"""layout/column.py: the schematic it draws from."""
import pytest

from layout import column


def test_bias_devices():
    ports, devs = column.schematic("bias")
    assert ports == ["vdd", "vss", "iref", "vbp", "vcp", "vbn", "vcn", "vrn", "vrp", "inb"]
    assert len(devs) == 18
    xmr = devs[0]
    assert (xmr.name, xmr.d, xmr.g, xmr.s, xmr.b) == ("XMR", "iref", "iref", "vss", "vss")
    assert (xmr.w, xmr.l, xmr.ng, xmr.kind, xmr.hv) == (4.6, 8.0, 2, "n", False)
    assert xmr.nets() == ["iref", "vss"]


def test_pbias_thick_oxide():
    _, devs = column.schematic("pbias")
    assert all(dv.hv for dv in devs)
    assert {dv.name: dv.l for dv in devs}["XMP1"] == 100.0


@pytest.mark.parametrize("text", ["0.3x", "u", "1e-6"])
def test_length_refused(text):
    with pytest.raises(ValueError):
        column.length(text)


def test_length_units():
    assert column.length("0.3u") == 0.3
    assert column.length("300n") == pytest.approx(0.3)


def test_not_a_mos_refused(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "odd.spice").write_text(".subckt odd a b\nR1 a b 1k\n.ends odd\n")
    monkeypatch.setattr(column, "ROOT", str(tmp_path))
    with pytest.raises(ValueError):
        column.schematic("odd")
