* NAND2 and the NAND2-pair delay stage shared by the coarse and fine lines
* k scales the widths and the wire estimate together. Use k >= 0.5 (0.42 um nfet). kp scales
* the pfets alone.

.subckt nand2 a b y vdd vss k=1 kp=1
XMN1 y a m vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.18 ad={0.2436*k} as={0.0882*k} pd={1.68*k+0.58} ps={0.84*k+0.21} $ l 0.18 sets t_d near 105 ps and eases matching
XMN2 m b vss vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.18 ad={0.0882*k} as={0.2436*k} pd={0.84*k+0.21} ps={1.68*k+0.58} $ stack of two, falls as fast as the pfet rises
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*k*kp} l=0.18 ad={0.1827*k*kp} as={0.3654*k*kp} pd={1.26*k*kp+0.29} ps={2.52*k*kp+0.58} $ 1.5x the stacked nfet
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*k*kp} l=0.18 ad={0.1827*k*kp} as={0.3654*k*kp} pd={1.26*k*kp+0.29} ps={2.52*k*kp+0.58} $ shares the drain with XMP1
Cw y vss {1f*k} $ est. wire
.ends nand2

* The second NAND has its spare input high and inverts, so each edge crosses one stack
* and one single pull-up per stage and the duty cycle holds along a line.
.subckt stage a b y vdd vss k=1
X1 a b n vdd vss nand2 k={k}
X2 n vdd y vdd vss nand2 k={k}
.ends stage
