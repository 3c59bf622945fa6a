=======================
todlc design review
=======================

1 Scope
=======

The tables below hold the findings of the reviews of the plan and of the first landing, restated in the project's
terms. Each finding is given with the case that fails, its severity, the fix now in the design,
and the test or run that shows the case. The last column says whether that test exists in the
project today. No limit of the specification was eased by any fix.

2 Findings of the first review
==============================

The first review found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 20 8

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - DR1
     - serious
     - A band search that keeps only the sign of each count stops beside the target, not on the
       nearest band. At ss, with bands 55 MHz apart, the band 1 MHz below the target is dropped
       and the one 54 MHz above is kept, which at Kvco -20 % needs Vd = -0.61 V.
     - After the binary search the neighbour on the other side is counted too, the nearer count
       is kept, and it must lie within 4 counts of 512.
     - The settling, pump and inlock benches choose the band with this rule on the transistor
       oscillator (``lock.search_band``, tested in ``tests/test_lock.py`` with the 1 MHz case).
       The logic bench case ``dr1_placement`` puts band b+1 1 MHz below the target at Kvco
       -20 % and expects that band kept and lock.
     - yes
   * - DR2
     - serious
     - Varactors centred at 0 V gate to well sit on the shoulder of the kit's C-V curve, so Kvco
       over the lock window spans 20 to 127 MHz/V at ss and the bandwidth falls to 0.47 MHz.
     - Both varactor groups are AC-coupled to the tank and biased at the knee. The model reads
       each band's whole tuning curve.
     - VCO bench at tt, ss and ff: ``vco.kvco_min_mhz_v`` and ``vco.kvco_max_mhz_v``, then from
       the slopes at Vd = -0.35, 0 and +0.35 V over all bands, now from the chords over each half
       of the control range. It showed 113 to 192 MHz/V at tt and 62
       to 234 MHz/V over the corners and crossings, wider than the plan's +-20 %, because the
       varactor bias does not follow the knee's shift over process. The oscillator now has four
       varactor groups at staggered knees and the VCO bench prints Kvco at the lock points
       (see L10 and RV2). The model bench sweeps the lock point over a band step, drift added,
       for ``model.bw_min_mhz`` and ``model.bw_max_mhz``. At the crossings the spread came from
       the varactor's process corner and the MIM corner of the coupling capacitors. A coupling of
       6 fF a finger and the band-switched groups L (bands 0 to 3) and M (parked in bands 12 to
       15) hold Kvco at the lock points within 14.1 % of 200 MHz/V at tt, ss, ff and the four
       crossings (``vco-crossing-gain`` in ``doc/failures``).
     - yes
   * - DR3
     - serious
     - The first loop values gave 3.13 MHz closed-loop bandwidth at tt and 1.52 MHz at ss.
     - The loop is centred at Kvco 150 MHz/V, Icp 200 uA, Rz 10 kOhm, C1 48 pF, C2 2.5 pF, and
       bandwidth is the -3 dB point of the jitter transfer.
     - Model figures ``bw_min_mhz``, ``bw_max_mhz`` and ``pm_min_deg`` at every corner.
     - yes
   * - DR4
     - serious
     - A detector that compares each 256-cycle count with 256 +-1 misses a slip slower than one
       count a window, so a loop pinned 2000 ppm off still reports lock.
     - Free-running DIV and REF counters are compared, and a move of two counts from the value at
       lock clears ``locked``.
     - Logic bench cases ``dr4_slow_slip`` (control clamped, 2000 ppm left over, loss within
       10 us and a new search with auto_recal) and ``rv1_long_lock`` (1 ms with DIV jitter, no
       false loss).
     - yes
   * - DR5
     - serious
     - The whole transistor loop runs 25 to 90 minutes a corner, which pushes CI past its aim.
     - CI uses the settling run with a fitted oscillator and dividers (bench lock) and ten
       cycles on transistors (bench inlock). The whole loop is ``make loop`` and is recorded.
     - Each bench prints its CPU minutes, and CI lists them. The whole loop at tt runs at about
       7.6 CPU seconds per simulated nanosecond, about 6.3 CPU hours for 3 us, far above the
       estimate; it is recorded in ``doc/runs.rst``.
     - yes
   * - DR6
     - serious
     - With a control range of +-0.6 V, a four-device PMOS stack at 125 C runs out of headroom
       near the ends of the range, and static phase error was judged only near Vd = 0.
     - The range is +-0.4 V, each branch stacks three devices, and Icp must hold within 2 % over
       VCM +-0.2 V at ss.
     - Pump bench with lock points at Vd = -0.35, 0 and +0.35 V (``pump.spe_ps`` and the three
       ``pump.spe_*_ps``). The cp bench prints the current against each output
       (``cp.icp_dev_pct``). The static current stays within 1.14 % at tt and 1.61 % at ss. The
       static phase error at the window's ends is 7.3 ps at tt and 11.8 ps at ss, since the
       disabled units no longer carry charge between the outputs (``cp-disabled-unit-charge``).
     - yes
   * - DR7
     - minor
     - With the coil's centre tap at VDD the tank peaks at 2.39 V at ff, above the 1.98 V rating.
     - The NMOS pair is fed from the top by a PMOS tail, so the tank sits near 0.8 V.
     - VCO bench figure ``vco.vmax_v`` at every corner.
     - yes
   * - DR8
     - minor
     - A sticky loss-of-lock bit that cannot be cleared hides a second loss.
     - ``loss_of_lock`` is write 1 to clear.
     - Logic bench case ``dr8_two_losses``.
     - yes

