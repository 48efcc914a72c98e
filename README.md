# lenvern

lenvern is a digital deskew DLL for the DDR3 PHY of an SoC memory controller, on SKY130 at
1.8 V ±5% from −40 to 125 °C. It aligns DQS and the write clock to the controller clock from
533 to 800 MHz. The delay is set by a NAND-and-inverter coarse line with a decoded entry point
and a three-chain vernier fine line that interpolates one coarse step in steps of a tenth of
it, as in the fine line of *Design of Low Voltage 1.8V, Wide Range 50~500MHz Delay Locked Loop
for DDR SDRAM* (Koo and Chung), section 2.4.2. The fine chains are built from the coarse line's
own stage, so the fine step tracks the coarse step over corners.

```
ref_in ─► rx ─► rxbuf ─┬─► coarse ──┬─► fine ─► finebuf ─┬─► dqs_driver ─► dqs_pad (2 pF)
                       │     ▲ sel  │     ▲ sw           ├─► clk_driver ─► clk_wr (100 fF)
                       │     │      │     │              └─► replica ───────► bbpd ─► early
                       │     │      └─► fine copy ─► finebuf ─► replica ───► bbpd ─► mon_early
                       ├─► div8 ─► clk_logic, clk_capture                     ▲ (clock of both)
                       └──────────────────────────────────────────────────────┘
        logic on clk_logic: sequencer, fine counter, lock indicator, monitor, registers
```

