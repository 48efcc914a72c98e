* dqs_driver: tapered DQS pad driver, non-inverting
.subckt dqs_driver in out vdd vss

* stage 1, 20 times the clk_driver input stage
XM1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74

* stage 2
XM3 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4 ad=3.77 as=5.655 pd=27.16 ps=40.74
XM4 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=57 l=0.15 nf=10 ad=8.265 as=9.918 pd=59.9 ps=71.88
C2 s2 vss 4f $ est. wire

* stage 3
XM5 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=12 ad=9.28 as=10.83 pd=67.48 ps=78.73
XM6 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7
C3 s3 vss 10f $ est. wire

* output stage
XM7 out s3 vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=190.4 ps=201 $ load-dependent delay under 50 ps at ss
XM8 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=72 ad=58 as=59.61 pd=420.9 ps=432.6
.ends dqs_driver
