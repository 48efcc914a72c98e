* NAND2 and the NAND2-pair delay stage shared by the coarse and fine lines
* k scales every width and the wire estimate together, so a stage at any k has the same t_d.

.subckt nand2 a b y vdd vss k=1
XMN1 y a m vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.18 ad={0.2436*k} as={0.0882*k} pd={1.68*k+0.58} ps={0.84*k+0.21} $ stack of two, 2x pfet strength for balanced edges
XMN2 m b vss vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.18 ad={0.0882*k} as={0.2436*k} pd={0.84*k+0.21} ps={1.68*k+0.58} $ same as the upper device
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*k} l=0.18 ad={0.1827*k} as={0.3654*k} pd={1.26*k+0.29} ps={2.52*k+0.58} $ single pull-up, matches the stack
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*k} l=0.18 ad={0.1827*k} as={0.3654*k} pd={1.26*k+0.29} ps={2.52*k+0.58} $ shares the drain with XMP1
Cw y vss {1f*k} $ est. wire, grows with the cell width
.ends nand2

.subckt stage a b y vdd vss k=1
X1 a b n vdd vss nand2 k={k}
X2 n vdd y vdd vss nand2 k={k} $ spare input high, acts as the inverter
.ends stage
