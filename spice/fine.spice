* Fine line, three vernier chains of NAND2-pair stages: C has 4 stages, B 7, A 6, and every path passes 8 stages and 2 crossings
.include stage.spice

.subckt fine in swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6 out vdd vss kf=4

* The path runs c stages in C, crosses to B at swa position c, runs b more stages in B,
* crosses to A at swb position b + c and ends at A6. B stages carry 0.2 t_d of extra load
* and C stages 0.5 t_d, so a code adds (0.2 b + 0.5 c) t_d. Stages past the exit are
* gated through their spare input, so only the selected path toggles. kf is the stage
* width against the coarse line, and every load below scales with it.

* input buffer
XI1 in vdd ib vdd vss nand2 k=1 $ light load on the coarse line
XI2 ib eni c0 vdd vss nand2 k={kf} $ drives c0 like a C stage

* chain C
XC1a c0 vdd cn1 vdd vss nand2 k={kf}
XC1b cn1 enc1 c1 vdd vss nand2 k={kf}
XC2a c1 vdd cn2 vdd vss nand2 k={kf}
XC2b cn2 enc2 c2 vdd vss nand2 k={kf}
XC3a c2 vdd cn3 vdd vss nand2 k={kf}
XC3b cn3 enc3 c3 vdd vss nand2 k={kf}
XC4a c3 vdd cn4 vdd vss nand2 k={kf}
XC4b cn4 enc4 c4 vdd vss nand2 k={kf}

* chain B
XB0a bh eb0 bn0 vdd vss nand2 k={kf}
XB0b bn0 enb0 b0 vdd vss nand2 k={kf}
XB1a b0 eb1 bn1 vdd vss nand2 k={kf}
XB1b bn1 enb1 b1 vdd vss nand2 k={kf}
XB2a b1 eb2 bn2 vdd vss nand2 k={kf}
XB2b bn2 enb2 b2 vdd vss nand2 k={kf}
XB3a b2 eb3 bn3 vdd vss nand2 k={kf}
XB3b bn3 enb3 b3 vdd vss nand2 k={kf}
XB4a b3 eb4 bn4 vdd vss nand2 k={kf}
XB4b bn4 enb4 b4 vdd vss nand2 k={kf}
XB5a b4 eb5 bn5 vdd vss nand2 k={kf}
XB5b bn5 enb5 b5 vdd vss nand2 k={kf}
XB6a b5 eb6 bn6 vdd vss nand2 k={kf}
XB6b bn6 enb6 b6 vdd vss nand2 k={kf}

* chain A
XA1a vdd ea1 an1 vdd vss nand2 k={kf}
XA1b an1 vdd a1 vdd vss nand2 k={kf}
XA2a a1 ea2 an2 vdd vss nand2 k={kf}
XA2b an2 vdd a2 vdd vss nand2 k={kf}
XA3a a2 ea3 an3 vdd vss nand2 k={kf}
XA3b an3 vdd a3 vdd vss nand2 k={kf}
XA4a a3 ea4 an4 vdd vss nand2 k={kf}
XA4b an4 vdd a4 vdd vss nand2 k={kf}
XA5a a4 ea5 an5 vdd vss nand2 k={kf}
XA5b an5 vdd a5 vdd vss nand2 k={kf}
XA6a a5 ea6 an6 vdd vss nand2 k={kf}
XA6b an6 vdd out vdd vss nand2 k={kf}

* crossings, full stage width for matching
XXB0 c0 swa0 eb0 vdd vss nand2 k={kf}
XXB1 c1 swa1 eb1 vdd vss nand2 k={kf}
XXB2 c2 swa2 eb2 vdd vss nand2 k={kf}
XXB3 c3 swa3 eb3 vdd vss nand2 k={kf}
XXB4 c4 swa4 eb4 vdd vss nand2 k={kf}
XXB5 vdd vss eb5 vdd vss nand2 k={kf} $ idle, holds eb5 high
XXB6 vdd vss eb6 vdd vss nand2 k={kf} $ idle, holds eb6 high
XXA1 b1 swb1 ea1 vdd vss nand2 k={kf}
XXA2 b2 swb2 ea2 vdd vss nand2 k={kf}
XXA3 b3 swb3 ea3 vdd vss nand2 k={kf}
XXA4 b4 swb4 ea4 vdd vss nand2 k={kf}
XXA5 b5 swb5 ea5 vdd vss nand2 k={kf}
XXA6 b6 swb6 ea6 vdd vss nand2 k={kf}

