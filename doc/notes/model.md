# Loop model: design notes

## 1. Design

The model bench (benches/loop_model.py, bench "model") measures the blocks that set the loop at the corner, through the corner's header and netlist, and then evaluates the loop equations of model/loop.py on those measurements. Every block is on transistors in the schematic, and nothing is taken from another bench's run or from a stored file. The runs below are started two at a time.

| Run | Deck | What it gives |
|---|---|---|
| Loop filter, AC 10 kHz to 100 MHz | benches/model_filter.cir | R, C1 and C2 fitted to the admittance (worst misfit under 2%) |
| Bias block and pump, operating points | benches/model_pump.cir | up and down current of every icp code at vtune 1.25 V, fed by the bias block itself |
| Same deck, .noise with up and dn both on | benches/model_pump.cir | pump noise current, 10 kHz to 30 MHz |
| DTC from rest, every eighth code and codes 1, 2, 4, 1023 | benches/model_dtc.cir | delay against code, range, step and INL |
| PFD and pump, coarse skew sweep at trim 0, 8 and 15, then 0.5 ps steps at the code nearest the pump's zero and its neighbours | the pfd bench's deck (benches/pfd.py) | local trim step and the arbiter's residual offset at that code |
| QVCO plateaus at 0.6, 0.85, 1.1, 1.35, 1.6 and 1.9 V | the QVCO benches' deck (benches/oscillator.py) | f(vtune) of every band that can hold a channel end |
| QVCO with 20 charge kicks across the I tank | benches/model_kicks.cir | impulse sensitivity |
| QVCO .noise at the balanced point | benches/model_tank_noise.cir | noise current across the I tank |

The DTC is read at 132 codes rather than 1024 to cut the bench's CPU time. Codes between those read are interpolated, so the model carries the weights of bits 3 to 9 and the bow of the ramp, but not the weights of bits 0 to 2 apart from codes 1, 2 and 4.

## 2. Loop equations

The filter is R in series with C1, both across C2, and the open-loop gain is A(s) = Icp Kv Z(s) / (N s) with Kv in Hz/V. G = A / (1 + A). The bandwidth is the unity-gain crossover of A, as the design equation of the specification sets it, and the model prints the closed-loop -3 dB point and the peaking of G beside it.

The band search picks the band nearest the target at the preset voltage (1.25 V), and the window rule then keeps any band whose lock point lies inside 0.6 to 1.9 V. The lock points judged are therefore every band that holds 3.70 GHz or 3.85 GHz inside that window, each at its own lock voltage. f(vtune) is a cubic fit to the six plateaus of a band, and Kv is its slope at the lock voltage. bandwidth_mhz is the crossover farthest outside 1.05 to 1.95 MHz, or the one nearest an end when all lie inside. phase_margin_deg is the lowest margin over the same lock points.

When the crossover at the nominal icp code (4) leaves 1.05 to 1.95 MHz, the model picks for each band the code that keeps its lock points' crossovers nearest 1.43 MHz (the geometric middle of the limits) and judges the rows with that table. The table is printed as "icp by band".

## 3. Fractional spur

The residual timing error at the PFD is modelled cycle by cycle. The first-order modulator gives the 20-bit residue r of each cycle, the DTC code is r times gain / 4 as in rtl/modulator.sv, and the error is the DTC's measured delay at that code less r times the oscillator period. The loop takes out the mean error of each LMS window, because it integrates the pump charge to zero.

The sign-sign LMS steps the 12-bit gain word by one after each window. A window closes once it holds at least 32 cycles and as many residues above one half as below, and the step follows the sign of the sum of early times the side of one half. early is high when the error exceeds the arbiter's offset from the pump's zero. With an offset d the LMS stops wherever the residual sawtooth stays within d, so the gain error settles at about 2d / Tvco less one DTC step (the design review, finding R3). The LMS starts 3% high and 3% low, and the gain counts as settled when it spans at most 8 steps over 100 windows.

The spectrum of the last 65536 cycles is read with a flat-top window. A line of peak amplitude a seconds at offset f gives a sideband of 20 log10(pi fvco a |G(f)|) dBc. frac_spur_dbc is the worst line over the channels below, the LMS starts, every lock point's G, and the arbiter offsets +-(residual offset) and +-(half the local trim step).

| Channels (N) | Why |
|---|---|
| 30 + 0.0016, 0.0054, 0.0088, 0.012, 0.016, 0.024 | line at 0.2 to 3 MHz, across the loop band and its peak |
| 30.5 +- the same offsets | second harmonic of the residue folded to the same offsets |

