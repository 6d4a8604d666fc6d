#!/usr/bin/env python3
"""Sequencer benches in Icarus"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "osage_pulse.sv")
BENCHES = (
    ("seq_tb", os.path.join(ROOT, "tests", "rtl", "seq_tb.sv"), "failures"),
    ("seq_reset_tb", os.path.join(ROOT, "tests", "rtl", "seq_reset_tb.sv"), "unknown_outputs"),
)


def arguments():
    parser = argparse.ArgumentParser(description="Run the sequencer testbench and reset test around the model.")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "seq.sv"))
    parser.add_argument("--params", default=os.path.join(ROOT, "tests", "cases", "model_design.params"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "seq_sim"))
    return parser.parse_args()


def compile_bench(top, bench, rtl, work):
    binary = os.path.join(work, f"{top}.vvp")
    print(f"seq_sim: compiling {top}", flush=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", binary, rtl, MODEL, bench],
                          capture_output=True, text=True)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise RuntimeError(f"iverilog failed on {top}")
    return binary


def figure_of(text, name):
    values = re.findall(rf"(?m)^{name} = (\d+)$", text)
    return int(values[0]) if len(values) == 1 else None


def main():
    options = arguments()
    work = os.path.abspath(options.work)
    os.makedirs(work, exist_ok=True)
    params = os.path.abspath(options.params)
    rtl = os.path.abspath(options.rtl)

    # compile both, then run them side by side
    try:
        binaries = [compile_bench(top, bench, rtl, work) for top, bench, _ in BENCHES]
    except (OSError, RuntimeError) as error:
        sys.stderr.write(f"seq_sim: {error}\n")
        return 1
    runs = []
    try:
        for (top, _, _), binary in zip(BENCHES, binaries):
            print(f"seq_sim: running {top}", flush=True)
            runs.append(subprocess.Popen(["vvp", "-n", binary, f"+osage_params={params}"], cwd=work,
                                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
    except OSError as error:
        sys.stderr.write(f"seq_sim: {error}\n")
        return 1
    texts = [run.communicate()[0] for run in runs]

    # judge every run before a figure is shown
    problems = []
    for (top, _, name), run, text in zip(BENCHES, runs, texts):
        with open(os.path.join(work, f"{top}.log"), "w") as handle:
            handle.write(text)
        if run.returncode != 0:
            problems.append(f"vvp exited with {run.returncode} on {top}")
        if re.search(r"(?m)^FATAL", text):
            problems.append(f"$fatal in {top}")
        if figure_of(text, name) is None:
            problems.append(f"{top} printed no single '{name} = N'")

    for (_, _, name), text in zip(BENCHES, texts):
        if problems:
            text = re.sub(rf"(?m)^{name} = .*\n?", "", text)
        sys.stdout.write(text)
    if problems:
        for problem in problems:
            sys.stderr.write(f"seq_sim: {problem}\n")
        return 1
    print("seq_sim: " + ", ".join(f"{name} {figure_of(text, name)}" for (_, _, name), text in zip(BENCHES, texts)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
