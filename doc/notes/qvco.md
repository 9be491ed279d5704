# QVCO design notes

## 1. Design

The QVCO is two npn13G2 LC oscillators coupled at the second harmonic, as in A new robust capacitively coupled second harmonic quadrature LC oscillator, Section 3. Each core is a cross-coupled pair of four single-emitter devices a side, with the bases AC-coupled through 100 fF and biased 0.155 vdd under vdd by a stiff rppd divider, so the collectors can swing above the bases. The base bias sets the tail node and so the peak Vce of the pair, which is held under the 1.6 V vce_max that the npn13G2 model states (Section 6, failure 11). The tank is a centre-tapped 1.4 nH coil (a pi model with Q = 10 at 3.775 GHz) in parallel with a fixed 620 fF cap_cmim, a 5-bit switched bank and the varactor. The tail of each core is a narrow sg13_hv nmos mirror of bias_tail, kept light so the emitter node carries a strong second harmonic.

The varactor of each core has three tuning slices of inversion-mode sg13_hv nmos with source and drain on the common node, which rppd feeds from vtune. Each gate is AC-coupled to the tank through a cap_cmim of about five times the slice and biased through 40 kohm from a string that drops fixed steps of bias_var times an rppd below vdd (0.05, 0.5 and 0.95 V). The slices centre near 1.55, 1.15 and 0.75 V of vtune at tt and follow vdd by 0.86 V/V. An inversion-mode nmos gives a C ratio of 2.5 and a Q of 10 to 23 at 3.8 GHz, where the kit's accumulation-mode pmos with its well on the common node gives a Q of 2 to 4 at the same capacitance. The top slice sits as high as a gate below vdd allows, so Kv falls towards 1.8 V.

Each tail drives the other core's varactor common node through 1 pF, as the architecture sets. The parametric coupling of the tuning slices follows their C-V slope, so it fades where vtune leaves the slices' steps. Each core therefore has a fourth, coupling slice (144 um a side) whose common node sits at bias_k, on the steepest point of its C-V, and takes the other core's tail through 2 pF. Its capacitance does not move with vtune. With it, one femtofarad of differential capacitance added to core Q moves the I/Q phase by 1.0 degree at tt and at ss, where the tuning slices alone gave 1.5 degree at 1.25 V and 2.8 degree at 1.8 V at tt (scratch runs of band 15, schematic).

The bank bits are cap_cmim pairs across the tank with an odd-fingered sg13_hv nmos switch between them, so both plates see the same junction. Open, the plates sit at vdd through 100 kohm and every junction is reverse biased. The LSB is drawn 7% over binary, because it carries a larger share of fixed parasitic capacitance. Band code 0 is the highest frequency. The coil's Q falls with frequency, so band3 and band4 each switch a further tail mirror (0.8 and 1.6 mA) and the swing stays between 0.4 and 0.52 V a side at tt.

The control inputs are 1.2 V CMOS. Each band bit pulls an rppd load to vss through one sg13_hv nmos (the inverse of the bit at 2.5 V, which biases the bank plates) and an hv inverter drives the switch gates of both cores. Enable low grounds the tail gate and stops both cores. Every static path draws 12 uA while its input is high.

## 2. Ports and devices

The ports of qvco_core and qvco are those of the architecture's block table. The table below gives the device instances of qvco_core, which the closed-loop run evaluates at every time point.

| Device | qvco_core | Previous design |
|---|---|---|
| sg13_hv_nmos and sg13_hv_pmos | 56 | 135 |
| lv MOS in kit cells | 0 | 12 |
| npn13G2 | 16 | 16 |
| rppd | 57 | 39 |
| cap_cmim | 51 | 40 |

The level qvco adds the two coils and a copy of the first divider cell on the Q tank, so both tanks carry the same load. `oscillator.nodesets(prefix)` gives the two tail nodes at 1.0 V as a starting guess for a larger deck, and the benches use it. The operating point of a deck with kit cells and npn13G2 devices sometimes meets a NaN from the npn self-heating node in its first Newton step and then fails, so the benches retry a failed operating point with `.option noopiter`, then with gmin at 1e-10, before the run fails. In the benches' deck the first attempt converged in 24 of 24 cases (tt, ss and ff, eight band codes each) with and without the starting guess, in scratch runs of the final schematic.

The tail currents follow the band code as listed below, each from the 200 uA of bias_tail.

| Band codes | Tail current a core | Power of both cores at 2.5 V |
|---|---|---|
| 0 to 7 | 3.6 mA | 18.0 mW |
| 8 to 15 | 4.4 mA | 22.0 mW |
| 16 to 23 | 5.2 mA | 26.0 mW |
| 24 to 31 | 6.0 mA | 30.0 mW |

