# QVCO design notes

## 1. Design

The QVCO is two npn13G2 LC oscillators coupled at the second harmonic, as in A new robust capacitively coupled second harmonic quadrature LC oscillator, Section 3. Each core is a cross-coupled pair of four single-emitter devices a side, with the bases AC-coupled through 100 fF and biased 0.19 vdd under vdd by a stiff rppd divider, so the collectors can swing above the bases. The tank is a centre-tapped 1.4 nH coil (a pi model with Q = 10 at 3.775 GHz) in parallel with a fixed 620 fF cap_cmim, a 5-bit switched bank and the varactor. The tail of each core is a narrow sg13_hv nmos mirror of bias_tail, kept light so the emitter node carries a strong second harmonic.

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

The bands bench runs every band code in one transient each, with vtune held at 0.6, 0.8, 1.15, 1.35, 1.7 and 1.9 V. The window ends are the pump's window comparator thresholds, 0.6 and 1.9 V. The first level is read from 2.6 to 3.6 ns and each later one over the last 1 ns of a 1.75 ns plateau, and Kv is the difference of the two levels 0.2 V around 0.7, 1.25 and 1.8 V. overlap_pct is the worst of (f_high of band k+1 minus f_low of band k) over the step between the two bands at 0.6 V, and reach_steps the worst tuning range in steps. lock_band is the band whose frequency at 1.25 V is nearest 3.7875 GHz.

The qvco bench runs band 15 at 1.25 V twice, with the start kick on tank_ip and then on tank_in, for 12 ns each. The step is at most 5 ps (about 55 points a cycle) over the whole run, which the step-halving runs below justify. The I-to-Q phase, the frequency and the device stress come from the last 1.5 ns, and sequence is the iq_buffer's output at the end. Peak Vce and Vbc are taken over all four device groups of both cores.

## 4. Results

The varactor bench gives the following figures (schematic). The slice steps move with vdd and with the threshold, by -0.14 to -0.21 V at ss and +0.16 to +0.23 V at ff, so the middle slice stays between 0.99 and 1.36 V. Each run takes about 5 s of CPU time.

| Figure | tt | ss | ff |
|---|---|---|---|
| delta_c_ff (0.6 to 1.9 V, differential) | 59.6 | 43.0 | 63.8 |
| c_ratio (tank, band 0) | 1.064 | 1.042 | 1.076 |
| q_min (tank without coil, tails off) | 37.2 | 35.8 | 39.7 |
| mid_v_a / mid_v_b / mid_v_c (V) | 1.56 / 1.16 / 0.77 | 1.42 / 0.99 / 0.56 | 1.72 / 1.36 / 1.00 |

The bands bench gives the following figures (schematic). The tt column is the bench run through signoff with plateau windows of 0.9 ns (16.8 min of CPU time). The ss column is the signoff sim of the bands bench at ss, with the 1 ns windows of the final bench (11.3 min of CPU time, all 32 bands in one ngspice process). The ff column comes from the same code run outside signoff in four-band groups with the signoff header of that corner and the 1 ns windows.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_mhz (band 31 at 0.6 V) | 3345 | 3202 | 3495 |
| f_high_mhz (band 0 at 1.9 V) | 4318 | 4143 | 4490 |
| overlap_pct, worst pair | 158.5 | 72.2 | 189.0 |
| reach_steps, worst band | 2.72 | 1.78 | 3.07 |
| Kv at 0.7 V, min / max (MHz/V) | 24.3 / 72.5 | 23.5 / 72.4 | 15.5 / 36.2 |
| Kv at 1.25 V, min / max (MHz/V) | 45.3 / 100.2 | 34.5 / 95.1 | 60.0 / 140.4 |
| Kv at 1.8 V, min / max (MHz/V) | 26.6 / 68.7 | 8.9 / 35.2 | 53.5 / 123.9 |
| swing_min_v / swing_max_v (a side) | 0.40 / 0.52 | 0.30 / 0.37 | 0.43 / 0.59 |

