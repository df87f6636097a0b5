"""Finger joining of the extracted core"""
import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "join_fingers.py"
spec = importlib.util.spec_from_file_location("join_fingers", SCRIPT)
join_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(join_fingers)

NETLIST = """* rg_core, extracted by Magic
.subckt rg_core a b
X0 out g vdd vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=8u l=2u pre_layout=0
X1 sense pr cap_cmim l=12.855u w=12.855u
X2 vdd g out vdd sg13_hv_pmos ad=3p pd=12u as=4p ps=16u w=8u l=2u pre_layout=0
X3 out g vdd vdd sg13_hv_pmos ad=2p pd=10u as=1p ps=5u w=6u l=2u pre_layout=0
C0 out sense 1.5f
.ends
"""


def test_parallel_fingers_join_with_their_areas_on_each_net():
    print("joining two 8 um fingers with swapped drain and source")
    kept, joined = join_fingers.join(NETLIST.splitlines(keepends=True))
    assert len(joined) == 2
    first = joined[0].split()
    params = dict(field.split("=") for field in first[6:])
    assert first[1:6] == ["out", "g", "vdd", "vdd", "sg13_hv_pmos"]
    assert params["ng"] == "2"
    assert float(params["w"]) == pytest.approx(16e-6)
    assert float(params["ad"]) == pytest.approx(2e-12 + 4e-12)
    assert float(params["as"]) == pytest.approx(1e-12 + 3e-12)
    assert float(params["pd"]) == pytest.approx(10e-6 + 16e-6)


def test_other_sizes_and_elements_stay():
    print("a 6 um finger, the capacitor and the coupling stay apart")
    kept, joined = join_fingers.join(NETLIST.splitlines(keepends=True))
    assert any("w=6u" in line or "w=6e-06" in line for line in joined)
    assert any(line.startswith("X1 sense pr cap_cmim") for line in kept)
    assert any(line.startswith("C0 out sense") for line in kept)


def test_unreadable_size_fails():
    print("a size without a number fails")
    with pytest.raises(ValueError):
        join_fingers.join(["X0 d g s b sg13_hv_nmos ad=big pd=1u as=1p ps=1u w=1u l=1u\n"])
