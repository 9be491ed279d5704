# Loop model: design notes

## 1. Design

The model bench (benches/loop_model.py, bench "model") measures the blocks that set the loop at the corner, through the corner's header and netlist, and then evaluates the loop equations of model/loop.py on those measurements. Every block is on transistors in the schematic, and nothing is taken from another bench's run or from a stored file. The runs below are started two at a time.

| Run | Deck | What it gives |
|---|---|---|
| Loop filter, AC 10 kHz to 100 MHz | benches/model_filter.cir | R, C1 and C2 fitted to the admittance (worst misfit under 2%) |
| Bias block and pump, operating points | benches/model_pump.cir | up and down current of every icp code at vtune 1.25 V, fed by the bias block itself |
| Same deck, .noise with up and dn both on | benches/model_pump.cir | pump noise current, 10 kHz to 30 MHz |
| DTC from rest, every eighth code and codes 1, 2, 4, 1023 | benches/model_dtc.cir | delay against code, range, step and INL |
| PFD and pump, coarse skew sweep at trim 8, then 0.5 ps steps at trims 7, 8 and 9 and further codes until the code nearest the pump's zero has both neighbours | the pfd bench's deck (benches/pfd.py) | local trim step and the arbiter's residual offset at that code |
| QVCO at PRESET on bands 4 and 24 | the QVCO benches' deck (benches/oscillator.py) | first guess of the bands in use |
| QVCO plateaus at 0.6, 0.85, 1.1, 1.35, 1.6 and 1.9 V | the same deck | f(vtune) of every band that can hold a channel end or a channel between |
| QVCO at one window end on the band beside those | the same deck | proof that the bands in use are all found |
| QVCO with a lead kick and 8 charge kicks across the I tank | benches/model_kicks.cir | impulse sensitivity |
| QVCO .noise at the balanced point | benches/model_tank_noise.cir | noise current across the I tank |

The DTC is read at 132 codes rather than 1024 to cut the bench's CPU time. Codes between those read are interpolated, so the model carries the weights of bits 3 to 9 and the bow of the ramp, but not the weights of bits 0 to 2 apart from codes 1, 2 and 4. The codes run upward, and each run stops 0.25 ns plus 1 ps a code after the delay of the code before, so only code 0 runs to the full 2.2 ns.

The pump deck changes its controls with alter between the operating points, which keeps the circuit set up. Every current is the same to the printed digit as with alterparam and a reset at each point (tt), at about half the CPU time.

Each band's plateaus start from its own operating point. The first window is 2.85 to 3.35 ns after the start and each later window is the last 0.5 ns of a 1.25 ns level, so the first window is centred at 3.1 ns as the 1 ns window of the QVCO benches' default timing was, and each later one 1.0 ns after its step rather than 1.25 ns. The guess from bands 4 and 24 takes 1/f^2 as linear in the band code. Each band spans about two steps over the window, so the bands from one code above the guess for 3.85 GHz to one below the guess for 3.70 GHz are read in full, and the band beside each end of that range only at the window end that decides whether it can hold the channel end (0.6 V on the side of higher frequency, 1.9 V on the other). Such a band is read from its start, where the frequency still runs up to about 1 MHz high, so it counts as missing only when it misses by 1.5 MHz. Where a band beside the range can still hold the target, it is read in full and its own neighbour at the window end, in another round.

## 2. Loop equations

The filter is R in series with C1, both across C2, and the open-loop gain is A(s) = Icp Kv Z(s) / (N s) with Kv in Hz/V. G = A / (1 + A). The bandwidth is the unity-gain crossover of A, as the design equation of the specification sets it, and the model prints the closed-loop -3 dB point and the peaking of G beside it.

The band search picks the band nearest the target at the preset voltage (1.25 V), and the window rule then keeps any band whose lock point lies inside 0.6 to 1.9 V. The lock points judged are therefore every band that holds 3.70 GHz or 3.85 GHz inside that window, each at its own lock voltage, and in the same way every band that holds one of 14 channels spaced evenly between them. A channel whose set of bands is not closed stops the bench. f(vtune) is a cubic fit to the six plateaus of a band, and Kv is its slope at the lock voltage. bandwidth_mhz is the crossover farthest outside 1.05 to 1.95 MHz over all these lock points, or the one nearest an end when all lie inside. phase_margin_deg is the lowest margin over the same lock points. The channel ends alone are printed as bandwidth_ends_low_mhz and bandwidth_ends_high_mhz.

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
| QVCO | S_phi = 2 k_rms^2 S_i / (2 pi f)^2, with k the phase shift per coulomb of 8 kicks of 50 fC spread over the cycle, and S_i the noise current across one tank from .noise at the balanced point; the factor 2 counts both tanks | 1 - G |
| Charge pump | .noise of the pump with both halves on, times the 0.6 ns on-time over the 8 ns period, over (Icp / 2 pi)^2, scaled with the icp code | N G |
| Reference | crystal at -130 dBc/Hz at 1 kHz falling 20 dB a decade to a -150 dBc/Hz floor (the architecture, Section 5) | N G |
| Filter resistor | 4kTR across the series branch, divided onto C2, through Kv | 1 - G |
| DTC residual | lines of the worst fractional-spur case inside 10 kHz to 30 MHz after G | G |
| DTC and divider noise | the architecture's allowance of 0.4 ps, not simulated | none |

