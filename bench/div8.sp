* div8 bench: self-start from every register state, clk_logic and clk_capture timing at 533 and 800 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param fast=1.25n
.param slow={1/533e6}
.csparam vsup={vdd}
.csparam fast={fast}
.csparam slow={slow}
.include ../spice/rx.spice
.include ../spice/rxbuf.spice
.include ../spice/div8.spice
.include ../spice/bbpd.spice

* one coarse entry NAND2 input, second input tied by the select
.subckt entry_gate a sel y vdd vss
XM1 y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 x sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 y sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cy y vss 3f $ est. wire and next stage
.ends entry_gate

* rxbuf load: 26 entry gates along the coarse line and the branch to the clock loads
.subckt rxbuf_load near far clk vdd vss
R1 near n1 sky130_fd_pr__res_generic_m2 w=0.3 l=40 $ est. wire, line spine
R2 n1 n2 sky130_fd_pr__res_generic_m2 w=0.3 l=40
R3 n2 n3 sky130_fd_pr__res_generic_m2 w=0.3 l=40
R4 n3 far sky130_fd_pr__res_generic_m2 w=0.3 l=40
C0 near vss 4f $ est. wire
C1 n1 vss 8f $ est. wire
C2 n2 vss 8f $ est. wire
C3 n3 vss 8f $ est. wire
C4 far vss 4f $ est. wire
XG1 n1 vss y1 vdd vss entry_gate
XG2 n1 vss y2 vdd vss entry_gate
XG3 n1 vss y3 vdd vss entry_gate
XG4 n1 vss y4 vdd vss entry_gate
XG5 n1 vss y5 vdd vss entry_gate
XG6 n1 vss y6 vdd vss entry_gate
XG7 n1 vss y7 vdd vss entry_gate
XG8 n2 vss y8 vdd vss entry_gate
XG9 n2 vss y9 vdd vss entry_gate
XG10 n2 vss y10 vdd vss entry_gate
XG11 n2 vss y11 vdd vss entry_gate
XG12 n2 vss y12 vdd vss entry_gate
XG13 n2 vss y13 vdd vss entry_gate
XG14 n3 vss y14 vdd vss entry_gate
XG15 n3 vss y15 vdd vss entry_gate
XG16 n3 vss y16 vdd vss entry_gate
XG17 n3 vss y17 vdd vss entry_gate
XG18 n3 vss y18 vdd vss entry_gate
XG19 n3 vss y19 vdd vss entry_gate
XG20 n3 vss y20 vdd vss entry_gate
XG21 far vss y21 vdd vss entry_gate
XG22 far vss y22 vdd vss entry_gate
XG23 far vss y23 vdd vss entry_gate
XG24 far vss y24 vdd vss entry_gate
XG25 far vss y25 vdd vss entry_gate
XG26 far vdd y26 vdd vss entry_gate
R5 near clk sky130_fd_pr__res_generic_m2 w=0.3 l=60 $ est. wire, branch to the clocks
C5 clk vss 12f $ est. wire
.ends rxbuf_load

* reference path with its full rxbuf load
.subckt ref_path src clk logic capture vdd_div vdd vss
Rs src pin 50 $ source impedance
Cpin pin vss 5f $ est. wire
XRX pin rxo vdd vss rx
XBUF rxo bo vdd vss rxbuf
XLOAD bo far clk vdd vss rxbuf_load
XDIV clk logic capture vdd_div vss div8
Clogic logic vss 50f $ logic clock tree
XPD1 clk vss capture e1 vdd vss bbpd
XPD2 clk vss capture e2 vdd vss bbpd
Ce1 e1 vss 5f $ logic flop input
Ce2 e2 vss 5f $ logic flop input
.ends ref_path

* divider under self-start
* Its capture load is the gate capacitance of two capture-flop clock inputs, lumped to keep the
* 16-copy run short. The timing cases above carry the real flops.
.subckt start_case clk logic capture vdd vss
XDIV clk logic capture vdd vss div8
Clogic logic vss 50f $ logic clock tree
Ccap capture vss 8f $ two capture clock inputs
.ends start_case