## 3. Benches

The three benches run the QVCO through `benches/oscillator.py`, which feeds the bias ports by hv pmos mirrors from vdd, the controls through kit buffers and vtune through 10 ohm onto 2 pF. The I tank drives a cml_div23 cell dividing by two and both tanks drive an iq_buffer whose outputs each carry a kit sg13g2_inv_4 and 40 fF. Each tank node has a further 15 fF of wire, and a 4 um hv nmos on each tank node gives the start kick.

The varactor bench drives tank I of qvco_core differentially at 3.775 GHz with the tails off and band code 0, and sweeps vtune from 0.3 to 2.2 V in AC analyses. It prints the differential capacitance change and ratio between 0.6 and 1.9 V, the lowest Q of the tank capacitance and the vtune at the C-V step of each slice (the peaks of -dC/dvtune).

The bands bench runs every band code in one transient each, with vtune held at 0.6, 0.8, 1.15, 1.35, 1.7 and 1.9 V. The window ends are the pump's window comparator thresholds, 0.6 and 1.9 V. The first level is read from 2.5 to 3.0 ns and each later one over the last 0.5 ns of a 0.9 ns plateau. The frequency of a window is taken over the largest even number of half cycles between zero crossings of the I tank, so 1.5 cycles are enough. Kv is the difference of the two levels 0.2 V around 0.7, 1.25 and 1.8 V. overlap_pct is the worst of (f_high of band k+1 minus f_low of band k) over the step between the two bands at 0.6 V, and reach_steps the worst tuning range in steps. lock_band is the band whose frequency at 1.25 V is nearest 3.7875 GHz.

The qvco bench reads the I/Q phase at both channel ends, 3.70 and 3.85 GHz, on the band that the band search leaves and at the vtune that puts that band on the target. The search keeps the band whose count at the preset (1.25 V) is nearest the target, so the bench first runs two probe bands (4 and 24) at 1.25, 0.95 and 1.55 V. The bank and the varactor add capacitance, so 1/f^2 is a part linear in the band code plus a part that follows vtune alone. The two probes give both parts, hence the frequency of every band at 1.25 V and the tuning curve of the chosen band. Each target is then run twice from the operating point, with the start kick on tank_ip and then on tank_in, for 16 ns. The run is repeated to 24 ns if the phase has not settled (below). The phase, frequency and device stress come from the last 1.5 ns, and sequence is the iq_buffer's output at the end. Peak Vce and Vbc are taken over all four device groups of both cores and all four cases, and sense_errors counts the cases whose sequence disagrees with the sign of the phase.

Every case starts from the operating point of its own deck, with the tank kicked. No DC current flows into the AC-coupled varactor gates and coupling nodes, so bias_a, bias_b and bias_k return to their operating-point values in steady oscillation as well, and an .ic on them would hold the values that the operating point already gives. A case has settled when the phase over the last three 1.5 ns windows leaves under 0.1 degree of an exponential decay still to come. At ss the phase decays with about 2 ns on band 15 at 1.25 V and with about 5 ns at 3.85 GHz. A slower drift remains, because the coupling slices' bias node (bias_k, 2 pF and the couple nodes behind 22.5 kohm) is pushed by about 50 mV when the oscillation starts and returns with a time constant of about 100 ns. In a 60 ns run of sample 7 at ss (band 15, 1.25 V, kick on tank_ip, with a 3.36 kohm upper base resistor before the final 3.12 kohm) the phase moved by a further 0.1 degree after 12 ns (87.49 to 87.39 degree) and still fell by 0.003 degree a nanosecond at the end. A diagnostic run of the same deck with ideal sources holding bias_a, bias_b, bias_k and base_bias at their operating point settled by 20 ns at 87.21 degree. The bench's error can therefore lie 0.1 to 0.3 degree under the fully settled one.

## 4. Results

The varactor bench gives the following figures (schematic). The slice steps move with vdd and with the threshold, by -0.14 to -0.21 V at ss and +0.16 to +0.23 V at ff, so the middle slice stays between 0.99 and 1.36 V. Each run takes about 5 s of CPU time. The signoff sim of the varactor bench with the final core (working tree on top of commit 1bac7b4) gave the same figures at all three corners.

