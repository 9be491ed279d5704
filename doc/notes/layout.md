# QVCO core layout notes

## 1. Design

The drawn core is the subcircuit qvco_core of circuits/qvco_core.spice, placed from the kit's SG13_dev PCells by layout/qvco_core.py and wired by hand-placed rectangles and via stacks. `make layout` writes build/layout/qvco_core.gds and the plot doc/plots/qvco_core_layout.png (from doc/plot_layout.py, the layout of commit ec59460 with the kit's layer colours), and `make all` includes it. The script stops with a non-zero exit when the kit's library is not loaded or a PCell draws nothing.

The I and Q cores are one cell, qvco_core_cell, placed twice and mirrored about the vertical axis of the centre column, so both see the same wiring. Each core has its plus and minus cap columns under two 6 um TopMetal2 tank buses. Every cap_cmim whose first terminal is on the tank sits in its column with TopVia2 cuts up to the bus, and the switches and varactor slices sit between the columns. Every other port of the core leaves on a horizontal line that ends at the core edge facing the centre column, where the two mirrored cores meet.

The centre column carries the lines that both cores share straight across, with a vertical Metal5 bus for each net that has to reach the control or bias devices. The cross-coupling caps stand on the axis in two pairs. XCxi and XCxq sit above and below the common line, XCki and XCkq above and below the couple line. The I core's common and couple lines jog down to the lower caps and the Q core's jog up to the upper ones, so each core's node lands on the cap driven by the other core's tail. Each tail runs on a TopMetal2 strap, the I tail on the left to both upper caps and the Q tail on the right to both lower caps.

Each bank switch has a substrate tie on either side. Bit 4's switch is 41.0 um of active, whose middle lies 21.5 um from the side ties, so it also has a tie strip under its source bar, taken down on a Metal4 riser to the vss line below the core. No part of N+Activ then lies more than 20 um from a tie (LU.b). Each 5 pF half of the varactor bias caps joins its riser through nine TopVia2 cuts, all inside a TopMetal2 pad that encloses them by at least 0.5 um (TV2.d).

The band controls (five rppd loads of 396 um, their pull-downs and inverters, and the band3 and band4 tail switches) are placed in a row below the cores, and the tail-mirror, enable, base-bias, varactor-bias and bias_k devices in a row above them. Each row has a field of Metal3 lines, one a net, and every device pin drops to its line on its own Metal4 riser. The six 5 pF halves of the varactor bias caps stand in two columns of three beside the cores.

## 2. Floorplan

The blocks are placed as listed below, in um of the top cell qvco_core, whose origin is the I core's plus column at the bottom of its bank.

| Block | x | y |
|---|---|---|
| I core (qvco_core_cell) | -44.9 to 133.7 | -2.0 to 270.8 |
| Q core (mirrored about x = 187.67) | 241.7 to 420.2 | -2.0 to 270.8 |
| Band control buses (Metal5) and ground bus | 140.3 to 166.7 | -20.8 to 282.4 |
| XCki, XCkq (2 pF), XRki, XRkq | 169.4 to 205.9, 134 and 238 | 96.9 to 176.3 |
| XCxi, XCxq (1 pF) | 174.7 to 200.7 | 195.6 to 254.0 |
| Bias buses (Metal5) | 207.8 to 214.5 | 137.6 to 282.4 |
| Band controls and their line field | -39.5 to 378.5 | -57.1 to -3.6 |
| Biasing and its line field | -39.5 to 276 | 273.6 to 326.5 |
| Varactor bias caps, three a side | -105.3 to -47.5 and 422.8 to 480.6 | 91.6 to 271.0 |

Each core is built in rows from the bottom, as listed below, with the tank buses running through all of them.

