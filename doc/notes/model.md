# Loop model: design notes

## 1. Design

The model bench (benches/loop_model.py, bench "model") measures the blocks that set the loop at the corner, through the corner's header and netlist, and then evaluates the loop equations of model/loop.py on those measurements. Every block is on transistors in the schematic, and nothing is taken from another bench's run or from a stored file. The runs below are started one at a time.

| Run | Deck | What it gives |
|---|---|---|
| Loop filter, AC 10 kHz to 100 MHz | benches/model_filter.cir | R, C1 and C2 fitted to the admittance (worst misfit under 2%) |
| Bias block and pump, operating points | benches/model_pump.cir | up and down current of every icp code at vtune 1.25 V, fed by the bias block itself |
| Same deck, .noise with up and dn both on | benches/model_pump.cir | pump noise current, 10 kHz to 30 MHz |
| DTC from rest, every eighth code and codes 1, 2, 4, 1023, under an input pulse two and three oscillator periods wide | benches/model_dtc.cir | delay against code for each width, range, step, INL and the bend between the widths |
| PFD and pump, coarse skew sweep at trim 8, then 0.5 ps steps at trims 7, 8 and 9 and further codes until the code nearest the pump's zero has both neighbours | the pfd bench's deck (benches/pfd.py) | local trim step and the arbiter's residual offset at that code |
| QVCO at 1.25 V on bands 4 and 24 | the QVCO benches' deck (benches/oscillator.py) | first guess of the bands in use |
| QVCO settled at 0.6, 0.85, 1.1, 1.35, 1.6 and 1.9 V on one band | the same deck (oscillator.settled) | c(v), 1/f^2 of that band (Section 2) |
| QVCO settled at 0.6 and 1.9 V on two more bands | the same deck | p(v), the share of a bank code, and the check of the model |
| QVCO with a 20 mV step of vtune, and without it, for 3 ns at the lock point of each channel end on its searched band | benches/tuning_step.cir | capacitance of the tuning pin (Section 3) |
| QVCO with a 20 mV step of vtune at one lock point, and without it | benches/tuning_step.cir | settled Kv, share acting at once, time constant and the tuning pin (Section 3) |
| QVCO with a lead kick and 8 charge kicks across the I tank | benches/model_kicks.cir | impulse sensitivity |
| QVCO .noise at the balanced point | benches/model_tank_noise.cir | noise current across the I tank |

The DTC is read at 132 codes rather than 1024 to cut the bench's CPU time. Codes between those read are interpolated, so the model carries the weights of bits 3 to 9 and the bow of the ramp, but not the weights of bits 0 to 2 apart from codes 1, 2 and 4. The codes run upward, and each run stops 0.25 ns plus 1 ps a code after the delay of the code before, so only code 0 runs to the full 2.2 ns. The input comes from a kit buffer and stays high for two, then three oscillator periods at the mean of the spur channels (3.792 GHz), since the divider's div is high for one clk1 period; in the divider bench at 3.85 GHz it was high for 2.34, 2.47 and 2.25 periods at tt, ss and ff at every P (`signoff sim` of the divider bench on commit 9a15ca5, schematic), so the two curves bound it. The spur model runs on each curve and takes the worse, and the DTC figures are the worse of the two: the shorter range, the larger INL, the smaller least step. dtc_width_ps is the largest change of a delay between the two widths less the mean change.

The pump deck changes its controls with alter between the operating points, which keeps the circuit set up. Every current is the same to the printed digit as with alterparam and a reset at each point (tt), at about half the CPU time.

Every settled level starts from its own operating point and is read from 6 to 7 ns, after the bias nodes have followed the start. The guess from bands 4 and 24 takes 1/f^2 as linear in the band code. The band one code above the guess for 3.85 GHz and the band one code below the guess for 3.70 GHz are read at the window ends, and the band midway between them at all six levels.

## 2. Loop equations and lock points