A bang-bang detector compares the line output, fed back through a replica of the output and
input paths, with the received reference. The logic runs on the reference divided by eight. It
searches the coarse code at the loop's shortest fine code, counts the late half period after
its first turn to reject a reference slower than the line's range, tracks the fine code with a
Gray-coded up/down counter and freezes both once the decisions alternate (three in turn, or
U U D D around a code inside the detector's resolution window). The counter acts on the second
decision after every change, every third logic cycle, so each decision judges a code that has
been in force for a whole logic cycle, on settled rails, even when the loop holds four periods.

## Results

The transistor figures below come from the schematic: transistor netlists of the kit with
junction areas and estimated wire loads, no layout yet. The model figures come from the
real-number model with tables measured on the schematic at the same corner. Every figure below
comes from the CI run of `signoff run signoff/lenvern.toml` named in `doc/verification.rst`
(bash .ci/run on a clean clone with an empty HOME, 2026-12-24, 8-core machine with nothing else
running), except the fixed-code duty at the crossings (`make duty`) and the closed loops at the
crossings (`make loop-crossings`), run the same day. That run ended SIGNOFF OPEN: every missed
item is on the pending list. The corners are tt 1.8 V 25 °C, ss 1.71 V 125 °C with high
resistors and capacitors and ff 1.89 V −40 °C with low ones. The static phase error figures hold
only for the benches' ref_in drive, a 50 Ω source with 100 ps edges (10 to 90%): the receiver
moves 0.14 (tt) to 0.21 ps (ss, 1.71 V, −40 °C) per ps of input edge (rx bench, schematic,
2026-12-24), and the replica does not follow the reference's edge.

| Figure | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| Loop locked from preset codes and held to the end of the run | 1 | 1 | 1 | 1 | loop | met |
| Static phase error, ref_in to dqs_pad, 800 MHz, at the two codes of the lock pair | ±40 ps | −7.2, +7.5 ps | −37.3, −20.4 ps | −17.8, −7.1 ps | loop | met; the ±25 ps stretch figure is missed at ss |
| DQS and write clock high time, 800 MHz in lock | 47 to 53% | 50.7, 51.1% | 51.2, 51.3% | 51.7, 51.9% | loop | met |
| Shift of the phase error when the monitor copy runs | | −0.74 ps | −1.14 ps | −0.48 ps | loop | reported |
| Power of the core at 800 MHz in lock, DQS driver excluded, averaged over a monitor cycle | 6 mW | 5.21 mW | 4.99 mW | 5.62 mW | loop | missed once the logic is counted: 5.21 mW for the core plus about 1 mW for the logic (estimate, design review finding 32); the plan's 5.0 mW for the loop is missed |
| Power with the copy on, and off | | 7.39, 4.90 mW | 6.99, 4.70 mW | 7.99, 5.28 mW | loop | reported |
| Preset and lock pair (coarse, fine) | | 7, 8 to 7, 4 and 7, 5 | 2, 7 to 2, 3 and 2, 4 | 4, 4 over a carry to 3, 9 and 3, 10 | loop | reported |
| Model against transistors, share of the phase corrected, same lock pair | 20% | 1.0% | 2.2% | 3.1% | loop | met |
| Lock time from reset at 533 and 800 MHz (model) | 512 cycles | 321, 305 | 289, 281 | 321, 185 | model | met |
| Lowest lock frequency (coarse range plus fine span) | 533 MHz | 249 MHz | 198 MHz | 331 MHz | coarse | met |
| Highest frequency with 40% high and low times at the top code | 800 MHz | 1250 MHz | 1000 MHz | 1250 MHz | coarse | met |
| Fine step, mean over the loop codes | 25 ps | 14.98 ps | 18.86 ps | 11.35 ps | fine | met |
| Fine span less one coarse step, at the lock code | 1 step | 2.14 | 1.92 | 1.90 | fine | met |
| One coarse step, in fine steps | 10 ± 2% (plan) | 9.86 | 10.08 | 10.10 | fine | met |
| Search's start delay at coarse 0, fine 3, to the detector | 3.75 ns (plan) | 2.64 ns | 3.31 ns | 2.07 ns | coarse | reported; see `search_start_margin` |
| Fine monotonic, 20 fixed-seed mismatch samples at tt | 1 | 20 of 20 | | | fine | met |
| Fine DNL over the loop's codes 3 to 15, 20 fixed-seed mismatch samples at tt | 0.8 step | 0.303 to 0.758 | | | fine | met; see `fine_dnl_cell_codes` for the copy's other codes |
| Logic bench failed checks and cases (model, all corners' tables) | 0, 8 | 0 failed checks, 26 cases | | | logic | met |
| Output bits unknown after reset (Icarus) | 0 | 0 | | | logic | met |

DQS is high for 48.4% of the period in the loop from reset at ss, 1.71 V, −40 °C and the write
clock for 52.5% at ff, 1.71 V, 125 °C; there the loops froze at 2, 12 and 1, 7, and at ss, −40 °C
a code the loop turned at reads −41.9 ps (`loop_ss_cold`). The lines run from linereg's quiet
rails, 0.23 to 0.30 V below vdd at the sign-off corners, and are 40 to 50% slower than at full
supply. tt and ss lock at three periods of loop delay and ff at two. At ss, 1.71 V, −40 °C the
fine step is 25.79 ps against 25, because vdd_line sits 331 mV under vdd there (`make
crossings`, 2026-12-23, before the duty mend). What is open is in `signoff/pending` with its
cause and the fix in view, and each design failure is in `doc/failures.rst`. The closed-loop
supply ripple run, which gives the present circuit's ripple figure, the jitter run, the
monitor's transistor bench, the logic's flow and the fine line's layout are not built yet.

Only a `signoff run` whose last line is SIGNOFF PASS signs lenvern off. The rows that are not
met yet, and the parts of the specification that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Design decisions

- The fine cell's chains have 4 (C), 7 (B) and 6 (A) stages, so that a path with no B stage
  (codes 1, 6, 11 and 16) still crosses C to B and B to A at one position. Every path passes
  eight stages and two crossing gates.
- The fine cell is 4.5 times the coarse width, with crossing gates as wide as its stages, as wide
  as the power row allows once the monitor copy runs only an eighth of the time. The crossings
  into chain A restore the untimed edge through stage-width pfets driven from a shadow of chain
  B, so the input gate needs no skew, and each enable comes from the one select before its stage,
  so no enable of the path falls on a code change.
- The coarse line's entry gates have twice the pfet width, because the reference swings to vdd
  above their rail, and its last stage drives cout's wire at three times the width, so the line
  keeps its duty cycle at ss, 1.71 V, −40 °C. A 16-stage dummy line on the same rail keeps its
  current, and so vdd_coarse, the same at codes 0 to 16. Its entry gates are half size on a
  half-size buffer, since they only have to toggle, which saves 0.07 mW at tt.
- finebuf takes the line from its rail to vdd. A rail inverter and the line's own phase drive a
  cross-coupled (DCVS) level shifter on vdd, whose pfets are sized so that the rail inverter's
  delay and the pfet's rise cancel, and three inverters on vdd follow it. A gate on vdd fed from
  the rail switches near vdd/2 while its input swings only to the rail, and lost up to 17% of
  the period of high time at ss, 1.71 V, −40 °C. The receiver's trip point is at mid-rail, so
  that the received clock is 50% high.
- The monitor's smallest idle gap is seven windows, so its copy runs at most an eighth of the
  time.
- The monitor copy has its own enable (mon_en) on the second gate of its input buffer, so it runs
  only for calibration and readings, while the coarse line sees the same load either way.
- The lock indicator freezes both codes on three alternating decisions and also on four that
  run U U D D or D D U U, at the middle code where the fourth falls. The detector keeps its last
  decision for skews inside its resolution window, so a code inside the window reads early when
  reached from below and late from above, and the dither around it never alternates three
  times; the ff loop ran 37 logic cycles that way without locking.
- The replica's copies are scaled with their loads: the clk_driver copy at half size into half of
  clk_wr's load, the receiver copy at a quarter and the rxbuf copy's output stage at an eighth.
  Each keeps the edges and delay of the full block within about 1.5 ps for a fraction of its
  power.
- Codes change only while locked is low, and the PHY holds writes until locked. A change
  reaches the pad within the first two or three periods after the selects switch: the pad may
  lose one or two rising edges, see one to three edges moved by up to about 500 ps, or get a
  low runt of up to 310 ps (in one ff carry also high runts of up to 290 ps), so a DQS pulse can be stretched,
  split or swallowed (switching bench at tt, ss and ff, schematic, `doc/verification.rst`). The
  decision that moves the next code is the second after the switch, a logic cycle after the
  first one, which the switching bench found settled already at the sixth reference edge.
- The DQS driver has its own supply pin (vdd_dqs) so that its power is kept apart.
- The lines run from quiet rails made inside by linereg: RC-filtered copies of vdd (poles near
  200 kHz) drive source followers of the kit's 3.3 V native nfet. The coarse line has a rail of
  its own (vdd_coarse), and the loop's fine cell and the monitor's copy have identical rails
  (vdd_line and vdd_copy) from identical followers, so the copy matches the loop at any coarse
  code. The copy's follower has its own gate filter, which takes the copy's turn-on charge
  without moving vdd_line. The rails sit 0.18 to 0.32 V below vdd, which makes the lines 40 to
  50% slower than at full supply; tt and ss lock at three periods at 800 MHz, ff at two. The
  reset hold from power-up is 7 µs.

## Set-up and use

The project needs `signoff` (the sign-off command, installed on the project's machines), ngspice
45 with XSPICE d_cosim, Icarus Verilog 13, Verilator 5, Yosys with read_slang, Python 3.11 and
the SKY130 kit in `$PDK_ROOT`.

```
make loop CORNER=tt     # the whole closed loop on transistors from a twelve-step preset (tt, ss or ff)
make test               # unit tests, the logic bench, signoff run, then the tables check
```

`make setup` installs the Python packages of `requirements.txt`; `.ci/run` does it first. CI's
loop bench runs the closed loop on transistors from a preset a few codes from lock, through a
carry where the lock code has one near it (ff today), through lock and the monitor window, 264
to 294 ns at its 5 ps step without device bypass, and replays the same start in the model on the
committed tables. `make loop` keeps the whole loop from the twelve-step preset, and `make
loop-crossings` runs the loop from reset at ss, 1.71 V, −40 °C and ff, 1.71 V, 125 °C. `make test`
runs signoff with one job more than the machine has cores, and then checks that the model bench's
tables equal the committed ones (`make tables` rewrites them). `doc/verification.rst` gives each
bench's CPU minutes in the last CI run against the plan's table, and CI's time against the 45
minutes allowed on an idle 8-core machine; the specification aims at 30. The last CI run took
49.7 minutes and 357 CPU minutes, over both, on a machine where the same benches took 1.3 to 1.5
times the CPU minutes of the two runs before it (36.2 and 39.2 minutes); a 2-core machine would
need about three hours.

Other targets run outside CI, and their results are recorded in `doc/verification.rst`:

```
make model         # real-number model bench at tt, ss and ff
make tables        # the model's tables of each corner into tests/cases (logic bench input)
make logic-sweep   # monitor readings with the loop's balance swept across one step
make power         # power by block in lock at tt
make supply        # the core with 20 mV pp of 10 MHz supply ripple, with linereg and without, tt
make settling      # linereg's rails from power-up at the slow and fast R·C corners, cold and hot
make switching     # one code change at fixed codes, fine step and carry each way, tt, ss, ff
make crossings     # coarse, fine and linereg benches at the four crossing corners
make loop-crossings   # the closed loop from reset at ss, 1.71 V, -40 C and ff, 1.71 V, 125 C
make duty          # DQS, the write clock and each node's high time at fixed lock codes, five corners
make fine-bench MC=1  # the fine bench's fixed-seed 20-sample mismatch run at tt, with its summary
```

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `replica`, `mondet` and `dll` are the levels above |
| `bench/` | ngspice benches of the blocks and of the loop, with their measurement scripts |
| `rtl/` | loop logic in SystemVerilog, and the harness that runs it inside ngspice |
| `model/` | real-number model of the analog blocks around the real logic |
| `tb/` | self-checking Icarus benches of the logic: unit bench, logic bench around the model, reset test |
| `tests/` | unit tests of the measurement scripts and the logic; `tests/cases/` holds inputs |
| `signoff/` | the sign-off configuration, the locked specification table and the pending list |
| `doc/` | design review table, design failures and verification results |
