v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
refbuf.sch    reference receiver, two inverters
------------------------------------------------------------------------------} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=in}
C {opin.sym} -400 -30 0 0 {name=p4 lab=out}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: light load on the pad side} 180 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vss}
T {2 fins: FO3 into N3 and N4} 980 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=out}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=vdd}
T {6 fins: edges well inside 20 ps into the TA and a BUFx2} 1780 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2400 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 2420 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l16 lab=vss}
T {6 fins: edges well inside 20 ps into the TA and a BUFx2} 2580 -10 0 0 0.2 0.2 {}
