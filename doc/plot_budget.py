# ------------------------------------------------------------------------------
# plot_budget.py           phase-noise budget table and plot by source
# ------------------------------------------------------------------------------

"""Prints the phase-noise budget and writes doc/plots/phase_noise_CORNER.png.

    python doc/plot_budget.py build/signoff/dryquadsynth.sim.model/spec/model/tt

The folder is a model bench run, whose noise_sources.json holds the sources
measured at its corner. The plot is a generated file; rerun this script after
a model run that changes it.
"""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import budget                              # noqa: E402

OUT = ROOT / "doc" / "plots"
POINTS = (10e3, 100e3, 1e6, 10e6, 30e6)


def main(folder):
    path = Path(folder) / "noise_sources.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing; run make model CORNER=tt first")
    sources = json.loads(path.read_text())
    model, f, parts, sigma = budget.table(sources)

    print(f"Corner {sources['corner']}, {sources['carrier'] / 1e9:.3f} GHz, band {sources['band']}, "
          f"Kv {sources['kv'] / 1e6:.1f} MHz/V, Icp {sources['icp'] * 1e6:.0f} uA, N {model.n:.3f}")
    print(f"Filter from wc = 1/sqrt(T1 T2) = 2 pi {budget.CROSSOVER / 1e6:.2f} MHz and "
          f"T2/T1 = {model.filter.t2 / model.filter.t1:.2f} for {budget.MARGIN:.0f} degrees: "
          f"R {model.filter.r / 1e3:.2f} kohm, C1 {model.filter.c1 * 1e12:.1f} pF, "
          f"C2 {model.filter.c2 * 1e12:.2f} pF")
    print("S_out = S_in |N G|^2 + S_vco |1 - G|^2, in dBc/Hz (L = S_phi / 2)")
    print(f"{'Source':<30}" + "".join(f"{p / 1e3:>10.0f}k" for p in POINTS) + f"{'jitter':>12}")
    total = np.zeros_like(f)
    for name, s_phi in parts.items():
        total += s_phi
        levels = 10 * np.log10(np.interp(POINTS, f, s_phi) / 2)
        print(f"{name:<30}" + "".join(f"{x:11.1f}" for x in levels)
              + f"{sigma[name] * 1e15:9.0f} fs")
    levels = 10 * np.log10(np.interp(POINTS, f, total) / 2)
    print(f"{'Random sources':<30}" + "".join(f"{x:11.1f}" for x in levels))
    for name in ("DTC residual", "DTC and divider (allowance)"):
        print(f"{name:<30}" + " " * 11 * len(POINTS) + f"{sigma[name] * 1e15:9.0f} fs")
    rss = np.sqrt(sum(v ** 2 for v in sigma.values()))
    print(f"{'Total, root sum of squares':<30}" + " " * 11 * len(POINTS) + f"{rss * 1e15:9.0f} fs")

    plt.rcParams.update({"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9})
    figure, axes = plt.subplots()
    for name, s_phi in parts.items():
        axes.semilogx(f, 10 * np.log10(s_phi / 2), linewidth=1, label=name)
    axes.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=1.5, label="Sum")
    lines, line_levels, _ = budget.residual_lines(sources, model)
    inside = (lines >= f[0]) & (lines <= f[-1]) & (line_levels > -90)
    axes.plot(lines[inside], line_levels[inside], "v", markersize=4, label="DTC residual (dBc)")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"Phase noise by source, model bench, {sources['corner']}, schematic, estimate")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    OUT.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUT / f"phase_noise_{sources['corner']}.png")
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    main(sys.argv[1])
