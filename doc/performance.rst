Simulation time
===============

A whole sign-off run must fit in 25 minutes on 8 cores and in 150 core-minutes
of simulation. Nearly all of it is transient simulation of tfc_analog, so the
cost is the simulated time of each bench times the rate of one ngspice process
on the converter. Every figure below is CPU time of one ngspice process on one
thread. The rates and the step study below were measured on the schematic
netlists before osc_core was drawn. The costs with osc_core extracted are
in the per-bench table further down. Every deck except startup and headroom
prints its own CPU time as ``cpu_s`` through ``tools/cpu_time.py``.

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

Trim and supply points start near lock and are refused unless V_C of both
loops and the voltage across R0 have stopped drifting, as the measuring code
defines it (RESIDUAL_LIMIT, DRIFT_PERIODS and SETTLED_MIN_PERIODS in
tools/measurement.py). The decks do not change that rule. They cut the time
to reach it, because with the design-equation start alone V_C began 6 to
22 mV from lock and the settled span began 10 to 18 µs into each point.

Each point now runs these transients, all at the 1 ns step with trtol=1:

- an operating point that holds the active ramp at its target, so that the
  OTA input pair balances;
- a probe of 2.8 OSC-CON periods from the V_C offset carried from the last
  point, whose first three V_C samples at each clock's rising edge give the
  lock value as the limit of their geometric decay;
- a second probe from the start that this value implies, which gives the gain
  from a move of the start to a move of the first sample (0.75 to 0.87), and
  a refined lock value. It runs only when the first probe moves the start by
  more than 3 mV;
- the settling run, 14 OSC-CON periods and at least 14 µs, which is the only
  run written out and judged.

Every transient starts with ramp B in reset and A 30 mV below V_C, so that
the first rising edge follows a full ramp. With B halfway up instead, the
first sample sat 0.3 to 1.1 mV off the decay of the later ones, and at ff
that alone failed the first drift window (note on the trim start kick).

In the runs below the first V_C samples of the settling runs lie within
about 0.3 mV of lock, and the settled span mostly starts when the voltage across R0 has
settled (1.5 µs at ff, 1.9 µs at tt, 2.3 µs at ss). A slow part of 0.1 to
0.2 mV in V_C, which the probes cannot see, can still fail the first drift
window. The settled span then starts 5 to 7 µs in, as at 20 °C at ff, and
8.4 µs in at ss, 37 °C, in the CI run of commit 53b39e7, which refused that
point with 4.5 settled periods in a 10-period run. The settling run now lasts
14 OSC-CON periods, so two more failed windows still leave 6. The CPU
figures of this section were measured with 10-period runs. The run lengths
follow the OSC-CON period that the last probe measured, so each corner gets
the same count of periods.

Per-bench cost
--------------

Each bench was run once with ``signoff sim signoff/ikawaketherm.toml BENCH
--corner C --samples 0 -j 1 --out build/run_NAME`` on osc_core extracted from
its layout, and the CPU is the ``cpu_s`` of its run. Trim at tt and its
mismatch samples 1 to 3 came from one ``--samples 3`` run. Simulated time counts the probes and the
settling runs, not the operating points.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Simulated time
     - CPU
     - Figures printed
   * - trim
     - tt
     - 5 points, 93.6 µs
     - 467 s
     - error_max_c 0.582, untrimmed_error_c 4.31, ratio_37 1.26785, settled_max_us 1.89, settled_periods_min 9
   * - trim
     - ss
     - 5 points, 108.9 µs
     - 452 s
     - error_max_c 1.043, untrimmed_error_c 4.59, ratio_37 1.26899, settled_max_us 2.37, settled_periods_min 8
   * - trim
     - ff
     - 5 points, 88.3 µs
     - 477 s
     - error_max_c 1.237, untrimmed_error_c 3.90, ratio_37 1.26620, settled_max_us 5.17, settled_periods_min 9
   * - trim
     - tt, sample 1
     - 5 points, 93.2 µs
     - 435 s
     - error_max_c 0.448, settled_periods_min 10
   * - trim
     - tt, sample 2
     - 5 points, 93.6 µs
     - 462 s
     - error_max_c 0.577, settled_periods_min 9
   * - trim
     - tt, sample 3
     - 5 points, 93.8 µs
     - 495 s
     - error_max_c 0.433, settled_periods_min 9
   * - supply
     - tt
     - 5 points, 97.0 µs
     - 433 s
     - shift_c 0.083, slope_per_c 0.004074
   * - wake
     - tt
     - 48 µs from PD release
     - 258 s
     - wake_us 14.46, spread_ptat_pct 0.0086, spread_con_pct 0.0069
   * - wake
     - ss
     - 48 µs from PD release
     - 237 s
     - wake_us 20.57, spread_ptat_pct 0.0094, spread_con_pct 0.0105
   * - wake
     - ff
     - 48 µs from PD release
     - 399 s
     - wake_us 15.55, spread_ptat_pct 0.0125, spread_con_pct 0.0115
   * - convert
     - tt
     - 103.9 µs, to 0.5 µs after done
     - 566 s
     - code 157, code_error_lsb 0.192, power_uw 43.19
   * - convert
     - ss
     - 129.1 µs, to 0.5 µs after done
     - 855 s
     - code 142, code_error_lsb 0.146, power_uw 31.42
   * - convert
     - ff
     - 81.4 µs, to 0.5 µs after done
     - 851 s
     - code 188, code_error_lsb 0.225, power_uw 65.42

