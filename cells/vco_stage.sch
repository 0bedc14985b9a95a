v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
vco_stage.sch    starved ring stage with band capacitors
------------------------------------------------------------------------------} -400 -570 0 0 0.4 0.4 {}
C {iopin.sym} -400 -390 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -330 0 0 {name=p3 lab=in}
C {opin.sym} -400 -300 0 0 {name=p4 lab=out}
C {ipin.sym} -400 -270 0 0 {name=p5 lab=vn}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=vp}
C {ipin.sym} -400 -210 0 0 {name=p7 lab=c1}
C {ipin.sym} -400 -180 0 0 {name=p8 lab=c2}
C {ipin.sym} -400 -150 0 0 {name=p9 lab=c3}
C {ipin.sym} -400 -120 0 0 {name=p10 lab=c4}
C {ipin.sym} -400 -90 0 0 {name=p11 lab=c5}
C {ipin.sym} -400 -60 0 0 {name=p12 lab=c6}
C {ipin.sym} -400 -30 0 0 {name=p13 lab=c7}
T {Fixed leg} 0 0 0 0 0.3 0.3 {}
C {pfet.sym} 0 110 0 0 {name=N1 model=pmos_lvt l=40n nfin=230}
C {lab_pin.sym} 20 80 0 1 {name=l1 lab=out}
C {lab_pin.sym} -20 110 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l4 lab=vdd}
T {230 fins: unstarved pull-up, its share holds the tuning span near 19%} 180 100 0 0 0.2 0.2 {}
C {nfet.sym} 800 110 0 0 {name=N2 model=nmos_lvt l=40n nfin=230}
C {lab_pin.sym} 820 80 0 1 {name=l5 lab=out}
C {lab_pin.sym} 780 110 0 0 {name=l6 lab=in}
C {lab_pin.sym} 820 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 820 110 0 1 {name=l8 lab=vss}
T {230 fins: unstarved pull-down, as N1} 980 100 0 0 0.2 0.2 {}
T {Starved leg} 0 270 0 0 0.3 0.3 {}
C {pfet.sym} 0 380 0 0 {name=N3 model=pmos_lvt l=40n nfin=460}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=pa}
C {lab_pin.sym} -20 380 0 0 {name=l10 lab=vp}
C {lab_pin.sym} 20 410 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 380 0 1 {name=l12 lab=vdd}
T {460 fins: 8:1 mirror of the replica} 180 370 0 0 0.2 0.2 {}
C {pfet.sym} 800 380 0 0 {name=N4 model=pmos_lvt l=40n nfin=460}
C {lab_pin.sym} 820 350 0 1 {name=l13 lab=out}
C {lab_pin.sym} 780 380 0 0 {name=l14 lab=in}
C {lab_pin.sym} 820 410 0 1 {name=l15 lab=pa}
C {lab_pin.sym} 820 380 0 1 {name=l16 lab=vdd}
T {460 fins: twice the fixed leg, ring sized for about 4 mW} 980 370 0 0 0.2 0.2 {}
C {nfet.sym} 1600 380 0 0 {name=N5 model=nmos_lvt l=40n nfin=460}
C {lab_pin.sym} 1620 350 0 1 {name=l17 lab=out}
C {lab_pin.sym} 1580 380 0 0 {name=l18 lab=in}
C {lab_pin.sym} 1620 410 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 1620 380 0 1 {name=l20 lab=vss}
T {460 fins: as N4} 1780 370 0 0 0.2 0.2 {}
C {nfet.sym} 2400 380 0 0 {name=N6 model=nmos_lvt l=40n nfin=460}
C {lab_pin.sym} 2420 350 0 1 {name=l21 lab=nb}
C {lab_pin.sym} 2380 380 0 0 {name=l22 lab=vn}
C {lab_pin.sym} 2420 410 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2420 380 0 1 {name=l24 lab=vss}
T {460 fins: 8:1 mirror of the replica} 2580 370 0 0 0.2 0.2 {}
T {Fixed load} 0 540 0 0 0.3 0.3 {}
C {pfet.sym} 0 650 0 0 {name=N7 model=pmos_lvt l=40n nfin=1150}
C {lab_pin.sym} 20 620 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 650 0 0 {name=l26 lab=out}
C {lab_pin.sym} 20 680 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 650 0 1 {name=l28 lab=vdd}
T {1150 fins: MOS capacitor, puts band 0 at 9.6 GHz} 180 640 0 0 0.2 0.2 {}
C {nfet.sym} 800 650 0 0 {name=N8 model=nmos_lvt l=40n nfin=1150}
C {lab_pin.sym} 820 620 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 780 650 0 0 {name=l30 lab=out}
C {lab_pin.sym} 820 680 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 650 0 1 {name=l32 lab=vss}
T {1150 fins: pairs N7 for a flat C over the swing} 980 640 0 0 0.2 0.2 {}
T {Band segments} 0 810 0 0 0.3 0.3 {}
T {A segment is in when its c input is high. The switch passes at most about vdd - Vth,
so the pmos capacitor to vdd stays inverted over most of the swing.} 0 850 0 0 0.2 0.2 {}
C {nfet.sym} 0 980 0 0 {name=N9 model=nmos_lvt l=20n nfin=113}
C {lab_pin.sym} 20 950 0 1 {name=l33 lab=out}
C {lab_pin.sym} -20 980 0 0 {name=l34 lab=c1}
C {lab_pin.sym} 20 1010 0 1 {name=l35 lab=m1}
C {lab_pin.sym} 20 980 0 1 {name=l36 lab=vss}
T {113 fins: one switch fin per five capacitor fins, low series R} 180 970 0 0 0.2 0.2 {}
C {pfet.sym} 800 980 0 0 {name=N10 model=pmos_lvt l=40n nfin=566}
C {lab_pin.sym} 820 950 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 780 980 0 0 {name=l38 lab=m1}
C {lab_pin.sym} 820 1010 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 820 980 0 1 {name=l40 lab=vdd}
T {566 fins: step 1, 11% lower frequency} 980 970 0 0 0.2 0.2 {}
C {nfet.sym} 1600 980 0 0 {name=N11 model=nmos_lvt l=20n nfin=119}
C {lab_pin.sym} 1620 950 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1580 980 0 0 {name=l42 lab=c2}
C {lab_pin.sym} 1620 1010 0 1 {name=l43 lab=m2}
C {lab_pin.sym} 1620 980 0 1 {name=l44 lab=vss}
T {119 fins: one switch fin per five capacitor fins, low series R} 1780 970 0 0 0.2 0.2 {}
C {pfet.sym} 2400 980 0 0 {name=N12 model=pmos_lvt l=40n nfin=595}
C {lab_pin.sym} 2420 950 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2380 980 0 0 {name=l46 lab=m2}
C {lab_pin.sym} 2420 1010 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2420 980 0 1 {name=l48 lab=vdd}
T {595 fins: step 2, 11% lower frequency} 2580 970 0 0 0.2 0.2 {}
C {nfet.sym} 0 1140 0 0 {name=N13 model=nmos_lvt l=20n nfin=127}
C {lab_pin.sym} 20 1110 0 1 {name=l49 lab=out}
C {lab_pin.sym} -20 1140 0 0 {name=l50 lab=c3}
C {lab_pin.sym} 20 1170 0 1 {name=l51 lab=m3}
C {lab_pin.sym} 20 1140 0 1 {name=l52 lab=vss}
T {127 fins: one switch fin per five capacitor fins, low series R} 180 1130 0 0 0.2 0.2 {}
C {pfet.sym} 800 1140 0 0 {name=N14 model=pmos_lvt l=40n nfin=637}
C {lab_pin.sym} 820 1110 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 780 1140 0 0 {name=l54 lab=m3}
C {lab_pin.sym} 820 1170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 1140 0 1 {name=l56 lab=vdd}
T {637 fins: step 3, 11% lower frequency} 980 1130 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1140 0 0 {name=N15 model=nmos_lvt l=20n nfin=137}
C {lab_pin.sym} 1620 1110 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1580 1140 0 0 {name=l58 lab=c4}
C {lab_pin.sym} 1620 1170 0 1 {name=l59 lab=m4}
C {lab_pin.sym} 1620 1140 0 1 {name=l60 lab=vss}
T {137 fins: one switch fin per five capacitor fins, low series R} 1780 1130 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1140 0 0 {name=N16 model=pmos_lvt l=40n nfin=687}
C {lab_pin.sym} 2420 1110 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2380 1140 0 0 {name=l62 lab=m4}
C {lab_pin.sym} 2420 1170 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2420 1140 0 1 {name=l64 lab=vdd}
T {687 fins: step 4, 11% lower frequency} 2580 1130 0 0 0.2 0.2 {}
C {nfet.sym} 0 1300 0 0 {name=N17 model=nmos_lvt l=20n nfin=150}
C {lab_pin.sym} 20 1270 0 1 {name=l65 lab=out}
C {lab_pin.sym} -20 1300 0 0 {name=l66 lab=c5}
C {lab_pin.sym} 20 1330 0 1 {name=l67 lab=m5}
C {lab_pin.sym} 20 1300 0 1 {name=l68 lab=vss}
T {150 fins: one switch fin per five capacitor fins, low series R} 180 1290 0 0 0.2 0.2 {}
C {pfet.sym} 800 1300 0 0 {name=N18 model=pmos_lvt l=40n nfin=748}
C {lab_pin.sym} 820 1270 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 780 1300 0 0 {name=l70 lab=m5}
C {lab_pin.sym} 820 1330 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 820 1300 0 1 {name=l72 lab=vdd}
T {748 fins: step 5, 11% lower frequency} 980 1290 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1300 0 0 {name=N19 model=nmos_lvt l=20n nfin=163}
C {lab_pin.sym} 1620 1270 0 1 {name=l73 lab=out}
C {lab_pin.sym} 1580 1300 0 0 {name=l74 lab=c6}
C {lab_pin.sym} 1620 1330 0 1 {name=l75 lab=m6}
C {lab_pin.sym} 1620 1300 0 1 {name=l76 lab=vss}
T {163 fins: one switch fin per five capacitor fins, low series R} 1780 1290 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1300 0 0 {name=N20 model=pmos_lvt l=40n nfin=815}
C {lab_pin.sym} 2420 1270 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2380 1300 0 0 {name=l78 lab=m6}
C {lab_pin.sym} 2420 1330 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2420 1300 0 1 {name=l80 lab=vdd}
T {815 fins: step 6, 11% lower frequency} 2580 1290 0 0 0.2 0.2 {}
C {nfet.sym} 0 1460 0 0 {name=N21 model=nmos_lvt l=20n nfin=178}
C {lab_pin.sym} 20 1430 0 1 {name=l81 lab=out}
C {lab_pin.sym} -20 1460 0 0 {name=l82 lab=c7}
C {lab_pin.sym} 20 1490 0 1 {name=l83 lab=m7}
C {lab_pin.sym} 20 1460 0 1 {name=l84 lab=vss}
T {178 fins: one switch fin per five capacitor fins, low series R} 180 1450 0 0 0.2 0.2 {}
C {pfet.sym} 800 1460 0 0 {name=N22 model=pmos_lvt l=40n nfin=892}
C {lab_pin.sym} 820 1430 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 780 1460 0 0 {name=l86 lab=m7}
C {lab_pin.sym} 820 1490 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 820 1460 0 1 {name=l88 lab=vdd}
T {892 fins: step 7, 11% lower frequency} 980 1450 0 0 0.2 0.2 {}
