lenvern power-up settling of linereg's rails, lines unclocked, kit resistors for their loads
* vdd ramps from 0 to the corner's value in 100 ns; a slower ramp leaves the gate filters less
* far behind, so the hold measured here covers it. The hold is the time from the ramp's end
* until each rail stays within 2 mV of its level at the end of the run.
* Each rail's resistor draws the average current of its lines at 800 MHz in lock at tt with the
* copy off (power bench, tt lock code 6/10, 2026-12-22): coarse 132 uA, loop fine cell and
* finebuf 0.99 mA, copy 8.2 uA. The copy is off from power-up until the loop has locked.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param tramp=100n
.csparam vsup={vdd}
.csparam tramp={tramp}
.include ../spice/linereg.spice
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/finebuf.spice

vsup vdd 0 pwl(0 0 {tramp} {vdd})
xreg vdd vdd_coarse vdd_line vdd_copy 0 linereg

* load stand-ins
xrk vdd_coarse 0 0 sky130_fd_pr__res_xhigh_po w=1 l=5.5 $ 132 uA at 1.546 V, tt
xrl vdd_line 0 0 sky130_fd_pr__res_high_po w=4 l=17.8 $ 0.99 mA at 1.520 V, tt
xrc vdd_copy 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=27.5 $ 8.2 uA at 1.666 V, tt

* lines on their rails, input low, code 0 as after reset
xcoarse 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cout vdd_coarse 0 coarse
xfine cout vdd vdd 0 0 0 0 0 vdd 0 0 0 0 fout vdd_line 0 fine
xfinebuf fout line vdd_line vdd 0 finebuf
xmfine cout 0 vdd 0 0 0 0 0 vdd 0 0 0 0 mfout vdd_copy 0 fine
xmfinebuf mfout mline vdd_copy vdd 0 finebuf

.options method=trap
.save v(vdd) v(vdd_coarse) v(vdd_line) v(vdd_copy) v(xreg.gl) v(xreg.gc)

.control
set num_threads=1
let tstop = 40u
let tlate = 30u
let tmax = 20n
let tfirst = 5n
let band = 2m
let valid = 1
let worst = -1
let hold = -1
let vfinal = -1
let vlate = -1
let tcross = -1
let p = 0
tran $&tfirst $&tstop 0 $&tmax
* A .meas that finds nothing keeps its old value, so each result starts at an impossible sign.
foreach rail vdd_coarse vdd_line vdd_copy
  let vfinal = -1
  let vlate = -1
  let tcross = -1
  meas tran vfinal find v($rail) at=$&tstop
  meas tran vlate find v($rail) at=$&tlate
  if vfinal lt 0 | vlate lt 0
    let valid = 0
  end
  * still moving at the end: no final level to settle to
  if abs(vfinal - vlate) gt band/10
    let valid = 0
  end
  let err = abs(v($rail) - vfinal)
  meas tran tcross when err=$&band cross=last
  if tcross lt 0
    let valid = 0
  end
  let hold = 1e6*(tcross - tramp)
  echo "settle_{$rail}_us = $&hold"
  let p = vfinal
  echo "final_{$rail}_v = $&p"
  let p = 1e3*(vsup - vfinal)
  echo "drop_{$rail}_mv = $&p"
  let p = 1e6*abs(vfinal - vlate)
  echo "late_move_{$rail}_uv = $&p"
  if hold gt worst
    let worst = hold
  end
end
* gate filters, for reference: they settle to vdd
foreach gate gl gc
  let vfinal = -1
  let vlate = -1
  let tcross = -1
  meas tran vfinal find v(xreg.$gate) at=$&tstop
  meas tran vlate find v(xreg.$gate) at=$&tlate
  if vfinal lt 0 | vlate lt 0
    let valid = 0
  end
  * still moving at the end: no final level to settle to
  if abs(vfinal - vlate) gt band/10
    let valid = 0
  end
  let err = abs(v(xreg.$gate) - vfinal)
  meas tran tcross when err=$&band cross=last
  if tcross lt 0
    let valid = 0
  end
  let hold = 1e6*(tcross - tramp)
  echo "settle_gate_{$gate}_us = $&hold"
  let p = vfinal
  echo "final_gate_{$gate}_v = $&p"
  let p = 1e3*(vsup - vfinal)
  echo "drop_gate_{$gate}_mv = $&p"
  let p = 1e6*abs(vfinal - vlate)
  echo "late_move_gate_{$gate}_uv = $&p"
end
echo "settle_us = $&worst"
echo "settling_valid = $&valid"
quit 0
.endc
.end
