# dryquadsynth

dryquadsynth is a fractional-N quadrature LO synthesizer IP for the zero-IF receiver of a
transceiver chip on IHP SG13G2. It locks a 3.70 to 3.85 GHz I/Q output to a 125 MHz
reference. The oscillator is a second-harmonic QVCO of two npn13G2 cores, in which each
core's tail common node drives the other core's varactor common node through a cap_cmim
capacitor, so the second harmonics hold the fundamentals in quadrature. A first-order
modulator steps a four-cell 2/3 divider between 29 and 31, and a DTC removes the
modulator's phase error before a tri-state PFD, a cascoded charge pump and a passive
loop filter. The analog supply is 2.5 V and the CMOS supply 1.2 V, both within 5%, over
-40 to 125 C. Every analog block is a hand-written SPICE subcircuit on the kit's devices,
and the logic is synthesisable SystemVerilog.

## 1. Block diagram

```
             +-------+  up, dn  +------------+  vtune  +-----------------+  tanks  +-----------+
 ref ------->|  pfd  |--------->| chargepump |---+---->| qvco_core       |-------->| iq_buffer |--> lo_i, lo_q
             |       |          |            |   |     | with two coils  |         |           |
   fb ------>|       |          +------------+   |     +-----------------+         +-----------+
   ^         +---+---+           tune_low/high   |         | I tank                  | sequence
   |             | early                  +-------------+  v                         v
   |             v                        | loop_filter |  +-----------+      +--------------+
   |     +---------------------+          +-------------+  | cml_div23 |      | logic        |
   |     | logic (125 MHz)     |---- p ----------------------> 3.85 GHz  |      | (band, swap, |
   |     | modulator, control  |                           +-----+-----+      |  trims)      |
   |     +---------------------+                                 |            +--------------+
   |             | code                                    +-----v------+
   |        +----v----+              div                   | cmos_div23 | x3
   +--------|   dtc   |<-----------------------------------+------------+
            +---------+                 bias feeds every analog block
```

## 2. Results

The figures below come from the clean-clone run of `.ci/run` on commit cb924b3, at the
typical (tt), slow (ss) and fast (ff) corners of the specification, except where a row
names another run. The QVCO core is drawn, and every bench that holds it
simulates its extraction (merged as in the layout notes, Section 4), with the other blocks
on their schematics. Model figures come from the loop model fitted to block runs at the
same corner. The drawn core's own configuration, signoff/qvco_core.toml, ended with SIGNOFF
PASS in that run.

