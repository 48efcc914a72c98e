* Coarse line, 26 NAND2-pair stages with a one-hot entry; out is the inverse of in
.include stage.spice

.subckt coarse in sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 out vdd vss

* Code k enters k + 1 stages before out, so sel0 enters at the last stage. Stages
* before the entry sit high and pass nothing.

* entry gates
XE0 in sel25 e0 vdd vss nand2 k=1
XE1 in sel24 e1 vdd vss nand2 k=1
XE2 in sel23 e2 vdd vss nand2 k=1
XE3 in sel22 e3 vdd vss nand2 k=1
XE4 in sel21 e4 vdd vss nand2 k=1
XE5 in sel20 e5 vdd vss nand2 k=1
XE6 in sel19 e6 vdd vss nand2 k=1
XE7 in sel18 e7 vdd vss nand2 k=1
XE8 in sel17 e8 vdd vss nand2 k=1
XE9 in sel16 e9 vdd vss nand2 k=1
XE10 in sel15 e10 vdd vss nand2 k=1
XE11 in sel14 e11 vdd vss nand2 k=1
XE12 in sel13 e12 vdd vss nand2 k=1
XE13 in sel12 e13 vdd vss nand2 k=1
XE14 in sel11 e14 vdd vss nand2 k=1
XE15 in sel10 e15 vdd vss nand2 k=1
XE16 in sel9 e16 vdd vss nand2 k=1
XE17 in sel8 e17 vdd vss nand2 k=1
XE18 in sel7 e18 vdd vss nand2 k=1
XE19 in sel6 e19 vdd vss nand2 k=1
XE20 in sel5 e20 vdd vss nand2 k=1
XE21 in sel4 e21 vdd vss nand2 k=1
XE22 in sel3 e22 vdd vss nand2 k=1
XE23 in sel2 e23 vdd vss nand2 k=1
XE24 in sel1 e24 vdd vss nand2 k=1
XE25 in sel0 e25 vdd vss nand2 k=1
Cin in vss 15f $ est. wire along the entry gates

* stages, the first one's idle input held high like the others
XH vss vdd h vdd vss nand2 k=1
XS0 h e0 s0 vdd vss stage k=1
XS1 s0 e1 s1 vdd vss stage k=1
XS2 s1 e2 s2 vdd vss stage k=1
XS3 s2 e3 s3 vdd vss stage k=1
XS4 s3 e4 s4 vdd vss stage k=1
XS5 s4 e5 s5 vdd vss stage k=1
XS6 s5 e6 s6 vdd vss stage k=1
XS7 s6 e7 s7 vdd vss stage k=1
XS8 s7 e8 s8 vdd vss stage k=1
XS9 s8 e9 s9 vdd vss stage k=1
XS10 s9 e10 s10 vdd vss stage k=1
XS11 s10 e11 s11 vdd vss stage k=1
XS12 s11 e12 s12 vdd vss stage k=1
XS13 s12 e13 s13 vdd vss stage k=1
XS14 s13 e14 s14 vdd vss stage k=1
XS15 s14 e15 s15 vdd vss stage k=1
XS16 s15 e16 s16 vdd vss stage k=1
XS17 s16 e17 s17 vdd vss stage k=1
XS18 s17 e18 s18 vdd vss stage k=1
XS19 s18 e19 s19 vdd vss stage k=1
XS20 s19 e20 s20 vdd vss stage k=1
XS21 s20 e21 s21 vdd vss stage k=1
XS22 s21 e22 s22 vdd vss stage k=1
XS23 s22 e23 s23 vdd vss stage k=1
XS24 s23 e24 s24 vdd vss stage k=1
XS25 s24 e25 out vdd vss stage k=1

.ends coarse
