* Fine line: vernier of chains C (4 stages), B (7) and A (6); every path passes 8 stages and 2 crossings
.include stage.spice

.subckt fine in swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6 out vdd vss

* input buffer
XI1 in vdd ib vdd vss nand2 k=1
XI2 ib vdd c0 vdd vss nand2 k=4

* chain C
XC1a c0 vdd cn1 vdd vss nand2 k=4
XC1b cn1 enc1 c1 vdd vss nand2 k=4
XC2a c1 vdd cn2 vdd vss nand2 k=4
XC2b cn2 enc2 c2 vdd vss nand2 k=4
XC3a c2 vdd cn3 vdd vss nand2 k=4
XC3b cn3 enc3 c3 vdd vss nand2 k=4
XC4a c3 vdd cn4 vdd vss nand2 k=4
XC4b cn4 swa4 c4 vdd vss nand2 k=4

* chain B
XB0a vdd eb0 bn0 vdd vss nand2 k=4
XB0b bn0 vdd b0 vdd vss nand2 k=4
XB1a b0 eb1 bn1 vdd vss nand2 k=4
XB1b bn1 enb1 b1 vdd vss nand2 k=4
XB2a b1 eb2 bn2 vdd vss nand2 k=4
XB2b bn2 enb2 b2 vdd vss nand2 k=4
XB3a b2 eb3 bn3 vdd vss nand2 k=4
XB3b bn3 enb3 b3 vdd vss nand2 k=4
XB4a b3 eb4 bn4 vdd vss nand2 k=4
XB4b bn4 enb4 b4 vdd vss nand2 k=4
XB5a b4 vdd bn5 vdd vss nand2 k=4
XB5b bn5 enb5 b5 vdd vss nand2 k=4
XB6a b5 vdd bn6 vdd vss nand2 k=4
XB6b bn6 swb6 b6 vdd vss nand2 k=4

* chain A
XA1a vdd ea1 an1 vdd vss nand2 k=4
XA1b an1 vdd a1 vdd vss nand2 k=4
XA2a a1 ea2 an2 vdd vss nand2 k=4
XA2b an2 vdd a2 vdd vss nand2 k=4
XA3a a2 ea3 an3 vdd vss nand2 k=4
XA3b an3 vdd a3 vdd vss nand2 k=4
XA4a a3 ea4 an4 vdd vss nand2 k=4
XA4b an4 vdd a4 vdd vss nand2 k=4
XA5a a4 ea5 an5 vdd vss nand2 k=4
XA5b an5 vdd a5 vdd vss nand2 k=4
XA6a a5 ea6 an6 vdd vss nand2 k=4
XA6b an6 vdd out vdd vss nand2 k=4

* crossings
XXB0 c0 swa0 eb0 vdd vss nand2 k=2
XXB1 c1 swa1 eb1 vdd vss nand2 k=2
XXB2 c2 swa2 eb2 vdd vss nand2 k=2
XXB3 c3 swa3 eb3 vdd vss nand2 k=2
XXB4 c4 swa4 eb4 vdd vss nand2 k=2
XXA1 b1 swb1 ea1 vdd vss nand2 k=2
XXA2 b2 swb2 ea2 vdd vss nand2 k=2
XXA3 b3 swb3 ea3 vdd vss nand2 k=2
XXA4 b4 swb4 ea4 vdd vss nand2 k=2
XXA5 b5 swb5 ea5 vdd vss nand2 k=2
XXA6 b6 swb6 ea6 vdd vss nand2 k=2

* loads
XDCY0 c0 vss dcy0 vdd vss nand2 k=4
XDCY1 c1 vss dcy1 vdd vss nand2 k=4
XDCY2 c2 vss dcy2 vdd vss nand2 k=4
XDCY3 c3 vss dcy3 vdd vss nand2 k=4
XDCY4 c4 vss dcy4 vdd vss nand2 k=4
XDCN1 cn1 vss dcn1 vdd vss nand2 k=6.5
XDCN2 cn2 vss dcn2 vdd vss nand2 k=6.5
XDCN3 cn3 vss dcn3 vdd vss nand2 k=6.5
XDCN4 cn4 vss dcn4 vdd vss nand2 k=6.5
XDC5 c4 vss dc5 vdd vss nand2 k=4
XDB0X b0 vss db0x vdd vss nand2 k=2
XDBY0 b0 vss dby0 vdd vss nand2 k=0.5
XDBN0 bn0 vss dbn0 vdd vss nand2 k=2.4
XDBY1 b1 vss dby1 vdd vss nand2 k=0.5
XDBN1 bn1 vss dbn1 vdd vss nand2 k=2.4
XDBY2 b2 vss dby2 vdd vss nand2 k=0.5
XDBN2 bn2 vss dbn2 vdd vss nand2 k=2.4
XDBY3 b3 vss dby3 vdd vss nand2 k=0.5
XDBN3 bn3 vss dbn3 vdd vss nand2 k=2.4
XDBY4 b4 vss dby4 vdd vss nand2 k=0.5
XDBN4 bn4 vss dbn4 vdd vss nand2 k=2.4
XDBY5 b5 vss dby5 vdd vss nand2 k=0.5
XDBN5 bn5 vss dbn5 vdd vss nand2 k=2.4
XDBY6 b6 vss dby6 vdd vss nand2 k=0.5
XDBN6 bn6 vss dbn6 vdd vss nand2 k=2.4
XDB7 b6 vss db7 vdd vss nand2 k=4

* enables
XNA1 swa1 vdd nswa1 vdd vss nand2 k=0.5
XNA2 swa2 vdd nswa2 vdd vss nand2 k=0.5
XNA3 swa3 vdd nswa3 vdd vss nand2 k=0.5
XNA4 swa4 vdd nswa4 vdd vss nand2 k=0.5
* swa4 is swa4
XEC3 nswa3 nswa4 enc3 vdd vss nand2 k=0.5
XNEC3 enc3 vdd nenc3 vdd vss nand2 k=0.5
XEC2 nswa2 nenc3 enc2 vdd vss nand2 k=0.5
XNEC2 enc2 vdd nenc2 vdd vss nand2 k=0.5
XEC1 nswa1 nenc2 enc1 vdd vss nand2 k=0.5
XNB1 swb1 vdd nswb1 vdd vss nand2 k=0.5
XNB2 swb2 vdd nswb2 vdd vss nand2 k=0.5
XNB3 swb3 vdd nswb3 vdd vss nand2 k=0.5
XNB4 swb4 vdd nswb4 vdd vss nand2 k=0.5
XNB5 swb5 vdd nswb5 vdd vss nand2 k=0.5
XNB6 swb6 vdd nswb6 vdd vss nand2 k=0.5
XEB5 nswb5 nswb6 enb5 vdd vss nand2 k=0.5
XNEB5 enb5 vdd nenb5 vdd vss nand2 k=0.5
XEB4 nswb4 nenb5 enb4 vdd vss nand2 k=0.5
XNEB4 enb4 vdd nenb4 vdd vss nand2 k=0.5
XEB3 nswb3 nenb4 enb3 vdd vss nand2 k=0.5
XNEB3 enb3 vdd nenb3 vdd vss nand2 k=0.5
XEB2 nswb2 nenb3 enb2 vdd vss nand2 k=0.5
XNEB2 enb2 vdd nenb2 vdd vss nand2 k=0.5
XEB1 nswb1 nenb2 enb1 vdd vss nand2 k=0.5

.ends fine
