"""Local loops bench: the blocks' loops, then the core's two followers, each opened in copies
of the run's own core over the states that rest and the pulse give it"""
import math
import os
import re
import sys

from .spice import BenchError, context_from_environment, spice

BLOCKS = "benches/loops/blocks.inc"
REST = "benches/loops/rest.inc"
COPIES = "benches/loops/copies.inc"

# VSET at the two ends of its range. At each, the whole macro rests with no trigger (REST) and
# gives the levels that feed the copies of the core; the copies then run alone (COPIES), so
# that their AC analysis does not carry the macro.
VSETS = (("lo", 0.28), ("hi", 0.44))

# the resting macro's figures that the copies take, each as the .param of the same name
# (figure names end in _v, or _a for IBCORE's current)
LEVELS = ("vtri_v", "vapex_v", "vgr_v", "vb_v", "vbl_v", "segl_v", "segh_v", "xs_v", "xr_v", "ibcore_a")

WORST = "worst_pm_deg"

# Each follower is opened between its follower device's drain fingers (FD, which drive VIY)
# and its drain node (which VIX drives) with the sink, the shunt gates and the Miller branch:
# a point that the whole loop passes, the shunt and its Miller capacitor closed inside it.
# A copy sets one of av or ai to 1.
INJECTION = """VIY{f} FD{f} MJ{f} 0
IZ{f} 0 MJ{f} dc 0 ac {{ai{f}}}
VZ{f} MJ{f} MX{f} dc 0 ac {{av{f}}}
VIX{f} MX{f} {drain} 0
"""

# each follower in gcore: suffix, its device's gate, source (the output) and drain
FOLLOWERS = (("s", "TS", "XS", "DS"), ("r", "VSS", "XR", "DR"))

SPLIT_FILE = "gcore_split.spice"

# an echoed figure: one name, one space each side of '=', one number
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def figures(text):
    """{name: value} of the figures a run echoed; ngspice's own measure lines are padded and
    are not read."""
    out = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {word}")
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite: {word}")
        if name in out:
            raise BenchError(f"figure {name} printed twice")
        out[name] = value
    return out


def subckt(text, name):
    """The text of one subcircuit, .subckt to .ends."""
    body = re.search(rf"^\.subckt {name}\b.*?^\.ends\b[^\n]*", text, flags=re.M | re.S | re.I)
    if not body:
        raise BenchError(f"the netlist has no {name}")
    return body.group(0)


def follower_fingers(schematic):
    """Fingers of the follower device (gfollow's XMF) in the schematic: a layout draws each as
    a device of its own."""
    for line in subckt(schematic, "gfollow").splitlines():
        words = line.split()
        if words and words[0].upper() == "XMF":
            match = re.search(r"\bng=(\d+)", line)
            return int(match.group(1)) if match else 1
    raise BenchError("gfollow has no follower device XMF")


def split_follower(schematic):
    """gfollow_split: gfollow with its follower device's drain on a port of its own, FD."""
    lines = subckt(schematic, "gfollow").splitlines()
    words = lines[0].split()
    if [word.upper() for word in words[:3]] != [".SUBCKT", "GFOLLOW", "IN"] or len(words) != 8:
        raise BenchError(f"gfollow's ports are not the ones the split knows: {lines[0]}")
    lines[0] = ".subckt gfollow_split " + " ".join(words[2:6] + ["FD"] + words[6:])
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].upper() == "XMF":
            if words[1].upper() != "DRAIN":
                raise BenchError(f"gfollow's XMF has its drain on {words[1]}")
            lines[index] = " ".join([words[0], "FD"] + words[2:])
            moved += 1
    if moved != 1:
        raise BenchError("gfollow has no follower device XMF")
    lines[-1] = ".ends gfollow_split"
    return "\n".join(lines) + "\n"