The kick response is read from a single fit of every rising crossing after the first kick, with a cubic drift in the cycle count and a step at each kick, and the three crossings after each kick left out while the swing recovers. A lead kick 5 ns after the start comes before the eight that are judged, and its shift is dropped, because its step also takes up the start-up drift that the cubic cannot follow (failure 9). Kicks are six cycles apart, so the slow settling of the I-to-Q phase after a kick is only partly over when the shift is read. The tank noise is taken at the balanced point only, where every core device conducts, and applied over the whole cycle, which overstates it. The PFD's own gate noise and the flicker noise upconverted by the QVCO (k_mean is printed) are not included.

The specification's budget equation is printed by `make budget`, which reads the sources that the last tt run of the model bench wrote (noise_sources.json in its run folder) and sets the filter by wc = 1/sqrt(T1 T2) at 1.5 MHz with T2/T1 = 16.1 for 62 degrees. It writes doc/plots/phase_noise_tt.png with doc/plot_budget.py. The plot in the repository was written from the model bench's tt run of the working tree on top of commit 1bac7b4 (schematic), for which the budget prints 0.83 ps in all (QVCO 0.39, pump 0.27, reference 0.10, resistor 0.04, DTC residual 0.55, allowance 0.40) at band 12, 3.85 GHz and Kv 79.0 MHz/V on the designed filter (8.27 kohm, 51.4 pF, 3.41 pF).

## 5. Results

The figures below come from `signoff sim` runs of the model bench (schematic, loop model) on the working tree on top of commit 1b96bc6, one corner at a time. That working tree includes a change of the varactor bias in circuits/qvco_core.spice, which moved the bands in use at tt from 11 to 18 to 9 to 16. cpu_s is the CPU time of the bench and every ngspice run it started, on a machine that other runs held at a load average of 3 to 10.

The table gives every figure of the three runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| dtc_range_ps | 440.8 | 573.0 | 326.0 |
| dtc_lsb_ps | 0.431 | 0.561 | 0.319 |
| dtc_inl_ps | 0.28 | 0.30 | 0.39 |
| filter R, C1, C2 (kohm, pF, pF) | 8.65, 49.2, 3.27 | 9.71, 54.2, 3.60 | 7.72, 44.3, 2.95 |
| icp_ua (code 4, from the bias block) | 473.7 | 416.9 | 535.4 |
| trim_step_ps (local) | 2.05 | 2.55 | 1.55 |
| residual_offset_ps | -0.091 | -0.165 | 0.086 |
| bands read in full | 9 to 16 | 4 to 11 | 15 to 22 |
| kv_min_mhz_v, kv_max_mhz_v (channel ends) | 56.3, 83.8 | 63.7, 82.0 | 38.2, 65.5 |
| kv_channel_min_mhz_v, kv_channel_max_mhz_v | 54.6, 93.2 | 48.9, 82.0 | 38.2, 92.4 |
| crossover at icp 4, lowest and highest (MHz) | 1.161, 1.818 | 1.016, 1.560 | 0.891, 1.885 |
| icp by band | not needed | 4:5 5:5 6:5 7:5 8:6 9:4 10:4 11:4 | 15:6 16:6 17:5 18:5 19:5 20:5 21:5 22:4 |
| bandwidth_ends_low_mhz, bandwidth_ends_high_mhz | 1.196, 1.645 | 1.290, 1.730 | 0.982, 1.663 |
| bandwidth_mhz | 1.818 | 1.140 | 2.094 |
| bandwidth_low_mhz, bandwidth_high_mhz | 1.161, 1.818 | 1.140, 1.781 | 0.982, 2.094 |
| phase_margin_deg | 61.2 | 60.2 | 57.2 |
| -3 dB point (MHz) | 1.75 to 2.85 | 1.74 to 2.85 | 1.47 to 3.25 |
| peaking_db | 1.88 | 1.64 | 2.50 |
| frac_spur_dbc | -40.5 | -39.0 | -41.6 |
| frac_spur_measured_dbc (residual offset only) | -56.3 | -52.0 | -57.9 |
| isf_rms_rad_per_fc | 0.000526 | 0.000861 | 0.000461 |
| jitter_ps (estimate) | 0.81 | 0.94 | 0.72 |
| jitter by source: QVCO, pump, reference, resistor, DTC residual, allowance (ps) | 0.17, 0.28, 0.11, 0.04, 0.61, 0.40 | 0.23, 0.31, 0.11, 0.04, 0.75, 0.40 | 0.18, 0.22, 0.09, 0.03, 0.52, 0.40 |
| cpu_s | 361.9 | 364.8 | 381.8 |

