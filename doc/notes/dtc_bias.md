# DTC and bias: design notes

## 1. DTC design

The DTC delays the rising edge of the divider output by a time that grows with a
10-bit code. The rising edge of in (with enable high) sets a latch node s low,
and two inverters take s to x, the gate of a 3.7 um pmos that charges the ramp
node in saturation. s stays low until the detector has tripped, even when in
falls first, as it does at high codes: the divider's div is high for only two or
three oscillator periods. Because one 2 um nmos holds x low through the whole
ramp, whatever in does, the delay does not depend on the width of the input
pulse. The pull-up of s and its keeper are timed by held, an inverter copy of
the output, so nothing that in's edges kick reaches the detector node. The ramp node carries 1023 identical switched capacitor units
in binary groups (2^k fingers for bit k). A unit is a pmos gate capacitor whose
channel sits on a plate node, a long pmos that holds the plate at vdd_cmos when
the bit is set, and a narrow nmos that holds it at vss when it is clear. With the
plate high the channel is inverted and the unit adds its full gate capacitance.
With the plate low the channel cannot form and the unit adds little. Because
every unit is identical and sees the same waveform, the switched charge and so
the delay are linear in code to first order at every corner.

A threshold detector with positive feedback (an nmos stack whose middle node is
pulled to the rail by a pmos driven from the output) trips near 0.85 V and an
inverter of the kit's sg13g2_buf_4 output size restores the edge for the PFD, so the
fb edge at the PFD is about as steep as the reference's through its kit buffer. Two effects bend the delay curve. The
detector delay grows with the square root of the ramp capacitance (about 0.9% of
range with a plain inverter, 0.2% with the feedback detector), and every on unit
lags the ramp through its pull-up. The lag term has the opposite curvature, so
the pull-up length (0.63 um) is set to cancel most of the bow. Enable low parks
the ramp node at vss and the output low, and nothing switches.

The pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| in | input | divider output, rising edge timed |
| out | output | to the PFD fb input, rising edge timed |
| code0 ... code9 | input | delay code, 1.2 V CMOS, changed half a period away from a rising edge of in |
| enable | input | high to run, low holds out low |
| vdd_cmos, vss | supply | 1.2 V |

## 2. Bias design

The bias block is a current-mode bandgap. An error amplifier holds the two
branch nodes equal, so each 10 uA branch carries dVbe/R1 + Vbe/R2, which is
close to 1.06 V over R2 at every temperature. The outputs are whole unit legs,
each a pmos in moderate inversion under one cascode, so the ratios hold at every
corner and the currents stay flat from 0.4 V up to vdd - 0.5 V. Every current is
a voltage over an rppd resistor, so Icp R follows the loop filter resistor, and
all outputs move together with the rppd sheet resistance (about 10% either way
between the slow and fast corners).

The core also has a rest state near 4 uA a leg with both diodes off. A copy of
the Q1 current detects the right state, and while it is missing a weak pull on
the mirror gate and a weak lift of the amplifier output start the core. The kick
is released slowly, so the amplifier has taken over before it goes away. Enable
is level-shifted to vdd. Enable low turns every mirror, the cascode bias, the
start-up and the preset divider off. vpreset is a switched divider from vdd,
vdd/2 at a source resistance under 5 kohm.

The outputs are listed in the following table.

| Port | Kind | Value at tt |
|---|---|---|
| bias_tail | current into the receiver | 200 uA (20 legs) |
| bias_var | current into the receiver | 20 uA (2 legs) |
| bias_cml | current into the receiver | 100 uA (10 legs) |
| bias_buf | current into the receiver | 100 uA (10 legs) |
| bias_cp | current into the receiver | 50 uA (5 legs) |
| vpreset | voltage | vdd/2, 4.2 kohm source |

## 3. Benches

benches/dtc.py runs three decks. The first feeds in from a kit sg13g2_buf_2 at
125 MHz and the codes through kit sg13g2_buf_1 cells, changing with the falling
input edge, with out loaded by a kit sg13g2_inv_1 and 10 fF. It gives the power
at mid code and the delays of a code sequence. The second takes every code from
rest, one short transient each, with the input edge from the same kit buffer and
the code pins held through 2 kohm. The third repeats the first with enable low.
The first deck holds in high for 4 ns and the second past the output edge, so
neither shows how the delay depends on the width of div. The model's DTC deck
(model notes, Section 1) feeds pulses two and three oscillator periods wide, and
the spur rows read it.
The linearity figures use the least-squares line over all 1024 codes. history_ps
is the largest gap between the 125 MHz delays and the from-rest delays of the
same codes, and shows that the from-rest sweep stands for periodic operation.
The sweep caps the step at 7 ps. Against a 0.25 ps reference the delays were
0.04 ps short with under 0.04 ps of scatter, so inl_ps and dnl_lsb carry about
that much simulation error.

