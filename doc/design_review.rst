Design review
=============

Each finding of the design reviews is kept here with its failing case, its severity, the fix or
the reason for none, and the test or run that covers it, with that run's latest figure. Every
finding was checked against the plan and the project's files and then fixed in the plan, or
listed. Figures come from the schematic unless marked as the model's, "not built yet" means that
the covering run does not exist yet, and a name in parentheses is the item's row in
``signoff/pending``. The cases S1 to S4 came from a reading of the plan and the specification,
without simulation.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with the latest figure
   * - 1
     - At 800 MHz ss the decision had about 0.6 ns to reach the code registers, so re-registering
       it added a cycle of loop delay and the loop fell into a U U D D limit cycle that never
       locked.
     - high
     - Capture half a period after edge 6 into a flop inside bbpd, no gate in front of the
       logic's flop, and a lock on U U D D at the middle code.
     - The loop bench locks at tt, ss and ff on three alternating decisions (CI run of
       2026-12-23). Flow slack on the ``early`` path: not built yet.
   * - 2
     - At a stage spread of 1.5% of t_d a step's spread is 0.3 to 0.42 step, and few seed sets
       keep the DNL under 0.8.
     - high
     - Crossing gates as wide as the stages, at 4.5 rather than eight times the coarse width, as
       wide as the power row allows (finding 12).
     - fine_monotonic 20 of 20 and fine_dnl 0.303 to 0.758 over the loop's codes 3 to 15 at 20
       samples (``make fine-bench MC=1``, 2026-12-24); over all 19 codes the last run gave up to
       0.927 (``fine_dnl_cell_codes``). Δt1 and Δt2 lie within 1.5% of 0.2 and 0.5 of the
       coarse step at tt, ss and ff (fine bench, 2026-12-23).
   * - 3
     - The phase error budget left out the local step, the receiver copy's load and the replica's
       capacitor corner, which add up to 50 to 85 ps against 40.
     - high
     - rxbuf isolates the receiver, and the replica copies the source edge, receiver and rxbuf
       with dummy loads.
     - phase_error +7.5, −37.3 and −17.8 ps at tt, ss and ff, the larger of the lock pair's
       codes (loop bench, 2026-12-24). The receiver at its mid-rail trip moves 0.14 and 0.18 ps
       per ps of input edge at tt and ss against the plan's 0.1 (``rx_edge_sensitivity``,
       ``phase_budget_ss``).
   * - 4
     - The NAND-and-inverter stage drifted the duty cycle by 10 to 15 ps a stage at ss, leaving
       19 to 29% high time at the top code at 800 MHz.
     - high
     - The stage's inverter is a NAND2 with its spare input tied high.
     - lock_high is met at every corner, and the top code is high for 47.2, 48.3 and 46.4% at tt,
       ss and ff (coarse bench, 2026-12-23) and 43.5% at ss, 1.71 V, −40 °C (``make crossings``).
   * - 5
     - With an extracted line at ff the top code passes 3.33 ns, so the search could lock at one
       period at 300 MHz instead of failing.
     - medium
     - The search counts the late half period after its first turn and raises fail above ten
       codes.
     - Logic bench at 300 and 180 MHz with the ff tables: fail raised, never locked (model,
       2026-12-22). The rerun with the extracted cell's table: not built yet.
   * - 6
     - The monitor copy drove only a replica and ran 1.3 to 4 steps early, and taps at ±1 and ±2
       alone quantised a whole step.
     - high
     - Identical finebufs with matched loads, a centre tap, and a zero that the monitor
       calibrates.
     - Logic bench readings with every corner's tables within 0.70 step (model, 2026-12-22). Row
       monitor on transistors: not built yet (``lenvern:spec:monitor``).
   * - 7
     - At twice the minimum length the fine t_d was about twice the coarse one, so ten fine codes
       no longer made a coarse step.
     - high
     - One stage design for both lines, scaled in width only.
     - One coarse step is 9.84, 10.04 and 10.04 fine steps at tt, ss and ff (fine bench,
       2026-12-23), and 10.03 to 10.19 at the crossings.
   * - 8
     - Only the DQS driver was copied, so clk_wr led the pad by 140 to 200 ps.
     - high
     - clk_driver, the DQS driver at 1/20 scale into 100 fF, drives clk_wr and sits in the
       replica.
     - clk_wr to pad skew −3.3, +3.5 and +7.8 ps at tt, ss and ff (loop bench, CI run of
       2026-12-23).
   * - 9
     - After a temperature or supply drift the fine counter sat at code 0, asking for DN every
       cycle with locked and fail both low.
     - medium
     - A step asked for past either end restarts the search from code 0.
     - The unit bench at both ends, and the logic bench's drift past the bottom and the top,
       which restarts and relocks (model, 2026-12-22).
   * - 10
     - An extracted cell 20% slower than its schematic gives a 26 ps step at ss and cuts the
       300 MHz margin to 40 ps.
     - medium
     - t_d on the rail is budgeted at 180 ps at ss on the schematic and 220 ps extracted, and the
       coarse count comes from the ff stage.
     - fine_step and phase_error on the extracted cell: not built yet (``fine_layout``). t_d at
       ss is 184.5 ps on the schematic (fine bench, 2026-12-23), listed (``td_rail_ss``).

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with the latest figure
   * - 11
     - The monitor's taps were centred on the copy's own crossing, so a loop frozen at 10 with
       its balance at 10.1 and the output 0.2 step late read 1.5, and lol came only at −3 steps.
     - high
     - The offset is G − L against the loop's own pair L, L + 1, and the taps sit around F + (G −
       L).
     - Logic bench readings from −2 to +2 steps, frozen at L and L + 1 and with the copy a code
       off, within 0.70 step (model, 2026-12-22). Monitor bench: not built yet. See S4.
   * - 12
     - Widening alone cannot meet the DNL row within the power row, since 7 of 20 monotonic means
       a step spread near 0.63 step against about 0.25.
     - high
     - Fewer and larger random terms a step first, then the width that the power allows (4.5
       times), with the analysis recorded.
     - Five attempts in the design failures. Over all 19 codes the latest gave DNL 0.334 to 0.927
       at 20 samples (CI run of 2026-12-23, ``fine_dnl_cell_codes``); over the loop's codes,
       which CI now judges, 0.303 to 0.758 (2026-12-24).
   * - 13
     - Once the copy was gated, the power row's figure depended on the monitor's mode.
     - medium
     - The figure is the average over a monitor cycle at the smallest idle gap, with the copy-on
       figure beside it.
     - Power at tt 5.21 mW, with 7.39 mW copy on and 4.90 mW off and the copy on one window in
       eight (loop bench, 2026-12-24). The unit bench checks the copy's duty at the smallest gap.
   * - 14
     - A reading at W = 8 is 40 logic cycles, so the monitor bench could set CI's time.
     - medium
     - CI runs the monitor bench at W = 2, and ``make bist`` runs W = 8 over the whole sweep.
     - Monitor bench and ``make bist``: not built yet (``bist``). The last CI run took
       49.7 minutes (``ci_time``).
   * - 15
     - The copy's enable changed the coarse output's load, so the loop's delay moved by half a
       step to a step whenever mon_en toggled.
     - high
     - The enable sits on the second gate of each fine cell's input buffer.
     - The copy moves the phase error by −0.78, −1.16 and −0.46 ps at tt, ss and ff (loop bench,
       CI run of 2026-12-23).

