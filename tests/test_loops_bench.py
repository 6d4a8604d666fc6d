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
No. of Data Rows : 1
vtri_v = 0.764616
vapex_v = 1.08937
vgr_v = 0.807312
vb_v = 0.407476
vbl_v = 0.547413
segl_v = 6.59162E-06
segh_v = 1.2
xs_v = 0.517203
xr_v = 0.302226
ibcore_a = 1.0503e-05
"""

COPIES_LOG = """xs_rest_offset_mv = -0.000254458
core_s_rest_gain_1k_db = 26.1494
core_s_rest_ugf_mhz = 64.474
core_s_rest_pm_deg = {pm}
u                   =  4.138383e+07
core_r_rest_pm_deg = 75.5051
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
    rest = ("rest_lo", loops.figures(REST_LOG))
    low = ("copies_lo", loops.figures(COPIES_LOG.format(pm=23.5573)))
    high = ("copies_hi", loops.figures(COPIES_LOG.format(pm=61.25)))
    for order in ([blocks, rest, low, high], [high, blocks, rest, low], [low, high, rest, blocks]):
        lines = loops.combine(order)
        assert lines[-1] == "worst_pm_deg = 23.5573"
    lines = loops.combine([blocks, rest, high])
    assert lines[-1] == "worst_pm_deg = 50.7289"


def test_combine_labels_each_run():
    print("checking the names of the combined figures")
    lines = loops.combine([("blocks", loops.figures(BLOCKS_LOG)), ("rest_lo", loops.figures(REST_LOG)),
                           ("copies_lo", loops.figures(COPIES_LOG.format(pm=23.5573)))])
    assert "core_follower_tail_pm_deg = 50.7289" in lines
    assert "rest_lo_vtri_v = 0.764616" in lines
    assert "copies_lo_core_s_rest_pm_deg = 23.5573" in lines
    assert "copies_lo_core_r_rest_pm_deg = 75.5051" in lines
    assert "copies_lo_core_s_rest_gain_1k_db = 26.1494" in lines
    assert "blocks_worst_pm_deg = 50.7289" in lines
    assert "copies_lo_worst_pm_deg = 23.5573" in lines
    assert not any(line.startswith("rest_lo_worst") for line in lines)
    assert len(set(line.split(" = ")[0] for line in lines)) == len(lines)


def test_combine_refuses_a_run_without_its_margin():
    print("refusing a run that printed no margin, and a resting run that printed one")
    truncated = COPIES_LOG.format(pm=40.0).replace("worst_pm_deg = 40.0\n", "")
    with pytest.raises(BenchError):
        loops.combine([("blocks", loops.figures(BLOCKS_LOG)), ("copies_lo", loops.figures(truncated))])
    with pytest.raises(BenchError):
        loops.combine([("blocks", loops.figures(BLOCKS_LOG)),
                       ("rest_lo", loops.figures(REST_LOG + "worst_pm_deg = 10\n"))])
    with pytest.raises(BenchError):
        loops.combine([("rest_lo", loops.figures(REST_LOG))])
    with pytest.raises(BenchError):
        loops.combine([])


def test_levels_pass_the_resting_figures_on():
    print("taking the copies' levels from a resting run")
    params = loops.levels(loops.figures(REST_LOG), "rest_lo")
    assert params["vtri"] == pytest.approx(0.764616) and params["vapex"] == pytest.approx(1.08937)
    assert params["segl"] == pytest.approx(6.59162e-6) and params["segh"] == pytest.approx(1.2)
    assert params["ibcore"] == pytest.approx(1.0503e-05) and params["xr"] == pytest.approx(0.302226)
    assert len(params) == 10