The filter is R in series with C1, both across C2, and the open-loop gain is A(s) = Icp Kv(s) Z(s) / (N s), with Kv(s) = Kv (1 + s a tau) / (1 + s tau) in Hz/V (Section 3). Kv is the settled gain, a the share of a vtune step that acts at once and tau the time constant of the rest. The QVCO's tuning pin is a capacitance Cpin across C2 (Section 6), so Z(s) takes C2 + Cpin in the place of C2. G = A / (1 + A). The bandwidth is the unity-gain crossover of A, as the design equation of the specification sets it, and the model prints the closed-loop -3 dB point and the peaking of G beside it.

The bank and the varactor add capacitance to the tank, so 1/f^2 of band b at vtune v is c(v) + (b - s) p(v) (model/tuning.py). c(v) is a cubic spline (not-a-knot) through the six settled levels of the band s read in full, and p(v), the share of one code, is the straight line through the excess over c at the two window ends of the band beyond the channel end on that side, one for the codes on the side of 3.85 GHz and one for those on the side of 3.70 GHz. The settled gain follows as Kv = -f^3 (c'(v) + (b - s) p'(v)) / 2. A band between s and the band beyond 3.70 GHz checks the model. Its largest difference at the window ends is printed as bank_check_pct, in per cent of that band's span over the window, and a difference over 10% stops the bench. 10% of a span of 80 to 100 MHz moves a lock voltage by about 0.1 V.

The band search picks the band nearest the target at the preset voltage (1.25 V), and the window rule then keeps any band whose lock point lies inside 0.6 to 1.9 V. The lock points judged are therefore every band of the model that holds 3.70 GHz or 3.85 GHz inside that window, each at its own lock voltage, and in the same way every band that holds one of 14 channels spaced evenly between them. A channel that the searched band cannot hold, or that band 0 or 31 holds, stops the bench. kv_settled_min_mhz_v and kv_settled_max_mhz_v are the lowest and highest Kv over all these lock points.

The pump code of each lock point is the one the logic gives after reset. model/registers.py reads it from rtl/registers.sv and rtl/synth_ctrl.sv: icp_fixed while the control register's icp_by_band is clear, otherwise the entry of icp_table that band[4:2] selects. The reset state gives code 4 to every band, the same at every corner. The bench prints the table as icp_table_word, eight entries of 3 bits with entry 0 in the low bits, so code 4 in every entry reads 9586980.

Each lock point is judged twice, with the lowest and with the highest tuning pin read at the corner (pin_low_pf and pin_high_pf), because the pin is read at three lock points only. bandwidth_mhz is the crossover farthest outside 1.05 to 1.95 MHz over all these cases, with the tuning response, or the one nearest an end when all lie inside. phase_margin_deg is the lowest margin over the same cases, and phase_margin_no_response_deg the same without the tuning response. The channel ends alone are printed as bandwidth_ends_low_mhz and bandwidth_ends_high_mhz.

## 3. Tuning response

benches/tuning_step.py steps vtune by 20 mV over 50 ps, 4 ns after the start, on the QVCO deck of the noise runs (benches/model_qvco.inc with the start kicks, in benches/tuning_step.cir). The same ngspice process then runs the deck again without the step, so the two runs share every time point up to the step. The frequency after the start drifts by about 9 MHz over 40 ns while the bias nodes settle (tt, band 12 at 1.25 V, present core), five times the 1.9 MHz of the step, so the response is read from the difference of the two runs. The phase by which the stepped run leads is taken at every zero crossing of the still run's I tank voltage and fitted to

    phi(u) = Kv dV (u - (1 - a) tau (1 - exp(-u / tau)))

the integral of f - f0 = Kv dV (a + (1 - a) (1 - exp(-u / tau))), with u the time since the step (model/measure.py). The record after the step lasts 15 ns. A fit whose tau exceeds a quarter of the record is run again with a record of 60 ns, and fails there too if its tau exceeds 15 ns. A fit whose rms misfit exceeds 2% of the last extra phase fails. f0 is the still run's frequency over the last quarter of the record. The function tuning_step.response(corner, band, vtune, folder, step=0.02) gives kv, share, tau, f0 and pin_cap, and other benches call it.