| Figure | tt | ss | ff |
|---|---|---|---|
| delta_c_ff (0.6 to 1.9 V, differential) | 59.6 | 43.0 | 63.8 |
| c_ratio (tank, band 0) | 1.064 | 1.042 | 1.076 |
| q_min (tank without coil, tails off) | 37.2 | 35.8 | 39.7 |
| mid_v_a / mid_v_b / mid_v_c (V) | 1.56 / 1.16 / 0.77 | 1.42 / 0.99 / 0.56 | 1.72 / 1.36 / 1.00 |

The bands bench gives the following figures (schematic, nominal, working tree on top of commit 1bac7b4, the bench run outside signoff with the signoff header of each corner). The previous bench, with a 3.6 ns start and 1 ns windows after 0.75 ns of settling, read 3345, 3202 and 3495 MHz for f_low, 4318, 4143 and 4490 MHz for f_high and 158.5, 72.2 and 189.0% for the overlap at tt, ss and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_mhz (band 31 at 0.6 V) | 3347 | 3202 | 3496 |
| f_high_mhz (band 0 at 1.9 V) | 4318 | 4142 | 4489 |
| overlap_pct, worst pair | 158.9 | 73.7 | 190.8 |
| reach_steps, worst band | 2.64 | 1.77 | 3.07 |
| Kv at 0.7 V, min / max (MHz/V) | 18.3 / 64.1 | 24.8 / 64.8 | 15.3 / 30.6 |
| Kv at 1.25 V, min / max (MHz/V) | 46.2 / 105.4 | 38.2 / 101.9 | 63.7 / 151.6 |
| Kv at 1.8 V, min / max (MHz/V) | 31.4 / 83.7 | 13.0 / 52.6 | 56.8 / 139.7 |
| swing_min_v / swing_max_v (a side) | 0.38 / 0.50 | 0.28 / 0.36 | 0.41 / 0.58 |
| CPU time (load average about 6) | 8.9 min | 9.9 min | 11.0 min |

The range and overlap rows hold at every corner with wide margins. The window ends moved by at most 1.4 MHz against twice the settling time and window (bands 0, 15 and 31 at ss), against a margin of about 9 MHz in the worst pair at ss. The levels inside the window moved by up to 6 MHz, because the frequency still lags a vtune step by a few hundred picoseconds through the common node. The Kv of this bench is therefore a reading 0.4 ns after a step, not a settled gain. In those three bands at ss it differs from the reading after 0.8 ns by -10 to +11 MHz/V, at 0.7 and 1.8 V more than at 1.25 V. The loop and model benches measure their own Kv with the longer plateaus.

The qvco bench gives the following figures for mismatch sample 7, the worst sample of the last CI run at every corner (schematic, working tree on top of commit 1bac7b4, the bench run outside signoff with the signoff header of each corner and seed 7). Phases are those of the kick on tank_ip and on tank_in.

| Figure | tt | ss | ff |
|---|---|---|---|
| band / vtune at 3.70 GHz | 17 / 1.251 V | 11 / 1.032 V | 23 / 1.246 V |
| band / vtune at 3.85 GHz | 12 / 1.401 V | 7 / 1.499 V | 17 / 1.219 V |
| phase at 3.70 GHz (deg) | 88.48 / -91.52 | 87.38 / -92.63 | 88.44 / -91.55 |
| phase at 3.85 GHz (deg) | 87.79 / -92.20 | 86.72 / -93.23 | 88.13 / -91.87 |
| iq_error_deg | 2.21 | 3.28 | 1.87 |
| sense_errors | 0 | 0 | 0 |
| vce_peak_v | 1.553 | 1.518 | 1.552 |
| vbc_peak_v | 0.40 | 0.06 | 0.54 |
| swing_v (a side, least case) | 0.45 | 0.32 | 0.51 |
| f_miss_mhz | 10.5 | 5.1 | 12.3 |
| unsettled_deg | 0.004 | 0.045 | 0.002 |
| CPU time of the sample | 185 s | 252 s | 197 s |

The 3.85 GHz end at ss misses the specification's limit of 3 degree by 0.28 degree (Section 6, failure 12), so the iq_error row is not met. The sense read by iq_buffer agrees with the phase in every case. The peak Vce stays 47 mV under the 1.6 V vce_max at every corner for this sample. The nominal runs (no mismatch, same tree) read a peak Vce of 1.563, 1.524 and 1.559 V, a peak Vbc of 0.41, 0.06 and 0.55 V, no sense error, f_miss_mhz of 12.4, 2.6 and 12.9 and a CPU time of 190, 164 and 205 s at tt, ss and ff. At ss the nominal run picks band 12 at 1.49 V for 3.70 GHz where sample 7 picks band 11 at 1.03 V, because that target lies near the middle of two bands there. The signoff sim of the qvco bench at ss over its 10 samples (same tree) read iq_error_deg of 2.60, 1.92, 1.23, 0.56, 1.14, 1.06, 3.28, 2.20 and 1.32 for samples 1 to 8 and 10, no sense error and a peak Vce of 1.517 to 1.539 V, at 143 to 194 s of CPU time a sample. Sample 9 stopped on the operating point of probe band 4, and after the fix of Section 6, failure 15, it reads 0.63 degree. The previous bench, with band 15 at 1.25 V alone, read at most 2.04, 2.54 and 2.58 degree at tt, ss and ff over 10 samples (CI run of commit 8e599cb).

