lenvern static phase error breakdown at fixed loop codes, 800 MHz
* Run by bench/breakdown.py, which writes run.spice (.param and .csparam lines) in the run folder.
.include header.spice
.include cells.spice
.include {HIERARCHY}/replica.spice
.include {HIERARCHY}/mondet.spice
.include {HIERARCHY}/dll.spice
.include run.spice

* supplies
vcore vdd 0 {vdd}
vdqs vdd_dqs 0 {vdd}

* controller clock, pin and loads as in the loop bench
vsrc src 0 pulse(0 {vdd} {period} 125p 125p {period/2-125p} {period})
rsrc src ref_in 50
xcpad ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcdqs dqs_pad 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcwr clk_wr 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

xdll ref_in dqs_pad clk_wr clk_logic early mon_early
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25
+ swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6
+ mswa0 mswa1 mswa2 mswa3 mswa4 mswb1 mswb2 mswb3 mswb4 mswb5 mswb6 mon_en
+ vdd vdd_dqs 0 dll

* select lines, all low here and set by the control block
* The loop's logic holds them static in lock, so level sources stand in for its flops.
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0
vsel8 sel8 0 0
vsel9 sel9 0 0
vsel10 sel10 0 0
vsel11 sel11 0 0
vsel12 sel12 0 0
vsel13 sel13 0 0
vsel14 sel14 0 0
vsel15 sel15 0 0
vsel16 sel16 0 0
vsel17 sel17 0 0
vsel18 sel18 0 0
vsel19 sel19 0 0
vsel20 sel20 0 0
vsel21 sel21 0 0
vsel22 sel22 0 0
vsel23 sel23 0 0
vsel24 sel24 0 0
vsel25 sel25 0 0
vswa0 swa0 0 0
vswa1 swa1 0 0
vswa2 swa2 0 0
vswa3 swa3 0 0
vswa4 swa4 0 0
vswb1 swb1 0 0
vswb2 swb2 0 0
vswb3 swb3 0 0
vswb4 swb4 0 0
vswb5 swb5 0 0
vswb6 swb6 0 0
vmswa0 mswa0 0 0
vmswa1 mswa1 0 0
vmswa2 mswa2 0 0
vmswa3 mswa3 0 0
vmswa4 mswa4 0 0
vmswb1 mswb1 0 0
vmswb2 mswb2 0 0
vmswb3 mswb3 0 0
vmswb4 mswb4 0 0
vmswb5 mswb5 0 0
vmswb6 mswb6 0 0
vmon mon_en 0 0

.option method=trap
.save v(ref_in) v(xdll.rxo) v(xdll.ck) v(xdll.line) v(dqs_pad) v(clk_wr)
+ v(xdll.xrep.pad) v(xdll.xrep.rxo) v(xdll.fb) v(xdll.xpd.hold)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* Vectors made after a run belong to its plot and go with it, so every one is made here first.
let high = @vcore[dc]
let vh = high/2
let code = -1
let p = -1
let tstop = (settle_cycles + measure_cycles + 1)*period
let tsweep = (settle_cycles + 4)*period
let index = 0
let lower = period - sweep
let upper = period + sweep
let trial = lower
let width = 0
let decision_lower = -1
let decision_upper = -1
let tlast = -1
let tread = -1
let decision = -1
let count = settle_cycles + 2
let level = -1
alter vsel$&coarse_code dc = $&high

* Codes around the lock code, copy idle. Each run starts from the operating point, so
* settle_cycles pass before the edges are measured.
foreach offset -2 -1 0 1 2
  let code = fine_code + $offset
  foreach c 0 1 2 3 4
    foreach b 0 1 2 3 4
      let p = $b + $c
      if (2*$b + 5*$c - 4 = code) & (p >= 1) & (p <= 6)
        alter vswa$c dc = $&high
        alter vswb$&p dc = $&high
        tran $&tstep $&tstop
        set file = code{$&code}_copy_idle.txt
        wrdata $file v(ref_in) v(xdll.rxo) v(xdll.ck) v(xdll.line) v(dqs_pad) v(clk_wr) v(xdll.xrep.pad) v(xdll.xrep.rxo) v(xdll.fb) v(xdll.xpd.hold)
        destroy all
        alter vswa$c dc = 0
        alter vswb$&p dc = 0
      end
    end
  end
end

* Lock code with the monitor copy running at the same code, which must not move the loop's edges.
* The lock code stays selected for the detector runs below.
foreach c 0 1 2 3 4
  foreach b 0 1 2 3 4
    let p = $b + $c
    if (2*$b + 5*$c - 4 = fine_code) & (p >= 1) & (p <= 6)
      alter vswa$c dc = $&high
      alter vswb$&p dc = $&high
      alter vmswa$c dc = $&high
      alter vmswb$&p dc = $&high
    end
  end
end
alter vmon dc = $&high
tran $&tstep $&tstop
set file = code{$&fine_code}_copy_running.txt
wrdata $file v(ref_in) v(xdll.rxo) v(xdll.ck) v(xdll.line) v(dqs_pad) v(clk_wr) v(xdll.xrep.pad) v(xdll.xrep.rxo) v(xdll.fb) v(xdll.xpd.hold)
destroy all
alter vmon dc = 0

* Detector offset at its own clocks and edges: the period moves the feedback edge against
* the clock edge by the number of periods in the loop, while the codes stay fixed. A
* bisection on the period finds where the decision turns; the script reads the skew at the
* detector pins from each run.
while index lt bisections + 2
  if index = 1
    let trial = upper
  end
  if index gt 1
    let trial = (lower + upper)/2
  end
  let width = trial/2 - 125p
  alter @vsrc[pulse] = [ 0 $&high $&trial 125p 125p $&width $&trial ]
  tran $&tstep $&tsweep
  set file = sweep{$&index}.txt
  wrdata $file v(ref_in) v(xdll.rxo) v(xdll.ck) v(xdll.line) v(dqs_pad) v(clk_wr) v(xdll.xrep.pad) v(xdll.xrep.rxo) v(xdll.fb) v(xdll.xpd.hold)
  * decision after the last clock edge, from the detector's latch
  let tlast = -1
  let decision = -1
  meas tran tlast when v(xdll.ck)=$&vh rise=$&count
  let tread = tlast + 0.45*trial
  meas tran decision find v(xdll.xpd.hold) at=$&tread
  destroy all
  if tlast lt 0 | decision lt -0.5
    echo "breakdown_sweep_failed = $&index"
    quit 1
  end
  let level = decision gt vh
  if index = 0
    let decision_lower = level
  end
  if index = 1
    let decision_upper = level
    if decision_upper = decision_lower
      echo "breakdown_sweep_unbracketed = 1"
      quit 1
    end
  end
  if index gt 1
    if level = decision_lower
      let lower = trial
    else
      let upper = trial
    end
  end
  let index = index + 1
end
quit 0
.endc
.end
