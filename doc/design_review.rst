.. ------------------------------------------------------------------------------
.. design_review.rst        faults found in the plan and their cover
.. ------------------------------------------------------------------------------

=====================================
dryquadsynth design review findings
=====================================

1. Findings of the plan review
==============================

The plan was reviewed against the specification before any block was designed,
by working concrete cases through it by hand. Each finding below changed the
plan. The last column names the bench, test or run that covers it, and says
plainly where that cover is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - Varactor gates at the tank's DC level (vdd) put the MOS varactors on the
       flat part of their C-V curve over most of the pump window, so Kv falls
       near zero and varies 4 to 12 times across it.
     - serious
     - Gates AC-coupled to the tank through cap_cmim and biased from a replica
       fed by bias_var, so the C-V step sits at mid-window; staggered slices.
     - ``varactor`` bench (C-V midpoint of each slice and the tank's Q, run at
       each corner by ``make bench`` outside CI, figures in the QVCO design
       notes) and ``bands`` bench in CI (Kv at 0.7, 1.25 and 1.8 V for every
       band). In the CI run of commit 8e599cb (schematic) the lock band holds
       50.8, 62.3 and 47.5 MHz/V at tt, within 25% of the middle, but 54.1,
       70.3 and 27.3 MHz/V at ss and 26.4, 77.9 and 69.1 MHz/V at ff, so the
       25% aimed at is not met at ss and ff.
   * - R2
     - The bandwidth row read as the closed-loop -3 dB point, which lies at
       2.3 MHz for a 1.5 MHz crossover and 62 degrees.
     - serious
     - The row is the open-loop crossover; the model prints the -3 dB point
       and the peaking beside it.
     - tests/test_loop.py (known answer: -3 dB at 1.53 times the crossover at
       62 degrees).
   * - R3
     - A kit flip-flop as the early detector decides 60 to 110 ps away from the
       loop's lock point, so the sign-sign LMS stalls and lock is never declared.
     - serious
     - Symmetric arbiter with matched ref and fb paths and a 4-bit trim on ref
       against a fixed bank on fb. The reset pulse is about 0.6 ns rather than
       200 ps, because the sg13_hv level shifters of the pump need it, so a 2%
       pump mismatch moves the lock point 8 to 19 ps and the trim step is
       2.0 to 3.2 ps.
     - ``pfd`` bench (skew sweep, arbiter 50% point against the pump's
       zero-charge point, the pump 2% off either way), whose trim margin the
       project's row trim_reach holds at every corner.
   * - R4
     - The QVCO can start with either I/Q sense, and the receiver then sees its
       spectrum mirrored.
     - serious
     - iq_buffer reads the sense (sequence) and swaps Q when told.
     - ``qvco`` bench with mirrored start kicks (signed phase of both runs) and
       ``iq_buffer`` bench (sequence and swap). Logic bench case wrong_sense,
       in Icarus around the testbench's plant.
   * - R5
     - In standby the PFD kept running on the reference, raising loss of lock
       and starting the wake with a whole period of error.
     - serious
     - PFD held reset by enable; lock detection and LMS frozen in standby;
       first count after release shortened.
     - PFD enable is built and held low in the loop bench before the start.
       ``standby`` bench on the behavioural model at 125 C with the logic
       through d_cosim (no up pulse in standby, first feedback edge 87.5 ps
       after wake at tt, ss and ff), logic bench cases standby,
       standby_window and standby_window_held, which check the first edge,
       and tests/test_behavioural.py. The first count after a release also takes
       off one period when the held residue is at least one half.
   * - R6
     - Band search over 512 cycles could end a step plus a count away from the
       target, out of reach of a mid-window preset.
     - serious
     - Count over 2048 cycles, compare the two neighbours, count both end codes,
       each band tunes two steps, window comparators step the band.
     - ``bands`` bench (two steps a band, overlap). Logic bench cases cold_*,
       below_every_band and above_every_band in Icarus. The sweep of the
       target across one band step is not built.
   * - R7
     - A 1 ps sine INL gives -38.3 dBc in band, and loop peaking brings it past
       the -36 dBc limit.
     - serious
     - DTC INL target 0.5 ps, LMS gain error target 0.25%.
     - The model bench reads the INL at its corner and tests/test_model_spur.py
       holds the 1 ps case (-38.3 dBc).
   * - R8
     - The plan's bench times did not fit the CI budget, and a carrier-rate
       behavioural oscillator forces about 50 steps a carrier cycle.
     - moderate
     - The behavioural oscillator and divider emit only the divided edge; each
       bench measures only what it needs.
     - CPU time of every bench at each corner, printed as cpu_s and listed
       in doc/cpu_time.rst. The loop bench also prints the CPU time of each of
       its three long ngspice runs (settle_cpu_s, free_cpu_s, full_cpu_s), and
       .ci/run prints the CPU time of every sign-off run and of the whole run.
       The settling run lasts 2.0 us, down from 2.4 us, and the qvco bench runs
       at a 5 ps step that step-halving justified.
   * - R9
     - Lock and LMS leaned on early toggling, which a quiet loop never does.
     - serious
     - Lock from the cycle count, window flags and a settled trim; LMS updates
       only over windows with a balanced residue.
     - Logic bench cases integer_30, near_integer, mismatch_* and
       early_late in Icarus. With early a cycle late, the gain walks unless the
       logic's early_lag bit is set (logic notes).
   * - R10
     - The mod feedback across the CML-to-CMOS boundary cannot close within one
       input period at the slow corner.
     - serious
     - Keep the converters out of that path.
     - ``divider`` bench at 3.85 GHz with P stepping every cycle (count error and
       mod_in setup slack at the CML cell), run at each corner by ``make bench``
       outside CI, figures in the divider design notes. In CI the count is held
       by the loop bench's count rows at 3.7875 GHz.

