Verification
============

lenvern is judged by ``signoff run signoff/lenvern.toml``, which runs every bench below at the
corners of the specification table (tt 1.8 V 25 °C; ss 1.71 V 125 °C with high resistors and
capacitors; ff 1.89 V −40 °C with low ones) and holds each figure to its row. The transistor
figures here come from the schematic: the kit's devices with junction areas and estimated wire
loads, no layout yet. Model figures come from the real-number model with tables measured on the
schematic at the same corner.

Benches and their minutes
-------------------------

Each bench's wall-clock minutes at each corner come from the files signoff wrote in its run
folders during one run of ``bash .ci/run`` on a clean clone of the commit that brought the 5 ps
decks and the U U D D lock rule, with an empty HOME, on an 8-core machine with nothing else
running. A bench runs one ngspice thread, and signoff runs eight benches side by side. The whole
run took 57 minutes: 1 for the unit tests and the logic's tests, 50 for the specification's
benches and 6 for the two faults, which rerun the model bench at every corner and the logic
bench. That is past the plan's aim of 45 minutes. The ff loop sets it: signoff starts the
benches in the order of the specification's rows, so the ff loop waits for the first coarse run
to end (8.4 minutes) and then runs 42 minutes. With eight simulations sharing the machine a loop
run takes about 11 s of CPU per simulated nanosecond. The line benches now step all their codes
in one transient, which took their CPU time down by 31% (fine) and 55% (coarse), and the loop's
model tables run beside its transistor run. The rx, div8, bbpd and drivers benches feed no row,
so signoff does not run them in CI.

.. list-table:: Wall-clock minutes of each bench in the CI run, 8 benches side by side
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Samples at tt
   * - coarse
     - 8.4
     - 8.5
     - 9.0
     - 
   * - fine
     - 9.1
     - 8.5
     - 9.8
     - 20 samples, 6.3 to 7.9 each
   * - logic
     - 2.8 (no corner)
     - 
     - 
     - 
   * - loop
     - 41.6
     - 35.7
     - 41.8 (started at 8.4)
     - 
   * - model
     - 4.4
     - 3.6
     - 4.5
     -

Closed loop on transistors
--------------------------

The loop bench (``bench/loop.py``, ``make loop CORNER=…``) runs the whole analog core on
transistors with the logic co-simulated in Icarus. The preset codes are loaded in the first logic
cycles after reset, four to six fine steps from the corner's lock code. The run stops four logic
cycles after lock: two with the monitor copy off (mon_en low) and two with it on. The static
phase error is taken in each half after the line has settled, and the row judges the one of
larger magnitude. The power row's figure is the average over a monitor cycle at the smallest idle
gap, where the copy runs one window in four: P_off + (P_on − P_off) / 4. The deck runs at a
5 ps step with device bypass; at 25 ps the pad's phase came out 4 ps late at ff (Design
failures, Benches). Beside the transistor run the bench measures the model's tables at its
corner, then replays the same preset in the model and prints the largest difference in phase
error per logic cycle as a share of the phase step (``model_error_pct``).

The figures are from the CI run (bash .ci/run on a clean clone with an empty HOME, 2026-12-21,
8-core machine with nothing else running), schematic.

.. list-table:: Closed loop on transistors, 800 MHz, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Preset, lock code (coarse, fine)
     - 4, 11; 4, 6
     - 7, 12; 7, 8
     - 11, 15; 11, 11
   * - Lock rule that froze the codes
     - three alternating
     - three alternating
     - U U D D
   * - Settling from the preset (logic cycles)
     - 18
     - 16
     - 16
   * - Phase error, mon_en low and high (ps)
     - +1.07, +0.93
     - +0.80, +0.31
     - -15.98, -16.04
   * - clk_wr to dqs_pad skew (ps)
     - -4.1
     - +2.0
     - +4.0
   * - Power, copy off and on (mW)
     - 4.72, 7.52
     - 4.56, 7.23
     - 5.37, 8.46
   * - Power over a monitor cycle (mW; the row is at tt)
     - 5.42
     - 5.22
     - 6.15
   * - Model against transistors (% of the phase step)
     - 6.9
     - 38.6
     - 5.9
   * - ngspice CPU minutes, simulated ns
     - 38.8, 233
     - 33.4, 213
     - 40.8, 213

