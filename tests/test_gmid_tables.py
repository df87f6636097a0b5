"""gm/ID table arithmetic"""
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import gmid_tables  # noqa: E402

THERMAL = 0.025852


def synthetic(slope=1.3):
    vgs = numpy.linspace(0.1, 0.4, 301)
    ids = 1e-9 * numpy.exp(vgs / (slope * THERMAL))
    return vgs, ids


def test_weak_inversion_gm_id():
    print("checking gm/ID of an exponential I-V")
    vgs, ids = synthetic()
    columns = gmid_tables.table(vgs, ids, ids / 50, numpy.full_like(vgs, 1e-14), 10.0)
    inner = columns["gm_id"][1:-1]
    assert inner == pytest.approx(1 / (1.3 * THERMAL), rel=1e-3)


def test_square_law_gm_id_and_ratios():
    print("checking gm/ID, gm/gds, fT and ID/W of a square-law I-V")
    vgs = numpy.linspace(0.8, 1.6, 401)
    ids = 1e-4 * (vgs - 0.5) ** 2
    gds = ids * 0.1
    cgg = numpy.full_like(vgs, 20e-15)
    columns = gmid_tables.table(vgs, ids, gds, cgg, 10.0)
    middle = 200
    overdrive = vgs[middle] - 0.5
    assert columns["gm_id"][middle] == pytest.approx(2 / overdrive, rel=1e-4)
    assert columns["gm_gds"][middle] == pytest.approx(20 / overdrive, rel=1e-4)
    gm = 2e-4 * overdrive
    assert columns["ft"][middle] == pytest.approx(gm / (2 * math.pi * 20e-15), rel=1e-4)
    assert columns["id_w"][middle] == pytest.approx(ids[middle] / 10, rel=1e-12)


def test_pmos_signs_fold_to_magnitudes():
    print("checking that negative PMOS sweeps give the NMOS answer")
    vgs, ids = synthetic()
    forward = gmid_tables.table(vgs, ids, ids / 50, numpy.full_like(vgs, 1e-14), 10.0)
    folded = gmid_tables.table(-vgs, -ids, ids / 50, numpy.full_like(vgs, 1e-14), 10.0)
    assert folded["gm_id"] == pytest.approx(forward["gm_id"])


def write(path, text):
    path.write_text(text)
    return path


def test_read_sweep_accepts_good_file(tmp_path):
    print("reading a well-formed sweep")
    path = write(tmp_path / "sweep.txt", "v(g) ids\n0.1 1e-9\n0.2 2e-9\n0.3 3e-9\n")
    data = gmid_tables.read_sweep(path, 3)
    assert list(data["ids"]) == [1e-9, 2e-9, 3e-9]


@pytest.mark.parametrize("text", [
    "",
    "v(g) ids\n",
    "v(g) ids\n0.1 1e-9\n0.2\n0.3 3e-9\n",
    "v(g) ids\n0.1 1e-9\n0.2 nan\n0.3 3e-9\n",
    "v(g) ids\n0.1 1e-9\n0.2 garbage\n0.3 3e-9\n",
    "v(g) ids\n0.1 1e-9\n0.2 2e-9\n",
])
def test_read_sweep_rejects_garbled_output(tmp_path, text):
    print("reading a garbled sweep must fail")
    path = write(tmp_path / "sweep.txt", text)
    with pytest.raises(gmid_tables.TableError):
        gmid_tables.read_sweep(path, 3)


def test_read_sweep_rejects_missing_output(tmp_path):
    print("reading a missing sweep must fail")
    with pytest.raises(gmid_tables.TableError):
        gmid_tables.read_sweep(tmp_path / "absent.txt", 3)


def test_table_rejects_zero_current():
    print("a zero drain current must fail")
    vgs, ids = synthetic()
    ids[10] = 0
    with pytest.raises(gmid_tables.TableError):
        gmid_tables.table(vgs, ids, numpy.ones_like(vgs), numpy.ones_like(vgs), 10.0)


def test_ngspice_error_fails(monkeypatch, tmp_path):
    print("an ngspice error must fail the run")

    class Result:
        returncode = 1
        stdout = "Error: unknown subckt"
        stderr = ""

    monkeypatch.setattr(gmid_tables, "OUT", tmp_path)
    monkeypatch.setattr(gmid_tables.subprocess, "run", lambda *args, **kwargs: Result())
    with pytest.raises(gmid_tables.TableError):
        gmid_tables.run("sg13_hv_nmos", "tt")
    assert gmid_tables.main() == 1