| Row | y (um) | Contents |
|---|---|---|
| Bank bits 4 to 0 | drain4 -1.0 to gate0 99.5 | cap pair in the columns, switch between them, a 198 um plate resistor beside each cap; bit 4's tie strip at -0.6 to 0.4 |
| Fixed cap | 104.5 to 126.0 | XCf under the plus bus, its bottom plate on Metal5 to the minus bus |
| Coupling slice | couple 136.6 | XVkp, XVkn with their gates on TopMetal1 to the tank buses |
| Slices d, c, b | bias_d 147.2, bias_c 168.2, bias_b 188.5 | coupling caps in the columns, slices on the common spine or beside the columns |
| Slice a | vdd 218.1 | pmos slices on the tank buses |
| Tuning feed | common 224.8, vtune 226.5 | XRc on the common spine (Metal4) |
| Base drive | base_bias 231.9 | XCdp, XCdn and their resistors |
| Pair | tail 249.3 | eight npn13G2 interleaved p n n p p n n p |
| Tails | vss 255.2, tail gates 266.9 to 269.3 | XMt3, XMt, XMt4 on a source strap |

## 3. Results

The figures below come from the sign-off tool on signoff/qvco_core.toml at commit ec59460, layout from the extraction where stated. DRC, LVS and extraction have no corner. CPU time is user plus system time of each `signoff run --only` command on this machine.

| Check | Result | CPU time |
|---|---|---|
| drc (kit's KLayout decks, density not run) | 0 violations | 20.3 s |
| lvs against circuits/qvco_core.spice | 186 devices and 16 ports match | 8.9 s |
| pex (Magic, capacitance only) | wiring_fF = 3509.2 | 5.2 s |
| faults (layout_own_core_coupling) | caught by lvs | 21.5 s |
| make layout (GDS and plot) | | 7.0 s |

The bounding box is 616.6 um by 383.6 um, and the tool's figure area_um2 is 236,530 um2. The extracted netlist (build/extracted/qvco_core.spice) gives the wiring capacitance of the core's nodes listed below, summed over every coupling.

| Net | I core | Q core |
|---|---|---|
| tank plus (tank_ip, tank_qp) | 73.1 fF | 73.1 fF |
| tank minus (tank_in, tank_qn) | 80.5 fF | 80.5 fF |
| tail | 72.1 fF | 71.9 fF |
| common | 58.4 fF | 57.5 fF |
| couple | 40.9 fF | 41.1 fF |
| base_p, base_n | 10.7 fF, 11.4 fF | 10.7 fF, 11.4 fF |

The estimated wire loads that the schematic carried (30 fF a tank side, 10 fF on the tail, 20 fF on common) are removed, because LVS compares against the schematic and the extraction now carries the wiring. The tank minus side carries 7 fF more than plus. It also holds the bottom plate of XCf with its Metal5 strap, and its collector line is the longer one. Both tail straps run down to the lowest cross-coupling cap, whichever caps they feed, so the two tails carry the same load. The straps couple the tails to each other by 7 fF. The core bench on the extraction is in Section 5.

One size change was made for the layout, with the same electrical value, as listed below.

| Device | Schematic before | Now | Reason |
|---|---|---|---|
| XCvb, XCvc, XCvd | one cap_cmim of 80 um each | two of 56.6 um each (XCvb and XCvb2, and so on) | MIM.g allows at most 5625 um2 a device |

Every rppd is drawn as an even number of upright segments of one PCell in series, so both free ends come out on one side, and LVS merges them. The 198 um plate resistors have 16 segments of 12.4 um, the 396 um loads 16 of 24.8 um, and even XRc (6 um by 2 um) is two segments of 1 um. Currents in the wiring are not checked by the sign-off tool. The tail and ground paths are drawn wide for up to 6 mA a core (2 um emitter line, 2 um tail drain risers and drain bars with via columns, a 2 um ground line in each core and a 2 um ground bus), and the collector lines are 1.2 um.

## 4. Simulated netlist

Magic's netlist holds every MOS finger and every resistor segment as a device of its own (348 MOS and 472 rppd against the schematic's 66 and 53), with a node at each joint and 472 resistor bodies that only capacitors touch. A plateau run of the qvco level (band 0, 0.3 ns at tt, 5 ps step) took 178.8 s of analysis on ngspice's SPARSE solver, almost all of it in matrix factoring, and 6.2 s on KLU, against 3.0 s for the schematic. Over 3 ns the same deck took 20.4 s on KLU against 8.2 s for the schematic.

