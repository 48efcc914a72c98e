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

The last CI run (``bash .ci/run`` on a clean clone of the commit that corrected the README's
power row, reference edge and ripple figure, 2026-12-24, empty HOME, 8-core machine with nothing
else running) ended SIGNOFF OPEN with the tables check passing and each row's figure as the
README gives it. It took 49.7 minutes of wall clock and 357 minutes of user CPU (``time`` of the
whole run): about 1.5 minutes for the unit tests and the logic's tests, 34.5 for the
specification's benches and 13.7 for the four faults. CI is allowed 45 minutes on an idle 8-core
machine, and the specification aims at 30; both are missed and listed (``ci_time``). The two
runs before it, on clean clones of the commits that re-centred the loop and that added these
records, took 36.2 and 39.2 minutes and 244 and 272 CPU minutes. Only documents changed since
the second of them, so on this run's machine the same benches took 1.5 and 1.3 times their CPU
minutes. ``make test`` runs signoff with one job more than the machine has cores. The rx, div8,
bbpd, drivers and linereg benches feed no row, so signoff does not run them in CI.

Each bench prints its own CPU minutes (the decks through ``bench/lines.py cpu``, the model bench
its decks' sum, the loop bench its ngspice's), and ``bench/cpu_minutes.py`` sums them over a run
folder. The logic bench prints none; its run and the logic fault took about a minute each.

