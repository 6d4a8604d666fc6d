"""ngspice runs for the command benches"""
import os
import subprocess
import sys
from time import monotonic


class BenchError(Exception):
    pass


def run(command, log, cwd):
    """Run a command with its output in log; return that output, or fail on a non-zero exit."""
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited {result.returncode} (see {log})")
    return text


def spice(bench, name, body, params, context):
    """One ngspice run of a deck body under this corner's header and netlist; return its log."""
    deck = os.path.join(context["dir"], f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"osage-pulse {bench} bench: {name}\n")
        handle.write(f".include {context['header']}\n")
        handle.write(f".include {context['netlist']}\n")
        for key, value in params.items():
            handle.write(f".param {key}={value:.9g}\n")
        handle.write(f".include {os.path.join(context['root'], body)}\n")
        handle.write(".end\n")
    print(f"{bench}: ngspice {name}", file=sys.stderr, flush=True)
    started = monotonic()
    text = run(["ngspice", "-b", deck], os.path.join(context["dir"], f"{name}.log"), context["dir"])
    print(f"{bench}: ngspice {name} took {monotonic() - started:.0f} s", file=sys.stderr, flush=True)
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise BenchError(f"ngspice {name}: {line.strip()}")
    return text


def context_from_environment():
    """Where signoff runs a command bench: the project root, the run folder, header and netlist."""
    return {
        "root": os.getcwd(),
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
    }
