v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
ta_enable.sch    matched enable lines and chain start of the TA
------------------------------------------------------------------------------} 0 -470 0 0 0.4 0.4 {}
N 0 40 540 40 {lab=in}
N 180 -80 180 40 {lab=in}
N 100 40 100 840 {lab=in}
N 100 840 540 840 {lab=in}
N 180 720 180 840 {lab=in}
N 220 -50 220 -20 {lab=a}
N 220 -20 580 -20 {lab=a}
N 580 -50 580 10 {lab=a}
N 580 -20 940 -20 {lab=a}
N 940 -60 940 60 {lab=a}
N 940 60 940 460 {lab=a}
N 940 460 1360 460 {lab=a}
N 1080 430 1080 460 {lab=a}
N 1360 430 1360 460 {lab=a}
N 580 70 580 100 {lab=ax}
N 980 -30 980 30 {lab=b}
N 980 0 1580 0 {lab=b}
N 1580 -60 1580 60 {lab=b}
N 1620 -30 1620 30 {lab=en}
N 1620 0 1800 0 {lab=en}
N 1080 340 1080 370 {lab=c}
N 1360 340 1360 370 {lab=c}
N 1080 340 1580 340 {lab=c}
N 1580 340 1580 460 {lab=c}
N 1620 370 1620 430 {lab=enb}
N 1620 400 1800 400 {lab=enb}
N 220 750 220 780 {lab=sa}
N 220 780 580 780 {lab=sa}
N 580 750 580 810 {lab=sa}
N 580 780 940 780 {lab=sa}
N 940 740 940 860 {lab=sa}
N 940 860 940 1260 {lab=sa}
N 940 1260 1360 1260 {lab=sa}
N 1080 1230 1080 1260 {lab=sa}
N 1360 1230 1360 1260 {lab=sa}
N 580 870 580 900 {lab=sx}
N 980 770 980 830 {lab=sb}
N 980 800 1580 800 {lab=sb}
N 1580 740 1580 860 {lab=sb}
N 1620 770 1620 830 {lab=sen}
N 1620 800 1700 800 {lab=sen}
N 1080 1140 1080 1170 {lab=sc}
N 1360 1140 1360 1170 {lab=sc}
N 1080 1140 1580 1140 {lab=sc}
N 1580 1140 1580 1260 {lab=sc}
N 1620 1170 1620 1230 {lab=start}
N 1620 1200 1980 1200 {lab=start}
N 1980 1140 1980 1260 {lab=start}
N 1800 1060 1800 1200 {lab=start}
N 1800 1060 2200 1060 {lab=start}
N 2020 1170 2020 1230 {lab=sload}
N 2020 1200 2100 1200 {lab=sload}
N 220 -130 220 -110 {lab=vdd}
N 580 -130 580 -110 {lab=vdd}
N 980 -110 980 -90 {lab=vdd}
N 1620 -110 1620 -90 {lab=vdd}
N 1620 290 1620 310 {lab=vdd}
N 220 670 220 690 {lab=vdd}
N 580 670 580 690 {lab=vdd}
N 980 690 980 710 {lab=vdd}
N 1620 690 1620 710 {lab=vdd}
N 1620 1090 1620 1110 {lab=vdd}
N 2020 1090 2020 1110 {lab=vdd}
N 580 160 580 180 {lab=vss}
N 980 90 980 110 {lab=vss}
N 1620 90 1620 110 {lab=vss}
N 1620 490 1620 510 {lab=vss}
N 580 960 580 980 {lab=vss}
N 980 890 980 910 {lab=vss}
N 1620 890 1620 910 {lab=vss}
N 1620 1290 1620 1310 {lab=vss}
N 2020 1290 2020 1310 {lab=vss}
C {iopin.sym} 0 -330 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 40 0 0 {name=p3 lab=in}
C {ipin.sym} 0 -270 0 0 {name=p4 lab=ta_en}
C {opin.sym} 1800 0 0 0 {name=p5 lab=en}
C {opin.sym} 1800 400 0 0 {name=p6 lab=enb}
C {opin.sym} 2200 1060 0 0 {name=p7 lab=start}
C {lab_wire.sym} 760 -20 0 0 {name=l1 lab=a}
C {lab_wire.sym} 580 85 0 1 {name=l2 lab=ax}
C {lab_wire.sym} 1280 0 0 0 {name=l3 lab=b}
C {lab_wire.sym} 1480 340 0 0 {name=l4 lab=c}
C {lab_wire.sym} 760 780 0 0 {name=l5 lab=sa}
C {lab_wire.sym} 580 885 0 1 {name=l6 lab=sx}
C {lab_wire.sym} 1280 800 0 0 {name=l7 lab=sb}
C {lab_pin.sym} 1700 800 0 1 {name=l8 lab=sen}
C {lab_wire.sym} 1480 1140 0 0 {name=l9 lab=sc}
C {lab_pin.sym} 2100 1200 0 1 {name=l10 lab=sload}
C {lab_pin.sym} 220 -130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 -130 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 980 -110 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1620 -110 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1620 290 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 220 670 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 580 670 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 980 690 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1620 690 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 1090 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2020 1090 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 180 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 980 110 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 110 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1620 510 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 580 980 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 980 910 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1620 910 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1620 1310 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2020 1310 0 1 {name=l30 lab=vss}
T {Gated NAND2 of in and ta_en} 200 -230 0 0 0.3 0.3 {}
C {pfet.sym} 200 -80 2 1 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -80 0 1 {name=l31 lab=vdd}
T {2 fins: NAND2, drives b and the TG} 260 -105 0 0 0.2 0.2 {}
C {pfet.sym} 560 -80 2 1 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -80 0 0 {name=l32 lab=ta_en}
C {lab_pin.sym} 580 -80 0 1 {name=l33 lab=vdd}
T {2 fins: holds a high in bypass} 620 -105 0 0 0.2 0.2 {}
C {nfet.sym} 560 40 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 580 40 0 1 {name=l34 lab=vss}
T {2 fins: in next to the output} 620 15 0 0 0.2 0.2 {}
C {nfet.sym} 560 130 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 130 0 0 {name=l35 lab=ta_en}
C {lab_pin.sym} 580 130 0 1 {name=l36 lab=vss}
T {2 fins: ta_en static, at the rail} 620 105 0 0 0.2 0.2 {}
T {En path, two inversions after a} 960 -230 0 0 0.3 0.3 {}
C {pfet.sym} 960 -60 2 1 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 -60 0 1 {name=l37 lab=vdd}
T {2 fins: delay equal to the TG} 1020 -85 0 0 0.2 0.2 {}
C {nfet.sym} 960 60 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 60 0 1 {name=l38 lab=vss}
T {2 fins: delay equal to the TG} 1020 35 0 0 0.2 0.2 {}
C {pfet.sym} 1600 -60 2 1 {name=N9 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 -60 0 1 {name=l39 lab=vdd}
T {4 fins: 10 ps edge on 10 cells} 1660 -85 0 0 0.2 0.2 {}
C {nfet.sym} 1600 60 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 60 0 1 {name=l40 lab=vss}
T {4 fins: 10 ps edge on 10 cells} 1660 35 0 0 0.2 0.2 {}
T {Enb path, TG in place of an inversion} 1060 230 0 0 0.3 0.3 {}
C {nfet.sym} 1060 400 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1040 400 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1080 400 0 1 {name=l42 lab=vss}
T {2 fins: TG, matches N5 and N6} 1120 375 0 0 0.2 0.2 {}
C {pfet.sym} 1340 400 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 400 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1360 400 0 1 {name=l44 lab=vdd}
T {2 fins: TG, matches N5 and N6} 1400 375 0 0 0.2 0.2 {}
C {pfet.sym} 1600 340 2 1 {name=N11 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 340 0 1 {name=l45 lab=vdd}
T {4 fins: same as N9} 1660 315 0 0 0.2 0.2 {}
C {nfet.sym} 1600 460 0 0 {name=N12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 460 0 1 {name=l46 lab=vss}
T {4 fins: same as N10} 1660 435 0 0 0.2 0.2 {}
T {Chain start, replica of the enb path} 200 550 0 0 0.3 0.3 {}
T {The start output copies the enb path and its load, so the chain edge and the other chain's enables track over corners.
The 14-fin dummy on start sets their alignment, because the gain near dt = 0 rises with overlap and falls with a gap.} 200 590 0 0 0.2 0.2 {}
C {pfet.sym} 200 720 2 1 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 720 0 1 {name=l47 lab=vdd}
T {2 fins: replica of N1} 260 695 0 0 0.2 0.2 {}
C {pfet.sym} 560 720 2 1 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 720 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 580 720 0 1 {name=l49 lab=vdd}
T {2 fins: replica of N2, held off} 620 695 0 0 0.2 0.2 {}
C {nfet.sym} 560 840 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 580 840 0 1 {name=l50 lab=vss}
T {2 fins: replica of N3} 620 815 0 0 0.2 0.2 {}
C {nfet.sym} 560 930 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 930 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 580 930 0 1 {name=l52 lab=vss}
T {2 fins: replica of N4, held on} 620 905 0 0 0.2 0.2 {}
C {pfet.sym} 960 740 2 1 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 740 0 1 {name=l53 lab=vdd}
T {2 fins: replica of N5} 1020 715 0 0 0.2 0.2 {}
C {nfet.sym} 960 860 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 860 0 1 {name=l54 lab=vss}
T {2 fins: replica of N6} 1020 835 0 0 0.2 0.2 {}
C {pfet.sym} 1600 740 2 1 {name=N21 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 740 0 1 {name=l55 lab=vdd}
T {4 fins: dummy, loads sb as N9 loads b} 1660 715 0 0 0.2 0.2 {}
C {nfet.sym} 1600 860 0 0 {name=N22 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 860 0 1 {name=l56 lab=vss}
T {4 fins: dummy, loads sb as N10 loads b} 1660 835 0 0 0.2 0.2 {}
C {nfet.sym} 1060 1200 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1040 1200 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1080 1200 0 1 {name=l58 lab=vss}
T {2 fins: replica of N7} 1120 1175 0 0 0.2 0.2 {}
C {pfet.sym} 1340 1200 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 1200 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1360 1200 0 1 {name=l60 lab=vdd}
T {2 fins: replica of N8} 1400 1175 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1140 2 1 {name=N23 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 1140 0 1 {name=l61 lab=vdd}
T {4 fins: same as N11} 1660 1115 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1260 0 0 {name=N24 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 1260 0 1 {name=l62 lab=vss}
T {4 fins: same as N12} 1660 1235 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1140 2 1 {name=N25 model=pmos_lvt l=20n nfin=14}
C {lab_pin.sym} 2020 1140 0 1 {name=l63 lab=vdd}
T {14 fins: dummy load, aligns start with the enables} 2060 1115 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1260 0 0 {name=N26 model=nmos_lvt l=20n nfin=14}
C {lab_pin.sym} 2020 1260 0 1 {name=l64 lab=vss}
T {14 fins: dummy load, aligns start with the enables} 2060 1235 0 0 0.2 0.2 {}