### Time step of the qvco bench

The step was halved on the worst case, sample 7 at ss, 3.85 GHz (band 7, vtune 1.492 V), kick on tank_ip, in scratch runs of the bench's own deck to 16 ns with the final core (schematic). The table gives the phase over the last 1.5 ns and the CPU time of each run.

| Step | Phase (deg) | Frequency (MHz) | CPU time |
|---|---|---|---|
| 5 ps | 86.784 | 3854.7 | 34.8 s |
| 2.5 ps | 86.794 | 3858.5 | 54.1 s |

Halving the step moved the phase by 0.010 degree, far under 0.1 degree, so the bench runs at 5 ps throughout. An earlier halving on band 15 at 1.25 V gave 0.007 degree. The frequency read at 5 ps is 0.1% lower, the trapezoidal rule's error at about 50 points a cycle, and f_mhz of this bench carries it.

### CPU time

The CPU times of the two benches are listed below. Each is the user and system time of ngspice and the bench script on one core. The machine was shared, and the CPU time of a run grows with the load, so the load average (8 cores) is given with each time.

| Run | Corner | Load | CPU time |
|---|---|---|---|
| One qvco case before the change (band 15, 1.25 V, 12 ns, nominal) | ss | 0.4 | 21.6 s |
| qvco bench before the change, sample 7 (two cases) | ss | 0.5 | 47 s |
| qvco bench, sample 7 (probes and four cases, one case run again to 24 ns) | ss | 6 | 252 s |
| qvco bench, sample 7 | tt / ff | 6 | 185 s / 197 s |
| bands bench before the change (previous record) | ss | idle | 11.3 min |
| bands bench | ss | 6 | 9.9 min |
| Bands 0, 15 and 31, old plateau timing (3.6 ns start, 0.8 ns settling, 1 ns window) | ss | 6 | 84.3 s |
| Bands 0, 15 and 31, new plateau timing (3.0 ns, 0.4 ns, 0.5 ns) | ss | 6 | 50.2 s |

Under the same load the new plateau timing takes 0.60 of the old, which puts the bands bench at ss near 6.8 min on an idle machine (an estimate from that ratio, not a run), above the 5 min that the architecture, Section 7, gives it. A qvco sample takes 3 to 4 CPU-minutes under load against the 1 minute aimed at, because the phase at the 3.85 GHz end settles with a 5 ns time constant at ss and the cases run 16 ns.

## 5. Tuning gain at the lock point

The band nearest 3.7875 GHz at 1.25 V is band 14 at tt (3779.6 MHz at 1.25 V), band 9 at ss and band 19 at ff. Its Kv is listed below (bands bench, schematic, from the runs behind the previous figures of Section 4, before the base-bias change and the shorter plateaus). At tt band 14 reaches 3787.5 MHz near 1.37 V. The lock bands of the present bench are the same (14, 9 and 19).

| Corner | Lock band | Kv at 0.7 V | Kv at 1.25 V | Kv at 1.8 V |
|---|---|---|---|---|
| tt | 14 | 50.8 MHz/V | 62.4 MHz/V | 46.0 MHz/V |
| ss | 9 | 54.1 MHz/V | 70.3 MHz/V | 27.3 MHz/V |
| ff | 19 | 26.4 MHz/V | 77.9 MHz/V | 69.1 MHz/V |

At tt the Kv at 0.7 and 1.8 V lies within 26% of that at 1.25 V, but at ss and ff it does not, because the slices follow vdd and the threshold. The architecture's target of 25% over 0.7 to 1.8 V is therefore not met. The top slice would need a gate above vdd to centre near 1.8 V. Across the bands Kv grows roughly with the cube of the frequency, from 45 MHz/V in band 31 to 100 MHz/V in band 0 at 1.25 V and tt, so every lock point has more gain than the 40 MHz/V the loop filter was first sized for.