* timing at 800 and 533 MHz
VF sf 0 pulse(0 {vdd} 0.2n 125p 125p {fast/2-125p} {fast})
VS ss 0 pulse(0 {vdd} 0.2n 125p 125p {slow/2-125p} {slow})
XF sf clkf logicf capf vdivf vdd 0 ref_path
XS ss clks logics caps vdd vdd 0 ref_path
VDD vdd 0 {vdd}
VDIVF vdivf 0 {vdd} $ divider supply at 800 MHz, for its power

* self-start, 16 dividers behind one rxbuf
Rs16 sf pin16 50 $ source impedance
Cpin16 pin16 0 5f $ est. wire
XRX16 pin16 rxo16 vdd 0 rx
XBUF16 rxo16 c16 vdd 0 rxbuf
C16 c16 0 40f $ est. wire
XD0 c16 lg0 cp0 vdd 0 start_case
XD1 c16 lg1 cp1 vdd 0 start_case
XD2 c16 lg2 cp2 vdd 0 start_case
XD3 c16 lg3 cp3 vdd 0 start_case
XD4 c16 lg4 cp4 vdd 0 start_case
XD5 c16 lg5 cp5 vdd 0 start_case
XD6 c16 lg6 cp6 vdd 0 start_case
XD7 c16 lg7 cp7 vdd 0 start_case
XD8 c16 lg8 cp8 vdd 0 start_case
XD9 c16 lg9 cp9 vdd 0 start_case
XD10 c16 lg10 cp10 vdd 0 start_case
XD11 c16 lg11 cp11 vdd 0 start_case
XD12 c16 lg12 cp12 vdd 0 start_case
XD13 c16 lg13 cp13 vdd 0 start_case
XD14 c16 lg14 cp14 vdd 0 start_case
XD15 c16 lg15 cp15 vdd 0 start_case

