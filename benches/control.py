# ------------------------------------------------------------------------------
# control.py               self-checking bench of the control logic
# ------------------------------------------------------------------------------

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic                                                    # noqa: E402
import spice                                                    # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
RTL     = sorted((ROOT / "rtl").glob("*.sv"))
RESET   = ROOT / "tests" / "synth_ctrl_reset_tb.sv"
CASES   = ROOT / "benches" / "control_tb.sv"
DECK    = ROOT / "benches" / "control_model.cir"
WRAPPER = ROOT / "benches" / "synth_ctrl_cosim.sv"
LIBRARY = ROOT / "build" / "rtl" / "synth_ctrl_cosim.so"
MODEL   = ROOT / "model" / "synth_model.cir"
OSDI    = ROOT / "build" / "model" / "qvco_phase.osdi"
FREF    = 125e6

BenchError = spice.BenchError

# ==============================================================================
# Model parameters at tt
# ==============================================================================

# The logic bench cannot measure the blocks within its CPU share, so the model
# runs on values typed in from these tt runs (schematic): band 14 at 3779.6 MHz
# at 1.25 V and 28.5 MHz a band (bands bench, CI run of commit 8e599cb, the band
# span less 1.3 V of tuning at 70 MHz/V, over 31 steps), Kv 70.3 MHz/V at the
# lock point (loop bench fit, same run), a DTC step of 0.43 ps (dtc bench, 441
# ps over 1023 codes) and the pump of 500 uA in eight units. They describe the
# three-slice core of that run, not the core in use. The loop filter is that of
# circuits/loop_filter.spice at its typical values, and the tuning pin is the
# model bench's reading at tt (logic.PIN). The other values are the model's
# defaults.
TUNE_F, TUNE_BAND, TUNE_KV, TUNE_STEP = 3.7796, 14, 0.0703, -0.0285      # GHz, GHz/V
TUNE_AB = -2 / TUNE_F ** 3 * TUNE_STEP
TUNE_A1 = -2 / TUNE_F ** 3 * TUNE_KV
TUNE_A0 = 1 / TUNE_F ** 2 - TUNE_BAND * TUNE_AB - 1.25 * TUNE_A1

TT = {
    "tune_a0": TUNE_A0, "tune_ab": TUNE_AB, "tune_a1": TUNE_A1,
    "t_start": 100e-9, "sense_first": 1, "div_latency": 1e-9, "div_delay": 400e-12,
    "dtc_offset": 100e-12, "dtc_lsb": 0.43e-12, "icp_unit": 62.5e-6, "pump_mismatch": 0,
    "leak": 0, "pfd_reset": 600e-12, "trim_step": 2.5e-12, "arb_offset": 0,
    "c1": 48.0e-12, "c2": 0.5e-12, "r": 10.1e3, "pin_cap": logic.PIN,
}

# scenario of the logic wrapper, its N, the stop time and any changed values
MODEL_CASES = {
    "model_cold_3787": {"scenario": 0, "n": 30.3, "t_stop": 150e-6},
}

# The cases that are not run on the model for want of CPU time run in Icarus
# around the discrete-time plant of control_tb.sv instead.


# ==============================================================================
# Reading the testbench output
# ==============================================================================

def single(text, name):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def reset_unknowns(text):
    return single(text, "reset_unknowns")


def case_results(text):
    """Checks, failures and the listed misses of the case testbench."""
    checks = single(text, "checks")
    failures = single(text, "failures")
    misses = re.findall(r"^MISS (.+)$", text, re.MULTILINE)
    if failures != len(misses):
        raise BenchError(f"failures = {failures} but {len(misses)} misses are listed")
    if checks < 1 or failures > checks:
        raise BenchError(f"checks = {checks} and failures = {failures} do not fit")
    return checks, failures, misses


# ==============================================================================
# Simulation
# ==============================================================================

def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def simulate(top, sources, folder):
    image = folder / f"{top}.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image),
                            *map(str, sources)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog {top}: {build.stderr.strip()}")
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder,
                         capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise BenchError(f"vvp {top} did not finish, see {folder / (top + '.log')}")
    return run.stdout


# ==============================================================================
# Cases on the model
# ==============================================================================

