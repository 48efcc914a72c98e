Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases through it. A second set of cases came later from a reading of the plan and the
specification, without simulation. Each finding that held is kept here with the test or run that
covers it. "Pending" means that the covering run is listed in ``signoff/pending`` and has not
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
       ``early`` with no gate in front of the flop; the fine counter acts every second logic
       cycle; the search steps on one-cycle-old decisions and backs off two steps.
     - Loop bench: at tt, ss and ff the loop locked after alternating decisions
       (``loop.alternated`` = 1, ``loop.locked`` = 1). Flow slack on the ``early`` path: pending
       with the flow.
   * - 2
     - Fine DNL and monotonicity failed the 20-sample mismatch run at a stage spread of 1.5% of t_d.
     - High
     - Fine cell at eight times the coarse width; stage spread under 0.5% of t_d; Δt1 and Δt2
       within 2% of their ratios. The cell is built at twice the coarse width for power.
     - Rows ``fine_dnl`` and ``fine_monotonic`` at 20 samples, both unmet so far with the cell at
       twice the coarse width (see the design failures), and the fine bench's ``dt1_ratio`` and
       ``dt2_ratio`` (0.200 and 0.501 at tt, 0.199 and 0.501 at ss, 0.200 and 0.498 at ff).
   * - 3
     - The static phase error budget missed the local step, the receiver copy's load and the
       replica's MIM corner spread, adding to 50 to 85 ps.
     - High
     - rxbuf isolates the receiver; the replica copies source edge, receiver and rxbuf with dummy
       loads; the DQS driver's load-dependent delay is at most 50 ps at ss.
     - Row ``phase_error`` at every corner (loop bench, −7.5, −28.9 and −8.9 ps at tt, ss and ff).
       Receiver bench of delay against input edge (``bench/rx.sp``), which gives 0.12 ps/ps at
       tt and 0.16 at ss on the rising edge, above the plan's 0.1.
   * - 4
     - The NAND-and-inverter stage drifted the duty cycle by 10 to 15 ps a stage, so the high
       time at the top code fell to 19 to 29% of an 800 MHz period.
     - High
     - The stage's inverter is a NAND2 with its spare input tied high, so each edge crosses one
       stack and one single device per stage.
     - Row ``lock_high`` at every corner and the coarse bench's ``duty_top_pct`` (48.0% at ss,
       800 MHz, top code).
   * - 5
     - The 300 MHz failure depended on the minimum loop delay and could lock at one period at ff.
     - Medium
     - A run of more than 14 early decisions raises ``fail``.
     - The logic's unit bench (``tb/``) has the over-range case; the 300 MHz case with the ff
       tables is pending with the model.
   * - 6
     - The monitor copy was not loaded like the main output and its taps quantised a whole step.
     - High
     - Both fine outputs drive an identical finebuf with matched loads; a centre tap; the monitor
       calibrates its zero.
     - The copy's finebuf carries dummy driver inputs in ``spice/mondet.spice``. Row ``monitor``
       is pending with the monitor logic.
   * - 7
     - Fine chains at twice the minimum length were no longer the coarse stage, so ten fine codes
       no longer made one coarse step.
     - High
     - One stage design for both lines at the same length and ratios, scaled in width only.
     - The fine bench's ``coarse_in_fine_steps`` at tt, ss and ff: 10.2, 10.4 and 10.0.
   * - 8
     - The write clock was not aligned: clk_wr led the pad by 140 to 200 ps.
     - High
     - clk_driver is the DQS driver at 1/20 scale into 100 fF, used for clk_wr and in the replica.
     - Loop bench ``loop.wr_skew_ps`` (−4.1, 2.1 and 4.0 ps at tt, ss and ff).
   * - 9
     - Tracking stalled at either end of the code range after a temperature or supply drift.
     - Medium
     - A step asked for past either end restarts the search from code 0.
     - The logic's unit bench (``tb/``) has both ends; the model case is pending with the model.
   * - 10
     - The fine budgets ignored extraction, which slows the cell by about 20%.
     - Medium
     - Budget the extracted stage at 190 ps at ss and size the coarse count from the measured ff
       stage.
     - Rows ``fine_step`` and ``phase_error`` on the extracted cell: pending with the layout.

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
     - Pending with the monitor logic (row ``monitor``).
   * - S3
     - The copy's finebuf drove one replica while the loop's drove 22 units of load, so the copy
       ran about four fine steps early and the monitor read −2.5 after every lock.
     - High
     - The copy's finebuf carries dummy inputs of the DQS driver and clk_driver.
     - ``spice/mondet.spice``; the comparison of the two crossing codes on transistors at each
       corner is pending with the monitor bench.