3 Cases of the second review
============================

The second review's five cases came from the plan alone, without simulation. Each is entered
below with what the design does about it today.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 20 8

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - R1
     - serious
     - The band is chosen at the start-up temperature. Started at -40 C and warmed to 125 C in
       one band, the tank drifts by about 25 MHz, which can push the lock point out of the
       control range, while each corner run searches again at its own temperature and passes.
     - The lock window must keep room for the drift of one band over temperature and supply,
       through band spacing, control range or compensation.
     - Drift bench (``drift.vd_max_v``, row drift_range): the band is chosen at -40 C and at
       125 C, and held while temperature and supply move end to end. The largest Vd needed is
       140 mV at tt, 84 mV at ss and 148 mV at ff. The coil model has no temperature
       coefficient, so coil drift is not covered.
     - yes
   * - R2
     - serious
     - The divider runs free during the search, so the detector may see up to 6.4 ns of error at
       release. The pump then drives Vd into the range end and C1 winds up, so settling may take
       longer than 5 us, while the transistor run starts only 200 ps off.
     - The logic aligns the divide-by-8 to REF when the preset is released. The model's settling
       row is judged over a full period of start phases at both ends of the lock window, with
       the pump's compliance and the tuning curve to the rails.
     - The divide-by-8 has a HOLD input, released on a REF edge by the sequencer (divider bench
       ``div.release_ns``, row divider_release). The model bench judges ``model.settle_us`` over
       release phases at both ends of the lock window.
     - yes
   * - R3
     - serious
     - A constant-gm core has a stable zero-current state. A start-up that fails, or takes
       10 us, at slow and cold passes every run that begins in lock or from preset.
     - The bias has a start-up circuit, and its start is simulated from a supply ramp and from an
       EN off-on cycle.
     - Bias bench ``bias.start_us`` against the sequencer's 2 us, at every corner and crossing
       (row bias_start). It measures 0.28 to 0.43 us.
     - yes
   * - R4
     - serious
     - A band whose top lies 400 ppm under the target makes DIV slip two counts in 5000 cycles,
       so lock is declared, lost after 32 us and declared again 4.9 us later.
     - The lock detector also requires the DIV edge to stay within a small window around the
       REF edge for the three windows, and clears ``locked`` when it leaves.
     - Logic bench case ``r4_override_short``. The fault ``lock_no_window`` removes the
       window from the detector, and the same case catches it.
     - yes
   * - R5
     - serious
     - The band search tries bands up to the fastest, near 5.3 GHz at the fast end of the tank's
       spread, but the dividers are proven only at 5.0 GHz. A CML divider that drops cycles
       there sends the search to faster bands and ends in ``cal_fail``.
     - The first CML divider is designed to divide from 4.0 to 6.2 GHz at every corner and
       crossing.
     - Divider bench at 4.0, 5.0 and 6.2 GHz, which must count exactly 32 input cycles a DIV
       cycle (rows divider_count_min and divider_count_max). It counts 32 at every corner and
       crossing.
     - yes

4 Findings on the first landing
===============================

