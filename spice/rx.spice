* rx: CMOS clock receiver, non-inverting
* k scales every width, for the quarter-size copy in the replica.
.subckt rx in out vdd vss k=1

* threshold stage
* The trip point sits at mid-rail, so that the received clock keeps the reference's high time.
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 w={6*k} l=0.15 ad={1.74*k} as={1.74*k} pd={12.58*k} ps={12.58*k} $ fanout near 1 keeps the lag short
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w={15*k} l=0.15 ad={4.35*k} as={4.35*k} pd={30.58*k} ps={30.58*k} $ 2.5 times the nfet: trip at mid-rail
C1 mid vss {0.5f*k} $ est. wire

* output stage
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 w={4*k} l=0.15 ad={1.16*k} as={1.16*k} pd={8.58*k} ps={8.58*k} $ drives only rxbuf
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w={10*k} l=0.15 ad={2.9*k} as={2.9*k} pd={20.58*k} ps={20.58*k}
C2 out vss {1f*k} $ est. wire
.ends rx