The same two runs give the capacitance of the QVCO's tuning pin with the core oscillating. The charge that the vtune source delivers through its 10 ohm, less that of the fixture's 2 pF, is the charge into the pin. Its difference between the runs, which leaves out what the pin draws while the bias nodes settle from the start, is read as the mean over the last half of the record and divided by the step (model/measure.py). A charge that moves by more than 5% over that half fails. The charge settles within 1.5 ns of the step, with a small overshoot in the first nanosecond, so at loop frequencies the pin is a plain capacitance. tuning_step.pin_capacitance runs the same pair with a 3 ns record for the pin alone.

The model bench reads the pin at the lock point of each channel end on its searched band, then runs the step at the lock point with the lowest margin without the response (with the higher of those two pins), and adds the pin that the step gives. It applies the step's share and tau to every lock point and prints tune_share, tune_tau_ns and tune_kv_mhz_v. The last is set against the bank model's Kv at that point. The Verilog-A oscillator carries the same response and the pin (behavioural notes, Section 1).

## 4. Fractional spur

The residual timing error at the PFD is modelled cycle by cycle. The first-order modulator gives the 20-bit residue r of each cycle, the DTC code is r times gain / 4 as in rtl/modulator.sv, and the error is the DTC's measured delay at that code less r times the oscillator period. The loop takes out the mean error of each LMS window, because it integrates the pump charge to zero.

The sign-sign LMS steps the 12-bit gain word by one after each window. A window closes once it holds at least 32 cycles and as many residues above one half as below, and the step follows the sign of the sum of early times the side of one half. early is high when the error exceeds the arbiter's offset from the pump's zero. With an offset d the LMS stops wherever the residual sawtooth stays within d, so the gain error settles at about 2d / Tvco less one DTC step (the design review, finding R3). The LMS starts 3% high and 3% low, and the gain counts as settled when it spans at most 8 steps over 100 windows and the means of their halves lie within 2 steps. A run that has not settled after 6000 windows is judged at every gain of its last 100 windows, so the spur is the worst its wander reaches, and lms_unsettled counts such runs.

The spectrum of the last 65536 cycles is read with a flat-top window. A line of peak amplitude a seconds at offset f gives a sideband of 20 log10(pi fvco a |G(f)|) dBc. frac_spur_dbc is the worst line over the DTC's two curves (Section 1), the channels below, the LMS starts, every lock point's G, and the arbiter offsets +-(residual offset) and +-(half the local trim step).

| Channels (N) | Why |
|---|---|
| 30 + 0.0016, 0.0054, 0.0088, 0.012, 0.016, 0.024 | line at 0.2 to 3 MHz, across the loop band and its peak |
| 30.5 +- the same offsets | second harmonic of the residue folded to the same offsets |