* B0 sees a held-high stage output on its idle input, as B1 to B6 do.
* Tied straight to vdd it made the c = 0 codes 1.3 ps fast.
XBH vss vdd bh vdd vss nand2 k={kf}
XDBH bh vss dbh vdd vss nand2 k={kf}

* Every stage node carries one crossing input, real or idle, on both its nodes. A load on
* one node only made the rising and falling stage delays part at ss and ff, and chain B
* carries the opposite edge to A and C.
XSan1 an1 vss san1 vdd vss nand2 k={kf}
XSan2 an2 vss san2 vdd vss nand2 k={kf}
XSan3 an3 vss san3 vdd vss nand2 k={kf}
XSan4 an4 vss san4 vdd vss nand2 k={kf}
XSan5 an5 vss san5 vdd vss nand2 k={kf}
XSan6 an6 vss san6 vdd vss nand2 k={kf}
XSa1 a1 vss sa1 vdd vss nand2 k={kf}
XSa2 a2 vss sa2 vdd vss nand2 k={kf}
XSa3 a3 vss sa3 vdd vss nand2 k={kf}
XSa4 a4 vss sa4 vdd vss nand2 k={kf}
XSa5 a5 vss sa5 vdd vss nand2 k={kf}
XSbn0 bn0 vss sbn0 vdd vss nand2 k={kf}
XSbn1 bn1 vss sbn1 vdd vss nand2 k={kf}
XSbn2 bn2 vss sbn2 vdd vss nand2 k={kf}
XSbn3 bn3 vss sbn3 vdd vss nand2 k={kf}
XSbn4 bn4 vss sbn4 vdd vss nand2 k={kf}
XSbn5 bn5 vss sbn5 vdd vss nand2 k={kf}
XSbn6 bn6 vss sbn6 vdd vss nand2 k={kf}
XSbn7 bn7 vss sbn7 vdd vss nand2 k={kf}
XScn1 cn1 vss scn1 vdd vss nand2 k={kf}
XScn2 cn2 vss scn2 vdd vss nand2 k={kf}
XScn3 cn3 vss scn3 vdd vss nand2 k={kf}
XScn4 cn4 vss scn4 vdd vss nand2 k={kf}
XScn5 cn5 vss scn5 vdd vss nand2 k={kf}
XSb0 b0 vss sb0 vdd vss nand2 k={kf} $ for the missing crossing to A

* Extra loads are idle NAND2 inputs and drain junctions, about 4 to 1 in delay. A gate load
* adds relatively more delay at ff and a junction load more at ss, so the mix holds
* dt1 and dt2 at 0.2 and 0.5 t_d across corners.