A 1 ps sine of the residue reads -38.3 dBc at 3.85 GHz before loop shaping (tests/test_model_spur.py, the case of the design review's finding R7).

## 4. Jitter estimate

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. No noiseless transient is read as random jitter. The sources are combined at each lock point and the worst total is printed.

| Source | How it is estimated | Shaping |
|---|---|---|
| QVCO | S_phi = 2 k_rms^2 S_i / (2 pi f)^2, with k the phase shift per coulomb of 20 kicks of 50 fC spread over the cycle, and S_i the noise current across one tank from .noise at the balanced point; the factor 2 counts both tanks | 1 - G |
| Charge pump | .noise of the pump with both halves on, times the 0.6 ns on-time over the 8 ns period, over (Icp / 2 pi)^2, scaled with the icp code | N G |
| Reference | crystal at -130 dBc/Hz at 1 kHz falling 20 dB a decade to a -150 dBc/Hz floor (the architecture, Section 5) | N G |
| Filter resistor | 4kTR across the series branch, divided onto C2, through Kv | 1 - G |
| DTC residual | lines of the worst fractional-spur case inside 10 kHz to 30 MHz after G | G |
| DTC and divider noise | the architecture's allowance of 0.4 ps, not simulated | none |

The kick response is read from a single fit of every rising crossing after the first kick, with a cubic drift in the cycle count and a step at each kick, and the three crossings after each kick left out while the swing recovers. Kicks are six cycles apart, so the slow settling of the I-to-Q phase after a kick is only partly over when the shift is read. The tank noise is taken at the balanced point only, where every core device conducts, and applied over the whole cycle, which overstates it. The PFD's own gate noise and the flicker noise upconverted by the QVCO (k_mean is printed) are not included.

The specification's budget equation is printed by `make budget`, which reads the sources that the last tt run of the model bench wrote (noise_sources.json in its run folder) and sets the filter by wc = 1/sqrt(T1 T2) at 1.5 MHz with T2/T1 = 16.1 for 62 degrees. It writes doc/plots/phase_noise_tt.png with doc/plot_budget.py. The plot in the repository was written from the model bench's tt run of the working tree on top of commit 1bac7b4 (schematic), for which the budget prints 0.83 ps in all (QVCO 0.39, pump 0.27, reference 0.10, resistor 0.04, DTC residual 0.55, allowance 0.40) at band 12, 3.85 GHz and Kv 79.0 MHz/V on the designed filter (8.27 kohm, 51.4 pF, 3.41 pF).

## 5. Results

The figures below come from `make model` runs of the working tree on top of commit 1bac7b4 (schematic, loop model), one corner at a time. cpu_s is the CPU time of the bench and every ngspice run it started, on a machine shared with other runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| dtc_range_ps | 440.8 | 573.0 | 326.0 |
| dtc_lsb_ps | 0.431 | 0.561 | 0.319 |
| dtc_inl_ps | 0.28 | 0.30 | 0.39 |
| filter R, C1, C2 (kohm, pF, pF) | 8.65, 49.2, 3.27 | 9.71, 54.2, 3.60 | 7.72, 44.3, 2.95 |
| icp_ua (code 4, from the bias block) | 473.7 | 416.9 | 535.4 |
| trim_step_ps (local) | 1.91 | 2.59 | 1.52 |
| residual_offset_ps | -0.091 | -0.165 | 0.086 |
| kv_min_mhz_v | 45.1 | 53.6 | 57.2 |
| kv_max_mhz_v | 79.1 | 69.1 | 86.8 |
| crossover at icp 4, lowest and highest (MHz) | 0.964, 1.562 | 1.105, 1.339 | 1.254, 1.750 |
| icp by band | 11:3 12:3 13:7 16:4 17:4 18:7 | not needed | not needed |
| bandwidth_mhz | 1.275 | 1.105 | 1.750 |
| bandwidth_low_mhz, bandwidth_high_mhz | 1.275, 1.495 | 1.105, 1.339 | 1.254, 1.750 |
| crossover inside the channel, lowest and highest (MHz, printed only) | 0.839, 2.110 | 0.513, 1.407 | 0.508, 1.766 |
| phase_margin_deg | 61.7 | 61.9 | 60.1 |
| -3 dB point (MHz) | 1.93 to 2.29 | 1.68 to 2.08 | 1.88 to 2.67 |
| peaking_db | 1.75 | 1.67 | 2.08 |
| frac_spur_dbc | -41.5 | -39.0 | -41.8 |
| frac_spur_measured_dbc (residual offset only) | -56.6 | -51.8 | -57.9 |
| jitter_ps (estimate) | 0.84 | 1.05 | 0.80 |
| cpu_s | 557 | 634 | 751 |

The lock points judged are listed below, each with its band, lock voltage and Kv in MHz/V.

| Corner | 3.70 GHz | 3.85 GHz |
|---|---|---|
| tt | band 16 at 0.987 V (66.5), band 17 at 1.347 V (72.3), band 18 at 1.772 V (45.1) | band 11 at 1.028 V (79.0), band 12 at 1.417 V (79.0), band 13 at 1.867 V (45.8) |
| ss | band 11 at 0.995 V (61.4), band 12 at 1.503 V (53.6) | band 6 at 0.891 V (67.5), band 7 at 1.364 V (69.1) |
| ff | band 22 at 0.980 V (57.2), band 23 at 1.311 V (77.4), band 24 at 1.683 V (72.1) | band 16 at 1.006 V (67.5), band 17 at 1.333 V (86.8), band 18 at 1.629 V (85.4) |

At every corner the worst spur lies at N = 30.0054 (675 kHz) with the arbiter half a trim step from the pump's zero, and it meets -36 dBc with 3 dB to spare at ss, so the trim is not left toggling in the model. With the arbiter at the measured residual offset the spur is 12 to 16 dB lower.

Inside the channel the crossover falls to about 0.5 MHz at ss and ff, and at tt the table of icp by band gives 0.84 to 2.11 MHz there. Every band's Kv falls steeply above about 1.7 V (at ss band 8 rises 16 MHz from 1.35 to 1.6 V but 10 MHz from 1.6 to 1.9 V), and a channel between the ends can lock there. The rows are judged at the channel ends, where the lock points lie lower, so they pass. A band table cannot correct a Kv that changes along one band's window, so the fix belongs to the varactor bias or to the top of the window rule.

The jitter is made up as follows (ps rms, at the worst lock point).

| Source | tt | ss | ff |
|---|---|---|---|
| QVCO | 0.42 | 0.59 | 0.40 |
| Charge pump | 0.26 | 0.27 | 0.22 |
| Reference | 0.10 | 0.09 | 0.09 |
| Filter resistor | 0.04 | 0.04 | 0.03 |
| DTC residual | 0.54 | 0.72 | 0.52 |
| DTC and divider noise (allowance) | 0.40 | 0.40 | 0.40 |

The planted fault tests/faults/model_dtc_bit7.patch gives bit 7 of the DTC 112 unit fingers instead of 128. With the patched netlist the DTC deck at tt read a range of 434.3 ps and an INL of 4.49 ps (clean: 441.2 ps and 0.28 ps), and the spur model of this bench on two tt lock points (band 18 at 1.77 V and band 12 at 1.42 V) read -25.5 dBc against -41.6 dBc clean. This was a partial run (the DTC deck and the spur model), not the whole bench under the fault.

## 6. Design failures met

1. The first pump deck held up and dn in opposite states only. The .noise with both halves on failed its operating point ("Too many iterations without convergence") although a plain op of the same state converged with gmin stepping. The deck now runs an op before the noise analysis, which starts from that solution.
2. The noise plot of the pump deck was not found by name once eight operating points had run before it. The noise analysis now runs first.
3. Reading all 1024 DTC codes from rest, as the DTC bench does, took about 4 CPU-minutes at tt, more than half the bench's share. The model reads 132 codes instead (about 40 s).
4. The first LMS model took the gain as settled only when it stayed within one step over 24 windows, which a sign-sign loop with INL never does at some channels. It now takes 100 windows within 8 steps and with no drift between their halves.
5. Reading each kick's shift from straight lines fitted just before and after it gave 133 mrad for the first kick and scattered the others, because the oscillator frequency was still drifting. One fit over all crossings with a cubic drift replaced it, and the kicks start at 5 ns.
6. At ss the DTC deck printed a range of 42 ps and a code-0 delay of 272 ps (tt: 441 ps and 634 ps), and the spur model stopped because the gain word asked for code 6271. The operating point had settled at a midway state with x at 0.56 V and the ramp at 0.58 V, which the .nodeset of the DTC bench's fixture did not escape, so every edge started from a half-tripped detector. The deck now holds the rest state with .ic through the operating point, and at ss the first edge then shows a delay of about 900 ps at code 0. The DTC bench uses the same .nodeset, so its ss run would meet the same state.
7. The pfd bench's function that picks the codes beside the pump's zero was removed while the bench was being reworked, and the model stopped. The model now keeps only the pfd bench's deck, sweep plan and threshold functions, and picks its codes itself.