A 1 ps sine of the residue reads -38.3 dBc at 3.85 GHz before loop shaping (tests/test_model_spur.py, the case of the design review's finding R7).

The planted fault tests/faults/model_dtc_bit7.patch aims at a short bench of the same script (bench "model_spur", `python3 benches/loop_model.py spur`). It runs the filter, pump, DTC and PFD decks as the model bench does and the spur model over the same channels, offsets and LMS starts, on three loops. Each takes the measured filter, without the QVCO's tuning pin, which that bench does not run, with Icp Kv set so that the crossover lands at 1.05, 1.5 and 1.95 MHz. The project row frac_spur_design holds its figure to the specification's frac_spur limit of -36 dBc.

## 5. Jitter estimate

The jitter is an estimate from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. No noiseless transient is read as random jitter. The sources are combined at each lock point and the worst total is printed.

| Source | How it is estimated | Shaping |
|---|---|---|
| QVCO | S_phi = 2 k_rms^2 S_i / (2 pi f)^2, with k the phase shift per coulomb of 8 kicks of 50 fC spread over the cycle, and S_i the noise current across one tank from .noise at the balanced point; the factor 2 counts both tanks | 1 - G |
| Charge pump | .noise of the pump with both halves on, times the 0.6 ns on-time over the 8 ns period, over (Icp / 2 pi)^2, scaled with the icp code | N G |
| Reference | crystal at -130 dBc/Hz at 1 kHz falling 20 dB a decade to a -150 dBc/Hz floor (the architecture, Section 5) | N G |
| Filter resistor | 4kTR across the series branch, divided onto C2 and the tuning pin, through Kv | 1 - G |
| DTC residual | lines of the worst fractional-spur case inside 10 kHz to 30 MHz after G | G |
| DTC and divider noise | the architecture's allowance of 0.4 ps, not simulated | none |

The kick response is read from a single fit of every rising crossing after the first kick, with a cubic drift in the cycle count and a step at each kick, and the three crossings after each kick left out while the swing recovers. A lead kick 5 ns after the start comes before the eight that are judged, and its shift is dropped, because its step also takes up the start-up drift that the cubic cannot follow (failure 9). Kicks are six cycles apart, so the slow settling of the I-to-Q phase after a kick is only partly over when the shift is read. The tank noise is taken at the balanced point only, where every core device conducts, and applied over the whole cycle, which overstates it. The PFD's own gate noise and the flicker noise upconverted by the QVCO (k_mean is printed) are not included.

The specification's budget equation is printed by `make budget`, which reads the sources that the last tt run of the model bench wrote (noise_sources.json in its run folder) and sets the filter by wc = 1/sqrt(T1 T2) at 1.5 MHz with T2/T1 = 16.1 for 62 degrees. It writes doc/plots/phase_noise_tt.png with doc/plot_budget.py. The plot in the repository was written from the model bench's tt run of commit 1449fd7 (schematic, model estimate), for which the budget prints 0.86 ps in all (QVCO 0.20, pump 0.27, reference 0.10, resistor 0.04, DTC residual 0.68, allowance 0.40) at band 12, 3.85 GHz and a settled Kv of 75.0 MHz/V on the designed filter (8.71 kohm, 48.8 pF, 3.24 pF).

## 6. Loop filter

The loop gain at a lock point follows Icp R Kv / N, so the filter is centred on that product. The pump current is a voltage over an rppd in the bias block, so Icp R tracks over the corners. At code 4 it reads 4.783, 4.722 and 4.823 V at tt, ss and ff with the filter resistance read at the same corner. The drawn core's settled Kv spans 47.5 to 82.2 MHz/V over every lock point of the three corners (tt 50.6 to 77.8, ss 47.5 to 78.3, ff 50.0 to 82.2).

The QVCO's tuning pin loads vtune with a capacitance of the size of a usual C2. Each core's varactor common node hangs on vtune through 100 ohm of rppd and carries the 1 pF cap_cmim from the other core's tail and the varactor slices. With the core oscillating, the pin reads 2.69 to 2.94 pF at tt, 2.90 to 3.01 pF at ss and 2.51 to 2.59 pF at ff over the three lock points that the model bench reads (Section 3). The shunt capacitance of the loop is therefore C2 + Cpin, most of it the pin's, and the third pole is set mainly by R and the pin.

C2 is kept small and C1 large, so that T2/T1 = (C1 + C2 + Cpin) / (C2 + Cpin) stays near 15 with the pin counted (61.5 degrees of peak lead with 2.8 pF). R places the crossovers of every lock point at the three corners in the middle of the bandwidth row on a log scale, with about 3% to spare at either end, since Kv alone spans a factor of 1.73 there. The sizes were chosen on the lock points, pins and tuning responses of model bench runs at tt, ss and ff with the pin counted, which the bench writes to loop_cases.json in its run folder, each filter value scaled by what the corner's filter reads against tt. The drawn sizes take the rppd at 260 ohm a square and the cap_cmim at 1.5 fF/um2. The table gives the design, the devices and the filter as the model_filter deck reads it at each corner.

| Part | Design | Devices | tt | ss | ff |
|---|---|---|---|---|---|
| R (kohm) | 10.1 | rppd, 2 um by 77.9 um | 10.10 | 11.33 | 9.010 |
| C1 (pF) | 48.0 | six cap_cmim of 73.0 um square, under the kit's largest MIM | 48.07 | 52.88 | 43.26 |
| C2 (pF) | 0.50 | cap_cmim of 18.3 um square | 0.514 | 0.565 | 0.464 |

The table below gives the model bench's figures with this filter, from single `signoff sim` runs at each corner of the working tree on top of commit f4ff792 (extraction of the QVCO core, schematic of the other blocks, loop model). The same runs gave the filter values in the table above.

| Figure | tt | ss | ff |
|---|---|---|---|
| pin_low_pf, pin_high_pf | 2.685, 2.937 | 2.904, 3.009 | 2.507, 2.588 |
| kv_settled_min_mhz_v, kv_settled_max_mhz_v | 50.62, 77.82 | 47.47, 78.31 | 49.95, 82.22 |
| icp_ua (code 4) | 473.5 | 416.7 | 535.3 |
| bandwidth_low_mhz, bandwidth_high_mhz | 1.215, 1.742 | 1.092, 1.698 | 1.245, 1.886 |
| phase_margin_deg | 59.64 | 58.94 | 60.33 |
| phase_margin_no_response_deg | 59.83 | 59.13 | 60.48 |
| peaking_db | 1.686 | 1.546 | 1.930 |
| tune_share, tune_tau_ns | -0.546, 0.197 | -0.031, 0.309 | -0.819, 0.185 |
| jitter_ps (estimate) | 0.815 | 0.942 | 0.876 |
| frac_spur_dbc | -40.70 | -39.09 | -39.32 |
| bank_check_pct | 8.25 | 5.76 | 3.19 |
| cpu_s | 713 | 727 | 847 |

## 7. Results

### 7.1 Present core

The figures below come from `signoff sim` runs of the model bench (schematic, loop model) on the three-slice QVCO core of the QVCO notes, Section 1, with the filter of circuits/loop_filter.spice as it stood before Section 6, one corner at a time. The tt run was the working tree on top of commit 3548f61 with a record of 40 ns for the tuning step, the ss run commit 20cf708 with the same record, and the ff run the working tree on top of commit 20cf708 with the tuning step of commit d41cb8f (25 ns, and 60 ns for a slower response).

| Figure | tt | ss | ff |
|---|---|---|---|
| dtc_range_ps | 440.8 | 573.0 | 326.0 |
| filter R, C1, C2 (kohm, pF, pF) | 8.654, 49.23, 3.273 | 9.707, 54.17, 3.600 | 7.720, 44.31, 2.946 |
| icp_ua (code 4, from the bias block) | 473.7 | 416.9 | 535.4 |
| bands read settled (full, share, check) | 14, 11, 18 | 8, 5, 12 | 21, 17, 25 |
| bank_check_pct | 6.70 | 3.76 | 6.74 |
| kv_settled_min_mhz_v, kv_settled_max_mhz_v | 30.1, 93.6 | 7.2, 82.7 | 20.3, 99.9 |
| tuning step: band, vtune (V) | 17, 1.838 | 10, 1.862 | 20, 0.604 |
| tune_kv_mhz_v against the bank model's Kv there | 32.1, 30.1 | 6.2, 7.2 | 15.3, 20.3 |
| tune_share | 0.876 | -1.59 | 1.006 |
| tune_tau_ns | 9.43 | 0.60 | 4.86 |
| bandwidth_mhz | 0.695 | 0.235 | 0.548 |
| bandwidth_low_mhz, bandwidth_high_mhz | 0.695, 1.823 | 0.235, 1.578 | 0.548, 1.986 |
| bandwidth_ends_low_mhz, bandwidth_ends_high_mhz | 1.058, 1.807 | 1.257, 1.564 | 1.088, 1.986 |
| phase_margin_deg | 54.83 | 34.91 | 45.47 |
| phase_margin_no_response_deg | 55.13 | 35.04 | 45.47 |
| peaking_db | 2.77 | 5.65 | 3.97 |
| frac_spur_dbc | -40.46 | -38.97 | -41.61 |
| jitter_ps (estimate) | 0.80 | 0.92 | 0.72 |
| icp_table_word | 9586980 | 9586980 | 9586980 |
| cpu_s | 462.7 | 477.7 | 456.6 |

Read settled, the present core's Kv falls to 7 to 30 MHz/V near the top of the window (ss, band 8 reads 3837.6 MHz at 1.6 V and 3844.6 MHz at 1.9 V), so the bandwidth and phase margin rows are missed at every corner, by far more than the plateau readings showed (1.979, 0.684 and 0.592 MHz before). The short spur bench read frac_spur_design -40.49, -39.03 and -41.58 dBc at tt, ss and ff (commit bf4c62b at tt, commit 20cf708 at ss and ff) at 143, 145 and 168 CPU-seconds. With tests/faults/model_dtc_bit7.patch applied to a copy of commit bf4c62b it read -25.13 dBc at tt (DTC range 434.3 ps, INL 4.49 ps, 140 CPU-seconds), which misses the row.

### 7.2 Four-slice core and re-centred filter

The figures below come from `signoff sim` runs of the model bench at tt, ss and ff, one after the other, on commit 1449fd7 (schematic, loop model), with the four-slice QVCO core of commit 98e2419 and the filter of Section 6. Every row of the specification that the bench feeds is met at every corner: bandwidth 1.163 to 1.942 MHz, margin at least 59.86 degrees, fractional spur at most -38.09 dBc and jitter at most 1.00 ps (estimate). The landed core reads a settled Kv of 55.6 to 95.3 MHz/V over every lock point and corner, centre 72.8 MHz/V, within 1% of the 72.2 MHz/V that the filter was centred on. The tuning step reads a time constant of 0.16 to 0.22 ns, so the response costs under 0.2 degree of margin, and its share is not meaningful at that speed. Its Kv agrees with the bank model's within 3%.

| Figure | tt | ss | ff |
|---|---|---|---|
| dtc_range_ps | 440.8 | 573 | 326 |
| trim_step_ps (local) | 2.3 | 2.8 | 2.05 |
| residual_offset_ps | -0.6509 | 0.1459 | 0.6606 |
| bank_check_pct | 6.298 | 3.453 | 0.8029 |
| kv_settled_min_mhz_v | 61.08 | 55.64 | 57.72 |
| kv_settled_max_mhz_v | 95.28 | 95.05 | 93.77 |
| icp_ua (code 4) | 473.5 | 416.7 | 535.3 |
| tune_share | -0.6503 | -0.2899 | -0.6097 |
| tune_tau_ns | 0.1595 | 0.1973 | 0.2155 |
| tune_kv_mhz_v | 94.49 | 92.52 | 58.79 |
| tuning step: band, vtune (V), bank model's Kv there (MHz/V) | 13, 1.651, 95.3 | 9, 1.610, 95.0 | 22, 1.055, 57.7 |
| bandwidth_mhz | 1.892 | 1.823 | 1.942 |
| bandwidth_low_mhz | 1.318 | 1.163 | 1.295 |
| bandwidth_high_mhz | 1.892 | 1.823 | 1.942 |
| bandwidth_ends_low_mhz | 1.318 | 1.219 | 1.295 |
| bandwidth_ends_high_mhz | 1.892 | 1.711 | 1.901 |
| phase_margin_deg | 61.16 | 59.86 | 60.23 |
| phase_margin_no_response_deg | 61.34 | 60.03 | 60.39 |
| peaking_db | 1.718 | 1.615 | 2.042 |
| frac_spur_dbc | -39.72 | -38.09 | -39.67 |
| frac_spur_measured_dbc | -45.3 | -52.75 | -43.09 |
| jitter_ps (estimate) | 0.8645 | 0.9972 | 0.8534 |
| icp_table_word | 9586980 | 9586980 | 9586980 |
| cpu_s | 433.1 | 452.3 | 412.7 |

### 7.3 DTC under the divider's pulse

The figures below come from the clean-clone CI run of commit 2b8759f (schematic DTC, loop model, the QVCO core's extraction), the first with the DTC deck under div pulses of two and three oscillator periods (Section 1) and the DTC of the DTC and bias notes, failure 14. The DTC's two curves lie within 0.09 ps of each other after their mean gap. Against the clean-clone CI run of commit 9a15ca5, every figure the bench prints is the same to the printed digits apart from the DTC's own, the fractional spurs, the jitter estimate's DTC residual and sum, and the CPU.

| Figure | tt | ss | ff |
|---|---|---|---|
| dtc_range_ps (the shorter width) | 448.3 | 581.5 | 333.9 |
| dtc_inl_ps (the larger of the two widths) | 0.3475 | 0.2705 | 0.5321 |
| dtc_width_ps | 0.0634 | 0.0236 | 0.0844 |
| frac_spur_dbc | -40.67 | -38.63 | -39.18 |
| jitter_dtc_residual_ps | 0.611 | 0.789 | 0.711 |
| jitter_ps (estimate) | 0.813 | 0.975 | 0.885 |
| model_spur.frac_spur_dbc | -41.22 | -39.21 | -39.62 |
| cpu_s | 733.2 | 712.5 | 834.5 |
| model_spur cpu_s | 199.3 | 196.9 | 240.5 |

The second DTC curve adds 38 to 56 CPU-seconds a corner to the block runs (209, 191 and 255 s at tt, ss and ff against 154, 145 and 217 s in the run of commit 9a15ca5), and the spur model on two curves 3 to 8 s.

## 8. CPU time

The bench prints the CPU of its own process and of the simulators after each stage. The table gives those stages for the runs of Section 6 (extraction of the QVCO core, one thread, nine runs at once on eight cores). The tuning step records 15 ns after a step at 4 ns, each pin run 3 ns, and the fine trim sweeps span 2 ps either side of a guess of 2.8 ps a code.

| Stage | tt (s) | ss (s) | ff (s) |
|---|---|---|---|
| Filter, pump, DTC and PFD decks | 177.0 | 165.8 | 236.8 |
| QVCO guess and 10 settled levels | 272.0 | 299.8 | 289.0 |
| Two pin runs and the tuning step, each a stepped and a still run | 194.2 | 188.1 | 239.0 |
| Kicks and tank .noise | 60.1 | 63.8 | 69.0 |
| Bench's own process (spur model, fits) | 10.0 | 9.2 | 13.0 |
| cpu_s | 713.3 | 726.7 | 846.8 |

Each settled level costs 15 to 19 s (7 ns at a 5 ps step). The bench takes 11.9 to 14.1 CPU-minutes a corner in these runs against the 7 aimed at, and 9.8 to 11.7 in runs under less load with C1 as four 12 pF plates, which read the same figures to 0.3%. The short spur bench took 143 to 168 CPU-seconds a corner on the three-slice core (Section 7.1), so with the planted fault's rerun it adds about 15 CPU-minutes over the three corners.

## 9. Design failures met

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
12. The first tuning step was read from one run, as f(t) fitted after the step. After the start the frequency drifts by about 9 MHz over 40 ns while the bias nodes settle (tt, band 12 at 1.25 V, present core), against the 1.9 MHz of a 20 mV step. The same deck now runs again without the step in the same process, and the fit takes the difference of the two phases.
13. The bank model, linear in the code, missed its check band by 6.7% of the band's span at tt (band 18 at 1.9 V, 3714.5 MHz against 3708.8 MHz read), over the 5% first allowed, and the bench stopped. The check is 10% of the span, about 0.1 V of vtune, and bank_check_pct is printed at every corner. A band farther from the band read in full, or a bank step that differs between codes, shows there.
14. Under the planted DTC fault the short spur bench stopped on "DTC delay does not grow with code", because the patched bit 7 makes code 128 faster than code 127. A stopped bench is not a caught fault, and a DTC that steps back is a measured fault. Only a delay that does not grow over the whole range now stops the DTC reading, and the least step a code is printed as dtc_least_step_ps.
15. A tuning step at a 10 ps time step read tau 6.7 ns where 5 ps read 4.96 ns (ff, band 20 at 0.604 V, present core, Kv 15.4 MHz/V), and its run with the longer record fitted 598 ns. The two runs take different time steps after the step, and at 10 ps their numerical phase errors no longer cancel against the small response. The step stays at 5 ps.
16. With c(v) one least-squares cubic through the six levels, the bank model gave 97.2 MHz/V at band 14, 1.875 V, where the tuning step there read 74.8 MHz/V (tt, a scratch copy of the working tree on top of commit d41cb8f with the QVCO core of the QVCO work then in progress). Band 14 read settled at 1.6, 1.75 and 1.9 V gave 92.0 and 81.3 MHz/V between them, the same whether read from 6 ns or from 20 ns, so the levels were right and the cubic bent upward at the window end. c(v) is now a cubic spline through the levels, which gives 77.8 MHz/V at that point from the same levels.
17. On the extraction of the drawn core, the bank model with one share of a code missed its check band by 9.19% of the band's span at tt, 13.49% at ss (band 11) and 10.4% at ff (band 23), and the bench stopped at ss and ff (`signoff sim` of the model bench, commit de77736). The bands bench on the extraction shows why: each step at which bit 2 turns on and bits 0 and 1 turn off (band 3 to 4, 7 to 8 and so on) is 15 to 25% larger than its neighbours (35.1 MHz from band 3 to 4 at ss against 29 to 30 MHz), so the drawn bits are not exactly binary and a share read on one side of the band read in full does not serve the other side. The bank model now has a share for each side, read on the band beyond each channel end, and a band between the middle and the band beyond 3.70 GHz checks it, at the cost of one more band read at the two window ends.
18. The filter was sized without the QVCO's tuning pin, since the model fitted the filter's admittance alone and the Verilog-A oscillator drew no charge on vtune. Read with the core oscillating, the pin holds 2.5 to 3.0 pF, about the C2 of 2.88 pF then in use, which moved the third pole from about 6 MHz to about 3.3 MHz. With the pin counted, the filter of 9.79 kohm, 43.5 pF and 2.88 pF gave a margin of 50.30, 49.09 and 50.65 degrees at tt, ss and ff and a lowest crossover of 0.985 MHz at ss (model bench, extraction, working tree on top of commit f4ff792). The model now reads the pin (Section 3), and the filter was re-centred with C2 of 0.5 pF, C1 of 48 pF and R of 10.1 kohm (Section 6).
19. A 0 V source in series with the QVCO's tuning pin in benches/model_qvco.inc, to read the pin's current, left the kick deck at tt without an operating point ("Transient op failed, timestep too small", NaN in the npn's temperature function), although the same change ran at ss and ff. The fixture is unchanged, and the pin's charge is read from the vtune source and the fixture's 2 pF instead.
20. The DTC deck held in high for a second, as the DTC bench's from-rest sweep does, so the spur rows never saw the DTC's keeper act when div, high for only two or three oscillator periods, fell before the trip. Fed those pulses, the DTC of commit 9a15ca5 bent by up to 10.3 ps between the two widths and the spur model read -35.89, -35.74 and -38.62 dBc at tt, ss and ff (scratch runs outside sign-off, DTC notes, failure 14). The deck now feeds both widths and the spur rows take the worse curve; the DTC was mended at the cause.
21. With the DTC mended (failure 20) the planted bit-7 fault stopped the short spur bench at tt and ss: at N 30.016 the sign-sign LMS kept wandering between gains 2408 and 2427 on the faulty curve, and the bench raised "the LMS gain did not settle in 6000 windows", so the fault's run gave no value and the sign-off's fault check failed (clean-clone CI run of commit 2b8759f). A stopped bench is not a caught fault, and an LMS that wanders is a measured fault. An unsettled run is now judged at every gain of its last 100 windows: on the same DTC curves the spur model reads -24.9 and -21.3 dBc at tt and ss, with one unsettled run on each curve at each corner (scratch runs of fractional_spur on the fault run's DTC decks).