Review of the logic, model and corners
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with the latest figure
   * - 16
     - Judged on a phase step of three fine steps, the model and the transistors froze one code
       apart, 60 to 65% of the step, though the model took the transistors' decision in every
       other cycle.
     - medium
     - The loop bench presets twelve fine steps above the lock code, through a carry.
     - model_agreement 2.5, 3.6 and 1.8% at tt, ss and ff (loop bench, CI run of 2026-12-23).
   * - 17
     - Device bypass moved the detector's hold band, and the ss loop froze 1.27 codes above its
       balance.
     - medium
     - No device bypass in the loop deck or in the model's assembled-core deck.
     - Loop bench without bypass at every corner, where the model takes the transistors' decision
       in every cycle (CI run of 2026-12-23).
   * - 18
     - The docs placed the decision that moves a code nine periods after a change, while it
       judges ck edge 6 after the selects switch.
     - medium
     - A switching bench switches the selects once, at the logic's instant and later, and the
       docs place the decision at edge 6.
     - Switching bench, 60 runs at tt, ss and ff (2026-12-22, lines on vdd): every moving
       decision judges a settled edge, the ss carries with one edge of margin. The rerun on the
       rails is listed (``switch_margin_ss``).

Review of the Supply amendment
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with the latest figure
   * - 19
     - On one shared follower the copy's current would move the loop's rail by at least 16 mV
       when mon_en rises, about 43 ps at the pad at tt.
     - high
     - vdd_line and vdd_copy come from identical followers of their own, the copy's with its own
       gate filter.
     - vdd_copy sits 0.35 to 0.55 mV below vdd_line with the copy running, and vdd_line moves at
       most 0.036 mV when mon_en falls (linereg bench, 2026-12-23). The copy moves the loop's
       phase error by at most 1.16 ps (CI run of 2026-12-23).
   * - 20
     - The drop was bounded where it is smallest, and the lines slow 20 to 35% on the rail, so
       the ss loop delay passes 3.0 ns and tt no longer locks at two periods.
     - high
     - The drop is bounded at every corner and crossing, saturation checked at ff, 1.71 V,
       125 °C, t_d restated on the rail, and a three-period lock at tt accepted.
     - Drop 186 to 332 mV against 400, and the followers at least 53 mV into saturation (linereg
       bench and ``make crossings``, 2026-12-23). tt and ss lock at three periods and ff at two
       (CI run of 2026-12-23).
   * - 21
     - A 100 kHz filter pole left the rail 15 to 23 mV low 10 µs after power-up at the slow R·C
       corners.
     - medium
     - Poles near 200 kHz and a reset hold of 7 µs from the slowest R·C at both temperature ends.
     - ``make settling``: 5.82 µs at the slow R·C corner, and 6.87 µs with the resistor's
       temperature coefficient put back by hand (2026-12-22, first linereg, same filters).
   * - 22
     - A PMOS header gated from the filtered node conducts nothing, and biased lower it passes
       the ripple or lets the lines set the rail.
     - medium
     - The header is dropped. No regulator with loop gain was built, since the followers meet the
       drop, ripple, copy match and bias, and none at 50 µA would settle within a period (an
       argument, not a run).
     - linereg bench (Verification, Quiet rails). The one-period settling aim is missed
       (``rail_settling``).
   * - 23
     - The simulation budget used stale rates, and the settling figure had no bench that fits.
     - medium
     - The budget is rebased on recorded rates, and settling is measured with the lines
       unclocked.
     - Each bench's minutes in the verification record. The last CI run took 49.7 minutes
       (``ci_time``).