With the deck at a 5 ps step the phase error at tt and ss is within about 1 ps of zero, where
the 25 ps deck had +3.7 and -11.0 ps; most of what the breakdown below attributes to the replica
at ss was the step's error. At ff the code next to the balance lies inside the detector's
window, and the loop locked on U U D D at its middle code. The copy's enable moves the loop's
phase error by -0.15, -0.50 and -0.06 ps at tt, ss and ff (review finding 15), a small part of a
fine step. Each loop run held about 1.5 GB.

Static phase error breakdown
----------------------------

The loop freezes at one code of the pair it was alternating between, so its error at the pad is
the error at the balance of that pair plus the distance of the frozen code from the balance. The
breakdown bench (``bench/breakdown.sp`` with ``bench/breakdown.py``, bench ``breakdown`` of
``bench/studies.toml``) holds the loop's ``dll`` at fixed codes, with the loop bench's source
(50 ohm, 100 ps edges, pin capacitance) and loads and no logic. It runs the five fine codes
around the last lock code, and at each one it reads, at mid-rail and over eight reference
cycles:

* the pad error, ``ref_in`` to ``dqs_pad``;
* the driver term, ``dqs_pad`` against the replica's own clk_driver output into 100 fF;
* the replica term, the reference path ``ref_in`` to ``ck`` less the replica's path from its
  100 fF node to ``fb`` (receiver copy, rxbuf copy and their loads, with the source edge that
  the clk_driver copy stands in for);
* the skew at the detector pins, ``fb`` against ``ck``, and the detector's decision.

The pad error is the sum of the driver term, the replica term and the skew, modulo a period.
The detector offset is the skew at which the decision turns. The bench finds it at the lock
code by moving the reference period, which slides ``fb`` against ``ck`` by the number of
periods in the loop while the codes, edges and loads stay those of the loop, and bisecting on
the decision. The quantisation term is the skew at a code less the offset. The figures below
come from the schematic. Each corner's run took 23 to 26 minutes on a loaded machine.

.. list-table:: Static phase error at the two codes of the lock pair, 800 MHz (ps)
   :header-rows: 1
   :stub-columns: 1

   * -
     - tt, 11
     - tt, 12
     - ss, 12
     - ss, 13
     - ff, 8
     - ff, 9
   * - Decision
     - early
     - late
     - early
     - late
     - early
     - late
   * - Pad error
     - −5.7
     - +3.9
     - −26.9
     - −12.7
     - −19.7
     - −12.0
   * - Quantisation
     - −7.7
     - +2.3
     - −10.1
     - +3.3
     - −2.5
     - +4.5
   * - Replica receiver and rxbuf copies
     - −0.9
     - −1.0
     - −11.4
     - −10.7
     - −8.3
     - −7.4
   * - clk_driver against dqs_driver
     - +3.3
     - +3.2
     - −3.1
     - −3.2
     - −4.8
     - −5.0
   * - Detector offset
     - −0.6
     - −0.6
     - −2.2
     - −2.2
     - −4.1
     - −4.1
   * - Left over
     - +0.1
     - +0.1
     - −0.1
     - +0.1
     - −0.2
     - +0.1

The codes are fine codes at coarse codes 4, 7 and 12. The four terms add up to the pad error
within 0.2 ps; what is left is the difference between the reference edges that each term
averages over. The pad error moves by up to 1.1 ps from cycle to cycle with the divider's
state, and the figures are means over eight cycles.

.. list-table:: Balance of the lock pair
   :header-rows: 1
   :stub-columns: 1

   * -
     - tt
     - ss
     - ff
   * - Balance code (fraction of the pair)
     - 11.77
     - 12.75
     - 8.35
   * - Pad error at the balance (ps)
     - +1.7
     - −16.2
     - −17.0
   * - Fine step at the pad (ps)
     - 9.7
     - 14.3
     - 7.7
   * - Closed loop: frozen code and pad error (ps)
     - 11, −7.5
     - 12, −28.9
     - 10, −8.9
   * - Shift of the pad edge with the monitor copy running (ps)
     - −0.08
     - −0.29
     - −0.04

