.. ------------------------------------------------------------------------------
.. cpu_time.rst             CPU time of every bench on one core
.. ------------------------------------------------------------------------------

=========================
dryquadsynth bench times
=========================

1. Budget
=========

CI may run on a machine of two cores within a 120 minute limit, so the whole
of ``.ci/run`` must stay within 200 CPU-minutes. Every ngspice run sets one
thread, and the benches that print ``cpu_s`` count the bench and every
simulator it started. ``.ci/run`` prints the CPU time of each ``signoff run``
and of the whole run at its end.

The budget is not met. No CI run has been made of the four-slice core. Its
single-bench ``signoff sim`` runs took, a corner, 32 to 40 CPU-minutes for the
loop bench (1941 s at tt, 2382 s at ff, with one retry of the ten cycles), 26 to
35 for the qvco bench over ten samples, 5.8 to 6.7 for the standby bench, 6.9 to
7.5 for the model bench, 5.5 to 6.1 for the bands bench, 2.0 to 2.5 for the pfd
bench and 2.2 to 3.0 for the new model_spur bench, on a machine shared with other
runs (closed-loop, QVCO, standby, model and PFD notes). That puts ``.ci/run`` near
300 CPU-minutes. The tables below are from the earlier core.

The CI run of commit d022855 took 293.3 CPU-minutes,
because the loop and qvco benches each take about three times their share and
the bands bench twice its share. The list of open items holds this as
``ci_cpu``.

2. Times measured at ss before the benches changed
==================================================

The shares below were set from one run of each of the three costly benches at
ss on one core, taken before they were changed.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Run
     - CPU
     - Source
   * - one qvco case, band 15 at 1.25 V, 12 ns
     - 21.6 s
     - ``qvco`` scratch run at ss, nominal, load 0.4 (QVCO notes)
   * - one bands sweep, 32 bands
     - 11.3 min
     - ``signoff sim`` at ss alone on an idle machine
   * - one loop run
     - 29.2 min
     - ``cpu_s`` of the loop bench at ss in the CI run of commit 2e457f7

3. Shares and what the benches take now
=======================================

The table gives each bench's share of the budget at one corner and its CPU
time in the CI run of commit d022855 (``signoff run`` with eight jobs on an
eight-core machine, so every figure holds some contention). A qvco corner is
ten samples.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 12 34

   * - Bench
     - Share
     - tt
     - ss
     - ff
     - Note
   * - qvco (10 samples)
     - 10 min
     - 31.4 min
     - 31.5 min
     - 36.9 min
     - four 16 ns cases and a band pick a sample
   * - bands
     - 5 min
     - 9.7 min
     - 9.9 min
     - 11.7 min
     - 32 bands at six levels
   * - loop
     - 12 min
     - 31.4 min
     - 29.2 min
     - 37.6 min
     - settling run of 2.0 us, the ten cycles of 168 ns and the model run
   * - model
     - 6 min
     - 6.9 min
     - 7.1 min
     - 8.4 min
     - plateaus of eight to ten bands take about half
   * - refspur
     - 3 min
     - 3.0 min
     - 2.7 min
     - 3.3 min
     - 30 cycles near lock
   * - pfd
     - 2 min
     - 3.0 min
     - 2.6 min
     - 3.5 min
     - skew sweeps without the fine runs
   * - standby
     - 3 min
     - 2.4 min
     - 2.4 min
     - 2.3 min
     - at 125 C, two wake runs with the logic
   * - logic
     - 3 min
     - 2.7 min
     - 
     - 
     - one corner

Two planted faults rerun their rows in the same CI run: the pump fault reruns
the pfd bench at every corner and the logic fault reruns the logic bench. The
model fault is not entered, because it would rerun the model bench at every
corner for about 18.5 more CPU-minutes.

The sign-off run took 292.1 CPU-minutes and the whole of ``.ci/run`` 293.3,
as ``.ci/run`` printed them, in about 49 minutes on eight cores. The
model bench came down from 9.4 to 11.1 CPU-minutes a corner to 6.9 to 8.4.

Three faster benches were built and timed but are not in use. A qvco bench
that starts the tails and base bias at their steady values took 44 to 124
CPU-seconds a sample at ss and ff, but stopped on too small a time step in
nine of ten samples at tt in the CI run of commit 1c8d18c (QVCO notes,
Section 7). A bands bench at a 7.5 ps step took 5.4 to 7.4 CPU-minutes a
corner in the same run, and depends on that qvco bench's changes to
benches/oscillator.py. A loop bench whose ten cycles start from warm-up runs
took 31.6 CPU-minutes at ss and 32.4 at tt and turned the correction's sign
(closed-loop notes, Section 3), which also lists the timed levers that were
not adopted.

4. Benches run outside the sign-off
===================================

These benches hold no row of the specification, so ``signoff run`` does not
run them. Their times come from ``signoff sim`` runs named in each block's
design notes, on one core.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - Bench
     - tt
     - ss
     - ff
     - Source
   * - divider
     - 7.1 min
     - 6.5 min
     - 7.8 min
     - divider notes, section 3
   * - dtc
     - 3.7 min
     - not run
     - not run
     - DTC and bias notes, failure 12
   * - chargepump
     - 37 s
     - 32 s
     - 39 s
     - PFD and pump notes
   * - iq_buffer
     - 240 s
     - 247 s
     - 272 s
     - I/Q buffer notes
   * - modulator
     - 88.8 s
     - 72.1 s
     - 66.6 s
     - logic notes, section 5
   * - bias
     - 9.6 s
     - not run
     - not run
     - its own cpu_s in a ``signoff sim`` run at tt
   * - varactor
     - 8.3 s
     - not run
     - not run
     - the whole ``signoff sim`` command at tt, timed by /usr/bin/time