The first landing (every block on transistors, lock at tt in CI) was reviewed by running its
sign-off on a clean clone, reading every netlist and bench, and recomputing the loop from the
measured tuning tables. Its findings are listed below with what the design does about each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 20 8

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - L1
     - serious
     - With 5 pF from each output to ground besides the floating 2.5 pF, the differential C2 is
       about 5.2 pF and the phase margin falls to 54 degrees at every corner.
     - C2 is now one MIM from each output to ground and nothing across, so the common-mode loop
       keeps that capacitance and the differential C2 is about 2.8 pF with the port loads. Rz,
       C1 and C2 are scaled by 3/4, 4/3 and 4/3 for the oscillator's 200 MHz/V (see RV2).
     - Model bench: the filter is fitted to an AC run of todlc_lf with the pump and oscillator on
       its ports, and ``model.pm_min_deg`` is judged at every corner and lock point (row
       phase_margin). The fault ``filter_unit_count`` (three C2 units a side) must fail it.
     - yes
   * - L2
     - serious
     - At ss the static phase error is 20.6 ps at Vd = +0.35 V, because idle cascode nodes rest at
       levels that follow the output.
     - Three attempts are recorded (``cp-cmfb-gain``, ``cp-cascode-rest``,
       ``cp-output-switches``), and none met the limit. A fourth (``cp-disabled-unit-charge``)
       found that most of the charge passed through the units that the code leaves off. Their
       cascode gates now go through the unit's pass gates, so a disabled unit is cut from the
       outputs, and the VBPC diode is doubled. The cp bench's stop at ss was a separate fault of
       the pulse-start pull-ups, now mended (``cp-pulse-start``), so pump_range is judged at ss.
     - Pump bench at the three lock points (``pump.spe_ps``, 11.8 ps at ss, met) and with eight
       mismatch samples at tt; cp bench ``cp.icp_dev_pct`` at ss (1.61 %, met).
     - yes
   * - L3
     - serious
     - The behavioural DIV edge had no breakpoint, so the solver placed it by its step and the
       DIV period jumped by up to 115 ps from cycle to cycle.
     - Each DIV edge is an event of an XSPICE oscillator, gated by an AND, in
       ``bench_cells.spice``.
     - Lock bench prints ``lock.div_period_dev_ps`` from a free run (0.77 ps at tt).
     - yes
   * - L4
     - serious
     - The main job had never run to its end on the current blocks.
     - ``make loop CORNER=tt`` starts from preset with the logic released through d_cosim,
       prints its progress every 50 ns and stops once settled and held.
     - The run and its CPU time are recorded in ``doc/runs.rst``. It ran to its end at tt and ff
       on the blocks of commit 2908e8b, whose pump changed after it started (listed).
     - partly
   * - L5
     - serious
     - The sign-off took 48 minutes, half of it the pump bench's eleven 1 us closed-loop runs.
     - The pump bench finds each lock point's charge balance in short runs with set offsets and a
       bounded secant search, at about 2 CPU minutes a run.
     - CPU minutes of every bench in the CI log, recorded in ``doc/runs.rst``.
     - yes
   * - L6
     - serious
     - At ff the whole PLL landed on a false operating point, so every inlock row failed there.
     - Every ``res_xhigh_po`` is replaced by ``res_high_po``, and the whole-PLL decks take their
       operating point from a short run without device bypass, check it against the rails, and
       hold it by ``.ic``.
     - Inlock bench at ff counts 32. The bench now starts in lock, with the filter held until the
       pump's enable and the lock point found on the whole deck, and the correction sign is met
       at tt, ss and ff.
     - yes
   * - L7
     - serious
     - At sscold the output buffer did not toggle in full-rate mode.
     - The PMOS gates of the first two stages are biased from a replica, later stages are
       AC-coupled and self-biased, and the driver NMOS is low-threshold.
     - Output-buffer bench at every corner and crossing (duty 46.2 % at sscold in full rate).
     - yes
   * - L8
     - minor
     - At sscold the chop phase toggled 2 ps after an input fell during a frequency difference.
     - The delay capacitors are PMOS gates in inversion, and the toggle deadline is a short
       window whose state a latch catches as the later input rises, so the toggle runs in full or
       not at all.
     - Detector bench at sscold with its frequency-difference cases (least margin 0.81 ns).
     - yes
   * - L9
     - minor
     - The spur figure took the ripple of Vd alone, although each varactor group tunes on its own
       output.
     - The spurs are the ripple of each output through its own tuning gain, measured on the
       oscillator with CPO and CPOB moved apart.
     - Pump bench ``pump.spur_ref_dbc`` and ``pump.spur_half_dbc``.
     - yes
   * - L10
     - minor
     - Kvco was reported over the whole grid of bands, which reads as a loop spread of four times.
     - Kvco is reported at the lock points.
     - VCO bench ``vco.kvco_lock_min_mhz_v``, ``vco.kvco_lock_max_mhz_v`` and
       ``vco.kvco_lock_dev_pct``, the README and ``doc/blocks/todlc_vco.md``.
     - yes