2. Cases of a second review of the plan
=======================================

A second reading of the plan and the specification gave two more cases. Each
was checked against the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - With up 2% stronger than down, charge balance over the PFD reset pulse
       puts the lock point a few ps off zero skew. A trim that can only delay
       ref reaches one sign of that offset, so the trim loop ends at a rail, lock
       is never declared, and no calibration failure reports it.
     - serious
     - The fb input of the arbiter carries a fixed trim bank, so trim moves the
       threshold both ways from its start at mid-code. The trim step is about
       2.5 ps at tt, so the reach (-17 to +21 ps at tt) covers the 2% case at
       both signs, and the pump's dump follower has a second stage, which
       alone had turned a 2% mismatch into 46 ps. The logic must report a
       calibration failure when trim sits at an end code with early
       unbalanced.
     - ``pfd`` bench with the pump 2% off either way (zero-charge point and
       nearest trim code). Logic bench case trim_end raises the
       calibration failure.
   * - S2
     - A channel word written in lock (N = 29.6 to 30.8) moves the target by
       about 95 MHz, more than one band step. The window rule steps the band
       once after lock, which never comes, so the loop stays unlocked. A word
       written in standby and loss of lock end the same way.
     - serious
     - The sequencer restarts from the band search after a changed channel
       word (at wake if it was written in standby) and after loss of lock.
     - Logic bench cases channel_change and standby_channel in Icarus.

3. Findings of the review of the first loop
===========================================

