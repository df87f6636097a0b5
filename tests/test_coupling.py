"""Coupling bench against small netlists"""
import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("coupling", ROOT / "benches" / "coupling.py")
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

NETLIST = """* rg_core, extracted
.subckt rg_core sense s2 po pr smp vssa
X0 sense po cap_cmim w=12.855u l=12.855u
C1 po sense 1.5f
C2 sense po 0.25e-15
C3 SENSE pr 2.1f
C4 s2 smp
+ 0.4f
C5 sense vssa 80f
.ends
"""


def run(text, tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py")], capture_output=True, text=True,
                          env=environment)


def test_reads_values_and_continuations():
    print("parsing a netlist with scale letters and a continued card")
    found = coupling.capacitors(NETLIST)
    assert len(found) == 5
    assert ("s2", "smp", pytest.approx(0.4e-15)) in found
    assert coupling.value("1.5f") == pytest.approx(1.5e-15)
    assert coupling.value("3meg") == pytest.approx(3e6)


def test_sums_each_pair_and_ignores_ground():
    print("summing both orders of one pair")
    total = coupling.pairs(coupling.capacitors(NETLIST))
    assert total[("po", "sense")] == pytest.approx(1.75e-15)
    assert ("vssa", "sense") not in total


@pytest.mark.parametrize("order", [("2.1f", "1.0f"), ("1.0f", "2.1f")])
def test_worst_pair_in_either_order(order):
    print(f"worst pick with pr {order[0]} and po {order[1]}")
    text = f"C1 sense pr {order[0]}\nC2 po sense {order[1]}\n"
    (drive, node), farads = coupling.worst(coupling.pairs(coupling.capacitors(text)))
    assert node == "sense"
    assert drive == ("pr" if order[0] == "2.1f" else "po")
    assert farads == pytest.approx(2.1e-15)


def test_prints_the_figure(tmp_path):
    print("running the bench on a small netlist")
    result = run(NETLIST, tmp_path)
    assert result.returncode == 0
    assert "coupling_fF = 2.1000" in result.stdout
    assert "worst pair pr to sense" in result.stdout


def test_fails_without_capacitors(tmp_path):
    print("running the bench on a netlist without capacitors")
    result = run("* empty\n.subckt rg_core sense\n.ends\n", tmp_path)
    assert result.returncode != 0


def test_fails_without_netlist(tmp_path):
    print("running the bench on a missing file")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "coupling.py")], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
