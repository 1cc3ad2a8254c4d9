Simulation time
===============

A whole sign-off run must fit in 25 minutes on 8 cores and in 150 core-minutes
of simulation. Nearly all of it is transient simulation of tfc_analog, so the
cost is the simulated time of each bench times the rate of one ngspice process
on the converter. Every figure below is CPU time of one ngspice process on one
thread, from the schematic netlists (the core is not drawn yet), and every
deck prints its own as ``cpu_s`` through ``tools/cpu_time.py``.

Rates
-----

.. list-table::
   :header-rows: 1

   * - Run
     - Step
     - Simulated time
     - CPU
     - Rate
   * - PD release, tt, 37 °C (plain ngspice, ``/usr/bin/time``)
     - 0.5 ns, trapezoidal
     - 30 µs
     - 263 s
     - 8.8 s/µs
   * - near-lock start, tt, 37 °C (step study)
     - 0.5 ns, trapezoidal
     - 16 µs
     - 84 s
     - 5.3 s/µs
   * - near-lock start, tt, 37 °C (step study)
     - 1 ns, trtol=1
     - 16 µs
     - 59 s
     - 3.7 s/µs
   * - near-lock start, tt, 37 °C (trim deck)
     - 1 ns, trtol=1
     - 20 µs
     - 75 s
     - 3.8 s/µs
   * - near-lock start, ss, 0 °C (trim deck)
     - 1 ns, trtol=1
     - 20 µs
     - 66 s
     - 3.3 s/µs

The release run costs more per µs than a run near lock, because the start-up
of ptat_gen and the first periods of both loops take many short steps. Of
the 263 s, 184 s were device evaluation and 51 s matrix factor and solve.

Time step
---------

The step was chosen by ``tools/step_study.py`` (``make step-study``, not in CI).
Each setting runs the trim deck's near-lock start at tt and 37 °C for 16 µs and
averages the clock ratio over 4 to 16 µs, against a reference run at a 0.1 ns
maximum step. A false edge is a half period shorter than a quarter of the
median. The last column is the period-to-period scatter of V_C sampled at its
own clock's rising edge (residual of a cubic fit over 7 to 16 µs), which
decides whether settling can be judged at 0.005%.

.. list-table::
   :header-rows: 1

   * - Setting
     - Ratio error against the reference
     - False edges
     - CPU for 16 µs
     - V_C scatter, OSC-PTAT / OSC-CON
   * - 0.1 ns, trapezoidal (reference)
     - 0
     - 0
     - 311 s
     - 0.033 / 0.013 mV
   * - 0.5 ns, trapezoidal (former setting)
     - −0.038 %
     - 0
     - 84 s
     - 0.044 / 0.033 mV
   * - 1 ns, trapezoidal
     - −0.036 %
     - 0
     - 42 s
     - 0.16 / 0.44 mV
   * - 2 ns, trapezoidal
     - +31.8 %
     - 7
     - 26 s
     - 11 / 0.15 mV
   * - 0.5 ns, gear
     - −0.013 %
     - 0
     - 71 s
     - 0.10 / 0.09 mV
   * - 1 ns, gear
     - −0.030 %
     - 0
     - 44 s
     - 0.31 / 0.04 mV
   * - 1 ns, trtol=1
     - −0.003 %
     - 0
     - 59 s
     - 0.021 / 0.009 mV
   * - 1 ns, reltol=1e-4
     - −0.003 %
     - 0
     - 61 s
     - 0.015 / 0.010 mV
   * - 2 ns, trtol=1
     - −0.014 %
     - 0
     - 45 s
     - 0.12 / 0.014 mV

The former 0.5 ns trapezoidal step is itself 0.038% off the reference, twice
the 0.02% (0.05 °C) that the ratio may lose to integration. The cheapest
setting within 0.02% is 2 ns with trtol=1, but its V_C scatter (0.12 mV)
reads as a drift of up to 0.09% in the settling test, far above the 0.005%
limit, so a trim run at that step could never be called settled. We took
1 ns with trtol=1 for every oscillator bench (trim, supply, wake, convert).
Its scatter of 0.02 mV leaves the drift test a floor near 0.001%.

The study ran at one temperature only. The first time-step note found false
edges at 1 ns trapezoidal at 85 °C, so the trim and wake runs at 85 °C and at
ff are the ones to watch.

Settling and run length
-----------------------

Trim and supply points start near lock (see the trim deck) and are refused
unless V_C of both loops and the voltage across R0 have stopped drifting, as
the measuring code defines it. At tt the loops settled 9 to 11 µs after the
start and at ss, 0 °C about 15 µs after it. Eight OSC-CON periods of settled
span follow, which is 12.4 µs at ss, so each point runs 28 µs.

Per-bench cost
--------------

Each bench was run once at tt with ``signoff sim BENCH --corner tt --samples 0``
after the changes above (``cpu_s`` of its run).

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time at one corner
     - CPU at tt
   * - trim
     - 5 × 28 µs
     - see below
   * - supply
     - 5 × 28 µs
     - see below
   * - wake
     - 60 µs
     - see below
   * - convert
     - 170 µs
     - see below
   * - ota
     - 22 µs of two oscillators, an operating point and an AC sweep
     - 135 s
   * - comparator
     - 5 × 0.3 µs
     - 3 s

Budget
------

The budget is simulated time times rate, bench by bench, with the 8 mismatch
samples of trim and the two planted faults (dead_startup reruns startup,
ota_off_lock reruns ota, each at the three corners).

See the table in the next revision of this section.

Whole-run table
---------------

``tools/perf_table.py build/signoff/ikawaketherm "RUN NAME"`` writes
doc/performance_runs.rst from the run folders beside the report of a whole
sign-off run. It sums ``cpu_s`` by bench and corner, mismatch samples and
faults included, and exits with 1 when a run printed none.
