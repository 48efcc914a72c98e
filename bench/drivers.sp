* drivers bench: dqs_driver into 2 pF and clk_driver into 100 fF, delays, skew, edges and power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param period=1.25n
.csparam vsup={vdd}
.csparam period={period}
.include ../spice/rx.spice
.include ../spice/rxbuf.spice
.include ../spice/dqs_driver.spice
.include ../spice/clk_driver.spice

* edge source: rx and rxbuf give the drivers a real 50 to 60 ps input edge
VSRC src 0 pulse(0 {vdd} 0.2n 125p 125p {period/2-125p} {period})
Rs src pin 50 $ source impedance
Cpin pin 0 5f $ est. wire
XRX pin rxo vdd 0 rx
XBUF rxo line vdd 0 rxbuf
Cline line 0 20f $ est. wire to the three driver inputs

* DQS pad, 2 pF
XDQS line pad vdqs 0 dqs_driver
XCPAD pad 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* write clock and the replica copy, 100 fF each
XCLK line clk_wr vclk 0 clk_driver
XCWR clk_wr 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
XREP line rep vdd 0 clk_driver
XCREP rep 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* unloaded DQS driver, for the load-dependent part of the delay
XDQS0 line pad0 vdd 0 dqs_driver
Cpad0 pad0 0 5f $ est. wire

VDD vdd 0 {vdd}
VDQS vdqs 0 {vdd} $ pad driver supply, kept out of the core power
VCLK vclk 0 {vdd}

.save v(line) v(pad) v(clk_wr) v(pad0) i(vdqs) i(vclk)
.options method=trap
.tran {period/50} {10*period}

.control
run
let vh = vsup/2
let v10 = 0.1*vsup
let v90 = 0.9*vsup
let t0 = 4*period
let t1 = 8*period
let dqs_rise = -1
let dqs_fall = -1
let clk_rise = -1
let clk_fall = -1
let dqs0_rise = -1
let dqs0_fall = -1
let pad_tr = -1
let pad_tf = -1
let wr_tr = -1
let wr_tf = -1
let line_tr = -1
let line_tf = -1
let tr = -1
let tf = -1
meas tran tr when v(line)=$&vh rise=1 td=$&t0
meas tran tf when v(line)=$&vh fall=1 td=$&t0
meas tran dqs_rise trig v(line) val=$&vh rise=1 td=$&t0 targ v(pad) val=$&vh rise=1 td=$&tr
meas tran dqs_fall trig v(line) val=$&vh fall=1 td=$&t0 targ v(pad) val=$&vh fall=1 td=$&tf
meas tran clk_rise trig v(line) val=$&vh rise=1 td=$&t0 targ v(clk_wr) val=$&vh rise=1 td=$&tr
meas tran clk_fall trig v(line) val=$&vh fall=1 td=$&t0 targ v(clk_wr) val=$&vh fall=1 td=$&tf
meas tran dqs0_rise trig v(line) val=$&vh rise=1 td=$&t0 targ v(pad0) val=$&vh rise=1 td=$&tr
meas tran dqs0_fall trig v(line) val=$&vh fall=1 td=$&t0 targ v(pad0) val=$&vh fall=1 td=$&tf
meas tran pad_tr trig v(pad) val=$&v10 rise=1 td=$&tr targ v(pad) val=$&v90 rise=1 td=$&tr
meas tran pad_tf trig v(pad) val=$&v90 fall=1 td=$&tf targ v(pad) val=$&v10 fall=1 td=$&tf
meas tran wr_tr trig v(clk_wr) val=$&v10 rise=1 td=$&tr targ v(clk_wr) val=$&v90 rise=1 td=$&tr
meas tran wr_tf trig v(clk_wr) val=$&v90 fall=1 td=$&tf targ v(clk_wr) val=$&v10 fall=1 td=$&tf
meas tran line_tr trig v(line) val=$&v10 rise=1 td=$&t0 targ v(line) val=$&v90 rise=1 td=$&t0
meas tran line_tf trig v(line) val=$&v90 fall=1 td=$&t0 targ v(line) val=$&v10 fall=1 td=$&t0
meas tran idqs avg i(vdqs) from=$&t0 to=$&t1
meas tran iclk avg i(vclk) from=$&t0 to=$&t1

* a delay outside half a period means a missed edge
let ok = 1
if dqs_rise lt 0 | dqs_fall lt 0 | clk_rise lt 0 | clk_fall lt 0 | dqs0_rise lt 0 | dqs0_fall lt 0
  let ok = 0
end
if dqs_rise gt period/2 | dqs_fall gt period/2 | clk_rise gt period/2 | clk_fall gt period/2
  let ok = 0
end
if pad_tr lt 0 | pad_tf lt 0 | wr_tr lt 0 | wr_tf lt 0
  let ok = 0
end
let skew_rise = dqs_rise - clk_rise
let skew_fall = dqs_fall - clk_fall
let load_rise = dqs_rise - dqs0_rise
let load_fall = dqs_fall - dqs0_fall
let pdqs = -idqs*vsup
let pclk = -iclk*vsup
echo "drivers_valid = $&ok"
echo "dqs_delay_rise = $&dqs_rise"
echo "dqs_delay_fall = $&dqs_fall"
echo "clk_driver_delay_rise = $&clk_rise"
echo "clk_driver_delay_fall = $&clk_fall"
echo "dqs_minus_clk_rise = $&skew_rise"
echo "dqs_minus_clk_fall = $&skew_fall"
echo "dqs_load_delay_rise = $&load_rise"
echo "dqs_load_delay_fall = $&load_fall"
echo "dqs_pad_edge_rise = $&pad_tr"
echo "dqs_pad_edge_fall = $&pad_tf"
echo "clk_wr_edge_rise = $&wr_tr"
echo "clk_wr_edge_fall = $&wr_tf"
echo "driver_input_edge_rise = $&line_tr"
echo "driver_input_edge_fall = $&line_tf"
echo "dqs_driver_power = $&pdqs"
echo "clk_driver_power = $&pclk"
quit 0
.endc
.end