def split_core(netlist, schematic):
    """gcore_split: this run's gcore, schematic or extracted, with each follower's drain
    fingers split from its drain node, and the injection sources in each gap.

    schematic: the text of ip/gcore.spice, for gfollow and the finger count."""
    match = re.search(r"^\.subckt gcore ([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist, flags=re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist has no gcore")
    ports, body = match.group(1).split(), match.group(2)
    for _, _, _, drain in FOLLOWERS:
        if drain in [port.upper() for port in ports]:
            raise BenchError(f"{drain} is a port of gcore")
    fingers = follower_fingers(schematic)
    lines = body.splitlines()
    moved = {f: [] for f, _, _, _ in FOLLOWERS}
    instances = {f: [] for f, _, _, _ in FOLLOWERS}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        nodes = [word.upper() for word in words[1:5]]
        model = next((word for word in words if word.lower().startswith("sg13_")), "").lower()
        for f, gate, source, drain in FOLLOWERS:
            # schematic: the follower instance, its drain and shunt on one net
            if words[-1].lower() == "gfollow" and nodes == [gate, source, drain, drain]:
                lines[index] = " ".join(words[:5] + [f"FD{f}"] + words[5:-1] + ["gfollow_split"])
                instances[f].append(index)
            # extracted: one finger of the follower device, its drain and source either way
            elif (model == "sg13_lv_pmos" and nodes[1] == gate
                  and sorted([nodes[0], nodes[2]]) == sorted([drain, source])):
                end = 0 if nodes[0] == drain else 2
                words[1 + end] = f"FD{f}"
                lines[index] = " ".join(words)
                moved[f].append(index)
    extra = ""
    for f, _, source, drain in FOLLOWERS:
        if instances[f] and (len(instances[f]) != 1 or moved[f]):
            raise BenchError(f"the schematic core has {len(instances[f])} followers on {source}")
        if not instances[f] and len(moved[f]) != fingers:
            raise BenchError(f"the extracted core has {len(moved[f])} follower fingers between "
                             f"{source} and {drain}, not {fingers}")
    if any(instances.values()):
        if not all(instances.values()):
            raise BenchError("the core has one follower in schematic and one extracted")
        extra = split_follower(schematic)
    params = " ".join(f"av{f}=0 ai{f}=0" for f, _, _, _ in FOLLOWERS)
    injection = "".join(INJECTION.format(f=f, drain=drain) for f, _, _, drain in FOLLOWERS)
    return (f".subckt gcore_split {' '.join(ports)} {params}\n" + "\n".join(lines) + "\n"
            + injection + ".ends gcore_split\n" + extra)


def write_split(context):
    """Write this run's split core beside its decks."""
    with open(context["netlist"]) as handle:
        netlist = handle.read()
    with open(os.path.join(context["root"], "ip", "gcore.spice")) as handle:
        schematic = handle.read()
    with open(os.path.join(context["dir"], SPLIT_FILE), "w") as handle:
        handle.write(split_core(netlist, schematic))


def levels(values, run):
    """The copies' .params from a resting run's figures, and VSET."""
    missing = [name for name in LEVELS if name not in values]
    if missing:
        raise BenchError(f"run {run} printed no {', '.join(missing)}")
    return {name.rsplit("_", 1)[0]: values[name] for name in LEVELS}


def combine(results):
    """Figures of all runs under unique names, and the least margin over the runs that give one.

    results: [(run name, {figure: value})]. The blocks run keeps its names; another run's
    figures take its name as a prefix. Every run but a resting one must give its margin."""
    lines = []
    worst = None
    for run, values in results:
        for name, value in values.items():
            if name == WORST:
                continue
            label = name if run == "blocks" else f"{run}_{name}"
            lines.append(f"{label} = {value:.6g}")
        if run.startswith("rest_"):
            if WORST in values:
                raise BenchError(f"resting run {run} printed a margin")
            continue
        if WORST not in values:
            raise BenchError(f"run {run} printed no {WORST}")
        lines.append(f"{run}_{WORST} = {values[WORST]:.6g}")
        if worst is None or values[WORST] < worst:
            worst = values[WORST]
    if worst is None:
        raise BenchError("no run gave a margin")
    lines.append(f"{WORST} = {worst:.6g}")
    return lines


def main():
    try:
        context = context_from_environment()
    except KeyError as error:
        print(f"loops: environment incomplete: {error}", file=sys.stderr)
        return 2
    try:
        write_split(context)
        results = [("blocks", figures(spice("loops", "blocks", BLOCKS, {}, context)))]
        for end, vset in VSETS:
            rest = figures(spice("loops", f"rest_{end}", REST, {"vset": vset}, context))
            results.append((f"rest_{end}", rest))
            params = dict(levels(rest, f"rest_{end}"), vset=vset)
            results.append((f"copies_{end}", figures(spice("loops", f"copies_{end}", COPIES, params, context))))
        lines = combine(results)
    except (BenchError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