The trimmed errors are within 0.01 °C of the last whole CI run (commit
2e7296f: error_max_c 0.583 at tt, 1.044 at ss, 1.236 at ff, ratio_37 1.26785
at tt), and the convert figures are the same to the last digit. The supply
shift moved from 0.098 to 0.083 °C, because ratio_162 moved by 0.004%.

Budget
------

The budget is simulated time times rate, bench by bench, with the 8 mismatch
samples of trim at tt and the two planted faults, each of which reruns its
bench at the three corners. The benches of this table are the CPU figures
above. Mismatch samples 4 to 8 are taken at the mean of samples 1 to 3.
startup, headroom, ota, pdcurrent and comparator are as they stand on main,
from the whole CI run of commit 2e7296f (its performance_runs table, and the
process total for the two decks that print no CPU).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated time each
     - CPU each
     - Core-minutes
   * - trim
     - 3 corners and 8 samples at tt
     - 5 points, 88 to 109 µs
     - 435 to 495 s
     - 85.1
   * - supply
     - tt
     - 5 points, 97 µs
     - 433 s
     - 7.2
   * - wake
     - 3 corners
     - 48 µs
     - 237 to 258 s, ff about 247 s
     - 12.4
   * - convert
     - 3 corners
     - 81 to 129 µs
     - 566 s, ss and ff about 570 and 530 s
     - 27.8
   * - ota, and the ota_off_lock fault
     - 3 + 3 corners
     - 22 µs
     - 131 to 179 s
     - 14.6
   * - startup, and the dead_startup fault (estimate)
     - 3 + 3 corners
     - 30 µs after release and a supply ramp
     - about 240 s
     - 24
   * - headroom (estimate)
     - 4 points
     - short
     - about 105 s
     - 7
   * - pdcurrent, comparator
     - 3 + 3 corners
     - short
     - 1 to 26 s
     - 1.2
   * - all
     - 40 runs
     -
     -
     - 179

The budget does not close: about 179 core-minutes against 150, of which
trim, supply, wake and convert take 133. Trim is the largest part at
85.1 core-minutes, 7.3 to 8.3 CPU-minutes a run. Each point costs about
19 µs at tt (an operating point, one or two probes of 2.8 periods, and a
settling run of at least 14 µs), against 30 µs before. The 14 µs floor keeps
6 settled OSC-CON periods when the slow part of V_C fails the first drift
window, and 12 µs was shown to be too short (note on the trim start kick).
Convert cannot be cut by its length, because the wait of 16 and the window of
64 OSC-CON periods fix it at 103 µs after release at tt and 129 µs at ss.
Its runs cost more per µs than the near-lock runs, and convert at tt and ss
are the longest single runs, about 9.5 CPU-minutes each.

The CPU figures above were taken while about five other ngspice processes ran
on the same 8 cores, as in a CI run. The tt run and the three mismatch samples
took 435 to 495 s for 93 to 94 µs each. convert at ss and ff and wake at ff
ran later under a heavier load, and cost more than their whole runs in the
CI run of 2e7296f (convert at ss 855 s for 129 µs against 679 s for 170 µs).
The stop test of the convert deck is not the cause: two copies of the convert
deck at tt, cut to 15 µs and run side by side, took 113 s with it and 110 s
without. The budget takes those three runs from the CI run of 2e7296f
instead. For convert, the 2e7296f figure less its tail after done, at the
2.6 CPU-s per µs that the tt runs imply for the powered-down tail; for wake at
ff, the 2e7296f figure scaled by the cut that tt and ss showed (0.69 and
0.78).

Packed longest first on 8 cores, these 40 runs take about 24 minutes
(computed from the table, not run), within the plan's 25. On a 2-core
machine the 179 core-minutes are about 90 minutes, inside CI's stop at 120
but above the plan's 150.

Whole-run table
---------------

``tools/perf_table.py build/signoff/ikawaketherm "RUN NAME"`` writes
doc/performance_runs.rst from the run folders beside the report of a whole
sign-off run. It sums ``cpu_s`` by bench and corner, mismatch samples and
faults included, and exits with 1 when a run printed none.

Final CI run
------------

The ``.ci/run`` of commit 347c826 on a clean clone, with osc_core extracted
from its layout, ended SIGNOFF OPEN for the converter and SIGNOFF PASS for
osc_core. It took 2030 s of wall time on 8 cores (33.8 minutes, against the
plan's 25). doc/performance_runs.rst, generated from that run by
``tools/perf_table.py``, gives 220.2 core-minutes of simulation against the
budget of 150: trim 108.0, convert 32.4, wake 14.1, startup 10.9 and its fault
8.8, the model bench 11.9 and its fault r0_double_length 9.6, supply 10.7, the
OpenROAD flow 3.9, ota 3.3 and its fault 3.1, headroom 1.7, pdcurrent 1.0, the
logic bench 0.3 and its fault 0.3, comparator 0.2. On a 2-core machine that is
about 110 minutes, just inside CI's stop at 120 minutes. Neither budget of the
plan is met, and both stay in signoff/pending. The run of commit a36ceba,
before the ramp mux took lvt PMOS halves, took 2029 s and 219.6 core-minutes
(trim 104.1, convert 33.8). The mux change adds no bench or run, and the
difference is how long the near-lock points take to settle.

The run before the model, controller and flow benches, on commit a1cfe67, took 1586 s and
175.6 core-minutes of simulation (trim 98.3, convert 31.4).

The run before it, on commit 53b39e7, refused the trim point at ss and 37 °C
with 4.5 settled OSC-CON periods of a 10-period run (note on the trim start
kick), and ended SIGNOFF FAIL after 1587 s. The run of commit 2e7296f, before
this pass, took 2045 s and 238 core-minutes.