The runs above and in the table below are scratch ngspice runs of the bands bench's plateau deck, taken from its run on the layout of commit 649aba3 (`signoff sim` at tt), with the netlist swapped and the record cut. The benches therefore simulate the netlist that layout/reduce_extraction.py writes from Magic's, named by the cell's extracted key in both configurations and made by `make extract`. Fingers that share all four nets, model and length become one device with ng fingers and summed width, areas and perimeters. A chain of rppd segments whose joints reach nothing else becomes one rppd of the summed length, as LVS merges it, which leaves out the contact heads of the inner joints (at most 2% of the 100 and 200 kohm bias and control resistors). Each capacitor on a joint is split between the chain's ends by its place along the chain, and each net of capacitors alone is replaced by the star-mesh equivalent of its capacitors. The sign-off tool's pex check accepts the result as an extraction of the cell.

| Netlist (plateau deck, band 0, vtune 0.6 V, tt) | Devices | Capacitors | 3 ns run | Frequency |
|---|---|---|---|---|
| schematic, without the wire loads | 186 | 0 | 8.2 s | 4212 MHz |
| Magic's extraction, KLU | 887 | 4559 | 20.4 s | 4109 MHz |
| merged extraction, KLU | 186 | 601 | 9.1 s | 4100 MHz |

The merged netlist runs 9 MHz (0.2%) below Magic's in this deck, whose frequency is read over the 1.2 to 3 ns of a start, and 12% slower than the schematic. The capacitance that its capacitors sum to is 2695 fF against Magic's 3509 fF, because the resistor bodies' capacitors now stand in series, which is the same load.

## 5. Results on the extraction

The configuration signoff/qvco_core.toml passed as a whole on commit 67a5a43 (`signoff run signoff/qvco_core.toml -j 1`, SIGNOFF PASS, lock not compared in that worktree) in 395 CPU-s of user and 5 s of system time. Its core bench read core_iq_error 0.095 to 0.104 degree (worst at ff) against the specification's 3 degree, in 111 to 129 CPU-s a corner.

The bands bench on the extraction (`signoff sim` of commit 67a5a43, one corner each) gives the figures below against the schematic's in the CI run of commit 7108db4. The tank moves down by 3.3 to 3.4% at the top band and by 0.6% at the bottom one, as the wiring adds about 45 fF a side to the tank, a larger share of the small capacitance of the high bands.

| Figure | tt | ss | ff | Schematic tt / ss / ff |
|---|---|---|---|---|
| f_low_mhz (range_low, at most 3700) | 3336 | 3196 | 3476 | 3357 / 3219 / 3497 |
| f_high_mhz (range_high, at least 3850) | 4172 | 4038 | 4280 | 4318 / 4179 / 4424 |
| overlap_pct (band_overlap, at least 30) | 90.16 | 37.79 | 70.89 | 138.6 / 76.8 / 109.3 |
| CPU time | 381 s | 374 s | 421 s | 270 / 294 / 330 s |

The benches of the synthesizer that hold the core ran at ss on the extraction, with the re-centred loop filter of the model notes, Section 6.1 (`signoff sim`, one bench at a time, commits 29f29cd to cb924b3), as listed below against the schematic's figures of the CI run of commit 7108db4.