.. list-table:: CPU minutes of each bench in the last CI run, against the plan's table
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Sum
     - Plan
   * - loop (CI's run, 264 to 294 ns)
     - 29.1
     - 28.6
     - 33.7
     - 91.4
     - 90
   * - model (table decks and model runs)
     - 11.2
     - 11.5
     - 11.1
     - 33.8
     - 24
   * - coarse
     - 4.3
     - 4.1
     - 4.2
     - 12.6
     - 18 with fine
   * - fine, nominal
     - 4.8
     - 5.6
     - 5.8
     - 16.2
     -
   * - fine mismatch, 20 samples at tt over the loop's codes
     - 4.2 to 6.8 each
     -
     -
     - 104.6
     - 40
   * - faults: the model bench at every corner under capture_decode, detector_arms and
       detector_latch
     - 10.8, 10.3, 10.8
     - 10.7, 11.5, 11.1
     - 9.1, 9.3, 9.1
     - 92.6
     - 40
   * - logic bench, the logic fault, unit and logic tests
     -
     -
     -
     - about 4
     - 4
   * - total
     -
     -
     -
     - 357
     - about 330 with the benches not built yet

Every bench but the logic's is over the plan in this run: the loops by 1.4 CPU minutes, the
model bench by 9.8, the line benches by 10.8, the mismatch run by 64.6 and the faults by 52.6.
In the first of the two runs before it the loops took 56.2, the model bench 24.1, the line
benches 18.3, the mismatch run 60.4 and the faults 81.4. The mismatch run and the faults are
over the plan on either machine: a sample takes 3 to 7 CPU minutes against the 2 aimed at, and
each circuit fault reruns the whole model bench, the shortest bench with a row that shows it,
at every corner. All are listed (``ci_cpu``).

Closed loop on transistors
--------------------------

The loop bench (``bench/loop.py`` running ``bench/loop.sp``) runs the whole analog core on
transistors with the logic co-simulated in Icarus. CI's run starts from a preset a few codes from
lock (``tests/cases/loop_presets.toml``), loaded as soon as the logic leaves reset and in force
from logic cycle 4, with the rails started at their levels at the corner's lock code
(``tests/cases/lock_codes.toml``). It runs through lock, one logic cycle with the monitor copy
off, mon_en's rise and the two logic cycles whose decisions the monitor drops, and one logic
cycle with the copy on, then stops. The deck runs at a 5 ps step without device bypass, with the
Newton tolerances described under Solver tolerances of the loop deck. Each ``resume`` follows
only a stop that its own condition made, and a run that reaches its stop time without lock
prints ``locked = 0`` with its last codes and figures.

The preset is chosen two or three moves before a carry that lands within two codes of the
balance, where the lock code has one. At the lock codes of the present tables only ff has one:
its loop carries from 4, 3 to 3, 12 and locks between 3, 9 and 3, 10. The tt and ss balances
lie where the loop meets its pair from either side before any carry, so their runs are a step of
three codes from above and pass no carry; this is listed (``carry_near_lock``).

The static phase error is measured at both codes of the lock pair, since a bang-bang loop can
freeze at either: each code's mean pad error (ref_in to dqs_pad at vdd/2) over the settled edges
of the dither before lock, after the first ten edges of each stay at a code, and for the frozen
code over the locked tail as well. phase_error is the larger in magnitude. A loop that froze on
U U D D or D D U U is judged at the middle code and both neighbours. The duty cycle is the high
time of dqs_pad and of clk_wr over the locked tail, and duty is the one further from 50%. The
power row's figure is the average over a monitor cycle at the smallest idle gap of seven windows,
where the copy runs one window in eight: P_off + (P_on − P_off) / 8.

The model replays the same start with the committed tables, which ``make test`` checks against
the model bench's own at each corner (``bench/tables_check.py``). model_error_pct compares the
two runs' pad error cycle by cycle, over the transistors' settled cycles, from the preset until
the transistors first reach their lock pair, as a share of the phase that the transistors
corrected over those cycles. Both runs must reach the same lock pair, the frozen code and the
code the loop came to it from, or the figure is at least 100. A model with twice the fine step
fails the check (``tests/test_model.py``).

The figures below come from the loop bench in the CI run named under Benches and their minutes
(schematic); the CPU minutes are those of ``signoff sim`` runs of the same day, which gave the same
figures, and CI's own are in the table of minutes above.

.. list-table:: Closed loop on transistors, CI's run, 800 MHz, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Preset; lock pair; frozen code
     - 7, 8; 7, 4 and 7, 5; 7, 5
     - 2, 7; 2, 3 and 2, 4; 2, 4
     - 4, 4; 3, 9 and 3, 10; 3, 10
   * - Carry on the way
     - none
     - none
     - 4, 3 to 3, 12, two codes above the pair
   * - Phase error at the pair's codes (ps)
     - −7.16, +7.47
     - −37.34, −20.41
     - −17.81, −7.07
   * - phase_error (ps)
     - +7.47
     - −37.34
     - −17.81
   * - Phase error in the tail, copy off and on (ps)
     - +7.61, +6.87
     - −20.23, −21.37
     - −6.98, −7.45
   * - DQS and clk_wr high (% of the period)
     - 50.74, 51.11
     - 51.18, 51.32
     - 51.68, 51.85
   * - clk_wr to dqs_pad skew (ps)
     - −4.4
     - +1.5
     - +2.6
   * - Power, copy off and on (mW)
     - 4.90, 7.39
     - 4.70, 6.99
     - 5.28, 7.99
   * - Power over a monitor cycle (mW; the row is at tt)
     - 5.21
     - 4.99
     - 5.62
   * - Model against transistors (% of the phase corrected; corrected ps)
     - 1.0; 44.9
     - 2.2; 57.3
     - 3.1; 45.5
   * - Lock rule; logic cycles from the preset to lock
     - three alternating; 20
     - three alternating; 20
     - three alternating; 23
   * - ngspice CPU minutes, simulated ns
     - 16.4, 264
     - 14.9, 264
     - 17.9, 294

tt and ss lock at three periods of loop delay and ff at two. At every corner the model takes the
transistors' decision in every compared cycle and reaches the same pair. At ss the model froze
on D D U U at 2, 4, a code inside its detector window, where the transistors froze on three
alternating decisions at the same code, both after the turn at 2, 3. The ss phase error is the
replica's: at 2, 4 the pad is 20 ps early where the detector reads late, because the replica's
receiver copy sees its clk_driver copy's edge, slower at ss than the reference's 100 ps edge, and
the receiver at its mid-rail trip moves 0.18 ps per ps of input edge (``phase_budget_ss``).

Whole loop and crossings
~~~~~~~~~~~~~~~~~~~~~~~~

``make loop CORNER=c`` runs the same bench from a preset twelve fine steps or more above lock,
through a carry at every corner, and ``make loop-crossings`` runs it from reset (the search from
coarse 0, fine 3) at ss, 1.71 V, −40 °C and ff, 1.71 V, 125 °C with the rails started at their
crossing levels. These were run under ``signoff sim`` on 2026-12-24 with the present circuits,
tables and presets of the whole runs; the ss
whole run and the two crossing runs were measured before the lock pair was taken from the frozen
code and the code the loop came to it from, and their figures below were recomputed with the
committed bench code from their saved waves and logs.

.. list-table:: Whole loop from the twelve-step preset (make loop), schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Preset; lock pair
     - 8, 8; 7, 4 and 7, 5
     - 3, 6; 2, 3 and 2, 4
     - 4, 12; 3, 9 and 3, 10
   * - Phase error at the pair's codes (ps)
     - −7.20, +7.45
     - −37.35, −20.41
     - −17.83, −7.10
   * - DQS and clk_wr high (%)
     - 50.74, 51.11
     - 51.18, 51.32
     - 51.68, 51.85
   * - Power over a monitor cycle (mW)
     - 5.21
     - 4.99
     - 5.62
   * - Model against transistors (%; corrected ps)
     - 0.6; 191.9
     - 2.1; 229.4
     - 1.4; 136.8
   * - Logic cycles from the preset to lock
     - 50
     - 47
     - 47
   * - ngspice CPU minutes, simulated ns
     - 31.7, 564
     - 28.3, 534
     - 31.0, 534

.. list-table:: Closed loop from reset at the crossings (make loop-crossings), schematic
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, −40 °C
     - ff, 1.71 V, 125 °C
   * - Lock rule; frozen code
     - D D U U; 2, 12
     - three alternating; 1, 7
   * - Phase error at the judged codes (ps)
     - −41.86 (2, 11), −12.65 (2, 12), +10.81 (2, 13)
     - +14.76 (1, 6), +28.50 (1, 7)
   * - DQS and clk_wr high (%)
     - 48.37, 48.80
     - 51.31, 52.47
   * - clk_wr to dqs_pad skew (ps)
     - −2.8
     - −14.1
   * - Power over a monitor cycle (mW)
     - 4.49
     - 5.11
   * - Logic cycles from reset to lock
     - 31
     - 29
   * - ngspice CPU minutes, simulated ns
     - 18.9, 349
     - 18.2, 324

Both crossings hold DQS and the write clock within 47 to 53%. At ss, −40 °C the loop froze at
2, 12 with −12.7 ps, but one of the codes it turned at reads −41.9 ps, past the phase error row's
40 ps; it is listed (``loop_ss_cold``).

Solver tolerances of the loop deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ngspice's default tolerances (reltol 1e-3, vntol 1 µV, abstol 1 pA, chgtol 0.01 pC) about
one time point in ten of the loop run ran out of Newton iterations and was retried at a shorter
step. The loop deck now sets reltol 2e-3, vntol 0.1 mV, abstol 0.1 nA and chgtol 1 pC. We
compared the two on the first 25 ns of the ff loop, with signoff's ngspice settings, one run
beside the other (2026-12-22):

.. list-table:: The loop deck's first 25 ns at ff, 5 ps step
   :header-rows: 1

   * - Tolerances
     - Time points (rejected)
     - Newton iterations
     - Transient CPU seconds
   * - Defaults
     - 6403 (600)
     - 23240
     - 107.2
   * - abstol 0.1 nA, chgtol 1 pC
     - 5240 (0)
     - 19222
     - 89.9
   * - Those and reltol 2e-3, vntol 0.1 mV (the deck's)
     - 5240 (0)
     - 17669
     - 76.8

In the assembled-core deck of the model bench at fixed codes and the same 5 ps step, the
deck's tolerances moved every edge of ck, line, dqs_pad, clk_wr and fb by 0.03 ps or less at tt
and ss against the defaults, while halving the step moved them by 0.7 to 0.9 ps at ss. In the
closed loop they moved the phase error by +0.10, +0.04 and +0.15 ps at tt, ss and ff, with the
same lock codes, lock rules and settling, and the model's agreement by −0.1, 0 and −0.2 points
(the run above against the earlier ``signoff sim`` runs of 2026-12-22 with the default
tolerances, which took 27.2, 24.2 and 30.5 minutes of CPU on a machine shared with up to six
simulations). The fixed-code decks of the model, the
coarse and fine benches and the studies keep the defaults.

The 5 ps deck carries about 1.5 ps of step error (Design failures, Benches). The same bench at a
2.5 ps step, with device bypass and the presets three fine steps above lock (``signoff sim``,
2026-12-21), gave:

.. list-table:: Closed loop at a 2.5 ps step, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lock code, rule
     - 4, 6, three alternating
     - 7, 8, three alternating
     - 11, 12, three alternating
   * - Phase error, mon_en low and high (ps)
     - -0.06, -0.15
     - +0.30, -0.05
     - -9.72, -9.79
   * - Power over a monitor cycle (mW)
     - 5.43
     - 5.22
     - 6.14
   * - Model against transistors (%)
     - 66.5
     - 64.1
     - 1.4
   * - ngspice CPU minutes, simulated ns
     - 48.6, 189
     - 47.7, 189
     - 51.3, 169

Static phase error breakdown
----------------------------

The loop freezes at one code of the pair it was alternating between, so its error at the pad is
the error at the balance of that pair plus the distance of the frozen code from the balance. The
breakdown bench holds the loop's ``dll`` at fixed codes, with the loop bench's source (50 ohm,
100 ps edges, pin capacitance) and loads and no logic, and at each of five fine codes around the
lock code reads, at mid-rail and over eight reference cycles, the pad error, the driver term
(``dqs_pad`` against the replica's own clk_driver output), the replica term (the reference path
``ref_in`` to ``ck`` less the replica's path to ``fb``) and the skew at the detector pins. The
detector offset is found at the lock code by moving the reference period and bisecting on the
decision, and the quantisation term is the skew at a code less the offset.

The breakdown bench (bench ``breakdown`` of ``bench/studies.toml``, ``bench/breakdown.py`` with
``bench/breakdown.sp``) was rerun with ``signoff sim bench/studies.toml breakdown --corner
tt,ss,ff -j 3 --samples 0`` on 2026-12-21, schematic (the kit's devices with junction areas and
estimated wire loads), with the fine cell at 4.5 times the coarse width and the loop deck's step
of 5 ps (250 points a period). The bench has no device bypass; the loop deck has it. It ran the
five fine codes around the closed loop's frozen codes (coarse/fine tt 4/6, ss 7/8,
ff 11/11). The three corners ran side by side on an 8-core machine shared with other runs (six
simulations at once at the start), and took 22.4 (tt), 22.1 (ss) and 34.7 (ff) minutes of wall
clock.

.. list-table:: Static phase error at the two codes of the lock pair, 800 MHz, 5 ps step (ps)
   :header-rows: 1
   :stub-columns: 1

   * -
     - tt, 5
     - tt, 6
     - ss, 6
     - ss, 7
     - ff, 10
     - ff, 11
   * - Decision
     - early
     - late
     - early
     - late
     - early
     - late
   * - Pad error
     - −9.8
     - +1.1
     - −25.7
     - −13.2
     - −24.2
     - −16.0
   * - Quantisation
     - −9.7
     - +1.4
     - −9.0
     - +3.3
     - −7.7
     - +0.5
   * - Replica receiver and rxbuf copies
     - −1.0
     - −1.1
     - −10.9
     - −10.9
     - −8.0
     - −7.9
   * - clk_driver against dqs_driver
     - +3.2
     - +3.2
     - −3.1
     - −3.2
     - −4.8
     - −4.8
   * - Detector offset
     - −2.3
     - −2.3
     - −2.5
     - −2.5
     - −3.7
     - −3.7
   * - Left over
     - +0.1
     - −0.1
     - −0.1
     - +0.1
     - −0.1
     - −0.1

The codes are fine codes at coarse codes 4, 7 and 11. The four terms add up to the pad error
within 0.2 ps.

.. list-table:: Balance of the lock pair, 5 ps step
   :header-rows: 1
   :stub-columns: 1

   * -
     - tt
     - ss
     - ff
   * - Balance code (fraction of the pair)
     - 5.87
     - 6.73
     - 10.94
   * - Pad error at the balance (ps)
     - −0.3
     - −16.5
     - −16.5
   * - Fine step at the pad (ps)
     - 10.8
     - 12.6
     - 8.2
   * - Balance plus one fine step (ps)
     - 11.2
     - 29.1
     - 24.7
   * - Closed loop, 5 ps deck: frozen code and pad error (ps)
     - 6, +1.1
     - 8, +0.8
     - 11, −16.0
   * - This bench at the closed loop's frozen code (ps)
     - +1.1
     - +1.4
     - −16.0
   * - Shift of the pad edge with the monitor copy running (ps)
     - −0.16
     - −0.49
     - −0.08
   * - Detector offset, gap of the period bisection (ps)
     - 0.2
     - 0.3
     - 0.2

.. list-table:: Reference path against the replica's copies, mean of the pair (ps)
   :header-rows: 1
   :stub-columns: 1

   * -
     - tt
     - ss
     - ff
   * - Receiver, real and copy
     - 53.5, 52.2
     - 65.5, 68.9
     - 38.1, 40.1
   * - rxbuf, real and copy
     - 89.5, 92.0
     - 112.5, 120.1
     - 67.7, 73.6
   * - 10 to 90% rise at ``ref_in`` and at the replica's 100 fF node
     - 104, 74
     - 105, 99
     - 103, 56

What the systematic part is made of
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The error at the balance is the replica term, the driver term and the detector offset. At tt they
almost cancel (−1.1, +3.2 and −2.3 ps). At ss (−10.9, −3.1 and −2.5 ps) and ff (−7.9, −4.8 and −3.7
ps) they add up to −16.5 ps, and the replica term is two thirds of it at ss and half at ff. Against
the 12.5 ps run with the twice-width cell, the replica term moved by 0.2 ps or less at every
corner (−1.0, −11.1 and −7.8 ps then) and the driver term did not move at all. The detector offset
moved from −0.6 to −2.3 ps at tt, −2.2 to −2.5 ps at ss and −4.1 to −3.7 ps at ff, and the
balance moved from +1.7, −16.2 and −17.0 ps to −0.3, −16.5 and −16.5 ps. So the step did not
cause the replica term at ss and ff. The quarter-size copies are slow at ss and ff: the receiver
copy is 3.4 and 2.0 ps slower than the real receiver (1.4 ps faster at tt), and the rxbuf copy
is 7.6 and 5.9 ps slower (2.4 ps at tt). The copies' faster input edge does not make up for it.

Where the bench and the closed loop agree, they agree closely. At the closed loop's frozen codes
the pad errors here are +1.1, +1.4 and −16.0 ps, against +1.1, +0.8 and −16.0 ps in the loop.
The copy's shift (−0.16, −0.49 and −0.08 ps) matches the loop's (−0.15, −0.50 and −0.06 ps). At
tt and ff the loop froze at the late code of the pair found here. At ff that code is 0.5 ps above
the detector offset, which is why the loop locked there on U U D D. At ss the loop froze at code
8, 1.27 codes above the balance, where this bench reads the decision late at a skew of +15.6 ps.
The 12 ps that the ss error moved against the 25 ps loop deck fits this extra code (code 7 gives
−13.2 ps here), not a smaller replica term. The ss balance is still −16.5 ps.

Decision timing after a code change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A fine step swallows one ``fb`` edge, and the detector can read the old side for a few clock
edges after it (5 at ss in a private deck of the bench's core, 2026-12-22, schematic). The
decision that moves a code must therefore judge a settled edge. In the logic's TRACK state the
fine counter acts on the second decision after every change, that is in every third logic cycle,
and the codes move at the clk_logic edge that ends that cycle. The divider raises clk_logic 74 ps
after ck edge 0 at ss and the selects cross mid-rail 1.08 ns after it, so the first decision
after a change judges ck edge 6 after the selects switch and the one that acts judges an edge a
whole logic cycle later. The switching bench below measures how soon the edges settle. How a
loop froze more than a step from its balance before this timing is told in the design failures
("Loop frozen more than a step from the balance").

Code changes at fixed codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switching bench (bench ``switching`` of ``bench/studies.toml``, ``bench/switching.py`` with
``bench/switching.sp``, ``make switching``, outside CI) holds the breakdown bench's core (the
loop's ``dll`` with the loop bench's source and loads, the copy idle with mon_en low) at one
code and switches its selects once to the next, as the loop's logic drives them: a flop on
clk_logic through the loop's ``adc_bridge`` at vdd/2, with d_cosim's 1 ns clock-to-out, into
the loop's ``dac_bridge`` with 150 ps edges. The switch comes at the first clk_logic edge after
six periods (the logic's instant), and in three more runs a quarter, a half and three quarters
of a period later. The cases are one fine code down and one up from the corner's lock code, and
the logic's carry each way at the lock's coarse code C: fine 3 down to C − 1 with fine 12, and
fine 15 up to C + 1 with fine 6, coarse and fine selects together. Four more runs, at the
logic's instant, step into the lock code and the codes next to it from the side the cases do
not, so each of the three is reached from below and from above. Edges are counted from the
first ck edge after the selects cross mid-rail (edge 1). Each run goes on 20 periods past the
switch, and its last logic cycle is the settled reference, compared edge by edge at the same
divider phase, since the divider moves the skew at the detector by up to 1.4 ps over a cycle
(ss). fb is judged against ck and the pad against ref_in. Each decision is read where
clk_capture takes edge 6, since at 0.45 periods, the breakdown bench's instant, the latch was
still turning at ss after a step into the lock code. The deck has the loop deck's settings:
trap, a 5 ps step, no device bypass, one ngspice thread.

The figures come from ``signoff sim bench/studies.toml switching --corner tt`` (then ss and
ff) on 2026-12-22, schematic, one corner at a time with three runs at once, on the 8-core
machine shared with the loop runs of the same day. tt took 24.7 minutes of wall clock, ss 22.3
and ff 31.3, and a run 2.4 to 5.2 minutes of CPU.

.. list-table:: The logic's timing around a code change, 800 MHz, schematic
   :header-rows: 1
   :stub-columns: 1

   * -
     - tt
     - ss
     - ff
   * - clk_logic after ck edge 0 (ps)
     - 56
     - 74
     - 42
   * - Selects at mid-rail after clk_logic, logic's instant (ns)
     - 1.076 to 1.078
     - 1.077 to 1.080
     - 1.076 to 1.079
   * - Selects at mid-rail before ck edge 1 (ps)
     - 116 to 118
     - 97 to 99
     - 129 to 132
   * - clk_capture after ck edge 6 (periods)
     - 0.66
     - 0.69
     - 0.63

At the logic's instant the selects cross just before ck edge 1 of the logic's cycle, and the
moving decision judges edge 6 after the switch. Switched a quarter of a period later or more,
they cross after ck edge 1 of the cycle, and it judges edge 5.

.. list-table:: After one code change: fb edges 1 to 4 against their settled positions (ps; m
   missing, 0 within 1 ps, (+1) an extra edge), runts at fb, the edge from which fb stays within
   1 ps, the edges at which the detector read other than its settled decision, and the edge that
   the moving decision judges
   :header-rows: 1
   :stub-columns: 1

   * - Case, switch
     - tt (lock 4, 6)
     - ss (lock 7, 7)
     - ff (lock 11, 11)
   * - One fine code down, logic's instant
     - +11, m, 0, 0; from 3; other 1; edge 6
     - +12, +27, +15, 0; from 4; other 1, 2, 3; edge 6
     - +8, 0, 0, 0; from 2; other 1; edge 6
   * - One fine code down, ¼ period later
     - −107, 0, 0, 0; from 2; other none; edge 5
     - m, m, 0, 0; from 3; other 1, 2; edge 5
     - −420, 0, 0, 0; low runt 137 ps; from 2; other none; edge 5
   * - One fine code down, ½ period later
     - +11, 0, 0, 0; from 2; other 1; edge 5
     - +12, m, 0, 0; from 3; other 1, 2; edge 5
     - −93, 0, 0, 0; from 2; other none; edge 5
   * - One fine code down, ¾ period later
     - +11, −29, 0, 0; low runt 163 ps; from 3; other 1; edge 5
     - +12, m, 0, 0; from 3; other 1, 2; edge 5
     - +8, 0, 0, 0; from 2; other 1; edge 5
   * - One fine code up, logic's instant
     - −10, m, 0, 0; from 3; other 2; edge 6
     - −15, −41, +15, 0; from 4; other 2; edge 6
     - −8, m, 0, 0; from 3; other 2; edge 6
   * - One fine code up, ¼ period later
     - −233, m, 0, 0; from 3; other 1, 2; edge 5
     - +168, m, 0, 0; from 3; other none; edge 5
     - m, 0, 0, 0; from 2; other 1; edge 5
   * - One fine code up, ½ period later
     - −9, m, 0, 0; from 3; other 2; edge 5
     - −15, m, 0, 0; from 3; other none; edge 5
     - −190, 0, 0, 0; from 2; other 1; edge 5
   * - One fine code up, ¾ period later
     - −10, m, 0, 0; from 3; other 2; edge 5
     - −15, m, 0, 0; from 3; other none; edge 5
     - −8, m, 0, 0; from 3; other 2; edge 5
   * - Carry down (fine 3 to C − 1, 12), logic's instant
     - +11, m, 0, 0; from 3; other none; edge 6
     - +17, −367, m, −11; low runt 217 ps; from 5; other none; edge 6
     - +6, m, 0, 0; from 3; other none; edge 6
   * - Carry down (fine 3 to C − 1, 12), ¼ period later
     - −288, +92, 0, 0; low runt 274 ps, low runt 197 ps; from 3; other 2; edge 5
     - −39, m, +139, 0; from 4; other 3; edge 5
     - −451, +78, 0, 0; low runt 108 ps; from 3; other 2; edge 5
   * - Carry down (fine 3 to C − 1, 12), ½ period later
     - −11, m, 0, 0; from 3; other none; edge 5
     - +17, m, +135, 0; from 4; other 3; edge 5
     - −112, +78, 0, 0; from 3; other 2; edge 5
   * - Carry down (fine 3 to C − 1, 12), ¾ period later
     - +11, m, 0, 0; from 3; other none; edge 5
     - +17, m, m, −12; from 5; other none; edge 5
     - +6, m, 0, 0; from 3; other none; edge 5
   * - Carry up (fine 15 to C + 1, 6), logic's instant
     - −11, −436, 0, 0; low runt 225 ps; from 3; other 2; edge 6
     - −17, −113, −142, +3; from 5; other 3; edge 6
     - −6, −79, 0, 0; low runt 294 ps; from 3; other 2; edge 6
   * - Carry up (fine 15 to C + 1, 6), ¼ period later
     - −116, −105, 0, 0; from 3; other 1, 2; edge 5
     - +198, −142, −141, 0; from 4; other 2, 3; edge 5
     - −291, −78, 0, 0; low runt 280 ps; from 3; other 1, 2; edge 5
   * - Carry up (fine 15 to C + 1, 6), ½ period later
     - +196, −105, 0, 0; from 3; other none; edge 5
     - +510, m, −142, +3; from 5; other 2, 3; edge 5
     - +22, −78, 0, 0; from 3; other 2; edge 5
   * - Carry up (fine 15 to C + 1, 6), ¾ period later
     - −11 (+1), −106, 0, 0; low runt 8 ps; from 3; other none; edge 5
     - −17, −436, −142, +2; low runt 293 ps; from 5; other 2, 3; edge 5
     - −4 (+1), −78, 0, 0; high runt 220 ps, low runt 42 ps; from 3; other 2; edge 5
   * - Fine − 2 to fine − 1, logic's instant
     - −11, m, 0, 0; from 3; other 2; edge 6
     - −15, +27, +15, 0; from 4; other 2, 3; edge 6
     - −8, +15, 0, 0; from 3; other 2; edge 6
   * - Fine − 1 to fine, logic's instant
     - −11, +286, 0, 0; from 3; other 1; edge 6
     - −12, −274, m, 0; from 4; other 1, 2, 3; edge 6
     - −8, 0, 0, 0; from 2; other none; edge 6
   * - Fine + 1 to fine, logic's instant
     - +10, +285, 0, 0; from 3; other none; edge 6
     - +15, −276, −10, 0; low runt 309 ps; from 4; other 2, 3; edge 6
     - +8, 0, 0, 0; from 2; other none; edge 6
   * - Fine + 2 to fine + 1, logic's instant
     - +11, m, 0, 0; from 3; other 2; edge 6
     - +13, −41, +15, 0; from 4; other 2; edge 6
     - +8, 0, 0, 0; from 2; other none; edge 6

Edge 1 often still has the old code's position, one fine step off. A change misses one fb
edge (two at ss in two runs), or moves one to three edges by up to 510 ps, and some add a low
runt of 8 to 309 ps or, once at ff, a high one of 220 ps. The pad misses or gains the same
edges as fb, except at ss in the carry up half a period late, where it keeps the edge that fb
misses after an 87 ps low runt. Its runts are mostly 30 to 40 ps wider than fb's, and in
three carries up a runt appears at only one of the two. fb stays within 1 ps from edge 2 or 3
at tt and ff, so it is back by the third period there, but only from edge 3 to 5 at ss. The
detector reads other than settled only at edges 1 to 3, where fb still has the
old code's position, a missing edge or a displaced one, and from edge 4 on it gives its
settled decision at every corner.

Every decision that moves a code judges a settled edge in all 60 runs: its fb edge is within
1 ps of its settled position, the detector's decision there is the settled one, and early
holds the same level when clk_logic takes it. The margin, the judged edge less the edge from
which fb stays within 1 ps, is at least two edges at tt and ff. At ss it is one edge for the
carries at the logic's instant, and none in three runs switched later (the carry down three
quarters of a period late, the carry up half and three quarters late), where fb is within 1 ps
from edge 5, the judged edge. A select delay 99 ps longer than the loop's at ss already puts
the switch past ck edge 1 of the cycle, where the carries keep one edge of margin or none.

.. list-table:: Codes next to the lock reached from each side at the logic's instant (settled
   skew at the detector, settled decision from below and from above)
   :header-rows: 1
   :stub-columns: 1

   * -
     - tt
     - ss
     - ff
   * - Fine − 1
     - 5: −12.19 ps, early, early
     - 6: −11.65 ps, early, early
     - 10: −11.62 ps, early, early
   * - Lock code
     - 6: −1.05 ps, late, late
     - 7: +0.70 ps, late, late
     - 11: −3.40 ps, early, late
   * - Fine + 1
     - 7: +8.50 ps, late, late
     - 8: +15.76 ps, late, late
     - 12: +4.43 ps, late, late

Only ff's lock code sits inside the detector's hold band: reached from below it reads early,
from above late. At tt code 6 reads late from below as well, so in this deck the band's upper
edge lies below −1.05 ps, not at −0.3 ps. Where a new code's skew sits inside the band, the
moving decision is settled but repeats the decision that led to the code, so the loop steps on
past it, turns at the next code, and on its way back reads the band code the other way and
steps past it again. The fine counter then runs U U D D or D D U U around that code, never
three alternating decisions, and the TRACK state freezes both codes on the fourth decision of
such a run, which falls at the band code. The frozen code's skew then lies inside the hold
band, less than a fine step from the detector's offset. The closed loop at ff froze that way
at 11, 11 on D D U U (Closed loop on transistors, above).

Centring the systematic part
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Most of the systematic part at ss and ff is in the replica's copies, so one lighter dummy load was
run on a private copy of the project (``spice/`` in the project unchanged). The load was 15 of the
26 entry gates and 4.5 fF of wire, against 26 gates and 7.5 fF. It was run with the same bench,
command and date, schematic, 5 ps step. It took 39.1 (tt), 36.2 (ss) and 55.6 (ff) minutes on a
machine shared with other runs (eight simulations at once when checked). The ff time is close to
the bench's 60-minute limit.

.. list-table:: Static phase error with the lighter replica load, against the present load (ps)
   :header-rows: 1
   :stub-columns: 1

   * -
     - tt
     - ss
     - ff
   * - Lock pair (present load)
     - 6, 7 (5, 6)
     - 7, 8 (6, 7)
     - 11, 12 (10, 11)
   * - rxbuf copy
     - 85.6 (92.0)
     - 112.0 (120.1)
     - 68.1 (73.6)
   * - Replica term, mean of the pair
     - +5.4 (−1.1)
     - −2.9 (−10.9)
     - −2.4 (−7.9)
   * - clk_driver against dqs_driver
     - +3.2 (+3.2)
     - −3.1 (−3.1)
     - −4.8 (−4.8)
   * - Detector offset
     - −0.9 (−2.3)
     - −0.5 (−2.5)
     - −2.4 (−3.7)
   * - Pad error at the balance
     - +7.7 (−0.3)
     - −6.6 (−16.5)
     - −9.6 (−16.5)
   * - Pad error at the early and the late code
     - +1.1, +10.8 (−9.8, +1.1)
     - −13.2, +1.4 (−25.7, −13.2)
     - −16.0, −8.1 (−24.2, −16.0)
   * - Fine step of the pair
     - 9.7 (10.8)
     - 14.6 (12.6)
     - 7.9 (8.2)
   * - Balance plus one fine step
     - 17.4 (11.2)
     - 21.2 (29.1)
     - 17.5 (24.7)

The lighter load speeds up the rxbuf copy by 6.4, 8.1 and 5.6 ps. The receiver copy does not
change, and neither do the pad errors at each code. With the faster ``fb`` edge the detector
offset moves toward zero by 1.4, 2.0 and 1.3 ps. The worst bound over the corners falls from
29.1 ps (ss) to 21.2 ps (ss), inside the ±25 ps stretch figure at all three corners, and the worst
pad error at the pair's codes falls from 25.7 to 16.0 ps. The load centres the balance but not
its corner spread. The copies are 9.8 ps apart over the corners at the present load and 8.2 ps
at the lighter one, and that spread is what the quarter-size devices contribute. A load
between this one and the 12-gate, 3.5 fF load of the 12.5 ps study would trade tt against ss.
By linear interpolation the best worst case is about 19 ps, but the fine step changes from one
pair to the next, so only a run can tell. Wider copies would remove most of the spread. With
the lighter load, the ff code above the balance (12) sits 1.5 ps above the detector offset, within
the post-switch memory seen at ss, so the closed loop may freeze at code 13 (−0.1 ps) rather than
12 (−8.1 ps). The closed loop with the lighter load was not run.

The breakdown bench and this study ran with the lines on vdd, before the quiet rails and the
mended fine cell, and neither was repeated on the rails. On the rails the closed loop gives a
phase error of +2.3, −8.8 and −16.5 ps at tt, ss and ff (Closed loop on transistors, above),
within the ±25 ps stretch figure, so the lighter load is not in the replica.

Line benches
------------

The fine bench (``bench/fine.sp`` with ``bench/lines.py fine``) steps every fine code in one
transient at the corner's lock coarse code from ``tests/cases/lock_codes.toml``, and takes the
coarse step there, from that code to the next one at fine code 8. Δt1 and Δt2 are given both
against the fine cell's own chain-A stage and against that coarse step, which is the
specification's t_d. The coarse bench (``bench/coarse.sp`` with ``bench/lines.py coarse``)
carries the replica behind finebuf, so that the search's start delay, coarse 0 and fine 3, is
measured from the bench's rxbuf stand-in to the feedback at the detector. Both benches load the
coarse output with cout's 10 fF wire, as in the core. The figures are from ``signoff sim`` of
both benches at tt, ss and ff (2026-12-23, schematic, mended fine cell, coarse line with its
dummy, wider entry pfets and output stage, lines on linereg's rails, lock codes 7, 8, 2, 10 and
3, 11).

.. list-table:: Line benches, 800 MHz, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Lock coarse code of the fine bench
     - 7
     - 2
     - 3
   * - Fine step, mean over codes 3 to 15 (ps)
     - 15.00
     - 18.89
     - 11.39
   * - Fine cell's own stage t_d (ps)
     - 148.6
     - 184.5
     - 116.0
   * - Coarse step at the lock code (ps; fine steps)
     - 147.6; 9.84
     - 189.7; 10.04
     - 114.3; 10.04
   * - Fine span less one coarse step (fine steps)
     - 2.16
     - 1.96
     - 1.96
   * - Δt1, Δt2 against the coarse step
     - 0.202, 0.507
     - 0.198, 0.498
     - 0.200, 0.497
   * - Δt1, Δt2 against the cell's own stage
     - 0.201, 0.504
     - 0.203, 0.512
     - 0.197, 0.489
   * - Inner steps' alternation, up and down (steps)
     - +0.000, −0.001
     - +0.027, −0.037
     - −0.046, +0.065
   * - Nominal DNL (steps)
     - 0.073
     - 0.107
     - 0.154
   * - Cell's fixed part with finebuf (ps)
     - 584
     - 692
     - 471
   * - Lowest lock frequency (MHz)
     - 249.3
     - 198.3
     - 330.6
   * - Highest frequency with 40% high and low at the top code (MHz)
     - 1250
     - 1000
     - 1250
   * - Duty at the top code, 800 MHz (% high)
     - 47.2
     - 48.3
     - 46.4
   * - Start delay at coarse 0, fine 3, to the detector (ns)
     - 2.521
     - 3.114
     - 1.975
   * - Margin under three periods; needed for extraction (ps)
     - 1229; 465
     - 636; 570
     - 1775; 365

The needed margin is two fine steps and a fifth of the line's part of the start delay, for a
line 20% slower once extracted. Before the mend the coarse bench's start delay at ss was 272 ps
below the committed model tables' figure for the same codes, so the bench's figure is not relied
on until the difference is found (Known bench limitations, below). The fine bench's fixed-seed run of 20
mismatch samples at tt (the last CI run, summed with ``bench/lines.py mc`` on its run folders)
gave 20 of 20 monotonic, DNL of 0.334 to 0.927 steps (two samples over the 0.8 limit, sample 17
the worst) and a step spread of 0.307 step.

Quiet rails
-----------

linereg (``spice/linereg.spice``) makes three rails from vdd with source followers of the kit's
3.3 V native nfet at 0.9 µm on RC-filtered copies of vdd (poles at 200 and 206 kHz, gate
filters of 100 and 250 pF of thin-oxide nfet). vdd_coarse feeds the coarse line and its
16-stage dummy (five followers of 85 µm), vdd_line the loop's fine cell and finebuf's rail inverter (twelve of
100 µm), and vdd_copy the monitor's copy and its finebuf (twelve, with a gate filter of its
own). Bleeders of 8 µA hold each follower in conduction, and the rails have output capacitors
of 5.6, 16 and 16 pF. Every other block stays on vdd or vdd_dqs.

