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
searches the coarse code, tracks the fine code with a Gray-coded up/down counter and freezes
both once the decisions alternate (three in turn, or U U D D around a code inside the detector's
resolution window).

## Results

The transistor figures below come from the schematic: transistor netlists of the kit with
junction areas and estimated wire loads, no layout yet. The model figures come from the
real-number model with tables measured on the schematic at the same corner. Every figure below
comes from the CI run of `signoff run signoff/lenvern.toml` named in `doc/verification.rst`
(bash .ci/run on a clean clone with an empty HOME, 2026-12-22, 8-core machine with nothing else
running). The corners
are tt 1.8 V 25 °C, ss 1.71 V 125 °C with high resistors and capacitors and ff 1.89 V −40 °C with
low ones. The loop figures are from the loop bench with the presets of
`tests/cases/loop_presets.toml`, the line figures from the coarse and fine benches, the lock
times from the model bench, and the logic figures from the logic bench.

| Figure | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| Loop locked from preset codes and held to the end of the run | 1 | 1 | 1 | 1 | loop | met |
| Static phase error, ref_in to dqs_pad, 800 MHz (larger of mon_en low and high) | ±40 ps | +1.1 ps | -13.8 ps | -16.0 ps | loop | met, and inside the ±25 ps stretch figure |
| Shift of the phase error when the monitor copy runs | | -0.17 ps | -0.52 ps | -0.08 ps | loop | reported (review finding 15) |
| Power at 800 MHz in lock, DQS driver excluded, averaged over a monitor cycle | 6 mW | 5.42 mW | 5.21 mW | 6.15 mW | loop | met (the row is at tt) |
| Power with the copy on, and off | | 7.52, 4.72 mW | 7.20, 4.55 mW | 8.46, 5.37 mW | loop | reported |
| clk_wr to dqs_pad skew | | -4.1 ps | +2.1 ps | +3.9 ps | loop | reported |
| Preset, lock code (coarse, fine) and settling | | 5, 8 to 4, 6, 32 logic cycles | 8, 9 to 7, 7, 32 logic cycles | 12, 13 to 11, 11, 32 logic cycles (D D U U) | loop | reported |
| Model against transistors after the preset's twelve-step phase step | 20% | 15.5% | 0.3% | 15.2% | loop | met |
| Lock time from reset at 533 and 800 MHz (model) | 512 cycles | 313, 233 | 273, 273 | 153, 217 | model | met |
| Lowest lock frequency (coarse range plus fine span) | 533 MHz | 362 MHz | 269 MHz | 486 MHz | coarse | met |
| Highest frequency with 40% high and low times at the top code | 800 MHz | 1250 MHz | 1000 MHz | 1600 MHz | coarse | met |
| Duty cycle at the top coarse code, 800 MHz | | 49.0% | 47.4% | 49.6% | coarse | reported |
| Coarse step t_d | | 105.4 ps | 141.9 ps | 78.5 ps | coarse | reported |
| Fine step, mean over the loop codes | 25 ps | 10.48 ps | 13.92 ps | 8.06 ps | fine | met |
| Fine span less one coarse step | 1 step | 1.97 | 1.82 | 2.30 | fine | met |
| Fine monotonic and DNL, nominal | | 1, 0.08 | 1, 0.10 | 1, 0.06 | fine | reported |
| Fine monotonic, 20 fixed-seed mismatch samples at tt | 1 | 20 of 20 | | | fine | met |
| Fine DNL, 20 fixed-seed mismatch samples at tt | 0.8 step | 0.22 to 0.8002 | | | fine | unmet in one sample, after three attempts |
| Δt1 / t_d and Δt2 / t_d (0.2 and 0.5 within 2%) | | 0.200, 0.504 | 0.198, 0.502 | 0.201, 0.504 | fine | |
| One coarse step in fine steps (10 intended) | | 10.03 | 10.18 | 9.70 | fine | |
| Fine cell power at 800 MHz | | 1.93 mW | 1.79 mW | 2.08 mW | fine | |
| Logic bench failures and cases (model, all corners' tables) | 0, 8 | 0 failures, 24 cases | | | logic | met |
| Output bits unknown after reset (Icarus) | 0 | 0 | | | logic | met |

The loop starts from preset codes twelve fine steps above its lock code, slews through a carry,
locks at every corner and holds lock with the monitor copy off and on. At tt and ss it locks
after three alternating decisions; at ff the code next to the balance lies inside the detector's
resolution window, and it locks on D D U U at that code (design decisions, below). The loop deck
runs at a 5 ps step without device bypass, which moved the detector's decisions and had frozen
the ss loop one code too high. The 5 ps step leaves about 1.5 ps of step error in the figures (a
2.5 ps run with bypass gave -0.15, +0.30 and -9.8 ps at tt, ss and ff, for 3.4 times the CPU
time). Its Newton tolerances are looser than ngspice's defaults, which removed the retried time
points and moved the phase error by 0.15 ps at most. The static phase error is +1.1, -13.8 and
-16.0 ps at tt, ss and ff, inside the ±25 ps
stretch figure. The power row's figure is 5.42 mW at tt, averaged over a monitor cycle in which the copy
runs one window in four. The fine cell at 4.5 times the coarse width is monotonic in every
mismatch sample, and its DNL misses the 0.8 step limit by a hair in one sample of 20 after three
recorded attempts. The model takes the transistors' decision in every cycle of the twelve-step
slew except at the code next to the balance at tt and ff, which it reads the other way, and it
freezes one code from them there: 15.5, 0.3 and 15.2% of the phase step against the 20% row. The
supply ripple and jitter runs, the monitor's transistor bench, the logic's flow and the fine
line's layout are not built yet.

Only a `signoff run` whose last line is SIGNOFF PASS signs lenvern off. The rows that are not
met yet, and the parts of the specification that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Design decisions

- The fine cell's chains have 4 (C), 7 (B) and 6 (A) stages, so that a path with no B stage
  (codes 1, 6, 11 and 16) still crosses C to B and B to A at one position. Every path passes
  eight stages and two crossing gates.
- The fine cell is 4.5 times the coarse width, with crossing gates as wide as its stages, as wide
  as the power row allows once the monitor copy runs only a quarter of the time. The crossings
  into chain A keep stage-width nfets with quarter pfets, and the cell's input gate is skewed to
  keep the output's duty cycle.
- The monitor copy has its own enable (mon_en) on the second gate of its input buffer, so it runs
  only for calibration and readings, while the coarse line sees the same load either way.
- The lock indicator freezes both codes on three alternating decisions and also on four that
  run U U D D or D D U U, at the middle code where the fourth falls. The detector keeps its last
  decision for skews inside its resolution window, so a code inside the window reads early when
  reached from below and late from above, and the dither around it never alternates three
  times; the ff loop ran 37 logic cycles that way without locking.
- The replica's receiver and rxbuf copies are quarter size with quarter loads.
- Codes change only while locked is low, and the PHY holds writes until locked. A change
  reaches the pad within the first two or three periods after the selects switch: the pad may
  lose one or two rising edges, see one to three edges moved by up to about 500 ps, or get a
  low runt of up to 310 ps (in one ff carry also high runts of up to 290 ps), so a DQS pulse can be stretched,
  split or swallowed (switching bench at tt, ss and ff, schematic, `doc/verification.rst`). The
  decision that moves the next code judges the sixth reference edge after the switch, which
  has settled by then at every corner.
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
make loop CORNER=tt     # the closed loop on transistors at one corner (tt, ss or ff)
make test               # unit tests, the logic bench, then signoff run, whole
```

`make setup` installs the Python packages of `requirements.txt`; `.ci/run` does it first. The
transistor loop takes 18 to 21 minutes of CPU a corner at its 5 ps step without device bypass,
for 369 ns from a twelve-step preset, with its model tables beside it at low priority. It sets
the time of CI, which runs it at three corners. `make test` runs signoff with one job more than
the machine has cores, so that all three loop corners start at once. The last CI run took 40.8
minutes on an idle 8-core machine (2026-12-22), within the 45 planned; the specification aims at
30. `doc/verification.rst` gives each bench's minutes.

Other targets run outside CI, and their results are recorded in `doc/verification.rst`:

```
make model         # real-number model bench at tt, ss and ff
make tables        # the model's tables of each corner into tests/cases (logic bench input)
make logic-sweep   # monitor readings with the loop's balance swept across one step
make power         # power by block in lock at tt
make supply        # the core with 20 mV pp of 10 MHz supply ripple, with linereg and without, tt
make settling      # linereg's rails from power-up at the slow and fast R·C corners, cold and hot
make switching     # one code change at fixed codes, fine step and carry each way, tt, ss, ff
make crossings     # block benches at the four crossing corners (about 2.5 hours)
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
