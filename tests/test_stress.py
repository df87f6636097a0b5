"""Device voltage maxima"""
import numpy as np
import pytest

from scripts import stress

LISTING = """
   215 : n.xt.x1.xmn.nsg13_hv_nmos xt.m a 0 0 xt.x1.xmn:sg13g2_hv_nmos_psp w= 1e-06
   340 : n.xt.x1.xmp.nsg13_hv_pmos xt.m a vdd vdd xt.x1.xmp:sg13g2_hv_pmos_psp w= 1e-06
   117 : r.xt.r1 a b 1e3
"""


def test_listing_gives_each_mos_with_its_nodes():
    table = stress.devices(LISTING)
    assert table == {
        "n.xt.x1.xmn.nsg13_hv_nmos": ("hv", "xt.m", "a", "0"),
        "n.xt.x1.xmp.nsg13_hv_pmos": ("hv", "xt.m", "a", "vdd"),
    }


def test_worst_takes_the_larger_device_in_either_order():
    wave = {"v(a)": np.array([0.0, 3.6]), "v(vdd)": np.array([3.3, 3.3]), "v(xt.m)": np.array([3.3, 0.1])}
    table = stress.devices(LISTING)
    forward = stress.worst(wave, table)
    backward = stress.worst(wave, dict(reversed(list(table.items()))))
    for result in (forward, backward):
        assert result[("hv", "vgs")][0] == pytest.approx(3.6)
        assert result[("hv", "vgs")][1] == "n.xt.x1.xmn.nsg13_hv_nmos"
        assert result[("hv", "vds")][0] == pytest.approx(3.3)
        assert result[("hv", "vgd")][0] == pytest.approx(3.5)


def test_missing_node_fails():
    with pytest.raises(KeyError):
        stress.worst({"v(a)": np.zeros(2)}, stress.devices(LISTING))