@pytest.mark.parametrize("name", ["vtri_v", "vgr_v", "ibcore_a"])
def test_levels_refuse_a_missing_level(name):
    print(f"refusing a resting run without {name}")
    text = "\n".join(line for line in REST_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(BenchError):
        loops.levels(loops.figures(text), "rest_lo")


def test_runs_cover_both_ends_of_vset():
    print("checking the runs' VSET against the specified range")
    vsets = sorted(vset for _, vset in loops.VSETS)
    assert vsets[0] == pytest.approx(0.28) and vsets[-1] == pytest.approx(0.44)
    for body in (loops.BLOCKS, loops.REST, loops.COPIES):
        assert os.path.exists(os.path.join(os.path.dirname(HERE), body)), body


# ---- the split core of the followers' cases

EXTRACTED = """* gcore, extracted by Magic
.subckt gcore VTRI VGR VB VBL SEGL SEGH VREP IBCORE VG VGREF VDDA VSS
X2 ds nb VSS VSS sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=4u pre_layout=0
X15 xfs_dz ds VSS rppd l=3.85u w=0.5u b=0
X16 xfs_dz xs cap_cmim l=15.2u w=15.2u
X30 xs ds VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
X40 xr dr VSS VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.3u pre_layout=0
X41 ds ts VSS VSS sg13_lv_nmos w=1u l=1u pre_layout=0
{fingers}C1 ds VSS 12f
.ends gcore
.subckt vref VSET VAPEX VGR VREST SEGL SEGH ISEGL ISEGH IBREF VDDA VSS
X1 ds ts xs xs sg13_lv_pmos w=1u l=1u
.ends vref
"""


def extracted(signal, reference):
    rows = []
    for index in range(signal):
        ends = ("xs", "ds") if index % 2 else ("ds", "xs")
        rows.append(f"X{100 + index} {ends[0]} ts {ends[1]} xs sg13_lv_pmos w=8u l=0.5u pre_layout=0\n")
    for index in range(reference):
        ends = ("dr", "xr") if index % 2 else ("xr", "dr")
        rows.append(f"X{200 + index} {ends[0]} VSS {ends[1]} xr sg13_lv_pmos w=8u l=0.5u pre_layout=0\n")
    return EXTRACTED.format(fingers="".join(rows))


def read_core():
    with open(os.path.join(os.path.dirname(HERE), "ip", "gcore.spice")) as handle:
        return handle.read()


def test_follower_fingers_from_the_schematic():
    print("reading the follower device's finger count from gfollow")
    assert loops.follower_fingers(read_core()) == 8
    assert loops.follower_fingers(read_core().replace("w=64u l=0.5u ng=8", "w=64u l=0.5u ng=4")) == 4
    with pytest.raises(BenchError):
        loops.follower_fingers(".subckt gcore A B\n.ends gcore\n")


def test_split_extracted_core_moves_every_follower_drain():
    print("splitting an extracted core with 8 follower fingers a follower, both orientations")
    text = loops.split_core(extracted(8, 8), read_core())
    lines = text.splitlines()
    assert lines[0].startswith(".subckt gcore_split VTRI VGR") and lines[0].endswith("avs=0 ais=0 avr=0 air=0")
    assert lines[-1] == ".ends gcore_split"
    words = [line.split() for line in lines]
    signal = [w for w in words if w[2:3] == ["ts"] and "sg13_lv_pmos" in w]
    reference = [w for w in words if w[2:3] == ["VSS"] and "sg13_lv_pmos" in w]
    assert len(signal) == 8 and all(sorted(w[1:4:2]) == ["FDs", "xs"] for w in signal)
    assert len(reference) == 8 and all(sorted(w[1:4:2]) == ["FDr", "xr"] for w in reference)
    # the drain node keeps the sink, the shunt gates, the Miller branch and the wire; an
    # NMOS with its gate on TS is no follower finger
    for row in ("X2 ds nb VSS VSS", "X15 xfs_dz ds VSS rppd", "X30 xs ds VSS VSS", "X40 xr dr VSS VSS",
                "X41 ds ts VSS VSS", "C1 ds VSS 12f"):
        assert row in text
    assert "VIYs FDs MJs 0" in text and "VIXs MXs DS 0" in text
    assert "VIYr FDr MJr 0" in text and "VIXr MXr DR 0" in text
    assert "VZs MJs MXs dc 0 ac {avs}" in text and "IZr 0 MJr dc 0 ac {air}" in text
    # nothing of the next subcircuit is taken
    assert "vref" not in text and "gfollow_split" not in text


@pytest.mark.parametrize("signal,reference", [(7, 8), (9, 8), (8, 0), (0, 8)])
def test_split_refuses_a_wrong_finger_count(signal, reference):
    print(f"refusing an extracted core with {signal} and {reference} follower fingers")
    with pytest.raises(BenchError):
        loops.split_core(extracted(signal, reference), read_core())


def test_split_schematic_core_opens_both_followers():
    print("splitting the schematic core")
    text = loops.split_core(read_core(), read_core())
    words = [line.split() for line in text.splitlines()]
    assert ["XFS", "TS", "XS", "DS", "DS", "FDs", "NB", "VSS", "gfollow_split"] in words
    assert ["XFR", "VSS", "XR", "DR", "DR", "FDr", "NB", "VSS", "gfollow_split"] in words
    follower = loops.subckt(text, "gfollow_split")
    assert follower.splitlines()[0] == ".subckt gfollow_split IN OUT DRAIN SHUNT FD NB VSS"
    rows = {line.split()[0]: line.split() for line in follower.splitlines()[1:] if line[:1] == "X"}
    assert rows["XMF"][1:4] == ["FD", "IN", "OUT"]
    # the sink, the shunt and the Miller branch stay on the drain node
    assert rows["XMN"][1] == "DRAIN" and rows["XMS"][2] == "SHUNT" and rows["XRZ"][1] == "DRAIN"
    assert follower.splitlines()[-1] == ".ends gfollow_split"


def test_split_refuses_a_netlist_without_the_core():
    print("refusing a netlist with no gcore")
    with pytest.raises(BenchError):
        loops.split_core(".subckt vref A B\n.ends vref\n", read_core())
    with pytest.raises(BenchError):
        loops.split_core(extracted(8, 8), ".subckt gcore A B\n.ends gcore\n")
