v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
ta_enable.sch    matched enable lines and chain start of the TA
------------------------------------------------------------------------------} -400 -390 0 0 0.4 0.4 {}
C {iopin.sym} -400 -210 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -150 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=ta_en}
C {opin.sym} -400 -90 0 0 {name=p5 lab=en}
C {opin.sym} -400 -60 0 0 {name=p6 lab=enb}
C {opin.sym} -400 -30 0 0 {name=p7 lab=start}
T {Gated NAND2 of in and ta_en} 0 0 0 0 0.3 0.3 {}
C {pfet.sym} 0 110 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 80 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 110 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l4 lab=vdd}
T {2 fins: NAND2, drives b and the TG} 180 100 0 0 0.2 0.2 {}
C {pfet.sym} 800 110 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 80 0 1 {name=l5 lab=a}
C {lab_pin.sym} 780 110 0 0 {name=l6 lab=ta_en}
C {lab_pin.sym} 820 140 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 820 110 0 1 {name=l8 lab=vdd}
T {2 fins: holds a high in bypass} 980 100 0 0 0.2 0.2 {}
C {nfet.sym} 1600 110 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 80 0 1 {name=l9 lab=a}
C {lab_pin.sym} 1580 110 0 0 {name=l10 lab=in}
C {lab_pin.sym} 1620 140 0 1 {name=l11 lab=ax}
C {lab_pin.sym} 1620 110 0 1 {name=l12 lab=vss}
T {2 fins: in next to the output} 1780 100 0 0 0.2 0.2 {}
C {nfet.sym} 2400 110 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 80 0 1 {name=l13 lab=ax}
C {lab_pin.sym} 2380 110 0 0 {name=l14 lab=ta_en}
C {lab_pin.sym} 2420 140 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2420 110 0 1 {name=l16 lab=vss}
T {2 fins: ta_en static, at the rail} 2580 100 0 0 0.2 0.2 {}
T {En path, two inversions after a} 0 270 0 0 0.3 0.3 {}
C {pfet.sym} 0 380 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 350 0 1 {name=l17 lab=b}
C {lab_pin.sym} -20 380 0 0 {name=l18 lab=a}
C {lab_pin.sym} 20 410 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 380 0 1 {name=l20 lab=vdd}
T {2 fins: delay equal to the TG} 180 370 0 0 0.2 0.2 {}
C {nfet.sym} 800 380 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 350 0 1 {name=l21 lab=b}
C {lab_pin.sym} 780 380 0 0 {name=l22 lab=a}
C {lab_pin.sym} 820 410 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 380 0 1 {name=l24 lab=vss}
T {2 fins: delay equal to the TG} 980 370 0 0 0.2 0.2 {}
C {pfet.sym} 1600 380 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 350 0 1 {name=l25 lab=en}
C {lab_pin.sym} 1580 380 0 0 {name=l26 lab=b}
C {lab_pin.sym} 1620 410 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1620 380 0 1 {name=l28 lab=vdd}
T {4 fins: 10 ps edge on 10 cells} 1780 370 0 0 0.2 0.2 {}
C {nfet.sym} 2400 380 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 350 0 1 {name=l29 lab=en}
C {lab_pin.sym} 2380 380 0 0 {name=l30 lab=b}
C {lab_pin.sym} 2420 410 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2420 380 0 1 {name=l32 lab=vss}
T {4 fins: 10 ps edge on 10 cells} 2580 370 0 0 0.2 0.2 {}
T {Enb path, TG in place of an inversion} 0 540 0 0 0.3 0.3 {}
C {nfet.sym} 0 650 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 620 0 1 {name=l33 lab=c}
C {lab_pin.sym} -20 650 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 20 680 0 1 {name=l35 lab=a}
C {lab_pin.sym} 20 650 0 1 {name=l36 lab=vss}
T {2 fins: TG, matches N5 and N6} 180 640 0 0 0.2 0.2 {}
C {pfet.sym} 800 650 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 620 0 1 {name=l37 lab=c}
C {lab_pin.sym} 780 650 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 820 680 0 1 {name=l39 lab=a}
C {lab_pin.sym} 820 650 0 1 {name=l40 lab=vdd}
T {2 fins: TG, matches N5 and N6} 980 640 0 0 0.2 0.2 {}
C {pfet.sym} 1600 650 0 0 {name=N11 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 620 0 1 {name=l41 lab=enb}
C {lab_pin.sym} 1580 650 0 0 {name=l42 lab=c}
C {lab_pin.sym} 1620 680 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 650 0 1 {name=l44 lab=vdd}
T {4 fins: same as N9} 1780 640 0 0 0.2 0.2 {}
C {nfet.sym} 2400 650 0 0 {name=N12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 620 0 1 {name=l45 lab=enb}
C {lab_pin.sym} 2380 650 0 0 {name=l46 lab=c}
C {lab_pin.sym} 2420 680 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2420 650 0 1 {name=l48 lab=vss}
T {4 fins: same as N10} 2580 640 0 0 0.2 0.2 {}
T {Chain start, replica of the enb path} 0 810 0 0 0.3 0.3 {}
T {The start output copies the enb path and its load, so the chain edge and the other chain's enables track over corners.
The 14-fin dummy on start sets their alignment, because the gain near dt = 0 rises with overlap and falls with a gap.} 0 850 0 0 0.2 0.2 {}
C {pfet.sym} 0 980 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 950 0 1 {name=l49 lab=sa}
C {lab_pin.sym} -20 980 0 0 {name=l50 lab=in}
C {lab_pin.sym} 20 1010 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 980 0 1 {name=l52 lab=vdd}
T {2 fins: replica of N1} 180 970 0 0 0.2 0.2 {}
C {pfet.sym} 800 980 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 950 0 1 {name=l53 lab=sa}
C {lab_pin.sym} 780 980 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 820 1010 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 980 0 1 {name=l56 lab=vdd}
T {2 fins: replica of N2, held off} 980 970 0 0 0.2 0.2 {}
C {nfet.sym} 1600 980 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 950 0 1 {name=l57 lab=sa}
C {lab_pin.sym} 1580 980 0 0 {name=l58 lab=in}
C {lab_pin.sym} 1620 1010 0 1 {name=l59 lab=sx}
C {lab_pin.sym} 1620 980 0 1 {name=l60 lab=vss}
T {2 fins: replica of N3} 1780 970 0 0 0.2 0.2 {}
C {nfet.sym} 2400 980 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 950 0 1 {name=l61 lab=sx}
C {lab_pin.sym} 2380 980 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 2420 1010 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2420 980 0 1 {name=l64 lab=vss}
T {2 fins: replica of N4, held on} 2580 970 0 0 0.2 0.2 {}
C {pfet.sym} 0 1140 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1110 0 1 {name=l65 lab=sb}
C {lab_pin.sym} -20 1140 0 0 {name=l66 lab=sa}
C {lab_pin.sym} 20 1170 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1140 0 1 {name=l68 lab=vdd}
T {2 fins: replica of N5} 180 1130 0 0 0.2 0.2 {}
C {nfet.sym} 800 1140 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1110 0 1 {name=l69 lab=sb}
C {lab_pin.sym} 780 1140 0 0 {name=l70 lab=sa}
C {lab_pin.sym} 820 1170 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 820 1140 0 1 {name=l72 lab=vss}
T {2 fins: replica of N6} 980 1130 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1140 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1110 0 1 {name=l73 lab=sc}
C {lab_pin.sym} 1580 1140 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1620 1170 0 1 {name=l75 lab=sa}
C {lab_pin.sym} 1620 1140 0 1 {name=l76 lab=vss}
T {2 fins: replica of N7} 1780 1130 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1140 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 1110 0 1 {name=l77 lab=sc}
C {lab_pin.sym} 2380 1140 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 2420 1170 0 1 {name=l79 lab=sa}
C {lab_pin.sym} 2420 1140 0 1 {name=l80 lab=vdd}
T {2 fins: replica of N8} 2580 1130 0 0 0.2 0.2 {}
C {pfet.sym} 0 1300 0 0 {name=N21 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=sen}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=sb}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=vdd}
T {4 fins: dummy, loads sb as N9 loads b} 180 1290 0 0 0.2 0.2 {}
C {nfet.sym} 800 1300 0 0 {name=N22 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 1270 0 1 {name=l85 lab=sen}
C {lab_pin.sym} 780 1300 0 0 {name=l86 lab=sb}
C {lab_pin.sym} 820 1330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 1300 0 1 {name=l88 lab=vss}
T {4 fins: dummy, loads sb as N10 loads b} 980 1290 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1300 0 0 {name=N23 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 1270 0 1 {name=l89 lab=start}
C {lab_pin.sym} 1580 1300 0 0 {name=l90 lab=sc}
C {lab_pin.sym} 1620 1330 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 1300 0 1 {name=l92 lab=vdd}
T {4 fins: same as N11} 1780 1290 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1300 0 0 {name=N24 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 1270 0 1 {name=l93 lab=start}
C {lab_pin.sym} 2380 1300 0 0 {name=l94 lab=sc}
C {lab_pin.sym} 2420 1330 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2420 1300 0 1 {name=l96 lab=vss}
T {4 fins: same as N12} 2580 1290 0 0 0.2 0.2 {}
C {pfet.sym} 0 1460 0 0 {name=N25 model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 20 1430 0 1 {name=l97 lab=sload}
C {lab_pin.sym} -20 1460 0 0 {name=l98 lab=start}
C {lab_pin.sym} 20 1490 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1460 0 1 {name=l100 lab=vdd}
T {14 fins: dummy load, aligns start with the enables} 180 1450 0 0 0.2 0.2 {}
C {nfet.sym} 800 1460 0 0 {name=N26 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 820 1430 0 1 {name=l101 lab=sload}
C {lab_pin.sym} 780 1460 0 0 {name=l102 lab=start}
C {lab_pin.sym} 820 1490 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 820 1460 0 1 {name=l104 lab=vss}
T {14 fins: dummy load, aligns start with the enables} 980 1450 0 0 0.2 0.2 {}
