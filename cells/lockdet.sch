v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lockdet.sch    lock window detector on up OR dn
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 -150 0 0 {name=p5 lab=ta_en}
C {opin.sym} -400 -120 0 0 {name=p6 lab=lock_sample}
T {up or dn} -400 -60 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=idle}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=idle_s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {3 fins: two-high stack} 40 -50 0 0 0.2 0.2 {}
C {pfet.sym} 260 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=idle_s1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {3 fins: two-high stack} 300 -50 0 0 0.2 0.2 {}
C {nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=idle}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=up}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {2 fins: light load on up and dn} 560 -50 0 0 0.2 0.2 {}
C {nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=idle}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vss}
T {2 fins: light load on up and dn} 820 -50 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=any}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=idle}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vdd}
T {2 fins: flop D and replica} 40 110 0 0 0.2 0.2 {}
C {nfet.sym} 260 160 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 130 0 1 {name=l21 lab=any}
C {lab_pin.sym} 240 160 0 0 {name=l22 lab=idle}
C {lab_pin.sym} 280 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 280 160 0 1 {name=l24 lab=vss}
T {2 fins: flop D and replica} 300 110 0 0 0.2 0.2 {}
T {reset replica} -400 260 0 0 0.4 0.4 {}
C {pfet.sym} 0 320 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=rep_a}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=any}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vdd}
T {copy of PFD reset NAND} 40 270 0 0 0.2 0.2 {}
C {pfet.sym} 260 320 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 290 0 1 {name=l29 lab=rep_a}
C {lab_pin.sym} 240 320 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 280 350 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 280 320 0 1 {name=l32 lab=vdd}
T {copy of PFD reset NAND} 300 270 0 0 0.2 0.2 {}
C {pfet.sym} 520 320 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 290 0 1 {name=l33 lab=rep_a}
C {lab_pin.sym} 500 320 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 540 350 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 540 320 0 1 {name=l36 lab=vdd}
T {copy of PFD reset NAND} 560 270 0 0 0.2 0.2 {}
C {pfet.sym} 780 320 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 290 0 1 {name=l37 lab=rep_a}
C {lab_pin.sym} 760 320 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 800 350 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 800 320 0 1 {name=l40 lab=vdd}
T {copy of PFD reset NAND} 820 270 0 0 0.2 0.2 {}
C {nfet.sym} 1040 320 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 290 0 1 {name=l41 lab=rep_a}
C {lab_pin.sym} 1020 320 0 0 {name=l42 lab=any}
C {lab_pin.sym} 1060 350 0 1 {name=l43 lab=rep_a_a1}
C {lab_pin.sym} 1060 320 0 1 {name=l44 lab=vss}
T {copy of PFD reset NAND} 1080 270 0 0 0.2 0.2 {}
C {nfet.sym} 1300 320 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 290 0 1 {name=l45 lab=rep_a_a1}
C {lab_pin.sym} 1280 320 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1320 350 0 1 {name=l47 lab=rep_a_a2}
C {lab_pin.sym} 1320 320 0 1 {name=l48 lab=vss}
T {copy of PFD reset NAND} 1340 270 0 0 0.2 0.2 {}
C {nfet.sym} 1560 320 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 290 0 1 {name=l49 lab=rep_a_a2}
C {lab_pin.sym} 1540 320 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1580 350 0 1 {name=l51 lab=rep_a_a3}
C {lab_pin.sym} 1580 320 0 1 {name=l52 lab=vss}
T {copy of PFD reset NAND} 1600 270 0 0 0.2 0.2 {}
C {nfet.sym} 1820 320 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 290 0 1 {name=l53 lab=rep_a_a3}
C {lab_pin.sym} 1800 320 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1840 350 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1840 320 0 1 {name=l56 lab=vss}
T {copy of PFD reset NAND} 1860 270 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 450 0 1 {name=l57 lab=rep_a}
C {lab_pin.sym} -20 480 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l59 lab=rep_a_b1}
C {lab_pin.sym} 20 480 0 1 {name=l60 lab=vss}
T {copy of PFD reset NAND} 40 430 0 0 0.2 0.2 {}
C {nfet.sym} 260 480 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 450 0 1 {name=l61 lab=rep_a_b1}
C {lab_pin.sym} 240 480 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 280 510 0 1 {name=l63 lab=rep_a_b2}
C {lab_pin.sym} 280 480 0 1 {name=l64 lab=vss}
T {copy of PFD reset NAND} 300 430 0 0 0.2 0.2 {}
C {nfet.sym} 520 480 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 450 0 1 {name=l65 lab=rep_a_b2}
C {lab_pin.sym} 500 480 0 0 {name=l66 lab=any}
C {lab_pin.sym} 540 510 0 1 {name=l67 lab=rep_a_b3}
C {lab_pin.sym} 540 480 0 1 {name=l68 lab=vss}
T {copy of PFD reset NAND} 560 430 0 0 0.2 0.2 {}
C {nfet.sym} 780 480 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 450 0 1 {name=l69 lab=rep_a_b3}
C {lab_pin.sym} 760 480 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 800 510 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 800 480 0 1 {name=l72 lab=vss}
T {copy of PFD reset NAND} 820 430 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=N19 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 610 0 1 {name=l73 lab=rep_1}
C {lab_pin.sym} -20 640 0 0 {name=l74 lab=rep_a}
C {lab_pin.sym} 20 670 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l76 lab=vdd}
T {copy of PFD reset delay} 40 590 0 0 0.2 0.2 {}
C {nfet.sym} 260 640 0 0 {name=N20 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 280 610 0 1 {name=l77 lab=rep_1}
C {lab_pin.sym} 240 640 0 0 {name=l78 lab=rep_a}
C {lab_pin.sym} 280 670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 280 640 0 1 {name=l80 lab=vss}
T {copy of PFD reset delay} 300 590 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N21 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=rep_2}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=rep_1}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vdd}
T {copy of PFD reset delay} 40 750 0 0 0.2 0.2 {}
C {nfet.sym} 260 800 0 0 {name=N22 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 280 770 0 1 {name=l85 lab=rep_2}
C {lab_pin.sym} 240 800 0 0 {name=l86 lab=rep_1}
C {lab_pin.sym} 280 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 280 800 0 1 {name=l88 lab=vss}
T {copy of PFD reset delay} 300 750 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=N23 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 930 0 1 {name=l89 lab=rep_3}
C {lab_pin.sym} -20 960 0 0 {name=l90 lab=rep_2}
C {lab_pin.sym} 20 990 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l92 lab=vdd}
T {copy of PFD reset delay} 40 910 0 0 0.2 0.2 {}
C {nfet.sym} 260 960 0 0 {name=N24 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 280 930 0 1 {name=l93 lab=rep_3}
C {lab_pin.sym} 240 960 0 0 {name=l94 lab=rep_2}
C {lab_pin.sym} 280 990 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 280 960 0 1 {name=l96 lab=vss}
T {copy of PFD reset delay} 300 910 0 0 0.2 0.2 {}
C {pfet.sym} 0 1120 0 0 {name=N25 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 1090 0 1 {name=l97 lab=rep_4}
C {lab_pin.sym} -20 1120 0 0 {name=l98 lab=rep_3}
C {lab_pin.sym} 20 1150 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l100 lab=vdd}
T {copy of PFD reset delay} 40 1070 0 0 0.2 0.2 {}
C {nfet.sym} 260 1120 0 0 {name=N26 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 280 1090 0 1 {name=l101 lab=rep_4}
C {lab_pin.sym} 240 1120 0 0 {name=l102 lab=rep_3}
C {lab_pin.sym} 280 1150 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 1120 0 1 {name=l104 lab=vss}
T {copy of PFD reset delay} 300 1070 0 0 0.2 0.2 {}
C {pfet.sym} 0 1280 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1250 0 1 {name=l105 lab=rep_b}
C {lab_pin.sym} -20 1280 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 20 1310 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l108 lab=vdd}
T {copy of PFD output NAND} 40 1230 0 0 0.2 0.2 {}
C {pfet.sym} 260 1280 0 0 {name=N28 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1250 0 1 {name=l109 lab=rep_b}
C {lab_pin.sym} 240 1280 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 280 1310 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 280 1280 0 1 {name=l112 lab=vdd}
T {copy of PFD output NAND} 300 1230 0 0 0.2 0.2 {}
C {pfet.sym} 520 1280 0 0 {name=N29 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 1250 0 1 {name=l113 lab=rep_b}
C {lab_pin.sym} 500 1280 0 0 {name=l114 lab=rep_4}
C {lab_pin.sym} 540 1310 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 540 1280 0 1 {name=l116 lab=vdd}
T {copy of PFD output NAND} 560 1230 0 0 0.2 0.2 {}
C {nfet.sym} 780 1280 0 0 {name=N30 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 1250 0 1 {name=l117 lab=rep_b}
C {lab_pin.sym} 760 1280 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 800 1310 0 1 {name=l119 lab=rep_b_s1}
C {lab_pin.sym} 800 1280 0 1 {name=l120 lab=vss}
T {copy of PFD output NAND} 820 1230 0 0 0.2 0.2 {}
C {nfet.sym} 1040 1280 0 0 {name=N31 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 1250 0 1 {name=l121 lab=rep_b_s1}
C {lab_pin.sym} 1020 1280 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1060 1310 0 1 {name=l123 lab=rep_b_s2}
C {lab_pin.sym} 1060 1280 0 1 {name=l124 lab=vss}
T {copy of PFD output NAND} 1080 1230 0 0 0.2 0.2 {}
C {nfet.sym} 1300 1280 0 0 {name=N32 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 1250 0 1 {name=l125 lab=rep_b_s2}
C {lab_pin.sym} 1280 1280 0 0 {name=l126 lab=rep_4}
C {lab_pin.sym} 1320 1310 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1320 1280 0 1 {name=l128 lab=vss}
T {copy of PFD output NAND} 1340 1230 0 0 0.2 0.2 {}
T {window} -400 1380 0 0 0.4 0.4 {}
C {pfet.sym} 0 1440 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1410 0 1 {name=l129 lab=stretch_r}
C {lab_pin.sym} -20 1440 0 0 {name=l130 lab=rep_b}
C {lab_pin.sym} 20 1470 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l132 lab=vdd}
T {1 fin: slow return widens the pulse} 40 1390 0 0 0.2 0.2 {}
C {nfet.sym} 260 1440 0 0 {name=N34 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 1410 0 1 {name=l133 lab=stretch}
C {lab_pin.sym} 240 1440 0 0 {name=l134 lab=rep_b}
C {lab_pin.sym} 280 1470 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 280 1440 0 1 {name=l136 lab=vss}
T {3 fins: fast leading edge} 300 1390 0 0 0.2 0.2 {}
C {res.sym} 520 1440 0 0 {name=R1 value="\{80k*rscale\}" m=1}
C {lab_pin.sym} 520 1410 0 1 {name=l137 lab=stretch_r}
C {lab_pin.sym} 520 1470 0 1 {name=l138 lab=stretch}
T {stretches the pulse so that the RC stages never swallow it} 560 1390 0 0 0.2 0.2 {}
C {nfet.sym} 780 1440 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 1410 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 760 1440 0 0 {name=l140 lab=stretch}
C {lab_pin.sym} 800 1470 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 800 1440 0 1 {name=l142 lab=vss}
T {1 fin: gate capacitance of the RC} 820 1390 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1440 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1410 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1020 1440 0 0 {name=l144 lab=stretch}
C {lab_pin.sym} 1060 1470 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1060 1440 0 1 {name=l146 lab=vdd}
T {1 fin: gate capacitance of the RC} 1080 1390 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=N37 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l147 lab=win_r1}
C {lab_pin.sym} -20 1600 0 0 {name=l148 lab=stretch}
C {lab_pin.sym} 20 1630 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l150 lab=vdd}
T {1 fin: delayed edge through R} 40 1550 0 0 0.2 0.2 {}
C {nfet.sym} 260 1600 0 0 {name=N38 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 1570 0 1 {name=l151 lab=win_1}
C {lab_pin.sym} 240 1600 0 0 {name=l152 lab=stretch}
C {lab_pin.sym} 280 1630 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 280 1600 0 1 {name=l154 lab=vss}
T {3 fins: fast return edge} 300 1550 0 0 0.2 0.2 {}
C {res.sym} 520 1600 0 0 {name=R2 value="\{10k*rscale\}" m=1}
C {lab_pin.sym} 520 1570 0 1 {name=l155 lab=win_r1}
C {lab_pin.sym} 520 1630 0 1 {name=l156 lab=win_1}
T {R x C sets the delay of the leading edge} 560 1550 0 0 0.2 0.2 {}
C {nfet.sym} 780 1600 0 0 {name=N39 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 1570 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 760 1600 0 0 {name=l158 lab=win_1}
C {lab_pin.sym} 800 1630 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 800 1600 0 1 {name=l160 lab=vss}
T {1 fin: gate capacitance of the RC} 820 1550 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1600 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1570 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1020 1600 0 0 {name=l162 lab=win_1}
C {lab_pin.sym} 1060 1630 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1060 1600 0 1 {name=l164 lab=vdd}
T {1 fin: gate capacitance of the RC} 1080 1550 0 0 0.2 0.2 {}
C {pfet.sym} 0 1760 0 0 {name=N41 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1730 0 1 {name=l165 lab=wide_2}
C {lab_pin.sym} -20 1760 0 0 {name=l166 lab=win_1}
C {lab_pin.sym} 20 1790 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l168 lab=vdd}
T {3 fins: fast return edge} 40 1710 0 0 0.2 0.2 {}
C {nfet.sym} 260 1760 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 1730 0 1 {name=l169 lab=wide_r2}
C {lab_pin.sym} 240 1760 0 0 {name=l170 lab=win_1}
C {lab_pin.sym} 280 1790 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 280 1760 0 1 {name=l172 lab=vss}
T {1 fin: delayed edge through R} 300 1710 0 0 0.2 0.2 {}
C {res.sym} 520 1760 0 0 {name=R3 value="\{22k*rscale\}" m=1}
C {lab_pin.sym} 520 1730 0 1 {name=l173 lab=wide_r2}
C {lab_pin.sym} 520 1790 0 1 {name=l174 lab=wide_2}
T {R x C sets the delay of the leading edge} 560 1710 0 0 0.2 0.2 {}
C {nfet.sym} 780 1760 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 1730 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 760 1760 0 0 {name=l176 lab=wide_2}
C {lab_pin.sym} 800 1790 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 800 1760 0 1 {name=l178 lab=vss}
T {1 fin: gate capacitance of the RC} 820 1710 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1760 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1730 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1020 1760 0 0 {name=l180 lab=wide_2}
C {lab_pin.sym} 1060 1790 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 1060 1760 0 1 {name=l182 lab=vdd}
T {1 fin: gate capacitance of the RC} 1080 1710 0 0 0.2 0.2 {}
C {pfet.sym} 0 1920 0 0 {name=N45 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1890 0 1 {name=l183 lab=wide_r3}
C {lab_pin.sym} -20 1920 0 0 {name=l184 lab=wide_2}
C {lab_pin.sym} 20 1950 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l186 lab=vdd}
T {1 fin: delayed edge through R} 40 1870 0 0 0.2 0.2 {}
C {nfet.sym} 260 1920 0 0 {name=N46 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 1890 0 1 {name=l187 lab=wide_3}
C {lab_pin.sym} 240 1920 0 0 {name=l188 lab=wide_2}
C {lab_pin.sym} 280 1950 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 280 1920 0 1 {name=l190 lab=vss}
T {3 fins: fast return edge} 300 1870 0 0 0.2 0.2 {}
C {res.sym} 520 1920 0 0 {name=R4 value="\{22k*rscale\}" m=1}
C {lab_pin.sym} 520 1890 0 1 {name=l191 lab=wide_r3}
C {lab_pin.sym} 520 1950 0 1 {name=l192 lab=wide_3}
T {R x C sets the delay of the leading edge} 560 1870 0 0 0.2 0.2 {}
C {nfet.sym} 780 1920 0 0 {name=N47 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 1890 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 760 1920 0 0 {name=l194 lab=wide_3}
C {lab_pin.sym} 800 1950 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 800 1920 0 1 {name=l196 lab=vss}
T {1 fin: gate capacitance of the RC} 820 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1040 1920 0 0 {name=N48 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1060 1890 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1020 1920 0 0 {name=l198 lab=wide_3}
C {lab_pin.sym} 1060 1950 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1060 1920 0 1 {name=l200 lab=vdd}
T {1 fin: gate capacitance of the RC} 1080 1870 0 0 0.2 0.2 {}
T {window select} -400 2020 0 0 0.4 0.4 {}
C {pfet.sym} 0 2080 0 0 {name=N49 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2050 0 1 {name=l201 lab=ta_en_b}
C {lab_pin.sym} -20 2080 0 0 {name=l202 lab=ta_en}
C {lab_pin.sym} 20 2110 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l204 lab=vdd}
T {1 fin: static select} 40 2030 0 0 0.2 0.2 {}
C {nfet.sym} 260 2080 0 0 {name=N50 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 2050 0 1 {name=l205 lab=ta_en_b}
C {lab_pin.sym} 240 2080 0 0 {name=l206 lab=ta_en}
C {lab_pin.sym} 280 2110 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 280 2080 0 1 {name=l208 lab=vss}
T {1 fin: static select} 300 2030 0 0 0.2 0.2 {}
C {pfet.sym} 0 2240 0 0 {name=N51 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2210 0 1 {name=l209 lab=pick_short}
C {lab_pin.sym} -20 2240 0 0 {name=l210 lab=win_1}
C {lab_pin.sym} 20 2270 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l212 lab=vdd}
T {2 fins: mux leg} 40 2190 0 0 0.2 0.2 {}
C {pfet.sym} 260 2240 0 0 {name=N52 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 2210 0 1 {name=l213 lab=pick_short}
C {lab_pin.sym} 240 2240 0 0 {name=l214 lab=ta_en_b}
C {lab_pin.sym} 280 2270 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 280 2240 0 1 {name=l216 lab=vdd}
T {2 fins: mux leg} 300 2190 0 0 0.2 0.2 {}
C {nfet.sym} 520 2240 0 0 {name=N53 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 2210 0 1 {name=l217 lab=pick_short}
C {lab_pin.sym} 500 2240 0 0 {name=l218 lab=win_1}
C {lab_pin.sym} 540 2270 0 1 {name=l219 lab=pick_short_s1}
C {lab_pin.sym} 540 2240 0 1 {name=l220 lab=vss}
T {2 fins: mux leg} 560 2190 0 0 0.2 0.2 {}
C {nfet.sym} 780 2240 0 0 {name=N54 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 2210 0 1 {name=l221 lab=pick_short_s1}
C {lab_pin.sym} 760 2240 0 0 {name=l222 lab=ta_en_b}
C {lab_pin.sym} 800 2270 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 800 2240 0 1 {name=l224 lab=vss}
T {2 fins: mux leg} 820 2190 0 0 0.2 0.2 {}
C {pfet.sym} 0 2400 0 0 {name=N55 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2370 0 1 {name=l225 lab=pick_wide}
C {lab_pin.sym} -20 2400 0 0 {name=l226 lab=wide_3}
C {lab_pin.sym} 20 2430 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l228 lab=vdd}
T {2 fins: mux leg} 40 2350 0 0 0.2 0.2 {}
C {pfet.sym} 260 2400 0 0 {name=N56 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 2370 0 1 {name=l229 lab=pick_wide}
C {lab_pin.sym} 240 2400 0 0 {name=l230 lab=ta_en}
C {lab_pin.sym} 280 2430 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 280 2400 0 1 {name=l232 lab=vdd}
T {2 fins: mux leg} 300 2350 0 0 0.2 0.2 {}
C {nfet.sym} 520 2400 0 0 {name=N57 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 2370 0 1 {name=l233 lab=pick_wide}
C {lab_pin.sym} 500 2400 0 0 {name=l234 lab=wide_3}
C {lab_pin.sym} 540 2430 0 1 {name=l235 lab=pick_wide_s1}
C {lab_pin.sym} 540 2400 0 1 {name=l236 lab=vss}
T {2 fins: mux leg} 560 2350 0 0 0.2 0.2 {}
C {nfet.sym} 780 2400 0 0 {name=N58 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 2370 0 1 {name=l237 lab=pick_wide_s1}
C {lab_pin.sym} 760 2400 0 0 {name=l238 lab=ta_en}
C {lab_pin.sym} 800 2430 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 800 2400 0 1 {name=l240 lab=vss}
T {2 fins: mux leg} 820 2350 0 0 0.2 0.2 {}
C {pfet.sym} 0 2560 0 0 {name=N59 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2530 0 1 {name=l241 lab=sample}
C {lab_pin.sym} -20 2560 0 0 {name=l242 lab=pick_short}
C {lab_pin.sym} 20 2590 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 20 2560 0 1 {name=l244 lab=vdd}
T {2 fins: sharp flop clock} 40 2510 0 0 0.2 0.2 {}
C {pfet.sym} 260 2560 0 0 {name=N60 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 2530 0 1 {name=l245 lab=sample}
C {lab_pin.sym} 240 2560 0 0 {name=l246 lab=pick_wide}
C {lab_pin.sym} 280 2590 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 280 2560 0 1 {name=l248 lab=vdd}
T {2 fins: sharp flop clock} 300 2510 0 0 0.2 0.2 {}
C {nfet.sym} 520 2560 0 0 {name=N61 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 2530 0 1 {name=l249 lab=sample}
C {lab_pin.sym} 500 2560 0 0 {name=l250 lab=pick_short}
C {lab_pin.sym} 540 2590 0 1 {name=l251 lab=sample_s1}
C {lab_pin.sym} 540 2560 0 1 {name=l252 lab=vss}
T {2 fins: sharp flop clock} 560 2510 0 0 0.2 0.2 {}
C {nfet.sym} 780 2560 0 0 {name=N62 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 2530 0 1 {name=l253 lab=sample_s1}
C {lab_pin.sym} 760 2560 0 0 {name=l254 lab=pick_wide}
C {lab_pin.sym} 800 2590 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 800 2560 0 1 {name=l256 lab=vss}
T {2 fins: sharp flop clock} 820 2510 0 0 0.2 0.2 {}
T {sampling flop} -400 2660 0 0 0.4 0.4 {}
C {DFFHQNx1_ASAP7_75t_R.sym} 0 2720 0 0 {name=X1}
C {lab_pin.sym} -20 2680 0 0 {name=l257 lab=vss}
C {lab_pin.sym} -20 2700 0 0 {name=l258 lab=vdd}
C {lab_pin.sym} -20 2720 0 0 {name=l259 lab=sample}
C {lab_pin.sym} -20 2740 0 0 {name=l260 lab=any}
C {lab_pin.sym} 100 2720 0 1 {name=l261 lab=lock_sample}
T {QN high: last sample in window} 40 2670 0 0 0.2 0.2 {}
