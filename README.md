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

The figures below come from the CI run of `.ci/run` on a clean clone of commit d022855
with an empty HOME, at the typical (tt), slow (ss) and fast (ff) corners of the
specification. No block is drawn yet, so every transistor figure is from the schematic. The
model figures come from the loop model fitted to block runs at the same corner. Rows marked
unmet stand in signoff/pending with their reason.

| Row (figure) | Source | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| range_low (bands.f_low_mhz) | schematic | at most 3700 MHz | 3347 | 3202 | 3496 | met |
| range_high (bands.f_high_mhz) | schematic | at least 3850 MHz | 4318 | 4142 | 4489 | met |
| band_overlap (bands.overlap_pct) | schematic | at least 30% | 158.9 | 73.7 | 190.8 | met |
| iq_error (qvco.iq_error_deg, 10 samples, both channel ends) | schematic | at most 3 deg | 2.21 | 3.28 | 1.97 | unmet at ss, sample 7 at 3.85 GHz |
| vce_peak (qvco.vce_peak_v), own row | schematic | at most 1.6 V | 1.575 | 1.539 | 1.568 | met |
| sense_read (qvco.sense_errors), own row | schematic | 0 | 0 | 0 | 0 | met |
| ref_spur (refspur.spur_dbc) | schematic | at most -42 dBc | -74.24 | -71.17 | -73.79 | met, and the -45 dBc stretch |
| trim_reach (pfd.trim_margin_ps), own row | schematic | at least 0 ps | 5.95 | 7.75 | 4.03 | met |
| lock_typical, lock_corners (loop.settle_error_ps) | settling run | at most 20 ps | 19.29 | 18.65 | 11.45 | met |
| count_typical, count_corners (loop.count_error) | schematic | 0 cycles | 0 | 0 | 0 | met |
| correction_typical, correction_corners (loop.correction_mv) | schematic | at least 0.2 mV | 8.73 | 5.56 | 11.35 | met |
| lag_drift (loop.lag_drift_ps), own row | schematic | within 20 ps | 97.3 | 54.3 | 106.4 | unmet, the ten cycles do not start in lock |
| power (loop.power_mw) | schematic | at most 90 mW | 48.7 | | | met |
| agreement (loop.agreement_pct) | model and settling run | at most 20% | 13.19 | 17.25 | 8.91 | met |
| bandwidth (model.bandwidth_mhz) | model | 1.05 to 1.95 MHz | 1.979 | 0.684 | 0.592 | unmet, Kv falls at one window end |
| phase_margin (model.phase_margin_deg) | model | at least 55 deg | 60.8 | 58.1 | 47.3 | unmet at ff |
| jitter (model.jitter_ps), an estimate | model | at most 1.5 ps | 0.80 | 0.92 | 0.73 | met, and the 1.2 ps stretch |
| frac_spur (model.frac_spur_dbc) | model | at most -36 dBc | -40.49 | -39.08 | -41.75 | met |
| dtc_range (model.dtc_range_ps), own row | schematic | at least 270.3 ps | 440.8 | 573.0 | 326.0 | met |
| relock (standby.relock_us), at 125 C | model and RTL | at most 4 us | 1.922 | 1.922 | 1.946 | met |
| logic_bench (logic.failures) | RTL and model | 0 | 0 | | | met |
| logic_checks (logic.checks) | RTL and model | at least 1 | 119 | | | met |
| logic_reset (logic.reset_unknowns) | RTL | 0 | 0 | | | met |

The jitter is an estimate from the QVCO's impulse sensitivity (eight charge kicks after a lead
kick in one transient) and .noise of the tank and the pump, with the reference as a crystal of
-150 dBc/Hz floor and the DTC and divider taken as their 0.4 ps allowance, not simulated. The
bandwidth row takes the worst crossover over every lock point that the band search and the
window rule can leave, at the channel's ends and at 14 channels between, with the pump
current set by band. The varactor gates follow vdd, so Kv falls at the high end of the
window at ss and at the low end at ff, down to 16 MHz/V, and a channel that locks there
crosses over near 0.6 MHz. At the channel's two ends alone the crossover is 1.10 to 2.12 MHz.
A four-slice varactor whose gates do not follow vdd is recorded in the QVCO notes but is not
yet in the design. The agreement compares the behavioural model, started from the settling
run's start error, with the settling run's phase-error transient.

