.. ------------------------------------------------------------------------------
.. cpu_time.rst             CPU time of every bench on one core
.. ------------------------------------------------------------------------------

=========================
dryquadsynth bench times
=========================

1. Benches run by the sign-off
==============================

Every ngspice run sets one thread. The figures below come from the CI run
of commit 8e599cb on a clean clone (``signoff run`` with eight jobs on an
eight-core machine that ran nothing else). The CI run of commit 2e457f7 that the
README names differs from it only in the pending list. The loop, refspur and pfd
benches print their own CPU time (``cpu_s``, the bench and every simulator it
started), and the loop bench also prints that of each of its three long ngspice
runs. For the bands and qvco benches the table gives the wall time of each
ngspice run from its folder, which holds some waiting for a core.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 48

   * - Bench
     - tt
     - ss
     - ff
     - Longest single ngspice run
   * - loop
     - 32.8 min
     - 30.2 min
     - 37.0 min
     - the ten-cycle run at ff, 14.9 min (settling run 14.2, 12.4 and 14.3 min;
       ten-cycle run 12.3, 11.6 and 14.9 min; its free-running part about 3 min)
   * - refspur
     - 5.7 min
     - 5.5 min
     - 6.8 min
     - the in-lock settling deck, 320 ns
   * - bands
     - 17.5 min
     - 18.8 min
     - 20.5 min
     - one plateau run over every band; 11.3 min of CPU time at ss alone on an
       idle machine (``signoff sim``)
   * - qvco (a sample)
     - 50 to 68 s
     - 43 to 50 s
     - 61 to 86 s
     - one start with each sense, at a 5 ps step (QVCO design notes)
   * - pfd
     - 5.0 min
     - 4.5 min
     - 4.6 min
     - the skew sweep

The sign-off run took 209.6 CPU-minutes and the whole of ``.ci/run`` 210.0 in
the CI run of commit 8e599cb, and 198.9 and 199.2 in that of commit 2e457f7,
as ``.ci/run`` printed them. CI must stay within 200 CPU-minutes to finish on
two cores within 120 minutes, so the second run met that by 0.8 CPU-minutes and
the first missed it by 10. The loop bench takes about 95 to 100 of them, and
its settling run is 2.0 us long because the loop at ss is still pulling in at
1.0 us.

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