The first closed loop was read as a designer reads it at a review, from the
netlists, the bench scripts and the waveforms of a clean-clone CI run. The
table below gives each finding with its fix and the run that covers it. The
figures are from ``signoff sim`` runs of single benches on the schematic, on
the working tree on top of commit 1bac7b4, unless the cell names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - The core npn13G2 reached a peak Vce of 1.61 to 1.62 V, over the
       1.6 V that the kit's model states.
     - serious
     - The upper base-divider resistor went from 4 to 3.12 kohm, so the bases
       sit lower and the swing leaves more headroom.
     - Row vce_peak on every qvco sample. 1.553, 1.518 and 1.552 V at tt, ss
       and ff (sample 7). In the CI run of commit c5c1fef the highest sample
       reads 1.575, 1.539 and 1.568 V.
   * - F2
     - I/Q error was read on band 15 at 1.25 V only.
     - serious
     - The qvco bench picks, at its corner and sample, the band and vtune for
       3.70 and 3.85 GHz, and runs both kick senses on each.
     - Row iq_error. Sample 7 at ss reads 3.28 degrees at 3.85 GHz (band 7,
       1.50 V) in the CI run of commit c5c1fef, over the limit, so iq_error is
       pending. The worst sample reads 2.21 degrees at tt and 1.97 at ff. The core before the
       F1 change reads 3.25 degrees in the same case.
   * - F3
     - The settling run's first feedback pulse came before the first divided
       edge and was judged as the start (2071 ps at tt).
     - serious
     - The pulse came from the DTC, enabled through the operating point, whose
       latch sat at its balance and broke after about 3.6 ns. The decks hold
       the DTC disabled through the operating point. The start is judged on
       the first feedback edge after the first divided edge, and an earlier
       feedback edge fails the run.
     - loop bench, start_error_ps 555.1, 565.8 and 546.7 ps at tt, ss and ff.
   * - F4
     - The ten cycles started with the oscillator about 1000 ppm off, so the
       lag drifted.
     - serious
     - The pump waits ten reference periods so that the frequency error can
       be read before it acts. The error is still 264 to 575 ppm, from the
       QVCO's own bias nodes settling after the start (closed-loop notes,
       failure 6). A start of those nodes at their steady values brought the
       drift to -24.5 ps at ss and -1.6 ps at tt but turned the correction's
       sign, so it is not in the bench (closed-loop notes, Section 3). Not
       fixed.
     - Row lag_drift, pending: 97.3, 54.3 and 106.4 ps at tt, ss and ff in
       the CI run of commit c5c1fef.
   * - F5
     - C1 and C2 were typed twice.
     - moderate
     - The loop bench reads C1, C2 and R from the filter netlist.
     - tests/test_closed_loop.py.
   * - F6
     - CI needed more CPU than a two-core machine gives in 120 minutes.
     - serious
     - The pfd, refspur and model benches and the bands plateaus were
       shortened. The loop, qvco and bands benches are still over their
       shares, so CI is over 200 CPU-minutes. Not fixed.
     - The CPU total printed by ``.ci/run`` (293.3 CPU-minutes in the CI run of
       commit d022855), and doc/cpu_time.rst.
   * - F7
     - Bandwidth was judged at one Kv.
     - serious
     - The model bench measures the bands in use at the corner and judges the
       crossover and phase margin over every lock point that the band search
       and the window rule can leave, at the channel's ends and at 14 channels
       between. The logic has an icp register with a table by band.
     - Rows bandwidth and phase_margin. Kv falls at the high end of the
       window at ss and at the low end at ff, because the varactor gates
       follow vdd, so channels that lock near that edge give a crossover under
       1.05 MHz. An icp table by band cannot help, because Kv changes along
       each band's window. A four-slice varactor whose nmos gates do not
       follow vdd holds Kv within a factor of 1.7 over the window at every
       corner in a settled C-V reading, but is not yet judged with the loop
       (QVCO notes, Section 8).
   * - F8
     - DTC range was shown at tt only.
     - serious
     - The model bench sweeps the DTC at its corner.
     - Row dtc_range, 440.8, 573.0 and 326.0 ps at tt, ss and ff.
   * - F9
     - The trim step leaves an arbiter offset that stalls the LMS.
     - serious
     - The model's spur is judged with the offset at half a measured trim step,
       both signs, and at the offset the model bench measures.
     - Row frac_spur, -40.5, -39.1 and -41.8 dBc at tt, ss and ff in the CI
       run of commit d022855. The trim loop need not toggle while the LMS
       runs.

4. Findings of the review of the updated plan
=============================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - G1
     - The sense read by iq_buffer had no row.
     - serious
     - The qvco bench compares sequence with the sign of the measured phase in
       every case.
     - Row sense_read, 0 in every case of every sample at tt, ss and ff in the
       CI run of commit c5c1fef.
   * - G2
     - The CPU table did not add up, and the qvco cases were too costly.
     - serious
     - Each qvco case starts from the operating point with the tank kicked and
       stops once the phase has settled. Halving the 5 ps step moved the phase
       by 0.010 degree (QVCO notes).
     - A qvco sample still takes 2.5 to 4 CPU-minutes against its share of
       one, so F6 stays open. A faster bench that starts the tails and base
       bias at their steady values took 44 to 124 CPU-seconds a sample at ss
       and ff, but stopped on too small a time step at tt, so it is not in use
       (QVCO notes, Section 7).
   * - G3
     - The window rule could fire during wake after a droop.
     - moderate
     - The logic holds the window rule from standby entry until lock is
       declared again after wake.
     - Logic bench cases standby_window and standby_window_held. The standby
       bench runs the logic through d_cosim and reads tune_low for up to 82.3
       cycles after wake at ff, over the 64 of the rule, with the band kept,
       no status bit raised and relock 1.946 us.

5. Findings of the review of the logic and the model
====================================================