* loads of chain C
XDC0 c0 vss dc0 vdd vss nand2 k={1.48*kf}
XJC0 c0 vss vss vss sky130_fd_pr__nfet_01v8 w={1.2*kf} l=0.18 ad={0.29*1.2*kf} as={0.29*1.2*kf} pd={2*1.2*kf+0.58} ps={2*1.2*kf+0.58} $ drain load
XDC1 c1 vss dc1 vdd vss nand2 k={1.48*kf}
XJC1 c1 vss vss vss sky130_fd_pr__nfet_01v8 w={1.2*kf} l=0.18 ad={0.29*1.2*kf} as={0.29*1.2*kf} pd={2*1.2*kf+0.58} ps={2*1.2*kf+0.58} $ drain load
XDC2 c2 vss dc2 vdd vss nand2 k={1.48*kf}
XJC2 c2 vss vss vss sky130_fd_pr__nfet_01v8 w={1.2*kf} l=0.18 ad={0.29*1.2*kf} as={0.29*1.2*kf} pd={2*1.2*kf+0.58} ps={2*1.2*kf+0.58} $ drain load
XDC3 c3 vss dc3 vdd vss nand2 k={1.48*kf}
XJC3 c3 vss vss vss sky130_fd_pr__nfet_01v8 w={1.2*kf} l=0.18 ad={0.29*1.2*kf} as={0.29*1.2*kf} pd={2*1.2*kf+0.58} ps={2*1.2*kf+0.58} $ drain load
XDC4 c4 vss dc4 vdd vss nand2 k={1.48*kf}
XJC4 c4 vss vss vss sky130_fd_pr__nfet_01v8 w={1.2*kf} l=0.18 ad={0.29*1.2*kf} as={0.29*1.2*kf} pd={2*1.2*kf+0.58} ps={2*1.2*kf+0.58} $ drain load
XDCN1 cn1 vss dcn1 vdd vss nand2 k={1.48*kf}
XJCN1 cn1 vss vss vss sky130_fd_pr__nfet_01v8 w={1.2*kf} l=0.18 ad={0.29*1.2*kf} as={0.29*1.2*kf} pd={2*1.2*kf+0.58} ps={2*1.2*kf+0.58} $ drain load
XDCN2 cn2 vss dcn2 vdd vss nand2 k={1.48*kf}
XJCN2 cn2 vss vss vss sky130_fd_pr__nfet_01v8 w={1.2*kf} l=0.18 ad={0.29*1.2*kf} as={0.29*1.2*kf} pd={2*1.2*kf+0.58} ps={2*1.2*kf+0.58} $ drain load
XDCN3 cn3 vss dcn3 vdd vss nand2 k={1.48*kf}
XJCN3 cn3 vss vss vss sky130_fd_pr__nfet_01v8 w={1.2*kf} l=0.18 ad={0.29*1.2*kf} as={0.29*1.2*kf} pd={2*1.2*kf+0.58} ps={2*1.2*kf+0.58} $ drain load
XDCN4 cn4 vss dcn4 vdd vss nand2 k={1.48*kf}
XJCN4 cn4 vss vss vss sky130_fd_pr__nfet_01v8 w={1.2*kf} l=0.18 ad={0.29*1.2*kf} as={0.29*1.2*kf} pd={2*1.2*kf+0.58} ps={2*1.2*kf+0.58} $ drain load
XDCN5 cn5 vss dcn5 vdd vss nand2 k={1.48*kf}
XJCN5 cn5 vss vss vss sky130_fd_pr__nfet_01v8 w={1.2*kf} l=0.18 ad={0.29*1.2*kf} as={0.29*1.2*kf} pd={2*1.2*kf+0.58} ps={2*1.2*kf+0.58} $ drain load

* loads of chain B
XDB0 b0 vss db0 vdd vss nand2 k={0.6*kf}
XJB0 b0 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDB1 b1 vss db1 vdd vss nand2 k={0.6*kf}
XJB1 b1 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDB2 b2 vss db2 vdd vss nand2 k={0.6*kf}
XJB2 b2 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDB3 b3 vss db3 vdd vss nand2 k={0.6*kf}
XJB3 b3 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDB4 b4 vss db4 vdd vss nand2 k={0.6*kf}
XJB4 b4 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDB5 b5 vss db5 vdd vss nand2 k={0.6*kf}
XJB5 b5 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDB6 b6 vss db6 vdd vss nand2 k={0.6*kf}
XJB6 b6 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDBN0 bn0 vss dbn0 vdd vss nand2 k={0.6*kf}
XJBN0 bn0 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDBN1 bn1 vss dbn1 vdd vss nand2 k={0.6*kf}
XJBN1 bn1 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDBN2 bn2 vss dbn2 vdd vss nand2 k={0.6*kf}
XJBN2 bn2 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDBN3 bn3 vss dbn3 vdd vss nand2 k={0.6*kf}
XJBN3 bn3 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDBN4 bn4 vss dbn4 vdd vss nand2 k={0.6*kf}
XJBN4 bn4 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDBN5 bn5 vss dbn5 vdd vss nand2 k={0.6*kf}
XJBN5 bn5 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDBN6 bn6 vss dbn6 vdd vss nand2 k={0.6*kf}
XJBN6 bn6 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XDBN7 bn7 vss dbn7 vdd vss nand2 k={0.6*kf}
XJBN7 bn7 vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load
XJBH bh vss vss vss sky130_fd_pr__nfet_01v8 w={0.42*kf} l=0.18 ad={0.29*0.42*kf} as={0.29*0.42*kf} pd={2*0.42*kf+0.58} ps={2*0.42*kf+0.58} $ drain load

* copies of the first half of the missing stage after C4 and after B6
XC5a c4 vdd cn5 vdd vss nand2 k={kf}
XC5b cn5 vss c5 vdd vss nand2 k={kf}
XB7a b6 vdd bn7 vdd vss nand2 k={kf}
XB7b bn7 vss b7 vdd vss nand2 k={kf}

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
XEeni vss vdd eni vdd vss nand2 k=1

.ends fine
