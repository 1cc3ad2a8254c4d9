Design review
=============

The plan's design review (findings R1 to R10) worked concrete cases through the
plan and the kit's model cards before any design work, with no simulation. A
second review of the plan, also without simulation, added two cases (S1, S2),
and the review of the second pass added R11 to R15.
Each finding below is fixed in the plan or the design. The last column names the
run that covers it and whether that run exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The R0-side pair device drained into the PMOS diode node, so its VDS
       followed VDD and the PTAT current moved 2 to 6 % over 1.62 to 1.98 V.
     - high
     - lvt cascodes on both pair devices, biased from ground
     - headroom bench, ishift_pct at 37 °C (row ptat_supply, tt); supply
       bench at tt. Covered.
   * - R2
     - With the pair's bodies on the substrate the headroom stack reached 1.58
       to 1.65 V at 1.62 V, ss, 0 °C.
     - high
     - pair and cascodes in an isolated p-well over deep n-well, bodies tied
       to sources
     - headroom bench at every corner (row ptat_headroom). Covered.
   * - R3
     - With R_C = 7.5·R0 OSC-CON's threshold fell to 0.5 to 0.6 V at ss, 0 °C,
       below an NMOS pair's input range, so OSC-CON could stall.
     - high
     - R_C = 9·R0, nfet_01v8_lvt comparator input pairs, delay ≤ 40 ns at ss,
       0 °C
     - comparator bench, delay against common mode 0.50 to 1.15 V at every
       corner (row comparator_delay, missed with the drawn wiring and
       pending); the wake bench at the ss, low-R and C, 0 °C, 1.62 V
       crossing runs osc_con there and wakes in 17.4 µs (doc/crossings.rst,
       osc_core extracted). Covered; the delay limit itself is still open.
   * - R4
     - The controller ran on CLK_CON, which PD stops, so it could never see
       start or finish, and its outputs stayed unknown.
     - high
     - sequencer, PD, done, err and timeout in the chip clock domain;
       oscillator-domain counters reset asynchronously by PD; err on a code
       below half the window count
     - convert bench (one conversion from reset); the logic bench in Icarus
       on the model's clocks at 32.768 kHz and 50 MHz (back-to-back
       conversions, start while busy, rst_n in the window, OSC-CON never
       starting or stopping, OSC-PTAT never starting or stopping, OSC-PTAT
       duty at 30 % and 70 %; rows logic_bench and logic_reset). Covered.
   * - R5
     - Start-up and headroom benches judged the current only against itself,
       so a dead loop passed.
     - high
     - both benches also hold the settled current to ±10 % of ΔVBE/R0 at the
       corner, with R0 simulated in the same deck
     - startup and headroom benches; the dead start-up fault; settling tests
       on a flat-zero and a truncated trace. Covered; the dead start-up
       fault is checked at every corner by the sign-off's fault run.
   * - R6
     - The integrator has no DC feedback, so an AC bench saw its output at a
       rail and read a high phase margin.
     - medium
     - a bench-only DC servo holds V_C at lock; no margin is printed when V_C
       is more than 20 mV off
     - ota bench at every corner (row ota_stability); the planted
       ota_off_lock case moves the servo target 0.3 V off lock and must give
       no figure. Covered.
   * - R7
     - An averaging resistor on the timing node bent the ramp by a
       temperature-dependent amount and tilted the ratio's slope.
     - medium
     - nothing resistive on a timing node; the Miller OTA integrates VOSC on
       a gate
     - trim bench error after trim; the model takes each oscillator's period
       at three currents, and the model bench gives code_step_c at every
       corner (row code_step), which the datasheet sets against the
       transistor code step from the trim ratios at 0 and 85 °C of the same
       CI run. Covered.
   * - R8
     - The VAF loop time constant was 4 µs and OSC-CON's V_C could not be
       preset, so lock took 16 to 25 µs.
     - medium
     - integrator time constant near 1 µs, V_C tied to VREF in power-down
     - wake bench at every corner (rows wake and wake_stretch). Covered.
   * - R9
     - Code step and conversion time had under 10 % margin each.
     - medium
     - both edges of CLK_PTAT counted, window of 4096 periods
     - model bench at every corner, ss included, over 0 to 85 °C in 1 °C
       steps (rows code_step and conversion_time; 0.0313 °C and 6.52 ms at
       ss in make model on commit f56e7e5); logic bench cases with OSC-PTAT
       high for 30 % and 70 % of its period. Covered.
   * - R10
     - CI time had no margin.
     - medium
     - trim at 40 µs a temperature; one 40 µs run ≤ 1 core-minute
     - CPU time of one trim run and CI wall time in doc/performance.rst.
   * - S1
     - With equal charging currents both oscillators run at one frequency
       near 37 °C and can lock through the shared mirror gate line, VDD and
       VREF, so readings from about 36 to 38 °C could all give one code.
     - high
     - OSC-CON is charged with 0.8·I (4 mirror units against 5), so the ratio
       runs from 1.10 to 1.44 and never reaches 1, with one osc_core for both
     - trim bench, lowest ratio at 0 °C held above 1.05 at every corner
       (row ratio_apart). Covered.
   * - S2
     - The controller did not know its clock frequency, so no fixed timeout
       count is 20 ms over 32.768 kHz to 50 MHz.
     - medium
     - static input timeout_cycles[19:0], set by the chip
     - convert bench at 4 MHz; every logic bench case at 32.768 kHz and
       50 MHz with 20 ms of timeout, and timeout_cycles at its smallest
       working value and one below it (row logic_bench). Covered.
   * - R11
     - The simulation budget did not close: at 4.8 to 8 CPU-s a simulated
       µs the whole run needed 225 to 380 core-minutes against 150.
     - high
     - the step and method chosen against a 0.1 ns reference; trim and
       supply points started near lock from the design equations; startup
       ramp on ptat_gen alone
     - step study (``make step-study``) and the budget table in
       doc/performance.rst, with the CPU of each bench in the final CI run
       (commit a1cfe67: 175.6 core-minutes, 1586 s on 8 cores). Not closed:
       both are over the plan's 150 core-minutes and 25 minutes
       (signoff/pending, sim_budget and ci_wall_time).
   * - R12
     - The two-halves lock test judged the period spread, not the settling,
       so an unsettled run could pass and a settled one could fail.
     - high
     - settling judged on V_C of both loops sampled once a period and on
       the period mean of the voltage across R0, residual ratio error below
       0.005 %; ratio averaged over the whole settled span
     - settling tests in tests/test_measurement.py (settling then settled,
       settled then drifting, a record that ends before it settles); trim
       at every corner. Covered.
   * - R13
     - A V_C preset far from lock and a 2 µs loop time constant put wake
       near 20 µs, not the 12 µs that sized the trim runs.
     - high
     - trim run length sized from the measured settling at ss; each clock's
       period-to-period spread held below 0.1 % pk-pk
     - wake bench at every corner with spread_ptat_pct and spread_con_pct.
       The spread is covered; wake is 20.3 µs at ss on the extracted core
       (CI of a1cfe67), above the 18 µs target, and the V_C preset was not
       moved
       (signoff/pending, wake_target).
   * - R14
     - With osc_core's layout key CI no longer gives schematic figures.
     - medium
     - CI judges the extracted core; the schematic figures stay those of
       the last whole run before the layout key; ``make corners`` reruns
       every bench with ``--schematic``
     - README results table (schematic run of commit 45bbe1a, extracted
       final run). ``make corners`` is written but has not been run on this
       design.
   * - R15
     - The start-up injector pulled pn and pcas to ground, so every mirror
       output dumped charge and IREF_C reached 1.18 V.
     - medium
     - a slow injector that trips before pn passes its point, pcas pulled
       down only by a diode drop, vcas lifted by a follower
     - startup bench at every corner with the peaks of the PTAT current,
       IREF_C, vtgt and V_C against their finals and presets (project rows
       startup_overshoot, startup_iref_c, startup_vtgt, startup_vc).
       Covered; the 0.1 % settling by 6 µs is met at tt (4.8 µs) and not
       at ss and ff (14.7 and 12.2 µs in the CI of a1cfe67; signoff/pending,
       ptat_settle_fine).