* every state of q0 to q3, with qb opposite
.ic v(xd0.xdiv.q0)=0 v(xd0.xdiv.qb0)=1.8 v(xd0.xdiv.q1)=0 v(xd0.xdiv.qb1)=1.8 v(xd0.xdiv.q2)=0 v(xd0.xdiv.qb2)=1.8 v(xd0.xdiv.q3)=0 v(xd0.xdiv.qb3)=1.8
.ic v(xd1.xdiv.q0)=0 v(xd1.xdiv.qb0)=1.8 v(xd1.xdiv.q1)=0 v(xd1.xdiv.qb1)=1.8 v(xd1.xdiv.q2)=0 v(xd1.xdiv.qb2)=1.8 v(xd1.xdiv.q3)=1.8 v(xd1.xdiv.qb3)=0
.ic v(xd2.xdiv.q0)=0 v(xd2.xdiv.qb0)=1.8 v(xd2.xdiv.q1)=0 v(xd2.xdiv.qb1)=1.8 v(xd2.xdiv.q2)=1.8 v(xd2.xdiv.qb2)=0 v(xd2.xdiv.q3)=0 v(xd2.xdiv.qb3)=1.8
.ic v(xd3.xdiv.q0)=0 v(xd3.xdiv.qb0)=1.8 v(xd3.xdiv.q1)=0 v(xd3.xdiv.qb1)=1.8 v(xd3.xdiv.q2)=1.8 v(xd3.xdiv.qb2)=0 v(xd3.xdiv.q3)=1.8 v(xd3.xdiv.qb3)=0
.ic v(xd4.xdiv.q0)=0 v(xd4.xdiv.qb0)=1.8 v(xd4.xdiv.q1)=1.8 v(xd4.xdiv.qb1)=0 v(xd4.xdiv.q2)=0 v(xd4.xdiv.qb2)=1.8 v(xd4.xdiv.q3)=0 v(xd4.xdiv.qb3)=1.8
.ic v(xd5.xdiv.q0)=0 v(xd5.xdiv.qb0)=1.8 v(xd5.xdiv.q1)=1.8 v(xd5.xdiv.qb1)=0 v(xd5.xdiv.q2)=0 v(xd5.xdiv.qb2)=1.8 v(xd5.xdiv.q3)=1.8 v(xd5.xdiv.qb3)=0
.ic v(xd6.xdiv.q0)=0 v(xd6.xdiv.qb0)=1.8 v(xd6.xdiv.q1)=1.8 v(xd6.xdiv.qb1)=0 v(xd6.xdiv.q2)=1.8 v(xd6.xdiv.qb2)=0 v(xd6.xdiv.q3)=0 v(xd6.xdiv.qb3)=1.8
.ic v(xd7.xdiv.q0)=0 v(xd7.xdiv.qb0)=1.8 v(xd7.xdiv.q1)=1.8 v(xd7.xdiv.qb1)=0 v(xd7.xdiv.q2)=1.8 v(xd7.xdiv.qb2)=0 v(xd7.xdiv.q3)=1.8 v(xd7.xdiv.qb3)=0
.ic v(xd8.xdiv.q0)=1.8 v(xd8.xdiv.qb0)=0 v(xd8.xdiv.q1)=0 v(xd8.xdiv.qb1)=1.8 v(xd8.xdiv.q2)=0 v(xd8.xdiv.qb2)=1.8 v(xd8.xdiv.q3)=0 v(xd8.xdiv.qb3)=1.8
.ic v(xd9.xdiv.q0)=1.8 v(xd9.xdiv.qb0)=0 v(xd9.xdiv.q1)=0 v(xd9.xdiv.qb1)=1.8 v(xd9.xdiv.q2)=0 v(xd9.xdiv.qb2)=1.8 v(xd9.xdiv.q3)=1.8 v(xd9.xdiv.qb3)=0
.ic v(xd10.xdiv.q0)=1.8 v(xd10.xdiv.qb0)=0 v(xd10.xdiv.q1)=0 v(xd10.xdiv.qb1)=1.8 v(xd10.xdiv.q2)=1.8 v(xd10.xdiv.qb2)=0 v(xd10.xdiv.q3)=0 v(xd10.xdiv.qb3)=1.8
.ic v(xd11.xdiv.q0)=1.8 v(xd11.xdiv.qb0)=0 v(xd11.xdiv.q1)=0 v(xd11.xdiv.qb1)=1.8 v(xd11.xdiv.q2)=1.8 v(xd11.xdiv.qb2)=0 v(xd11.xdiv.q3)=1.8 v(xd11.xdiv.qb3)=0
.ic v(xd12.xdiv.q0)=1.8 v(xd12.xdiv.qb0)=0 v(xd12.xdiv.q1)=1.8 v(xd12.xdiv.qb1)=0 v(xd12.xdiv.q2)=0 v(xd12.xdiv.qb2)=1.8 v(xd12.xdiv.q3)=0 v(xd12.xdiv.qb3)=1.8
.ic v(xd13.xdiv.q0)=1.8 v(xd13.xdiv.qb0)=0 v(xd13.xdiv.q1)=1.8 v(xd13.xdiv.qb1)=0 v(xd13.xdiv.q2)=0 v(xd13.xdiv.qb2)=1.8 v(xd13.xdiv.q3)=1.8 v(xd13.xdiv.qb3)=0
.ic v(xd14.xdiv.q0)=1.8 v(xd14.xdiv.qb0)=0 v(xd14.xdiv.q1)=1.8 v(xd14.xdiv.qb1)=0 v(xd14.xdiv.q2)=1.8 v(xd14.xdiv.qb2)=0 v(xd14.xdiv.q3)=0 v(xd14.xdiv.qb3)=1.8
.ic v(xd15.xdiv.q0)=1.8 v(xd15.xdiv.qb0)=0 v(xd15.xdiv.q1)=1.8 v(xd15.xdiv.qb1)=0 v(xd15.xdiv.q2)=1.8 v(xd15.xdiv.qb2)=0 v(xd15.xdiv.q3)=1.8 v(xd15.xdiv.qb3)=0

