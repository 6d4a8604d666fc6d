"""Every MOS finger inside the kit model's range, W 0.15 to 10 um a finger and L 0.13 to 10 um
(header of sg13g2_moslv_parm.lib): outside it the PMOS model's threshold moves with finger
width, and the drawn core stops matching its schematic (doc/failures.md, Layout)."""
import glob
import os
import re

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
W_MIN, W_MAX, L_MIN, L_MAX = 0.15, 10.0, 0.13, 10.0


def finger(line):
    """(width of one finger, length) in um of a SPICE MOS instance line; fails on a line without w or l."""
    w = re.search(r"\bw=([\d.]+)u\b", line)
    l = re.search(r"\bl=([\d.]+)u\b", line)
    if not w or not l:
        raise ValueError(f"no w or l in: {line.strip()}")
    ng = re.search(r"\bng=(\d+)\b", line)
    return float(w.group(1)) / (int(ng.group(1)) if ng else 1), float(l.group(1))


def out_of_range(line):
    w, l = finger(line)
    return not (W_MIN <= w <= W_MAX + 1e-9 and L_MIN <= l <= L_MAX + 1e-9)


def mos_lines(path):
    text = open(path).read().replace("\n+", " ")
    return [line for line in text.splitlines()
            if not line.startswith("*") and re.search(r"\bsg13_lv_[np]mos\b", line)]


def cases():
    return {line.split()[0]: line for line in mos_lines(os.path.join(HERE, "cases", "device_range.spice"))}


def test_known_cases():
    c = cases()
    assert finger(c["XOK1"]) == pytest.approx((9.6, 1.0))
    assert finger(c["XWIDE"]) == pytest.approx((48.0, 1.0))
    assert not out_of_range(c["XOK1"]) and not out_of_range(c["XOK2"])
    assert out_of_range(c["XWIDE"]) and out_of_range(c["XLONG"]) and out_of_range(c["XNARROW"])
    with pytest.raises(ValueError):
        finger(c["XNOW"])


def test_schematics_in_range():
    paths = sorted(glob.glob(os.path.join(ROOT, "ip", "*.spice")))
    assert paths
    lines = [line for path in paths for line in mos_lines(path)]
    assert len(lines) > 100
    assert [line for line in lines if out_of_range(line)] == []


def test_bench_devices_in_range():
    paths = [path for path in sorted(glob.glob(os.path.join(ROOT, "benches", "**", "*"), recursive=True))
             if path.endswith((".sp", ".cir", ".inc"))]
    lines = [line for path in paths for line in mos_lines(path)]
    assert len(lines) > 10
    assert [line for line in lines if out_of_range(line)] == []


def test_layout_fingers_in_range():
    text = open(os.path.join(ROOT, "layout", "gcore.py")).read()
    devices = re.findall(r'\("(\w+)", "(?:nmos|pmos)", ([\d.]+), ([\d.]+), (\d+),', text)
    assert len(devices) > 40
    bad = [name for name, w, l, n in devices
           if not (W_MIN <= float(w) / int(n) <= W_MAX and L_MIN <= float(l) <= L_MAX)]
    assert bad == []
