"""The loops bench writes out, for the rest clamp's case, the core's follower
(benches/loops/gfollow.cir) and the devices on TS (benches/loops/core.cir), and the whole of
vref (benches/loops/vref.cir); their sizes must stay those of ip/gcore.spice and ip/vref.spice.
The followers' own cases split the run's own core (meas/loops.py, tests/test_loops_bench.py)."""
import os
import re

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def devices(text, subckt):
    """{instance name: words} of the MOS, resistors and capacitors in one subckt."""
    body = re.search(rf"^\.subckt {subckt}\b.*?^\.ends", text, flags=re.M | re.S | re.I)
    if not body:
        raise ValueError(f"no subckt {subckt}")
    out = {}
    for line in body.group(0).replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if any(w.startswith(("sg13_", "rppd", "rhigh", "rsil", "cap_cmim")) for w in words):
            out[words[0].upper()] = [w.lower() for w in words[1:]]
    return out


def sizes(text, subckt):
    """{instance name: (model, parameters)} of the MOS, resistors and capacitors in one subckt."""
    out = {}
    for name, words in devices(text, subckt).items():
        model = next(w for w in words if w.startswith(("sg13_", "rppd", "rhigh", "rsil", "cap_cmim")))
        out[name] = (model, " ".join(w for w in words if "=" in w))
    return out


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def test_follower_copy_matches_core():
    print("checking the follower copy against gfollow")
    follower = sizes(read("ip/gcore.spice"), "gfollow")
    copy = sizes(read("benches/loops/gfollow.cir"), "core_gfollow")
    assert copy == follower
    # the Miller capacitor's bottom plate on the follower's output, as in the core
    assert devices(read("benches/loops/gfollow.cir"), "core_gfollow")["XCD"][:2] == ["dz", "out"]
    assert devices(read("ip/gcore.spice"), "gfollow")["XCD"][:2] == ["dz", "out"]


def test_clamp_copy_matches_core():
    print("checking the rest clamp copy and the devices on TS against gcore")
    core = sizes(read("ip/gcore.spice"), "gcore")
    copy = sizes(read("benches/loops/core.cir"), "core_clampopen")
    for index in range(1, 5):
        assert copy[f"XQS{index}"] == core[f"XMQS{index}"]
    for index in range(1, 10):
        assert copy[f"XTS{index}"] == core[f"XMTS{index}"]
    for name in ("XCB1", "XCB2", "XCR", "XCS", "XCC"):
        assert copy[name] == core[f"XM{name[1:]}"], name
    for index in range(1, 7):
        assert copy[f"XPS{index}"] == core[f"XMPS{index}"]
    assert copy["XPX"] == core["XMXS"]
    assert copy["XDM"] == core["XMCC"]


def test_clamp_gate_held_through_buffer():
    print("checking that the clamp copy holds its gate's DC through a buffer of CLG")
    body = re.search(r"^\.subckt core_clampopen\b.*?^\.ends", read("benches/loops/core.cir"),
                     flags=re.M | re.S | re.I).group(0)
    lines = [line.split() for line in body.lower().splitlines()]
    assert not [words for words in lines if words and words[0].startswith("l")]
    assert ["ehb", "hold", "0", "clg", "0", "1"] in lines


def test_every_device_on_ts_is_copied():
    print("checking that the clamp copy holds every device on TS")
    core = devices(read("ip/gcore.spice"), "gcore")
    on_ts = {name for name, words in core.items() if "ts" in words[:4]}
    copied = {"XM" + name[1:] for name in sizes(read("benches/loops/core.cir"), "core_clampopen")}
    assert on_ts <= copied, sorted(on_ts - copied)


def test_vref_copy_matches_vref():
    print("checking the vref copy against vref, device for device")
    block = devices(read("ip/vref.spice"), "vref")
    copy = devices(read("benches/loops/vref.cir"), "vref_split")
    assert sorted(copy) == sorted(block)
    split = {"XMR": ("sense", "vapex"), "XO5": ("drive", "o1b")}
    for name, words in block.items():
        words_copy = list(copy[name])
        if name in split:
            gate_copy, gate_block = split[name]
            assert words_copy[1] == gate_copy, name
            words_copy[1] = gate_block
        assert words_copy == words, name


def test_vref_dummies_match_vref():
    print("checking the opened gates' dummy loads against vref")
    block = sizes(read("ip/vref.spice"), "vref")
    assert sizes(read("benches/loops/vref.cir"), "vref_apexopen")["XDM"] == block["XMR"]
    assert sizes(read("benches/loops/vref.cir"), "vref_restopen")["XDM"] == block["XO5"]


def test_core_loads_on_vref_match_core():
    print("checking the squarer loads beside the vref copy against gcore")
    core = sizes(read("ip/gcore.spice"), "gcore")
    copy = sizes(read("benches/loops/vref.cir"), "vref_loaded")
    for index in range(1, 5):
        assert copy[f"XSQ{index}"] == core[f"XMQS{index}"]
        assert copy[f"XQR{index}"] == core[f"XMQR{index}"]


def test_changed_size_is_caught():
    print("checking that a changed size is seen")
    follower = sizes(read("ip/gcore.spice"), "gfollow")
    changed = sizes(read("ip/gcore.spice").replace("w=64u l=0.5u ng=8", "w=64u l=0.5u ng=4"), "gfollow")
    assert changed["XMF"] != follower["XMF"]


def test_added_vref_device_is_caught():
    print("checking that a device added to vref is seen")
    text = read("ip/vref.spice").replace(".ends vref", "XNEW VAPEX VSS cap_cmim w=5u l=5u\n.ends vref")
    assert sorted(devices(text, "vref")) != sorted(devices(read("benches/loops/vref.cir"), "vref_split"))
