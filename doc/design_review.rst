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
       ``iq_buffer`` bench (sequence and swap). The logic case that sets swap
       is not built yet.
   * - R5
     - In standby the PFD kept running on the reference, raising loss of lock
       and starting the wake with a whole period of error.
     - serious
     - PFD held reset by enable; lock detection and LMS frozen in standby;
       first count after release shortened.
     - PFD enable is built and held low in the loop bench before the start.
       The ``standby`` bench is not built yet.
   * - R6
     - Band search over 512 cycles could end a step plus a count away from the
       target, out of reach of a mid-window preset.
     - serious
     - Count over 2048 cycles, compare the two neighbours, count both end codes,
       each band tunes two steps, window comparators step the band.
     - ``bands`` bench (two steps a band, overlap). The band-search logic case
       is not built yet.
   * - R7
     - A 1 ps sine INL gives -38.3 dBc in band, and loop peaking brings it past
       the -36 dBc limit.
     - serious
     - DTC INL target 0.5 ps, LMS gain error target 0.25%.
     - ``dtc`` bench prints the INL. The model case is not built yet.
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
     - Not built yet (logic bench).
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
       nearest trim code). The calibration-failure report is not built yet
       (lock_detect in signoff/pending).
   * - S2
     - A channel word written in lock (N = 29.6 to 30.8) moves the target by
       about 95 MHz, more than one band step. The window rule steps the band
       once after lock, which never comes, so the loop stays unlocked. A word
       written in standby and loss of lock end the same way.
     - serious
     - The sequencer restarts from the band search after a changed channel
       word (at wake if it was written in standby) and after loss of lock.
     - Not built yet. The rule stands in the sequencer row of signoff/pending.