.save v(clkf) v(logicf) v(capf) v(clks) v(logics) v(caps) i(vdivf) v(lg0) v(cp0) v(lg1) v(cp1) v(lg2) v(cp2) v(lg3) v(cp3) v(lg4) v(cp4) v(lg5) v(cp5) v(lg6) v(cp6) v(lg7) v(cp7) v(lg8) v(cp8) v(lg9) v(cp9) v(lg10) v(cp10) v(lg11) v(cp11) v(lg12) v(cp12) v(lg13) v(cp13) v(lg14) v(cp14) v(lg15) v(cp15)
.options method=trap
.tran {fast/50} {36*fast}

.control
run
* A .meas that finds no edge keeps an old value, so every result starts out of range.
let tl_f = -1
let logic_delay_f = -1
let logic_high_f = -1
let logic_period_f = -1
let cap_rise_f = -1
let cap_fall_f = -1
let cap_ref_f = -1
let idiv_f = -1
let tl_s = -1
let logic_delay_s = -1
let logic_high_s = -1
let logic_period_s = -1
let cap_rise_s = -1
let cap_fall_s = -1
let per0 = -1
let r0 = -1
let f0 = -1
let cper0 = -1
let per1 = -1
let r1 = -1
let f1 = -1
let cper1 = -1
let per2 = -1
let r2 = -1
let f2 = -1
let cper2 = -1
let per3 = -1
let r3 = -1
let f3 = -1
let cper3 = -1
let per4 = -1
let r4 = -1
let f4 = -1
let cper4 = -1
let per5 = -1
let r5 = -1
let f5 = -1
let cper5 = -1
let per6 = -1
let r6 = -1
let f6 = -1
let cper6 = -1
let per7 = -1
let r7 = -1
let f7 = -1
let cper7 = -1
let per8 = -1
let r8 = -1
let f8 = -1
let cper8 = -1
let per9 = -1
let r9 = -1
let f9 = -1
let cper9 = -1
let per10 = -1
let r10 = -1
let f10 = -1
let cper10 = -1
let per11 = -1
let r11 = -1
let f11 = -1
let cper11 = -1
let per12 = -1
let r12 = -1
let f12 = -1
let cper12 = -1
let per13 = -1
let r13 = -1
let f13 = -1
let cper13 = -1
let per14 = -1
let r14 = -1
let f14 = -1
let cper14 = -1
let per15 = -1
let r15 = -1
let f15 = -1
let cper15 = -1
let vh = vsup/2
let bad = 0

* 800 MHz: edge 0 is the clk_logic edge after 12 periods
let ts = 12*fast
meas tran tl_f when v(logicf)=$&vh rise=1 td=$&ts
let t0 = tl_f - fast/2
meas tran logic_delay_f trig v(clkf) val=$&vh rise=1 td=$&t0 targ v(logicf) val=$&vh rise=1 td=$&t0
meas tran logic_high_f trig v(logicf) val=$&vh rise=1 td=$&t0 targ v(logicf) val=$&vh fall=1 td=$&t0
meas tran logic_period_f trig v(logicf) val=$&vh rise=1 td=$&t0 targ v(logicf) val=$&vh rise=2 td=$&t0
meas tran cap_rise_f trig v(clkf) val=$&vh fall=7 td=$&t0 targ v(capf) val=$&vh rise=1 td=$&t0
meas tran cap_fall_f trig v(clkf) val=$&vh rise=8 td=$&t0 targ v(capf) val=$&vh fall=1 td=$&t0
meas tran cap_ref_f trig v(logicf) val=$&vh rise=1 td=$&t0 targ v(capf) val=$&vh rise=1 td=$&t0
let ta = 12*fast
let tb = 20*fast
meas tran idiv_f avg i(vdivf) from=$&ta to=$&tb

