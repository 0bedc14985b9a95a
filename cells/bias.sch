v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bias.sch    weak-inversion beta multiplier, 20 uA
------------------------------------------------------------------------------} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -60 0 0 {name=p3 lab=vbn}
C {opin.sym} -400 -30 0 0 {name=p4 lab=vbp}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=core_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=core_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {weak inversion at 3.4 uA} 180 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=core_p}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=core_n}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=core_r}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vss}
T {K = 8: 57 mV across R1} 980 -10 0 0 0.2 0.2 {}
C {res.sym} 1600 0 0 0 {name=R1 value="\{16.9k*rscale\}" m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l9 lab=core_r}
C {lab_pin.sym} 1600 30 0 1 {name=l10 lab=vss}
T {3.4 uA core at tt} 1780 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 0 0 {name=N3 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2420 -30 0 1 {name=l11 lab=core_n}
C {lab_pin.sym} 2380 0 0 0 {name=l12 lab=core_p}
C {lab_pin.sym} 2420 30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l14 lab=vdd}
T {1:1 core mirror} 2580 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=N4 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=core_p}
C {lab_pin.sym} -20 160 0 0 {name=l16 lab=core_p}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l18 lab=vdd}
T {1:1 core mirror} 180 150 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=N5 model=pmos_lvt l=40n nfin=20}
C {lab_pin.sym} 820 130 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 780 160 0 0 {name=l20 lab=core_p}
C {lab_pin.sym} 820 190 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 820 160 0 1 {name=l22 lab=vdd}
T {5x core: 20 uA} 980 150 0 0 0.2 0.2 {}
C {nfet.sym} 1600 160 0 0 {name=N6 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 130 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 1580 160 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 1620 190 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1620 160 0 1 {name=l26 lab=vss}
T {pump NMOS unit} 1780 150 0 0 0.2 0.2 {}
C {nfet.sym} 2400 160 0 0 {name=N7 model=nmos_lvt l=40n nfin=38}
C {lab_pin.sym} 2420 130 0 1 {name=l27 lab=vbp}
C {lab_pin.sym} 2380 160 0 0 {name=l28 lab=core_n}
C {lab_pin.sym} 2420 190 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2420 160 0 1 {name=l30 lab=vss}
T {38 fins: 20 uA at its higher Vds} 2580 150 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N8 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 20 290 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} -20 320 0 0 {name=l32 lab=vbp}
C {lab_pin.sym} 20 350 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l34 lab=vdd}
T {pump PMOS unit} 180 310 0 0 0.2 0.2 {}
C {pfet.sym} 800 320 0 0 {name=N9 model=pmos_lvt l=400n nfin=1}
C {lab_pin.sym} 820 290 0 1 {name=l35 lab=start}
C {lab_pin.sym} 780 320 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 820 350 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 820 320 0 1 {name=l38 lab=vdd}
T {long and weak: start-up pull-up} 980 310 0 0 0.2 0.2 {}
C {nfet.sym} 1600 320 0 0 {name=N10 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 1620 290 0 1 {name=l39 lab=start}
C {lab_pin.sym} 1580 320 0 0 {name=l40 lab=core_n}
C {lab_pin.sym} 1620 350 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1620 320 0 1 {name=l42 lab=vss}
T {4x core: holds start low} 1780 310 0 0 0.2 0.2 {}
C {nfet.sym} 2400 320 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 290 0 1 {name=l43 lab=core_p}
C {lab_pin.sym} 2380 320 0 0 {name=l44 lab=start}
C {lab_pin.sym} 2420 350 0 1 {name=l45 lab=core_n}
C {lab_pin.sym} 2420 320 0 1 {name=l46 lab=vss}
T {kicks the core on} 2580 310 0 0 0.2 0.2 {}