| Row (figure) | Extraction, ss | Schematic, ss | CPU time |
|---|---|---|---|
| iq_error (qvco.iq_error_deg, 10 samples) | 2.017 deg (sample 3) | 1.529 deg | 1228 s |
| vce_peak (qvco.vce_peak_v) | 1.539 V | 1.536 V | |
| sense_read (qvco.sense_errors) | 0 | 0 | |
| lock_corners (loop.settle_error_ps) | 6.05 ps | 12.38 ps | 2399 s |
| correction_corners (loop.correction_mv) | +2.73 mV | +1.626 mV | |
| lag_drift (loop.lag_drift_ps) | -14.97 ps | -19.43 ps | |
| agreement (loop.agreement_pct) | 7.07% | 19.63% | |
| relock (standby.relock_us) | 2.17 us | 2.082 us | |
| ref_spur (refspur.spur_dbc) | -66.64 dBc | -66.44 dBc | 175 s |

## 6. Design failures

1. The free ends of a segmented rppd were taken from its top, and LVS found 6 resistors where 2 were drawn with the plate nets each holding two ends. The PCell joins its first two segments at the top, so with an even count both free ends are at the bottom. The script now takes the free ends as the pins that no joining bar touches.
2. pSD.b failed between the npn13G2 devices at a 7.0 um pitch, because the PCell's pSD is 6.7 um wide and the gap was 0.3 um. The pitch is 7.4 um.
3. V3.b1 and V4.b1 failed in via arrays of 4 by 4 in 2 um pads, which need a wider space. Arrays stop at 3 by 3.
4. LVS found the tank ports without their cap top plates, because no TopVia2 joined the plates to the tank buses. Each plate under a bus gets a TopVia2 array.
5. The coupling slice's sources reached Metal3 at their own height, apart from the drains' Metal3 and the couple line. A Metal3 strap joins them.
6. MIM.g failed on the 80 um bias caps (6400 um2 against 5625 um2). Each is two parallel caps of 56.6 um, in the schematic and the layout.
7. TM1.b failed between a bias cap's TopMetal1 plate and the pad of its riser, 1.60 um apart. The risers stand 1 um further out.
8. In the device rows, the source wire of a device tied to its tap ran under the tap without touching its Metal1, and LVS found vdd and vss without those sources. A Metal1 strip joins the source wire to the tap.
9. A drop from a Metal5 plate to Metal4 drew no via, because the stack was asked for from the upper metal to the lower one and came out empty. The drop now orders the pair.
10. The bias_k buses beside XRki and XRkq did not reach the bias_k line, because their names were not mapped to the net. LVS found bias_k split in three.
11. After a script error, make kept the GDS of the previous run and sign-off judged it. The rule now removes the GDS before it draws.
12. The middle of bit 4's switch lay 21.5 um from its side ties, beyond the 20 um of LU.b, because the ties stood only at the ends of its 41.0 um of active. A tie strip under the source bar, dropped to the vss line below the core, now reaches all of it.
13. The TopMetal2 pad of each varactor bias cap ended 1 um past the cap's centre, so one column of its three by three TopVia2 cuts lay outside it (TV2.d, 18 cuts over the six caps). The pad now reaches 3 um either side of the centre.

## 7. Planted fault

tests/faults/layout_own_core_coupling.patch draws the I core's jog to the upper caps instead of the lower ones, a slip in one jog's direction that affects both cap pairs. Its [[fault]] entry in signoff/qvco_core.toml rebuilds with `make layout` and expects lvs to fail, which it did (net counts and unmatched nets, 21.5 s CPU).

## 8. Not run

DRC density rules and antenna rules are not run by the tool for this cell. The kit's KLayout deck, run without its density and antenna rules (`run_drc.py` of the kit, maximal rule set, `--no_density`) on the layout before the mends 12 and 13 of Section 6, found no violation. Its LU.b, as written, flags only an N+Activ shape that no part of a tie's 20 um reach touches, and its TV2.d did not flag the cuts that lay wholly outside TopMetal2. Both faults were located in the GDS by a scratch KLayout script, not part of the project, that lists every part of N+Activ in PWell beyond 20 um of a ptap and every TopVia2 outside TopMetal2. That script and the kit's deck found none on the mended layout; neither runs in CI. Electromigration is not checked.