* 533 MHz, edge 0 after 7 periods
let ts = 7*slow
meas tran tl_s when v(logics)=$&vh rise=1 td=$&ts
let t0 = tl_s - slow/2
meas tran logic_delay_s trig v(clks) val=$&vh rise=1 td=$&t0 targ v(logics) val=$&vh rise=1 td=$&t0
meas tran logic_high_s trig v(logics) val=$&vh rise=1 td=$&t0 targ v(logics) val=$&vh fall=1 td=$&t0
meas tran logic_period_s trig v(logics) val=$&vh rise=1 td=$&t0 targ v(logics) val=$&vh rise=2 td=$&t0
meas tran cap_rise_s trig v(clks) val=$&vh fall=7 td=$&t0 targ v(caps) val=$&vh rise=1 td=$&t0
meas tran cap_fall_s trig v(clks) val=$&vh rise=8 td=$&t0 targ v(caps) val=$&vh fall=1 td=$&t0

* self-start: after 12 periods every divider runs at 8 periods with 50% duty and one capture pulse
let t0 = 12*fast
let started = 0
meas tran per0 trig v(lg0) val=$&vh rise=1 td=$&t0 targ v(lg0) val=$&vh rise=2 td=$&t0
meas tran r0 when v(lg0)=$&vh rise=1 td=$&t0
meas tran f0 when v(lg0)=$&vh fall=1 td=$&r0
let hi0 = f0 - r0
meas tran cper0 trig v(cp0) val=$&vh rise=1 td=$&t0 targ v(cp0) val=$&vh rise=2 td=$&t0
if abs(per0/fast - 8) lt 0.05 & abs(hi0/per0 - 0.5) lt 0.05 & abs(cper0/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per1 trig v(lg1) val=$&vh rise=1 td=$&t0 targ v(lg1) val=$&vh rise=2 td=$&t0
meas tran r1 when v(lg1)=$&vh rise=1 td=$&t0
meas tran f1 when v(lg1)=$&vh fall=1 td=$&r1
let hi1 = f1 - r1
meas tran cper1 trig v(cp1) val=$&vh rise=1 td=$&t0 targ v(cp1) val=$&vh rise=2 td=$&t0
if abs(per1/fast - 8) lt 0.05 & abs(hi1/per1 - 0.5) lt 0.05 & abs(cper1/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per2 trig v(lg2) val=$&vh rise=1 td=$&t0 targ v(lg2) val=$&vh rise=2 td=$&t0
meas tran r2 when v(lg2)=$&vh rise=1 td=$&t0
meas tran f2 when v(lg2)=$&vh fall=1 td=$&r2
let hi2 = f2 - r2
meas tran cper2 trig v(cp2) val=$&vh rise=1 td=$&t0 targ v(cp2) val=$&vh rise=2 td=$&t0
if abs(per2/fast - 8) lt 0.05 & abs(hi2/per2 - 0.5) lt 0.05 & abs(cper2/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per3 trig v(lg3) val=$&vh rise=1 td=$&t0 targ v(lg3) val=$&vh rise=2 td=$&t0
meas tran r3 when v(lg3)=$&vh rise=1 td=$&t0
meas tran f3 when v(lg3)=$&vh fall=1 td=$&r3
let hi3 = f3 - r3
meas tran cper3 trig v(cp3) val=$&vh rise=1 td=$&t0 targ v(cp3) val=$&vh rise=2 td=$&t0
if abs(per3/fast - 8) lt 0.05 & abs(hi3/per3 - 0.5) lt 0.05 & abs(cper3/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per4 trig v(lg4) val=$&vh rise=1 td=$&t0 targ v(lg4) val=$&vh rise=2 td=$&t0
meas tran r4 when v(lg4)=$&vh rise=1 td=$&t0
meas tran f4 when v(lg4)=$&vh fall=1 td=$&r4
let hi4 = f4 - r4
meas tran cper4 trig v(cp4) val=$&vh rise=1 td=$&t0 targ v(cp4) val=$&vh rise=2 td=$&t0
if abs(per4/fast - 8) lt 0.05 & abs(hi4/per4 - 0.5) lt 0.05 & abs(cper4/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per5 trig v(lg5) val=$&vh rise=1 td=$&t0 targ v(lg5) val=$&vh rise=2 td=$&t0
meas tran r5 when v(lg5)=$&vh rise=1 td=$&t0
meas tran f5 when v(lg5)=$&vh fall=1 td=$&r5
let hi5 = f5 - r5
meas tran cper5 trig v(cp5) val=$&vh rise=1 td=$&t0 targ v(cp5) val=$&vh rise=2 td=$&t0
if abs(per5/fast - 8) lt 0.05 & abs(hi5/per5 - 0.5) lt 0.05 & abs(cper5/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per6 trig v(lg6) val=$&vh rise=1 td=$&t0 targ v(lg6) val=$&vh rise=2 td=$&t0
meas tran r6 when v(lg6)=$&vh rise=1 td=$&t0
meas tran f6 when v(lg6)=$&vh fall=1 td=$&r6
let hi6 = f6 - r6
meas tran cper6 trig v(cp6) val=$&vh rise=1 td=$&t0 targ v(cp6) val=$&vh rise=2 td=$&t0
if abs(per6/fast - 8) lt 0.05 & abs(hi6/per6 - 0.5) lt 0.05 & abs(cper6/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per7 trig v(lg7) val=$&vh rise=1 td=$&t0 targ v(lg7) val=$&vh rise=2 td=$&t0
meas tran r7 when v(lg7)=$&vh rise=1 td=$&t0
meas tran f7 when v(lg7)=$&vh fall=1 td=$&r7
let hi7 = f7 - r7
meas tran cper7 trig v(cp7) val=$&vh rise=1 td=$&t0 targ v(cp7) val=$&vh rise=2 td=$&t0
if abs(per7/fast - 8) lt 0.05 & abs(hi7/per7 - 0.5) lt 0.05 & abs(cper7/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per8 trig v(lg8) val=$&vh rise=1 td=$&t0 targ v(lg8) val=$&vh rise=2 td=$&t0
meas tran r8 when v(lg8)=$&vh rise=1 td=$&t0
meas tran f8 when v(lg8)=$&vh fall=1 td=$&r8
let hi8 = f8 - r8
meas tran cper8 trig v(cp8) val=$&vh rise=1 td=$&t0 targ v(cp8) val=$&vh rise=2 td=$&t0
if abs(per8/fast - 8) lt 0.05 & abs(hi8/per8 - 0.5) lt 0.05 & abs(cper8/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per9 trig v(lg9) val=$&vh rise=1 td=$&t0 targ v(lg9) val=$&vh rise=2 td=$&t0
meas tran r9 when v(lg9)=$&vh rise=1 td=$&t0
meas tran f9 when v(lg9)=$&vh fall=1 td=$&r9
let hi9 = f9 - r9
meas tran cper9 trig v(cp9) val=$&vh rise=1 td=$&t0 targ v(cp9) val=$&vh rise=2 td=$&t0
if abs(per9/fast - 8) lt 0.05 & abs(hi9/per9 - 0.5) lt 0.05 & abs(cper9/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per10 trig v(lg10) val=$&vh rise=1 td=$&t0 targ v(lg10) val=$&vh rise=2 td=$&t0
meas tran r10 when v(lg10)=$&vh rise=1 td=$&t0
meas tran f10 when v(lg10)=$&vh fall=1 td=$&r10
let hi10 = f10 - r10
meas tran cper10 trig v(cp10) val=$&vh rise=1 td=$&t0 targ v(cp10) val=$&vh rise=2 td=$&t0
if abs(per10/fast - 8) lt 0.05 & abs(hi10/per10 - 0.5) lt 0.05 & abs(cper10/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per11 trig v(lg11) val=$&vh rise=1 td=$&t0 targ v(lg11) val=$&vh rise=2 td=$&t0
meas tran r11 when v(lg11)=$&vh rise=1 td=$&t0
meas tran f11 when v(lg11)=$&vh fall=1 td=$&r11
let hi11 = f11 - r11
meas tran cper11 trig v(cp11) val=$&vh rise=1 td=$&t0 targ v(cp11) val=$&vh rise=2 td=$&t0
if abs(per11/fast - 8) lt 0.05 & abs(hi11/per11 - 0.5) lt 0.05 & abs(cper11/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per12 trig v(lg12) val=$&vh rise=1 td=$&t0 targ v(lg12) val=$&vh rise=2 td=$&t0
meas tran r12 when v(lg12)=$&vh rise=1 td=$&t0
meas tran f12 when v(lg12)=$&vh fall=1 td=$&r12
let hi12 = f12 - r12
meas tran cper12 trig v(cp12) val=$&vh rise=1 td=$&t0 targ v(cp12) val=$&vh rise=2 td=$&t0
if abs(per12/fast - 8) lt 0.05 & abs(hi12/per12 - 0.5) lt 0.05 & abs(cper12/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per13 trig v(lg13) val=$&vh rise=1 td=$&t0 targ v(lg13) val=$&vh rise=2 td=$&t0
meas tran r13 when v(lg13)=$&vh rise=1 td=$&t0
meas tran f13 when v(lg13)=$&vh fall=1 td=$&r13
let hi13 = f13 - r13
meas tran cper13 trig v(cp13) val=$&vh rise=1 td=$&t0 targ v(cp13) val=$&vh rise=2 td=$&t0
if abs(per13/fast - 8) lt 0.05 & abs(hi13/per13 - 0.5) lt 0.05 & abs(cper13/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per14 trig v(lg14) val=$&vh rise=1 td=$&t0 targ v(lg14) val=$&vh rise=2 td=$&t0
meas tran r14 when v(lg14)=$&vh rise=1 td=$&t0
meas tran f14 when v(lg14)=$&vh fall=1 td=$&r14
let hi14 = f14 - r14
meas tran cper14 trig v(cp14) val=$&vh rise=1 td=$&t0 targ v(cp14) val=$&vh rise=2 td=$&t0
if abs(per14/fast - 8) lt 0.05 & abs(hi14/per14 - 0.5) lt 0.05 & abs(cper14/fast - 8) lt 0.05
  let started = started + 1
end
meas tran per15 trig v(lg15) val=$&vh rise=1 td=$&t0 targ v(lg15) val=$&vh rise=2 td=$&t0
meas tran r15 when v(lg15)=$&vh rise=1 td=$&t0
meas tran f15 when v(lg15)=$&vh fall=1 td=$&r15
let hi15 = f15 - r15
meas tran cper15 trig v(cp15) val=$&vh rise=1 td=$&t0 targ v(cp15) val=$&vh rise=2 td=$&t0
if abs(per15/fast - 8) lt 0.05 & abs(hi15/per15 - 0.5) lt 0.05 & abs(cper15/fast - 8) lt 0.05
  let started = started + 1
end

let ok = 1
if abs(logic_period_f/fast - 8) gt 0.01 | abs(logic_period_s/slow - 8) gt 0.01
  let ok = 0
end
if logic_delay_f lt 0 | logic_delay_f gt fast/2 | logic_delay_s lt 0 | logic_delay_s gt slow/2
  let ok = 0
end
if cap_rise_f lt 0 | cap_rise_f gt fast/2 | cap_rise_s lt 0 | cap_rise_s gt slow/2
  let ok = 0
end
if cap_fall_f lt 0 | cap_fall_f gt fast | cap_fall_s lt 0 | cap_fall_s gt slow
  let ok = 0
end
let duty_f = logic_high_f/logic_period_f
let duty_s = logic_high_s/logic_period_s
let cap_pos_f = cap_ref_f/fast
let pdiv = -idiv_f*vsup
echo "div8_timing_valid = $&ok"
echo "div8_selfstart_count = $&started"
echo "div8_logic_delay_800 = $&logic_delay_f"
echo "div8_logic_delay_533 = $&logic_delay_s"
echo "div8_logic_duty_800 = $&duty_f"
echo "div8_logic_duty_533 = $&duty_s"
echo "div8_capture_rise_800 = $&cap_rise_f"
echo "div8_capture_rise_533 = $&cap_rise_s"
echo "div8_capture_fall_800 = $&cap_fall_f"
echo "div8_capture_fall_533 = $&cap_fall_s"
echo "div8_capture_position_800 = $&cap_pos_f"
echo "div8_power_800 = $&pdiv"
quit 0
.endc
.end