The systematic part is the error at the balance. At ss and ff it is −16 to −17 ps, and most of it
is the replica's receiver and rxbuf copies. They are quarter size, and against the full reference
path the receiver copy is 0.9 ps faster at tt but 3.8 ps slower at ss and 2.3 ps slower at ff,
and the rxbuf copy is 1.8, 7.6 and 6.0 ps slower. The source edge does not explain it: the
replica's 100 fF node rises in 76, 99 and 57 ps (10 to 90%), against 104 ps at ``ref_in``, and
the receiver slows with a slower edge. A private run of the same path with full-size copies
and the same dummy loads put the copies 8.4, 6.2 and 5.0 ps faster than the real path at tt,
ss and ff. The quarter-size devices themselves are therefore slow at the ss and ff corners,
while the copies' faster input edge and dummy loads make the path fast at every corner. The
detector's offset at its own clocks and edges is −0.6, −2.2 and −4.1 ps, against −0.6, +0.6 and
−1.9 ps in the detector bench, whose two inputs both come from full rxbufs.

The breakdown ran with the fine cell at twice the coarse width (the cell before the present
one). The replica, driver and offset terms do not depend on the fine cell, so the errors at the
balance hold for the present cell, and only the lock pair and the quantisation move. The loop
bench with the present cell froze at +3.7, −11.0 and −13.3 ps at tt, ss and ff, which fits these
balances with the late code of the pair at ss and ff. With the earlier cell, the loop bench at
tt froze at fine code 11 with −7.6 ps, 1.9 ps earlier than the fixed-code figure at that code.
The loop bench takes 50 time points a period against 100 here, and the difference was not
tracked down further. At ff the earlier closed loop froze at fine code 10, more than a step above
the fixed-code balance at 8.35, which this bench does not explain.

This breakdown ran at a 12.5 ps step. The loop deck now runs at 5 ps, and the loop froze at
+1.1, +0.8 and −16.0 ps at tt, ss and ff: the ss figure moved by 12 ps, so much of the replica
term found here at ss and ff was the step's error rather than the quarter-size copies. The
breakdown and the centring below are to be rerun at 5 ps with the present cell before the
replica is changed (``breakdown_cell`` and ``replica_centring`` in ``signoff/pending``).

Centring the systematic part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The systematic part can be centred without a trim by lightening the replica's dummy loads,
which speeds up its rxbuf copy at every corner. The quarter-size devices are slow at ss and ff
but not at tt, so no load centres all three corners at once, and the aim is the smallest worst
case. With the dummy loads at 12 of the 26 entry gates and 3.5 fF of wire (the plan's quarter
was 26 gates and 7.5 fF), measured on a private copy with the same bench:

.. list-table:: Static phase error with the lighter replica load, against the present load (ps)
   :header-rows: 1
   :stub-columns: 1

   * -
     - tt
     - ss
     - ff
   * - Lock pair (present load)
     - 12, 13 (11, 12)
     - 13, 14 (12, 13)
     - 9, 10 (8, 9)
   * - Replica term, mean of the pair
     - +8.1 (−1.0)
     - 0.0 (−11.1)
     - −0.4 (−7.8)
   * - clk_driver against dqs_driver
     - +3.2 (+3.2)
     - −3.2 (−3.2)
     - −5.0 (−4.9)
   * - Detector offset
     - +0.5 (−0.6)
     - 0.0 (−2.2)
     - −1.1 (−4.1)
   * - Pad error at the balance
     - +12.3 (+1.7)
     - −3.2 (−16.2)
     - −6.7 (−17.0)
   * - Pad error at the early and the late code
     - +4.0, +14.8 (−5.7, +3.9)
     - −12.7, +0.3 (−26.9, −12.7)
     - −12.0, −4.7 (−19.7, −12.0)
   * - Balance plus one fine step
     - 23.1 (11.4)
     - 16.2 (30.5)
     - 14.0 (24.7)

