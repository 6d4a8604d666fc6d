"""Plot of a pulse bench

Output waveform, its Hilbert envelope and the fitted Gaussian of each pulse.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .envelope import envelope, gaussian  # noqa: E402
from .post import fits, load  # noqa: E402
from .pulses import find_pulses  # noqa: E402


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.stderr.write("usage: python3 -m meas.plot RUN_FOLDER OUTPUT.png\n")
        return 2
    folder, output = argv
    time, waves = load(os.path.join(folder, "wave.txt"), "pulses")
    env = envelope(waves["out"], time[1] - time[0])
    pulses = find_pulses(time, waves["out"], waves["lo"], env)
    figure, axis = plt.subplots(figsize=(8, 3.6), dpi=100)
    axis.plot(time * 1e9, waves["out"] * 1e3, lw=0.4, color="tab:blue", label="OUTP - OUTN")
    axis.plot(time * 1e9, env * 1e3, lw=1.0, color="tab:orange", label="Hilbert envelope")
    for fit in fits(time, env, pulses):
        axis.plot(time * 1e9, gaussian(time, fit.peak, fit.center, fit.sigma) * 1e3, "k--", lw=0.8)
        axis.annotate(f"sigma {fit.sigma * 1e9:.2f} ns\nerror {fit.error_pct:.2f} %",
                      (fit.center * 1e9, fit.peak * 1e3), textcoords="offset points", xytext=(12, -4),
                      fontsize=8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("mV")
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"meas.plot: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
