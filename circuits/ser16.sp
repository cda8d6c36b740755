* ser16: 16:4 serialiser tree, s[k] carries d[k], d[k+4], d[k+8] and d[k+12] in turn
.subckt ser16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g5 ck3g s0 s1 s2 s3 vdd vss

* 16 to 8 on ck1g5, u[j] carries d[j] then d[j+8]
Xfirst0 d0 d8 ck1g5 u0 vdd vss mux2
Xfirst1 d1 d9 ck1g5 u1 vdd vss mux2
Xfirst2 d2 d10 ck1g5 u2 vdd vss mux2
Xfirst3 d3 d11 ck1g5 u3 vdd vss mux2
Xfirst4 d4 d12 ck1g5 u4 vdd vss mux2
Xfirst5 d5 d13 ck1g5 u5 vdd vss mux2
Xfirst6 d6 d14 ck1g5 u6 vdd vss mux2
Xfirst7 d7 d15 ck1g5 u7 vdd vss mux2

* 8 to 4 on ck3g, s[k] carries u[k] then u[k+4]
Xsecond0 u0 u4 ck3g s0 vdd vss mux2
Xsecond1 u1 u5 ck3g s1 vdd vss mux2
Xsecond2 u2 u6 ck3g s2 vdd vss mux2
Xsecond3 u3 u7 ck3g s3 vdd vss mux2
.ends ser16