The landed logic, loop model, standby bench and QVCO notes were read against
the specification, and four of the logic's faults were reproduced in Icarus
on a scratch bench. The table below gives each finding with its fix and the
run that covers it. The figures are from ``signoff sim`` runs of single
benches on the schematic, on the commit named in the cell, unless the cell
names the CI run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - H1
     - The model and bands benches read Kv 0.75 ns after each vtune step,
       while the AC-coupled varactor gates still followed it, and the
       three-slice core read a settled Kv of 5.3 to 97 MHz/V at ss.
     - serious
     - A four-slice varactor (two hv pmos slices over two hv nmos slices, the
       nmos gates biased from bias_var through a ground-referred string) whose
       biases do not follow vdd. Kv is read settled, each level from its own
       operating point (oscillator.settled), and a 20 mV tuning step at the
       lock point gives the settled gain, the instant share and the time
       constant, which the Verilog-A oscillator, the loop equations and the
       settling run's behavioural oscillator carry.
     - Model bench on commit 1449fd7: settled Kv 61.1 to 95.3, 55.6 to 95.1
       and 57.7 to 93.8 MHz/V at tt, ss and ff, tune_tau_ns 0.16 to 0.22.
       Rows bandwidth and phase_margin.
   * - H2
     - The core's bias nodes settled over 20 to 45 ns, which costs 6 to 11
       degrees of margin and kept the ten cycles hundreds of ppm off.
     - serious
     - Every AC-coupled slice terminal returns through 3.1 to 3.6 kohm (about
       1.3 ns), every string node holds 10 pF, bias_k comes from a pmos
       follower, and the tail gate is charged at enable. The tank's q_min
       falls from 37.2, 35.8 and 39.7 to 27.9, 33.5 and 22.4 (varactor bench).
       The ten cycles run on the 125 MHz reference, with the filter level
       found by free runs of the whole deck.
     - A 20 mV vtune step settles within 3% in 2 ns and 1% in 6 ns (band 8,
       ss, QVCO notes). After an enable bias_k and the couple nodes still take
       about 20 ns, over the 5 ns aimed at, listed as qvco_enable_settling.
       Row lag_drift.
   * - H3
     - The model chose an icp code per band and per corner that no part can
       hold.
     - serious
     - icp is code 4 on every band, the logic's reset table, which the model
       reads from the RTL and prints as icp_table_word.
     - icp_table_word 9586980 (code 4 in all eight entries) at tt, ss and ff,
       model bench on commit 1449fd7. A logic bench case checks code 4 on all
       32 bands with the table on and off.
   * - H4
     - A band step left the trim loop running through the preset and
       pull-in, so the part could end in FAILED.
     - serious
     - A band step clears trim_run, and TRACK starts it again after its
       settling count. Trim windows with a cycle slip or a window flag are
       dropped.
     - Logic bench cases band_step_trim_15 and band_step_trim_0.
   * - H5
     - FAILED entered from lock kept lock and loop_enable.
     - serious
     - Every entry to FAILED clears lock, drops loop_enable and sets preset.
     - Logic bench case lms_rail (cause 010, lock low).
   * - H6
     - Standby and wake left FAILED and enabled the loop on the failed band.
     - moderate
     - FAILED holds across standby and wake until a new channel word.
     - Logic bench case failed_standby.
   * - H7
     - No case woke the QVCO in the other sense.
     - serious gap
     - Cases with the other sense at wake in the logic bench and in the
       standby bench.
     - Logic bench case standby_other_sense. Standby bench wake case, in
       which swap changes at the wake: relock 1.666 us at tt and 1.922 us at
       ff (working tree on top of commit 6884597).
   * - H8
     - The standby bench used typical loop figures at ss and ff.
     - serious
     - The standby bench measures at its corner at 125 C every figure it
       uses and prints each (standby notes, Section 1).
     - Row relock: 1.930, 2.058 and 2.538 us at tt, ss and ff (standby bench,
       model with the logic co-simulated, block figures from the schematic,
       standby notes). The first feedback edge after a wake lands 199 ps from
       the reference at tt but 603 ps and -1904 ps at ss and ff, listed as
       wake_alignment.
   * - H9
     - The jitter estimate takes shortcuts in its method (8 kicks, one bias
       point, no flicker, the DTC and divider as an allowance).
     - moderate
     - Not yet changed.
     - Listed as jitter_dtc_divider. The row jitter reads 0.86, 1.00 and
       0.85 ps on commit 1449fd7 on the present method.
   * - H10
     - The QVCO notes cited a design kept off the main branch.
     - moderate
     - The four-slice design is the netlist in use, and the notes cite only
       what is in the project.
     - QVCO notes, read against the tree.
   * - H11
     - Under div's short pulse the DTC curve bent: -35.9 dBc at tt (scratch run, model).
     - serious
     - x held by one strong nmos; model reads both widths.
     - Row frac_spur -40.67 to -38.63 dBc (CI run of commit 2b8759f, model).

6. Findings of the review of the updated plan, turn 3
=====================================================

