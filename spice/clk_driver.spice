* clk_driver: dqs_driver at 1/20 width, non-inverting
.subckt clk_driver in out vdd vss

* stage 1
XM1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ wider than 1/20: at 0.7 this narrow nfet fell 8 to 15 ps behind the DQS driver
XM2 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68

* stage 2
XM3 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM4 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
C2 s2 vss 0.2f $ est. wire, 1/20 of dqs_driver

* stage 3
XM5 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
XM6 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
C3 s3 vss 0.5f $ est. wire, 1/20 of dqs_driver

* output stage
XM7 out s3 vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16
XM8 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
.ends clk_driver
