* rxbuf: reference clock buffer, non-inverting
* k scales every width, for the quarter-size copy in the replica.
.subckt rxbuf in out vdd vss k=1

* stage 1
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 w={5*k} l=0.15 ad={1.45*k} as={1.45*k} pd={10.58*k} ps={10.58*k} $ fanout 4 from rx
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w={12*k} l=0.15 nf=2 ad={1.74*k} as={3.48*k} pd={12.58*k} ps={25.16*k}
C1 mid vss {1f*k} $ est. wire

* output stage
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 w={20*k} l=0.15 nf=4 ad={2.9*k} as={4.35*k} pd={21.16*k} ps={31.74*k} $ about 300 fF of entry gates, clocks and wire
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w={48*k} l=0.15 nf=8 ad={6.96*k} as={8.7*k} pd={50.32*k} ps={62.9*k}
.ends rxbuf
