# ------------------------------------------------------------------------------
# settled.py               settling check between segments of the settling run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import closed_loop  # noqa: E402
import spice        # noqa: E402


def main(data, level, judged, least, spread_limit):
    table = closed_loop.distinct(spice.wrdata(data, 2))
    t, ref, fb = table[:, 0], table[:, 1], table[:, 3]
    edges, errors = closed_loop.phase_errors(t, ref, fb, level)
    spread, count = closed_loop.block_spread(edges, errors, judged, int(least))
    settled = int(spread < spread_limit)
    print(f"settling check at {t[-1] * 1e6:.3f} us: {count} edges, block means "
          f"{spread * 1e12:.2f} ps apart, settled {settled}")
    Path("settled.raw").write_text(
        "Title: settling check\nDate: -\nPlotname: check\nFlags: real\n"
        "No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tsettled\tvoltage\n"
        f"Values:\n 0\t{settled}\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1], *(float(word) for word in sys.argv[2:6]))
    except (spice.BenchError, OSError, ValueError, IndexError) as error:
        print(f"settled: {error}", file=sys.stderr)
        sys.exit(1)