The linereg bench (``bench/linereg.sp`` with ``bench/linereg.py``) loads the rails with the
whole core at 800 MHz at the corner's lock code. A 12 ns run finds the loaded rail levels, and
the measured run starts from them. In it the copy turns on from rest, runs 22 periods, turns off,
and the fine code and then the coarse code step once. A static point with the clock stopped and
both line outputs high gives the current of the vdd gates that the lines drive, and at tt a
second linereg, whose rails carry kit resistors drawing each rail's measured current, takes
20 mV pp of 10 MHz on vdd. "Settled" is every one-period average within 0.5 mV of the final
value, about 1.4 ps at the pad at tt. The bench feeds no row, so CI does not run it. The figures
below come from ``signoff sim`` runs of 2026-12-23 on the schematic at tt, ss and ff and from
``make crossings`` the same day at the four crossing corners, each at its process corner's lock
code.

.. list-table:: linereg bench, schematic, 800 MHz, at the lock code
   :header-rows: 1

   * - Figure
     - Target
     - tt
     - ss
     - ff
     - ss, 1.71 V, −40 °C
     - ff, 1.71 V, 125 °C
     - ss, low R·C
     - ff, high R·C
   * - Lock code (coarse, fine)
     -
     - 7, 8
     - 2, 10
     - 3, 11
     - 2, 10
     - 3, 11
     - 2, 10
     - 3, 11
   * - Drop below vdd, line / copy / coarse (mV)
     - ≤ 400
     - 279 / 279 / 278
     - 234 / 234 / 231
     - 306 / 307 / 306
     - 331 / 332 / 328
     - 187 / 187 / 186
     - 234 / 235 / 232
     - 306 / 307 / 305
   * - Vds − Vdsat of the followers, line / copy / coarse (mV)
     - ≥ 50 at ff, 1.71 V, 125 °C
     - 183 / 184 / 178
     - 103 / 104 / 99
     - 231 / 232 / 227
     - 260 / 261 / 255
     - 56 / 57 / 53
     - 104 / 104 / 100
     - 231 / 232 / 227
   * - vdd_line ripple for 20 mV pp of 10 MHz on vdd (mV pp)
     - ≤ 4, tt
     - 1.36 (23.4 dB)
     -
     -
     -
     -
     -
     -
   * - vdd_coarse − vdd_line (mV)
     -
     - 1.0
     - 2.7
     - 0.6
     - 3.1
     - 0.5
     - 2.5
     - 0.8
   * - vdd_copy − vdd_line, copy running (mV)
     - within 1
     - −0.49
     - −0.48
     - −0.47
     - −0.55
     - −0.35
     - −0.46
     - −0.50
   * - vdd_copy settled after mon_en rises (ns); its step (mV)
     - within the two dropped logic cycles (20 ns)
     - 8.75; −168
     - 10.00; −197
     - 6.25; −141
     - 10.00; −144
     - 7.50; −167
     - 10.00; −190
     - 6.25; −148
   * - vdd_line after a fine step: settled (ns), peak (mV), static shift (mV)
     - one period (1.25 ns)
     - 3.75, 3.7, −2.41
     - 6.25, 12.3, 1.29
     - 3.75, 6.6, −2.09
     - 1.25, 4.0, 0.90
     - 3.75, 4.2, −2.92
     - 6.25, 12.5, 1.29
     - 3.75, 6.4, −2.08
   * - vdd_coarse after a coarse step: settled (ns), static shift (mV)
     - one period
     - 1.25, −0.07
     - 3.75, 0.10
     - 2.50, 0.03
     - 5.00, 0.33
     - 2.50, 0.03
     - 3.75, 0.10
     - 2.50, 0.01
   * - vdd_line settled after a coarse step (ns)
     - one period
     - 5.00
     - 6.25
     - 3.75
     - 6.25
     - 5.00
     - 6.25
     - 3.75
   * - vdd_line's move when mon_en falls (mV)
     -
     - 0.021
     - 0.025
     - 0.019
     - 0.014
     - 0.020
     - 0.036
     - 0.027
   * - Bias current, the bleeders (µA)
     - ≤ 50
     - 19.7
     - 16.6
     - 24.1
     - 17.8
     - 19.7
     - 22.5
     - 17.8
   * - Load current, line / copy / coarse (mA)
     -
     - 1.02 / 1.01 / 0.39
     - 1.05 / 1.04 / 0.39
     - 1.04 / 1.03 / 0.40
     - 0.90 / 0.89 / 0.32
     - 1.06 / 1.05 / 0.41
     - 1.05 / 1.04 / 0.39
     - 1.04 / 1.03 / 0.40


