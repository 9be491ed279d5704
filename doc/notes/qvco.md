# QVCO design notes

## 1. Design

The QVCO is two npn13G2 LC oscillators coupled at the second harmonic, as in A new robust capacitively coupled second harmonic quadrature LC oscillator, Section 3. Each core is a cross-coupled pair of four single-emitter devices a side, with the bases AC-coupled through 100 fF and biased 0.155 vdd under vdd by a stiff rppd divider, so the collectors can swing above the bases. The base bias sets the tail node and so the peak Vce of the pair, which is held under the 1.6 V vce_max that the npn13G2 model states (Section 7, failure 11). The tank is a centre-tapped 1.4 nH coil (a pi model with Q = 10 at 3.775 GHz) in parallel with a fixed 620 fF cap_cmim, a 5-bit switched bank and the varactor. The tail of each core is a narrow sg13_hv nmos mirror of bias_tail, kept light so the emitter node carries a strong second harmonic.

The varactor of each core has four tuning slices, two sg13_hv pmos slices (a and b) above two sg13_hv nmos slices (c and d), all with their channels or gates on the common node, which rppd feeds from vtune. Slice a sits on the tank itself, with source and drain on the tank and its well on vdd, so its step lies one pmos threshold under vdd. Slice b has its source and drain AC-coupled to the tank and biased at vdd - 0.44 V. The nmos slices have their gates AC-coupled to the tank and biased from bias_var through an rppd string to a diode-connected sg13_hv nmos, at 1.75 V for slice c and 1.21 V for slice d. The bias block's current is a voltage over an rppd, so the string holds these voltages at every corner, and the diode moves by +29 mV at ss and -41 mV at ff, which offsets the drift of the nmos steps at a fixed gate bias. The pmos steps follow vdd, as their bias does. The tank swing spreads each step over about 0.8 V of vtune, so the four steps (near 1.92, 1.33, 0.95 and 0.49 V at tt in the small-signal C-V) fill the window from 0.6 to 1.9 V. The sizes are those of the netlist, and Section 9 gives how they were found.

Each AC-coupled terminal returns to its bias through 3.1 to 3.6 kohm, so after a vtune step it recovers with a time constant of about 1.3 ns. Every bias node of the strings carries 10 pF, which holds the charge that a vtune step moves through the slices to under 3% of the step. The loss of the lower resistors is part of the q_min of the varactor bench (Section 4).

Each tail drives the other core's varactor common node through 1 pF, as the architecture sets. The parametric coupling of the tuning slices follows their C-V slope, so it fades where vtune leaves the slices' steps. Each core therefore has a fifth, coupling slice (72 um a side) with its gate on the tank and its channel at bias_k (vdd - 0.94 V), on the steepest point of its C-V, which takes the other core's tail through 2 pF. Its capacitance does not move with vtune. A pmos source follower with its well on its source drives bias_k from the vdd string, and each couple node returns to bias_k through 350 ohm. When the oscillation starts, the tails' DC level rises by about 0.1 V and pushes the couple nodes through the 2 pF, and the follower takes that charge back within a few nanoseconds.

The bank bits are cap_cmim pairs across the tank with an odd-fingered sg13_hv nmos switch between them, so both plates see the same junction. Open, the plates sit at vdd through 100 kohm and every junction is reverse biased. The LSB is drawn 7% over binary, because it carries a larger share of fixed parasitic capacitance. Band code 0 is the highest frequency. The coil's Q falls with frequency, so band3 and band4 each switch a further tail mirror (0.8 and 1.6 mA).

The control inputs are 1.2 V CMOS. Each band bit pulls an rppd load to vss through one sg13_hv nmos (the inverse of the bit at 2.5 V, which biases the bank plates) and an hv inverter drives the switch gates of both cores. Enable low grounds the tail gate and stops both cores. At enable, 200 uA alone would slew the tail gates of both cores for about 5 ns, so an hv inverter of the disable line drives a 300 fF cap_cmim onto the tail gate and its rising edge pushes in most of that charge. The tail gate then settles through 1 kohm. The varactor strings and the bias_k follower stay on in standby, so their nodes need not settle again at wake.

## 2. Ports and devices

The ports of qvco_core and qvco are those of the architecture's block table. The table below gives the device instances of qvco_core, which the closed-loop run evaluates at every time point.

| Device | qvco_core | Three-slice core |
|---|---|---|
| sg13_hv_nmos and sg13_hv_pmos | 66 | 56 |
| npn13G2 | 16 | 16 |
| rppd | 53 | 57 |
| cap_cmim | 51 | 51 |

The level qvco adds the two coils and a copy of the first divider cell on the Q tank, so both tanks carry the same load. `oscillator.nodesets(prefix)` gives the two tail nodes at 1.0 V as a starting guess for a larger deck, and the benches use it. The operating point of a deck with kit cells and npn13G2 devices sometimes meets a NaN from the npn self-heating node in its first Newton step and then fails (Section 7, failure 20). The benches' first retry puts a 1 Tohm shunt on every node, which converges most such decks in the time of a plain operating point. The same deck with the kit's mismatch libraries swapped for the nominal ones has converged in every case run so far, so the second retry takes that deck's operating point and gives it to every net by .nodeset, after which the mismatched operating point converges. From that guess ngspice's dynamic gmin stepping fails slowly, so this retry sets spice3 gmin steps, which fail at once and leave the source steps to converge, and a third retry gives the same guess with the default steps (Section 11). The options `noopiter` and gmin at 1e-10 follow. The shunt and the larger gmin change the circuit, so every retry that converges prints a line that names its deck, and the qvco bench prints the number of decks that took the shunt as rshunt_decks.

The tail currents follow the band code as listed below, each from the 200 uA of bias_tail. The varactor strings and the bias_k follower add 0.54 mA from vdd (1.35 mW at 2.5 V) in every band.

