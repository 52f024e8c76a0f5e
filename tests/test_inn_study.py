"""tools/inn_study.py: the study's log parser (known values, a missing probe, garbage, fallback)."""
import os
import pytest
from tools import inn_study

CASE = os.path.join(os.path.dirname(__file__), "cases", "inn_study.log")


def log():
    with open(CASE) as f:
        return f.read()


def test_known_values():
    v = inn_study.parse(log())
    assert v["ig_pair"] == pytest.approx(-1e-12)
    assert v["ipr_hv_0"] == pytest.approx(-5e-17)
    assert v["inoff_lv"] == pytest.approx(7e-11)
    assert len(v) == len(inn_study.PROBES)


def test_missing_probe_fails():
    with pytest.raises(inn_study.StudyError):
        inn_study.parse(log().replace("ij_inn = -2.00000E-15\n", ""))


def test_garbled_value_fails():
    with pytest.raises(inn_study.StudyError):
        inn_study.parse(log().replace("-6.00000E-15", "-6.0OE-15"))


def test_transient_op_fallback_fails():
    with pytest.raises(inn_study.StudyError):
        inn_study.parse("Note: Transient op started\n" + log())


def test_empty_log_fails():
    with pytest.raises(inn_study.StudyError):
        inn_study.parse("")
