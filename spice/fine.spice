* Fine line, three vernier chains of NAND2-pair stages: C has 4 stages, B 7, A 6, and every path passes 8 stages and 2 crossings
.include stage.spice

* Crossing into chain A: a NAND2 whose data pfet takes its gate from a shadow of the data input
* (r), so that the data node carries only the nfet's gate. s is the select.
.subckt crossing_a a r s y vdd vss kn=1 kp=1
XMN1 y a m vss sky130_fd_pr__nfet_01v8 w={0.84*kn} l=0.18 ad={0.2436*kn} as={0.0882*kn} pd={1.68*kn+0.58} ps={0.84*kn+0.21}
XMN2 m s vss vss sky130_fd_pr__nfet_01v8 w={0.84*kn} l=0.18 ad={0.0882*kn} as={0.2436*kn} pd={0.84*kn+0.21} ps={1.68*kn+0.58}
XMP1 y r vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*kp} l=0.18 ad={0.1827*kp} as={0.3654*kp} pd={1.26*kp+0.29} ps={2.52*kp+0.58}
XMP2 y s vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*kp} l=0.18 ad={0.1827*kp} as={0.3654*kp} pd={1.26*kp+0.29} ps={2.52*kp+0.58}
Cw y vss {1f*kn} $ est. wire
.ends crossing_a

.subckt fine in en swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6 out vdd vss

* The path runs c stages in C, crosses to B at swa position c, runs b more stages in B,
* crosses to A at swb position b + c and ends at A6. B stages carry 0.2 t_d of extra load
* and C stages 0.5 t_d, so a code adds (0.2 b + 0.5 c) t_d. Stages past the exit are
* gated through their spare input, so only the selected path toggles.

* input buffer
XI1 in vdd ib vdd vss nand2 k=1 $ unskewed: both crossings restore their edges at stage speed
XI2 ib en c0 vdd vss nand2 k=4.5 $ drives c0 like a C stage; en low holds c0 high and stops the cell

* chain C
XC1a c0 vdd cn1 vdd vss nand2 k=4.5 $ 4.5x coarse width, as wide as the power row allows
XC1b cn1 enc1 c1 vdd vss nand2 k=4.5
XC2a c1 vdd cn2 vdd vss nand2 k=4.5
XC2b cn2 enc2 c2 vdd vss nand2 k=4.5
XC3a c2 vdd cn3 vdd vss nand2 k=4.5
XC3b cn3 enc3 c3 vdd vss nand2 k=4.5
XC4a c3 vdd cn4 vdd vss nand2 k=4.5
XC4b cn4 enc4 c4 vdd vss nand2 k=4.5

* chain B
XB0a bh eb0 bn0 vdd vss nand2 k=4.5
XB0b bn0 enb0 b0 vdd vss nand2 k=4.5
XB1a b0 eb1 bn1 vdd vss nand2 k=4.5
XB1b bn1 enb1 b1 vdd vss nand2 k=4.5
XB2a b1 eb2 bn2 vdd vss nand2 k=4.5
XB2b bn2 enb2 b2 vdd vss nand2 k=4.5
XB3a b2 eb3 bn3 vdd vss nand2 k=4.5
XB3b bn3 enb3 b3 vdd vss nand2 k=4.5
XB4a b3 eb4 bn4 vdd vss nand2 k=4.5
XB4b bn4 enb4 b4 vdd vss nand2 k=4.5
XB5a b4 eb5 bn5 vdd vss nand2 k=4.5
XB5b bn5 enb5 b5 vdd vss nand2 k=4.5
XB6a b5 eb6 bn6 vdd vss nand2 k=4.5
XB6b bn6 enb6 b6 vdd vss nand2 k=4.5

* chain A
XA1a vdd ea1 an1 vdd vss nand2 k=4.5
XA1b an1 vdd a1 vdd vss nand2 k=4.5
XA2a a1 ea2 an2 vdd vss nand2 k=4.5
XA2b an2 vdd a2 vdd vss nand2 k=4.5
XA3a a2 ea3 an3 vdd vss nand2 k=4.5
XA3b an3 vdd a3 vdd vss nand2 k=4.5
XA4a a3 ea4 an4 vdd vss nand2 k=4.5
XA4b an4 vdd a4 vdd vss nand2 k=4.5
XA5a a4 ea5 an5 vdd vss nand2 k=4.5
XA5b an5 vdd a5 vdd vss nand2 k=4.5
XA6a a5 ea6 an6 vdd vss nand2 k=4.5
XA6b an6 vdd out vdd vss nand2 k=4.5