| Band codes | Tail current a core | Power of both cores at 2.5 V |
|---|---|---|
| 0 to 7 | 3.6 mA | 18.0 mW |
| 8 to 15 | 4.4 mA | 22.0 mW |
| 16 to 23 | 5.2 mA | 26.0 mW |
| 24 to 31 | 6.0 mA | 30.0 mW |

## 3. Benches

The benches run the QVCO through `benches/oscillator.py`, which feeds the bias ports by hv pmos mirrors from vdd, the controls through kit buffers and vtune through 10 ohm onto 2 pF. bias_var is fed as the bias block feeds it, 1.06 V over a kit rppd (20 uA at tt, 17.7 uA at ss and 22.3 uA at ff), because the varactor string turns it into voltages over rppd. The other bias ports take fixed currents. The I tank drives a cml_div23 cell dividing by two and both tanks drive an iq_buffer whose outputs each carry a kit sg13g2_inv_4 and 40 fF. Each tank node has a further 15 fF of wire, and a 4 um hv nmos on each tank node gives the start kick.

`oscillator.settled(corner, band, levels, folder)` gives the frequency of one band at each vtune level, every level started from its own operating point by alterparam and reset in one ngspice process. Each level is read from 6 to 7 ns, after the bias nodes have settled from the start. A level whose operating point fails runs again alone with the retries of Section 2. The model, standby and loop benches read the settled Kv through it, and `doc/plot_tuning.py` runs it over the bands that hold the channel.

The varactor bench drives tank I of qvco_core differentially at 3.775 GHz with the tails off and band code 0, and sweeps vtune from 0.3 to 2.2 V in AC analyses. It prints the differential capacitance change and ratio between 0.6 and 1.9 V, the lowest Q of the tank capacitance and the vtune at the C-V step of each slice (the peaks of -dC/dvtune).

The bands bench runs every band code in one transient each, with vtune at the two window ends, the pump's window comparator thresholds of 0.6 and 1.9 V. The first level is read from 2.5 to 3.0 ns and the second from 3.4 to 3.9 ns. The frequency of a window is taken over the largest even number of half cycles between zero crossings of the I tank, so 1.5 cycles are enough. overlap_pct is the worst of (f_high of band k+1 minus f_low of band k) over the step between the two bands at 0.6 V, and reach_steps the worst tuning range in steps. The reading at 1.9 V comes 0.4 ns after the step, while the AC-coupled terminals still follow it, so it lies below the settled frequency and the overlap reads low.

The qvco bench reads the I/Q phase at both channel ends, 3.70 and 3.85 GHz, on the band that the band search leaves and at the vtune that puts that band on the target. The search keeps the band whose count at the preset (1.25 V) is nearest the target, so the bench first runs two probe bands (4 and 24) at 1.25, 0.95 and 1.55 V. The bank and the varactor add capacitance, so 1/f^2 is a part linear in the band code plus a part that follows vtune alone. The two probes give both parts, hence the frequency of every band at 1.25 V and the tuning curve of the chosen band. Each target is then run twice from the operating point, with the start kick on tank_ip and then on tank_in. Each case is one transient in ngspice's pipe mode, paused at 9 ns and then after every further 1.5 ns until its phase has settled, at most to 20 ns. The frequency and device stress come from the last 1.5 ns before the pause at which the case ends, and sequence is the iq_buffer's output there. The I/Q phase of the row, iq_error_deg, is read over the same 1.5 ns at the LO outputs, between lo_ip - lo_in and lo_qp - lo_qn, at rising and at falling zero crossings, and is the worst over both directions and the four cases. The tank phase (tank_ip - tank_in against tank_qp - tank_qn) decides when a case has settled and prints as tank_iq_error_deg. stop_ns prints the latest end over the four cases. Where the first case of a channel end runs more than 20 MHz from its target, vtune moves once by the miss over the probes' tuning slope and the case runs again (Section 7, failure 22). Peak Vce and Vbc are taken over all four device groups of both cores and all four cases, and sense_errors counts the cases whose sequence disagrees with the sign of the LO phase at rising crossings.

Every case starts from the operating point of its own deck, with the tank kicked. A case has settled when the phase over the last three 1.5 ns windows leaves under 0.1 degree of an exponential decay still to come, and unsettled_deg prints the largest such rest. The probes and cases use ngspice's KLU solver, which gives the phase, frequency and peak Vce of the SPARSE solver to six digits in 13% less time (sample 1 at tt, 3.70 GHz, kick on tank_ip, 18.3 against 21.1 CPU-s for 12 ns). The nominal retry of Section 2 keeps KLU and leaves the nets that a source holds out of its guess, because KLU stops on a .nodeset of gap_sense, which has no diagonal element in its matrix. The probes and the settled levels save the four tank nets alone. At ss the phase decays with a time constant of about 3.5 ns from the start (sample 2, 3.70 GHz, 87.79 degree at 4.5 ns, 87.94 at 12 ns and 87.96 at 15 ns in the first run of Section 4, whose cases ran 16 ns).

## 4. Results

The varactor bench gives the following small-signal figures (signoff sim of the bench, schematic, commit 2cc0864). The three-slice core read a q_min of 37.2, 35.8 and 39.7 at tt, ss and ff. The loss of the 72 um coupling slice on the tank and of the 3 kohm returns brings it down to 22 to 34, which lowers the tank Q with the coil from 7.9 to between 6.9 and 7.7.

