* monitor detector: fine copy, finebuf, replica and detector
* The leaf cells come from the deck, which includes them first.

* The copy's finebuf carries the same loads as the loop's, so both outputs sit at one phase
* for one code; without them the copy runs about four fine steps early.
* The copy and its finebuf's rail inverter run from vdd_copy; finebuf's shifter and output
* inverters, the replica, detector and dummy inputs from vdd, as in the loop.
.subckt mondet in en swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6 clk capclk early vdd vdd_copy vss
xfine in en swa0 swa1 swa2 swa3 swa4 swb1 swb2 swb3 swb4 swb5 swb6 fout vdd_copy vss fine
xbuf fout line vdd_copy vdd vss finebuf
xrep line fb vdd vss replica
xpd clk fb capclk early vdd vss bbpd

* dummy driver inputs
xdqs_in line vdd vss gateload wn=10 wp=22 l=0.15
xclk_in line vdd vss gateload wn=0.9 wp=1.55 l=0.15
cwire line vss 15f
.ends mondet