* crossings from C into B, stage width
* Their timed edge rises through the data pfet. The full NAND2 input sits on chain C's nodes,
* where it replaces part of the 0.5 t_d load.
XXB0 c0 swa0 eb0 vdd vss nand2 k=4.5
XXB1 c1 swa1 eb1 vdd vss nand2 k=4.5
XXB2 c2 swa2 eb2 vdd vss nand2 k=4.5
XXB3 c3 swa3 eb3 vdd vss nand2 k=4.5
XXB4 c4 swa4 eb4 vdd vss nand2 k=4.5
XXB5 vdd vss eb5 vdd vss nand2 k=4.5 $ idle crossing, holds eb5 high
XXB6 vdd vss eb6 vdd vss nand2 k=4.5 $ idle crossing, holds eb6 high

* crossings from B into A
* The timed edge (fb rising) falls through their nfet stack, at stage width for matching. The
* other edge rises through a stage-width pfet driven from dbn, the live gate on bn, which has
* b's timing and leads it. A pfet gate on b itself would load chain B with a gate load whose
* weight tilts with the corner.
XXA1 b1 dbn1 swb1 ea1 vdd vss crossing_a kn=4.5 kp=4.5
XXA2 b2 dbn2 swb2 ea2 vdd vss crossing_a kn=4.5 kp=4.5
XXA3 b3 dbn3 swb3 ea3 vdd vss crossing_a kn=4.5 kp=4.5
XXA4 b4 dbn4 swb4 ea4 vdd vss crossing_a kn=4.5 kp=4.5
XXA5 b5 dbn5 swb5 ea5 vdd vss crossing_a kn=4.5 kp=4.5
XXA6 b6 dbn6 swb6 ea6 vdd vss crossing_a kn=4.5 kp=4.5

* B0 sees a held-high stage output on its idle input, as B1 to B6 do.
* Tied straight to vdd it made the c = 0 codes 1.3 ps fast.
XBH vss vdd bh vdd vss nand2 k=4.5
XDBH bh vss dbh vdd vss nand2 k=4.5 $ crossing load

* Extra loads are NAND2 inputs and drain junctions. A gate load adds relatively more delay at
* ff and a junction load more at ss, and the mix of the two sets how dt1 and dt2 follow the
* coarse stage over corners. The b nodes carry the crossing's nfet gate and a junction, and the
* bn nodes the shadow gate XDBN and a junction. The loads are centred on the coarse step at the
* lock codes with both rails at one level, so they include the few millivolts that vdd_line
* drops for each toggling load: on an ideal rail the same chains give dt1 and dt2 about 14% and
* 7% smaller at tt.

* loads of chain C
XJC0 c0 vss vss vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.18 ad=1.844 as=1.844 pd=13.3 ps=13.3 $ junction against XDCN holds dt2 over corners
XJC1 c1 vss vss vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.18 ad=1.844 as=1.844 pd=13.3 ps=13.3 $ drain load
XJC2 c2 vss vss vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.18 ad=1.844 as=1.844 pd=13.3 ps=13.3 $ drain load
XJC3 c3 vss vss vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.18 ad=1.844 as=1.844 pd=13.3 ps=13.3 $ drain load
XJC4 c4 vss vss vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.18 ad=1.844 as=1.844 pd=13.3 ps=13.3 $ drain load
XDCN1 cn1 vss dcn1 vdd vss nand2 k=3.54 $ with XJC, dt2 = 0.5 of the coarse step
XJCN1 cn1 vss vss vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.18 ad=1.844 as=1.844 pd=13.3 ps=13.3 $ drain load
XDCN2 cn2 vss dcn2 vdd vss nand2 k=3.54
XJCN2 cn2 vss vss vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.18 ad=1.844 as=1.844 pd=13.3 ps=13.3 $ drain load
XDCN3 cn3 vss dcn3 vdd vss nand2 k=3.54
XJCN3 cn3 vss vss vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.18 ad=1.844 as=1.844 pd=13.3 ps=13.3 $ drain load
XDCN4 cn4 vss dcn4 vdd vss nand2 k=3.54
XJCN4 cn4 vss vss vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.18 ad=1.844 as=1.844 pd=13.3 ps=13.3 $ drain load