| Row (figure) | Source | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| range_low (bands.f_low_mhz) | extraction | at most 3700 MHz | 3336 | 3196 | 3476 | met |
| range_high (bands.f_high_mhz) | extraction | at least 3850 MHz | 4172 | 4038 | 4280 | met |
| band_overlap (bands.overlap_pct) | extraction | at least 30% | 90.16 | 37.79 | 70.89 | met |
| core_iq_error (core.iq_error_deg, signoff/qvco_core.toml) | extraction | at most 3 deg | 0.10 | 0.10 | 0.10 | met |
| iq_error (qvco.iq_error_deg, at lo_ip - lo_in against lo_qp - lo_qn, rising and falling crossings, 10 samples, both channel ends) | extraction core, schematic buffers | at most 3 deg | 5.74 | 15.77 | 4.62 | missed, in signoff/pending; single runs of the qvco bench on the working tree on top of commit 95e8a75 |
| tank phase of the same runs (qvco.tank_iq_error_deg), no row | extraction | | 1.02 | 2.02 | 1.02 | printed |
| vce_peak (qvco.vce_peak_v), own row | extraction | at most 1.6 V | 1.537 | 1.539 | 1.553 | met |
| sense_read (qvco.sense_errors), own row | extraction | 0 | 0 | 0 | 0 | met |
| trim_reach (pfd.trim_margin_ps), own row, both window ends | schematic | at least 0 ps | 2.80 | 3.29 | 4.09 | met |
| lock_typical, lock_corners (loop.settle_error_ps) | settling run | at most 20 ps | 4.15 | 7.96 | 9.45 | met; the clean-clone CI run of commit 2b8759f |
| count_typical, count_corners (loop.count_error) | extraction | 0 cycles | 0 | 0 | 0 | met; the clean-clone CI run of commit 2b8759f |
| correction_typical, correction_corners (loop.correction_mv) | extraction | at least 0.2 mV | 3.060 | 3.099 | 2.891 | met; the clean-clone CI run of commit 2b8759f |
| lag_drift (loop.lag_drift_ps), own row | extraction | within 20 ps | -16.72 | -17.23 | -14.20 | met; the clean-clone CI run of commit 2b8759f |
| power (loop.power_mw) | extraction | at most 90 mW | 49.9 | 39.1 | 62.3 | met; the clean-clone CI run of commit 2b8759f |
| agreement (loop.agreement_pct) | model and settling run | at most 20% | 11.90 | 7.34 | 12.10 | met; the clean-clone CI run of commit 2b8759f |
| bandwidth (model.bandwidth_mhz), lowest and highest over every lock point | model | 1.05 to 1.95 MHz | 1.215 to 1.742 | 1.092 to 1.698 | 1.245 to 1.886 | met; the clean-clone CI run of commit 2b8759f |
| phase_margin (model.phase_margin_deg), with the tuning pin | model | at least 55 deg | 59.64 | 58.94 | 60.33 | met; the clean-clone CI run of commit 2b8759f |
| jitter (model.jitter_ps), an estimate | model | at most 1.5 ps | 0.81 | 0.97 | 0.89 | met, and the 1.2 ps stretch; the clean-clone CI run of commit 2b8759f |
| frac_spur (model.frac_spur_dbc), DTC read under div pulses of two and three oscillator periods | model | at most -36 dBc | -40.67 | -38.63 | -39.18 | met; the clean-clone CI run of commit 2b8759f |
| frac_spur_design (model_spur.frac_spur_dbc), own row, the same DTC reading | model | at most -36 dBc | -41.22 | -39.21 | -39.62 | met; the clean-clone CI run of commit 2b8759f |
| dtc_range (model.dtc_range_ps), own row, the shorter of the two pulse widths | schematic | at least 270.3 ps | 448.3 | 581.5 | 333.9 | met; the clean-clone CI run of commit 2b8759f |
| ref_spur (refspur.spur_dbc) | model and extraction | at most -42 dBc | -75.11 | -67.15 | -82.61 | met, and the -45 dBc stretch; the clean-clone CI run of commit 2b8759f |
| relock (standby.relock_us), at 125 C | model and RTL | at most 4 us | 2.034 | 2.298 | 2.082 | met; the clean-clone CI run of commit 2b8759f |
| logic_bench (logic.failures) | RTL and model | 0 | 0 | | | met |
| logic_checks (logic.checks) | RTL and model | at least 1 | 168 | | | met |
| logic_reset (logic.reset_unknowns) | RTL | 0 | 0 | | | met |

The extraction moves the tank down, most at the top of the range, and lowers the settled
Kv. The table compares the extraction with the schematic's figures from the clean-clone
run of commit 7108db4.

| Figure | Schematic, tt / ss / ff | Extraction, tt / ss / ff | Shift |
|---|---|---|---|
| f_high_mhz | 4318 / 4179 / 4424 | 4172 / 4038 / 4280 | -3.3 to -3.4% |
| f_low_mhz | 3357 / 3219 / 3497 | 3336 / 3196 / 3476 | -0.6 to -0.7% |
| overlap_pct | 138.6 / 76.8 / 109.3 | 90.16 / 37.79 / 70.89 | |
| settled Kv over every lock point (MHz/V) | 54.8 to 95.0 | 47.5 to 82.2 | about -13% |
| core_iq_error (deg) | 0.0034 / 0.0019 / 0.0020 (core bench, QVCO notes, Section 10) | 0.10 / 0.10 / 0.10 | |

