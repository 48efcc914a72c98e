* Fine line output buffer, inverting

.subckt finebuf in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout about 3 into the driver inputs
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for equal edges
Cw out vss 8f $ est. wire to the three driver inputs
.ends finebuf
