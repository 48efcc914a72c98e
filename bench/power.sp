lenvern power by block in lock at 800 MHz, tt lock codes, monitor copy off and on
* The dll subcircuit is laid out here block by block, with the same nets and wire loads, so
* that each block has its own supply. Each supply carries the charge of the nets its block drives.
* The lines run from linereg's rails, and linereg has its own supply, so its current is its bias
* plus the lines'. The rails are split by the followers' drain currents, less each rail's bleeder.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param period=1.25n
.csparam vsup={vdd}
.csparam period={period}
.include ../spice/rx.spice
.include ../spice/rxbuf.spice
.include ../spice/div8.spice
.include ../spice/coarse.spice
.include ../spice/fine.spice
.include ../spice/finebuf.spice
.include ../spice/dqs_driver.spice
.include ../spice/clk_driver.spice
.include ../spice/bbpd.spice
.include ../spice/replica.spice
.include ../spice/linereg.spice

* supplies, one a block
vrx vdd_rx 0 {vdd}
vrxbuf vdd_rxbuf 0 {vdd}
vdiv vdd_div 0 {vdd}
vreg vdd_reg 0 {vdd} $ linereg, and through it the coarse line, both fine cells and finebufs' rail inverters
vbuf vdd_buf 0 {vdd} $ finebufs' shifters and output stages
vclk vdd_clk 0 {vdd}
vrep vdd_rep 0 {vdd}
vpd vdd_pd 0 {vdd}
vmrep vdd_mrep 0 {vdd}
vmpd vdd_mpd 0 {vdd}
vdqs vdd_dqs 0 {vdd} $ pad driver, outside the power row
vctl vdd_ctl 0 {vdd} $ select levels and the loop cell's enable

* controller clock, pin and loads as in the loop bench
vsrc src 0 pulse(0 {vdd} {period} 125p 125p {period/2-125p} {period})
rsrc src ref_in 50
xcpad ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcdqs dqs_pad 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcwr clk_wr 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* input
xrx ref_in rxo vdd_rx 0 rx
xrxbuf rxo ck vdd_rxbuf 0 rxbuf
xdiv ck clk_logic clk_capture vdd_div 0 div8
clogic clk_logic 0 50f $ logic clock tree

* quiet rails
xreg vdd_reg vdd_coarse vdd_line vdd_copy 0 linereg

* lines at the tt lock code of the lock code table: coarse 7, fine 8 (swa2, swb3)
* The rails start at their loaded levels at that code, from the same table, as in the loop deck.
.ic v(vdd_coarse)=1.5222 v(vdd_line)=1.5212 v(vdd_copy)=1.6560
xcoarse ck 0 0 0 0 0 0 0 vdd_ctl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cout vdd_coarse 0 coarse
xfine cout vdd_ctl 0 0 vdd_ctl 0 0 0 0 vdd_ctl 0 0 0 fout vdd_line 0 fine
xfinebuf fout line vdd_line vdd_buf 0 finebuf

* outputs
xdqs line dqs_pad vdd_dqs 0 dqs_driver
xclk line clk_wr vdd_clk 0 clk_driver

* detection
xrep line fb vdd_rep 0 replica
xpd ck fb clk_capture early vdd_pd 0 bbpd
cearly early 0 5f $ logic flop input

* monitor copy at the loop's code, enabled by mon_en
xmfine cout mon_en 0 0 vdd_ctl 0 0 0 0 vdd_ctl 0 0 0 mfout vdd_copy 0 fine
xmfinebuf mfout mline vdd_copy vdd_buf 0 finebuf
xmrep mline mfb vdd_mrep 0 replica
xmpd ck mfb clk_capture mon_early vdd_mpd 0 bbpd
cmon_early mon_early 0 5f $ logic flop input
xmdqs_in mline vdd_mrep 0 gateload wn=10 wp=22 l=0.15 $ dummy driver inputs, on vdd as in mondet
xmclk_in mline vdd_mrep 0 gateload wn=0.9 wp=1.55 l=0.15
cmwire mline 0 15f $ est. wire
vmon mon_en 0 0

