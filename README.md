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
both once the decisions alternate.

## Results

The figures below come from the schematic: transistor netlists of the kit with junction areas and
estimated wire loads, no layout yet. The loop figures are from `make loop CORNER=tt`, `ss` and `ff`
(the configuration's loop bench) with the presets of `tests/cases/loop_presets.toml`. The line
figures are from the coarse and fine benches of the configuration, run nominally (no mismatch) with
`signoff sim` at each corner (tt 1.8 V 25 °C; ss 1.71 V 125 °C with high resistors and capacitors;
ff 1.89 V −40 °C with low ones). The mismatch figures are from `signoff run` (CI) on the same fine
cell.

| Figure | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| Loop locked from preset codes, held 10 logic cycles | 1 | 1 | 1 | 1 | loop | met |
| Static phase error, ref_in to dqs_pad, 800 MHz | ±40 ps | −7.5 ps | −28.9 ps | −8.9 ps | loop | met |
| Power at 800 MHz in lock, DQS driver excluded | 6 mW | 5.44 mW | 5.25 mW | 6.03 mW | loop | met (the row is at tt) |
| clk_wr to dqs_pad skew | | −4.1 ps | 2.1 ps | 4.0 ps | loop | reported |
| Settling from the preset (4 fine steps or more) | | 16 logic cycles | 16 logic cycles | 18 logic cycles | loop | reported |
| Lowest lock frequency (coarse range plus fine span) | 533 MHz | 362 MHz | 269 MHz | 487 MHz | coarse | met |
| Highest frequency with 40% high and low times at the top code | 800 MHz | 1600 MHz | 1250 MHz | 1600 MHz | coarse | met |
| Duty cycle at the top coarse code, 800 MHz | | 49.5% | 48.0% | 50.1% | coarse | reported |
| Coarse step t_d | | 105 ps | 142 ps | 78 ps | coarse | reported |
| Fine step, mean over the loop codes | 25 ps | 10.4 ps | 13.6 ps | 7.8 ps | fine | met |
| Fine span less one coarse step | 1 step | 1.83 | 1.61 | 2.00 | fine | met |
| Fine monotonic and DNL, nominal | 0.8 step | 1, 0.03 | 1, 0.03 | 1, 0.02 | fine | met nominally |
| Fine monotonic and DNL, 20 mismatch samples (CI) | 0.8 step | monotonic in 7 of 20, DNL 0.66 to 2.78 | | | fine | unmet, see below |
| Δt1 / t_d and Δt2 / t_d (0.2 and 0.5 within 2%) | | 0.200, 0.501 | 0.199, 0.501 | 0.200, 0.498 | fine | |
| One coarse step in fine steps (10 intended) | | 10.2 | 10.4 | 10.0 | fine | |
| Fine cell power at 800 MHz | | 0.82 mW | 0.76 mW | 0.89 mW | fine | |

The loop run at tt starts at coarse code 4, fine code 7 and locks at coarse code 4, fine code 11
after alternating decisions. At ff it starts at 12, 15 and locks at 12, 10. At ss it starts at 7, 8
and locks at 7, 12, where the static phase error of −28.9 ps meets the ±40 ps limit but misses the
specification's stretch figure of ±25 ps. The fine cell meets its rows nominally. In the fixed-seed
20-sample mismatch run of `signoff run` at tt, only 7 samples are monotonic and the DNL ranges from
0.66 to 2.78 steps, so both rows are listed as unmet. The model, the supply ripple and jitter runs,
the monitor, the logic's flow and the fine line's layout are not built yet.

Only a `signoff run` whose last line is SIGNOFF PASS signs lenvern off. The rows that are not
met yet, and the parts of the specification that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Design decisions

- The fine cell's chains have 4 (C), 7 (B) and 6 (A) stages, so that a path with no B stage
  (codes 1, 6, 11 and 16) still crosses C to B and B to A at one position. Every path passes
  eight stages and two crossing gates.
- The fine cell is kept narrow for power. At four times the coarse width it drew 1.6 mW, and the
  loop's cell and the monitor copy together took more than half of the power limit.
- The monitor copy has its own enable (mon_en) on the second gate of its input buffer, so it runs
  only for calibration and readings, while the coarse line sees the same load either way.
- The replica's receiver and rxbuf copies are quarter size with quarter loads.
- The DQS driver has its own supply pin (vdd_dqs) so that its power is kept apart.

## Set-up and use

The project needs `signoff` (the sign-off command, installed on the project's machines), ngspice
45 with XSPICE d_cosim, Icarus Verilog 13, Verilator 5, Yosys with read_slang, Python 3.11 and
the SKY130 kit in `$PDK_ROOT`.

```
make loop CORNER=tt     # the closed loop on transistors at one corner (tt, ss or ff)
make test               # unit tests, the logic bench, then signoff run, whole
```

`make setup` installs the Python packages of `requirements.txt`; `.ci/run` does it first. The
transistor loop takes 45 to 70 minutes a corner, so CI, which runs it at three corners beside the
other benches, takes about an hour.

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `replica`, `mondet` and `dll` are the levels above |
| `bench/` | ngspice benches of the blocks and of the loop, with their measurement scripts |
| `rtl/` | loop logic in SystemVerilog, and the harness that runs it inside ngspice |
| `tb/` | self-checking Icarus bench of the logic |
| `tests/` | unit tests of the measurement scripts and the logic; `tests/cases/` holds inputs |
| `signoff/` | the sign-off configuration, the locked specification table and the pending list |
| `doc/` | design review table and design failures |
