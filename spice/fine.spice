* Fine line, three vernier chains of NAND2-pair stages: C has 4 stages, B 7, A 6, and every path passes 8 stages and 2 crossings
.include stage.spice

.subckt fine in en swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6 out vdd vss

* The path runs c stages in C, crosses to B at swa position c, runs b more stages in B,
* crosses to A at swb position b + c and ends at A6. B stages carry 0.2 t_d of extra load
* and C stages 0.5 t_d, so a code adds (0.2 b + 0.5 c) t_d. Stages past the exit are
* gated through their spare input, so only the selected path toggles.

* input buffer
XI1 in vdd ib vdd vss nand2 k=1 $ light load on the coarse line
XI2 ib en c0 vdd vss nand2 k=2 $ drives c0 like a C stage; en low holds c0 high and stops the cell

* chain C
XC1a c0 vdd cn1 vdd vss nand2 k=2
XC1b cn1 enc1 c1 vdd vss nand2 k=2
XC2a c1 vdd cn2 vdd vss nand2 k=2
XC2b cn2 enc2 c2 vdd vss nand2 k=2
XC3a c2 vdd cn3 vdd vss nand2 k=2
XC3b cn3 enc3 c3 vdd vss nand2 k=2
XC4a c3 vdd cn4 vdd vss nand2 k=2
XC4b cn4 enc4 c4 vdd vss nand2 k=2

* chain B
XB0a bh eb0 bn0 vdd vss nand2 k=2
XB0b bn0 enb0 b0 vdd vss nand2 k=2
XB1a b0 eb1 bn1 vdd vss nand2 k=2
XB1b bn1 enb1 b1 vdd vss nand2 k=2
XB2a b1 eb2 bn2 vdd vss nand2 k=2
XB2b bn2 enb2 b2 vdd vss nand2 k=2
XB3a b2 eb3 bn3 vdd vss nand2 k=2
XB3b bn3 enb3 b3 vdd vss nand2 k=2
XB4a b3 eb4 bn4 vdd vss nand2 k=2
XB4b bn4 enb4 b4 vdd vss nand2 k=2
XB5a b4 eb5 bn5 vdd vss nand2 k=2
XB5b bn5 enb5 b5 vdd vss nand2 k=2
XB6a b5 eb6 bn6 vdd vss nand2 k=2
XB6b bn6 enb6 b6 vdd vss nand2 k=2

* chain A
XA1a vdd ea1 an1 vdd vss nand2 k=2
XA1b an1 vdd a1 vdd vss nand2 k=2
XA2a a1 ea2 an2 vdd vss nand2 k=2
XA2b an2 vdd a2 vdd vss nand2 k=2
XA3a a2 ea3 an3 vdd vss nand2 k=2
XA3b an3 vdd a3 vdd vss nand2 k=2
XA4a a3 ea4 an4 vdd vss nand2 k=2
XA4b an4 vdd a4 vdd vss nand2 k=2
XA5a a4 ea5 an5 vdd vss nand2 k=2
XA5b an5 vdd a5 vdd vss nand2 k=2
XA6a a5 ea6 an6 vdd vss nand2 k=2
XA6b an6 vdd out vdd vss nand2 k=2

* crossings
XXB0 c0 swa0 eb0 vdd vss nand2 k=0.8
XXB1 c1 swa1 eb1 vdd vss nand2 k=0.8
XXB2 c2 swa2 eb2 vdd vss nand2 k=0.8
XXB3 c3 swa3 eb3 vdd vss nand2 k=0.8
XXB4 c4 swa4 eb4 vdd vss nand2 k=0.8
XXB5 vdd vss eb5 vdd vss nand2 k=0.8 $ idle crossing, holds eb5 high
XXB6 vdd vss eb6 vdd vss nand2 k=0.8 $ idle crossing, holds eb6 high
XXA1 b1 swb1 ea1 vdd vss nand2 k=0.8
XXA2 b2 swb2 ea2 vdd vss nand2 k=0.8
XXA3 b3 swb3 ea3 vdd vss nand2 k=0.8
XXA4 b4 swb4 ea4 vdd vss nand2 k=0.8
XXA5 b5 swb5 ea5 vdd vss nand2 k=0.8
XXA6 b6 swb6 ea6 vdd vss nand2 k=0.8

* B0 sees a held-high stage output on its idle input, as B1 to B6 do.
* Tied straight to vdd it made the c = 0 codes 1.3 ps fast.
XBH vss vdd bh vdd vss nand2 k=2
XDBH bh vss dbh vdd vss nand2 k=0.8 $ crossing load

* Extra loads are idle NAND2 inputs and drain junctions, about 3 to 1 in delay. A gate load
* adds relatively more delay at ff and a junction load more at ss, so the mix holds
* dt1 and dt2 at 0.2 and 0.5 t_d across corners.

* loads of chain C
XDC0 c0 vss dc0 vdd vss nand2 k=1.2
XJC0 c0 vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drain load
XDC1 c1 vss dc1 vdd vss nand2 k=1.2
XJC1 c1 vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drain load
XDC2 c2 vss dc2 vdd vss nand2 k=1.2
XJC2 c2 vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drain load
XDC3 c3 vss dc3 vdd vss nand2 k=1.2
XJC3 c3 vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drain load
XDC4 c4 vss dc4 vdd vss nand2 k=1.2
XJC4 c4 vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drain load
XDCN1 cn1 vss dcn1 vdd vss nand2 k=2.09
XJCN1 cn1 vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drain load
XDCN2 cn2 vss dcn2 vdd vss nand2 k=2.09
XJCN2 cn2 vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drain load
XDCN3 cn3 vss dcn3 vdd vss nand2 k=2.09
XJCN3 cn3 vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drain load
XDCN4 cn4 vss dcn4 vdd vss nand2 k=2.09
XJCN4 cn4 vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drain load

