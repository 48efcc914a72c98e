* div8: self-starting TSPC Johnson divide-by-8

* TSPC flop, rising edge, q = d
.subckt div8_tspc clk d q qb vdd vss wo=1
XM1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 1 pull-up stack
XM2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 a d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
XM5 b a x2 vss sky130_fd_pr__nfet_01v8 w={1.5*wo} l=0.15 ad={0.29*1.5*wo} as={0.29*1.5*wo} pd={2*1.5*wo+0.58} ps={2*1.5*wo+0.58} $ strong so b falls before qb can dip
XM6 x2 clk vss vss sky130_fd_pr__nfet_01v8 w={1.5*wo} l=0.15 ad={0.29*1.5*wo} as={0.29*1.5*wo} pd={2*1.5*wo+0.58} ps={2*1.5*wo+0.58}
XM7 qb b vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*wo} l=0.15 ad={0.29*1.5*wo} as={0.29*1.5*wo} pd={2*1.5*wo+0.58} ps={2*1.5*wo+0.58}
XM8 qb b x3 vss sky130_fd_pr__nfet_01v8 w={1.0*wo} l=0.15 ad={0.29*1.0*wo} as={0.29*1.0*wo} pd={2*1.0*wo+0.58} ps={2*1.0*wo+0.58}
XM9 x3 clk vss vss sky130_fd_pr__nfet_01v8 w={1.0*wo} l=0.15 ad={0.29*1.0*wo} as={0.29*1.0*wo} pd={2*1.0*wo+0.58} ps={2*1.0*wo+0.58}
XM10 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ low trip point hides the qb dip
XM11 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends div8_tspc

.subckt div8 clk clk_logic clk_capture vdd vss

* Johnson ring
X0 clk d0 q0 qb0 vdd vss div8_tspc wo=3 $ wide last stages for the clk_logic edge
X1 clk q0 q1 qb1 vdd vss div8_tspc
X2 clk q1 q2 qb2 vdd vss div8_tspc
X3 clk q2 q3 qb3 vdd vss div8_tspc

* d0 = !q3 & (q1 | !q2)
* The plain ring has a second cycle of illegal states; this term folds every one of them into
* the legal cycle within five clocks and leaves the legal cycle unchanged.
XM20 d0 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM21 d0 qb1 x20 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM22 x20 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XM23 x21 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM24 d0 qb1 x21 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM25 d0 q2 x21 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* clk_logic, high for states 0 to 3
XM30 clk_logic qb0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF logic clock tree
XM31 clk_logic qb0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
C30 clk_logic vss 2f $ est. wire

* clk_capture = !clk & !q2 & q3, the clk low half after edge 6
XM40 cap_sel clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM41 cap_sel q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM42 cap_sel qb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM43 x40 qb3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack
XM44 x41 q2 x40 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM45 cap_sel clk x41 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clk nearest the output for a fast edge
XM46 cap_n cap_sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM47 cap_n cap_sel vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM48 clk_capture cap_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two bbpd capture clocks
XM49 clk_capture cap_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
C40 clk_capture vss 2f $ est. wire
.ends div8
