"""The local loops bench's reading and combining of its runs (meas/loops.py)."""
import os

import pytest

from meas import loops
from meas.spice import BenchError

HERE = os.path.dirname(os.path.abspath(__file__))

BLOCKS_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ts_tail_v = 0.0892705
u                   =  9.461173e+07
q                   =  -1.292711e+02
core_follower_tail_ugf_mhz = 94.6117
core_follower_tail_pm_deg = 50.7289
u                   =  8.451411e+07
core_follower_apex_pm_deg = 87.0891
worst_pm_deg = 50.7289
"""

REST_LOG = """Note: Transient op finished successfully
core_follower_rest_dc_gain_db = 26.1
core_follower_rest_ugf_mhz = 162.082
core_follower_rest_pm_deg = {pm}
u                   =  1.293955e+08
core_follower_edge_pm_deg = 70.5
worst_pm_deg = {pm}
"""


def test_figures_read_echoed_lines_only():
    print("reading a blocks run's log")
    values = loops.figures(BLOCKS_LOG)
    assert values["core_follower_tail_pm_deg"] == pytest.approx(50.7289)
    assert values["ts_tail_v"] == pytest.approx(0.0892705)
    assert "u" not in values and "q" not in values
    assert "temp" not in values
    assert len(values) == 5


@pytest.mark.parametrize("line", ["core_follower_pm_deg = 4x.2", "core_follower_pm_deg = nan",
                                  "core_follower_pm_deg = inf"])
def test_figures_refuse_garbled_numbers(line):
    print(f"refusing '{line}'")
    with pytest.raises(BenchError):
        loops.figures(f"core_follower_rest_dc_gain_db = 26.1\n{line}\n")


def test_figures_refuse_a_repeated_name():
    print("refusing a figure printed twice")
    with pytest.raises(BenchError):
        loops.figures("worst_pm_deg = 50\nworst_pm_deg = 40\n")


def test_combine_takes_the_least_margin_in_either_order():
    print("combining runs with the least margin first and last")
    blocks = ("blocks", loops.figures(BLOCKS_LOG))
    low = ("rest_lo", loops.figures(REST_LOG.format(pm=23.5573)))
    high = ("rest_hi", loops.figures(REST_LOG.format(pm=61.25)))
    for order in ([blocks, low, high], [high, blocks, low], [low, high, blocks]):
        lines = loops.combine(order)
        assert lines[-1] == "worst_pm_deg = 23.5573"
    lines = loops.combine([blocks, high])
    assert lines[-1] == "worst_pm_deg = 50.7289"


def test_combine_labels_each_run():
    print("checking the names of the combined figures")
    lines = loops.combine([("blocks", loops.figures(BLOCKS_LOG)),
                           ("rest_lo", loops.figures(REST_LOG.format(pm=23.5573)))])
    assert "core_follower_tail_pm_deg = 50.7289" in lines
    assert "rest_lo_core_follower_rest_pm_deg = 23.5573" in lines
    assert "rest_lo_core_follower_edge_pm_deg = 70.5" in lines
    assert "rest_lo_core_follower_rest_dc_gain_db = 26.1" in lines
    assert "blocks_worst_pm_deg = 50.7289" in lines
    assert len(set(line.split(" = ")[0] for line in lines)) == len(lines)


def test_combine_refuses_a_run_without_its_margin():
    print("refusing a run that printed no margin")
    truncated = REST_LOG.format(pm=40.0).replace("worst_pm_deg = 40.0\n", "")
    with pytest.raises(BenchError):
        loops.combine([("blocks", loops.figures(BLOCKS_LOG)), ("rest_mid", loops.figures(truncated))])
    with pytest.raises(BenchError):
        loops.combine([])


def test_runs_cover_both_ends_of_vset():
    print("checking the rest runs' VSET against the specified range")
    vsets = sorted(params["vset"] for name, _, params in loops.RUNS if name.startswith("rest_"))
    assert vsets[0] == pytest.approx(0.28) and vsets[-1] == pytest.approx(0.44)
    for _, body, _ in loops.RUNS:
        assert os.path.exists(os.path.join(os.path.dirname(HERE), body)), body


# ---- the split core of the resting cases

EXTRACTED = """* gcore, extracted by Magic
.subckt gcore VTRI VGR VB VBL SEGL SEGH VREP IBCORE VG VGREF VDDA VSS
X1 ds ts xs xs sg13_lv_pmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=0.5u pre_layout=0
X2 ds nb VSS VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=4u pre_layout=0
X15 xfs_dz ds VSS rppd l=3.85u w=0.5u b=0
{fingers}X24 VSS dr xr VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
C1 ds VSS 12f
.ends gcore
.subckt vref VSET VAPEX VGR VREST SEGL SEGH ISEGL ISEGH IBREF VDDA VSS
X1 a ds xs VSS sg13_lv_nmos w=1u l=1u
.ends vref
"""


def extracted(count):
    rows = []
    for index in range(count):
        ends = ("xs", "VSS") if index % 2 else ("VSS", "xs")
        rows.append(f"X{100 + index} {ends[0]} ds {ends[1]} VSS sg13_lv_nmos w=10u l=0.3u pre_layout=0\n")
    return EXTRACTED.format(fingers="".join(rows))


def read_core():
    with open(os.path.join(os.path.dirname(HERE), "ip", "gcore.spice")) as handle:
        return handle.read()


def test_shunt_fingers_from_the_schematic():
    print("reading the shunt's finger count from gfollow")
    assert loops.shunt_fingers(read_core()) == 24
    assert loops.shunt_fingers(read_core().replace("w=240u l=0.3u ng=24", "w=240u l=0.3u ng=12")) == 12
    with pytest.raises(BenchError):
        loops.shunt_fingers(".subckt gcore A B\n.ends gcore\n")


def test_split_extracted_core_moves_every_shunt_gate():
    print("splitting an extracted core with 24 shunt fingers in both orientations")
    text = loops.split_core(extracted(24), 24)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt gcore_split VTRI VGR") and lines[0].endswith("av=0 ai=0")
    assert lines[-1] == ".ends gcore_split"
    assert sum(1 for line in lines if line.split()[2:3] == ["shunt"]) == 24
    # the drain side keeps the follower, the sink, the Miller resistor and the wire
    assert "X1 ds ts xs xs sg13_lv_pmos" in text and "X15 xfs_dz ds VSS rppd" in text
    assert "C1 ds VSS 12f" in text and "X24 VSS dr xr VSS" in text
    assert "VIY DS MJ 0" in text and "VIX MX SHUNT 0" in text
    # nothing of the next subcircuit is taken
    assert "vref" not in text


@pytest.mark.parametrize("count", [23, 25, 0])
def test_split_refuses_a_wrong_finger_count(count):
    print(f"refusing an extracted core with {count} shunt fingers")
    with pytest.raises(BenchError):
        loops.split_core(extracted(count), 24)


def test_split_schematic_core_opens_the_signal_follower_only():
    print("splitting the schematic core")
    text = loops.split_core(read_core(), 24)
    words = [line.split() for line in text.splitlines()]
    assert ["XFS", "TS", "XS", "DS", "SHUNT", "NB", "VSS", "gfollow"] in words
    assert ["XFR", "VSS", "XR", "DR", "DR", "NB", "VSS", "gfollow"] in words
    assert sum(1 for line in words if "SHUNT" in line) == 2


def test_split_refuses_a_netlist_without_the_core():
    print("refusing a netlist with no gcore")
    with pytest.raises(BenchError):
        loops.split_core(".subckt vref A B\n.ends vref\n", 24)
