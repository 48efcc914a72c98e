* dqs_driver: tapered DQS pad driver, non-inverting
.subckt dqs_driver in out vdd vss

* stage 1, 20 times the clk_driver input stage
XM1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74

* stage 2
XM3 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM4 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=53 l=0.15 nf=10 ad=7.685 as=9.222 pd=55.9 ps=67.08
C2 s2 vss 4f $ est. wire

* stage 3
XM5 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=10 ad=8.12 as=9.744 pd=58.9 ps=70.68
XM6 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=124 l=0.15 nf=24 ad=17.98 as=19.48 pd=131 ps=141.9
C3 s3 vss 10f $ est. wire

* output stage
XM7 out s3 vss vss sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1 $ load-dependent delay under 50 ps at ss
XM8 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=286 l=0.15 nf=52 ad=41.47 as=43.06 pd=301.1 ps=312.7
.ends dqs_driver