5 Findings on the revised plan
==============================

The plan as revised after the first landing was reviewed again by reading and hand calculation.
Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 20 8

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - RV1
     - serious
     - A phase window sampled on REF and REF delayed by delta puts one flop's decision on the lock
       point, so misreads fail many lock attempts.
     - DIV is sampled by REF delayed by delta (high expected) and DIV delayed by delta by REF (low
       expected), so both decisions lie delta away from the lock point. Delta is two
       dlygate4sd1_1 cells.
     - Logic bench case ``rv1_long_lock`` (1 ms with 3 ps rms of DIV jitter, no false loss).
       Timing of the REF domain in the flow is not built yet (listed).
     - partly
   * - RV2
     - serious
     - The worst placement of the lock point plus the drift needed more than 0.4 V of Vd at ss and
       ff, and the bandwidth fell under 1.5 MHz at the window's ends.
     - Four varactor groups at staggered knees give every band at least 60 MHz either side of its
       middle with Kvco within 25 % of 200 MHz/V at the lock points. The filter is scaled to keep
       the loop's crossover at that gain.
     - VCO bench rows band_half_width and kvco_lock_spread, drift bench over one band step, and
       the model's bandwidth rows with the lock point swept over one band step and the drift.
       Kvco at the lock points misses at the crossings ffhot and ffrhigh (listed).
     - yes
   * - RV3
     - serious
     - A model-agreement figure taken edge by edge counts the chop-phase alternation and each run's
       static offset.
     - Both trajectories are averaged over chop pairs and lose their own final offset before the
       gap is taken. The alternation is plotted apart.
     - Lock bench ``lock.model_error_pct`` (row model_agreement) and ``doc/img/lock_phases_tt.png``.
     - yes
   * - RV4
     - serious
     - The CPU table left out several benches, the mismatch samples and the faults.
     - Every bench prints its CPU minutes and keeps to the plan's table. Lock declaration is judged
       in the logic bench around the model.
     - CPU minutes of each bench in the CI log, recorded in ``doc/runs.rst``. ``make test`` took
       26.4 and 29.9 minutes in two runs of the same design (commits 0ad6bc8 and 5afc314), with
       the lock, inlock, model and pump benches over their limits at some corners (listed).
     - yes
   * - RV5
     - serious
     - Enabling the pump before the first DIV edge after the release drives the filter with a
       pulse of several nanoseconds, past the control range.
     - The sequencer enables the pump only once the DIV count has moved after the release.
     - The model's release from preset through the real logic (``model.settle_us``,
       ``model.startup_us``) and the main job from preset through d_cosim.
     - yes
   * - RV6
     - minor
     - A REF counter sampled into CKL duplicates the CKL count and adds an untimed crossing.
     - CKL cycles are counted, and the free-running DIV count crosses into CKL in Gray code.
     - Logic bench (every case counts through this path).
     - yes
   * - RV7
     - minor
     - Chopping switched on at release lets the toggle window see the large errors of pull-in.
     - ch_en rises once the phase window has held for one window of 256 reference cycles.
     - Logic bench (``chop_off`` and every start case); detector bench at sscold.
     - yes
   * - RV8
     - minor
     - The plan gave bands wider and closer than the landing measured.
     - The plan states the measured figures. The new bands are 126 to 156 MHz wide with steps of
       up to 67 MHz at ss.
     - VCO bench (band_overlap, band_half_width).
     - yes

6 Findings on the second landing
================================

