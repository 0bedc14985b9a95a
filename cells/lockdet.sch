v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
lockdet.sch    lock window detector on up OR dn
------------------------------------------------------------------------------} -400 -360 0 0 0.4 0.4 {}
C {iopin.sym} -400 -180 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -90 0 0 {name=p4 lab=dn}
C {ipin.sym} -400 -60 0 0 {name=p5 lab=iref}
C {opin.sym} -400 -30 0 0 {name=p6 lab=lock_sample}
T {up or dn} 0 0 0 0 0.3 0.3 {}
C {pfet.sym} 0 110 0 0 {name=N1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 80 0 1 {name=l1 lab=idle}
C {lab_pin.sym} -20 110 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 140 0 1 {name=l3 lab=idle_s1}
C {lab_pin.sym} 20 110 0 1 {name=l4 lab=vdd}
T {3 fins: two-high stack} 180 100 0 0 0.2 0.2 {}
C {pfet.sym} 800 110 0 0 {name=N2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 80 0 1 {name=l5 lab=idle_s1}
C {lab_pin.sym} 780 110 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 820 140 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 820 110 0 1 {name=l8 lab=vdd}
T {3 fins: two-high stack} 980 100 0 0 0.2 0.2 {}
C {nfet.sym} 1600 110 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 80 0 1 {name=l9 lab=idle}
C {lab_pin.sym} 1580 110 0 0 {name=l10 lab=up}
C {lab_pin.sym} 1620 140 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1620 110 0 1 {name=l12 lab=vss}
T {2 fins: light load on up and dn} 1780 100 0 0 0.2 0.2 {}
C {nfet.sym} 2400 110 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 80 0 1 {name=l13 lab=idle}
C {lab_pin.sym} 2380 110 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 2420 140 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2420 110 0 1 {name=l16 lab=vss}
T {2 fins: light load on up and dn} 2580 100 0 0 0.2 0.2 {}
C {pfet.sym} 0 270 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 240 0 1 {name=l17 lab=any}
C {lab_pin.sym} -20 270 0 0 {name=l18 lab=idle}
C {lab_pin.sym} 20 300 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=vdd}
T {2 fins: flop D and replica} 180 260 0 0 0.2 0.2 {}
C {nfet.sym} 800 270 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 240 0 1 {name=l21 lab=any}
C {lab_pin.sym} 780 270 0 0 {name=l22 lab=idle}
C {lab_pin.sym} 820 300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 270 0 1 {name=l24 lab=vss}
T {2 fins: flop D and replica} 980 260 0 0 0.2 0.2 {}
T {reset replica} 0 430 0 0 0.3 0.3 {}
C {pfet.sym} 0 540 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 510 0 1 {name=l25 lab=rep_a}
C {lab_pin.sym} -20 540 0 0 {name=l26 lab=any}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 540 0 1 {name=l28 lab=vdd}
T {copy of PFD reset NAND} 180 530 0 0 0.2 0.2 {}
C {pfet.sym} 800 540 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 510 0 1 {name=l29 lab=rep_a}
C {lab_pin.sym} 780 540 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 820 570 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 820 540 0 1 {name=l32 lab=vdd}
T {copy of PFD reset NAND} 980 530 0 0 0.2 0.2 {}
C {pfet.sym} 1600 540 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 510 0 1 {name=l33 lab=rep_a}
C {lab_pin.sym} 1580 540 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1620 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 540 0 1 {name=l36 lab=vdd}
T {copy of PFD reset NAND} 1780 530 0 0 0.2 0.2 {}
C {pfet.sym} 2400 540 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 510 0 1 {name=l37 lab=rep_a}
C {lab_pin.sym} 2380 540 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 2420 570 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2420 540 0 1 {name=l40 lab=vdd}
T {copy of PFD reset NAND} 2580 530 0 0 0.2 0.2 {}
C {nfet.sym} 0 700 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 670 0 1 {name=l41 lab=rep_a}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=any}
C {lab_pin.sym} 20 730 0 1 {name=l43 lab=rep_a_a1}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=vss}
T {copy of PFD reset NAND} 180 690 0 0 0.2 0.2 {}
C {nfet.sym} 800 700 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 670 0 1 {name=l45 lab=rep_a_a1}
C {lab_pin.sym} 780 700 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 820 730 0 1 {name=l47 lab=rep_a_a2}
C {lab_pin.sym} 820 700 0 1 {name=l48 lab=vss}
T {copy of PFD reset NAND} 980 690 0 0 0.2 0.2 {}
C {nfet.sym} 1600 700 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 670 0 1 {name=l49 lab=rep_a_a2}
C {lab_pin.sym} 1580 700 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1620 730 0 1 {name=l51 lab=rep_a_a3}
C {lab_pin.sym} 1620 700 0 1 {name=l52 lab=vss}
T {copy of PFD reset NAND} 1780 690 0 0 0.2 0.2 {}
C {nfet.sym} 2400 700 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 670 0 1 {name=l53 lab=rep_a_a3}
C {lab_pin.sym} 2380 700 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 2420 730 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2420 700 0 1 {name=l56 lab=vss}
T {copy of PFD reset NAND} 2580 690 0 0 0.2 0.2 {}
C {nfet.sym} 0 860 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 830 0 1 {name=l57 lab=rep_a}
C {lab_pin.sym} -20 860 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 20 890 0 1 {name=l59 lab=rep_a_b1}
C {lab_pin.sym} 20 860 0 1 {name=l60 lab=vss}
T {copy of PFD reset NAND} 180 850 0 0 0.2 0.2 {}
C {nfet.sym} 800 860 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 830 0 1 {name=l61 lab=rep_a_b1}
C {lab_pin.sym} 780 860 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 820 890 0 1 {name=l63 lab=rep_a_b2}
C {lab_pin.sym} 820 860 0 1 {name=l64 lab=vss}
T {copy of PFD reset NAND} 980 850 0 0 0.2 0.2 {}
C {nfet.sym} 1600 860 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 830 0 1 {name=l65 lab=rep_a_b2}
C {lab_pin.sym} 1580 860 0 0 {name=l66 lab=any}
C {lab_pin.sym} 1620 890 0 1 {name=l67 lab=rep_a_b3}
C {lab_pin.sym} 1620 860 0 1 {name=l68 lab=vss}
T {copy of PFD reset NAND} 1780 850 0 0 0.2 0.2 {}
C {nfet.sym} 2400 860 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 830 0 1 {name=l69 lab=rep_a_b3}
C {lab_pin.sym} 2380 860 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 2420 890 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2420 860 0 1 {name=l72 lab=vss}
T {copy of PFD reset NAND} 2580 850 0 0 0.2 0.2 {}
C {pfet.sym} 0 1020 0 0 {name=N19 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 990 0 1 {name=l73 lab=rep_1}
C {lab_pin.sym} -20 1020 0 0 {name=l74 lab=rep_a}
C {lab_pin.sym} 20 1050 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1020 0 1 {name=l76 lab=vdd}
T {copy of PFD reset delay} 180 1010 0 0 0.2 0.2 {}
C {nfet.sym} 800 1020 0 0 {name=N20 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 820 990 0 1 {name=l77 lab=rep_1}
C {lab_pin.sym} 780 1020 0 0 {name=l78 lab=rep_a}
C {lab_pin.sym} 820 1050 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 1020 0 1 {name=l80 lab=vss}
T {copy of PFD reset delay} 980 1010 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1020 0 0 {name=N21 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 1620 990 0 1 {name=l81 lab=rep_2}
C {lab_pin.sym} 1580 1020 0 0 {name=l82 lab=rep_1}
C {lab_pin.sym} 1620 1050 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 1020 0 1 {name=l84 lab=vdd}
T {copy of PFD reset delay} 1780 1010 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1020 0 0 {name=N22 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 2420 990 0 1 {name=l85 lab=rep_2}
C {lab_pin.sym} 2380 1020 0 0 {name=l86 lab=rep_1}
C {lab_pin.sym} 2420 1050 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2420 1020 0 1 {name=l88 lab=vss}
T {copy of PFD reset delay} 2580 1010 0 0 0.2 0.2 {}
C {pfet.sym} 0 1180 0 0 {name=N23 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 1150 0 1 {name=l89 lab=rep_3}
C {lab_pin.sym} -20 1180 0 0 {name=l90 lab=rep_2}
C {lab_pin.sym} 20 1210 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1180 0 1 {name=l92 lab=vdd}
T {copy of PFD reset delay} 180 1170 0 0 0.2 0.2 {}
C {nfet.sym} 800 1180 0 0 {name=N24 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 820 1150 0 1 {name=l93 lab=rep_3}
C {lab_pin.sym} 780 1180 0 0 {name=l94 lab=rep_2}
C {lab_pin.sym} 820 1210 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 820 1180 0 1 {name=l96 lab=vss}
T {copy of PFD reset delay} 980 1170 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1180 0 0 {name=N25 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 1620 1150 0 1 {name=l97 lab=rep_4}
C {lab_pin.sym} 1580 1180 0 0 {name=l98 lab=rep_3}
C {lab_pin.sym} 1620 1210 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1620 1180 0 1 {name=l100 lab=vdd}
T {copy of PFD reset delay} 1780 1170 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1180 0 0 {name=N26 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 2420 1150 0 1 {name=l101 lab=rep_4}
C {lab_pin.sym} 2380 1180 0 0 {name=l102 lab=rep_3}
C {lab_pin.sym} 2420 1210 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2420 1180 0 1 {name=l104 lab=vss}
T {copy of PFD reset delay} 2580 1170 0 0 0.2 0.2 {}
C {pfet.sym} 0 1340 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1310 0 1 {name=l105 lab=rep_b}
C {lab_pin.sym} -20 1340 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 20 1370 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1340 0 1 {name=l108 lab=vdd}
T {copy of PFD output NAND} 180 1330 0 0 0.2 0.2 {}
C {pfet.sym} 800 1340 0 0 {name=N28 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1310 0 1 {name=l109 lab=rep_b}
C {lab_pin.sym} 780 1340 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 820 1370 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 820 1340 0 1 {name=l112 lab=vdd}
T {copy of PFD output NAND} 980 1330 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1340 0 0 {name=N29 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1310 0 1 {name=l113 lab=rep_b}
C {lab_pin.sym} 1580 1340 0 0 {name=l114 lab=rep_4}
C {lab_pin.sym} 1620 1370 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1620 1340 0 1 {name=l116 lab=vdd}
T {copy of PFD output NAND} 1780 1330 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1340 0 0 {name=N30 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2420 1310 0 1 {name=l117 lab=rep_b}
C {lab_pin.sym} 2380 1340 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 2420 1370 0 1 {name=l119 lab=rep_b_s1}
C {lab_pin.sym} 2420 1340 0 1 {name=l120 lab=vss}
T {copy of PFD output NAND} 2580 1330 0 0 0.2 0.2 {}
C {nfet.sym} 0 1500 0 0 {name=N31 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1470 0 1 {name=l121 lab=rep_b_s1}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l123 lab=rep_b_s2}
C {lab_pin.sym} 20 1500 0 1 {name=l124 lab=vss}
T {copy of PFD output NAND} 180 1490 0 0 0.2 0.2 {}
C {nfet.sym} 800 1500 0 0 {name=N32 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1470 0 1 {name=l125 lab=rep_b_s2}
C {lab_pin.sym} 780 1500 0 0 {name=l126 lab=rep_4}
C {lab_pin.sym} 820 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l128 lab=vss}
T {copy of PFD output NAND} 980 1490 0 0 0.2 0.2 {}
T {pulse stretch} 0 1660 0 0 0.3 0.3 {}
C {pfet.sym} 0 1770 0 0 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1740 0 1 {name=l129 lab=stretch_r}
C {lab_pin.sym} -20 1770 0 0 {name=l130 lab=rep_b}
C {lab_pin.sym} 20 1800 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 1770 0 1 {name=l132 lab=vdd}
T {1 fin: slow return widens the pulse} 180 1760 0 0 0.2 0.2 {}
C {nfet.sym} 800 1770 0 0 {name=N34 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1740 0 1 {name=l133 lab=stretch}
C {lab_pin.sym} 780 1770 0 0 {name=l134 lab=rep_b}
C {lab_pin.sym} 820 1800 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 820 1770 0 1 {name=l136 lab=vss}
T {3 fins: fast leading edge} 980 1760 0 0 0.2 0.2 {}
C {res.sym} 1600 1770 0 0 {name=R1 value="\{80k*rscale\}" m=1}
C {lab_pin.sym} 1600 1740 0 1 {name=l137 lab=stretch_r}
C {lab_pin.sym} 1600 1800 0 1 {name=l138 lab=stretch}
T {holds the start until the ramp has crossed} 1780 1760 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1770 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 1740 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2380 1770 0 0 {name=l140 lab=stretch}
C {lab_pin.sym} 2420 1800 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 2420 1770 0 1 {name=l142 lab=vss}
T {1 fin: gate capacitance of the stretch} 2580 1760 0 0 0.2 0.2 {}
C {pfet.sym} 0 1930 0 0 {name=N36 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1900 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -20 1930 0 0 {name=l144 lab=stretch}
C {lab_pin.sym} 20 1960 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 20 1930 0 1 {name=l146 lab=vdd}
T {1 fin: gate capacitance of the stretch} 180 1920 0 0 0.2 0.2 {}
T {window delay from iref} 0 2090 0 0 0.3 0.3 {}
T {Without iref the ramp never falls, the flop is never clocked and lock_sample holds its last value.} 0 2130 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=N37 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 2170 0 1 {name=l147 lab=iref}
C {lab_pin.sym} -20 2200 0 0 {name=l148 lab=iref}
C {lab_pin.sym} 20 2230 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l150 lab=vss}
T {diode for the bias current, long for mirror accuracy} 180 2190 0 0 0.2 0.2 {}
C {nfet.sym} 800 2200 0 0 {name=N38 model=nmos_lvt l=40n nfin=3}
C {lab_pin.sym} 820 2170 0 1 {name=l151 lab=tail}
C {lab_pin.sym} 780 2200 0 0 {name=l152 lab=iref}
C {lab_pin.sym} 820 2230 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 820 2200 0 1 {name=l154 lab=vss}
T {3 of 8 fins: ramp current scales with iref} 980 2190 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2200 0 0 {name=N39 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2170 0 1 {name=l155 lab=start}
C {lab_pin.sym} 1580 2200 0 0 {name=l156 lab=stretch}
C {lab_pin.sym} 1620 2230 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1620 2200 0 1 {name=l158 lab=vdd}
T {2 fins: fast start edge} 1780 2190 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2200 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 2170 0 1 {name=l159 lab=start}
C {lab_pin.sym} 2380 2200 0 0 {name=l160 lab=stretch}
C {lab_pin.sym} 2420 2230 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 2420 2200 0 1 {name=l162 lab=vss}
T {1 fin: return edge is not timed} 2580 2190 0 0 0.2 0.2 {}
C {pfet.sym} 0 2360 0 0 {name=N41 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2330 0 1 {name=l163 lab=ramp}
C {lab_pin.sym} -20 2360 0 0 {name=l164 lab=start}
C {lab_pin.sym} 20 2390 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 20 2360 0 1 {name=l166 lab=vdd}
T {2 fins: precharges the ramp between cycles} 180 2350 0 0 0.2 0.2 {}
C {nfet.sym} 800 2360 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 2330 0 1 {name=l167 lab=ramp}
C {lab_pin.sym} 780 2360 0 0 {name=l168 lab=start}
C {lab_pin.sym} 820 2390 0 1 {name=l169 lab=tail}
C {lab_pin.sym} 820 2360 0 1 {name=l170 lab=vss}
T {2 fins: switch, small drop above the source} 980 2350 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2360 0 0 {name=N43 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 2330 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1580 2360 0 0 {name=l172 lab=ramp}
C {lab_pin.sym} 1620 2390 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1620 2360 0 1 {name=l174 lab=vss}
T {4 fins: gate capacitance sets the ramp slope} 1780 2350 0 0 0.2 0.2 {}
C {pfet.sym} 2400 2360 0 0 {name=N44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 2330 0 1 {name=l175 lab=sample}
C {lab_pin.sym} 2380 2360 0 0 {name=l176 lab=ramp}
C {lab_pin.sym} 2420 2390 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2420 2360 0 1 {name=l178 lab=vdd}
T {2 fins: flop clock rises as the ramp crosses} 2580 2350 0 0 0.2 0.2 {}
C {nfet.sym} 0 2520 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2490 0 1 {name=l179 lab=sample}
C {lab_pin.sym} -20 2520 0 0 {name=l180 lab=ramp}
C {lab_pin.sym} 20 2550 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 20 2520 0 1 {name=l182 lab=vss}
T {1 fin: return edge is not timed} 180 2510 0 0 0.2 0.2 {}
T {sampling flop} 0 2680 0 0 0.3 0.3 {}
C {DFFHQNx1_ASAP7_75t_R.sym} 0 2790 0 0 {name=X1}
C {lab_pin.sym} -20 2750 0 0 {name=l183 lab=vss}
C {lab_pin.sym} -20 2770 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} -20 2790 0 0 {name=l185 lab=sample}
C {lab_pin.sym} -20 2810 0 0 {name=l186 lab=any}
C {lab_pin.sym} 100 2790 0 1 {name=l187 lab=lock_sample}
T {QN high: last sample in window} 180 2780 0 0 0.2 0.2 {}
