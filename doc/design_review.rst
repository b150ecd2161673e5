.. ---------------------------------------------------------------------------
.. design_review.rst  -  review findings and the tests that hold them
.. ---------------------------------------------------------------------------

=============================
sullcvco design review record
=============================

1 Findings
==========

The plan was taken apart before design by working concrete cases through it at
the worst corner, with real loads and parasitics. A second pass over the plan
and the specification added the cases R2-1 to R2-5, and a review of the first
circuit's netlists and waveforms added F-1 to F-4. The table below gives each
case that held, its severity, the fix, and the bench figure that now covers it.
A figure named as ``bench.figure`` is printed by that bench at every corner
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With 1 mA a side in 24/0.15 and 48/0.15 pairs the core needs about
       1.55 V at ss and -20 C, so at 1.62 V the tail falls into triode and
       the core current follows the supply (50 to 120 MHz/V of pushing).
     - serious
     - Wider pairs, a 1.6 mA tail with a Vdsat of at most 0.12 V, no
       resistive switch in series with the tail.
     - ``pushing.tail_margin_mv`` at 1.62 V (own row ``tail_headroom``, at
       least 50 mV) and ``pushing.mhz_per_v``
   * - DR-2
     - The MIM corners move both the area density and the edge term, so a
       unit moves -14.5 % and +16 %; at ff_cold code 15 lands above
       2.28 GHz.
     - serious
     - LSB near 26 fF, varactor range of at least 1.5 LSB, fixed MIM near
       0.1 pF, code 8 centred at 2.40 GHz.
     - ``tuning.f_low_ghz`` and ``tuning.f_high_ghz`` at every corner,
       ``bands.overlap_min_mhz`` and every band's edges at tt
   * - DR-3
     - With the switch's source and drain on vbh an on switch has
       Vgs = 0.42 V at ss_cold, below threshold, so the bank adds almost no
       capacitance or loads the tank with a unit Q near 2.
     - serious
     - Each bit's bias resistors are driven from an inverter on vbh: vss
       when the bit is on, vbh when it is off.
     - ``bank.q_unit_on`` (own row ``bank_unit_q``, at least 25) and
       ``bank.cdiff_cNN_ff`` per code
   * - DR-4
     - Followers biased from the tank's common mode sit below threshold,
       so ref rests on the floor and det does not move below about 0.7 V.
     - serious
     - Follower and replica gates AC-coupled through 100 fF and biased from
       one node near 1.0 V through equal resistors.
     - ``detector_levels.delta_N_mv`` and ``detector_levels.ana_delta_N_mv``
       at four amplitudes (own row ``detector_rise``)
   * - DR-5
     - A varactor gate on the tank's common mode inverts only above
       vtune = 1.13 V at tt, so most of the vtune range does nothing and
       the bands do not overlap.
     - serious
     - Varactor gates AC-coupled and biased so that the C-V step falls
       mid-range; sized from a transient at the planned amplitude.
     - ``tuning.kvco_0v2_mhz_per_v``, ``tuning.kvco_0v7_mhz_per_v`` and
       ``tuning.kvco_1v2_mhz_per_v``; ``bands.overlap_min_mhz``
   * - DR-6
     - With a 256-cycle window no single step limit passes a good bank
       and catches a gap near code 15.
     - serious
     - 4096-cycle window, a fall judged against a ratio of the previous
       fall, fail_order on a count that does not fall.
     - ``counter.failures`` (row counter_bench): the good_bank cases at tt,
       ss_cold and ff_cold, gap at codes 1 and 14 and reversed_pair, on
       band tables from the model
   * - DR-7
     - A handshake through the div16 domain never completes when div16 is
       absent, so busy stays high and nothing is flagged.
     - serious
     - Free-running Gray counter with asynchronous reset, sampled in the
       ref_clk domain; a dead div16 reads 0.
     - ``counter.failures``: dead_vco, div16_stops and the reset test, which
       fails on any unknown output
   * - DR-8
     - Stepping iref inside one transient waits out the tail filter at
       every step, some 46 us of 2.4 GHz transient a sweep.
     - serious
     - One short whole-IP transient for each amplitude, each from its own
       operating point, so no tail filter is waited out. The
       detector_levels bench drives the tank nodes directly.
     - ``detector`` (one whole-IP transient a point, each from its own
       operating point, amplitude set by iref and a load across the tank);
       CPU time of every bench in the datasheet
   * - DR-9
     - A series switch that opens the tail leaves the device at Vds = 0;
       on enable its channel charge kicks the filtered gate and the tail
       current is 13 to 19 % high for microseconds.
     - moderate
     - en steers the tail current between the core and a dump branch near
       the core's tail voltage, so the mirror never leaves saturation.
     - ``startup.tail_error_pct`` (own row ``tail_settling``, at most 2 %)
   * - DR-10
     - The filter resistor's noise alone reaches about -113 dBc/Hz through
       the tail's current-to-frequency gain, and F at the balanced point is
       4 to 6, not 3.
     - moderate
     - 1 MOhm and 20 pF filter; the phase-noise estimate adds the tail term.
     - ``phase_noise.l_thermal_dbc``, ``phase_noise.l_tail_dbc`` and their
       sum ``phase_noise.l_1mhz_dbc`` (row phase_noise), the gain from
       transients at iref plus and minus 2 %
   * - R2-1
     - The top bench ran only code 8, so a divider that drops pulses at the
       top of the range (2.52 GHz and above at ss_hot) passed every row.
     - serious
     - The top bench also runs code 0 at the varactor's low end, and both
       division ratios feed the function rows; the clock_path bench divides
       up to 3.1 GHz at 0.5 V peak.
     - ``top.div_ratio`` (two values a run), ``clock_path.ratio_3g1`` (own
       row ``divider_top_range``)
   * - R2-2
     - A detector map taken from the same mismatch sample as the transient
       subtracts the sample's own offset, which is a trim for each die.
     - serious
     - The model's detector parameters come once per corner from the
       nominal, unpatched detector without mismatch, and are used unchanged
       for every sample and fault.
     - ``detector.model_*`` printed by every run, equal in the ten samples
       of row detector_mismatch and under fault detector_replica_width
   * - R2-3
     - Start-up was to run at code 8, while the lowest amplitude is at
       code 15 with the varactor at its high end.
     - serious
     - Start-up runs at code 15, vtune 1.2 V, and the tail is sized for it.
     - ``startup.amp_200ns_v``
   * - R2-4
     - The band check and the PLL share code and vtune with no hand-over;
       with the loop closed two adjacent codes lock to the same frequency
       and a good part fails fail_order.
     - serious
     - The band check gets code_in, passed to code_out while busy is low,
       and vtune is held at a fixed voltage while busy is high.
     - ``counter.failures``: code_handover and start_while_busy; the rule on
       vtune is in the band check's port table
   * - R2-5
     - The tester reads ana through 10 pF and 1 MOhm, which a filter of
       hundreds of kOhm divides by 1.2 and settles in microseconds, while
       the figure was to be taken at internal nodes.
     - serious
     - Filter resistance of a few kOhm. The detector_levels bench reads ana
       with both tsel settings after settling and compares it with det minus
       ref at the detector's outputs, which the detector bench maps.
     - ``detector_levels.ana_load_max_pct`` (own row ``detector_ana``, at
       most 3 %), ``detector_levels.ana_delta_N_mv``; ``detector.delta_N_mv``
       (row detector)
   * - F-1
     - Whole IP at code 8 with the supply stepping 100 mV every 10 ns with
       200 ps edges: the 1 ns mean frequency jumped by 5 MHz at each edge
       (50 MHz/V against 8 MHz/V static), because vbn, vbh and the cascode
       bias hung on the iref node, which lags a supply edge by nanoseconds.
     - serious
     - vbn, vbh and the cascode sink mirror from the filtered gate, the
       cascode gate has 5 pF to vdd and the tail node 8 pF to vss.
     - ``supply_step.mhz_per_v`` (own row ``supply_step``, at most
       40 MHz/V); ``pushing.mhz_per_v`` still holds the static row
   * - F-2
     - At code 8 the frequency fell 6 MHz between 30 and 58 ns after
       enable while the frequency benches counted from 30 ns, because the
       tank's common mode stepped at enable and the AC-coupled gates
       recovered over about 12 ns.
     - moderate
     - A 50 uA trickle keeps the core biased near its running common mode
       while en is low, so there is almost no step at enable.
     - ``tuning.drift_mhz``, ``bands.drift_mhz``, ``pushing.drift_mhz`` and
       ``top.drift_mhz`` (own rows ``*_drift``, at most 0.5 MHz)
   * - F-3
     - range_low was 2.268 GHz at ss, -20 C, 1.62 V with low res and cap,
       a crossing that the four locked corners do not cover.
     - moderate
     - The short benches run at six crossings of the ranges.
     - ``make crossings``, results in the README
   * - F-4
     - Nothing showed that the bias lines leave a zero-current state from
       a supply ramp.
     - moderate
     - A ramp bench with en low, then enable from the settled state.
     - ``bias_startup.bias_error_pct`` (own row ``bias_ramp``, at most
       1 %), ``bias_startup.tail_op_ma``, ``bias_startup.amp_after_en_v``
       and ``bias_startup.standby_rp_ohm``
   * - F-5
     - On a fresh clone ``make run`` built the venv and then every row of
       the top bench read that build/merged/sullcvco_core.spice did not
       exist, because ``run`` did not build the extraction; it also ran
       ten mismatch samples.
     - serious
     - ``make run`` builds the coil, the layout and the extraction, then
       runs the whole IP once at typical.
     - .ci/run runs ``make run`` first on its clean clone, then
       ``make test``
   * - F-6
     - Whole IP at code 15, vtune 1.2 V, a resistor across the tank: at
       ss_cold 800 Ohm never started and 1200 Ohm needed 60 ns, a margin
       of about 1.5, because the stack at the balance point was taller
       than 1.62 V.
     - serious
     - The PMOS pair's n-well sits at 0.71 of the tail node (forward body
       bias); doc/headroom.md gives the budget.
     - ``startup_margin.margin`` (own row ``startup_margin``, at least 2)
       and ``startup_margin.loaded_error_pct`` with the tank's own loss
       added (own row ``startup_loaded``, at most 10 %), every corner
   * - F-7
     - Below 0.48 of the reference the core squegged, and at ss_cold the
       oscillation could not be held below about 1.06 V, so the detector
       row covered only part of 0.5 to 1.2 V there and at ff_cold.
     - serious
     - The tail node's 8 pF was the cause; it is now 2 pF direct and
       16 pF behind 500 Ohm. The core still squegs at 0.4 of the current
       at ss_cold and, extracted, at tt; it holds at 0.55 and above
       everywhere (open in signoff/pending, doc/failures.md 10.9).
     - ``amplitude_steady`` at 0.4, 0.55 and 1.3 of the current (own row,
       at most 2 %), and the detector bench's points spanning 0.5 to
       1.2 V (``detector.amp_low_v``, ``detector.amp_high_v``), every
       corner
   * - F-8
     - 100 mV supply steps gave 28.9 MHz/V at ss_cold and 28.5 at ff_cold,
       42.9 at the slow, cold, low-res-and-cap crossing, and static
       pushing 17.2 MHz/V at ff_cold.
     - moderate
     - A cascode of L = 0.25 with a replica and sink that follow vdd, the
       off dump switch driven from the tail node, larger caps on the gate
       lines (doc/headroom.md section 4).
     - ``supply_step.mhz_per_v`` (own row tightened to 20 MHz/V),
       ``pushing.mhz_per_v`` (row ``pushing_stretch``), ``make crossings``
   * - F-9
     - A clean-clone CI run took 18,900 CPU seconds, about 158 minutes on
       2 cores against CI's 120.
     - moderate
     - The benches that measure only the running oscillation start from
       one kick instead of the noise source's 10 ps steps, the top bench
       counts over four tclk periods, the detector bench runs its four
       amplitudes in one transient a corner, and the bank MSB fault is
       aimed at the bank bench. The benches that read only amplitudes
       and levels take a 10 ps step, and CI runs at most three
       simulations at once. Every corner and sample is kept.
     - .ci/run prints the CPU sum of its simulations and fails above
       12,000 s; the datasheet's simulation-time table
   * - P-3
     - The 12,000 CPU-second cap against what drawing the other blocks,
       the leaf configurations, the drawn IP and the power-down benches
       add; a restart simulated with the core oscillating costs 0.5 to
       1 CPU s a simulated ns.
     - serious
     - The restart runs with the core idle under the trapezoidal rule
       and the step left to the truncation error (about 50 ns), so 22 us
       of bias cost less than the 200 ns of oscillation after it; the
       orders of pd and en with the core running are changed at tt only,
       each running state cut to 0.2 to 0.35 us; the leaf configurations
       run one short bench each. Every deck asks ngspice for the KLU
       solver, and the sign-off runs no more simulations at once than
       the machine has cores (doc/failures.md section 11.13).
     - .ci/run's CPU sum (at most 12,000 s); the datasheet's
       simulation-time table with the allotments of ``power_down``,
       ``power_order`` and the blocks' own runs
   * - P-4
     - pd high with the bench reference drawing 50 uA either draws ten
       times the 5 uA row or collapses the pin; with the filter resistor
       shorted on pd falling, the gate falls at 2 V/us with nothing to
       stop it and the tail may pass several times 1.6 mA; a spike check
       against the average current fails on the clock drivers' peaks.
     - serious
     - A series switch and a clamp hold the iref pin at vss in
       power-down, the gate and casc are pulled off with the replica's
       header open, and sullcvco_restart sequences the restart from
       three RC delays: cbias and casc first, then the reference diode
       with the filter bypassed, then the start current off, then the
       bypass open. The spike limit is a 10 ns average.
     - ``power_down.idd_pd_ua`` (at most 5 uA at tt),
       ``power_down.casc_lead_ns`` (at least 0), ``power_down.restart_us``
       (at most 20 us), ``power_down.restart_peak_pct`` (at most 110 %),
       ``power_down.amp_restart_v`` (at least 0.6 V), every corner;
       ``power_order.idd_10ns_max_ma`` (at most 6 mA) and the state
       rows of ``power_order`` at tt