Found during the first design
-----------------------------

- The plan's headroom stack counted only the XM1 side of the PTAT loop. The
  tighter side is XMC2, with VBE, the pair VDS, the cascode VDS and the PMOS
  VSG in series, and the headroom bench gives about 60 mV at ss, 1.62 V,
  0 °C with the present mirror units (w=32 l=8) rather than about 170 mV. The
  limit of 50 mV is met.
- At ff and 85 °C the PMOS mirror's reference branch has too little VSG to
  keep its units at the output units' VDS, and with l=4 units the copy error
  bent the ratio by 2.3 °C after trim. Longer units of lower W/L fixed it
  (0.74 °C at ff); larger units copied as well but slowed start-up past
  10 µs.
- The PTAT current overshot at start-up and drove OSC-CON's target, and so
  its V_C, far above lock, so the ss 0 °C trim run did not lock within
  40 µs. The second pass fixed the start-up and starts every trim point near
  lock, and the final CI run settles every point at every corner (failure
  notes on the ss lock and on the start-up overshoot).
- The PTAT current's supply dependence came mostly from the PMOS mirror, not
  from the pair. Wide top devices on the reference and loop branches hold
  the mirror cascodes' VDS, which brought the change over 1.62 to 1.98 V to
  0.08 % at tt, 37 °C.

Found during the second pass
----------------------------

- The start-up sense of ptat_gen let go of sn at 0 °C and 1.98 V with ff
  devices, or with high R. The PD-gated pull-up then outran the copy of nb,
  the injectors stayed partly on, and the loop ran 2.7 to 10 % high with
  IREF_C up to 6.9 % over the loop current. No CI corner sits there. A
  second copy of nb is now switched in once sn is low, so sn stays below
  25 mV over 60 operating points of every process, R and C corner, both
  supply ends and both temperature ends (note on the start-up sense at high
  R). The loop current at ff, high R and C, 1.98 V, 0 °C still overshoots
  after release (a 1 µs mean of 1.35 of final in a transient of ptat_gen
  alone), which no bench corner covers yet.
- The drawn comparators carry about 71 fF of wiring each, 13.6 fF of it on
  the first stage's output, and are 2 to 2.5 times slower than their
  schematic. With the common mode down to 0.50 V, where OSC-CON locks at
  ss with low R and C, comparator_delay misses its 40 ns at every corner
  (note on the drawn comparator wiring). The fix needs a new first stage
  and a new layout of osc_core.
- The 0.74 °C trim error at ff recorded for the schematic did not
  reproduce: every schematic rerun, the whole tree of that commit included,
  gives 1.15 to 1.17 °C, and the drawn core adds about 0.09 °C (note on the
  trim error at ff on the extracted core).
- The headroom bench's 0.1 % edge is the size of ngspice's default relative
  tolerance, so its reading moved with the netlist by several millivolts.
  The bench now runs at reltol=1e-4 and reads 60 mV at ss (note on PTAT
  headroom).

Found at the crossings
----------------------

- At ss, low R and C, 1.62 V, both mux halves were nearly off at
  OSC-PTAT's ramp top, so the trimmed error reached 2.2 °C. lvt PMOS halves
  fixed it. Row trim_error_cold_low_rc covers it (note on the ramp mux).
