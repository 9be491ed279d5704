.. ------------------------------------------------------------------------------
.. cpu_time.rst             CPU time of every bench on one core
.. ------------------------------------------------------------------------------

=========================
dryquadsynth bench times
=========================

1. Benches run by the sign-off
==============================

Every ngspice run sets one thread. The figures below come from the CI run
of commit 2e37dc2 named in the README (a clean clone, ``signoff run`` with eight jobs on an
eight-core machine that ran other simulations at the same time), so they hold
some waiting for a core. The loop, refspur and pfd benches print their own CPU time
(``cpu_s``, the bench and every simulator it started); for the bands and qvco
benches the table gives the wall time of the run folder, which holds waiting
for a core as well.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 48

   * - Bench
     - tt
     - ss
     - ff
     - Longest single ngspice run
   * - loop
     - 38.9 min
     - 38.0 min
     - not reached
     - the settling run, 17.5 min at tt, which is over the 15 minutes aimed at; the ten-cycle runs take about 3 and 12 min
   * - refspur
     - 6.8 min
     - 6.5 min
     - 8.0 min
     - the in-lock settling deck, 320 ns
   * - bands
     - 23 min
     - 25 min, stopped at band 27
     - 30 min
     - one plateau run over every band
   * - qvco (a sample)
     - 3.6 to 4.1 min
     - 3.0 to 3.5 min
     - 2.3 to 4.9 min
     - one start with each sense
   * - pfd
     - 5.4 min
     - 4.8 min
     - 5.3 min
     - the skew sweep

2. Benches run outside the sign-off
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
