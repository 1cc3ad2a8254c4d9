Simulation time
===============

One 40 µs transient of tfc_analog at tt, 27 °C, took 187 s of CPU on one
core, measured on the first-cut PTAT mirror (units w=32 l=4) and not
re-measured since. The figure was measured with ``/usr/bin/time`` on the trim deck as
signoff writes it (``run.sp`` of the trim bench at tt, cut to the one
temperature 27 °C), with ``num_threads=1``, while other simulations ran on the
remaining cores. The plan allows one core-minute, so this is about three times
over budget.

The cost comes from the 0.5 ns maximum step that the oscillator benches need
(see the note on the time step). At 2 ns the same run took about 52 s, but the
trapezoidal rule then rang on the latch nodes and gave false clock edges.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - CPU
   * - one trim temperature, tt
     - 40 µs
     - 187 s
   * - whole CI run (``.ci/run`` on a clean clone)
     - all benches, corners, mismatch samples and faults
     - 51 min wall on 8 cores (commit 45bbe1a; other simulations shared the cores for part of the run)