| Figure | tt | ss | ff |
|---|---|---|---|
| delta_c_ff (0.6 to 1.9 V, differential) | 57.3 | 65.6 | 42.1 |
| c_ratio (tank, band 0) | 1.062 | 1.068 | 1.047 |
| q_min (tank without coil, tails off) | 27.9 | 33.5 | 22.4 |
| steps | 4 | 4 | 4 |
| mid_v_1 to mid_v_4 (V) | 1.92 / 1.33 / 0.95 / 0.49 | 1.85 / 1.26 / 0.94 / 0.49 | 2.05 / 1.46 / 0.97 / 0.51 |

The bands bench gives the following figures (signoff sim of the bench, schematic, working tree on top of commit c3f9856 holding the core of commit 2cc0864). The swing is read 2.5 to 3.9 ns after the start, while it still grows, so it lies under the qvco bench's swing of the same band.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_low_mhz (band 31 at 0.6 V) | 3357 | 3219 | 3497 |
| f_high_mhz (band 0 at 1.9 V) | 4318 | 4179 | 4424 |
| overlap_pct, worst pair | 138.6 | 76.8 | 109.3 |
| reach_steps, worst band | 2.33 | 1.82 | 2.15 |
| bands holding 3.70 to 3.85 GHz | 11 to 18 | 7 to 13 | 16 to 24 |
| swing_min_v / swing_max_v (a side) | 0.27 / 0.40 | 0.20 / 0.28 | 0.29 / 0.46 |
| CPU time (cpu_s, two or three runs at once) | 331 s | 365 s | 329 s |

The range and overlap rows hold at every corner. At ss a band tunes 1.82 steps at the least, so a target half a step from the preset can lie outside the window of the nearest band, and the window rule then steps to the neighbour. The qvco bench does the same (sample 9 at ss, 3.70 GHz, band 12 in place of 13).

The qvco bench on the drawn core's extraction, with the phase read at the LO outputs, gives the figures below over its 10 samples (signoff sim at each corner, working tree on top of commit 95e8a75). The row misses at every corner, because the two iq_buffer paths differ in delay and duty cycle under mismatch (iq_buffer notes, Section 4, failure 21), and signoff/pending lists it. The tables and figures after this one were read at the tanks, before the bench moved to the LO outputs. The step was not halved again at the LO outputs.

| Figure | tt | ss | ff |
|---|---|---|---|
| iq_error_deg at the LO outputs, worst (sample) | 5.738 (8) | 15.77 (8) | 4.616 (8) |
| samples over 3 degrees | 3 | 6 | 3 |
| tank_iq_error_deg, worst (sample) | 1.021 (3) | 2.017 (3) | 1.020 (8) |
| sense_errors | 0 | 0 | 0 |
| CPU time of the ten samples (sum of cpu_s) | 19.8 min | 22.6 min | 35.0 min |

The qvco bench at ss over its 10 samples gives the following figures (signoff sim, schematic, samples 1 to 8 and 10 on the working tree on top of commit c3f9856 holding the core, retries and cases of commit 98e2419, sample 9 run again outside signoff with its signoff header after the band step of the pick). Both channel ends fall on band 13 and band 8 in every sample but sample 9.

| Figure | Least | Greatest | Sample of the greatest |
|---|---|---|---|
| iq_error_deg | 0.06 | 1.49 | 6 |
| sense_errors | 0 | 0 | - |
| vce_peak_v | 1.515 | 1.539 | 9 |
| vbc_peak_v | 0.060 | 0.081 | 1 |
| swing_v (a side, least case) | 0.317 | 0.331 | 9 |
| f_miss_mhz | 9.4 | 12.8 | 6 |
| unsettled_deg | 0.001 | 0.070 | 5 |
| CPU time of the sample | 107 s | 420 s | 3 |

The iq_error row, missed at ss by the three-slice core (3.28 degree, sample 7), holds with 1.5 degree of margin, and the peak Vce stays 61 mV under the 1.6 V vce_max. The samples that took 335 to 420 s spent most of it in operating points that failed before a retry converged (Section 7, failure 20). The ten samples took 35.2 CPU-minutes in all, against the 13 minutes that the architecture, Section 7, aims at. Mismatch samples are not the same devices as with the three-slice core, because every added instance moves the draws of the later ones.

The qvco bench at tt gives the following figures over its 10 samples (signoff sim, schematic, commit 2cc0864 for samples 1 to 5 and 7 to 9; samples 6 and 10 stopped on a retry that wrote into a folder not yet made, fixed in the next commit, and were run again outside signoff with their signoff headers). The channel ends fall on band 17 or 18 and band 12. iq_error_deg reads 0.04 to 1.32 degree (sample 7), sense_errors 0, vce_peak_v 1.525 to 1.541 V, unsettled_deg at most 0.04 degree and f_miss_mhz 15.5 to 17.8 MHz, against the bench's own limit of 20 MHz. A sample took 133 to 184 s of CPU time, 26.1 CPU-minutes in all. The qvco bench was not run at ff on this core.

The paused cases of Section 3 give the figures below over the ten samples of each corner (signoff sim, schematic, one corner at a time with three samples at once). The ss and ff runs are commit e05654b and the tt run is commit 89e229a, which holds the same bench. CPU time is the sum of cpu_s over the samples, and the last row gives the user and system time of the whole command by /usr/bin/time.

| Figure | tt | ss | ff |
|---|---|---|---|
| iq_error_deg, worst (sample) | 1.304 (7) | 1.529 (6) | 1.092 (7) |
| sense_errors | 0 | 0 | 0 |
| vce_peak_v, worst | 1.541 | 1.536 | 1.536 |
| unsettled_deg, worst | 0.093 | 0.084 | 0.086 |
| stop_ns, latest | 10.5 | 10.5 | 12 |
| f_miss_mhz, worst | 16.9 | 10.9 | 19.95 |
| channel ends moved by tuning_slope | 0 | 0 | 3 samples (3.85 GHz) |
| cpu_s of a sample | 80 to 92 | 73 to 226 | 95 to 234 |
| CPU time, sum of cpu_s | 843 s (14.0 min) | 1001 s (16.7 min) | 1267 s (21.1 min) |
| CPU time, whole command | 845 s | 1004 s | 1270 s |

