* rx bench: receiver delay against input edge, rxbuf edge and supply power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param period=1.25n
.csparam vsup={vdd}
.csparam period={period}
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

* receiver copies, one for each input edge (10 to 90%)
.subckt rx_case src vdd_rx vdd_buf vdd vss
Rs src pin 50 $ source impedance
Cpin pin vss 5f $ est. wire
XRX pin rxo vdd_rx vss rx
XBUF rxo bo vdd_buf vss rxbuf
XLOAD bo far clk vdd vss rxbuf_load
XDIV clk logic capclk vdd vss div8
Clogic logic vss 50f $ logic clock tree
XPD1 clk vss capclk e1 vdd vss bbpd
XPD2 clk vss capclk e2 vdd vss bbpd
Ce1 e1 vss 5f $ logic flop input
Ce2 e2 vss 5f $ logic flop input
.ends rx_case

* source edges: pulse rise time is 0 to 100%, so 10 to 90% is 0.8 of it
V50 s50 0 pulse(0 {vdd} 0.2n {50p/0.8} {50p/0.8} {period/2-50p/0.8} {period})
V100 s100 0 pulse(0 {vdd} 0.2n {100p/0.8} {100p/0.8} {period/2-100p/0.8} {period})
V150 s150 0 pulse(0 {vdd} 0.2n {150p/0.8} {150p/0.8} {period/2-150p/0.8} {period})
V200 s200 0 pulse(0 {vdd} 0.2n {200p/0.8} {200p/0.8} {period/2-200p/0.8} {period})
X50 s50 vdd vdd vdd 0 rx_case
X100 s100 vrx vbuf vdd 0 rx_case
X150 s150 vdd vdd vdd 0 rx_case
X200 s200 vdd vdd vdd 0 rx_case
VDD vdd 0 {vdd}
VRX vrx 0 {vdd} $ separate supplies of the 100 ps copy, for its power
VBUF vbuf 0 {vdd}

.options method=trap
.tran {period/50} {12*period}

.control
run
* A .meas that finds no edge keeps an old value, so every result starts out of range.
let rise_50 = -1
let fall_50 = -1
let rise_100 = -1
let fall_100 = -1
let rise_150 = -1
let fall_150 = -1
let rise_200 = -1
let fall_200 = -1
let buf_rise = -1
let buf_fall = -1
let far_tr = -1
let far_tf = -1
let near_tr = -1
let near_tf = -1
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let t0 = 4*period
let t1 = 12*period
meas tran rise_50 trig v(x50.pin) val=$&vh rise=5 targ v(x50.rxo) val=$&vh rise=5
meas tran fall_50 trig v(x50.pin) val=$&vh fall=5 targ v(x50.rxo) val=$&vh fall=5
meas tran rise_100 trig v(x100.pin) val=$&vh rise=5 targ v(x100.rxo) val=$&vh rise=5
meas tran fall_100 trig v(x100.pin) val=$&vh fall=5 targ v(x100.rxo) val=$&vh fall=5
meas tran rise_150 trig v(x150.pin) val=$&vh rise=5 targ v(x150.rxo) val=$&vh rise=5
meas tran fall_150 trig v(x150.pin) val=$&vh fall=5 targ v(x150.rxo) val=$&vh fall=5
meas tran rise_200 trig v(x200.pin) val=$&vh rise=5 targ v(x200.rxo) val=$&vh rise=5
meas tran fall_200 trig v(x200.pin) val=$&vh fall=5 targ v(x200.rxo) val=$&vh fall=5
meas tran buf_rise trig v(x100.pin) val=$&vh rise=5 targ v(x100.far) val=$&vh rise=5
meas tran buf_fall trig v(x100.pin) val=$&vh fall=5 targ v(x100.far) val=$&vh fall=5
meas tran far_tr trig v(x100.far) val=$&v10 rise=5 targ v(x100.far) val=$&v90 rise=5
meas tran far_tf trig v(x100.far) val=$&v90 fall=5 targ v(x100.far) val=$&v10 fall=5
meas tran near_tr trig v(x100.bo) val=$&v10 rise=5 targ v(x100.bo) val=$&v90 rise=5
meas tran near_tf trig v(x100.bo) val=$&v90 fall=5 targ v(x100.bo) val=$&v10 fall=5
meas tran irx avg i(vrx) from=$&t0 to=$&t1
meas tran ibuf avg i(vbuf) from=$&t0 to=$&t1
let ok = 1
if rise_50 lt 0 | rise_100 lt 0 | rise_150 lt 0 | rise_200 lt 0
  let ok = 0
end
if fall_50 lt 0 | fall_100 lt 0 | fall_150 lt 0 | fall_200 lt 0
  let ok = 0
end
if buf_rise lt 0 | buf_fall lt 0 | far_tr lt 0 | far_tf lt 0 | near_tr lt 0 | near_tf lt 0
  let ok = 0
end
echo "rx_valid = $&ok"
echo "rx_delay_rise_50 = $&rise_50"
echo "rx_delay_rise_100 = $&rise_100"
echo "rx_delay_rise_150 = $&rise_150"
echo "rx_delay_rise_200 = $&rise_200"
echo "rx_delay_fall_50 = $&fall_50"
echo "rx_delay_fall_100 = $&fall_100"
echo "rx_delay_fall_150 = $&fall_150"
echo "rx_delay_fall_200 = $&fall_200"
let slope_rise = (rise_200 - rise_50)/150p
let slope_fall = (fall_200 - fall_50)/150p
echo "rx_edge_sens_rise = $&slope_rise"
echo "rx_edge_sens_fall = $&slope_fall"
echo "rxbuf_far_delay_rise = $&buf_rise"
echo "rxbuf_far_delay_fall = $&buf_fall"
echo "rxbuf_far_edge_rise = $&far_tr"
echo "rxbuf_far_edge_fall = $&far_tf"
echo "rxbuf_near_edge_rise = $&near_tr"
echo "rxbuf_near_edge_fall = $&near_tf"
let prx = -irx*vsup
let pbuf = -ibuf*vsup
echo "rx_power = $&prx"
echo "rxbuf_power = $&pbuf"
quit 0
.endc
.end
