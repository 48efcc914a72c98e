lenvern supply ripple: the assembled core at fixed codes with 10 MHz ripple on vdd and vdd_dqs
* Run by bench/supply.py, which writes run.spice (.param, and the rails' .ic or the pilot's
* measures), codes.spice (static selects at the corner's lock code, the copy off) and dll.spice
* (the core as built, or its variant with the lines on vdd).
.include header.spice
.include cells.spice
.include {ROOT}/spice/replica.spice
.include {ROOT}/spice/mondet.spice
.include dll.spice
.include run.spice

* supplies, rippled together from their mean after the lead-in
vcore vdd 0 sin({vdd} {ripple/2} {fripple} {tlead})
vdqs vdd_dqs 0 sin({vdd} {ripple/2} {fripple} {tlead})

* Controller clock: 50 ohm driver with 100 ps (10-90) edges, into the pin and its pad capacitance.
* The source itself is clean, so ref_in carries no ripple.
vsrc src 0 pulse(0 {vdd} {period} 125p 125p {period/2-125p} {period})
rsrc src ref_in 50
xcpad ref_in 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* loads, as in the loop bench
xcdqs dqs_pad 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcwr clk_wr 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* selects; the copy idles with mon_en low
.include codes.spice
vmon mon_en 0 0
xdll ref_in dqs_pad clk_wr clk_logic early mon_early
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25
+ swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6
+ mswa0 mswa1 mswa2 mswa3 mswa4 mswb1 mswb2 mswb3 mswb4 mswb5 mswb6 mon_en
+ vdd vdd_dqs 0 dll

* No device bypass, as in the loop deck.
.option method=trap
.save v(ref_in) v(dqs_pad)
.tran {tstep} {tstop}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
wrdata supply.txt v(ref_in) v(dqs_pad)
.endc
.end
