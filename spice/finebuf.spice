* Fine line output buffer, inverting: a rail inverter, a DCVS shifter from the rail to vdd and
* three output inverters on vdd.
* The fine cell swings only to its rail, 0.19 to 0.34 V under vdd, and gates on vdd switch near
* vdd/2, so the driver and replica inputs get their full swing here. The shifter's nfets take
* the rail signal's two phases, finebuf's input and the rail inverter's output. The line's
* rising edge is qb pulled down after the rail inverter; its falling edge is q pulled down at
* once, and qb then pulled up by its pfet. The rail inverter's delay and the pfet's rise
* cancel, so the two edges run at about one speed. The last two inverters have about one
* fanout and one pfet ratio, so that part of the high time the last one loses at cold, where
* the pfets weaken against the nfets, the one before it returns.

.subckt finebuf in out rail vdd vss
* rail inverter
XMN1 inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one shifter nfet only
XMP1 inb in rail rail sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for equal edges

* shifter
XMN2 qb inb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ equal pull-downs, 1.25 times the pfets: win with the gate at the rail
XMN3 q in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ qb rises about as fast as it falls
XMP3 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN4 vss q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ q carries the first output inverter's gate, as qb does
XMP4 vdd q vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68

* output inverters
XMN5 o1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum: a light load on the shifter
XMP5 o1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ 2.5 times: equal edges on vdd with a full-swing input
XMN6 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fanout about 6, as the last stage's
XMP6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 2.9 times, near the last stage's ratio
XMN7 out o2 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ fanout about 6 into 60 fF of driver inputs
XMP7 out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 2.7 times, near o2's stage ratio
Cw out vss 8f $ est. wire to the three driver inputs
.ends finebuf