## 6. Design failures

The following failures were met in the order given. Each was seen in simulation of the schematic in a scratch folder unless the bench is named.

1. The first cut failed its operating point at tt on the second point of a sweep (trouble with an npn13G2 instance). ngspice starts each later operating point from the previous transient's last state, and a Newton step from there met a NaN in the npn self-heating node. Every band now starts from its own operating point after alterparam and reset, and a failed operating point is retried with other options.
2. The first cut's accumulation-mode pmos slices with the well on the common node have a Q of 2 to 4 once an instance holds more than 10 um, because the kit puts a fixed bulk and gate resistance in every instance. With one instance a slice they halved the swing at low vtune. Inversion-mode nmos slices give a Q near 10 at the same size.
3. With a 2 nH coil and the first cut's 400 um tail device, the tail node held so much capacitance that the pair ran in class C. The swing reached 0.9 V a side, the collector-base junctions were forward biased by 0.8 V, the varactor gates crossed the inversion edge of the slices and the tuning reversed in band 0. The tail was narrowed to 72 um in 8 fingers and the coil went back to 1.4 nH.
4. At a fixed tail current the swing fell from 0.5 V in band 0 to 0.27 V in band 31, because the coil's parallel resistance rises with the square of the frequency and the closed bank adds loss. Two tail steps switched by band3 and band4 hold it between 0.4 and 0.52 V at tt.
5. A step of vtune through 1 kohm into the common node took 2 ns to settle within 1 MHz, which made the plateaus of the bands bench too long. The common-node resistor is 100 ohm and the bench feeds vtune through 10 ohm.
6. The bands bench at tt stopped on a 0.6 ns window that held two rising crossings in band 0, and at ss on a 0.9 ns window in band 27. The window is now 1 ns, three whole cycles down to 3.1 GHz.
7. The bank's LSB was 7% short of half of bit1, so steps alternated between 30 and 40 MHz and the worst overlap was 51% (bands bench, tt). The LSB was enlarged and bits 2 to 4 trimmed by 2%, which gives 158%.
8. With 340 fF of coupling to the tuning slices alone, one femtofarad of capacitance mismatch between the cores moved the I/Q phase by 1.6 degree, and the qvco bench read up to 3.1 degree over 10 samples at tt. The coupling follows the C-V slope of the tuning slices, so at 1.8 V it was about half as strong. The coupling capacitor went to 1 pF and a 72 um coupling slice was added, and the bench then read at most 1.2 degree at tt and 2.9 degree at ss.
9. At ss the base divider of 10 and 42.6 kohm sagged 0.2 V under 27 uA of base current (a current gain near 290 at 125 C), which put the tail node at 0.89 V. The divider is now 4 and 17 kohm.
10. At ss a mismatched sample took 10 ns to settle its I/Q phase, and at 8 ns one still read 0.9 degree more than its final error. The qvco bench then ran 12 ns, and the coupling slice was doubled to 144 um with 2 pF from the tail, which cut the error of that sample from 1.9 to 1.6 degree. The bench then read at most 2.5 degree at ss, but 2.0 degree at tt, where the earlier run had given 1.2 degree with the 72 um slice, 12% less tail current and the softer base divider. A likely cause, not separated by a run, is that a slice on the steepest point of its C-V turns its own threshold mismatch into capacitance mismatch. The worst sample (seed 7) reads 2.0 to 2.6 degree at the three corners, under the 3 degree limit with little margin.
11. The qvco bench read a peak Vce of 1.612 V at tt, 1.624 V at ss and 1.618 V at ff over 10 samples (CI run of commit 8e599cb), over the 1.6 V vce_max of npn13G2. The bases were biased 0.19 vdd under vdd, which put the tail node low enough for the collector peak to reach 1.6 V above it. The upper base resistor went from 4 to 3.36 kohm first, which gave 1.527 to 1.545 V on band 15 for sample 7 but 1.58 V at tt and ff on band 17, the first band of the 5.2 mA group, which the wider case set of the qvco bench reaches. At 3.12 kohm (0.155 vdd under vdd) those cases read 1.554 and 1.553 V. The collector-base junction then swings up to 0.56 V forward at ff, where it carries no current at -40 C, and the I/Q phase of those cases moved by under 0.05 degree.
12. With both channel ends in the qvco bench, sample 7 at ss reads 3.2 to 3.3 degree at 3.85 GHz (band 7, vtune 1.50 V), over the specification's limit of 3 degree, while 3.70 GHz and the old single case (band 15) stay near 2.5 degree. The core before the change of failure 11 read 3.25 degree in the same case, so that change did not cause it. Band 7 is the last band of the 3.6 mA group and has the smallest swing, 0.32 V a side at ss. In single-case runs (16 ns) a tail 11% stronger gave 2.94 degree and one 22% stronger 2.74 degree, but the latter raised the peak Vce at ss by 48 mV, and a coupling slice 1.5 times larger gave 3.22 degree at a frequency 78 MHz lower. The kit draws the npn13G2 area with a 10% deviation for every instance, which moves each device's junction capacitance, and this is a likely main source of the detuning between the cores, not yet separated by a run. The failure is open (Section 4).
13. The bands bench with a 2.4 ns start read band 31 at 0.6 V 13 MHz low at ss, because its swing had reached only 70% of its final value. The start is 3.0 ns, where the same reading lies within 1.4 MHz of a 3.6 ns start.
14. The probe bands of the qvco bench are read within 3 ns of the start and the cases at 16 ns, after the bias has drifted, so the cases run 5 to 12 MHz below the probes' prediction (12.3 MHz at ff for sample 7). The bench accepts a case within 20 MHz of its target, about two thirds of a band step, and prints the distance as f_miss_mhz.
15. In the signoff sim of the qvco bench at ss, sample 9 found no operating point for probe band 4 with any of the retry options (timestep too small at the initial time point), and the bench stopped. Bands 5 and 3 failed the same way, while the core with the earlier 4 kohm upper base resistor converged, so the base-bias change moved the deck onto a start that ngspice cannot solve. Of further options tried on that deck, source stepping and gmin stepping failed and a 1 Tohm shunt on every node (rshunt) converged, so it is the last retry of the benches. A probe band whose operating point still fails gives way to a neighbour (5 or 3 for band 4, 23 or 25 for band 24). The bench then ran sample 9 at ss (scratch run with the signoff header of that sample) to an iq_error_deg of 0.63 with no sense error and a peak Vce of 1.525 V, at 289 s of CPU time, much of it in the failed retries of the probe's operating point.

