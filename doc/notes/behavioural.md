# Behavioural synthesizer

## 1. Design

The behavioural synthesizer is the subcircuit synth_model in model/synth_model.cir. It presents the control and status ports of the logic top as XSPICE digital nodes, so the d_cosim instance of the logic connects to it with no bridges. The oscillator is the Verilog-A module qvco_phase (model/qvco_phase.va, compiled by OpenVAF to build/model/qvco_phase.osdi by `make all`). The divider, DTC, PFD, arbiter and sense are XSPICE gates and flip-flops with every delay given, around a few behavioural sources. Only the divided edge is made, so the time step follows the 125 MHz reference and not the carrier.

The oscillator computes its frequency from the tuning curve below, with b the band code and v the tuning voltage, in GHz.

    1 / f^2 = tune_a0 + tune_ab b + (tune_a1 + tune_abv b) u + tune_a2 u^2

The curve is the settled one, and u carries the oscillator's tuning response. A share a (tune_share) of a vtune step acts at once and the rest follows with the time constant tau (tune_tau), so the gain is Kv (1 + s a tau) / (1 + s tau).

    u = a v + (1 - a) v_slow,    tau dv_slow/dt = v - v_slow

v_slow is an internal node of the module, at v in the operating point. With tune_share = 1 (the default of the subcircuit) the oscillator follows vtune at once. The module draws pin_cap dv/dt from vtune, the capacitance of the QVCO's tuning pin with the core oscillating. The frequency is held at zero until t_start after qvco_enable rises, and is scaled by 1 + start_shift exp(-t / start_tau) after that, with t the time since the start. The module integrates the frequency into a count node of 1 V a cycle (1 pF charged by 1 mA a GHz) while the divider runs. The count holds the cycles still to go. Each divided edge that opens a count latches P and adds 16 + P cycles to it, and the feedback edge (divided) rises when the count falls to the threshold below.

    threshold = -f (div_delay + dtc_offset + dtc_lsb code + dtc_inl sin(2 pi dtc_inl_periods code / 1024))

The DTC and the divider's own delay are therefore a shift of the threshold by their delay times the frequency. The P that a count reads is the one present at the feedback edge that opens it, and the DTC code is read continuously, so a code that the logic changes on the falling reference edge acts on the next edge.

The PFD is two d_dff clocked by ref and divided, cleared through a d_buffer of pfd_reset once both are high, and held clear while loop_enable is low. The pump sources Icp (1 + m/2) while up is high and sinks Icp (1 - m/2) while dn is high, with Icp = icp_unit (4 + icp) and m the pump mismatch. A constant current leak leaves vtune at all times, and preset ties vtune to vpreset through r_preset. The filter is C2 on vtune, and R in series with C1 across it, beside the oscillator's pin. The window comparators compare vtune with tune_low_v and tune_high_v.

The arbiter is a d_dff clocked by up through a binary delay bank of four trim_step stages set by trim. Its data is dn through a fixed delay of trim_fixed steps plus arb_offset, through the same four gate pairs, so the gate delays cancel. early is therefore 1 when the feedback edge leads the reference edge by more than (trim - trim_fixed) trim_step - arb_offset. The sense is sense_first at the first start and flips at each later start when sense_alternate is 1. sequence reads the sense exclusive-or swap, because the buffer samples the swapped Q, and stays 0 until t_start after qvco_enable rises.

## 2. Delays

Every XSPICE delay in the subcircuit is listed in the following table.

| Element | Delay | Reason |
|---|---|---|
| gates, flip-flops (clock, set, reset, output) | 1 ps | small against every loop timing, never zero |
| adc_bridge (comparators, window flags, sense levels) | 1 ps | taken off the feedback threshold |
| dac_bridge of the controls and the count pulse | 50 ps ramps | settles within the 100 ps margin below |
| dac_bridge of up and dn | 20 ps ramps | pump charge |
| divider release | div_latency rising, 1 ps falling | first count opens div_latency after divider_enable |
| release to the end of clearing | 100 ps | feedback edges blocked while the count is cleared |
| opening pulse width | 1 ns | one opening each edge |
| feedback pulse width | 2 ns | divided is a 2 ns pulse |
| count pulse start after the latch of P | 100 ps | latched P has settled |
| count pulse span | 500 ps | the area of the count current |
| copies at the end of each ramp | 50 ps and 20 ps | a time point on every ramp corner |
| PFD reset | pfd_reset | both pump halves on for pfd_reset |
| arbiter margin and fixed bank | 100 ps, 100 ps + trim_fixed trim_step + arb_offset | threshold at (trim - trim_fixed) steps |
| arbiter trim stages | trim_step, 2, 4 and 8 trim_step | binary trim bank |
| sense valid after qvco_enable | t_start rising, 1 ps falling | sense read once the QVCO has started |

## 3. Parameters

The parameters, their units and what each is measured from are given in the following table. The standby bench measures those marked with its name at its corner at 125 C.

