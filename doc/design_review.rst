Design review
=============

The findings of the plan's review are kept here, each with the test or run that covers it. A
second set of cases (S1 to S4) came from a reading of the plan and the specification, without
simulation. "Pending" means that the covering run is listed in ``signoff/pending`` and has not
been run yet.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The decision had half a reference period to reach the code registers, so at 800 MHz ss a
       re-registered decision added a cycle of loop delay and the bang-bang loop fell into a
       U U D D limit cycle that never locked.
     - High
     - Capture half a period after edge 6 in a fast flop inside bbpd; the logic registers
       ``early`` with no gate in front of the flop; the fine counter acts on the second decision
       after every change, every third logic cycle, since the rails take longer than a period
       to recover and an extracted line may hold four periods (finding 24); the search steps on
       one-cycle-old decisions and backs off two steps. The same
       cycle also comes from the detector's hysteresis when a code lies inside its resolution
       window (seen at ff with the loop deck at a 5 ps step), so the lock indicator also
       freezes on U U D D or D D U U, at the middle code.
     - Loop bench: lock at tt, ss and ff (``loop.locked`` = 1, with ``loop.alternated`` or
       ``loop.paired`` = 1). The logic's unit bench (scripted decisions) and the logic bench's
       case with a code at the balance inside the detector's window. Flow slack on the
       ``early`` path: pending with the flow.
   * - 2
     - Fine DNL and monotonicity failed the 20-sample mismatch run at a stage spread of 1.5% of t_d.
     - High
     - Fine cell at eight times the coarse width; stage spread under 0.5% of t_d; Δt1 and Δt2
       within 2% of their ratios. The cell is built at 4.5 times the coarse width, as wide as
       the power row allows (finding 12).
     - Rows ``fine_dnl`` and ``fine_monotonic`` at 20 samples (CI run of 2026-12-23, cell at 4.5
       times the coarse width, on linereg's rails, at the tt lock code): 20 of 20 monotonic, DNL
       0.187 to 0.844, one sample over. The fine bench's Δt1 and Δt2 against the coarse step
       at the lock code: 0.193 and 0.487 at tt, 0.208 and 0.526 at ss, 0.211 and 0.524 at ff,
       outside the 2% (listed as ``dt_ratios``); before the rails they were 0.200 and 0.504,
       0.198 and 0.502, and 0.201 and 0.504 (schematic).
   * - 3
     - The static phase error budget missed the local step, the receiver copy's load and the
       replica's MIM corner spread, adding to 50 to 85 ps.
     - High
     - rxbuf isolates the receiver; the replica copies source edge, receiver and rxbuf with dummy
       loads; the DQS driver's load-dependent delay is at most 50 ps at ss.
     - Row ``phase_error`` at every corner (loop bench, CI run of 2026-12-22, schematic:
       +1.11, −13.82 and −15.99 ps at tt, ss and ff), and the breakdown in ``doc/verification.rst`` (breakdown
       bench at a 5 ps step, schematic).
       Receiver bench of delay against input edge (``bench/rx.sp``), which gives 0.12 ps/ps at
       tt and 0.16 at ss on the rising edge, above the plan's 0.1.
   * - 4
     - The NAND-and-inverter stage drifted the duty cycle by 10 to 15 ps a stage, so the high
       time at the top code fell to 19 to 29% of an 800 MHz period.
     - High
     - The stage's inverter is a NAND2 with its spare input tied high, so each edge crosses one
       stack and one single device per stage.
     - Row ``lock_high`` at every corner and the coarse bench's ``duty_top_pct`` (49.0%, 47.5%
       and 49.6% at tt, ss and ff, 800 MHz, top code; CI run, schematic).
   * - 5
     - The 300 MHz failure depended on the minimum loop delay and could lock at one period at ff.
     - Medium
     - A run of more than 14 early decisions raises ``fail``. On the rails the ff line's
       shortest loop delay grew to 2.15 ns, and the early run from it at 300 MHz (10 codes) came
       within a code of 533 MHz's half period, so the search now also counts the late half
       period after its first turn and raises ``fail`` above ten codes (about 13 at 300 MHz on
       the ff line, about 8 at 533 MHz).
     - The logic bench's 300 MHz and 180 MHz cases with the ff tables of the rails (model,
       2026-12-22): fail raised, never locked; the unit bench's 300 MHz sweep of the shortest
       loop delay from 1.9 to 2.6 ns. The rerun with the extracted fine cell's table waits for
       the layout.
   * - 6
     - The monitor copy was not loaded like the main output and its taps quantised a whole step.
     - High
     - Both fine outputs drive an identical finebuf with matched loads; a centre tap; the monitor
       calibrates its zero.
     - The copy's finebuf carries dummy driver inputs in ``spice/mondet.spice``. The logic bench
       checks readings at every corner's tables (model); row ``monitor`` on transistors is pending
       with its bench.
   * - 7
     - Fine chains at twice the minimum length were no longer the coarse stage, so ten fine codes
       no longer made one coarse step.
     - High
     - One stage design for both lines at the same length and ratios, scaled in width only.
     - The fine bench's ``coarse_step_fine_steps`` at the lock code at tt, ss and ff: 9.84, 10.04
       and 10.04 on linereg's rails with the coarse dummy (``signoff sim``, 2026-12-23,
       schematic), against 10.03, 10.18 and 9.70 with every block on vdd.
   * - 8
     - The write clock was not aligned: clk_wr led the pad by 140 to 200 ps.
     - High
     - clk_driver is the DQS driver at 1/20 scale into 100 fF, used for clk_wr and in the replica.
     - Loop bench ``loop.wr_skew_ps`` (−4.1, +2.1 and +3.9 ps at tt, ss and ff, CI run of
       2026-12-22, schematic).
   * - 9
     - Tracking stalled at either end of the code range after a temperature or supply drift.
     - Medium
     - A step asked for past either end restarts the search from code 0.
     - The logic's unit bench (``tb/``) has both ends, and the logic bench drifts the model past
       the bottom and the top of the range; the search restarts and locks again.
   * - 10
     - The fine budgets ignored extraction, which slows the cell by about 20%.
     - Medium
     - Budget the extracted stage at 190 ps at ss and size the coarse count from the measured ff
       stage.
     - Rows ``fine_step`` and ``phase_error`` on the extracted cell: pending with the layout.

