"""Raw file reader on files written by ngspice and on damaged copies"""
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from rgauge import rawfile

DECK = """raw file test
v1 a 0 pwl(0 0 1u 1)
r1 a b 1k
c1 b 0 1p
.control
set filetype={kind}
tran 10n 1u
write {path} v(a) v(b)
.endc
.end
"""


def write_raw(folder, kind):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = folder / f"test_{kind}.raw"
    deck = folder / f"test_{kind}.sp"
    deck.write_text(DECK.format(kind=kind, path=path))
    print(f"writing {kind} raw file with ngspice")
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=folder)
    return path


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_reads_ngspice_file(tmp_path, kind):
    wave = rawfile.read(write_raw(tmp_path, kind))
    assert set(wave) == {"time", "v(a)", "v(b)"}
    assert wave["time"][-1] == pytest.approx(1e-6)
    assert np.interp(0.5e-6, wave["time"], wave["v(a)"]) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_file_fails(tmp_path, kind):
    path = write_raw(tmp_path, kind)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) - 200])
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    path = write_raw(tmp_path, "binary")
    data = path.read_bytes().replace(b"No. Points:", b"No Points !", 1)
    path.write_bytes(data)
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_ascii_value_fails(tmp_path):
    path = write_raw(tmp_path, "ascii")
    text = path.read_text()
    head, values = text.split("Values:\n", 1)
    lines = values.splitlines()
    lines[5] = lines[5].split()[0] + "\tnot-a-number" if len(lines[5].split()) > 1 else "not-a-number"
    path.write_text(head + "Values:\n" + "\n".join(lines) + "\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "absent.raw")