Other figures of the same run are given below.

| Figure | tt | ss | ff |
|---|---|---|---|
| loop band, fitted Kv at the lock point | 14, 69.8 MHz/V | 9, 57.2 MHz/V | 19, 67.0 MHz/V |
| settling run: start error on the first divided edge, mean error over the last microsecond | 555.1 ps, -12.5 ps | 565.8 ps, -3.4 ps | 546.7 ps, -2.7 ps |
| ten cycles: oscillator error over the ten periods before the pump acts | -575 ppm | -278 ppm | -509 ppm |
| ten cycles: power of both supplies | 48.7 mW | 41.4 mW | 60.8 mW |
| model: DTC step and INL | 0.431, 0.28 ps | 0.561, 0.30 ps | 0.319, 0.39 ps |
| model: trim step and residual arbiter offset | 2.05, -0.09 ps | 2.55, -0.16 ps | 1.55, +0.09 ps |
| standby: first feedback edge after wake | 87.5 ps | 87.5 ps | 87.5 ps |
| standby: longest tune_low after wake in the G3 case, no status bit raised | 67.3 cycles | 70.3 cycles | 82.3 cycles |

The run took 49 minutes on eight cores and 293.3 CPU-minutes, far over the 200 CPU-minutes
in which CI must stay to finish on two cores in 120 minutes. The loop bench alone takes 29 to
38 of them a corner. doc/cpu_time.rst gives every bench's time and
share, and signoff/pending lists the overrun as ci_cpu.

The settling run has a behavioural oscillator and divider fitted at the corner and every
other block on transistors, and the ten-cycle run has every block on transistors (doc/notes/loop.md).
The loop model, the behavioural model in ngspice and the logic are described in
doc/notes/model.md, doc/notes/behavioural.md and doc/notes/logic.md. The standby bench and
one case of the logic bench run the RTL through d_cosim around the behavioural model.
doc/plots/ holds the lock transient of the 2.4 us settling run at tt from the CI run of
commit 2e37dc2 (written by doc/plots.py from that run's folder), not yet redrawn, and the
phase noise by source at tt written by doc/plot_budget.py from a `make model CORNER=tt` run
on the working tree before commit c5c1fef. doc/design_review.rst gives every finding of the
reviews with its cover.

## 3. Use

Two commands from a fresh clone do the set-up and the main job:

```
make loop            # the loop bench at CORNER=tt through signoff sim
make test            # builds the venv and the logic, then the pytest suite
```

Other targets are `make bench BENCH=name CORNER=tt|ss|ff`, `make model CORNER=`, `make
standby CORNER=`, `make budget` (the noise budget and its plot from the last tt model run),
`make signoff` (the whole sign-off) and `make pending`. `.ci/run` builds everything from source, runs `make test`,
runs `signoff run` on every configuration in signoff/ and prints signoff/pending and the
CPU time of its sign-off runs. The block benches varactor, divider, dtc, bias, chargepump,
iq_buffer and modulator hold no row, so the sign-off does not run them and CI does not
either. `make bench` runs each, and their figures stand in the design notes of doc/notes/.

## 4. Tools

The project needs ngspice 45 with the kit's OSDI models and its d_cosim bridge, Icarus
Verilog, Verilator (the logic in ngspice through vlnggen), OpenVAF (the behavioural
oscillator in Verilog-A), yosys (the logic's synthesis check), Python 3.11 (numpy, scipy, matplotlib and pytest, pinned in
requirements.txt and installed into build/venv) and `signoff`, the project's sign-off
command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the levels above (qvco, divider, synth) |
| rtl/ | synthesisable SystemVerilog |
| benches/ | command benches run by signoff, and their deck builders |
| model/ | measurement code and the loop equations |
| tests/ | pytest suite and the RTL testbench |
| signoff/ | configuration, locked limits, pending list |
| doc/ | design review, bench CPU times, design notes of each block |