The drop, the saturation margin, the ripple, the copy's match and settling and the bias meet the
plan at every corner run, the crossings included. No rail settles within one period after a
code change, which the plan aims at, and this is listed in ``signoff/pending``. A change garbles
one wave, the line draws less charge for a period, and the rail recovers with C/gm. Six periods
after a switch, where the loop's decision is taken, every rail has settled at every corner.

The first linereg had three coarse followers, 48 pF on each fine rail, 17 pF on vdd_coarse and
12 µA bleeders. Its bench runs of the same day gave the same drop on the fine rails, vdd_coarse
26 to 69 mV higher, the coarse follower only 36 mV into saturation at ff, 1.71 V, 125 °C, and
settling of 5 to 8.75 ns (fine step), 11 to 25 ns (coarse step) and 16 to 21 ns (mon_en), the
last one period over the dropped cycles at ss. With it the loop's model agreement at tt fell to
63% (design failures).

The output capacitors were checked in a transient (a scratch deck at tt, each biased at 1.52 V
and kicked with 90 fC over 100 ps): the 1000 by 2 µm nfet read 15.9 pF on the kick and 15.4 pF at
its operating point, and the 600 by 20 µm gate filter 93.7 and 93.3 pF.

Settling from power-up
~~~~~~~~~~~~~~~~~~~~~~