| Parameter | Unit | Measured from |
|---|---|---|
| tune_a0 ... tune_a2 | 1/GHz^2 | QVCO plateau runs on transistors (standby bench: the band nearest 3.7875 GHz at 0.7, 1.25 and 1.8 V), fitted by behavioural.fit_tuning |
| tune_share, tune_tau, pin_cap | 1, s, F | benches/tuning_step.py, one 20 mV step of vtune at a lock point on transistors (step_response takes them from its response argument); 1 and 1 ns by default, which is no lag, and 2.77 pF, the pin that the model bench reads at tt on the 3.85 GHz searched band (extraction of the QVCO core, working tree on top of commit f4ff792) |
| t_start | s | the QVCO bench's start window (3.6 ns from its operating point to a swing within 1%) |
| start_shift, start_tau | 1, s | 0 in the standby bench, which takes the frequency after enable from plateau runs that start at enable |
| div_latency, div_delay | s | 1 ns and 400 ps by default, the loop bench's divider delay in step_response |
| dtc_offset, dtc_lsb, dtc_inl | s | 100 ps, 0.4 ps and 0 by default, the DTC bench in step_response |
| icp_unit, pump_mismatch | A, 1 | 62.5 uA (500 uA at code 4), the chargepump bench |
| leak | A | standby bench: pump with enable low plus the varactor common node of the QVCO with enable low, at the lock voltage |
| pfd_reset, trim_step, trim_fixed | s, s, code | 600 ps, 2.5 ps and 7, the pfd bench |
| c1, c2, r | F, F, ohm | circuits/loop_filter.spice |

## 4. Standby bench

The standby bench, what it measures at its corner and its figures are given in the standby bench notes.

## 5. Comparison with the transistors

behavioural.step_response runs the model from the settling run's start (the loop bench's plan, filter and pump current, the first feedback edge start_error late) and gives the phase error at every reference edge. The modulator's outputs are presented as in the settling run, from the falling edge after the first reference edge that follows its reset. A short run first finds where the first feedback edge lands, and the release is moved so that the first error equals start_error. behavioural.agreement_pct gives the largest difference between two such transients over their common reference edges, counted from each one's first judged edge, as a percentage of the transistor run's first error. The loop bench calls step_response with vtune_start at the preset level that its settling run holds until the enable, and prints agreement_pct against that run (closed-loop notes, Section 3).

## 6. Run times

The model takes about 0.8 s of CPU a microsecond while the loop runs at an integer channel, about 1.4 s at N = 30.3 (the code and P sources add time points), and far less in standby. A 2 us step response took 1.7 s at N = 30 and 2.9 s at N = 30.3, each with its short alignment run, and a standby case of 108 us took 32 to 41 s (all at tt on this machine, one thread). The standby bench took 132 to 161 s of CPU a corner (table above), about half of it in the two model runs and the rest in the QVCO plateau runs and the leakage operating point.

## 7. Design failures

1. The comparator on the count node missed its crossing by up to 70 ps, because nothing limited the time step there. An RC on the comparator output did not help, because its charge lay under the charge tolerance. Halving the step towards the crossing ($bound_step) cut the error to a few picoseconds but cost about 14 points an edge. The oscillator now bounds the step to the predicted time left to the threshold plus edge_step (0.2 ps), and the comparator switches within 1e-4 cycles, so the step lands just past the crossing. A free-running count then repeats its period to 0.02 ps, and the model runs about 28% faster than with halving.
2. The count pulse from a dac_bridge added 0.14 cycles too many, because the bridge sets no time point at the end of its ramps and trap integration then cut the corners. The pulse is now the product of two ramps 500 ps apart, and delayed copies of each edge put a time point on every corner.
3. The count period wandered by up to 44 ps, because the count node's tolerance is relative to its value (up to 31 V) and reltol 1e-3 allowed 0.03 cycles. The decks run at reltol 1e-6, which leaves about 0.4 ps.
4. After a wake the oscillator's frequency output read about 20 ppm from the rate of its own count (numerical, at reltol 1e-6). Relock is therefore read from the feedback edges, which is what the loop holds.
5. The time-since-enable node had no DC solution with enable high, and the operating point failed. A 1e-9 leak gives it one, which stands for a start long past.
6. An OSDI model card written as `qvco_phase(tune_a0=...` lost its first parameter, and an instance line with `params:` lost its first value. The card has no parenthesis and the instances name their values without `params:`.
7. With the loop enabled on the rising reference edge one cycle after the release, the PFD missed that reference edge and gave the first feedback edge a whole period of dn, which pulled vtune below the window for 20 ns. The scripted control enables the loop on the falling edge after the release instead. A logic that raises loop_enable on the rising edge (plus its clock-to-output delay) meets the same hazard.
8. The reference came from a pulse source with 50 ps edges through an adc_bridge, which fires at the first time point past its threshold, so the reference edge moved with the time step. The phase error in lock flipped between +2 and -3 ps, a 250 ns window read up to 68 ppm long after lock, and relock moved by 1 us from one run to the next. The decks now drive the reference with 1 ps edges, so the threshold lies between two breakpoints, and the error in lock is smooth to 0.1 ps.
9. The standby bench first chose its band for 3.7875 GHz (the loop bench's band choice) but ran the integer channel 3.75 GHz, and locked at 0.56 V, below the window. It now runs N = 30.3 with the modulator's outputs scripted.