The bandwidth row is missed at ff (2.094 MHz) and met at tt and ss. The ss run read one band more than its first guess on the side of 3.70 GHz, so it took a second round of plateaus. The lock points judged at the channel ends are listed below, each with its band, lock voltage and Kv in MHz/V.

| Corner | 3.70 GHz | 3.85 GHz |
|---|---|---|
| tt | band 14 at 0.738 V (56.3), band 15 at 1.212 V (57.2), band 16 at 1.684 V (70.9) | band 9 at 0.904 V (63.2), band 10 at 1.357 V (69.5), band 11 at 1.744 V (83.8) |
| ss | band 9 at 0.995 V (63.7), band 10 at 1.424 V (72.5), band 11 at 1.854 V (70.0) | band 4 at 0.917 V (70.6), band 5 at 1.353 V (82.0), band 6 at 1.773 V (74.0) |
| ff | band 21 at 1.048 V (38.2), band 22 at 1.581 V (55.4) | band 15 at 0.966 V (45.3), band 16 at 1.598 V (65.5) |

At every corner the worst spur lies at N = 30.0054 (675 kHz) with the arbiter half a trim step from the pump's zero. With the arbiter at the measured residual offset the spur is 13 to 16 dB lower.

The bandwidth and phase margin rows are judged over the channel ends and the 14 channels between. A band table of icp cannot correct a Kv that changes along one band's window, and the channels that lock where Kv falls near a window end set the worst crossover. At the channel ends alone the crossover stays inside 1.05 to 1.95 MHz at tt and ss, and falls to 0.982 MHz at ff.

The planted fault tests/faults/model_dtc_bit7.patch gives bit 7 of the DTC 112 unit fingers instead of 128. With the patched netlist the DTC deck at tt read a range of 434.3 ps and an INL of 4.49 ps (clean: 441.2 ps and 0.28 ps), and the spur model of this bench on two tt lock points (band 18 at 1.77 V and band 12 at 1.42 V) read -25.5 dBc against -41.6 dBc clean. This was a partial run (the DTC deck and the spur model on the working tree on top of commit 1bac7b4), not the whole bench under the fault. The fault changes only the DTC, so a rerun of the bench at three corners costs about what the three clean runs cost, 1108.5 CPU-seconds (18.5 CPU-minutes) in the runs above. It has not been run whole.

## 6. CPU time

The CPU time of each ngspice run was printed as a "run cpu" line by a version of the bench that wrapped the runner for it. That wrapper replaced a function of the shared run helpers at import, so it is not in the bench, which prints its own CPU after each stage. The table gives the run times for the bench of commit 1b96bc6, with only the printout added, and for the present bench, both at tt on the QVCO core before the varactor bias change (working tree on top of commit 1b96bc6, schematic, load average 3 to 6), and for the present bench at ff on the same core. The ff run read bands 15 to 24, one band more than the first guess, so it took a second round of plateaus.

| Run | Before, tt (s) | Now, tt (s) | Now, ff (s) |
|---|---|---|---|
| Pump operating points and .noise | 16.0 | 12.4 | 17.6 |
| DTC, 132 codes | 64.3 | 28.5 | 23.3 |
| PFD coarse sweep | 56.6 | 30.2 | 27.5 |
| PFD fine sweeps | 98.0 | 76.1 | 71.2 |
| QVCO, guess of the bands | 16.6 | 12.7 | 11.8 |
| QVCO plateaus | 328.1 (10 bands) | 172.2 (8 bands) | 221.5 (10 bands) |
| QVCO at a window end | none | 18.4 (2 bands) | 27.6 (3 bands) |
| QVCO kicks | 83.2 (20 kicks) | 49.1 (12 kicks) | 49.2 (8 kicks) |
| QVCO .noise, filter AC | 5.5 | 3.3 | 2.2 |
| Python (LMS, spectra, loop) | 44.3 | 5.6 | 5.8 |
| cpu_s | 712.6 | 408.4 | 457.7 |

