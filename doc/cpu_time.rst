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

The budget is not met. The clean-clone run of ``.ci/run`` on commit cb924b3,
the first with the drawn QVCO core, took 300.7 CPU-minutes, 299.3 of them in
its sign-off runs, in 53.9 minutes on eight cores, as ``.ci/run`` printed
them. signoff/qvco_core.toml took 6.6 of them. In that run the loop bench
stopped early at tt and ff (closed-loop notes, failure 20), so a whole run
would take about 370 CPU-minutes. The loop bench takes the most, about 40
CPU-minutes a corner against its share of 16, and the qvco bench 21 to 38
against 13. The run of commit 9e2e1de, with every bench whole and the tuning
pin's runs in the model and refspur benches, took 401.3 CPU-minutes (399.6 in
its sign-off runs, 68.8 minutes on eight cores): the loop bench 44.7 to 53.4
CPU-minutes a corner, the qvco bench 24.1 to 47.9 and the model bench 12.7 to
15.8. The run of commit 946cdc4, whose model and model_spur benches read the
DTC under two pulse widths, took 378.2 CPU-minutes (376.8 in its sign-off
runs, 65.7 minutes on eight cores): the loop bench 44.5 to 54.7 CPU-minutes a
corner, the qvco bench 20.8 to 36.6, the model bench 11.6 to 13.6 and the
model_spur bench 3.9 to 5.1; the planted DTC fault's three model_spur runs
took 11.0 CPU-minutes. The list of open items holds this as ``ci_cpu``.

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
time in the clean-clone CI run of commit cb924b3 (``signoff run`` with eight
jobs on an eight-core machine, so every figure holds some contention), from
the ``cpu_s`` each bench printed. Every bench that holds the QVCO core runs its
merged extraction. A qvco corner is ten samples. The loop bench's tt and ff
runs stopped early in that run and printed no time, so its row gives the
single runs on commit f3b7cd3.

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
     - 13 min
     - 22.1 min
     - 21.0 min
     - 38.4 min
     - cases paused from 9 ns until the phase settles
   * - bands
     - 5 min
     - 6.8 min
     - 6.8 min
     - 7.3 min
     - window ends of every band
   * - loop
     - 16 min
     - 37.2 min
     - 39.0 min
     - 47.3 min
     - settling run of 2.4 us, free runs, the ten cycles and the model run
   * - model
     - 7 min
     - 9.5 min
     - 9.4 min
     - 11.7 min
     - settled Kv on four bands, tuning step and the loop model. Two pin
       runs came later, and single runs with them took 11.9 to 14.1 min,
       nine at once on eight cores (model notes, Section 8)
   * - model_spur
     - 3 min
     - 2.7 min
     - 2.5 min
     - 3.9 min
     - DTC, arbiter offset and the spur model
   * - refspur
     - 2.5 min
     - 3.6 min
     - 3.3 min
     - 4.0 min
     - 30 cycles near lock. A pin run came later, and single runs with it
       took 3.6 to 5.3 min, nine at once on eight cores
   * - pfd
     - 2 min
     - 2.8 min
     - 2.6 min
     - 2.9 min
     - skew sweeps and the zero runs at both window ends
   * - standby
     - 2 min
     - 6.1 min
     - 6.3 min
     - 6.4 min
     - at 125 C, every figure measured at the corner
   * - logic
     - 3 min
     - 3.1 min
     -
     -
     - one corner

The pump fault reruns the pfd bench at every corner, the logic fault the
logic bench, and the model fault the model_spur bench at every corner. The
model_spur bench's share comes from the plan's 9 CPU-minutes for that fault
over three corners.

The drawn core's configuration, signoff/qvco_core.toml, took 6.6 CPU-minutes
in the same run: DRC, LVS and extraction well under a minute, the planted
layout fault 14 s, and the core bench 108 to 133 CPU-s a corner, against the
architecture's 10 CPU-minutes for the whole configuration.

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
     - 5.4 min
     - not run
     - not run
     - DTC and bias notes, Section 4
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