Review of the quiet rails
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with the latest figure
   * - 24
     - The search started at coarse 0, fine 9, 0.23 ns under three periods at ss, so an extracted
       t_d 9% slower would start it past three periods and lock outside the four-period limit.
     - high
     - The search starts at fine 3, and the fine counter acts on the second decision after every
       change.
     - Start delay at ss 3.114 ns, 636 ps under three periods against 570 needed (coarse bench,
       2026-12-23). The extracted start delay: not built yet (``search_start_margin``).
   * - 25
     - At ss the decision after a fine step judged an edge 9.6 ps early while calibration counts
       settled decisions, so G − L could read one code low.
     - high
     - The fine counter acts on the second decision after a change. Dropping the first decision
       after each copy code change is not built yet.
     - Loop bench with that counter at every corner, agreement 2.5, 3.6 and 1.8% (CI run of
       2026-12-23). Monitor bench at W = 2 against W = 8: not built yet
       (``monitor_settled_calibration``).
   * - 26
     - A halted monitor never raised loss of lock, and calibration could absorb a drift.
     - high
     - A calibration ending with G − L beyond ±1, or a halt, raises lol and resumes tracking. Not
       built yet.
     - Logic bench cases with a step during calibration and a forced halt: not built yet
       (``monitor_halt_lol``).
   * - 27
     - The ripple run lasted 200 ns and could not fail its lock row.
     - medium
     - The ripple run holds the monitor at W = 2 through one whole reading and its evaluation.
     - Ripple run at tt: not built yet (``lenvern:spec:ripple_lock``).
   * - 28
     - The extracted loop may take longer than the specification's 30 minutes a corner.
     - medium
     - The extracted loop is timed on a short run once the extraction exists, and above
       30 minutes CI uses the specification's two runs.
     - Extracted loop: not built yet. The schematic loop took 50.4 to 55.6 CPU minutes a corner
       (CI run of 2026-12-23).
   * - R1
     - At ss, 1.71 V, −40 °C the fine cell on vdd_line stopped passing 800 MHz, because its input
       gate's skew grew to about 300 ps there.
     - high
     - The crossings into chain A restore the untimed edge through stage-width pfets driven from
       a shadow of chain B, with no input skew. The coarse line's entry pfets are doubled and its
       last stage drives cout at k = 3.
     - ``make crossings`` (2026-12-23): the lines pass 800 MHz at every crossing, 43.5% high at
       ss, −40 °C. The fine step there is 25.79 ps (``line_ss_cold``).
   * - R2
     - One coarse step was 10.20, 9.67 and 9.36 fine steps at tt, ss and ff, because vdd_coarse
       moved with the code and sat apart from vdd_line.
     - high
     - A 16-stage dummy line holds vdd_coarse's current at every code, and the cell's chains are
       centred on the coarse step.
     - 9.84, 10.04 and 10.04 fine steps at tt, ss and ff (fine bench, 2026-12-23, in CI), with
       vdd_coarse 0.6 to 2.7 mV above vdd_line (linereg bench).
   * - R3
     - The ss loop's start delay left no room for the extraction.
     - high
     - As finding 24.
     - As finding 24.
   * - R4
     - CI took 64 minutes on one 8-core machine against 46 on another.
     - medium
     - The model bench's fine sweep runs as two decks side by side, and its detector deck beside
       its core deck.
     - Model decks 11.8 to 14.0 CPU minutes a corner (CI run of 2026-12-23). CI's time is listed
       (``ci_time``).
   * - R5
     - A ``resume`` after a loop run that reached its stop time restarted the transient, and
       ngspice then waited for ever on d_cosim.
     - high
     - Each ``resume`` follows only a stop that its own condition made, and a run without lock
       prints ``locked = 0`` with its figures.
     - ``tests/test_loop.py`` runs the deck's control block around a stand-in that never locks,
       locks, and locks without mon_en.

