v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
refbuf.sch    reference receiver, two inverters
------------------------------------------------------------------------------} 0 -330 0 0 0.4 0.4 {}
N 60 -140 220 -140 {lab=vdd}
N 220 -140 620 -140 {lab=vdd}
N 220 -140 220 -90 {lab=vdd}
N 620 -140 620 -90 {lab=vdd}
N 60 140 220 140 {lab=vss}
N 220 140 620 140 {lab=vss}
N 220 90 220 140 {lab=vss}
N 620 90 620 140 {lab=vss}
N 60 0 180 0 {lab=in}
N 180 -60 180 0 {lab=in}
N 180 0 180 60 {lab=in}
N 220 -30 220 0 {lab=mid}
N 220 0 220 30 {lab=mid}
N 220 0 400 0 {lab=mid}
N 400 0 580 0 {lab=mid}
N 580 -60 580 0 {lab=mid}
N 580 0 580 60 {lab=mid}
N 620 -30 620 0 {lab=out}
N 620 0 620 30 {lab=out}
N 620 0 760 0 {lab=out}
C {iopin.sym} 60 -140 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 140 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 0 0 0 {name=p3 lab=in}
C {opin.sym} 760 0 0 0 {name=p4 lab=out}
C {lab_wire.sym} 400 0 0 0 {name=l5 lab=mid}
C {pfet.sym} 200 -60 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -60 0 1 {name=l1 lab=vdd}
T {2 fins: light load on the pad side} 250 -115 0 0 0.2 0.2 {}
C {nfet.sym} 200 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 60 0 1 {name=l2 lab=vss}
T {2 fins: FO3 into N3 and N4} 250 100 0 0 0.2 0.2 {}
C {pfet.sym} 600 -60 0 0 {name=N3 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 -60 0 1 {name=l3 lab=vdd}
T {6 fins: edges well inside 20 ps into the TA and a BUFx2} 650 -115 0 0 0.2 0.2 {}
C {nfet.sym} 600 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 620 60 0 1 {name=l4 lab=vss}
T {6 fins: edges well inside 20 ps into the TA and a BUFx2} 650 100 0 0 0.2 0.2 {}
