* rx: CMOS clock receiver, non-inverting
.subckt rx in out vdd vss

* threshold stage
* The trip point is set below mid-rail on purpose. A slow rising edge then trips it earlier, which
* offsets part of the stage's own lag on the rising edge that the loop aligns. The falling delay
* moves about twice as much with the input edge.
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout near 1 keeps the lag short
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Wp = Wn puts the trip point below mid-rail
C1 mid vss 0.5f $ est. wire

* output stage
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives only rxbuf
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
C2 out vss 1f $ est. wire
.ends rx
