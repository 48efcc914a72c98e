* rx: CMOS clock receiver, non-inverting
.subckt rx in out vdd vss

* threshold stage
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ small pin load on the 50 ohm line
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Wp/Wn sets the trip point near vdd/2
C1 mid vss 0.5f $ est. wire

* output stage
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ drives only rxbuf
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched rise and fall
C2 out vss 1f $ est. wire
.ends rx