The plan as changed for H1 to H10 was checked by hand calculation with its
own filter equations. The table below gives each finding and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - J1
     - A Kv count in the band search would overflow its counter.
     - serious
     - The Kv measurement is not in the plan, so no such count exists.
     - None needed while no such count exists.
   * - J2
     - A Kv read at mid-window cannot set icp for a lock point at a window
       end.
     - serious
     - One icp code (H3), the flat varactor (H1) and the filter re-centred
       on the measured settled Kv and Icp R: R 8.90 kohm, C1 47.8 pF,
       C2 3.17 pF.
     - Rows bandwidth (1.892, 1.823 and 1.942 MHz) and phase_margin (61.16,
       59.86 and 60.23 deg) at tt, ss and ff, worst over every lock point,
       model bench on commit 1449fd7.
   * - J3
     - Other icp codes or window ends move the pump's zero outside the trim
       reach.
     - serious
     - The pfd bench reads the reach at icp 4 and at vtune 0.6 and 1.9 V with
       the pump 2% off either way. The down switches were narrowed with a
       faster turn-off, and a 3 kohm rppd ahead of each trim bank holds the
       step near 2.8 ps at every corner.
     - Row trim_reach: 2.80, 3.29 and 4.09 ps at tt, ss and ff with the
       keeper on the PFD flip-flop's qb (PFD and pump notes, Section 3).
   * - J4
     - The CPU table left out the settled Kv.
     - serious
     - The model reads one band's settled levels and the bank's share from a
       second band, checked on a third. The standby bench reads only the
       lock band's settled Kv.
     - Each bench's CPU in doc/cpu_time.rst, from the CI run.

7. Findings of the drawn QVCO core
==================================

The drawn core was checked by its own sign-off configuration and then
simulated in every bench that holds it. The table below gives each finding
met on the way and its cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - Magic's netlist of the core holds every MOS finger and resistor
       segment apart. A plateau run took 80 times the schematic's time on
       the SPARSE solver and 2.5 times on KLU, which no bench budget holds.
     - serious
     - layout/reduce_extraction.py merges fingers and resistor chains and
       replaces the nets of capacitors alone by their star-mesh equivalent.
       The sign-off tool's pex check accepts it as an extraction of the cell.
     - Layout notes, Section 4: 0.2% from Magic's netlist in frequency and
       12% over the schematic's run time.
   * - L2
     - The wiring lowers the settled Kv to 47.5 to 82.2 MHz/V, and the
       crossover at ss to 0.991 MHz, under the bandwidth row.
     - serious
     - The filter re-centred on the drawn core's Kv, now with the sizes of
       L5.
     - Row bandwidth, model bench on the extraction (model notes,
       Section 6).
   * - L3
     - The drawn bank's bits are not exactly binary, so one share of a code
       missed the model's check band by up to 13.5% of its span.
     - moderate
     - A share of a code on each side of the band read in full, and a check
       band between.
     - bank_check_pct 3.19 to 8.25% (model notes, failure 17).
   * - L4
     - The 10 pF bias caps of 80 um exceed the kit's largest MIM device.
     - moderate
     - Each is two parallel caps of 56.6 um, in the schematic and the layout.
     - drc of signoff/qvco_core.toml, zero violations.
   * - L5
     - The oscillating core's tuning pin, 2.5 to 3.0 pF, sits across C2
       and lowers the margin to 49.1 deg at ss.
     - serious
     - The model reads the pin. C2 0.5 pF, C1 48 pF, R 10.1 kohm.
     - phase_margin 58.94 to 60.33 deg (model notes, Section 6).
   * - L6
     - Bit 4's switch has 41.0 um of active with ties at its ends only, so
       its middle lies 21.5 um from a tie, beyond LU.b's 20 um.
     - serious
     - A tie strip under its source bar, dropped to vss below the core.
     - A scratch KLayout script on commit 9359b4a: none. Not in CI: the
       sign-off's DRC passed it before.
   * - L7
     - One column of each bias cap's TopVia2 cuts lies outside its
       TopMetal2 pad (TV2.d, 18 cuts).
     - moderate
     - The pad reaches 3 um either side of the cap's centre.
     - A scratch KLayout script on commit 9359b4a: none. Not in CI: the
       sign-off's DRC passed it before.

8. Findings at the LO outputs
=============================

The table below gives the finding met when the I/Q phase was read where the
receiver's mixers take it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Cover
   * - M1
     - Buffer mismatch gives 5.7 to 15.8 deg at the LO outputs, unseen at the tanks.
     - serious
     - None yet after three attempts.
     - Row iq_error, pending (iq_buffer notes, failures 21 to 24).
