# ------------------------------------------------------------------------------
# iq_buffer_mismatch.py    I/Q phase figures of the mismatch deck
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

import spice
from model import measure

BUFFERS = 4
WINDOW  = 2.5e-9               # read at the end of the run


def errors(table, window=WINDOW):
    """(rising, falling) deviation from 90 degrees of each buffer's Q-to-I lag at its outputs."""
    if table.ndim != 2 or table.shape[1] != 1 + 4 * BUFFERS:
        raise spice.BenchError(f"outputs hold {table.shape}, expected {1 + 4 * BUFFERS} columns")
    time = table[:, 0]
    late = time >= time[-1] - window
    found = []
    for k in range(BUFFERS):
        ip, in_, qp, qn = (table[late, 1 + 4 * k + j] for j in range(4))
        i, q = ip - in_, qp - qn
        found.append(tuple(measure.phase_deg(time[late], i, q, direction=d) - 90.0 for d in (1, -1)))
    return found


def supply_current(log):
    match = re.search(r"^\s*supply_current\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise spice.BenchError("the run printed no supply_current")
    return float(match.group(1))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd_cmos = float(os.environ["SIGNOFF_VDD_CMOS"])
    table = np.loadtxt(folder / "outputs.txt", ndmin=2)
    found = errors(table)
    for k, (rise, fall) in enumerate(found, start=1):
        spice.figure(f"error_rise_{k}_deg", rise)
        spice.figure(f"error_fall_{k}_deg", fall)
    spice.figure("iq_error_deg", measure.worst([abs(e) for pair in found for e in pair]))
    spice.figure("mean_error_deg", measure.worst([abs(sum(pair) / 2) for pair in found]))
    current = supply_current((folder / "run.log").read_text(errors="replace"))
    spice.figure("power_mw", -1e3 * current * vdd_cmos / BUFFERS)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, measure.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"iq_buffer_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
