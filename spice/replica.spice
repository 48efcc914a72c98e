* replica of the output and input paths
* The leaf cells come from the deck, which includes them first.

* Gate load standing in for inputs that a copy must see but need not switch.
.subckt gateload g vdd vss wn=1 wp=1 l=0.15
XMN vss g vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMP vdd g vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends gateload

* The clk_driver copy into 100 fF also sets the edge that the receiver copy sees, so it stands in
* for the controller's source edge; its output node plays the part of ref_in.
* The receiver and rxbuf copies are quarter size with quarter loads: the same delay for a
* quarter of the power.
.subckt replica in out vdd vss
xdrv in pad vdd vss clk_driver
xcload pad vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrx pad rxo vdd vss rx k=0.25
xbuf rxo out vdd vss rxbuf k=0.25

* quarter of rxbuf's loads; the detector input on out stands in for the two detector clocks
xcoarse_in out vdd vss gateload wn={0.25*27*0.84} wp={0.25*(26*2.52+1.26)} l=0.18 $ 26 entries and the dummy's buffer
xdiv_in out vdd vss gateload wn=0.42 wp=0.42 l=0.15
cwire out vss 7.5f $ est. wire, a quarter of the clock spine
.ends replica