``make settling`` (``bench/settling.sp``, ``bench/settling.toml``) runs linereg with the lines
unclocked on their rails and a kit resistor on each rail for its lines' average current at the tt
lock code (132 µA, 0.99 mA and 8.2 µA), ramps vdd from 0 in 100 ns, and times each rail from the
ramp's end until it stays within 2 mV of its final level. It ran on the first linereg, whose gate
filters are those of the present one. The gate filters' capacitors are
thin-oxide nfets, whose area capacitance the kit gives no corner term, so the fet corner moves
R·C by only 0.15%; the slow R·C corner is high resistors with ff, whose narrower poly raises the
resistor, and the fast one low resistors with ss.

.. list-table:: Power-up settling to within 2 mV, schematic (``make settling``, 2026-12-22)
   :header-rows: 1

   * - Corner
     - −40 °C
     - 125 °C
   * - Slow R·C: ff, 1.89 V, high R and C (µs)
     - 5.82
     - 5.76
   * - Fast R·C: ss, 1.71 V, low R and C (µs)
     - 4.18
     - 4.14

ngspice drops the temperature coefficient of the kit's xhigh_po resistor, whose value the kit
writes as a function of its own voltage, so the filter resistors do not move with temperature
in any bench. With the coefficient (about −2.6e-3 per kelvin) put back by hand in a scratch run
at the slow R·C corner and −40 °C, the hold was 6.87 µs. The reset hold is therefore stated as
7 µs, short enough that no power-on switch across the filter resistor is needed. At 125 °C the
real resistor is 0.77 times the simulated one, so the filter's rejection at 10 MHz is about
2.3 dB less than simulated.