The loop can freeze at either code of its pair, so the worst frozen error at these three points
falls from 26.9 ps (ss) to 14.8 ps (tt). The balance moves with supply, temperature and
mismatch, so the balance plus one fine step is the bound to design to, and it falls from 30.5
to 23.1 ps, inside the specification's ±25 ps stretch figure at all three corners. With the
faster ``fb`` edge the detector offset also moves toward zero at ss and ff. The same replica
serves the monitor copy, so the copy still matches the loop. The edit is to ``spice/replica.spice``::

   * Dummy loads at about half of a quarter of rxbuf's. The quarter-size copies run slower than the
   * full reference path at ss and ff, and the lighter load centres the balance over the corners.
   * The detector input on out stands in for the two detector clocks.
   xcoarse_in out vdd vss gateload wn={0.25*12*0.84} wp={0.25*12*1.26} l=0.18 $ 12 of the 26 entry gates
   xdiv_in out vdd vss gateload wn=0.42 wp=0.42 l=0.15
   cwire out vss 3.5f $ est. wire, an eighth of the clock spine

tt is now the corner with the largest error. By linear interpolation between the two runs, a
load between them (about 14 gates and 4 fF) would move about 2 ps from tt to ss and ff; it was
not run. Wider receiver and rxbuf copies
would remove most of the corner dependence itself. In a private run, full-size copies with the
same dummy loads were 8.4, 6.2 and 5.0 ps faster than the reference path at tt, ss and ff, a
spread of 3.4 ps against 10.0 ps for the quarter-size copies in the same run, but they cost up
to four times the replica's power, and were not taken further. The lighter load's effect on the
power was not measured.

Power by block
--------------

The power bench (``bench/power.sp``, ``make power``) lays the ``dll`` subcircuit out block by
block with the same nets and wire loads and gives each block its own supply, so each supply
carries the charge of the nets its block drives. It runs at tt and 800 MHz at the tt lock codes
(coarse 4, fine 11), with the loop bench's source and loads, and averages over two logic cycles
after eight periods. The figures come from the schematic with the fine cell at 4.5 times the
coarse width. The run took 9.5 minutes.

.. list-table:: Power in lock at tt, 800 MHz (µW)
   :header-rows: 1

   * - Block
     - Copy off
     - Copy on
   * - rx
     - 157
     - 157
   * - rxbuf, with the ``ck`` net (entry gates, divider and detector clocks, 30 fF wire)
     - 761
     - 761
   * - div8, with a 50 fF logic clock tree
     - 114
     - 114
   * - coarse line, its 26 entry gates included
     - 217
     - 217
   * - fine cell
     - 1955
     - 1955
   * - finebuf, with the driver inputs
     - 195
     - 195
   * - clk_driver, with ``clk_wr`` at 100 fF
     - 502
     - 502
   * - replica
     - 729
     - 729
   * - bbpd
     - 109
     - 109
   * - monitor fine copy
     - 35
     - 1955
   * - monitor finebuf, with its dummy driver inputs
     - 0
     - 184
   * - monitor replica
     - 0
     - 729
   * - monitor bbpd
     - 48
     - 109
   * - Core total
     - 4822
     - 7717
   * - DQS driver into 2 pF, outside the power row
     - 9628
     - 9629

The monitor runs its copy at most one window in four (the smallest idle gap is three windows),
so the average over a monitor cycle is 4.82 + (7.72 − 4.82) / 4 = 5.55 mW. With the copy off its
first input gate still switches, as the plan intends, and its detector is still clocked. The
fine cell at 4.5 times the coarse width is the largest block, and with the copy on it is two
fifths of the core.

Real-number model
-----------------

The model (``model/``) represents each analog block by its measured delay around the real
logic. The pad edge follows ref_in by rx + coarse(c) + fine(f) + finebuf + dqs. The detector's
data edge follows ck by coarse(c) + fine(f) + finebuf + replica, and the detector calls it early
when it is already high at ck plus its offset. Inside the detector's resolution window it keeps
its last decision, as the transistor detector does: its two sweep directions turn a window
apart. The divider raises clk_logic on edge 0 and clk_capture in the low half
after edge 6, and the selects reach the lines 1.075 ns after the logic edge, as in the
transistor bench's co-simulation.

``bench/model.py`` measures every table at each corner with three short transistor decks at a
5 ps step, the loop deck's: the receiver, the 26 coarse codes from a top-code run with stage taps, the 19 fine
codes stepped three periods a code, the fixed output, replica and monitor paths, the divider's
timing, and the detector's offset and resolution window from two skew sweeps. The same decks
run inside the loop bench for the model's agreement, beside its transistor run. ``make tables`` writes the three table
files that the logic bench reads (``tests/cases/tables_*.txt``).