The QVCO is a four-slice varactor core whose slice biases do not follow vdd and whose
bias nodes settle within a few nanoseconds of a vtune step. It is drawn with the kit's
PCells by layout/qvco_core.py (616.6 by 383.6 um, doc/plots/qvco_core_layout.png), and
passes the kit's DRC and LVS in the sign-off tool. Its settled Kv on the extraction, each
level read from its own operating point, lies within 47.5 to 82.2 MHz/V over every lock
point at the three corners (model bench). The QVCO's tuning pin, 2.5 to 3.0 pF with the
core oscillating, lies across C2, and the loop filter is centred on that Kv with the pin
counted (R 10.1 kohm, C1 48 pF, C2 0.5 pF). icp is code 4 on every band, the reset table of the logic, which
the model reads from the RTL. The ten cycles of the loop bench run on the specification's
125 MHz reference, with the filter level found by free runs of the whole deck. The
settling run carries the QVCO's tuning response (instant share, time constant and the
pin's capacitance from a 20 mV vtune step on transistors). The lock rows had missed on a
static offset of -11 to -21 ps, which came from the feedback path and not from the pump: the
DTC's output edge was slower than the reference's, and the PFD's flip-flop fired sooner on a
clock pulse that ended inside its reset. The DTC now has a stronger output stage and the
flip-flop a keeper (closed-loop notes, failure 16). One strong nmos holds the DTC's ramp
driver on through the whole ramp, so its delay does not depend on when the divider's pulse,
two or three oscillator periods wide, ends; the model reads the DTC under both widths (DTC
and bias notes, failure 14). The jitter is an estimate from the
QVCO's impulse sensitivity and .noise of the tank and the pump, with the reference as a
crystal of -150 dBc/Hz floor and the DTC and divider taken as their 0.4 ps allowance, not
simulated.

The clean-clone run of `.ci/run` on commit 946cdc4 ended with SIGNOFF OPEN, every failure
on the pending list and every planted fault caught, and SIGNOFF PASS for
signoff/qvco_core.toml. It took 378.2 CPU-minutes (376.8 in its sign-off runs, 65.7 minutes
on eight cores), and gave every figure of the table above to the printed digits that the
run of commit 2b8759f gave. The loop bench takes 44 to 55 CPU-minutes a corner and the qvco
bench 21 to 37. That is over the 200 in which CI must stay to
finish on two cores in 120 minutes; signoff/pending lists it as ci_cpu, and
doc/cpu_time.rst gives each bench's share. doc/plots/ holds the settled tuning curves of
the four-slice core's schematic at each corner (doc/plot_tuning.py), the phase noise by
source at tt (doc/plot_budget.py), the layout of the drawn core (doc/plot_layout.py) and a
lock transient of an earlier run, not yet redrawn.
doc/design_review.rst gives every finding of the reviews with its cover.

## 3. Use

Two commands from a fresh clone do the set-up and the main job:

```
make loop            # the loop bench at CORNER=tt through signoff sim
make test            # builds the venv and the logic, then the pytest suite
```

Other targets are `make bench BENCH=name CORNER=tt|ss|ff`, `make model CORNER=`, `make
standby CORNER=`, `make budget` (the noise budget and its plot from the last tt model run),
`make signoff` (the whole sign-off), `make pending`, `make layout` (the drawn QVCO core's
GDS under build/layout and its plot) and `make extract` (the core's extraction, with its
MOS fingers and resistor segments merged, which every bench that holds the core simulates). `.ci/run` builds everything from source, runs `make test`,
runs `signoff run` on every configuration in signoff/ and prints signoff/pending and the
CPU time of its sign-off runs. The block benches varactor, divider, dtc, bias, chargepump,
iq_buffer, iq_buffer_mismatch and modulator hold no row, so the sign-off does not run them
and CI does not either. `make bench` runs each, and their figures stand in the design notes
of doc/notes/. iq_buffer_mismatch draws mismatch only when run with samples, for example
`signoff sim signoff/dryquadsynth.toml iq_buffer_mismatch --corner ss --samples 8`.

## 4. Tools

The project needs ngspice 45 with the kit's OSDI models and its d_cosim bridge, Icarus
Verilog, Verilator (the logic in ngspice through vlnggen), OpenVAF (the behavioural
oscillator in Verilog-A), yosys (the logic's synthesis check), KLayout with the kit's
PCells (the drawn QVCO core), Magic and Netgen (extraction and LVS inside `signoff`), Python 3.11 (numpy, scipy, matplotlib and pytest, pinned in
requirements.txt and installed into build/venv) and `signoff`, the project's sign-off
command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the levels above (qvco, divider, synth) |
| layout/ | the QVCO core's layout script and the merging of its extraction |
| rtl/ | synthesisable SystemVerilog |
| benches/ | command benches run by signoff, and their deck builders |
| model/ | measurement code and the loop equations |
| tests/ | pytest suite and the RTL testbench |
| signoff/ | configuration, locked limits, pending list |
| doc/ | design review, bench CPU times, design notes of each block |
