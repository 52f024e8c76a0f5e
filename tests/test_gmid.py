"""tools/gmid.py: derivation on a known curve, and refusal of bad ngspice output."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import gmid  # noqa: E402


def test_exponential_gm_id_and_gds():
    # weak inversion: Id = I0 exp(Vgs / (n UT)) (1 + lambda Vds)  ->  gm/ID = 1/(n UT)
    n_ut, lam, vds, dv, w = 1.3 * 0.02585, 0.5, 0.3, 0.01, 5.0
    vgs = np.arange(0.0, 0.4, 0.005)
    i = lambda v: 1e-12 * np.exp(vgs / n_ut) * (1 + lam * v)  # noqa: E731
    t = gmid.derive(vgs, i(vds), i(vds - dv), i(vds + dv), dv, w, np.full_like(vgs, 0.1))
    inner = slice(1, -1)  # np.gradient is one-sided at the ends
    assert np.allclose(t["gm_id"][inner], 1 / n_ut, rtol=0.01)
    assert np.allclose(t["gm_gds"][inner], (1 + lam * vds) / (lam * n_ut), rtol=0.01)
    assert np.allclose(t["id_w"], i(vds) / w)


def test_pmos_signs_are_magnitudes():
    vgs = -np.arange(0.0, 0.4, 0.005)
    i = -1e-12 * np.exp(-vgs / 0.04)
    t = gmid.derive(-vgs, i, i * 0.99, i * 1.01, 0.01, 1.0, -np.ones_like(vgs))
    assert np.all(t["gm_id"][1:-1] > 0) and np.all(t["vdsat"] > 0)


def test_missing_output_raises(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.read_table(str(tmp_path / "none.txt"), 3)


def test_garbled_output_raises(tmp_path):
    good = "v-sweep i(vd) vdss\n" + "".join(f"{0.1 * k} {1e-6 * k} 0.1\n" for k in range(6))
    p = tmp_path / "t.txt"
    p.write_text(good)
    assert gmid.read_table(str(p), 3).shape == (6, 3)
    p.write_text(good + "0.7 Error: no such vector\n")
    with pytest.raises(gmid.GmidError):
        gmid.read_table(str(p), 3)
    p.write_text(good.replace("0.1\n", "nan\n"))
    with pytest.raises(gmid.GmidError):
        gmid.read_table(str(p), 3)
    p.write_text("v-sweep i(vd)\n")
    with pytest.raises(gmid.GmidError):
        gmid.read_table(str(p), 2)
