Simulation time
===============

A whole sign-off run must fit in 25 minutes on 8 cores and in 150 core-minutes
of simulation. Nearly all of it is transient simulation of tfc_analog, so the
cost is the simulated time of each bench times the rate of one ngspice process
on the converter. Every figure below is CPU time of one ngspice process on one
thread. The rates and the step study were measured on the schematic netlists
before osc_core was drawn. Every deck except startup and headroom prints its
own CPU time as ``cpu_s`` through ``tools/cpu_time.py``.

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
the measuring code defines it. In the trim runs below the last of the five
points settled 14.0 µs after the start at tt and 17.4 µs after it at ss (the
20 °C point, OSC-CON's loop). Six OSC-CON periods of settled span follow,
which is 9.3 µs at ss, so each point runs 30 µs.

Per-bench cost
--------------

Each bench was run once with ``signoff sim signoff/ikawaketherm.toml BENCH
--corner C --samples 0`` on the schematic, and the CPU is the ``cpu_s`` of
its run. These runs carried a 2 pF capacitor on vtgt and on IREF_C, which was
taken out afterwards (note on the trim error at ff). Without it, trim at ff
gave error_max_c 0.740 in 597 s, wake at ss 20.42 µs in 216 s, and ota at tt
pm_deg 62.8 (pm_ptat_deg 65.3, pm_con_deg 62.8) in 104 s. The trim runs at tt and ss were made at 28 µs a point, one commit
before the present 30 µs, and the one at ff at 30 µs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Simulated time
     - CPU
     - Figures printed
   * - trim
     - tt
     - 5 × 28 µs, near lock
     - 457 s
     - error_max_c 0.313, untrimmed_error_c 4.29, f_ptat_37_mhz 1.0337, settled_max_us 14.0
   * - trim
     - ss
     - 5 × 28 µs, near lock
     - 411 s
     - error_max_c 0.797, untrimmed_error_c 4.08, settled_max_us 17.4
   * - trim
     - ff
     - 5 × 30 µs, near lock
     - 665 s
     - error_max_c 0.936, untrimmed_error_c 4.42, settled_max_us 17.3, no false edge at any temperature
   * - supply
     - tt
     - 5 × 30 µs, near lock
     - 550 s
     - shift_c 0.352, slope_per_c 0.004025
   * - wake
     - tt
     - 60 µs from PD release
     - 241 s
     - wake_us 17.05, spread_ptat_pct 0.022, spread_con_pct 0.012
   * - wake
     - ss
     - 60 µs from PD release
     - 220 s
     - wake_us 22.41, spread_ptat_pct 0.027, spread_con_pct 0.029
   * - convert
     - tt
     - 170 µs from PD release
     - 620 s
     - code 157, code_error_lsb 0.219, power_uw 40.77
   * - ota
     - tt
     - 22 µs of two oscillators, an operating point and an AC sweep
     - 135 s
     - pm_ptat_deg 65.3, pm_con_deg 62.8, pm_deg 62.8
   * - comparator
     - tt
     - 5 × 0.3 µs
     - about 3 s
     - delay_ns 23.7

startup, headroom and pdcurrent were not run for this table. startup
simulates 30 µs after release and a 120 µs supply ramp at each corner at a
0.5 ns step. At the release rate of 8.8 s/µs that is about 1300 s a corner,
an estimate only.

Budget
------

The budget is simulated time times rate, bench by bench, with the 8 mismatch
samples of trim at tt and the two planted faults, each of which reruns its
row's bench at the three corners. Rates are those measured above, ff taken
equal to tt where it was not run, and trim at tt and ss scaled to 30 µs. The figures are core-minutes on the
schematic. The extracted core will add its parasitics and has not been
measured.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated time each
     - Core-minutes
   * - trim
     - 3 corners and 8 samples
     - 5 × 30 µs
     - 92
   * - supply
     - tt
     - 5 × 30 µs
     - 9
   * - wake
     - 3 corners
     - 60 µs
     - 12
   * - convert
     - 3 corners
     - 170 µs
     - 31
   * - ota, and the ota_off_lock fault
     - 3 + 3 corners
     - 22 µs
     - 14
   * - startup, and the dead_startup fault (estimate)
     - 3 + 3 corners
     - 30 + 120 µs at 0.5 ns
     - 130
   * - comparator, headroom, pdcurrent
     - 3 corners each
     - short
     - 2
   * - all
     -
     -
     - about 290

The budget does not close: about 290 core-minutes against 150, and the
start-up figure is an estimate. Trim alone takes 92 core-minutes, because each
point must settle to 0.005% from a start that the design equations place
1 to 23 mV from lock at its first period (tt and ss, both loops), and the
loop's time constant is 2 to 2.7 µs. The
start-up bench and the fault that reruns it take as much again at their
present 0.5 ns step and 150 µs a corner. The levers left are these:

- startup at the 1 ns step with trtol=1, with a shorter supply ramp, and the
  dead_startup fault aimed at a shorter bench;
- a V_C start closer to lock (the first period's kick is the larger part of
  the start error), or an integrator boosted for the first periods;
- convert with a shorter count, since its window sets its length.

Whole-run table
---------------

``tools/perf_table.py build/signoff/ikawaketherm "RUN NAME"`` writes
doc/performance_runs.rst from the run folders beside the report of a whole
sign-off run. It sums ``cpu_s`` by bench and corner, mismatch samples and
faults included, and exits with 1 when a run printed none.

Final CI run
------------

The ``.ci/run`` of commit 2e7296f on a clean clone, with osc_core extracted
from its layout, ended SIGNOFF OPEN for the converter and SIGNOFF PASS for
osc_core. It took 2045 s of wall time on 8 cores (34 minutes, against the plan's
25) and 14,266 s of user CPU over all its processes (238 core-minutes, against
150). On a 2-core machine that is about 119 minutes of simulation, at CI's
120-minute stop, so the budget is not met and both figures stay in
signoff/pending.

doc/performance_runs.rst, generated from that run by ``tools/perf_table.py``,
gives 206 core-minutes from the decks that print their CPU time. The startup
and headroom decks print none, so their ten runs (startup and the
dead_startup fault at three corners, headroom at four points) are listed
there without a figure. The process total above includes them. Trim takes
126 of the 206 core-minutes (8 mismatch samples at tt and the three corners,
5 points of 30 µs each), convert 36 and wake 17. The earlier whole run of the
first cut took 2868 s on the same machine.