Supply ripple study
~~~~~~~~~~~~~~~~~~~

``make supply`` (``bench/supply.py``) holds the whole core at the tt lock code with static
selects and the copy off, and puts 20 mV pp of 10 MHz on vdd and vdd_dqs together. It runs the
core as built and a variant, made in the run folder, with the lines on vdd. A 48-period run
without ripple finds the loaded rail levels; the ripple run starts there, runs 32 periods
without ripple and then two ripple periods (200 ns) at a 5 ps step, saving only ref_in and
dqs_pad. The figure is the peak-to-peak of each rising pad edge less its rising ref_in edge over
the 200 ns, with no mean removed.

.. list-table:: Pad error for 20 mV pp of 10 MHz on vdd and vdd_dqs, tt, code (6, 10), schematic (``make supply``, 2026-12-22)
   :header-rows: 1

   * - Core
     - Pad error (ps pp)
     - In each ripple period (ps pp)
     - CPU (minutes)
   * - Lines on linereg's rails
     - 12.13
     - 12.08, 12.12
     - 24.1
   * - Lines on vdd
     - 53.97
     - 53.94, 53.95
     - 19.3

The same study on the first linereg gave 11.74 and 53.97 ps pp. The CPU minutes were taken with
the three loop corners sharing the machine.

The first run, without the lead-in, read 36.2 ps pp: the pad was still 20 ps off its later
course 11 ns into the ripple. By the sensitivities measured with every block on vdd, the
receiver, rxbuf and DQS driver, which stay on vdd, would account for about 4.6 ps pp of what
remains (an estimate; the run does not split it).

