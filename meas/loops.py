"""Local loops bench: the blocks' loops, then the core's signal follower at rest"""
import math
import os
import re
import sys

from .spice import BenchError, context_from_environment, spice

# the blocks' loops at fixed points share one deck; each resting macro gets a run of its own,
# because the operating point of several resting macros in one deck does not solve
RUNS = (
    ("blocks", "benches/loops/blocks.inc", {}),
    ("rest_lo", "benches/loops/rest.inc", {"vset": 0.28}),
    ("rest_mid", "benches/loops/rest.inc", {"vset": 0.33}),
    ("rest_hi", "benches/loops/rest.inc", {"vset": 0.44}),
)

WORST = "worst_pm_deg"

# the injection between the signal follower's drain DS and its shunt gates: DS drives VIY,
# the shunt gates hang on VIX; the rest deck sets av or ai to 1 in each of two copies
INJECTION = """VIY DS MJ 0
IZ 0 MJ dc 0 ac {ai}
VZ MJ MX dc 0 ac {av}
VIX MX SHUNT 0
"""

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


def shunt_fingers(schematic):
    """Fingers of the follower's shunt in the schematic (gfollow's XMS): a layout draws each
    as a device of its own."""
    body = re.search(r"^\.subckt gfollow\b.*?^\.ends", schematic, flags=re.M | re.S | re.I)
    if not body:
        raise BenchError("the schematic has no gfollow")
    for line in body.group(0).splitlines():
        words = line.split()
        if words and words[0].upper() == "XMS":
            match = re.search(r"\bng=(\d+)", line)
            return int(match.group(1)) if match else 1
    raise BenchError("gfollow has no shunt XMS")


def split_core(netlist, fingers):
    """gcore_split: this run's gcore, schematic or extracted, with the signal follower's loop
    split between DS and its shunt gates, and the injection sources in the gap."""
    match = re.search(r"^\.subckt gcore ([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist, flags=re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist has no gcore")
    ports, body = match.group(1).split(), match.group(2)
    if "DS" in [port.upper() for port in ports]:
        raise BenchError("DS is a port of gcore")
    lines = body.splitlines()
    split = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        nodes = [word.upper() for word in words[1:5]]
        model = next((word for word in words if word.lower().startswith("sg13_")), "")
        # schematic: the follower instance, drain and shunt on one net
        if words[-1].lower() == "gfollow" and nodes == ["TS", "XS", "DS", "DS"]:
            lines[index] = " ".join([words[0], words[1], words[2], words[3], "SHUNT"] + words[5:])
            split.append(index)
        # extracted: one shunt finger, gate on DS, between XS and VSS
        elif model.lower() == "sg13_lv_nmos" and nodes[1] == "DS" and sorted([nodes[0], nodes[2]]) == ["VSS", "XS"]:
            lines[index] = " ".join([words[0], words[1], "shunt"] + words[3:])
            split.append(index)
    instances = [index for index in split if lines[index].split()[-1].lower() == "gfollow"]
    if instances and len(split) != 1:
        raise BenchError(f"the schematic core has {len(split)} signal followers")
    if not instances and len(split) != fingers:
        raise BenchError(f"the extracted core has {len(split)} shunt fingers on DS, not {fingers}")
    return (f".subckt gcore_split {' '.join(ports)} av=0 ai=0\n" + "\n".join(lines) + "\n"
            + INJECTION + ".ends gcore_split\n")


def write_split(context):
    """Write this run's split core beside its decks."""
    with open(context["netlist"]) as handle:
        netlist = handle.read()
    with open(os.path.join(context["root"], "ip", "gcore.spice")) as handle:
        fingers = shunt_fingers(handle.read())
    with open(os.path.join(context["dir"], SPLIT_FILE), "w") as handle:
        handle.write(split_core(netlist, fingers))


def combine(results):
    """Figures of all runs under unique names, and the least margin over all of them.

    results: [(run name, {figure: value})]. The blocks run keeps its names; a rest run's
    figures take its name as a prefix."""
    lines = []
    worst = None
    for run, values in results:
        if WORST not in values:
            raise BenchError(f"run {run} printed no {WORST}")
        for name, value in values.items():
            if name == WORST:
                continue
            label = name if run == "blocks" else f"{run}_{name}"
            lines.append(f"{label} = {value:.6g}")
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
        results = []
        for name, body, params in RUNS:
            text = spice("loops", name, body, params, context)
            results.append((name, figures(text)))
        lines = combine(results)
    except (BenchError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