## 7. A faster qvco bench that is not in use

A faster qvco bench was built and is not in use. Every run took a 10 ps step,
each probe band started from a short run of its own operating point, the tails
and base_bias started from their steady values by .ic, and each case ran
until its phase had settled, checked every 0.8 ns. In the signoff runs at ss
and ff (schematic, working tree on top of commit 1b96bc6) a sample took 44 to
124 CPU-seconds, and halving the 10 ps step moved the phase by 0.038 degree.
It read iq_error 3.92 deg at ss sample 7 and 3.45 at sample 1, against 3.28 on
this bench, because the cases here end before bias_k, pushed up by the start
through its 2 pF, has leaked back (about 100 ns). In the CI run of commit
1c8d18c nine of the ten samples at tt stopped on "Timestep too small" at 1.7
to 4.5 ns in a start or probe run of band 4 or 24, with KLU and again without
it, so the bench was set back to this one. The cause at tt is not found.

## 8. Varactor bias across corners

The four-slice varactor below was built and measured, but circuits/qvco_core.spice keeps the three-slice core of Section 1. The four-slice core is kept on the branch varactor-four-slice. It is not yet in the design because it came too late to be judged with the loop and model benches, and a loop bench run at tt on it (schematic, working tree on top of commit 1b96bc6) read settle_error_ps 23.22 on band 12, over the 20 ps of lock_typical, which the three-slice core meets. A model bench run on it read bandwidth_mhz 1.818, 1.140 and 2.094 and phase_margin_deg 61.2, 60.2 and 57.2 at tt, ss and ff (schematic, same tree), against 0.684 MHz at ss and 0.592 MHz with 47.3 deg at ff on the three-slice core. Its plateau benches read Kv before the slice terminals settle (Section 8.1), so those model figures are not the settled gain either.

### 8.1 Design

The varactor of each core has four tuning slices, two hv pmos slices above two hv nmos slices, all with their channels on the common node. The nmos slices (c and d) take their gates from bias_var through a string of rppd to a diode-connected sg13_hv_nmos (w = 4 um, l = 1 um), so their C-V steps do not follow vdd. The bias block's current is a voltage over an rppd, so the string holds its voltages at every corner (1.755, 1.772 and 1.723 V on bias_var at tt, ss and ff with the bias block as the source). At a fixed 20 uA the diode moves by +26 mV at ss and -41 mV at ff, which offsets the -20 mV and +45 mV that the nmos steps move at a fixed gate bias. The pmos slices (a and b) take the common node on their gates, with source and drain AC-coupled to the tank and the well on vdd. Their step lies about 0.6 V under their source and drain bias, which is how the top of the window is reached with a bias below vdd. Slice a sits at vdd and slice b at vdd - 0.44 V on the vdd string, which the diode's mirror feeds with 20 uA. The coupling slice keeps its gate at bias_a (vdd - 50 mV) and its channel at bias_k (vdd - 0.99 V), as before.

