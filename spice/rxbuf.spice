* rxbuf: reference clock buffer, non-inverting
.subckt rxbuf in out vdd vss

* stage 1
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ fanout 4 from rx
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
C1 mid vss 1f $ est. wire

* output stage
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ about 300 fF of entry gates, clocks and wire
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
.ends rxbuf
