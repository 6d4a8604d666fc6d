"""The loops bench writes out the core's signal follower, standing sources and pair device
(benches/loops/core.cir, core_fvfopen); their sizes must stay those of ip/gcore.spice."""
import os
import re

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def sizes(text, subckt):
    """{instance name: (model, parameters)} of the MOS, resistors and capacitors in one subckt."""
    body = re.search(rf"^\.subckt {subckt}\b.*?^\.ends", text, flags=re.M | re.S)
    if not body:
        raise ValueError(f"no subckt {subckt}")
    out = {}
    for line in body.group(0).replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((w for w in words if w.startswith(("sg13_", "rppd", "cap_cmim"))), None)
        if model:
            out[words[0].upper()] = (model, " ".join(w for w in words if "=" in w))
    return out


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def test_follower_copy_matches_core():
    core = sizes(read("ip/gcore.spice"), "gcore")
    follower = sizes(read("ip/gcore.spice"), "gfollow")
    copy = sizes(read("benches/loops/core.cir"), "core_fvfopen")
    for name in ("XMN", "XMF", "XMS", "XRZ", "XCD"):
        assert copy[name] == follower[name], name
    for index in range(1, 7):
        assert copy[f"XPS{index}"] == core[f"XMPS{index}"]
    assert copy["XPX"] == core["XMXS"]
    assert copy["XDM"] == follower["XMS"]


def test_changed_size_is_caught():
    follower = sizes(read("ip/gcore.spice"), "gfollow")
    changed = sizes(read("ip/gcore.spice").replace("w=64u l=0.5u ng=8", "w=64u l=0.5u ng=4"), "gfollow")
    assert changed["XMF"] != follower["XMF"]