benches/bias.py ramps vdd and vdd_cmos together over 1 us, and vdd_cmos first
with vdd over the next microsecond, with enable from a kit buffer on vdd_cmos
and every output into a diode-connected sg13_hv nmos. startup_us is the later
time, from the start of the vdd ramp, after which all five currents and vpreset
stay within 1%. The currents, vpreset and power come from the end of that run.
A DC deck, started near the same state and checked against it, gives
icp_r_v (Icp times the rppd R2 value at the corner, over the five legs),
icp_r_spread_pct (half the range of that voltage over -40 to 125 C as a share
of its mean) and vpreset_kohm. compliance_pct is the worst change of any output
over port voltages from 0.4 V to vdd - 0.5 V. The last run powers up with
enable low.

## 4. Results

The figures below are from the schematic, with the kit's corner models, as the
benches printed them. The dtc rows are from `signoff sim` of the DTC bench at tt
on the working tree on top of commit 13a9f9b with the present DTC (321 CPU-s);
the DTC bench was not run at ss and ff, whose range, step and INL the model
bench reads under the divider's pulse (model notes).

| Figure | tt | ss | ff |
|---|---|---|---|
| dtc.range_ps | 448.3 | | |
| dtc.lsb_ps | 0.4385 | | |
| dtc.inl_ps | 0.338 | | |
| dtc.dnl_lsb | 0.0945 | | |
| dtc.offset_ps | 648.4 | | |
| dtc.power_uw | 101.8 | | |
| dtc.history_ps | 0.264 | | |
| dtc.power_off_uw | 0.015 | | |
| dtc.out_off_v | 0.0005 | | |
| bias.startup_us | 1.357 | 1.688 | 1.149 |
| bias.i_tail_ua | 200.1 | 180.1 | 222.7 |
| bias.i_var_ua | 20.01 | 18.01 | 22.27 |
| bias.i_cml_ua | 100.0 | 90.07 | 111.3 |
| bias.i_buf_ua | 100.0 | 90.07 | 111.3 |
| bias.i_cp_ua | 50.02 | 45.03 | 55.66 |
| bias.vpreset_v | 1.249 | 1.191 | 1.309 |
| bias.vpreset_kohm | 4.207 | 4.735 | 3.748 |
| bias.icp_r_v | 1.058 | 1.069 | 1.050 |
| bias.icp_r_spread_pct | 0.41 | 0.54 | 0.31 |
| bias.compliance_pct | 0.067 | 0.110 | 0.047 |
| bias.power_mw | 1.683 | 1.419 | 1.992 |
| bias.i_off_ua | 0.0003 | 0.002 | 0.0002 |

The error amplifier loop was checked by breaking it at the gate of XM2. Its phase
margin is 69.7, 71.8 and 67.6 degrees at tt, ss and ff, with the crossover at
5.6, 3.2 and 7.9 MHz.

## 5. Design failures

The following failures were met on the way, each with its cause and fix.

1. With a plain inverter after the ramp the DTC bowed by 3.7 ps at tt (0.9% of
   range), because the detector's own delay grows with the square root of the
   ramp capacitance. A deliberate lag on the on units (a long pull-up) brought
   it to 0.59 ps with a cubic residue. A detector with positive feedback cut the
   bow to 0.2% of range, and the lag then takes INL to about 0.3 ps.
2. The first edge after a large code change came 7.5 ps early. Switching the
   plates kicked the ramp node, which a 1 um reset nmos settled with a 2 ns time
   constant. The reset nmos is 4 um, and history_ps is 0.03 ps.
3. A detector with an nmos follower as the feedback device left its middle node
   creeping toward vdd - Vt for microseconds, so periodic delays were 0.25 ps
   off the from-rest values. The feedback device is now a pmos driven from the
   output, which pulls that node to the rail in every reset.
4. One transient at 125 MHz with the usual step control gave 0.05 to 0.2 ps of
   cycle-to-cycle scatter and took 12 to 16 minutes. Each code now starts from
   rest in its own short transient with a 7 ps step cap, which is deterministic
   and takes about 7 minutes. wrdata also printed time with six digits, which
   quantised an 8 us run to 1 ps, so the benches set numdgt.
5. The bandgap core has a second rest state with both diodes off. A DC
   temperature sweep found it between -20 and 80 C. The start-up now watches a
   copy of the Q1 current, which exists only in the right state.
6. The first start-up sense put an npn collector straight on the start-up node,
   which swung to vdd, past the 1.6 V vce limit of npn13G2, and the transient
   failed at ss. The sense npn now sits under an sg13_hv cascode and is read
   through a pmos mirror.
7. The cascode bias first took its current from the amplifier output, so at
   power-up the cascodes stayed off until the amplifier woke, and the kick
   could not reach the core. The cascode bias diode is now fed by an rppd
   resistor.