The landing of the logic, the model and the corners was reviewed by a clean-clone sign-off on a
slower machine of the same kind, by block benches at corners and crossings, by a pump run with a
forced source mismatch, and by reading the netlists, the logic and the model. Its findings are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 20 8

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - S1
     - serious
     - On a machine 1.6 to 2.2 times slower, ``make test`` took 270 CPU minutes and bench inlock
       ran past its 20-minute time-out at tt, so its rows gave no value.
     - Bench inlock makes one whole-deck run. ngspice runs in pipe mode and the held Vd and
       REF's phase are moved between frequency windows, so the fitted and probe runs are gone.
       Each bench's time-out is at least twice its slowest run on such a machine, and
       ``make signoff`` runs a fixed reference deck (``benches/reference.py``) whose CPU
       seconds are printed beside the benches' CPU minutes. The pump bench measures its spurs
       at ss alone, where the spur rows hold, and the model bench simulates only the tuning
       points that its figures read. The sign-off of commit 1e5c513 took 95.6 CPU minutes, about
       207 on the slower machine by the ratio of the benches unchanged since. With the
       oscillator's temperature group the sign-off of commit f66e0e3 took 130.1, about 275 there,
       over the plan's 240, with every bench under half its time-out (``signoff/pending``,
       cpu_table).
     - CPU minutes of every bench and the reference deck in the CI log (``doc/runs.rst``
       section 2).
     - yes
   * - S2
     - serious
     - At sfcold the detector's reset gate rested at 0.63 V, a weak keeper against two series
       PMOS, so UP and DN never rose.
     - Every keeper in the detector is cut off while the device it would oppose is on, and the
       reset gate is a static majority gate. The dividers and the output buffer hold no such
       ratio, and neither does the pump's steering.
     - Detector bench at tt, ss, ff and the eight crossings, model bench at sfhot, sfcold, fshot
       and fscold (``make crossings``).
     - yes
   * - S3
     - serious
     - The PMOS source sat at VSD 0.246 V against VDsat 0.272 V at tt, so the pump current
       followed the output, and the on-time was about 0.5 ns.
     - Every source and sink is saturated at each lock point (least VDS - VDsat 78, 90 and
       100 mV at ss, tt and ff), and the pulse ends in lock are 198, 222 and 162 ps at tt, ss
       and ff. The NMOS cascodes are narrowed to 8 um, because the idle charge of wide ones
       lifted the common mode at the first pulse of each chop phase, and the common-mode sense
       has a 60 uA tail, so the loop removes 0.31 to 0.49 of an error each cycle and departs
       2.2 to 3.5 mV from VCM after the enable (``doc/failures/cp-enable-idle-charge.md``). The
       cp bench's enable run solves without device bypass, which had started it off VCM
       (``doc/failures/cp-bench-enable-bypass.md``). The static phase error is 6.4, 9.9 and
       4.9 ps at tt, ss and ff, so the stretch row (5 ps) is still missed at tt.
     - cp bench ``cp.sat_margin_mv`` at each lock point and ``cp.enable_cm_mv``; pump bench at
       tt, ss, ff and the eight mismatch samples; in-lock bench at tt, ss and ff.
     - yes
   * - S4
     - serious
     - The coil's resistors have no temperature coefficient and the oscillator benches feed a
       fixed 100 uA, so the drift bench reads 0.339 V at ss where 0.445 V is expected.
     - The coil's winding is the kit's met5 resistor (Q of 7.6 to 17.3 at 5.0 GHz over the corners
       and temperature ends, ``make coil-q``), and the oscillator and drift benches take VCM and IBVCO from the bias
       block. With them the band kept at -40 C needed 0.486 V at ss. A group of 27 varactors on
       no control voltage, biased from a PNP's emitter, lifts the tank as it warms, the core pair
       is widened to 60 um to start band 0 at Q = 7.6, and the fixed capacitor is 0.175 pF
       (``doc/failures/vco-drift-compensation.md``, ``vco-coil-loss-start.md``). The drift
       bench (commit d8e5aa1, schematic) now gives at most 0.319 V at tt, ss and ff and 0.336 V at the crossings, inside the
       0.35 V lock window, to which the row drift_range is tightened, and the band's middle moves
       by at most 21.0 MHz, inside the 25 MHz that the lock-point windows allow.
     - Drift bench at tt, ss, ff and the eight crossings (sscold gives the figures of ss, since
       the bench sets both temperature ends); oscillator bench at the same corners; pump bench at
       its three lock points, which stay at Vd = -0.35, 0 and +0.35 V.
     - yes
   * - S5
     - serious
     - The kit varactor's charge source overflows (``out of range for cosh``) when a Newton
       iterate puts about 100 V across it. An operating-point search was accepted in one bench
       and refused in another, and the whole loop at ss stopped at 2.523 us.
     - One rule in ``benches/todlc_sim.py``: the message is passed over only inside an
       operating-point search that stepping completes, and only where every printed solution is
       then checked against the rails and the supply current. The whole-loop deck drops every
       breakpoint less than 1 ps ahead (``minbreak=1e-12``), so that no step of a few
       femtoseconds is forced before a REF edge, the step at which the varactor's iterate was
       lost; this was found on a short copy of the ff run that stopped at 1.486 us
       (``doc/failures/loop-varactor-retry.md``). The in-lock deck sets the same distance. With
       it ``make corners`` ran to its end at tt, ss and ff with no range error, on commit 7f5d267
       and on the saturated pump of the design.
       The whole-loop and in-lock decks solve their operating point without device bypass and
       hold it, and both check it against the rails and the supply current
       (``doc/failures/loop-ff-false-operating-point.md``).
     - Unit tests of ``first_error``, ``run_deck`` and the deck options; model bench at fshot;
       ``make corners``.
     - yes
   * - S6
     - serious
     - The logic bench ran on typed figures (48 pF, 5.2 pF, 150 MHz/V) that were not the
       design's.
     - ``make logic-params`` copies the model bench's parameter files at tt, ss and ff into
       ``tests/cases`` (generated, saying so), and the model bench prints the largest gap to
       them, held at 10 % by the row logic_figures.
     - Model bench at tt, ss and ff; logic bench.
     - yes
   * - S7
     - minor
     - The pump code register reaches loops outside the rows (0.53 to 0.81 MHz at code 0).
     - The model bench prints the bandwidth range and the least margin at each of the eight codes
       (``model.bw_min_code<k>_mhz``, ``model.bw_max_code<k>_mhz``, ``model.pm_min_code<k>_deg``).
       Codes 3 and 4 keep every loop row at tt, ss and ff (model bench of commit d8e5aa1: 1.88
       to 2.87 MHz, at least 62.8 degrees), and the logic's datasheet gives the table and names those codes in its register
       table. The gear shift that would scale Rz with the code is not built.
     - Model bench at tt, ss and ff; unit tests of the figures at every code.
     - yes
   * - S8
     - minor
     - The search's four-count tolerance leaves 0.36 MHz over half the widest band step at ff.
     - The tolerance is five counts (48.8 MHz), which with one more count stays under the least
       half width of a band. The oscillator bench prints the margin over half the widest step
       (``vco.search_margin_mhz``), held at 5 MHz by the row search_margin: 12.4 to 14.3 MHz at
       tt, ss and ff and at least 12.0 MHz at the crossings (commit d8e5aa1, schematic).
     - Oscillator bench at tt, ss, ff and the eight crossings; unit tests of the margin.
     - yes
   * - S9
     - minor
     - A bench run with a bad PDK_ROOT deleted the earlier run's waveforms before it stopped,
       and an unknown corner's message did not list the names.
     - ``ts.workdir`` checks the corner, the kit files, the netlists and ngspice before a bench
       touches its folder, and lists the valid corners.
     - Unit tests in ``tests/test_todlc_sim.py``.
     - yes
   * - S10
     - serious
     - With auto_recal set, a slip that lasted through the new search left the sequencer in
       pull-in for good.
     - A pull-in that has not locked within 1024 CKL cycles (26.2 us) returns to the search
       with auto_recal set, and enters the stalled state (STATUS state 11) otherwise.
     - Logic bench cases ``recal_slip`` and ``stall_reported``.
     - yes
   * - S11
     - minor
     - With enable cleared the band output kept its last value, against the logic's datasheet.
     - Band, locked and the sequencer's outputs return to reset on the same CKL edge as the idle
       state; icp, half_rate and loss_of_lock keep their values, as the datasheet now says.
     - Icarus reset test (enable cleared in lock and in the search); logic bench case
       ``enable_cleared``.
     - yes

