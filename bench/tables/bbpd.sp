lenvern delay tables: detector offset, resolution and capture
* Run by bench/model.py, which writes run.spice (.param period tstep tprobe tstop step range lead
* and the rails' start levels vcoarse0 vline0 vcopy0).
* A short first run measures the data-to-clock skew of both data paths; the second run then
* slides one data source later by step a period and the other earlier, each through the
* range either side of zero skew at the detector pins, starting after lead periods.
.include header.spice
.include cells.spice
.include {ROOT}/spice/replica.spice
.include run.spice

* supplies; the lines run from linereg's rails, as in the dll
vcore vdd 0 {vdd}
xreg vdd vdd_coarse vdd_line vdd_copy 0 linereg
* The rails start at their loaded levels at the lock code (run.spice, from the lock codes'
* file); from the idle operating point they take 20 periods or more to settle.
.ic v(vdd_coarse)={vcoarse0} v(vdd_line)={vline0} v(vdd_copy)={vline0}

* Controller clock: 50 ohm driver with 100 ps (10-90) edges, into the pin and its pad capacitance.
vsrc src 0 pulse(0 {vdd} {period} 125p 125p {period/2-125p} {period})
rsrc src ref_in 50
xcpad ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xrx ref_in rxo vdd 0 rx
xrxbuf rxo ck vdd 0 rxbuf

* ck loads: the coarse entry gates, one of them entering its stage, the divider and the two
* detectors under test, which stand for the loop's and the monitor's
xe0 ck 0 e0 vdd_coarse 0 nand2 k=1 kp=2
xe1 ck 0 e1 vdd_coarse 0 nand2 k=1 kp=2
xe2 ck 0 e2 vdd_coarse 0 nand2 k=1 kp=2
xe3 ck 0 e3 vdd_coarse 0 nand2 k=1 kp=2
xe4 ck 0 e4 vdd_coarse 0 nand2 k=1 kp=2
xe5 ck 0 e5 vdd_coarse 0 nand2 k=1 kp=2
xe6 ck 0 e6 vdd_coarse 0 nand2 k=1 kp=2
xe7 ck 0 e7 vdd_coarse 0 nand2 k=1 kp=2
xe8 ck 0 e8 vdd_coarse 0 nand2 k=1 kp=2
xe9 ck 0 e9 vdd_coarse 0 nand2 k=1 kp=2
xe10 ck 0 e10 vdd_coarse 0 nand2 k=1 kp=2
xe11 ck 0 e11 vdd_coarse 0 nand2 k=1 kp=2
xe12 ck 0 e12 vdd_coarse 0 nand2 k=1 kp=2
xe13 ck 0 e13 vdd_coarse 0 nand2 k=1 kp=2
xe14 ck 0 e14 vdd_coarse 0 nand2 k=1 kp=2
xe15 ck 0 e15 vdd_coarse 0 nand2 k=1 kp=2
xe16 ck 0 e16 vdd_coarse 0 nand2 k=1 kp=2
xe17 ck 0 e17 vdd_coarse 0 nand2 k=1 kp=2
xe18 ck 0 e18 vdd_coarse 0 nand2 k=1 kp=2
xe19 ck 0 e19 vdd_coarse 0 nand2 k=1 kp=2
xe20 ck 0 e20 vdd_coarse 0 nand2 k=1 kp=2
xe21 ck 0 e21 vdd_coarse 0 nand2 k=1 kp=2
xe22 ck 0 e22 vdd_coarse 0 nand2 k=1 kp=2
xe23 ck 0 e23 vdd_coarse 0 nand2 k=1 kp=2
xe24 ck 0 e24 vdd_coarse 0 nand2 k=1 kp=2
xe25 ck vdd e25 vdd_coarse 0 nand2 k=1 kp=2
xs25a vdd e25 s25n vdd_coarse 0 nand2 k=1
xs25b s25n vdd cout vdd_coarse 0 nand2 k=3
xdb1 ck vdd dbn vdd_coarse 0 nand2 k=1 $ the dummy line's buffer
cw_cout cout 0 10f $ est. wire
cin ck 0 15f $ est. wire along the entry gates
cw_ck ck 0 30f $ est. wire
xdiv ck clk_logic clk_capture vdd 0 div8
clogic clk_logic 0 50f $ logic clock tree
cw_cap clk_capture 0 10f $ est. wire

* Data paths: each source drives finebuf like the fine cell's output, and the replica gives the
* detector its real data edge. finebuf inverts, so the sources start high. The loop's finebuf
* runs from vdd_line and the monitor's from vdd_copy, each rail loaded by a kit resistor for its
* fine cell, so that it sits near its level in the dll from the start; on finebuf alone the rail
* crept up through the sweep and moved the data edge 1 ps a period.
vd1 sd1 0 pulse({vdd} 0 {period} 125p 125p {period/2-125p} {period})
rd1 sd1 fd1 50
xbuf1 fd1 line1 vdd_line vdd 0 finebuf
xrl1 vdd_line 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=2 $ 1.4 kohm: the fine cell's 1 mA on its rail
xdqs_in1 line1 vdd 0 gateload wn=10 wp=22 l=0.15
xclk_in1 line1 vdd 0 gateload wn=0.9 wp=1.55 l=0.15
cw_line1 line1 0 15f $ est. wire
xrep1 line1 d1 vdd 0 replica
vd2 sd2 0 pulse({vdd} 0 {period} 125p 125p {period/2-125p} {period})
rd2 sd2 fd2 50
xbuf2 fd2 line2 vdd_copy vdd 0 finebuf
xrl2 vdd_copy 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=2 $ 1.4 kohm: the running copy's 1 mA
xdqs_in2 line2 vdd 0 gateload wn=10 wp=22 l=0.15
xclk_in2 line2 vdd 0 gateload wn=0.9 wp=1.55 l=0.15
cw_line2 line2 0 15f $ est. wire
xrep2 line2 d2 vdd 0 replica

* detectors under test, each into one logic flop input
xpd1 ck d1 clk_capture early1 vdd 0 bbpd
xpd2 ck d2 clk_capture early2 vdd 0 bbpd
cearly1 early1 0 2f
cearly2 early2 0 2f

.option method=trap
.save v(ck) v(d1) v(d2) v(xpd1.hold) v(xpd2.hold) v(xpd1.outp) v(xpd1.outm) v(xpd2.outp) v(xpd2.outm)
+ v(clk_capture) v(early1) v(early2)
.csparam vsup={vdd}
.csparam period={period}
.csparam tstep={tstep}
.csparam tprobe={tprobe}
.csparam tstop={tstop}
.csparam step={step}
.csparam range={range}
.csparam lead={lead}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* skew of each data path, third edge after the operating point
tran $&tstep $&tprobe
let vh = vsup/2
let tck = -1
let t1 = -1
let t2 = -1
meas tran tck when v(ck)=$&vh rise=3
meas tran t1 when v(d1)=$&vh rise=3
meas tran t2 when v(d2)=$&vh rise=3
let skew1 = t1 - tck
let skew2 = t2 - tck
if tck lt 0 | t1 lt 0 | t2 lt 0
  echo "bbpd_probe_failed"
  quit 1
end
echo "bbpd_probe_skew1 = $&skew1"
echo "bbpd_probe_skew2 = $&skew2"

* sweeps: source 1 from -range upward, source 2 from +range - step/2 downward
let up = period + step
let dn = period - step
let wup = up/2 - 125p
let wdn = dn/2 - 125p
let td1 = period - skew1 - range - (lead - 1)*step
let td2 = period - skew2 + range - step/2 + (lead - 1)*step
alter @vd1[pulse] = [ $&vsup 0 $&td1 125p 125p $&wup $&up ]
alter @vd2[pulse] = [ $&vsup 0 $&td2 125p 125p $&wdn $&dn ]
tran $&tstep $&tstop
wrdata bbpd.txt v(ck) v(d1) v(d2) v(xpd1.hold) v(xpd2.hold) v(xpd1.outp) v(xpd1.outm) v(xpd2.outp)
+ v(xpd2.outm) v(clk_capture) v(early1) v(early2)
.endc
.end
