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

The figures below come from one CI run of `.ci/run` on a clean clone of commit
2e457f7 with an empty HOME (SIGNOFF OPEN), on the schematic, since no block is drawn yet, at
the typical (tt), slow (ss) and fast (ff) corners of the specification. Rows marked unmet
stand in signoff/pending with their reason. The loop model is not built, so its rows have no
figure yet.

| Row (figure) | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| range_low (bands.f_low_mhz) | at most 3700 MHz | 3345 | 3202 | 3495 | met |
| range_high (bands.f_high_mhz) | at least 3850 MHz | 4318 | 4143 | 4490 | met |
| band_overlap (bands.overlap_pct) | at least 30% | 159.9 | 72.2 | 189.0 | met |
| iq_error (qvco.iq_error_deg, 10 samples) | at most 3 deg | 2.04 | 2.54 | 2.58 | met |
| ref_spur (refspur.spur_dbc) | at most -42 dBc | -74.03 | -71.41 | -73.63 | met, and the -45 dBc stretch |
| lock_typical (loop.settle_error_ps) | at most 20 ps | 19.13 | | | met, 0.9 ps of margin |
| count_typical (loop.count_error) | 0 cycles | 0 | | | met |
| correction_typical (loop.correction_mv) | at least 0.2 mV | 4.80 | | | met |
| power (loop.power_mw) | at most 90 mW | 48.5 | | | met |
| lock_corners (loop.settle_error_ps) | at most 20 ps | 19.13 | 21.37 | 11.28 | unmet at ss, where the loop still pulls in at the start of the judged microsecond |
| count_corners (loop.count_error) | 0 cycles | 0 | 0 | 0 | met |
| correction_corners (loop.correction_mv) | at least 0.2 mV | 4.80 | 3.16 | 6.56 | met |
| trim_reach (pfd.trim_margin_ps), own row | at least 0 ps | 5.96 | 7.60 | 4.03 | met |
| bandwidth, phase_margin, jitter, frac_spur, relock, agreement | | | | | unmet: the model is not built |

Other figures of the same run are given below.

| Figure | tt | ss | ff |
|---|---|---|---|
| loop band, fitted Kv at the lock point | 14, 69.9 MHz/V | 9, 57.7 MHz/V | 19, 67.1 MHz/V |
| settling run: first error read, mean error over the last microsecond | 2071 ps (stray pulse), -12.5 ps | 561 ps, -2.9 ps | 1706 ps (stray pulse), -2.6 ps |
| ten cycles: feedback lag at the first and last judged edge | 34 ps, 114 ps | 36 ps, 85 ps | 34 ps, 137 ps |
| ten cycles: power of both supplies | 48.5 mW | 41.2 mW | 60.6 mW |
| bands: Kv of the lock band at 0.7, 1.25 and 1.8 V | 50.8, 62.3, 47.5 MHz/V | 54.1, 70.3, 27.3 MHz/V | 26.4, 77.9, 69.1 MHz/V |
| qvco: peak Vce of the core devices (model states 1.6 V) | 1.61 V | 1.62 V | 1.62 V |
| qvco: both senses seen with mirrored kicks, sense read right | yes | yes | yes |

Three faults of these figures are known and not mended yet. The first error of the settling
run at tt and ff is read on a stray feedback pulse that comes before the first divided edge,
so 2071 and 1706 ps are not the true start error (about 556 ps at tt, read from the earlier
run's waveform). The ten-cycle runs do not start in lock, since the feedback lag drifts by
49 to 103 ps over the ten cycles. The peak Vce of the core devices exceeds the 1.6 V that
the npn13G2 model states, by up to 24 mV.

The CI run of commit 2e457f7 took 31 minutes on eight cores and 199.2 CPU-minutes, of
which 198.9 were the sign-off runs, just within the 200 CPU-minutes in which CI must stay
to finish on two cores in 120 minutes. The CI run of commit 8e599cb, with the same benches,
took 210.0, so the margin is smaller than the spread between runs. doc/cpu_time.rst gives
each bench's share.

The settling run has a behavioural oscillator and divider fitted at the corner and every
other block on transistors; the ten-cycle run has every block on transistors. Both are
described in doc/notes/loop.md, and doc/plots/ holds the lock transient of the 2.4 us settling
run at tt from the CI run of commit 2e37dc2 (written by doc/plots.py from that run's folder),
not yet redrawn from the run above. The design notes of each
block in doc/notes/ give its own bench figures, each naming its run.

## 3. Use

Two commands from a fresh clone do the set-up and the main job:

```
make loop            # the loop bench at CORNER=tt through signoff sim
make test            # builds the venv and the logic, then the pytest suite
```

Other targets are `make bench BENCH=name CORNER=tt|ss|ff`, `make signoff` (the whole
sign-off) and `make pending`. `.ci/run` builds everything from source, runs `make test`,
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
