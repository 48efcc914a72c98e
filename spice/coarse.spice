* Coarse line, 26 NAND2-pair stages with a one-hot entry; out is the inverse of in
* A dummy line of 16 stages on the same rail toggles 16 - k stages at code k, so that the rail
* carries 17 toggling stages at every code up to 16 and holds one level across the codes.
.include stage.spice

.subckt coarse in sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 out vdd vss

* Code k enters k + 1 stages before out, so sel0 enters at the last stage. Stages
* before the entry sit high and pass nothing.

* entry gates
XE0 in sel25 e0 vdd vss nand2 k=1 kp=2 $ pfets doubled: in swings to vdd, above the rail, and overdrives the stack
XE1 in sel24 e1 vdd vss nand2 k=1 kp=2
XE2 in sel23 e2 vdd vss nand2 k=1 kp=2
XE3 in sel22 e3 vdd vss nand2 k=1 kp=2
XE4 in sel21 e4 vdd vss nand2 k=1 kp=2
XE5 in sel20 e5 vdd vss nand2 k=1 kp=2
XE6 in sel19 e6 vdd vss nand2 k=1 kp=2
XE7 in sel18 e7 vdd vss nand2 k=1 kp=2
XE8 in sel17 e8 vdd vss nand2 k=1 kp=2
XE9 in sel16 e9 vdd vss nand2 k=1 kp=2
XE10 in sel15 e10 vdd vss nand2 k=1 kp=2
XE11 in sel14 e11 vdd vss nand2 k=1 kp=2
XE12 in sel13 e12 vdd vss nand2 k=1 kp=2
XE13 in sel12 e13 vdd vss nand2 k=1 kp=2
XE14 in sel11 e14 vdd vss nand2 k=1 kp=2
XE15 in sel10 e15 vdd vss nand2 k=1 kp=2
XE16 in sel9 e16 vdd vss nand2 k=1 kp=2
XE17 in sel8 e17 vdd vss nand2 k=1 kp=2
XE18 in sel7 e18 vdd vss nand2 k=1 kp=2
XE19 in sel6 e19 vdd vss nand2 k=1 kp=2
XE20 in sel5 e20 vdd vss nand2 k=1 kp=2
XE21 in sel4 e21 vdd vss nand2 k=1 kp=2
XE22 in sel3 e22 vdd vss nand2 k=1 kp=2
XE23 in sel2 e23 vdd vss nand2 k=1 kp=2
XE24 in sel1 e24 vdd vss nand2 k=1 kp=2
XE25 in sel0 e25 vdd vss nand2 k=1 kp=2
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
XS25a s24 e25 s25n vdd vss nand2 k=1 $ last stage, first half as the others
XS25b s25n vdd out vdd vss nand2 k=3 $ drives the cout wire and two cells' inputs, 16 fF

* Dummy line. Code k enters dummy stage k, so k stages fewer toggle as the main line toggles
* k more. Its entries hang on a buffer so that in sees one gate more, not sixteen.
XDB1 in vdd dn vdd vss nand2 k=1 $ one gate on in
XDB2 dn vdd din vdd vss nand2 k=2 $ fanout 4 into the half-size entries
Cdin din vss 9f $ est. wire, 16 of the 26 entries
XDE0 din sel0 de0 vdd vss nand2 k=0.5 $ smallest gate: only the selected one toggles, and din's load is the dummy's overhead
XDE1 din sel1 de1 vdd vss nand2 k=0.5
XDE2 din sel2 de2 vdd vss nand2 k=0.5
XDE3 din sel3 de3 vdd vss nand2 k=0.5
XDE4 din sel4 de4 vdd vss nand2 k=0.5
XDE5 din sel5 de5 vdd vss nand2 k=0.5
XDE6 din sel6 de6 vdd vss nand2 k=0.5
XDE7 din sel7 de7 vdd vss nand2 k=0.5
XDE8 din sel8 de8 vdd vss nand2 k=0.5
XDE9 din sel9 de9 vdd vss nand2 k=0.5
XDE10 din sel10 de10 vdd vss nand2 k=0.5
XDE11 din sel11 de11 vdd vss nand2 k=0.5
XDE12 din sel12 de12 vdd vss nand2 k=0.5
XDE13 din sel13 de13 vdd vss nand2 k=0.5
XDE14 din sel14 de14 vdd vss nand2 k=0.5
XDE15 din sel15 de15 vdd vss nand2 k=0.5
XDS0 h de0 d0 vdd vss stage k=1 $ idle input from XH
XDS1 d0 de1 d1 vdd vss stage k=1
XDS2 d1 de2 d2 vdd vss stage k=1
XDS3 d2 de3 d3 vdd vss stage k=1
XDS4 d3 de4 d4 vdd vss stage k=1
XDS5 d4 de5 d5 vdd vss stage k=1
XDS6 d5 de6 d6 vdd vss stage k=1
XDS7 d6 de7 d7 vdd vss stage k=1
XDS8 d7 de8 d8 vdd vss stage k=1
XDS9 d8 de9 d9 vdd vss stage k=1
XDS10 d9 de10 d10 vdd vss stage k=1
XDS11 d10 de11 d11 vdd vss stage k=1
XDS12 d11 de12 d12 vdd vss stage k=1
XDS13 d12 de13 d13 vdd vss stage k=1
XDS14 d13 de14 d14 vdd vss stage k=1
XDS15 d14 de15 d15 vdd vss stage k=1
XDL d15 vss dl vdd vss nand2 k=1 $ next stage's input, output held high

.ends coarse