.. list-table:: Model bench (``make model``), model with schematic tables
   :header-rows: 1

   * - Corner
     - Lock, 533 MHz
     - Lock, 800 MHz
     - t_d
     - Fine step
     - Coarse step in fine steps
     - Copy path against loop path
     - Decks, CPU minutes
   * - tt
     - 297 cycles
     - 217 cycles
     - 105.2 ps
     - 10.49 ps
     - 10.03
     - −2.7 ps (−0.25 step)
     - 4.6
   * - ss
     - 257 cycles
     - 257 cycles
     - 141.8 ps
     - 13.92 ps
     - 10.19
     - −3.3 ps (−0.24 step)
     - 6.3
   * - ff
     - 153 cycles
     - 201 cycles
     - 78.2 ps
     - 8.07 ps
     - 9.69
     - −2.6 ps (−0.32 step)
     - 3.6

The lock time is counted in reference cycles from reset release to ``locked``; the
specification's limit is 512. These figures are from ``make model`` with the decks at a 5 ps
step and the detector's hold inside its window (each corner's model bench run under ``signoff
sim``, on a machine shared with other runs, so the CPU minutes are high).

Logic bench
-----------

The logic bench (``tb/logic_bench.sv``, run by ``bench/logic.sh`` as the configuration's
``logic`` bench) closes the real loop logic around the model, once for each corner with that
corner's committed tables. Each case starts from reset and drives the register port on
clk_logic. Every cycle it also checks one-hot selects, copy codes within 0 to 18, no unknown
outputs, no code change while locked or in the four-cycle hold, and no mon_en while unlocked.
Monitor readings at W = 256 are judged against an applied error, defined as the feedback phase
at the loop's detector less its offset, in mean fine steps of the table, which the bench places
with the model's drift. Some errors are present before calibration as the loop's own residual at
L or at L + 1, and the rest are applied after it. The reset test (``tb/reset_tb.sv``) holds every
input unknown until reset and checks every output bit on each of 256 cycles after release.

.. list-table:: Logic bench, model with the committed tables (``sh bench/logic.sh``)
   :header-rows: 1

   * - Case
     - Result
   * - Cold lock at 800 and 533 MHz, tt tables
     - Lock after 224 and 304 reference cycles, pad error −6.5 and −7.5 ps
   * - Cold lock at 800 and 533 MHz, ss tables
     - Lock after 264 and 264 reference cycles, pad error −20.6 and −23.0 ps
   * - Cold lock at 800 and 533 MHz, ff tables
     - Lock after 208 and 160 reference cycles, pad error −22.4 and −15.9 ps
   * - 300 MHz, ff tables
     - fail raised after 160 reference cycles at coarse code 15, never locked
   * - A code at the balance, inside the detector's window, ff tables
     - From a preset three codes below, lock on U U D D at that code
   * - Top code with no turn (all late, and late then early)
     - fail two logic cycles after the top code
   * - Drift past the bottom and past the top of the range
     - Search restarted from code 0 and locked again
   * - Drift in lock read by the monitor
     - Reading +2.50 three steps late, lol raised, codes held four cycles, relock
   * - Preset with clamps, relock, reset during the search
     - Pass
   * - Monitor readings, frozen at L and at L + 1, whole steps, balance at L + 0.2
     - Largest difference 0.70 step
   * - Copy one code early and one code late (G − L = ±1)
     - Largest difference 0.70 step
   * - Monitor readings with the ss and ff tables
     - Largest difference 0.70 and 0.70 step
   * - Reset test
     - No output bit unknown after reset

All 24 cases ran with no failure. ``make logic-sweep`` sweeps the loop's balance across one step
with the tt tables, outside CI. In its last run, with the 10 ps tables and the detector drawing
a random bit inside its window, two of its five cases failed: with the balance 0.9 step above
L, two readings were 1.10 steps off, past the specification's 1-step limit. It has not been
rerun with the present tables and detector model. The cause is the
whole-code calibration described as case S4 in the design review, and it is listed in
``signoff/pending``.

Block benches at the crossing corners
-------------------------------------