The qvco bench gives the following figures over its 10 mismatch samples (schematic, CI run of commit 8e599cb, at the 5 ps step). Sample 7 holds the worst error at every corner. The time a sample is the wall time of its two ngspice runs on a loaded machine.

| Figure | tt | ss | ff |
|---|---|---|---|
| iq_error_deg, worst sample | 2.04 | 2.54 | 2.58 |
| phase_plus_deg | 87.96 to 91.10 | 87.46 to 91.53 | 87.42 to 91.36 |
| phase_minus_deg | -92.04 to -88.90 | -92.54 to -88.47 | -92.57 to -88.64 |
| sequence_plus / sequence_minus | 1 / 0 | 1 / 0 | 1 / 0 |
| vce_peak_v | 1.594 to 1.612 | 1.599 to 1.624 | 1.604 to 1.618 |
| vbc_peak_v | 0.20 to 0.24 | -0.10 to -0.08 | 0.31 to 0.37 |
| f_mhz (band 15, 1.25 V) | 3748 to 3757 | 3594 to 3604 | 3903 to 3910 |
| swing_v (a side) | 0.42 to 0.45 | 0.32 to 0.33 | 0.47 to 0.50 |
| time a sample | 50 to 68 s | 43 to 50 s | 61 to 86 s |

The peak Vce of the core devices reaches 1.624 V, just over the 1.6 V that the npn13G2 model states as vce_max. The bases are driven and the collector-base junction stays under 0.4 V forward, so the devices run near their BVceo and not in saturation. The swing at ss is below the 0.35 V at which the divider bench drives cml_div23.

### Time step of the qvco bench

The step was chosen by halving it on the worst mismatch sample (seed 7) at ss, kick sense plus, in scratch runs of the bench's own deck (schematic). The table gives the phase read over the last 1.5 ns and the CPU time of each run.

| Step to 10.5 ns | Step in the window | Phase (deg) | CPU time |
|---|---|---|---|
| 5 ps | 1.25 ps | 87.4643 | 57.6 s |
| 5 ps | 2.5 ps | 87.4639 | 42.3 s |
| 5 ps | 5 ps | 87.4630 | 31.8 s |
| 2.5 ps | 2.5 ps | 87.4700 | 61.9 s |

Halving the step in the window moved the phase by at most 0.0013 degree, and halving it over the whole run by 0.007 degree, both far under 0.1 degree. The bench therefore runs at 5 ps throughout with no forced time points. The final bench read 87.4630 and -92.5425 degrees for the two senses of that sample, at 27 s of CPU time a run. The frequency read at 5 ps is about 0.1% lower than at 1.25 ps, which is the trapezoidal rule's frequency error at 55 points a cycle, so f_mhz of this bench carries that error.

## 5. Tuning gain at the lock point

The band nearest 3.7875 GHz at 1.25 V is band 14 at tt (3779.6 MHz at 1.25 V), band 9 at ss and band 19 at ff. Its Kv is listed below (bands bench, schematic). At tt band 14 reaches 3787.5 MHz near 1.37 V.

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
10. At ss a mismatched sample took 10 ns to settle its I/Q phase, and at 8 ns one still read 0.9 degree more than its final error. The qvco bench now runs 12 ns, and the coupling slice was doubled to 144 um with 2 pF from the tail, which cut the error of that sample from 1.9 to 1.6 degree. The bench then read at most 2.5 degree at ss, but 2.0 degree at tt, where the earlier run had given 1.2 degree with the 72 um slice, 12% less tail current and the softer base divider. A likely cause, not separated by a run, is that a slice on the steepest point of its C-V turns its own threshold mismatch into capacitance mismatch. The worst sample (seed 7) reads 2.0 to 2.6 degree at the three corners, under the 3 degree limit with little margin.