Review of CI's form and the power budget
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with the latest figure
   * - 29
     - From the present presets the carry is correction 9 of 13, 10 of 11 and 12 of 12, so a
       short run holds none, while the loop's recorded failures lay at a carry near lock.
     - high
     - CI's loop starts two or three codes beyond a carry that lands within two codes of the
       balance, and the model replays that start and must reach the same lock pair. ``make loop``
       keeps the twelve-step whole loop.
     - CI loop at tt, ss and ff: model_agreement 1.0, 2.2 and 3.1% on the same lock pairs. Only
       ff passes a carry near lock; the re-centred tt and ss pairs have none within three codes
       (``carry_near_lock``). ``make loop``: 0.6, 2.1 and 1.4%.
   * - 30
     - A short run misreads at start-up, and a bang-bang loop freezes at either code of its pair,
       so at ss the early code read −25.7 ps and the late one −13.2.
     - medium
     - One closed run gives every figure from the logic's acting decisions, with the phase error
       measured at both codes of the lock pair and the row taking the larger.
     - CI loop: phase error at both codes −7.2 and +7.5, −37.3 and −20.4, −17.8 and −7.1 ps at
       tt, ss and ff; phase_error +7.5, −37.3 and −17.8 ps (``phase_budget_ss``).
   * - 31
     - The benches that CI keeps took 252 to 308 CPU minutes before any loop, and the planned
       monitor bench would add about 87 a corner.
     - medium
     - CI is budgeted bench by bench at 6 s of CPU a simulated ns, about 330 minutes. The monitor
       bench restarts calibration for each reading, and the mismatch run covers the loop's codes
       only.
     - Each bench's CPU minutes against the plan's table in the verification record; the loops
       took 28.6 to 33.7 CPU minutes a corner in the last CI run, the mismatch run 104.6 and
       the faults 92.6, 357 in all (``ci_cpu``). CI took 49.7 minutes (``ci_time``).
   * - 32
     - The loop's 5.77 mW at tt holds no logic, and the mapped logic's 204 flops and clock net
       add about 1 mW, about 6.75 mW in all.
     - high
     - The loop is budgeted at 5.0 mW and the logic at 1.0. Registers idle in lock are
       clock-gated, and the monitor's smallest gap rises to seven windows.
     - Loop bench power at tt 5.21 mW for the core, over the plan's 5.0 (``loop_power_budget``);
       with the logic's estimated 1 mW the power row is missed (``flow_power``). Clock gating,
       the flow's power and the datasheet's total: not built yet (``datasheet``).
   * - 33
     - With the StrongARM's arms crossed the model locks half a period off while the patched
       detector still reads opposite signs at L and L + 1, so only the pad error shows the slip.
     - medium
     - detector_arms stays a listed miss unless a short bench shows it, and a run with no lock
       pair prints ``locked = 0`` with its figures.
     - Faults in the CI run of 2026-12-24: detector_arms a listed miss, the pad 580 to 595 ps off,
       and detector_latch caught on lock_time_800, which reads the run's limit of 2048 cycles.
   * - 34
     - In lock DQS was high for 45.3, 47.9 and 46.3% of the period at tt, ss and ff and 32.9% at
       ss, 1.71 V, −40 °C, against DDR3's 0.45 tCK.
     - high
     - A level-restoring stage from the rail to vdd, with both edges at one speed, holds DQS and
       the write clock at 50 ± 3% at every corner and crossing.
     - Loop bench duty 51.1, 51.3 and 51.9% at tt, ss and ff (the further of DQS and clk_wr).
       Loops from reset at ss, 1.71 V, −40 °C and ff, 1.71 V, 125 °C: 48.4 and 52.5%
       (``make loop-crossings``, 2026-12-24).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 29 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with the latest figure
   * - S1
     - After loss of lock, a relock or a preset write, the codes could change within the DQS
       burst of a write already issued and split a DQS pulse.
     - high
     - Both codes are held for four logic cycles (``DRAIN_CYCLES``) after locked falls for any
       reason but reset.
     - The logic's unit bench checks the drain after relock and preset, and the logic bench
       checks every cycle for a code change in the hold.
   * - S2
     - Calibrating to the copy's own balance removes the locked error that the monitor must
       report, so a 0.9 step error read −0.5.
     - high
     - The taps centre on the frozen loop code, corrected only by the difference of the two
       crossing codes, as in finding 11.
     - The logic bench's monitor cases, some errors present before calibration (model,
       2026-12-22). See S4.
   * - S3
     - The copy's finebuf drove one replica against the loop's 22 units of load, so the copy ran
       about four steps early and read −2.5 after every lock.
     - high
     - The copy's finebuf carries dummy inputs of the DQS driver and clk_driver.
     - The two crossing codes compared on transistors at each corner: not built yet
       (``lenvern:spec:monitor``).
   * - S4
     - The offset G − L is a whole number of codes, but the copy's path differs from the loop's
       by a fraction of a step, so with the balance within that fraction of a code the readings
       can be off by more than a step.
     - high
     - Not fixed. Transient decisions are noiseless, so whole codes cannot measure the fraction,
       and the copy's path must match to about 0.1 step or the copy needs a finer offset.
     - ``make logic-sweep`` read 1.10 and 1.30 steps off with the balance 0.7 and 0.9 step above
       L (model, lines on vdd, not rerun), listed (``monitor_correction``).