The slices are listed below with the step of each in the small-signal C-V of the varactor bench at tt (schematic, working tree on top of commit 1b96bc6).

| Slice | Device | Coupling | Bias | Step at tt |
|---|---|---|---|---|
| a | sg13_hv_pmos 40 um | 1 pF | source and drain at vdd | 1.93 V |
| b | sg13_hv_pmos 21 um | 260 fF | source and drain at vdd - 0.44 V | 1.31 V |
| c | sg13_hv_nmos 27 um | 340 fF | gate at 1.75 V | 0.96 V |
| d | sg13_hv_nmos 30 um | 375 fF | gate at 1.21 V | 0.50 V |

The tank swing spreads each step over about 0.8 V of vtune, so the four steps fill the window from 0.6 to 1.9 V. Kv was read in a scratch deck, which runs the qvco level with the loads of the bands bench at vtune 0.6 to 1.9 V in 0.1 V steps. Each level starts from its own operating point and is read from 3.0 to 3.5 ns, and Kv is the difference of neighbouring levels. The bands bench instead steps vtune within one run, and the AC-coupled slice terminals (40 kohm, 0.3 to 1 pF) follow each step for tens of nanoseconds, so its Kv is not the settled gain.

### 8.2 Attempts

Each attempt below was run in the deck above on one band a corner that holds the channel (band 14 at tt, 8 at ss and 19 at ff, band 5 at ss and 15 at ff for the present core), schematic, nominal, with the bias ports fed as the benches feed them. The figures are Kv min and max over 0.6 to 1.9 V in MHz/V, with max/min in parentheses (working tree on top of commit 1b96bc6).

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 0 | present core, three nmos slices from a vdd string | 34 / 97 (2.85) | 5.3 / 97 (18.2) | 32 / 114 (3.56) |
| 1 | nmos slices c (36 um, 1.75 V) and d (40 um, 1.21 V) on a ground string, pmos slices a (48 um, vdd - 50 mV) and b (18 um, vdd - 0.42 V) | 67 / 99 (1.48) | 70 / 101 (1.44) | 53 / 92 (1.75) |
| 2 | sizes from a describing-function model fitted to attempts 0 and 1 (a 44, b 34 at vdd - 0.54 V, c 18, d 30 um) | 65 / 102 (1.56) | 62 / 106 (1.71) | 58 / 99 (1.70) |
| 3 | attempt 1 with b 28 um at vdd - 0.48 V | 75 / 106 (1.41) | 69 / 118 (1.70) | 63 / 101 (1.60) |
| 4 | attempt 3 with slice a on the tank itself, no coupling capacitor | 77 / 111 (1.45) | 79 / 120 (1.52) | 70 / 107 (1.54) |
| 5 | attempt 4 with every slice 0.75 times as large, so the mean Kv returns to that of the present core | 64 / 87 (1.37) | 65 / 92 (1.42) | 58 / 83 (1.43) |
| 6 | attempt 5 with slice a coupled through 500 fF and biased at vdd, 40 um | - | 61 / 91 (1.48) | 46 / 81 (1.78) |
| 7 | attempt 6 with 1 pF on slice a and b at vdd - 0.44 V (the design) | 61 / 91 (1.48) | 59 / 91 (1.55) | 51 / 85 (1.67) |

Attempt 5 was the flattest but has no gate_a node, which the loop bench reads and starts by name, so the design keeps slice a AC-coupled (attempts 6 and 7). The qvco bench for mismatch sample 7 at ss, run outside signoff with the signoff header of that sample, read an iq_error_deg of 2.34 degree and a peak Vce of 1.499 V on attempt 4, 2.55 degree and 1.501 V on attempt 5 and 0.71 degree and 1.493 V on attempt 7, against 3.28 degree and 1.518 V for the present core.

### 8.3 Results

