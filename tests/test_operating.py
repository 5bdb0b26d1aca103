import pytest

import measure
import operating

LISTING = """
 Vsource: Independent voltage source
     device                   vdd
       vsat             ?????????
        ids             ?????????
 Capacitor: Fixed capacitor
     device         c.xdut.xc2.c1
       vsat             ?????????
        ids             ?????????
 PSP103VA: A simulator independent device loaded with OSDI
     device   n.xp1.nsg13_lv_pmos   n.xn2.nsg13_lv_nmos   n.xn1.nsg13_lv_nmos
      model xp1:sg13g2_lv_pmos_ps xn2:sg13g2_lv_nmos_ps xn1:sg13g2_lv_nmos_ps
       vsat              0.674373             -0.05              0.418555
        ids              1.2e-05              1e-09              9.3e-06
     device   n.xn3.nsg13_lv_nmos
      model xn3:sg13g2_lv_nmos_ps
       vsat                  0.02
        ids                 2e-06
"""


def test_parse_and_worst_margin():
    devices = operating.parse_show(LISTING)
    assert set(devices) == {"n.xp1.nsg13_lv_pmos", "n.xn2.nsg13_lv_nmos", "n.xn1.nsg13_lv_nmos", "n.xn3.nsg13_lv_nmos"}
    assert "c.xdut.xc2.c1" not in devices
    assert devices["n.xn1.nsg13_lv_nmos"]["vsat"] == pytest.approx(0.418555)
    assert operating.worst_margin(devices) == pytest.approx(0.02)


def test_worst_margin_in_both_orders():
    first = {"a.sg13_lv_nmos": {"vsat": 0.1, "ids": 1e-5}, "b.sg13_lv_nmos": {"vsat": 0.3, "ids": 1e-5}}
    second = dict(reversed(list(first.items())))
    assert operating.worst_margin(first) == operating.worst_margin(second) == pytest.approx(0.1)


def test_exempt_device_is_left_out():
    devices = {"n.xdut.xdac.xms6.nsg1": {"vsat": -0.3, "ids": 1e-5}, "n.xdut.xdac.xmb6.nsg1": {"vsat": 0.2, "ids": 1e-5}}
    assert operating.worst_margin(devices) == pytest.approx(0.2)


def test_off_device_is_left_out():
    devices = {"a.sg13_lv_nmos": {"vsat": -0.3, "ids": 1e-9}, "b.sg13_lv_nmos": {"vsat": 0.2, "ids": 1e-5}}
    assert operating.worst_margin(devices) == pytest.approx(0.2)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " PSP103VA: x\n     device   n.xn1.nsg13_lv_nmos n.xn2.nsg13_lv_nmos\n       vsat  0.4\n        ids 1e-5 1e-5\n",
        " PSP103VA: x\n     device   n.xn1.nsg13_lv_nmos\n       vsat  0.4\n",
        " PSP103VA: x\n     device   n.xn1.nsg13_lv_nmos\n       vsat  ???\n        ids 1e-5\n",
    ],
)
def test_garbled_listing_fails(text):
    with pytest.raises(measure.MeasureError):
        operating.parse_show(text)
