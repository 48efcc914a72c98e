* bbpd bench: decision against d-to-clk skew in both sweep directions, offset, regeneration and capture
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param period=1.25n
.param step=1p
.param start=-20p
.csparam vsup={vdd}
.csparam period={period}
.csparam step={step}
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

* reference or feedback path: receiver, rxbuf and its load
.subckt edge_path src out vdd vss
Rs src pin 50 $ source impedance
Cpin pin vss 5f $ est. wire
XRX pin rxo vdd vss rx
XBUF rxo bo vdd vss rxbuf
XLOAD bo far out vdd vss rxbuf_load
.ends edge_path

* clk path with the divider; the two detectors under test are its two bbpd loads
VCK sck 0 pulse(0 {vdd} 1n 125p 125p {period/2-125p} {period})
XCK sck clk vdd 0 edge_path
XDIV clk logic capclk vdd 0 div8
Clogic logic 0 50f $ logic clock tree

* feedback paths, one sliding later by one step a cycle and one sliding earlier
* The skew is read at the detector pins, so the path delays drop out.
VUP sup 0 pulse(0 {vdd} {1n+start-6*step} 125p 125p {period/2-125p} {period+step})
* Its edges are 1 ps shorter so that its breakpoints never land on those of VUP.
VDN sdn 0 pulse(0 {vdd} {1n-start+6*step} 124p 124p {period/2-124p} {period-step})
XUP sup dup vdd 0 edge_path
XDN sdn ddn vdd 0 edge_path
XPUP clk dup capclk early_up vpd 0 bbpd
XPDN clk ddn capclk early_dn vdd 0 bbpd
Ce1 early_up 0 5f $ logic flop input
Ce2 early_dn 0 5f $ logic flop input
VDD vdd 0 {vdd}
VPD vpd 0 {vdd} $ detector supply, for its power

.save v(clk) v(dup) v(ddn) v(capclk) v(early_up) v(early_dn) v(xpup.hold) v(xpdn.hold)
+ v(xpup.outp) v(xpup.outm) v(xpdn.outp) v(xpdn.outm) i(vpd)
* The offset is read to a fraction of a picosecond, so the step is the jitter grade of 200 a cycle.
.options method=trap
.tran {period/200} {48*period}

.control
run
let vh = vsup/2
let valid = 1
let slowest = 0
let tfirst = 1n + 5.5*period

* sweep up
let k = 6
let last = -1
let flips = 0
let offset_up = 0
let first_up = -1
while k lt 47
  let tg = 1n + (k - 1.5)*period
  let tck = -1
  let tdd = -1
  let dec = -1
  meas tran tck when v(clk)=$&vh rise=1 td=$&tg
  let tw = tck - period/2
  meas tran tdd when v(dup)=$&vh rise=1 td=$&tw
  let tat = tck + 0.45*period
  meas tran dec find v(xpup.hold) at=$&tat
  let tm = -1
  let tp = -1
  meas tran tm when v(xpup.outm)=$&vh fall=1 td=$&tck
  meas tran tp when v(xpup.outp)=$&vh fall=1 td=$&tck
  let tres = period
  if tm gt tck & tm lt tat
    let tres = tm - tck
  end
  if tp gt tck & tp lt tat & tp - tck lt tres
    let tres = tp - tck
  end
  if tres gt slowest
    let slowest = tres
  end
  if tck lt 0 | tdd lt 0 | dec lt -0.5 | tres ge period
    let valid = 0
  end
  let skew = tdd - tck
  let bit = dec gt vh
  if first_up lt 0
    let first_up = bit
  end
  if last ge 0 & bit ne last
    let flips = flips + 1
    let offset_up = skew - step/2
  end
  let last = bit
  let k = k + 1
end
let flips_up = flips

* sweep dn
let k = 6
let last = -1
let flips = 0
let offset_dn = 0
let first_dn = -1
while k lt 47
  let tg = 1n + (k - 1.5)*period
  let tck = -1
  let tdd = -1
  let dec = -1
  meas tran tck when v(clk)=$&vh rise=1 td=$&tg
  let tw = tck - period/2
  meas tran tdd when v(ddn)=$&vh rise=1 td=$&tw
  let tat = tck + 0.45*period
  meas tran dec find v(xpdn.hold) at=$&tat
  let tm = -1
  let tp = -1
  meas tran tm when v(xpdn.outm)=$&vh fall=1 td=$&tck
  meas tran tp when v(xpdn.outp)=$&vh fall=1 td=$&tck
  let tres = period
  if tm gt tck & tm lt tat
    let tres = tm - tck
  end
  if tp gt tck & tp lt tat & tp - tck lt tres
    let tres = tp - tck
  end
  if tres gt slowest
    let slowest = tres
  end
  if tck lt 0 | tdd lt 0 | dec lt -0.5 | tres ge period
    let valid = 0
  end
  let skew = tdd - tck
  let bit = dec gt vh
  if first_dn lt 0
    let first_dn = bit
  end
  if last ge 0 & bit ne last
    let flips = flips + 1
    let offset_dn = skew + step/2
  end
  let last = bit
  let k = k + 1
end
let flips_dn = flips

* capture: early must copy the latch at each capclk edge
let capture_errors = 0
let j = 1
while j le 4
  let tcap = -1
  let hb = -1
  let ea = -1
  let tw = 10n
  meas tran tcap when v(capclk)=$&vh rise=$&j td=$&tw
  let tb = tcap - 20p
  let ta = tcap + 0.3*period
  meas tran hb find v(xpup.hold) at=$&tb
  meas tran ea find v(early_up) at=$&ta
  if tcap lt 0 | hb lt -0.5 | ea lt -0.5 | (hb gt vh) ne (ea gt vh)
    let capture_errors = capture_errors + 1
  end
  let j = j + 1
end
let te = -1
let tc = -1
meas tran te when v(early_up)=$&vh cross=1 td=$&tw
let tb = te - period
meas tran tc when v(capclk)=$&vh rise=1 td=$&tb
let cdel = te - tc
if te lt 0 | tc lt 0
  let cdel = -1
end
let offset = (offset_up + offset_dn)/2
let hyst = offset_up - offset_dn
let t0 = 10n
let t1 = 40n
meas tran ipd avg i(vpd) from=$&t0 to=$&t1
let ppd = -ipd*vsup
if flips_up ne 1 | flips_dn ne 1 | first_up ne 1 | first_dn ne 0
  let valid = 0
end
echo "bbpd_valid = $&valid"
echo "bbpd_offset = $&offset"
echo "bbpd_hysteresis = $&hyst"
echo "bbpd_slowest_decision = $&slowest"
echo "bbpd_capture_errors = $&capture_errors"
echo "bbpd_capture_delay = $&cdel"
echo "bbpd_power_800 = $&ppd"
echo "bbpd_flips_up = $&flips_up"
echo "bbpd_flips_dn = $&flips_dn"
echo "bbpd_first_up = $&first_up"
echo "bbpd_first_dn = $&first_dn"
echo "bbpd_offset_up = $&offset_up"
echo "bbpd_offset_dn = $&offset_dn"
quit 0
.endc
.end
