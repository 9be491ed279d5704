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

The figures below are those of the CI run named in each row, on the schematic (no block
is drawn yet). Rows marked unmet stand in signoff/pending with their reason.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| to be filled | | | | |

## 3. Use

Two commands from a fresh clone do the set-up and the main job:

```
make loop            # the loop bench at CORNER=tt through signoff sim
make test            # builds the venv and the logic, then the pytest suite
```

Other targets are `make bench BENCH=name CORNER=tt|ss|ff`, `make signoff` (the whole
sign-off) and `make pending`. `.ci/run` builds everything from source, runs `make test`,
runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

## 4. Tools

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog with the
d_cosim bridge of ngspice, Python 3.11 (numpy, scipy, matplotlib and pytest, pinned in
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
