# ------------------------------------------------------------------------------
# plots.py                 datasheet plots from a sign-off run
# ------------------------------------------------------------------------------

"""Writes the PNG plots of doc/plots/ from the run folders of a sign-off run.

    python doc/plots.py build/signoff/dryquadsynth/spec "loop bench, commit 1234567"

The second argument names the run in each title. The plots are generated
files; rerun this script after a run that changes them.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import closed_loop                                    # noqa: E402
from model import measure                             # noqa: E402

OUT = ROOT / "doc" / "plots"
STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9}


def lock(spec, run, corner="tt"):
    """Phase error and tuning voltage of the settling run."""
    path = spec / "loop" / corner / "settling" / "settling.txt"
    table = np.loadtxt(path)
    t = table[:, 0]
    edges, errors = closed_loop.phase_errors(t, table[:, 1], table[:, 3], 0.6)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    top.plot(edges * 1e6, errors * 1e12, ".-", markersize=2, linewidth=0.6)
    top.axhline(20, color="grey", linewidth=0.5)
    top.axhline(-20, color="grey", linewidth=0.5)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Settling run, {corner}, schematic ({run})")
    bottom.plot(t * 1e6, table[:, 5], linewidth=0.5)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(OUT / f"lock_{corner}.png")
    plt.close(figure)


def ten_cycles(spec, run, corner="tt"):
    """I tank and tuning voltage of the ten cycles on transistors."""
    folder = spec / "loop" / corner / "full"
    table = np.loadtxt(folder / "full.txt")
    names = closed_loop.FULL_SIGNALS
    wave = {name: table[:, 2 * k + 1] for k, name in enumerate(names)}
    t = table[:, 0]
    half = 0.5 * np.max(wave["v(ref)"])
    ref = measure.crossings(t, wave["v(ref)"], half, 1)
    fb = measure.crossings(t, wave["v(fb)"], half, 1)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    pairs = [(r, fb[np.argmin(np.abs(fb - r))]) for r in ref]
    top.plot([r * 1e9 for r, _ in pairs], [(f - r) * 1e12 for r, f in pairs], "o-", markersize=3)
    top.set_ylabel("fb - ref (ps)")
    top.set_title(f"Ten cycles on transistors, {corner}, schematic ({run})")
    bottom.plot(t * 1e9, wave["v(vtune)"], linewidth=0.6)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(OUT / f"ten_cycles_{corner}.png")
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        print("usage: plots.py SPEC_FOLDER RUN", file=sys.stderr)
        sys.exit(2)
    spec, run = Path(sys.argv[1]), sys.argv[2]
    OUT.mkdir(parents=True, exist_ok=True)
    plt.rcParams.update(STYLE)
    lock(spec, run)
    ten_cycles(spec, run)


if __name__ == "__main__":
    main()