* loads of chain B
XDB0 b0 dbn0 vss db0 vdd vss crossing_a kn=4.5 kp=4.5 $ stands in for the missing crossing to A
XJB0 b0 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load, trims dt1
XDBN0 bn0 vdd dbn0 vdd vss nand2 k=1.98 $ shadow of b0; sets dt1 = 0.2 of the coarse step and leads b by 4 to 8 ps
XJBN0 bn0 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XJB1 b1 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XDBN1 bn1 vdd dbn1 vdd vss nand2 k=1.98
XJBN1 bn1 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XJB2 b2 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XDBN2 bn2 vdd dbn2 vdd vss nand2 k=1.98
XJBN2 bn2 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XJB3 b3 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XDBN3 bn3 vdd dbn3 vdd vss nand2 k=1.98
XJBN3 bn3 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XJB4 b4 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XDBN4 bn4 vdd dbn4 vdd vss nand2 k=1.98
XJBN4 bn4 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XJB5 b5 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XDBN5 bn5 vdd dbn5 vdd vss nand2 k=1.98
XJBN5 bn5 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XJB6 b6 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XDBN6 bn6 vdd dbn6 vdd vss nand2 k=1.98
XJBN6 bn6 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load
XJBH bh vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load

* Every stage node carries a drain load, so that the stage at this width keeps the coarse
* stage's t_d. The coarse stage's fixed drain perimeter does not scale with width. Without these
* loads the fine t_d was 98 ps against the coarse 105 ps at tt, and one coarse step came to
* 10.6 fine steps.
XJSc0 c0 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSc1 c1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSc2 c2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSc3 c3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSc4 c4 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJScn1 cn1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJScn2 cn2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJScn3 cn3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJScn4 cn4 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJScn5 cn5 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSb0 b0 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSb1 b1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSb2 b2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSb3 b3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSb4 b4 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSb5 b5 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSb6 b6 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSbn0 bn0 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSbn1 bn1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSbn2 bn2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSbn3 bn3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSbn4 bn4 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSbn5 bn5 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSbn6 bn6 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSbn7 bn7 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSa1 a1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSa2 a2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSa3 a3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSa4 a4 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSa5 a5 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSout out vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSan1 an1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSan2 an2 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSan3 an3 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSan4 an4 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSan5 an5 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XJSan6 an6 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* copies of the missing next stage after C4 and B6
XC5a c4 vdd cn5 vdd vss nand2 k=4.5
XC5b cn5 vss c5 vdd vss nand2 k=4.5
XDCN5 cn5 vss dcn5 vdd vss nand2 k=3.54
XJCN5 cn5 vss vss vss sky130_fd_pr__nfet_01v8 w=6.36 l=0.18 ad=1.844 as=1.844 pd=13.3 ps=13.3 $ drain load
XB7a b6 vdd bn7 vdd vss nand2 k=4.5
XB7b bn7 vss b7 vdd vss nand2 k=4.5
XDBN7 bn7 vdd dbn7 vdd vss nand2 k=1.98
XJBN7 bn7 vss vss vss sky130_fd_pr__nfet_01v8 w=1.071 l=0.18 ad=0.3106 as=0.3106 pd=2.722 ps=2.722 $ drain load

* enables, enc(k) = !swa(k-1) and enb(k) = !swb(k-1)
* Only the stage just past each exit is gated, and the stages beyond it then see a static input.
* A code change thus moves two enables, each from one select, and no enable of the new path
* falls on the way; an OR chain of the selects dropped enb1 for 0.73 ns on a change at ss, -40 C.
* Every enable comes from the same gate, so each gated stage sees the same spare input.
XEenc1 swa0 vdd enc1 vdd vss nand2 k=1
XEenc2 swa1 vdd enc2 vdd vss nand2 k=1
XEenc3 swa2 vdd enc3 vdd vss nand2 k=1
XEenc4 swa3 vdd enc4 vdd vss nand2 k=1
XEenb0 vss vdd enb0 vdd vss nand2 k=1 $ B0 and B1 are never past an exit
XEenb1 vss vdd enb1 vdd vss nand2 k=1
XEenb2 swb1 vdd enb2 vdd vss nand2 k=1
XEenb3 swb2 vdd enb3 vdd vss nand2 k=1
XEenb4 swb3 vdd enb4 vdd vss nand2 k=1
XEenb5 swb4 vdd enb5 vdd vss nand2 k=1
XEenb6 swb5 vdd enb6 vdd vss nand2 k=1

.ends fine