* estimated wire loads
cw_ck ck 0 30f
cw_cout cout 0 10f
cw_line line 0 15f
cw_cap clk_capture 0 10f

.options method=trap
.save i(vrx) i(vrxbuf) i(vdiv) i(vreg) i(vbuf) i(vclk) i(vrep) i(vpd) i(vmrep) i(vmpd) i(vdqs)
+ v(ck) v(line) v(mline) v(dqs_pad) v(vdd_coarse) v(vdd_line) v(vdd_copy)
* followers' drain currents and the bleeders', for the split by rail (schematic device names)
.save @m.xreg.xfk1.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfk2.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfk3.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfk4.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfk5.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfl1.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfl2.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfl3.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfl4.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfl5.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfl6.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfl7.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfl8.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfl9.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfl10.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfl11.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfl12.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfc1.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfc2.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfc3.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfc4.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfc5.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfc6.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfc7.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfc8.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfc9.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfc10.msky130_fd_pr__nfet_03v3_nvt[id] @m.xreg.xfc11.msky130_fd_pr__nfet_03v3_nvt[id]
+ @m.xreg.xfc12.msky130_fd_pr__nfet_03v3_nvt[id]
.save @r.xreg.xbk.rend1[i] @r.xreg.xbl.rend1[i] @r.xreg.xbc.rend1[i]

.control
set num_threads=1
* Settle for 40 periods, then average over two logic cycles, a whole number of divider cycles.
* The rails start at their loaded levels; with the copy on, vdd_copy falls from its rest level
* to the line's, and the drift figures show whether each rail has come to rest.
* Vectors made after a run belong to its plot and go with it, so every one is made here first.
let t0 = 41*period
let t1 = 57*period
let tmid = 49*period
let tstep = period/50
let valid = 1
let vh = vsup/2
let p = 0
let core = 0
let core_off = 0
let core_on = 0
let lines = 0
let bias = 0
let filter = 0
let drift = 0
let edges = -1
let pad_edges = -1
let copy_edges = -1
foreach block rx rxbuf div reg buf clk rep pd mrep mpd dqs
  let i_$block = 1
end
let bleed = 0
foreach rail coarse line copy
  let f_$rail = -1
  let b_$rail = -1
  let v_$rail = -1
  let va_$rail = -1
  let vb_$rail = -1