At tt the two samples that needed a retry took 89 and 92 s, the others 80 to 87 s. Seven samples at ss took 73 to 85 s, and at ff the samples that needed neither the nominal retry nor a move of vtune took 95 to 122 s. The rest at ss lost their time to failed operating points, most of it to the nominal retry, whose .nodeset operating point takes about 11 s where a plain one takes 2 s (ss sample 3 needed it in all six decks, 226 s). At tt the bench takes 29% less CPU time than before the change on the same machine with a similar load (commit 1331336, 1195 s for the command, 102 to 173 s a sample), and its worst iq_error_deg, 1.304 against 1.318 degree on the same sample, moved by 0.014 degree. With the nominal retry ahead of the shunt (commit 1c457ca) the tt run took 886 s, two samples 113 and 128 s. The ss run takes less than half the 35.2 CPU-minutes of the earlier ss run above, which ran on an older core and a busier machine. The architecture's 13 CPU-minutes a corner is missed by 1.0 minute at tt, 3.7 at ss and 8.1 at ff. At ff the 3.85 GHz cases of seven samples ran 19 to 20 MHz below the target, just inside the bench's 20 MHz, and three samples ran one case again after the move of vtune (failure 22), so the probes' early reading still costs a case there.

### Time step of the qvco bench

The step was halved on the worst case at ss, sample 6 at 3.70 GHz (band 13, vtune 1.445 V), kick on tank_ip, 20 ns, in a run of the bench's own deck outside signoff with that sample's signoff header (schematic, core of commit 2cc0864). The table gives the phase over the last 1.5 ns.

| Step | Phase (deg) | Frequency (MHz) | CPU time |
|---|---|---|---|
| 5 ps | 91.4856 | 3696.4 | part of the sample's 394 s |
| 2.5 ps | 91.4855 | 3699.8 | 61 s |

Halving the step moved the phase by 0.0001 degree, far under 0.1 degree, so the bench keeps 5 ps throughout. The frequency read at 5 ps is 0.09% lower, the trapezoidal rule's error at about 50 points a cycle, and f_mhz of this bench carries it.

## 5. Tuning gain at the lock point

