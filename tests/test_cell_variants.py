"""The rx_idac variants are rx_idac: rx_idac_x2 / rx_idac_x3 with every device's m times 2 / 3 and
nothing else changed, rx_idac5 without the b5 unit (MC5, MB5, MD5 and the ports b5, bb5). Read from
the xschem netlists (build/netlist, `make netlists`)."""
import re

import pytest

from lanesim import netlist


def devices(text, cell):
    """(ports, {device name: (nodes, model, {param: value})}) of a cell's xschem netlist text."""
    m = re.search(rf"^\*\*\.subckt {cell} (.*)$", text, re.M)
    if not m:
        raise ValueError(f"no subcircuit line of {cell}")
    devs = {}
    for ln in text.splitlines():
        w = ln.split()
        if not w or not w[0].upper().startswith("XM"):
            continue
        pos = [t for t in w[1:] if "=" not in t]
        par = dict(t.split("=", 1) for t in w[1:] if "=" in t)
        devs[w[0]] = (tuple(pos[:-1]), pos[-1], par)
    if not devs:
        raise ValueError(f"{cell}: no device")
    return m.group(1).split(), devs


def scaled(devs, n):
    out = {}
    for k, (nodes, model, par) in devs.items():
        p = dict(par)
        p["m"] = str(int(p["m"]) * n)
        out[k] = (nodes, model, p)
    return out


def without_b5(ports, devs):
    return ([p for p in ports if p not in ("b5", "bb5")],
            {k: v for k, v in devs.items() if k not in ("XMC5", "XMB5", "XMD5")})


def read(cell):
    return devices((netlist.NETLIST_DIR / f"{cell}.spice").read_text(), cell)


@pytest.mark.parametrize("n", [2, 3])
def test_parallel_variants_are_rx_idac_times_n(n):
    ports, devs = read("rx_idac")
    vports, vdevs = read(f"rx_idac_x{n}")
    assert vports == ports
    assert vdevs == scaled(devs, n)


def test_rx_idac5_is_rx_idac_without_b5():
    ports, devs = read("rx_idac")
    vports, vdevs = read("rx_idac5")
    assert (vports, vdevs) == without_b5(ports, devs)
    assert len(vdevs) == 17 and len(devs) == 20


def test_the_checks_catch_a_changed_size_or_a_wrong_factor():
    text = ("**.subckt c a b\nXMC0 a b a a sg13_lv_nmos w=1u l=10u m=2\n"
            "XMB0 a b b a sg13_lv_nmos w=0.3u l=0.13u m=1\n**.ends\n")
    ports, devs = devices(text, "c")
    _, d2 = devices(text.replace("m=2", "m=4").replace("m=1", "m=2"), "c")
    assert d2 == scaled(devs, 2)
    assert d2 != scaled(devs, 3)
    _, dw = devices(text.replace("m=2", "m=4").replace("m=1", "m=2").replace("w=0.3u", "w=0.5u"), "c")
    assert dw != scaled(devs, 2)


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(ValueError):
        devices("XMC0 a b a a sg13_lv_nmos m=1\n", "c")
    with pytest.raises(ValueError):
        devices("**.subckt c a b\n**.ends\n", "c")