* loads of chain B
XDB0 b0 vss db0 vdd vss nand2 k=0.8 $ stands in for the missing crossing to A
XJB0 b0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XDBN0 bn0 vss dbn0 vdd vss nand2 k=1.11
XJBN0 bn0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XJB1 b1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XDBN1 bn1 vss dbn1 vdd vss nand2 k=1.11
XJBN1 bn1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XJB2 b2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XDBN2 bn2 vss dbn2 vdd vss nand2 k=1.11
XJBN2 bn2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XJB3 b3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XDBN3 bn3 vss dbn3 vdd vss nand2 k=1.11
XJBN3 bn3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XJB4 b4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XDBN4 bn4 vss dbn4 vdd vss nand2 k=1.11
XJBN4 bn4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XJB5 b5 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XDBN5 bn5 vss dbn5 vdd vss nand2 k=1.11
XJBN5 bn5 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XJB6 b6 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XDBN6 bn6 vss dbn6 vdd vss nand2 k=1.11
XJBN6 bn6 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load
XJBH bh vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load

* copies of the missing next stage after C4 and B6
XC5a c4 vdd cn5 vdd vss nand2 k=2
XC5b cn5 vss c5 vdd vss nand2 k=2
XDCN5 cn5 vss dcn5 vdd vss nand2 k=2.09
XJCN5 cn5 vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ drain load
XB7a b6 vdd bn7 vdd vss nand2 k=2
XB7b bn7 vss b7 vdd vss nand2 k=2
XDBN7 bn7 vss dbn7 vdd vss nand2 k=1.11
XJBN7 bn7 vss vss vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.18 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ drain load

* enables, enc(k) = swa(k) | ... | swa4 and enb(k) = swb(k) | ... | swb6
* Every enable comes from the same final gate, so each gated stage sees the same spare input.
XNswa1 swa1 vdd nswa1 vdd vss nand2 k=0.5
XNswa2 swa2 vdd nswa2 vdd vss nand2 k=0.5
XNswa3 swa3 vdd nswa3 vdd vss nand2 k=0.5
XNswa4 swa4 vdd nswa4 vdd vss nand2 k=0.5
XOenc3 nswa3 nswa4 oenc3 vdd vss nand2 k=0.5
XNenc3 oenc3 vdd nenc3 vdd vss nand2 k=0.5
XOenc2 nswa2 nenc3 oenc2 vdd vss nand2 k=0.5
XNenc2 oenc2 vdd nenc2 vdd vss nand2 k=0.5
XOenc1 nswa1 nenc2 oenc1 vdd vss nand2 k=0.5
XNenc1 oenc1 vdd nenc1 vdd vss nand2 k=0.5
XEenc1 nenc1 vdd enc1 vdd vss nand2 k=1
XEenc2 nenc2 vdd enc2 vdd vss nand2 k=1
XEenc3 nenc3 vdd enc3 vdd vss nand2 k=1
XEenc4 nswa4 vdd enc4 vdd vss nand2 k=1
XNswb1 swb1 vdd nswb1 vdd vss nand2 k=0.5
XNswb2 swb2 vdd nswb2 vdd vss nand2 k=0.5
XNswb3 swb3 vdd nswb3 vdd vss nand2 k=0.5
XNswb4 swb4 vdd nswb4 vdd vss nand2 k=0.5
XNswb5 swb5 vdd nswb5 vdd vss nand2 k=0.5
XNswb6 swb6 vdd nswb6 vdd vss nand2 k=0.5
XOenb5 nswb5 nswb6 oenb5 vdd vss nand2 k=0.5
XNenb5 oenb5 vdd nenb5 vdd vss nand2 k=0.5
XOenb4 nswb4 nenb5 oenb4 vdd vss nand2 k=0.5
XNenb4 oenb4 vdd nenb4 vdd vss nand2 k=0.5
XOenb3 nswb3 nenb4 oenb3 vdd vss nand2 k=0.5
XNenb3 oenb3 vdd nenb3 vdd vss nand2 k=0.5
XOenb2 nswb2 nenb3 oenb2 vdd vss nand2 k=0.5
XNenb2 oenb2 vdd nenb2 vdd vss nand2 k=0.5
XOenb1 nswb1 nenb2 oenb1 vdd vss nand2 k=0.5
XNenb1 oenb1 vdd nenb1 vdd vss nand2 k=0.5
XEenb1 nenb1 vdd enb1 vdd vss nand2 k=1
XEenb2 nenb2 vdd enb2 vdd vss nand2 k=1
XEenb3 nenb3 vdd enb3 vdd vss nand2 k=1
XEenb4 nenb4 vdd enb4 vdd vss nand2 k=1
XEenb5 nenb5 vdd enb5 vdd vss nand2 k=1
XEenb6 nswb6 vdd enb6 vdd vss nand2 k=1
XEenb0 vss vdd enb0 vdd vss nand2 k=1

.ends fine