These ripple figures predate finebuf's level shifter, which moved finebuf's output stages from
vdd_line to vdd; the ripple run in the closed loop is still to be built.

Power by block
--------------

The power bench (``bench/power.sp``, ``make power``) lays the ``dll`` subcircuit out block by
block with the same nets and wire loads and gives each block its own supply, so each supply
carries the charge of the nets its block drives. linereg has a supply of its own, which carries
the lines' current through the followers and the bleeders'; the split among the rails comes from
the followers' drain currents less each bleeder's. The bench runs at tt and 800 MHz at the lock
code of that day (coarse 7, fine 8), with the loop bench's source and loads, its rails started at
their loaded levels. The figures come from the schematic (``make power``, 2026-12-24) before
finebuf gained its level shifter, with the monitor's gap of seven windows; the shifter and the
receiver's mid-rail trip added about 0.17 mW at tt (duty bench), and the loop bench's figures
are the present design's.

.. list-table:: Power in lock at tt, 800 MHz, before and after the power cuts (µW, copy off / on)
   :header-rows: 1

   * - Block
     - Before
     - After
   * - rx
     - 157 / 158
     - 157 / 157
   * - rxbuf, with the ``ck`` net
     - 846 / 846
     - 847 / 847
   * - div8, with a 50 fF logic clock tree
     - 114 / 114
     - 114 / 113
   * - linereg, with the lines it feeds
     - 2604 / 4394
     - 2537 / 4327
   * - of which vdd_coarse (coarse line and its dummy)
     - 703 / 703
     - 636 / 636
   * - of which vdd_line (fine cell and finebuf)
     - 1834 / 1834
     - 1834 / 1834
   * - of which vdd_copy (monitor copy and its finebuf)
     - 31 / 1822
     - 31 / 1822
   * - clk_driver, with ``clk_wr`` at 100 fF
     - 502 / 502
     - 503 / 503
   * - replica
     - 756 / 756
     - 462 / 462
   * - bbpd
     - 100 / 100
     - 100 / 100
   * - monitor replica
     - 0 / 756
     - 0 / 462
   * - monitor bbpd
     - 48 / 98
     - 48 / 99
   * - Core total (mW)
     - 5.127 / 7.724
     - 4.768 / 7.069
   * - Average over a monitor cycle (mW)
     - 5.776, copy on a quarter of the time
     - 5.056, copy on an eighth of the time

The cuts are the monitor's gap of seven windows (0.325 mW), the replica's clk_driver copy at half
size into half the load (0.252 mW), the replica's rxbuf copy with its output stage at an eighth
(0.080 mW) and the coarse dummy's entries at half size with the coarse followers at 85 µm
(0.066 mW). The replica's delay moved by −1.6 to +1.2 ps at tt, ss and ff. With the copy off its
first input gate still switches, as the plan intends, and its detector is still clocked.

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

``bench/model.py`` measures every table at each corner with short transistor decks at a 5 ps
step, the loop deck's: the receiver, the 26 coarse codes from a top-code run with stage taps, the
19 fine codes in two decks side by side (codes 0 to 9, and 9 to 18 after a lead-in at code 9,
which is read twice and compared), the fixed output, replica and monitor paths, the divider's
timing, and the detector's sense, offset and resolution window from two skew sweeps. A further
deck runs the assembled core (``bench/tables/dll.sp``) at the corner's lock code from
``tests/cases/lock_codes.toml`` with static selects and the loop bench's source and loads, and
the fixed delays are taken from it: receiver, DQS driver, clk_driver and replica as measured
there, and finebuf as the assembled core's ck-to-line delay less the coarse and fine tables at
that code, so that the line tables' error at the lock code sits in the fixed delay after the fine
cell. The copy's finebuf and replica move with the loop's. The detector deck runs beside the core
deck, and the fine decks and the assembled core start when the core deck ends, three at a time.
``make tables`` writes the three table files that the logic bench and the loop bench's model
replay read (``tests/cases/tables_*.txt``).

.. list-table:: Model bench (``make tables``), model with schematic tables, lines on the rails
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
     - 249 cycles
     - 233 cycles
     - 152.0 ps
     - 14.95 ps
     - 10.17
     - −5.7 ps
     - 14.0
   * - ss
     - 201 cycles
     - 185 cycles
     - 190.6 ps
     - 18.83 ps
     - 10.12
     - −6.1 ps
     - 11.8
   * - ff
     - 329 cycles
     - 241 cycles
     - 114.9 ps
     - 11.34 ps
     - 10.13
     - −5.2 ps
     - 13.3

The lock time is counted in reference cycles from reset release to ``locked``; the
specification's limit is 512. The figures are from the model bench in the last CI run, whose
tables equal the committed ones from ``make tables`` (2026-12-23, schematic); the deck minutes
are that run's, on its machine and under its load. The model's t_d and coarse step come from
the top-code run with stage taps, so they differ slightly from the fine bench's coarse step at
the lock code.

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

.. list-table:: Logic bench, model with the committed tables of the rails (``sh bench/logic.sh``, 2026-12-22)
   :header-rows: 1

   * - Case
     - Result
   * - Cold lock at 800 and 533 MHz, tt tables
     - Lock after 248 and 264 reference cycles, pad error −10.9 and −13.3 ps
   * - Cold lock at 800 and 533 MHz, ss tables
     - Lock after 152 and 160 reference cycles, pad error −32.1 and −34.5 ps
   * - Cold lock at 800 and 533 MHz, ff tables
     - Lock after 184 and 248 reference cycles, pad error −25.8 and −29.2 ps
   * - 300 MHz and 180 MHz, ff tables
     - fail raised when the late half period after the first turn passed ten codes (coarse
       code 20 at 300 MHz), never locked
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

