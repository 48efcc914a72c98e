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

RESULTS

Only a `signoff run` whose last line is SIGNOFF PASS signs lenvern off. The rows that are not
met yet, and the parts of the specification that are not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

## Set-up and use

The project needs `signoff` (the sign-off command, installed on the project's machines), ngspice
45 with XSPICE d_cosim, Icarus Verilog 13, Verilator 5, Yosys with read_slang, Python 3.11 and
the SKY130 kit in `$PDK_ROOT`.

```
make loop CORNER=tt     # the closed loop on transistors at one corner (tt, ss or ff)
make test               # unit tests, the logic bench, then signoff run, whole
```

`make setup` installs the Python packages of `requirements.txt`; `.ci/run` does it first.

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `replica`, `mondet` and `dll` are the levels above |
| `bench/` | ngspice benches of the blocks and of the loop, with their measurement scripts |
| `rtl/` | loop logic in SystemVerilog, and the harness that runs it inside ngspice |
| `tb/` | self-checking Icarus bench of the logic |
| `tests/` | unit tests of the measurement scripts and the logic; `tests/cases/` holds inputs |
| `signoff/` | the sign-off configuration, the locked specification table and the pending list |
| `doc/` | design review table and design failures |
