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

Each bench's wall-clock minutes at each corner, from signoff's logs of the CI run named below.
A bench runs one ngspice thread, and signoff runs benches side by side.

{BENCH_MINUTES}

Closed loop on transistors
--------------------------

The loop bench (``bench/loop.py``, ``make loop CORNER=…``) runs the whole analog core on
transistors with the logic co-simulated in Icarus. The preset codes are loaded in the first logic
cycles after reset, four to six fine steps from the corner's lock code. The run stops four logic
cycles after lock: two with the monitor copy off (mon_en low) and two with it on. The static
phase error is taken in each half after the line has settled, and the row judges the one of
larger magnitude. The power row's figure is the average over a monitor cycle at the smallest idle
gap, where the copy runs one window in four: P_off + (P_on − P_off) / 4. After the transistor
run the bench measures the model's tables at its corner, replays the same preset in the model,
and prints the largest difference in phase error per logic cycle as a share of the phase step
(``model_error_pct``).

{LOOP_TABLE}

Static phase error breakdown
----------------------------

{BREAKDOWN}

Power by block
--------------

{POWER}

Real-number model
-----------------

The model (``model/``) represents each analog block by its measured delay around the real
logic. The pad edge follows ref_in by rx + coarse(c) + fine(f) + finebuf + dqs. The detector's
data edge follows ck by coarse(c) + fine(f) + finebuf + replica, and the detector calls it early
when it is already high at ck plus its offset. Inside the detector's resolution window a
fixed-seed LFSR decides. The divider raises clk_logic on edge 0 and clk_capture in the low half
after edge 6, and the selects reach the lines 1.075 ns after the logic edge, as in the
transistor bench's co-simulation.

``bench/model.py`` measures every table at each corner with three short transistor decks at a
10 ps step: the receiver, the 26 coarse codes from a top-code run with stage taps, the 19 fine
codes stepped three periods a code, the fixed output, replica and monitor paths, the divider's
timing, and the detector's offset and resolution window from two skew sweeps. The same decks
run inside the loop bench for the model's agreement. ``make tables`` writes the three table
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
     - 105.4 ps
     - 10.48 ps
     - 10.06
     - −2.8 ps (−0.26 step)
     - 3.5
   * - ss
     - 257 cycles
     - 257 cycles
     - 141.9 ps
     - 13.90 ps
     - 10.21
     - −3.3 ps (−0.24 step)
     - 3.2
   * - ff
     - 137 cycles
     - 185 cycles
     - 78.4 ps
     - 8.04 ps
     - 9.76
     - −3.0 ps (−0.37 step)
     - 3.4

The lock time is counted in reference cycles from reset release to ``locked``; the
specification's limit is 512. These figures are from ``make tables`` on the final fine cell
(each corner's model bench run under ``signoff sim``).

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

.. list-table:: Logic bench, model with the committed tables (``sh bench/logic.sh``, 3.4 minutes)
   :header-rows: 1

   * - Case
     - Result
   * - Cold lock at 800 and 533 MHz, tt tables
     - Lock after 224 and 304 reference cycles, pad error −2.9 and −2.0 ps
   * - Cold lock at 800 and 533 MHz, ss tables
     - Lock after 264 and 264 reference cycles, pad error −17.7 and −20.1 ps
   * - Cold lock at 800 and 533 MHz, ff tables
     - Lock after 192 and 144 reference cycles, pad error −24.5 and −19.7 ps
   * - 300 MHz, ff tables
     - fail raised after 160 reference cycles at coarse code 15, never locked
   * - Top code with no turn (all late, and late then early)
     - fail two logic cycles after the top code
   * - Drift past the bottom and past the top of the range
     - Search restarted from code 0 and locked again
   * - Drift in lock read by the monitor
     - Reading +2.50 three steps late, lol raised, codes held four cycles, relock
   * - Preset with clamps, relock, reset during the search
     - Pass
   * - Monitor readings, frozen at L and at L + 1, whole steps, balance at L + 0.2
     - Largest difference 0.80 step
   * - Copy one code early and one code late (G − L = ±1)
     - Largest difference 0.30 step
   * - Monitor readings with the ss and ff tables
     - Largest difference 0.30 and 0.70 step
   * - Reset test
     - No output bit unknown after reset

All 23 cases ran with no failure. ``make logic-sweep`` sweeps the loop's balance across one step
with the tt tables, outside CI. Two of its five cases fail: with the balance 0.9 step above L,
two readings were 1.10 steps off, past the specification's 1-step limit. The cause is the
whole-code calibration described as case S4 in the design review, and it is listed in
``signoff/pending``.

Cross-corner run
----------------

{CROSSINGS}