All 25 cases ran with no failure. The run before the search counted the late half period
failed 9 checks: the 300 MHz case locked at one period, and the drift past the top, which took
a coarse step as ten fine steps, froze at coarse 25 fine 6 (design failures). ``make logic-sweep`` sweeps the loop's balance across one step
with the tt tables, outside CI. In its last run, with the 10 ps tables and the detector drawing
a random bit inside its window, two of its five cases failed: with the balance 0.9 step above
L, two readings were 1.10 steps off, past the specification's 1-step limit. It has not been
rerun with the present tables and detector model. The cause is the
whole-code calibration described as case S4 in the design review, and it is listed in
``signoff/pending``.

Faults
------

Each fault is a patch in ``tests/faults/`` that ``signoff run`` applies to a copy of the
project; it reruns the named row at every corner and counts the fault as caught when that row
goes from met to missed. A fault that is not caught stays in as a listed miss in
``signoff/pending``. The outcomes below come from the fault pass of the CI run named under
Benches and their minutes: the model with tables measured on the patched schematic, and the
logic bench on the patched logic.

.. list-table:: Faults and their outcome
   :header-rows: 1

   * - Fault
     - Slip
     - Row
     - Outcome
   * - detector_latch
     - bbpd: the SR latch's pull-down on hold gated by outp instead of outm
     - lock_time_800
     - Caught. The model's search raises fail at the top code, and both lock rows read the
       run's limit of 2048 cycles at tt, ss and ff
   * - monitor_offset_sign
     - logic: the monitor's taps centred on F + (L − G)
     - logic_failures
     - Caught: 6 failed checks
   * - capture_decode
     - div8: clk_capture decoded from qb1 instead of qb3
     - lock_time_533
     - Caught: the model locks at 533 MHz in 569, 537 and 569 cycles at tt, ss and ff, over the
       512-cycle row (553, 529 and 409 at 800 MHz)
   * - detector_arms
     - bbpd: the StrongARM's input arms crossed
     - lock_time_800
     - Listed miss: the model locks half a period off at 800 MHz, the pad 594.9, 586.1 and
       579.9 ps off at tt, ss and ff, in 225, 257 and 281 cycles; only the loop's phase_error
       row would see it

Block benches at the crossing corners
-------------------------------------

``make crossings`` runs each block's bench once, outside CI, at four corners that cross the
sign-off corners: slow and cold (ss, 1.71 V, −40 °C), fast and hot at low supply (ff, 1.71 V,
125 °C), and passives against transistors (ss at 1.71 V and 125 °C with low resistors and
capacitors, ff at 1.89 V and −40 °C with high ones). The figures come from the schematic. The
coarse, fine and linereg benches ran on the lines' rails (``signoff sim bench/crossings.toml``,
2026-12-23, each at its process corner's lock code); the linereg figures are in Quiet rails,
above. The fine figures at ff, 1.71 V, 125 °C come from the bench's script rerun on that run's
waves after it learned to set aside an edge garbled by the next switch. The rx, div8, bbpd and
drivers rows are from the runs of 2026-12-21; those blocks run from vdd. The receiver's trip
point has since moved to mid-rail, and its rerun at ss, 1.71 V, −40 °C (``signoff sim
bench/crossings.toml rx --corner ss_cold``, 2026-12-24, 0.6 CPU minutes) gave a rising delay of
72.9 ps at a 100 ps edge and 0.21 and 0.36 ps per ps of input edge, rising and falling, against
the table's 68.9 ps, 0.20 and 0.39 at that corner; its other corners were not rerun.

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
     - 141
     - 303
     - 199
     - 329
   * - coarse
     - lock_high, at least 800 MHz
     - 800
     - 1250
     - 1000
     - 1250
   * - coarse
     - Duty cycle at the top code, 800 MHz (% high)
     - 43.5
     - 47.9
     - 48.2
     - 46.4
   * - coarse
     - Coarse stage t_d (ps)
     - 270.1
     - 126.2
     - 192.3
     - 115.9
   * - coarse
     - Start delay at coarse 0, fine 3 (ns); margin under three periods (ps)
     - 4.086; −336
     - 2.177; 1573
     - 3.102; 648
     - 1.981; 1769
   * - fine
     - fine_step, at most 25 ps
     - 25.79 (missed)
     - 12.47
     - 18.89
     - 11.39
   * - fine
     - fine_cover, at least 1 step
     - 1.81
     - 1.91
     - 1.96
     - 1.97
   * - fine
     - Monotonic, nominal DNL (steps)
     - 1, 0.25
     - 1, 0.15
     - 1, 0.11
     - 1, 0.15
   * - fine
     - One coarse step at the lock code (fine steps)
     - 10.19
     - 10.09
     - 10.04
     - 10.03
   * - fine
     - vdd_line (V)
     - 1.384
     - 1.530
     - 1.482
     - 1.585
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

Every block works at the four corners. At ss, 1.71 V, −40 °C the fine step misses its row by
0.79 ps: vdd_line sits 331 mV under vdd there, the most of any corner, because the native
follower's Vgs grows at cold, and the line's t_d is 247.9 ps (design failures, "Coarse output at
slow and cold"). The search's start delay there is past three periods, so at that corner the loop
locks at four. Both are listed in ``signoff/pending`` (``line_ss_cold``). The corners with the
passives swapped give the same line figures as the sign-off ss and ff corners to within a few
tenths of a picosecond, since the lines' benches have no kit resistor or capacitor in their delay
path.

Four figures of the blocks on vdd move at the crossings enough to note. The DQS driver runs
13.9 ps behind clk_driver on the rising edge at ff, 1.71 V and 125 °C, against +3.8 ps at tt and
−2.9 ps at ff, 1.89 V and −40 °C, so at that corner the pad lands 10 to 17 ps later against the
replica; the static phase error at the crossing corners was not run. The receiver moves 0.21 ps
per ps of input edge at ss and −40 °C with its trip at mid-rail, twice the plan's 0.1. The detector's hysteresis grows to
8 ps at ss and −40 °C, which widens the band in which the loop can freeze but does not move the
offset.

The coarse, fine and linereg benches at ss, 1.71 V, −40 °C took 11 minutes together, three at
once (2026-12-23). The first run of rx, div8, bbpd and drivers at the four corners took 1 to 8
minutes a bench and corner.

Known bench limitations
-----------------------

The benches above have these known limitations, which are not removed yet.

- The breakdown bench reads the detector's latch 0.45 of a period after the ck edge. In the
  switching bench at ss the latch was still turning there after a step into the lock code
  (1.16 V), so the bench's period sweep could stop on an unresolved latch. It should read where
  clk_capture takes the edge, 0.63 to 0.69 of a period. Its figures were taken with the lines on
  vdd and have not been rerun on the rails.
- The model's select delay is 1.075 ns, while the loop's bridges put the selects at mid-rail
  1.076 to 1.080 ns after clk_logic (switching bench), because the ``adc_bridge`` acts up to one
  5 ps time step late.
- The cells netlist that signoff assembles defines ``nand2`` twice, since ``spice/coarse.spice``
  and ``spice/fine.spice`` both include ``spice/stage.spice``. The two definitions are the same,
  and ngspice keeps the first without a message.
- Before the coarse line's entry and output mend, the coarse bench's start delay at ss (3.135 ns,
  through the replica with its rxbuf stand-in as the detector's clock, ``signoff sim``,
  2026-12-23, schematic) was 272 ps below the 3407 ps of that day's tables, which agreed with
  the ss loop's lock at three periods at coarse 1, fine 11. The comparison was not redone on the
  present tables (coarse bench 3.114 ns) and the cause was not found, so the coarse bench's start
  delay is not relied on.