7 Findings on the third landing
===============================

The landing of the oscillator over temperature and the saturated pump (commit fd14bd0) was reviewed
by a clean-clone sign-off, by the whole loop at tt, and by short copies of the whole-loop and pump
decks. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 20 8

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - T1
     - serious
     - The whole loop at tt settled and held with a final error of 35.6 ps at Vd = +135 mV,
       against the static phase error row's 15 ps and the pump bench's 6.4 ps.
     - Device bypass left about -8.6 fC of false charge a cycle at the pump outputs under the
       running tank. The whole-loop and in-lock decks run with ``bypass=0`` from commit c55b7ac,
       at no cost in CPU time (``doc/failures/loop-bypass-false-charge.md``). ``make corners``
       on commit 46d21da (the same blocks, no bypass) ended at 3.04 ps at tt and 4.19 ps at ss.
       On the current blocks with the pump's regular-Vt cascodes (commit 9554e53) it ended at
       1.40, 3.08 and 0.92 ps at tt, ss and ff (``doc/runs.rst`` section 5).
     - Unit tests of both decks' options; ``make corners`` at tt, ss and ff.
     - yes
   * - T2
     - serious
     - The pump alone gives 15.8, 18.5 and 15.3 ps at tt, ss and ff in the row pump_offset, which
       takes a whole chop period (7.5 ps a cycle).
     - The low-Vt cascodes let their source nodes follow the outputs, so the split of each
       source's current followed Vd. Every cascode and its replica is regular Vt (about four times
       the gain), the PMOS sources are wider to keep the cascode headroom, and the NMOS pulse
       ends later to keep the stretch range. The row gives 5.69, 7.41 and 5.39 ps at tt, ss and ff
       on the schematic (``doc/failures/cp-pump-offset.md``). The reference spur at ss rose to
       -55.6 dBc, inside the -45 dBc row.
     - ``signoff run signoff/cp.toml`` on the schematic, then extracted.
     - partly (the pump is not drawn)
   * - T3
     - serious
     - The pump bench that judges the static phase error does not take the loop's drivers, loads
       and Vd, and its fine search reads a point right after its step.
     - The bench takes the loop's reference buffer and loads, DIV from the divider's last stage
       with its measured clock, the loop's own lock point, 16 settling cycles and holds of 4, and
       no bypass. At tt it gave 2.63 ps at the loop's point against the whole loop's 3.04 ps on
       the same pump, and on the current pump 1.41 ps against the whole loop's 1.40 ps
       (``doc/runs.rst`` sections 5 and 8). The stage's DIV edge wandered by a few
       picoseconds under a 200 ps step cap, the solver's own error; with a 50 ps cap (commit
       d01e510) it holds within 0.22 ps and every point closes on its first fine pair.
     - Pump bench and whole loop at tt within 3 ps, side by side in ``doc/runs.rst``.
     - yes
   * - T4
     - minor
     - The logic's datasheet says that locked changes on the same CKL edge as the state. At a
       lock or a loss it leads the state by one CKL cycle.
     - The datasheet states the lead of one CKL cycle at a lock and a loss, and the same edge
       when enable is cleared. Two planted timing slips on copies of the logic are caught.
     - Logic bench case lock_edges (23 of 23 cases pass); ``tests/test_logic_edges.py``.
     - yes
   * - T5
     - minor
     - The coil's Q is 7.6 to 17.3 over corners and temperature, and the specification's 10 to 12
       is its nominal at 5.0 GHz near room temperature (11.4).
     - The oscillator's datasheet gives the nominal beside the corner spread. The earlier 11.0,
       7.4 and 16.6 did not reproduce and were replaced in the coil, the core pair and the
       start-up note.
     - ``make coil-q`` (11.4, 7.61, 17.3 at tt, ss, ff) and its unit tests.
     - yes
   * - T6
     - minor
     - In a behavioural plant the slowest pull-in that locked took 1018 of the sequencer's
       1024-cycle bound.
     - The model bench prints model.pullin_cycles. Its longest pull-in is 234, 241 and 227 of
       1024 cycles at tt, ss and ff, in the logic's datasheet with the cases that can still
       reach the bound.
     - Model bench figure of the longest pull-in at tt, ss and ff.
     - yes
   * - T7
     - serious
     - REF from sky130_fd_sc_hd__buf_2 rises far slower than DIV at the detector.
     - The detector's port table states the REF drive.
     - None, because every bench with the detector drives REF as stated.
     - no