8. A strong kick on the mirror gate released as soon as the diodes conducted,
   while the amplifier output was still low, and the core relaxed in and out of
   start-up until the transient failed at ff. A strong lift of the amplifier
   output instead overshot to 2.2 times the final current. The kick is now weak,
   released through a slow node, and paired with a weak lift of the amplifier
   output. The worst overshoot is 1.2 times at ff.
9. A 0.6 pF compensation capacitor alone gave 34 to 53 degrees of phase margin
   and ringing at start-up. A 42 kohm series resistor adds a zero near the
   crossover.
10. A 9 kohm and 9 kohm preset divider gave a 5.01 kohm source at ss. The
    divider is now 8.5 kohm and 8.5 kohm.
11. The bias bench first listed the ports in a different order than the cell,
    which swapped bias_cp and bias_buf. The bench now follows the cell's port
    order.
12. In the ten cycles of the loop bench every third feedback edge was missing.
    The divider's output stays high for only two or three oscillator periods
    (530 to 800 ps), and the input NAND cleared the ramp as soon as in fell,
    before the detector had tripped at high codes. A keeper then held x low
    until trip fell, and the pull-up of x waited for it; failure 14 gives
    what replaced that keeper.
13. The loop's settling run locked with fb 11 to 21 ps ahead of ref, while
    the pump's zero-charge point lay within 3 ps of zero. The output inverter
    had the size of an sg13g2_inv_1, so fb rose in 121 ps (10 to 90%) at tt
    against 80 ps for the reference, and the PFD's fb flip-flop fired 18 ps
    later after the 0.6 V crossing than with a kit buffer on fb (22 ps at ss,
    8.5 ps at ff; PFD, pump, bias and DTC in short runs outside the benches,
    schematic). The inverter now has the sg13g2_buf_4 output stage, which left
    1.7, -1.3 and -1.5 ps at tt, ss and ff. The DTC bench at tt then read
    range_ps 450.1, lsb_ps 0.4403, inl_ps 0.362, dnl_lsb 0.103, offset_ps
    640.3, power_uw 98.7 and history_ps 0.096 (`signoff sim`, working tree on
    top of commit 1331336, schematic, 207 CPU-s), against 441.2, 0.4316,
    0.294, 0.127, 634.2, 96.2 and 0.143 before. The model's spur bench at tt
    read -40.48 dBc on the same tree (row frac_spur_design).
14. Under the divider's own pulse the delay curve bent: at tt the INL was
    2.57 ps with in high for two oscillator periods and 1.37 ps for three,
    and the spur model read -35.89, -35.74 and -38.62 dBc at tt, ss and ff
    against -36. Every DTC deck had held in high past the output edge. When
    in fell before the trip, x, the ramp driver's gate, was held only by
    the 0.3 um keeper stack: in's edge kicked it 33 mV below ground, and
    the ramp's Miller current then lifted it to 21 mV, against 4 mV under
    the input pair, so the ramp current changed (code 1023 at tt, a short
    deck outside sign-off, out 7 ps later for the shorter pulse). Three
    attempts, each read with the model's DTC
    deck at both widths and the spur bench's loops (scratch runs outside
    sign-off, filter, trim step and arbiter offset of the clean-clone CI
    run of commit 9a15ca5, schematic):
    - a keeper of 1 um devices, with the trip-gated pmos of the pull-up
      next to x: INL 1.08 ps, curves 2.31 ps apart, -36.85 dBc at tt;
    - x driven through two inverters from a latch node s: INL 0.43 ps,
      0.78 ps apart, -39.68 dBc at tt. The node between the pull-up pmos
      swung 0.24 V when in fell and kicked trip through the gate of the
      trip-gated pmos;
    - that, with the pull-up and keeper of s timed by held, an inverter
      copy of out, kept: 0.08 ps apart at every corner, -41.13, -39.51 and
      -39.82 dBc at tt, ss and ff.
    With enable high at the operating point the latch, ramp and detector
    then also balanced midway (out 0.60 V at tt) under the DTC bench's
    .nodeset, and the first edge was lost; that bench now holds the rest
    state by .ic, as the model's DTC deck does. history_ps rose from 0.096
    to 0.264 ps: the 125 MHz delays sit above the from-rest ones by a share
    of the delay (0.02 ps at code 0, 0.26 ps at code 1023, the same at every
    repeat of a code), a gain of 0.06% that the LMS takes up, not a memory
    of the code before.

## 6. Open points

The larger DTC bits use up to 512 fingers on one device line, and the kit's
PCells stop at 100 fingers, so a drawn DTC splits them into several instances of
the same unit. The DTC was not run with mismatch, so its INL includes no random
part. The bias currents follow the rppd sheet resistance by design, so the QVCO
tail current is 180 uA at ss and 223 uA at ff. bias.py holds the R2 geometry and
the cp leg count of the cell as constants for icp_r_v. The INL and DNL
arithmetic and the settling time are bench code and have no known-answer tests
of their own.