Findings of the review of the amended plan
------------------------------------------

These findings come from the review of the amended parts of the plan (the fine cell as built,
the monitor's calibration and gating, and the simulation budgets) after the first loop locked
on transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The monitor's taps were centred on the copy's own crossing, so a reading lost the locked
       error. A loop balanced at code 10.1 and frozen at 10 with the output 0.2 step late read
       1.5, and lol came only at −3 steps.
     - High
     - The loop's own crossing is the pair L, L + 1 that it alternated between. The offset is
       G − L, with G the copy's last early code, and the taps sit around F + (G − L).
     - Logic bench (``logic`` bench, model with each corner's tables): readings at W = 256 for
       errors from −2 to +2 steps at whole steps and a fifth of a step either side of each tap,
       with the loop frozen at L and at L + 1, and a copy one code early and one code late.
       All 24 cases passed, with the largest reading 0.70 step from its applied error. The monitor bench on transistors is pending (row ``monitor``). See also S4.
   * - 12
     - Widening the fine cell cannot meet the DNL row within the power row. 7 of 20 monotonic
       means a step spread near 0.63 step against about 0.25 needed.
     - High
     - Fewer and larger random terms per step first, then the width that the power left after
       gating allows, and the analysis recorded if the rows stay out of reach.
     - Rows ``fine_monotonic`` and ``fine_dnl`` at 20 samples, with attempts 2 and 3 in the
       design failures. Attempt 3 (4.5 times the coarse width, crossings as wide as the stages): 20 of 20
       samples monotonic, DNL 0.22 to 0.8002 steps (CI run), so ``fine_dnl`` stays unmet by
       0.0002 step.
   * - 13
     - The power row's figure depended on the monitor's mode, because the copy now runs only
       for calibration and readings.
     - Medium
     - The smallest idle gap is three windows, so the copy runs at most a quarter of the time.
       The row's figure is the average over a monitor cycle at that gap, from transistor runs
       with the copy on and off, and the copy-on figure is reported beside it.
     - Row ``power`` from the loop bench, which measures eight periods with mon_en low before it
       rises and eight with it high from four periods after. At tt the row's figure is 5.42 mW,
       with 7.52 mW with the copy on and 4.72 mW with it off (loop bench, CI run of 2026-12-22,
       schematic). The logic's unit bench checks the copy's duty at the
       smallest gap (24.0% at W = 2, 24.99% at W = 256).
   * - 14
     - The monitor bench could set the CI time. A reading at W = 8 is 40 logic cycles.
     - Medium
     - CI runs the monitor bench at W = 2, and ``make bist`` runs W = 8 over the whole sweep.
     - Each bench's minutes in ``doc/verification.rst``, and CI's own time: 40.8 minutes on a
       clean clone of an idle 8-core machine (2026-12-22), within the 45 planned, with the ff
       loop setting it (29.9 minutes from the start). The monitor's transistor bench is not built
       yet.
   * - 15
     - The copy's enable changed the load on the coarse output, so the loop's delay moved by
       half a step to a step whenever mon_en toggled.
     - High
     - The enable sits on the second gate of each fine cell's input buffer, so the coarse
       output's load does not depend on mon_en.
     - Loop bench at tt, ss and ff: ``phase_error_mon_low_ps`` and ``phase_error_mon_high_ps``.
       The shift is −0.17, −0.52 and −0.06 ps at tt, ss and ff (``signoff sim``, 2026-12-22,
       schematic).

Findings of the review of the logic, model and corners
------------------------------------------------------

These findings come from reading the loop's decisions cycle by cycle beside the model's, and from
a fixed-code deck of the whole core whose selects switch once at a chosen instant. The plan's
architecture did not change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The model's agreement was judged on a phase step of three fine steps. At the code next to
       the balance the model and the transistors took opposite decisions, stood two codes apart
       for a cycle and froze one code apart, 60 to 65% of the step, although the model took the
       transistors' decision in every other cycle.
     - Medium
     - The loop bench presets twelve fine steps above each corner's lock code, so that the step
       passes a carry.
     - Row ``model_agreement`` at tt, ss and ff (loop bench, CI run of 2026-12-22, schematic):
       15.5, 0.3 and 15.2%. The two runs' codes differ only at the code next to the
       balance at tt and ff, by two codes for two cycles and one code at lock; the bench prints
       every such cycle.
   * - 17
     - Device bypass in the loop deck moved the detector's hold band. After a fine step from 8
       to 7 at ss the detector read early for periods 4 to 9 with bypass and 2 and 3 without, and
       the ss loop froze at code 8, 1.27 codes above the balance.
     - Medium
     - No device bypass in the loop deck, nor in the model's assembled-core deck.
     - Loop bench without bypass at tt, ss and ff (``signoff sim``, 2026-12-22, schematic): ss
       freezes at code 7, the late code of the balance's pair, with −13.9 ps; tt and ff freeze at
       the codes they froze at with bypass. 27.2, 24.2 and 30.5 minutes of CPU for 369 ns on a
       shared machine, and 37.1, 38.1 and 40.0 minutes of wall clock in the CI run of the same
       day, which gave the same figures. The looser Newton tolerances that followed kept every
       lock code and moved the phase error by 0.15 ps at most (``doc/verification.rst``).
   * - 18
     - The docs placed the decision that moves a code about nine periods after the change. From
       the RTL and the divider's phase it is the one latched at reference edge 6 of the cycle in
       which the new code reached the lines, five to six periods after the selects switch, while
       a change misses, moves or adds fb and pad edges for the first periods.
     - Medium
     - The switching bench holds the core at fixed codes and switches its selects once through
       the loop's bridges, at the logic's own instant and a quarter, a half and three quarters of
       a period later, for a fine step and a carry each way. The verification notes now place
       the decision at the sixth ck edge after the switch.
     - Switching bench at tt, ss and ff (``make switching``, ``signoff sim``, 2026-12-22,
       schematic), 60 runs: every moving decision judges an fb edge within 1 ps of its settled
       position and gives its settled decision. The detector reads otherwise only at edges 1 to
       3. fb settles from edge 2 or 3 at tt and ff and from edge 3 to 5 at ss, so the ss carries
       keep one edge of margin at the logic's instant (listed in ``signoff/pending``). Only ff's
       lock code lies inside the hold band, and the loop freezes there on D D U U.

Findings of the review of the Supply amendment
----------------------------------------------

The plan gained quiet rails for the lines, since with the codes frozen the pad moved 2.44 ps per
mV of supply at tt. linereg (``spice/linereg.spice``) now makes them: vdd_coarse for the coarse
line, vdd_line for the loop's fine cell and finebuf, and vdd_copy for the monitor's copy. The
linereg bench figures below are from ``signoff sim`` runs of 2026-12-22 on the schematic with the
present linereg (one coarse follower, 16 and 5.6 pF output capacitors); ``doc/verification.rst``
also gives the first version's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - On one shared follower the copy's current would move the loop's rail by at least 16 mV
       when mon_en rises, about 43 ps at the pad at tt.
     - High
     - vdd_line and vdd_copy come from followers of their own, each sized to its current at the
       same density. Built with three followers rather than two: with the coarse line on
       vdd_line the copy's rail sat 2.6 to 14.5 mV off the loop's over the coarse codes (design
       failures), and the copy's follower has a gate filter of its own, which takes its turn-on
       charge away from vdd_line.
     - linereg bench at tt, ss, ff and ff 1.71 V 125 °C: vdd_line moves 0.005 to 0.015 mV when
       mon_en falls, vdd_copy lies 0.33 to 0.47 mV below vdd_line with the copy running, and it
       settles within 0.5 mV 6.25 to 10 ns after mon_en rises, inside the two dropped logic
       cycles. Loop bench (``signoff sim``, 2026-12-22, schematic): phase error with mon_en low and
       high +0.3 and −1.2 ps at tt, +28.6 and +26.7 at ss, −13.7 and −14.8 at ff; vdd_copy
       settles within 1 mV 5 to 7 periods after mon_en rises, before the 16-period window
       starts, and vdd_line moves 0.001 to 0.004 mV.
   * - 20
     - The drop was bounded where it is smallest, and the lines slow 20 to 35% on the rail, so
       the ss minimum loop delay passes 3.0 ns and tt no longer locks at two periods.
     - High
     - Drop bounded at every corner and crossing, saturation checked at ff 1.71 V 125 °C, t_d and
       the fine step restated on the rail, three-period lock at tt accepted.
     - linereg bench: drop 182 to 317 mV at tt, ss, ff and ff 1.71 V 125 °C (at most 400), the
       followers 55.8 mV (line), 56.3 (copy) and 60.5 (coarse) into saturation at ff 1.71 V
       125 °C. At ss 1.71 V −40 °C the fine cell stops passing the clock on the rail, so that
       crossing has no figures (listed in ``signoff/pending``). The lines are 40 to 50% slower
       than at full supply. Fine bench on the rail: fine step 16.2, 20.1 and 12.6 ps at tt, ss
       and ff, t_d of the fine cell's chain A 183.8 ps at ss against the plan's 180 (listed).
       Loop bench (``signoff sim``, 2026-12-22): tt and ss lock at three periods, ff at two, at
       coarse 6 fine 5, coarse 1 fine 13 and coarse 2 fine 12; ss uses coarse 1, so its line
       plus replica stays at three periods, under the four-period limit.
   * - 21
     - A 100 kHz filter pole left the rail 15 to 23 mV low 10 µs after power-up at the slow R·C
       corners.
     - Medium
     - Poles near 200 kHz (200 and 206 kHz), the reset hold stated from the slowest R·C at both
       temperature ends.
     - ``make settling`` (2026-12-22, schematic): 5.82 µs at the slow R·C corner at −40 °C and
       5.76 at 125 °C, 4.14 to 4.18 at the fast one. ngspice drops the filter resistor's
       temperature coefficient; with it put back by hand the hold is 6.87 µs, so the reset hold
       is stated as 7 µs and no power-on switch is needed. The run used the first linereg; the
       filters did not change.
   * - 22
     - The PMOS header fallback could not work: gated from the filtered node it conducts nothing,
       and biased lower it passes the ripple or lets the lines set the rail.
     - Medium
     - The fallback is a regulator with loop gain.
     - Not needed for the drop, ripple, copy match or bias, which the followers meet. The
       followers miss the plan's settling within one period after a code change (3.75 to
       13.75 ns, listed), and a regulator with loop gain was not built for it: its loop would be
       slower than a follower, whose output resistance 1/gm is already the fastest this current
       allows, so no regulator at a 50 µA bias settles within 1.25 ns. This is an argument, not a
       run. The loop therefore drops the first decision after every change and acts on the
       second, which judges a code in force for a whole logic cycle; with it the ss loop meets
       the model agreement (loop bench, CI run of 2026-12-23, schematic; design failures).
   * - 23
     - The simulation budget used stale rates, and the settling figure had no bench that fits.
     - Medium
     - Budget rebased on recorded rates; settling measured with the lines unclocked.
     - Each bench's minutes in ``doc/verification.rst``. The last CI run took 75.8 minutes on
       an idle 8-core machine on which the model's decks ran no faster for the commit before;
       the loops set it, and the time is listed (``ci_time``).

Findings of the review of the quiet rails
-----------------------------------------

The built rails, the loop re-centred on them and the plan for the work still to come were read
with the netlists, the pending list and the committed tables. Findings 24 to 28 changed the plan.
The review also asked for five repairs of the built design, listed after them as R1 to R5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The search started at coarse 0, fine 9, about 3.52 ns of loop delay at ss, 0.23 ns under
       three periods. An extracted t_d 9% above the schematic's puts the start past three
       periods, so the search turns at four and the loop locks outside the four-period limit.
     - High
     - The search starts and steps at fine code 3, the loop's shortest delay. The fine counter
       acts on the second decision after every change (every third logic cycle), so a decision
       judges a code that has been in force for a whole logic cycle even when the loop holds four
       periods, and the four-period limit no longer bounds the loop.
     - Coarse bench's ``start_delay_ns`` and its margin at ss (``signoff sim``, 2026-12-23,
       schematic): see ``doc/verification.rst``; the margin the plan asks for extraction is
       listed in ``signoff/pending`` (``search_start_margin``). Logic bench case at ss with the
       lines 20% slower: on the tables before the coarse line's output mend it started past three
       periods and locked at 4.00 periods in 248 reference cycles with −12.6 ps; on the present
       tables it starts at 2.989 periods and locks at three (model, 2026-12-23), so no case now
       locks at four, which is listed. The extracted line: pending with the
       drawn cell.
   * - 25
     - At ss the decision after a fine step judged an edge still 9.6 ps early, while calibration
       counts mostly settled decisions, so G − L could read one code low.
     - High
     - The fine counter acts on the second decision after every change (built, with finding 24).
       Dropping the first decision after each copy code change is not built.
     - Loop bench at tt, ss and ff with the every-third-cycle counter (lock codes and phase
       errors unchanged, ``doc/verification.rst``). The monitor's part: pending with the monitor
       bench (W = 2 against W = 8).
   * - 26
     - A halted monitor never raised loss of lock, and calibration could absorb a drift.
     - High
     - A calibration ending with G − L beyond ±1, or a halt, raises lol and resumes tracking.
     - Not built yet; pending with the monitor (``signoff/pending``).
   * - 27
     - The ripple run lasted 200 ns and could not fail its lock row.
     - Medium
     - The ripple run holds the monitor at W = 2, gap 3, for one whole reading and its
       evaluation, about 30 logic cycles after lock.
     - Pending with the ripple run.
   * - 28
     - The extracted loop may pass the specification's 30 minutes a corner.
     - Medium
     - Time the extracted loop on a short run as soon as the extraction exists; above 30 minutes
       CI uses the specification's two runs in its place.
     - Pending with the drawn cell. The schematic loop's minutes and CI's time are in
       ``doc/verification.rst``.
   * - R1
     - At ss, 1.71 V, −40 °C the fine cell on vdd_line stops passing 800 MHz, because the input
       gate's skew, which offsets the slow untimed edge of the narrow crossing pfets into chain
       A, grows to about 300 ps there.
     - High
     - The cell is mended: the crossings into A restore the untimed edge through stage-width
       pfets driven from a shadow of chain B, the input gate has no skew, and the enables come
       each from one select, so none of the path falls on a code change. The coarse line's entry
       gates have twice the pfet width and its last stage drives cout at three times the width,
       so the line's output keeps 43.5 to 48.3% high at the top code at every corner run. At
       ss, 1.71 V, −40 °C the coarse, fine and linereg benches run through and meet lock_low,
       lock_high and fine_cover, but the fine step is 25.79 ps against 25, because vdd_line sits
       331 mV under vdd there (design failures, "Coarse output at slow and cold").
     - ``make crossings`` at the four crossings (``signoff sim bench/crossings.toml``,
       2026-12-23, schematic); every row met at the other three. The fine step at ss −40 °C is
       listed in ``signoff/pending`` (``line_ss_cold``) after three attempts.
   * - R2
     - One coarse step was 10.20, 9.67 and 9.36 fine steps at the lock codes at tt, ss and ff,
       because vdd_coarse and vdd_line sit at different levels and vdd_coarse falls with the code.
     - High
     - The coarse line carries a 16-stage dummy on its rail, so its current holds at every code
       up to 16, and vdd_coarse sits 0.6 to 2.7 mV above vdd_line at the lock codes (linereg
       bench). The mended cell's chains are centred on the coarse step: one coarse step is 9.84,
       10.04 and 10.04 fine steps at the lock codes at tt, ss and ff, Δt1 0.202, 0.198 and 0.200
       and Δt2 0.507, 0.498 and 0.497 of it, and the inner steps alternate by less than 0.001
       step at tt (fine bench, ``signoff sim``, 2026-12-23, schematic, with the coarse line's
       output mend of R1).
     - Fine bench ``coarse_step_fine_steps``, ``dt1_coarse_ratio`` and ``dt2_coarse_ratio`` at tt,
       ss and ff, in CI, and the linereg bench's ``coarse_minus_line_mv`` (``signoff sim``,
       outside CI).
   * - R3
     - The ss loop's start delay left no room for the extraction (finding 24).
     - High
     - As finding 24.
     - As finding 24.
   * - R4
     - CI took 64 minutes on one 8-core machine, against 46 on another.
     - Medium
     - The model bench's fine sweep runs as two decks side by side, its assembled core at a
       5 ps step and its detector deck beside the core deck, which takes a model run from 4.2 to
       4.8 minutes to 2.7 to 2.9 alone.
     - CI's time and each bench's minutes in ``doc/verification.rst``.
   * - R5
     - A ``resume`` after a loop run that reached its stop time started the transient again;
       d_cosim then found its simulation already run and ngspice waited for ever.
     - High
     - Each ``resume`` follows only a stop that its own condition made, and a run without lock
       prints ``locked = 0`` with its figures.
     - ``tests/test_loop.py`` runs the deck's own control block around a co-simulated stand-in
       that never locks, locks, and locks without mon_en.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After loss of lock, a relock or a preset write, the codes could change within the DQS
       burst of a write already issued (write latency 8 at DDR3-1600), splitting a DQS pulse.
     - High
     - Both codes are held for four logic cycles (``DRAIN_CYCLES``) after ``locked`` falls for any
       reason but reset.
     - The logic's unit bench (``tb/``) checks the drain time after relock and preset.
   * - S2
     - Monitor calibration to the copy's own balance can remove the locked error that the monitor
       must report (a 0.9 step error read as −0.5).
     - High
     - Not built yet. The monitor logic must centre its taps on the frozen loop code, corrected
       only by the difference between the copy's and the loop's crossing codes, and its bench
       must apply fractional errors, some present before calibration.
     - Built as finding 11; the logic bench's monitor cases (model) test it. See S4.
   * - S3
     - The copy's finebuf drove one replica while the loop's drove 22 units of load, so the copy
       ran about four fine steps early and the monitor read −2.5 after every lock.
     - High
     - The copy's finebuf carries dummy inputs of the DQS driver and clk_driver.
     - ``spice/mondet.spice``; the comparison of the two crossing codes on transistors at each
       corner is pending with the monitor bench.
   * - S4
     - The calibration's offset G − L is a whole number of codes, but the copy's path differs
       from the loop's by a fraction d of a step as well (0.27, 0.24 and 0.38 step at tt, ss and
       ff in the model's tables). When the loop's balance lies within d of a code, G − L is off
       by one, and later readings are off by up to 1 − d plus the half step of tap
       quantisation. With the balance 0.9 step above L at tt, two readings were 1.10 steps off.
     - High
     - Not fixed. With noiseless decisions at whole codes the fraction cannot be measured, so
       either the copy's path must match the loop's to about 0.1 step, or the copy needs a
       finer offset than one code. Listed in ``signoff/pending`` (``monitor_correction``).
     - ``make logic-sweep`` (logic bench with the tt tables, the balance swept across one step).