The settled Kv is read by `doc/plot_tuning.py`, which runs `oscillator.settled` at vtune 0.6 to 1.9 V in 0.1 V steps on the highest, a middle and the lowest band that hold a channel frequency at the corner, and takes the difference of neighbouring levels. Every level starts from its own operating point and is read from 6 to 7 ns. The table gives the range over the whole window and over the pairs whose mean frequency lies inside the channel (schematic, nominal, the bench's deck with the signoff header of each corner, commit 2cc0864). The plots doc/plots/tuning_tt.png, tuning_ss.png and tuning_ff.png come from the same runs.

| Corner | Bands run | Kv over 0.6 to 1.9 V (MHz/V) | Kv inside the channel (MHz/V) | CPU time |
|---|---|---|---|---|
| tt | 11, 14, 18 | 60.5 to 98.9 | 66.2 to 95.1 | 585 s |
| ss | 7, 10, 13 | 55.6 to 105.0 | 64.5 to 93.3 | 594 s |
| ff | 16, 20, 24 | 54.5 to 94.3 | 56.8 to 90.0 | 795 s |

Over the three corners the settled Kv spans 54.5 to 105.0 MHz/V, a factor of 1.93, with its geometric centre at 75.7 MHz/V. Inside the channel it spans 56.8 to 95.1 MHz/V. Three of the seven to nine bands that hold the channel were run at each corner, so a band between them may read slightly outside these ranges, though the extremes lie in the outer bands.

A lock point in any of these bands and anywhere in the window then lies within 0.72 to 1.39 times the geometric centre of 75.7 MHz/V, against the 0.70 to 1.40 that the loop filter allows, with a margin of 0.02 at the low end and 0.01 at the top. Kv is highest in the top band of each corner near 1.6 V, where slices a and b overlap, and lowest in the bottom band near 1.25 V, between slices b and c. Kv grows with the cube of the frequency at a fixed slope of the capacitance, so the bands beyond the channel ends set both extremes.

## 6. Settling of the bias nodes

A 20 mV step of vtune and an enable were run on band 8 at ss at 1.25 V in the bench's deck (schematic, nominal, commit 2cc0864). The step came 6 ns after the start. The step run and a run without the step were started from the same operating point, and their difference over 1 ns windows gives the gain that the step has reached, listed below.

| Window after the step | 0 to 1 ns | 1 to 2 ns | 2 to 3 ns | 4 to 5 ns | 6 to 7 ns | 8 to 9 ns | 14 to 15 ns |
|---|---|---|---|---|---|---|---|
| Gain reached (MHz/V) | 44.5 | 70.0 | 70.7 | 69.6 | 68.3 | 68.3 | 68.2 |

The gain reaches its final value within 3% in 2 ns and within 1% in 6 ns, and it does not move over the last 7 ns of the run. The slower drop of 3% is the charge that the step leaves on the bias strings and bias_k. The frequency of both runs drifts by 1.4 MHz a nanosecond at first and under 0.1 MHz a nanosecond after 10 ns, because bias_k, pushed up by 73 mV when the oscillation starts, returns with a time constant of about 3 ns, and the base bias falls by 20 mV over 20 ns as the npn13G2 devices heat. That drift is common to every level of the settled deck.

After an enable, the tail gate reaches its current within 5 ns, with a 4% overshoot that has gone by 14 ns. The tails step down from their standby level of 1.64 V to 1.16 V, and the 2 pF coupling capacitors pull bias_k 0.3 V down with them. The 400 uA pull-up brings bias_k back to within 20 mV of its level at 22 ns (1.47 V against 1.49 V), so the frequency is within 6 MHz of its final value 8 ns after enable but moves by another 6 MHz over the next 10 ns. The 5 ns that the architecture, Section 3, sets after an enable is therefore missed for bias_k and the couple nodes, and met for the tail gate, the varactor strings and base_bias. The qvco and settled decks start with enable high, so their cases see only the start of the oscillation and its 73 mV push on bias_k.

## 7. Design failures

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
12. With both channel ends in the qvco bench, sample 7 at ss reads 3.2 to 3.3 degree at 3.85 GHz (band 7, vtune 1.50 V), over the specification's limit of 3 degree, while 3.70 GHz and the old single case (band 15) stay near 2.5 degree. The core before the change of failure 11 read 3.25 degree in the same case, so that change did not cause it. Band 7 is the last band of the 3.6 mA group and has the smallest swing, 0.32 V a side at ss. In single-case runs (16 ns) a tail 11% stronger gave 2.94 degree and one 22% stronger 2.74 degree, but the latter raised the peak Vce at ss by 48 mV, and a coupling slice 1.5 times larger gave 3.22 degree at a frequency 78 MHz lower. The kit draws the npn13G2 area with a 10% deviation for every instance, which moves each device's junction capacitance, and this is a likely main source of the detuning between the cores, not yet separated by a run. The four-slice core reads at most 1.49 degree at ss over the ten samples (Section 4).
13. The bands bench with a 2.4 ns start read band 31 at 0.6 V 13 MHz low at ss, because its swing had reached only 70% of its final value. The start is 3.0 ns, where the same reading lies within 1.4 MHz of a 3.6 ns start.
14. The probe bands of the qvco bench are read within 3 ns of the start and the cases at 16 ns, after the bias has drifted, so the cases run 5 to 12 MHz below the probes' prediction (12.3 MHz at ff for sample 7). The bench accepts a case within 20 MHz of its target, about two thirds of a band step, and prints the distance as f_miss_mhz.
15. In the signoff sim of the qvco bench at ss, sample 9 found no operating point for probe band 4 with any of the retry options (timestep too small at the initial time point), and the bench stopped. Bands 5 and 3 failed the same way, while the core with the earlier 4 kohm upper base resistor converged, so the base-bias change moved the deck onto a start that ngspice cannot solve. Of further options tried on that deck, source stepping and gmin stepping failed and a 1 Tohm shunt on every node (rshunt) converged, so it is the last retry of the benches. A probe band whose operating point still fails gives way to a neighbour (5 or 3 for band 4, 23 or 25 for band 24). The bench then ran sample 9 at ss (scratch run with the signoff header of that sample) to an iq_error_deg of 0.63 with no sense error and a peak Vce of 1.525 V, at 289 s of CPU time, much of it in the failed retries of the probe's operating point.
16. The three-slice and the first four-slice varactors returned their AC-coupled terminals through 40 kohm, so each terminal followed a vtune step for 20 to 44 ns, and their bias strings (2 pF behind 22.5 kohm) relaxed over about 45 ns. The loop saw a pole under 10 MHz, and the plateau benches read Kv before the terminals had returned. The terminals now return through 3.1 to 3.6 kohm (1.3 ns), every string node carries 10 pF, and the coupling slice's bias comes from a pmos follower.
17. The benches fed bias_var from a fixed 20 uA, while the bias block's current follows the rppd corner, so the string's drops were 11% larger at ss and 10% smaller at ff than in the synthesizer and the nmos steps moved by about 0.1 V. The oscillator deck now feeds bias_var with 1.06 V over a kit rppd, which cut max/min of the settled Kv on band 19 at ff from 1.73 to 1.43 (Section 9, attempts 9 and 10).
18. With the tail gate filtered by 20 kohm and 600 fF, the tails took over 15 ns to reach their current after enable, and the oscillation started only after 13 ns at ss. The tail gate now has 1 kohm and 200 fF and takes its charge at enable through a 300 fF capacitor from an hv inverter of the disable line.
19. A switch that turned the bias_k pull-up off in standby let bias_k fall to 0.37 V, and after enable the 400 uA pull-up took over 20 ns to bring it back. The pull-up stays on in standby (1 mW).
20. In the qvco bench at ss, sample 9 found no operating point for any probe band with any retry option (NaN in the first npn13G2 of core I, at every temperature from 100 to 125 C and with source stepping from vdd = 0). A change of the netlist moves the mismatch draws of every later instance, so removing one capacitor or resistor from the core let sample 9 converge and made samples 3, 7 and 9 fail in their cases instead. The deck without mismatch converged in every such case, and its operating point given to every net by .nodeset let the mismatched deck converge (sample 9, the deck that had failed every option), so that is now the first retry.
21. A 40 kohm rppd from each tail to vss held the tails near their running level in standby and halved the step that enable puts on the couple nodes, but it was removed while the operating point of sample 9 was chased (failure 20) and was not put back.

22. In a qvco bench run at ff over ten samples on the four-slice core (`signoff sim ... qvco --corner ff`, schematic, commit 2d99a17), seven samples stopped on the bench's own check, because their 3.85 GHz cases ran 20.1 to 21.0 MHz below the target (3829 MHz on band 17 at 1.152 V). The probes are read 3 to 4.5 ns after the start, before the bias has settled, so the vtune they give is low at ff. Where the first case of a channel end misses by more than 20 MHz, the bench now moves vtune once by the miss over the probes' slope (tuning_slope) and runs that case again, and the other sense starts at the new vtune. In the same run on three samples (working tree on top of commit 69a7eca) the 3.85 GHz cases read 3848 to 3865 MHz after the move, f_miss_mhz 17.1 to 18.3 (set by the 3.70 GHz cases, which were not moved), iq_error_deg at most 0.44 and 170 to 208 CPU-s a sample. The other samples of the first run read iq_error_deg at most 1.26, vce_peak_v at most 1.536 V and no sense error, figures printed before the check stopped them.

23. The qvco bench took 102 to 173 CPU-s a sample at tt (signoff sim, schematic, commit 1331336), against 78 s a sample that the architecture, Section 7, aims at. In a sample without retries the two probes took 23 s and each of the four 12 ns cases 21 s, of which about 2 s went to the operating point (dynamic gmin stepping after a singular first Newton step) and 0.7 s to parsing. Two samples took 172 s. In each the probe of band 4 failed its operating point, the plain deck of that band then ran once more, and the nominal retry, which then stayed first, slowed every case by its 11 s .nodeset operating point, though the plain case decks converge (sample 10, 3.70 GHz, kick on tank_ip, the same phase to 0.001 degree in 21 instead of 28 CPU-s). The bench now solves with KLU, pauses each case from 9 ns instead of running it to 12 ns and again to 20 ns, starts the cases from the plain deck after the probes, leaves out a retry that a plateau run has already failed on, and tries the 1 Tohm shunt before the nominal operating point (it converged both case decks of the tt run of commit 1c457ca that needed the nominal retry). Over the cases of the tt run of commit 1331336, the phase read from 7.5 to 9 ns differs by at most 0.038 degree from that read from 10.5 to 12 ns. Leaving the band and enable buffers out of the deck saved another 7% but moved the mismatch draws of every later instance, so the samples were no longer the ones of the earlier runs (iq_error_deg of tt sample 10 went from 0.22 to 1.90), and the buffers were kept.

24. In the clean-clone CI run of commit 3cae84a, ff sample 6 of the qvco bench on the extraction failed the operating point of probe band 4, and ngspice then ran its transient op, a transient of 10 us from the sources, with the core oscillating, until the bench's 30 minutes ran out. In the other samples whose operating point failed, that transient stopped at once on too small a step. A scratch run of the same deck was still in it after 11 CPU-minutes, and the deck with the extraction of commit 1edb963, whose CI run had passed that sample, after 9; why it passed there was not found. The .spiceinit of the benches (benches/spice.py) now leaves the transient op out, so a failed operating point fails at once and the retries take over. In `signoff sim` of the qvco bench at ff over six samples on the extraction (working tree on top of commit 3cae84a), sample 6 found its operating points with the nominal operating point as .nodeset, in 221 CPU-s.

## 8. A faster qvco bench that is not in use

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

## 9. Varactor history

The three-slice core before this one had three nmos slices whose gates took fixed steps below vdd, so its steps followed vdd by 0.86 V/V and its settled Kv spread from 5.3 to 97 MHz/V at ss. A four-slice varactor was then designed in a scratch Kv deck that runs the qvco level with the loads of the bands bench at vtune 0.6 to 1.9 V in 0.1 V steps, each level from its own operating point and read from 3.0 to 3.5 ns, with the slice terminals returning through 40 kohm. The attempts below were run on one band a corner that holds the channel (band 14 at tt, 8 at ss and 19 at ff, band 5 at ss and 15 at ff for the three-slice core), schematic, nominal, with bias_var at a fixed 20 uA (working tree on top of commit 1b96bc6). The figures are Kv min and max over 0.6 to 1.9 V in MHz/V, with max/min in parentheses.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 0 | three-slice core, three nmos slices from a vdd string | 34 / 97 (2.85) | 5.3 / 97 (18.2) | 32 / 114 (3.56) |
| 1 | nmos slices c (36 um, 1.75 V) and d (40 um, 1.21 V) on a ground string, pmos slices a (48 um, vdd - 50 mV) and b (18 um, vdd - 0.42 V) | 67 / 99 (1.48) | 70 / 101 (1.44) | 53 / 92 (1.75) |
| 2 | sizes from a describing-function model fitted to attempts 0 and 1 (a 44, b 34 at vdd - 0.54 V, c 18, d 30 um) | 65 / 102 (1.56) | 62 / 106 (1.71) | 58 / 99 (1.70) |
| 3 | attempt 1 with b 28 um at vdd - 0.48 V | 75 / 106 (1.41) | 69 / 118 (1.70) | 63 / 101 (1.60) |
| 4 | attempt 3 with slice a on the tank itself, no coupling capacitor | 77 / 111 (1.45) | 79 / 120 (1.52) | 70 / 107 (1.54) |
| 5 | attempt 4 with every slice 0.75 times as large (a 36, b 21, c 27, d 30 um) | 64 / 87 (1.37) | 65 / 92 (1.42) | 58 / 83 (1.43) |
| 6 | attempt 5 with slice a coupled through 500 fF and biased at vdd, 40 um | - | 61 / 91 (1.48) | 46 / 81 (1.78) |
| 7 | attempt 6 with 1 pF on slice a and b at vdd - 0.44 V | 61 / 91 (1.48) | 59 / 91 (1.55) | 51 / 85 (1.67) |

The netlist of attempts 1 to 7 was not kept. The present varactor was rebuilt from the sizes in the table (b through 260 fF, c through 340 fF and d through 375 fF, as in attempt 7) and then changed as listed below. The runs use `oscillator.settled`, read from 6 to 7 ns, on the same bands, schematic, nominal (working tree on top of commit c3f9856).

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 8 | attempt 5 rebuilt with b at vdd - 0.44 V, terminals returning through 3.1 to 3.6 kohm, 10 pF on every bias node, the coupling slice (144 um) with its gate on the tank | q_min 17.9 at tt, not run for Kv | - | - |
| 9 | attempt 8 with a 72 um coupling slice (q_min 26.9 at tt) | 65 / 96 (1.48) | 64 / 96 (1.48) | 54 / 93 (1.73) |
| 10 | attempt 9 with bias_var fed as the bias block feeds it | 66 / 96 (1.47) | 70 / 95 (1.36) | 64 / 91 (1.43) |
| 11 | attempt 10 with b 18 um and d 34 um (the design) | 66 / 94 (1.41) | 70 / 93 (1.34) | - |

Slice a on the tank keeps 3% more swing than slice a coupled through 1 pF and returning to vdd through 3 kohm (0.338 against 0.328 V a side on band 8 at ss and 0.6 V, plateau runs of the scratch deck), and no node of the loop bench's start values lies inside the varactor. Without the coupling slice the tank read q_min 32.8 at tt, so the 72 um slice on the tank costs about a fifth of the varactor's Q.

## 10. Bench of the drawn core

The drawn core is judged in a configuration of its own, signoff/qvco_core.toml, whose bench core prints core.iq_error_deg. The bench runs qvco_core from the configuration's netlist, which is the schematic until the layout exists and the extraction after, with the coils' pi models and the loads of the qvco level: cml_div23 on tank I, its dummy on tank Q, and the iq_buffer with its output loads, all taken from circuits/. The deck, benches/qvco_core.cir, is the oscillator deck of Section 3 written out as a plain ngspice deck. Its three vtune levels give the probes' plateaus and are set equal for a case. benches/qvco_core.py writes corner.spice (models, core and the levels above it) and case.spice (band bits, vtune levels, kick sense and time step) into the folder of each run and runs the deck in ngspice's pipe mode. The configuration includes the kit's standard cells, which buffer the controls and load the I/Q buffers.

The bench reuses the code of the qvco bench and follows it step by step. Probe bands 4 and 24 are run at 1.25, 0.95 and 1.55 V, the pick gives the band and vtune of each channel end, and each channel end is run with the kick on tank_ip and then on tank_in, paused at 9 ns and then after every 1.5 ns until the phase has settled. vtune moves once where the first case of a channel end misses its target by more than 20 MHz. The step is 5 ps. The row has no mismatch samples, so the bench runs once a corner. Only the tank nodes and sequence are saved, because the extraction need not keep the inner nets of the core, so the peak Vce and Vbc stay with the qvco bench.

### 10.1 Figures on the schematic

The table gives the figures of `signoff sim signoff/qvco_core.toml core --corner CORNER --schematic` at commit ae58b02, on the schematic, one run at a time. The extraction has not been run, because the layout does not exist yet. CPU time is the bench's cpu_s.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band, vtune and frequency at 3.70 GHz | 17, 1.047 V, 3686 MHz | 13, 1.533 V, 3703 MHz | 23, 1.164 V, 3683 MHz |
| Band, vtune and frequency at 3.85 GHz | 12, 1.154 V, 3835 MHz | 8, 1.290 V, 3841 MHz | 17, 1.507 V, 3852 MHz |
| iq_error_deg | 0.0034 | 0.0019 | 0.0020 |
| sense_errors | 0 | 0 | 0 |
| unsettled_deg | 0.0044 | 0.0078 | 0.0031 |
| stop_ns | 9 | 9 | 9 |
| f_miss_mhz | 15.3 | 9.3 | 17.1 |
| CPU time | 106 s | 111 s | 178 s |

Both senses of a channel end read the same frequency to 0.1 MHz. At ff the first case at 3.85 GHz ran more than 20 MHz below the target, so vtune moved and that case ran again, and the bench took five cases in place of four. Every case settled by the first pause at 9 ns.

Without mismatch the schematic leaves only the small differences between the loads of the two tanks (the divider cell on tank I against its dummy on tank Q), which move the phase by about 0.003 degree. The row therefore judges the asymmetry that the layout adds between the two cores, against 3 degrees. The qvco bench with its ten mismatch samples reads a worst iq_error_deg of 1.304, 1.529 and 1.092 degree at tt, ss and ff (Section 4), so mismatch takes about half of the limit on the schematic.

### 10.2 Against the qvco bench

The qvco bench was run without mismatch on the same tree (`signoff sim signoff/dryquadsynth.toml qvco --corner CORNER --samples 0`, schematic, commit ef95a5d at tt and commit 3035784 at ss and ff, whose benches differ only in the digits printed). The table compares the two.

| Figure | tt | ss | ff |
|---|---|---|---|
| iq_error_deg, qvco bench | 0.0031 | 0.0112 | 0.0012 |
| iq_error_deg, core bench | 0.0034 | 0.0019 | 0.0020 |
| cpu_s, qvco bench | 129 s | 130 s | 179 s |
| cpu_s, core bench | 106 s | 111 s | 178 s |

Both benches pick the same bands and vtune and read the same frequencies to 1 MHz, and their phases differ by at most 0.01 degree. At ff both benches ran the first case at 3.85 GHz again after the move of vtune.

### 10.3 Time step

The four cases of the ss run were run again at 2.5 ps with the same bands and vtune, outside signoff with that run's header and netlist (schematic, commit ae58b02). The table gives the phase over the last 1.5 ns before the stop at 9 ns.

| Case | Phase at 5 ps (deg) | Phase at 2.5 ps (deg) | Moved (deg) |
|---|---|---|---|
| 3.70 GHz, kick on tank_ip | 90.0018 | 90.0075 | +0.0057 |
| 3.70 GHz, kick on tank_in | -89.9987 | -89.9930 | +0.0057 |
| 3.85 GHz, kick on tank_ip | 90.0019 | 90.0028 | +0.0008 |
| 3.85 GHz, kick on tank_in | -89.9984 | -89.9975 | +0.0009 |

Halving the step moved the phase by at most 0.006 degree, so the bench keeps 5 ps. The frequency read at 5 ps is 3.4 to 3.8 MHz (0.1%) lower, the error of the trapezoidal rule at about 50 points a cycle. The four cases took 133 CPU-s at 2.5 ps. The whole bench run at 2.5 ps (`benches/qvco_core.py --step 2.5e-12`, same header) moves the probes by 4 MHz and so the vtune of 3.85 GHz from 1.290 to 1.227 V, and reads an iq_error_deg of 0.0017 degree in 195 CPU-s.

## 11. Run time of the qvco bench

The qvco bench took 15.0, 19.4 and 24.9 CPU-minutes at tt, ss and ff in the CI run of commit 7108db4, against the 13 minutes a corner of the architecture, Section 7. Most of the excess at ss and ff lies in operating points that fail before a retry converges, so the retries were made cheaper first. Every lever below keeps the time step, the 0.1 degree settling rule, both senses at both channel ends and the band search. The runs are `signoff sim` of the qvco bench (schematic, two samples at once) on a machine shared with other runs, where a sample without retries took 88 to 150 CPU-s against 73 to 122 s in the runs of Section 4, so only runs made side by side are compared.

The levers are listed below with their outcome. The operating point times are those of single ngspice runs of the bench's own decks ended 0.05 ns after the start, timed by /usr/bin/time.

| Lever | Deck | Outcome | Kept |
|---|---|---|---|
| Nominal retry on KLU, with the nets that a source holds left out of its guess | ss sample 3, probe band 24, nominal retry | operating point 19.9 s against 38.4 s on SPARSE | yes |
| spice3 gmin steps ahead of the source steps in the nominal retry | same | 8.1 s, every net within 0.1 mV of the SPARSE solution | yes |
| The four tank nets alone saved in the probes and settled levels, which the bands, loop, model and standby benches share | tt sample 1, probe band 4, 6 ns | 14.1 against 15.4 s (mean of three runs each, within the scatter), output identical to the byte | yes |
| .nodeset of every net from the deck's own solution | tt sample 1, 3.70 GHz, kick on tank_ip | 9.2 s against 2.6 s plain, a NaN and gmin stepping as before | no |
| .nodeset of every net from a probe's solution | same | 13 to 15 s, source stepping after both gmin steppings failed | no |
| Shunt or noopiter on the first attempt | same | 2.9 and 3.3 s against 2.6 s | no |
| .nodeset of the 84 npn13G2 thermal nets alone | ss sample 3, probe band 24, plain | still failed | no |
| ngspice's transient operating point in place of the steppings | same | NaN in the first step, failed | no |
| spice3 gmin steps on the first attempt | same, and the tt deck above | the failing deck gives up in 1 s, but the tt deck that converges plain fails too | no |
| A 10 ps transient operating point after the steppings | ff sample 6, probe band 4, shunt | gives up in 9 s in place of 107 s, but ngspice accepts the end of that transient as an operating point | no |

Side by side at ss on samples 1 to 3, the bench took 651.6 CPU-s on commit fea2450 and 385.2 s on commit 65df32b, which holds the kept levers. Sample 3, which needs the nominal retry in every deck, went from 370.7 to 175.8 s, and its nominal probe of band 24 from 74 to 16 s. Samples 1 and 2 need no nominal retry and took 112.2 and 97.2 s against 141.6 and 139.3 s, more than the saves explain, so part of that is the load of the machine. Every figure of the three samples is the same to the printed digit, except iq_error_deg of sample 3 (0.1511 against 0.1512 degree), whose nominal retries now solve on KLU in place of SPARSE.

The full runs of commit 65df32b give the following figures over ten samples a corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| iq_error_deg, worst (sample) | 1.304 (7) | 1.529 (6) | 1.092 (7) |
| sense_errors | 0 | 0 | 0 |
| vce_peak_v, worst | 1.541 | 1.536 | 1.536 |
| unsettled_deg, worst | 0.093 | 0.084 | 0.086 |
| stop_ns, latest | 10.5 | 10.5 | 12 |
| f_miss_mhz, worst | 16.9 | 10.9 | 19.95 |
| channel ends moved by tuning_slope | 0 | 0 | 3 samples (3.85 GHz) |
| decks with the shunt, with the nominal retry | 6, 0 | 4, 8 | 18, 6 |
| cpu_s of a sample | 97 to 142 | 88 to 176 | 118 to 278 |
| CPU time, sum of cpu_s | 1176 s (19.6 min) | 1141 s (19.0 min) | 1557 s (26.0 min) |
| CPU time, whole command | 1180 s | 1145 s | 1561 s |

The judged figures are those of the runs of Section 4 and of the CI run of commit 7108db4 at every corner. At tt, where no deck needs the nominal retry, samples 1 to 7 took 801 CPU-s against 814 s on commit fea2450 in a run on the same machine an hour earlier, so the saved nets change little there. The sums are higher than in the CI run, which ran with less load on each core, and they cannot show the gain on their own. The bench still misses the architecture's 13 CPU-minutes a corner on this machine. Where the time goes now is shown by ff sample 6 (277.5 s). Its probe of band 4 failed the plain operating point in 8 s, and the shunt retry then took about 110 s to fail, most of it in the transient operating point that ngspice runs after its gmin and source steps, which ends on a time step too small. The nominal retry then converged every deck of that sample. The decks that need the shunt pay about 9 s for the failed plain attempt of the first probe and of the first case, because the cases start from the plain deck again.

The following were not tried. Moving the 3.85 GHz vtune by the miss of the 3.70 GHz cases would save the case that ff runs again in three samples, but six ff samples end within 1 MHz of the 20 MHz bound, so it would change which samples move. Both senses in one ngspice process would save about 1 s of parsing a case, because each sense needs its own operating point. A longer step is bounded by the bench's 45 points a cycle at 3.85 GHz, 5.8 ps.