``make crossings`` runs each block's bench once, outside CI, at four corners that cross the
sign-off corners: slow and cold (ss, 1.71 V, −40 °C), fast and hot at low supply (ff, 1.71 V,
125 °C), and passives against transistors (ss at 1.71 V and 125 °C with low resistors and
capacitors, ff at 1.89 V and −40 °C with high ones). The figures come from the schematic.

.. list-table:: Block benches at the crossing corners, schematic
   :header-rows: 1

   * - Bench
     - Figure
     - ss, 1.71 V, −40 °C
     - ff, 1.71 V, 125 °C
     - ss, 1.71 V, 125 °C, low R and C
     - ff, 1.89 V, −40 °C, high R and C
   * - coarse
     - lock_low, at most 533 MHz
     - 287
     - 373
     - 269
     - 486
   * - coarse
     - lock_high, at least 800 MHz
     - 1000
     - 1250
     - 1000
     - 1600
   * - coarse
     - Duty cycle at the top code, 800 MHz (%)
     - 47.4
     - 49.2
     - 47.4
     - 49.6
   * - coarse
     - Coarse step t_d (ps)
     - 133
     - 102
     - 142
     - 78
   * - fine
     - fine_step, at most 25 ps
     - 13.0
     - 10.2
     - 13.6
     - 7.8
   * - fine
     - fine_cover, at least 1 step
     - 1.73
     - 1.96
     - 1.61
     - 2.00
   * - fine
     - Monotonic, nominal DNL (steps)
     - 1, 0.20
     - 1, 0.12
     - 1, 0.03
     - 1, 0.02
   * - rx
     - Valid; rising delay at a 100 ps edge (ps)
     - 1; 68.9
     - 1; 53.8
     - 1; 65.9
     - 1; 38.9
   * - rx
     - Delay per ps of input edge, rising and falling
     - 0.20, 0.39
     - 0.10, 0.19
     - 0.16, 0.28
     - 0.03, 0.24
   * - div8
     - Valid; self-starting states of 16
     - 1; 16
     - 1; 16
     - 1; 16
     - 1; 16
   * - div8
     - clk_logic delay (ps); clk_capture position (periods)
     - 127; 6.59
     - 101; 6.54
     - 126; 6.57
     - 79; 6.56
   * - bbpd
     - Valid; capture errors
     - 1; 0
     - 1; 0
     - 1; 0
     - 1; 0
   * - bbpd
     - Offset and hysteresis (ps)
     - +2.4, 8.0
     - −0.1, 3.8
     - +0.4, 4.7
     - −2.2, 2.4
   * - bbpd
     - Slowest decision (ps)
     - 269
     - 238
     - 336
     - 98
   * - drivers
     - Valid; load-dependent DQS delay (ps)
     - 1; 41.9
     - 1; 35.2
     - 1; 37.0
     - 1; 30.4
   * - drivers
     - DQS less clk_driver delay, rising and falling (ps)
     - +3.1, −4.0
     - +13.9, −0.7
     - +0.9, −4.2
     - −2.9, −6.0

Every block works at the four corners, and every specification row that a block bench's figure
is holds there. The coarse figures are from the present fine cell (4.5 times the coarse width);
the fine figures are from the previous cell at twice the width, because the rerun of the fine
bench with the present cell was stopped before it finished. The corners with the passives
swapped give the same line figures as the sign-off ss and ff corners to three digits, since the
lines' benches have no kit resistor or capacitor in their delay path.

Four figures move at the crossings enough to note. The DQS driver runs 13.9 ps behind
clk_driver on the rising edge at ff, 1.71 V and 125 °C, against +3.8 ps at tt and −2.9 ps at ff,
1.89 V and −40 °C, so at that corner the pad lands 10 to 17 ps later against the replica; the
static phase error at the crossing corners was not run. The receiver moves 0.20 ps per ps of input
edge at ss and −40 °C, twice the plan's 0.1. The detector's hysteresis grows to 8 ps at ss and
−40 °C, which widens the band in which the loop can freeze but does not move the offset. With
the present fine cell the top code passes 1000 MHz at ss instead of 1250 MHz, still above
800 MHz.

The first run (rx, div8, bbpd, drivers, coarse and fine at the four corners, with the earlier
fine cell) took 137 minutes, about 13 minutes for each coarse run, 10 for each fine run and 1 to
8 for the others. The coarse rerun with the present cell took 23 to 26 minutes a corner.
