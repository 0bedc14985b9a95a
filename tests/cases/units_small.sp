* Parallel unit rows for tools/units.py
.subckt rows vdd vss a b out
N1[2] out a vss vss nmos_slvt l=500n nfin=1
C1 out vss 1f m=1
N1[1] out a vss vss nmos_slvt l=500n nfin=1

N1[0] out a vss vss nmos_slvt l=500n nfin=1
N2 out b vdd vdd pmos_slvt l=250n nfin=1 m=2
N3 out b vdd vdd pmos_slvt l=250n nfin=1
N4 out b vdd vdd pmos_slvt l=250n nfin=2
N5[1] out a vss vss nmos_slvt l=500n nfin=1 delvtrand=0.0031
N5[0] out a vss vss nmos_slvt l=500n nfin=1 delvtrand=-0.0124
N6 out a vss vss nmos_slvt
+ l=500n nfin=1
N7 out a vss vss nmos_slvt
+ l=500n nfin=1
.ends rows
.subckt other vss a out
N1 out a vss vss nmos_slvt l=500n nfin=1
.ends other
