* clk_driver: dqs_driver at 1/20 width, non-inverting
.subckt clk_driver in out vdd vss

* stage 1
XM1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* stage 2
XM3 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM4 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.65 l=0.15 ad=0.7685 as=0.7685 pd=5.88 ps=5.88
C2 s2 vss 0.2f $ est. wire, 1/20 of dqs_driver

* stage 3
XM5 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
XM6 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
C3 s3 vss 0.5f $ est. wire, 1/20 of dqs_driver

* output stage
XM7 out s3 vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XM8 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=14.3 l=0.15 nf=2 ad=2.074 as=4.147 pd=14.88 ps=29.76
.ends clk_driver