STATUS = re.compile(r"synth_ctrl cycle=(\d+) lock=(\d) calibration_fail=(\d) lock_lost=(\d) "
                    r"word_refused=(\d) band=(\d+) trim=(\d+) swap=(\d) gain=(\d+) state=(\d+)")
FIELDS = ("cycle", "lock", "calibration_fail", "lock_lost", "word_refused", "band", "trim",
          "swap", "gain", "state")


def last_status(text):
    """The logic's status at the end of a run, from the wrapper's report lines."""
    found = STATUS.findall(text)
    if not found:
        raise BenchError("the run printed no status of the logic")
    return dict(zip(FIELDS, map(int, found[-1])))


def frequency(band, vtune):
    return 1e9 / math.sqrt(TUNE_A0 + TUNE_AB * band + TUNE_A1 * vtune)


def nearest_band(target):
    return min(range(32), key=lambda band: abs(frequency(band, 1.25) - target))


def reference_edges(stop, first=2e-9, period=1 / FREF):
    """d_source lines of the reference: rising at first and every period, half a period high."""
    if not stop > first or not period > 0:
        raise BenchError(f"a run that stops at {stop:g} s has no reference edge")
    rises = first + period * np.arange(int(np.ceil((stop - first) / period)) + 1)
    return "0 0s\n" + "".join(f"{rise:.12g} 1s\n{rise + period / 2:.12g} 0s\n" for rise in rises)


def model_case(name, case, folder):
    """Runs one case on the model and returns its list of misses and its CPU time."""
    folder = folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for source in (DECK, MODEL, LIBRARY, OSDI):
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    for source in RTL + [WRAPPER]:
        if source.stat().st_mtime > LIBRARY.stat().st_mtime:
            raise BenchError(f"{LIBRARY} is older than {source.name}; run make rtl")
    shutil.copy(DECK, folder / DECK.name)
    shutil.copy(MODEL, folder / MODEL.name)
    shutil.copy(LIBRARY, folder / LIBRARY.name)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")

    values = dict(TT, scenario=case["scenario"], t_stop=case["t_stop"],
                  t_check=case["t_stop"] - 1e-6, t_sleep=1, t_wake=2)
    (folder / "case.cir").write_text("".join(f".param {key}={value:.9g}\n"
                                             for key, value in values.items()))
    log_path = folder / "control_model.log"
    with open(log_path, "w") as log:
        status, cpu = spice.simulate(DECK.name, folder, log)
    text = log_path.read_text(errors="replace")
    if status != 0 or any(spice.ERROR.search(line) for line in text.splitlines()):
        raise BenchError(f"ngspice failed on {name}, see {log_path}")
    measured = {}
    for key in ("freq_check", "vtune_end"):
        match = re.search(rf"^{key}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if not match:
            raise BenchError(f"{name}: {key} was not measured")
        measured[key] = float(match.group(1))

    state = last_status(text)
    target = case["n"] * FREF
    error_ppm = (measured["freq_check"] * 1e9 - target) / target * 1e6
    checks = {
        "lock declared": state["lock"] == 1,
        "band nearest the target": state["band"] == nearest_band(target),
        "within 10 ppm": abs(error_ppm) < 10,
        "vtune inside 0.6 to 1.9 V": 0.6 < measured["vtune_end"] < 1.9,
        "no status raised": not (state["calibration_fail"] or state["lock_lost"]
                                 or state["word_refused"]),
    }
    print(f"case {name}: band={state['band']} trim={state['trim']} gain={state['gain']} "
          f"vtune={measured['vtune_end']:.3f} error_ppm={error_ppm:.2f} lock={state['lock']} "
          f"cpu_s={cpu:.1f}")
    return [f"{name}: {what}" for what, met in checks.items() if not met], len(checks)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    for source in RTL + [RESET, CASES]:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    unknowns = reset_unknowns(simulate("synth_ctrl_reset_tb", RTL + [RESET], folder))

    checks, failures, misses = case_results(simulate("control_tb", RTL + [CASES], folder))
    for case in re.findall(r"^case .+$", (folder / "control_tb.log").read_text(), re.MULTILINE):
        print(case)

    for name, case in MODEL_CASES.items():
        missed, count = model_case(name, case, folder)
        checks += count
        failures += len(missed)
        misses += missed
    for miss in misses:
        print(f"listed miss: {miss}")

    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"reset_unknowns = {unknowns}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime:.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
