* replica of the output and input paths
* The leaf cells come from the deck, which includes them first.

* Gate load standing in for inputs that a copy must see but need not switch.
.subckt gateload g vdd vss wn=1 wp=1 l=0.15
XMN vss g vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP vdd g vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gateload

* clk_driver's copy for the replica: its first two stages whole, the third and the output stage
* at half width into half the load, with the output's finger widths kept. Stage 3's other half
* hangs on s2 as a gate load, so in, s1 and s2 see the driver's own loads. A copy halved from
* the input ran 4 to 8 ps slow on its narrow nfets. Keep the copy in step with clk_driver: the
* replica's delay must follow the driver's.
.subckt clk_driver_half in out vdd vss
XM1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
XM2 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.55 l=0.15 ad=0.4495 as=0.4495 pd=3.68 ps=3.68
XM3 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XM4 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
C2 s2 vss 0.2f $ est. wire, as clk_driver
xs3_half s2 vdd vss gateload wn=1.6 wp=3.5 l=0.15 $ stage 3's other half
XM5 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ half of 3.2, widened: 1.6 ran 2 ps slow at ss
XM6 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98 $ half of 7, widened with the nfet
C3 s3 vss 0.25f $ est. wire, half of clk_driver's
XM7 out s3 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ one finger of the driver's two
XM8 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ two fingers of four
.ends clk_driver_half

* rxbuf's copy for the replica: its input stage at a quarter, as the receiver copy's load, and
* its output stage at an eighth with the quarter copy's finger widths, into an eighth of the
* ck net. The output stage's other eighth hangs on mid as a gate load.
.subckt rxbuf_eighth in out vdd vss
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=2.645 ps=2.645
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.145 ps=6.29
C1 mid vss 0.25f $ est. wire, as the quarter copy
xout_half mid vdd vss gateload wn=2.5 wp=6 l=0.15 $ output stage's other eighth
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.544 pd=2.645 ps=3.97 $ two fingers of 1.25, as the quarter copy's
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.0875 pd=6.29 ps=7.8625 $ four fingers of 1.5
.ends rxbuf_eighth

* The clk_driver copy also sets the edge that the receiver copy sees, so it stands in for the
* controller's source edge; its output node plays the part of ref_in.
* Every copy is scaled with its load: the clk_driver copy is half size into half of clk_wr's
* 100 fF, the receiver and rxbuf copies quarter size with quarter loads, each with the edges
* and delay of the full block for a fraction of its power.
.subckt replica in out vdd vss
xdrv in pad vdd vss clk_driver_half
xcload pad vss sky130_fd_pr__cap_mim_m3_1 w=4.75 l=4.75 $ 48 fF: half of clk_wr less half the receiver copy's input
xrx pad rxo vdd vss rx k=0.25
xbuf rxo out vdd vss rxbuf_eighth

* an eighth of rxbuf's loads, less half the detector input on out, which stands in for the two
* detector clocks
xcoarse_in out vdd vss gateload wn=2.0 wp=6.67 l=0.18 $ 26 entries and the dummy's buffer
xdiv_in out vdd vss gateload wn=0.42 wp=0.42 l=0.15
cwire out vss 3.75f $ est. wire, an eighth of the clock spine
.ends replica