On the core before the varactor bias change the present bench read cpu_s 355.0 at ss (8 bands) and 457.7 at ff (10 bands, two rounds). On the changed core it reads 361.9, 364.8 and 381.8 at tt, ss and ff (Section 5), within the 390 s aimed at. The plateaus take about half of the time, so a corner whose channel needs ten bands or a second round goes over.

The pair of tt runs of the table (before and now, with 12 kicks) moved the figures as follows. Every figure not listed was the same to the printed digit (DTC, filter, pump, residual offset, frac_spur_measured_dbc).

| Figure | Before | Now | Cause |
|---|---|---|---|
| trim_step_ps | 1.91 | 2.05 | fine sweeps on another 0.5 ps grid |
| frac_spur_dbc | -41.45 | -40.49 | half the trim step as arbiter offset |
| kv_min_mhz_v, kv_max_mhz_v | 45.09, 79.05 | 47.49, 79.36 | plateau windows of 0.5 ns |
| kv_channel_min_mhz_v | 37.75 | 37.18 | same |
| bandwidth_mhz | 1.984 | 1.979 | same |
| bandwidth_low_mhz | 1.068 | 1.089 | same |
| phase_margin_deg | 60.62 | 60.77 | same |
| peaking_db | 1.994 | 1.966 | same |
| isf_rms_rad_per_fc | 0.001171 | 0.000482 | first kick dropped (failure 9) |
| jitter_qvco_ps | 0.454 | 0.156 | same |
| jitter_ps | 0.845 | 0.801 | same, and the DTC residual at the new trim step |

Going from 12 to 8 kicks moved isf_rms_rad_per_fc from 0.000432 to 0.000463 and jitter_ps from 0.7249 to 0.7278 at ff (two runs of the present bench, core before the change). The plateau frequencies of the same band moved by at most 1.1 MHz between the two tt runs.

## 7. Design failures met

1. The first pump deck held up and dn in opposite states only. The .noise with both halves on failed its operating point ("Too many iterations without convergence") although a plain op of the same state converged with gmin stepping. The deck now runs an op before the noise analysis, which starts from that solution.
2. The noise plot of the pump deck was not found by name once eight operating points had run before it. The noise analysis now runs first.
3. Reading all 1024 DTC codes from rest, as the DTC bench does, took about 4 CPU-minutes at tt, more than half the bench's share. The model reads 132 codes instead (about 40 s).
4. The first LMS model took the gain as settled only when it stayed within one step over 24 windows, which a sign-sign loop with INL never does at some channels. It now takes 100 windows within 8 steps and with no drift between their halves.
5. Reading each kick's shift from straight lines fitted just before and after it gave 133 mrad for the first kick and scattered the others, because the oscillator frequency was still drifting. One fit over all crossings with a cubic drift replaced it, and the kicks start at 5 ns.
6. At ss the DTC deck printed a range of 42 ps and a code-0 delay of 272 ps (tt: 441 ps and 634 ps), and the spur model stopped because the gain word asked for code 6271. The operating point had settled at a midway state with x at 0.56 V and the ramp at 0.58 V, which the .nodeset of the DTC bench's fixture did not escape, so every edge started from a half-tripped detector. The deck now holds the rest state with .ic through the operating point, and at ss the first edge then shows a delay of about 900 ps at code 0. The DTC bench uses the same .nodeset, so its ss run would meet the same state.
7. The pfd bench's function that picks the codes beside the pump's zero was removed while the bench was being reworked, and the model stopped. The model now keeps only the pfd bench's deck, sweep plan and threshold functions, and picks its codes itself.
8. With 12 kicks the kick deck stopped with "Timestep too small" exactly at its stop time (24.481 ns at tt). The stop now lies on a whole number of 5 ps steps, and the same deck then ran to the end.
9. The first kick read a shift of 333 mrad at tt, against at most 48 mrad for the others, in runs of both 12 and 20 kicks. The cubic drift cannot follow the start-up drift before it, so its step took that up and set most of k_rms. A lead kick now comes first and its shift is dropped. k_rms of the 20-kick run falls from 1.17e-3 to 0.33e-3 rad/fC without its first kick, and that of the 12-kick run from 1.53e-3 to 0.53e-3 rad/fC, so the estimate still carries about 50% between kick sets.
10. Stepping the band bits under a running oscillator, to save each band's start, gave readings that fell with vtune within a band and bands out of order (band 19 above band 18 at ff), and the bench stopped on "band frequency does not rise with vtune". The bank's switched nodes settle much more slowly than a step of vtune. Each band is again read from its own operating point.
11. The LMS windows were found by a Python loop over 524288 cycles for every channel, offset and start, 29 s of the bench's 44 s of its own CPU at tt. They are now found by a search over the residue balance and kept for each fraction word, with the same windows, and the flat-top window is kept for each length. The spur of every offset is found in one pass.
