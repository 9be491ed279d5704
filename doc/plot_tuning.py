# ------------------------------------------------------------------------------
# plot_tuning.py           settled tuning curves and Kv of the QVCO
# ------------------------------------------------------------------------------

"""Settled tuning curves of the bands that hold the channel, and their plots.

    python doc/plot_tuning.py measure BAND [BAND ...]
    python doc/plot_tuning.py plot build/tuning

measure runs in the environment that signoff gives a bench (SIGNOFF_CORNER,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and the supplies) and writes
tuning.csv in SIGNOFF_DIR, one row a band and level. plot reads the
tuning.csv of every corner folder below its argument, prints the settled Kv
range of each corner and writes doc/plots/tuning_<corner>.png. The plots are
generated files; rerun both steps after a change of the core.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

OUT     = ROOT / "doc" / "plots"
LEVELS  = np.round(np.arange(0.6, 1.9001, 0.1), 2)
CHANNEL = (3.70e9, 3.85e9)
STYLE   = {"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9}


# ==============================================================================
# Measurement
# ==============================================================================

def measure(bands):
    import oscillator
    import spice

    corner = spice.corner()
    rows = []
    for band in bands:
        found = oscillator.settled(corner, band, LEVELS, corner.folder / f"band{band}",
                                   name=f"band{band}")
        rows += [(band, level, frequency) for level, frequency in zip(LEVELS, found)]
    path = corner.folder / "tuning.csv"
    with open(path, "w") as out:
        out.write(f"# {corner.name}\nband,vtune_v,f_hz\n")
        for band, level, frequency in rows:
            out.write(f"{band},{level:.2f},{frequency:.1f}\n")
    spice.cpu_figure()


# ==============================================================================
# Kv over the bands
# ==============================================================================

def read(path):
    table = np.loadtxt(path, delimiter=",", skiprows=2, ndmin=2)
    curves = {}
    for band in np.unique(table[:, 0]).astype(int):
        rows = table[table[:, 0] == band]
        curves[band] = (rows[:, 1], rows[:, 2])
    return curves


def gains(curves):
    """Kv between neighbouring levels, with the mean frequency of each pair.

    A band counts when it reaches a channel frequency inside the window.
    """
    found = []
    for band, (vtune, frequency) in sorted(curves.items()):
        if frequency.max() < CHANNEL[0] or frequency.min() > CHANNEL[1]:
            continue
        kv = np.diff(frequency) / np.diff(vtune)
        middle = (frequency[1:] + frequency[:-1]) / 2
        found += [(band, v, f, k) for v, f, k in zip((vtune[1:] + vtune[:-1]) / 2, middle, kv)]
    return np.array(found)


def plot(folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update(STYLE)
    every = []
    for path in sorted(Path(folder).glob("*/tuning.csv")):
        corner = path.read_text().splitlines()[0].lstrip("# ").strip()
        curves = read(path)
        found = gains(curves)
        if found.size == 0:
            raise SystemExit(f"{path}: no band reaches the channel")
        at_lock = found[(found[:, 2] >= CHANNEL[0]) & (found[:, 2] <= CHANNEL[1])]
        every.append(found[:, 3])
        print(f"{corner}: bands {int(found[:, 0].min())} to {int(found[:, 0].max())}, "
              f"Kv {found[:, 3].min() / 1e6:.1f} to {found[:, 3].max() / 1e6:.1f} MHz/V over the window, "
              f"{at_lock[:, 3].min() / 1e6:.1f} to {at_lock[:, 3].max() / 1e6:.1f} MHz/V "
              "with the pair inside the channel")

        figure, (left, right) = plt.subplots(1, 2)
        for band in np.unique(found[:, 0]).astype(int):
            vtune, frequency = curves[band]
            left.plot(vtune, frequency / 1e9, ".-", linewidth=0.7, markersize=2, label=f"{band}")
            rows = found[found[:, 0] == band]
            right.plot(rows[:, 1], rows[:, 3] / 1e6, ".-", linewidth=0.7, markersize=2)
        for level in CHANNEL:
            left.axhline(level / 1e9, color="grey", linewidth=0.5)
        left.set_xlabel("vtune (V)")
        left.set_ylabel("frequency (GHz)")
        left.legend(fontsize=6, ncol=2, title="band", title_fontsize=6)
        right.set_xlabel("vtune (V)")
        right.set_ylabel("settled Kv (MHz/V)")
        figure.suptitle(f"QVCO settled tuning, {corner}, schematic", fontsize=9)
        figure.tight_layout()
        figure.savefig(OUT / f"tuning_{corner}.png")
        plt.close(figure)

    every = np.concatenate(every)
    centre = np.sqrt(every.min() * every.max())
    print(f"all corners: Kv {every.min() / 1e6:.1f} to {every.max() / 1e6:.1f} MHz/V, "
          f"geometric centre {centre / 1e6:.1f} MHz/V, "
          f"{every.min() / centre:.2f} to {every.max() / centre:.2f} of it")


if __name__ == "__main__":
    if len(sys.argv) >= 3 and sys.argv[1] == "measure":
        measure([int(band) for band in sys.argv[2:]])
    elif len(sys.argv) == 3 and sys.argv[1] == "plot":
        plot(sys.argv[2])
    else:
        raise SystemExit(__doc__)