The bands and qvco benches give the following figures for the design (signoff sim of each bench with the project's configuration, schematic, working tree on top of commit 1b96bc6, at ss and ff; tt through the same bands bench in a private copy of the configuration that differs only in the path of the core's netlist, with the same netlist). The bench's Kv is its own three-point reading over the bands that hold 3.70 to 3.85 GHz, and the Kv deck's figure is max/min over 0.6 to 1.9 V on the bands named.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_mhz | 3314 | 3162 | 3470 |
| f_high_mhz | 4248 | 4081 | 4404 |
| overlap_pct, worst pair | 163.9 | 144.5 | 147.8 |
| reach_steps, worst band | 2.79 | 2.49 | 2.51 |
| bands holding 3.70 to 3.85 GHz | 9 to 16 | 4 to 11 | 15 to 22 |
| bands bench, Kv min / max in those bands (MHz/V) | 39.0 / 104.4 | 31.7 / 115.1 | 43.5 / 104.4 |
| bands bench, max/min of the three points, worst band | 2.61 | 3.01 | 2.07 |
| Kv deck, max/min | 1.48 (band 14) | 1.69, 1.55, 1.64 (bands 4, 8, 11) | 1.67 (band 19) |
| bands bench CPU time (cpu_s) | 341 s | 323 s | 368 s |

The range and overlap rows hold with wider margins than before (overlap 72 to 74% at ss before). In the Kv deck every band measured stays within a factor 1.7. The bands bench reads the low end at about half and the top at about 1.1 to 1.3 times the Kv deck on the same band (ss, band 8: 31.7, 83.7 and 83.3 MHz/V against 63, 72 and 74 MHz/V), so its three points spread by up to 3.0. The difference is the reading time of the bench's plateaus, 0.4 to 0.9 ns after each step, against the 20 to 44 ns in which the AC-coupled slice terminals follow a step of vtune. The loop moves vtune far more slowly, so the Kv deck is the nearer figure for the loop, but the model bench reads its Kv in plateaus as the bands bench does.

The qvco bench at ss over its 10 samples (signoff sim, schematic, same tree) read iq_error_deg of 1.41, 3.07, 1.79, 2.45, 2.25, 1.62, 0.71, 0.88, 1.63 and 1.04 for samples 1 to 10, no sense error, and a peak Vce of 1.493 to 1.520 V, at 59 to 421 s of CPU time a sample (20.8 CPU-minutes in all). Sample 2 misses the specification's limit of 3 degree at 3.85 GHz (band 4, vtune 0.89 V, 93.07 and -87.01 degree), so the iq_error row stays unmet, with its worst figure down from 3.28 degree (sample 7) to 3.07 degree. The varactor bench gives the following small-signal figures (signoff sim, schematic, same tree).

| Figure | tt | ss | ff |
|---|---|---|---|
| delta_c_ff (0.6 to 1.9 V, differential) | 56.6 | 66.5 | 41.9 |
| c_ratio (tank, band 0) | 1.059 | 1.064 | 1.047 |
| q_min (tank without coil, tails off) | 32.6 | 32.5 | 33.9 |
| steps | 4 | 3 | 4 |
| mid_v_1 to mid_v_4 (V) | 1.93 / 1.31 / 0.96 / 0.50 | 1.85 / 1.06 / 0.54 | 2.05 / 1.50 / 0.88 / 0.47 |
| CPU time (user, with signoff) | 6 s | 20 s | 11 s |

### 8.4 Design failures

1. The first Kv sweeps stepped vtune through 0.1 V plateaus in one run, as the bands bench does, and read the slices 0.1 to 0.2 V higher at the end of the sweep than the small-signal C-V. Each vtune step pushes the AC-coupled slice terminals, which return through 40 kohm with a time constant of about 20 ns. The Kv deck now starts every level from its own operating point.
2. The slice d capacitors were first named XCdp and XCdn, which the base drive capacitors of the cell already use, and ngspice stopped with "device already exists". They are XCgp and XCgn.
3. The benches feed bias_var from a fixed 20 uA, while the bias block's current follows the rppd corner. In the benches the string's drops are therefore 11% larger at ss and 10% smaller at ff, which moves the nmos steps by about +0.1 V at ss and -0.1 V at ff, and the step of pmos slice b by about 0.06 V the other way. The Kv figures of the benches include that shift, which the synthesizer does not have. Not changed, because the feeds are part of the shared oscillator deck.
4. With slice a on the tank (attempt 5), the loop bench would have stopped on its start values, which it writes by node name and which include gate_ap and gate_an. Slice a is coupled through 1 pF, which costs about 0.2 in max/min at ff against attempt 5.
5. At ss the steps of slices b and c lie 0.1 V apart in the benches and merge into one peak of the small-signal C-V, so the varactor bench stopped on "3 slice steps, 4 expected". The bench now prints each separate step (mid_v_1 and down) and their count (steps), and fails when it finds none or more than four.