end
foreach copy 0 1
  set state = off
  if $copy = 1
    set state = on
    alter vmon dc = $&vsup
  end
  tran $&tstep $&t1
  * A .meas that finds nothing keeps its old value, so each result starts at an impossible sign.
  foreach block rx rxbuf div reg buf clk rep pd mrep mpd dqs
    let i_$block = 1
    meas tran i_$block avg i(v$block) from=$&t0 to=$&t1
    if i_$block gt 0
      let valid = 0
    end
    let p = -1e6*vsup*i_$block
    echo "power_{$block}_copy_{$state}_uw = $&p"
  end
  let core = -1e3*vsup*(i_rx + i_rxbuf + i_div + i_reg + i_buf + i_clk + i_rep + i_pd + i_mrep + i_mpd)
  echo "power_core_copy_{$state}_mw = $&core"
  let core_{$state} = core

  * each rail: followers' current less its bleeder's is the lines' current, drawn from vdd
  let id_coarse = @m.xreg.xfk1.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_coarse = id_coarse + @m.xreg.xfk2.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_coarse = id_coarse + @m.xreg.xfk3.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_coarse = id_coarse + @m.xreg.xfk4.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_coarse = id_coarse + @m.xreg.xfk5.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = @m.xreg.xfl1.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = id_line + @m.xreg.xfl2.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = id_line + @m.xreg.xfl3.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = id_line + @m.xreg.xfl4.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = id_line + @m.xreg.xfl5.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = id_line + @m.xreg.xfl6.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = id_line + @m.xreg.xfl7.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = id_line + @m.xreg.xfl8.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = id_line + @m.xreg.xfl9.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = id_line + @m.xreg.xfl10.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = id_line + @m.xreg.xfl11.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_line = id_line + @m.xreg.xfl12.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = @m.xreg.xfc1.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = id_copy + @m.xreg.xfc2.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = id_copy + @m.xreg.xfc3.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = id_copy + @m.xreg.xfc4.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = id_copy + @m.xreg.xfc5.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = id_copy + @m.xreg.xfc6.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = id_copy + @m.xreg.xfc7.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = id_copy + @m.xreg.xfc8.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = id_copy + @m.xreg.xfc9.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = id_copy + @m.xreg.xfc10.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = id_copy + @m.xreg.xfc11.msky130_fd_pr__nfet_03v3_nvt[id]
  let id_copy = id_copy + @m.xreg.xfc12.msky130_fd_pr__nfet_03v3_nvt[id]
  let ib_coarse = @r.xreg.xbk.rend1[i]
  let ib_line = @r.xreg.xbl.rend1[i]
  let ib_copy = @r.xreg.xbc.rend1[i]
  let lines = 0
  let bleed = 0
  foreach rail coarse line copy
    let f_$rail = -1
    let b_$rail = -1
    let v_$rail = -1
    let va_$rail = -1
    let vb_$rail = -1
    meas tran f_$rail avg id_$rail from=$&t0 to=$&t1
    meas tran b_$rail avg ib_$rail from=$&t0 to=$&t1
    meas tran v_$rail avg v(vdd_$rail) from=$&t0 to=$&t1
    meas tran va_$rail avg v(vdd_$rail) from=$&t0 to=$&tmid
    meas tran vb_$rail avg v(vdd_$rail) from=$&tmid to=$&t1
    if f_$rail lt 0 | b_$rail lt 0 | v_$rail lt 0 | va_$rail lt 0 | vb_$rail lt 0
      let valid = 0
    end
    let p = 1e6*vsup*(f_$rail - b_$rail)
    echo "power_lines_{$rail}_copy_{$state}_uw = $&p"
    let p = v_$rail
    echo "rail_{$rail}_copy_{$state}_v = $&p"
    * the rail must not still be moving: its level in each half of the window
    let drift = 1e3*abs(vb_$rail - va_$rail)
    echo "rail_{$rail}_drift_copy_{$state}_mv = $&drift"
    let lines = lines + f_$rail - b_$rail
    let bleed = bleed + b_$rail
  end
  let p = 1e6*vsup*lines
  echo "power_lines_copy_{$state}_uw = $&p"
  * linereg's own current: its supply's less the lines'; the gate filters' share must be near zero
  let bias = -1e6*i_reg - 1e6*lines
  let filter = bias - 1e6*bleed
  echo "reg_bias_copy_{$state}_ua = $&bias"
  echo "reg_filter_copy_{$state}_ua = $&filter"
  if abs(filter) gt 5
    let valid = 0
  end

  * edges must reach the line, the pad and, with the copy on, the copy's line
  let edges = -1
  let pad_edges = -1
  let copy_edges = -1
  meas tran edges trig v(line) val=$&vh rise=3 targ v(line) val=$&vh rise=4
  meas tran pad_edges trig v(dqs_pad) val=$&vh rise=3 targ v(dqs_pad) val=$&vh rise=4
  if edges lt 0 | pad_edges lt 0
    let valid = 0
  end
  if $copy = 1
    meas tran copy_edges trig v(mline) val=$&vh rise=3 targ v(mline) val=$&vh rise=4
    if copy_edges lt 0
      let valid = 0
    end
  end
  destroy all
end

* The monitor runs its copy at most one window in eight, at the smallest idle gap.
let average = core_off + (core_on - core_off)/8
echo "power_core_monitor_average_mw = $&average"
echo "power_valid = $&valid"
quit 0
.endc
.end
