v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
pfd.sch    tri-state NAND PFD with delayed reset
------------------------------------------------------------------------------} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -210 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -150 0 0 {name=p4 lab=div}
C {opin.sym} -400 -120 0 0 {name=p5 lab=up}
C {opin.sym} -400 -90 0 0 {name=p6 lab=up_b}
C {opin.sym} -400 -60 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -30 0 0 {name=p8 lab=dn_b}
T {ref side} 0 0 0 0 0.3 0.3 {}
C {pfet.sym} 0 110 0 0 {name=N1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 80 0 1 {name=l1 lab=ref_b}
C {lab_pin.sym} -20 110 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l4 lab=vdd}
T {3 fins: one NAND load} 180 100 0 0 0.2 0.2 {}
C {nfet.sym} 800 110 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 80 0 1 {name=l5 lab=ref_b}
C {lab_pin.sym} 780 110 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 820 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 820 110 0 1 {name=l8 lab=vss}
T {2 fins: edge kept under 10 ps} 980 100 0 0 0.2 0.2 {}
C {pfet.sym} 1600 110 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 80 0 1 {name=l9 lab=ua}
C {lab_pin.sym} 1580 110 0 0 {name=l10 lab=ref_b}
C {lab_pin.sym} 1620 140 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1620 110 0 1 {name=l12 lab=vdd}
T {2 fins: input NAND} 1780 100 0 0 0.2 0.2 {}
C {pfet.sym} 2400 110 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 80 0 1 {name=l13 lab=ua}
C {lab_pin.sym} 2380 110 0 0 {name=l14 lab=up_n}
C {lab_pin.sym} 2420 140 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 2420 110 0 1 {name=l16 lab=vdd}
T {2 fins: input NAND} 2580 100 0 0 0.2 0.2 {}
C {nfet.sym} 0 270 0 0 {name=N5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 240 0 1 {name=l17 lab=ua}
C {lab_pin.sym} -20 270 0 0 {name=l18 lab=ref_b}
C {lab_pin.sym} 20 300 0 1 {name=l19 lab=ua_s1}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=vss}
T {3 fins: series stack} 180 260 0 0 0.2 0.2 {}
C {nfet.sym} 800 270 0 0 {name=N6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 240 0 1 {name=l21 lab=ua_s1}
C {lab_pin.sym} 780 270 0 0 {name=l22 lab=up_n}
C {lab_pin.sym} 820 300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 270 0 1 {name=l24 lab=vss}
T {3 fins: series stack} 980 260 0 0 0.2 0.2 {}
C {pfet.sym} 1600 270 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 240 0 1 {name=l25 lab=ub}
C {lab_pin.sym} 1580 270 0 0 {name=l26 lab=ua}
C {lab_pin.sym} 1620 300 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1620 270 0 1 {name=l28 lab=vdd}
T {2 fins: latch} 1780 260 0 0 0.2 0.2 {}
C {pfet.sym} 2400 270 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 240 0 1 {name=l29 lab=ub}
C {lab_pin.sym} 2380 270 0 0 {name=l30 lab=uc}
C {lab_pin.sym} 2420 300 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2420 270 0 1 {name=l32 lab=vdd}
T {2 fins: latch} 2580 260 0 0 0.2 0.2 {}
C {nfet.sym} 0 430 0 0 {name=N9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 400 0 1 {name=l33 lab=ub}
C {lab_pin.sym} -20 430 0 0 {name=l34 lab=ua}
C {lab_pin.sym} 20 460 0 1 {name=l35 lab=ub_s1}
C {lab_pin.sym} 20 430 0 1 {name=l36 lab=vss}
T {3 fins: latch stack} 180 420 0 0 0.2 0.2 {}
C {nfet.sym} 800 430 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 400 0 1 {name=l37 lab=ub_s1}
C {lab_pin.sym} 780 430 0 0 {name=l38 lab=uc}
C {lab_pin.sym} 820 460 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 820 430 0 1 {name=l40 lab=vss}
T {3 fins: latch stack} 980 420 0 0 0.2 0.2 {}
C {pfet.sym} 1600 430 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 400 0 1 {name=l41 lab=uc}
C {lab_pin.sym} 1580 430 0 0 {name=l42 lab=ub}
C {lab_pin.sym} 1620 460 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1620 430 0 1 {name=l44 lab=vdd}
T {2 fins: latch} 1780 420 0 0 0.2 0.2 {}
C {pfet.sym} 2400 430 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 400 0 1 {name=l45 lab=uc}
C {lab_pin.sym} 2380 430 0 0 {name=l46 lab=rst_d}
C {lab_pin.sym} 2420 460 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2420 430 0 1 {name=l48 lab=vdd}
T {2 fins: latch} 2580 420 0 0 0.2 0.2 {}
C {nfet.sym} 0 590 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 560 0 1 {name=l49 lab=uc}
C {lab_pin.sym} -20 590 0 0 {name=l50 lab=ub}
C {lab_pin.sym} 20 620 0 1 {name=l51 lab=uc_s1}
C {lab_pin.sym} 20 590 0 1 {name=l52 lab=vss}
T {3 fins: latch stack} 180 580 0 0 0.2 0.2 {}
C {nfet.sym} 800 590 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 560 0 1 {name=l53 lab=uc_s1}
C {lab_pin.sym} 780 590 0 0 {name=l54 lab=rst_d}
C {lab_pin.sym} 820 620 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 820 590 0 1 {name=l56 lab=vss}
T {3 fins: latch stack} 980 580 0 0 0.2 0.2 {}
C {pfet.sym} 1600 590 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 560 0 1 {name=l57 lab=up_n}
C {lab_pin.sym} 1580 590 0 0 {name=l58 lab=rst_d}
C {lab_pin.sym} 1620 620 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1620 590 0 1 {name=l60 lab=vdd}
T {2 fins: drives output pair} 1780 580 0 0 0.2 0.2 {}
C {pfet.sym} 2400 590 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 560 0 1 {name=l61 lab=up_n}
C {lab_pin.sym} 2380 590 0 0 {name=l62 lab=ub}
C {lab_pin.sym} 2420 620 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2420 590 0 1 {name=l64 lab=vdd}
T {2 fins: drives output pair} 2580 580 0 0 0.2 0.2 {}
C {pfet.sym} 0 750 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 720 0 1 {name=l65 lab=up_n}
C {lab_pin.sym} -20 750 0 0 {name=l66 lab=ua}
C {lab_pin.sym} 20 780 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l68 lab=vdd}
T {2 fins: drives output pair} 180 740 0 0 0.2 0.2 {}
C {nfet.sym} 800 750 0 0 {name=N18 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 720 0 1 {name=l69 lab=up_n}
C {lab_pin.sym} 780 750 0 0 {name=l70 lab=rst_d}
C {lab_pin.sym} 820 780 0 1 {name=l71 lab=up_n_s1}
C {lab_pin.sym} 820 750 0 1 {name=l72 lab=vss}
T {3 fins: three-high stack} 980 740 0 0 0.2 0.2 {}
C {nfet.sym} 1600 750 0 0 {name=N19 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 720 0 1 {name=l73 lab=up_n_s1}
C {lab_pin.sym} 1580 750 0 0 {name=l74 lab=ub}
C {lab_pin.sym} 1620 780 0 1 {name=l75 lab=up_n_s2}
C {lab_pin.sym} 1620 750 0 1 {name=l76 lab=vss}
T {3 fins: three-high stack} 1780 740 0 0 0.2 0.2 {}
C {nfet.sym} 2400 750 0 0 {name=N20 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2420 720 0 1 {name=l77 lab=up_n_s2}
C {lab_pin.sym} 2380 750 0 0 {name=l78 lab=ua}
C {lab_pin.sym} 2420 780 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2420 750 0 1 {name=l80 lab=vss}
T {3 fins: three-high stack} 2580 740 0 0 0.2 0.2 {}
C {pfet.sym} 0 910 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 880 0 1 {name=l81 lab=up_x}
C {lab_pin.sym} -20 910 0 0 {name=l82 lab=up_n}
C {lab_pin.sym} 20 940 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l84 lab=vdd}
T {2 fins: matched to pass gate} 180 900 0 0 0.2 0.2 {}
C {nfet.sym} 800 910 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 880 0 1 {name=l85 lab=up_x}
C {lab_pin.sym} 780 910 0 0 {name=l86 lab=up_n}
C {lab_pin.sym} 820 940 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 910 0 1 {name=l88 lab=vss}
T {2 fins: matched to pass gate} 980 900 0 0 0.2 0.2 {}
C {nfet.sym} 1600 910 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 880 0 1 {name=l89 lab=up_y}
C {lab_pin.sym} 1580 910 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1620 940 0 1 {name=l91 lab=up_n}
C {lab_pin.sym} 1620 910 0 1 {name=l92 lab=vss}
T {2 fins: delay of one inverter} 1780 900 0 0 0.2 0.2 {}
C {pfet.sym} 2400 910 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 880 0 1 {name=l93 lab=up_y}
C {lab_pin.sym} 2380 910 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2420 940 0 1 {name=l95 lab=up_n}
C {lab_pin.sym} 2420 910 0 1 {name=l96 lab=vdd}
T {2 fins: delay of one inverter} 2580 900 0 0 0.2 0.2 {}
C {pfet.sym} 0 1070 0 0 {name=N25 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1040 0 1 {name=l97 lab=up}
C {lab_pin.sym} -20 1070 0 0 {name=l98 lab=up_y}
C {lab_pin.sym} 20 1100 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1070 0 1 {name=l100 lab=vdd}
T {4 fins: pump gate and lock detector} 180 1060 0 0 0.2 0.2 {}
C {nfet.sym} 800 1070 0 0 {name=N26 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1040 0 1 {name=l101 lab=up}
C {lab_pin.sym} 780 1070 0 0 {name=l102 lab=up_y}
C {lab_pin.sym} 820 1100 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 820 1070 0 1 {name=l104 lab=vss}
T {3 fins: pump gate and lock detector} 980 1060 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1070 0 0 {name=N27 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 1040 0 1 {name=l105 lab=up_b}
C {lab_pin.sym} 1580 1070 0 0 {name=l106 lab=up_x}
C {lab_pin.sym} 1620 1100 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 1070 0 1 {name=l108 lab=vdd}
T {4 fins: dummy switch gate} 1780 1060 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1070 0 0 {name=N28 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2420 1040 0 1 {name=l109 lab=up_b}
C {lab_pin.sym} 2380 1070 0 0 {name=l110 lab=up_x}
C {lab_pin.sym} 2420 1100 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2420 1070 0 1 {name=l112 lab=vss}
T {3 fins: dummy switch gate} 2580 1060 0 0 0.2 0.2 {}
T {div side} 0 1230 0 0 0.3 0.3 {}
C {pfet.sym} 0 1340 0 0 {name=N29 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1310 0 1 {name=l113 lab=div_b}
C {lab_pin.sym} -20 1340 0 0 {name=l114 lab=div}
C {lab_pin.sym} 20 1370 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1340 0 1 {name=l116 lab=vdd}
T {3 fins: one NAND load} 180 1330 0 0 0.2 0.2 {}
C {nfet.sym} 800 1340 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1310 0 1 {name=l117 lab=div_b}
C {lab_pin.sym} 780 1340 0 0 {name=l118 lab=div}
C {lab_pin.sym} 820 1370 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 820 1340 0 1 {name=l120 lab=vss}
T {2 fins: edge kept under 10 ps} 980 1330 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1340 0 0 {name=N31 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1310 0 1 {name=l121 lab=da}
C {lab_pin.sym} 1580 1340 0 0 {name=l122 lab=div_b}
C {lab_pin.sym} 1620 1370 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1620 1340 0 1 {name=l124 lab=vdd}
T {2 fins: input NAND} 1780 1330 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1340 0 0 {name=N32 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 1310 0 1 {name=l125 lab=da}
C {lab_pin.sym} 2380 1340 0 0 {name=l126 lab=dn_n}
C {lab_pin.sym} 2420 1370 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2420 1340 0 1 {name=l128 lab=vdd}
T {2 fins: input NAND} 2580 1330 0 0 0.2 0.2 {}
C {nfet.sym} 0 1500 0 0 {name=N33 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1470 0 1 {name=l129 lab=da}
C {lab_pin.sym} -20 1500 0 0 {name=l130 lab=div_b}
C {lab_pin.sym} 20 1530 0 1 {name=l131 lab=da_s1}
C {lab_pin.sym} 20 1500 0 1 {name=l132 lab=vss}
T {3 fins: series stack} 180 1490 0 0 0.2 0.2 {}
C {nfet.sym} 800 1500 0 0 {name=N34 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1470 0 1 {name=l133 lab=da_s1}
C {lab_pin.sym} 780 1500 0 0 {name=l134 lab=dn_n}
C {lab_pin.sym} 820 1530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l136 lab=vss}
T {3 fins: series stack} 980 1490 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1500 0 0 {name=N35 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1470 0 1 {name=l137 lab=db}
C {lab_pin.sym} 1580 1500 0 0 {name=l138 lab=da}
C {lab_pin.sym} 1620 1530 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1620 1500 0 1 {name=l140 lab=vdd}
T {2 fins: latch} 1780 1490 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1500 0 0 {name=N36 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 1470 0 1 {name=l141 lab=db}
C {lab_pin.sym} 2380 1500 0 0 {name=l142 lab=dc}
C {lab_pin.sym} 2420 1530 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2420 1500 0 1 {name=l144 lab=vdd}
T {2 fins: latch} 2580 1490 0 0 0.2 0.2 {}
C {nfet.sym} 0 1660 0 0 {name=N37 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1630 0 1 {name=l145 lab=db}
C {lab_pin.sym} -20 1660 0 0 {name=l146 lab=da}
C {lab_pin.sym} 20 1690 0 1 {name=l147 lab=db_s1}
C {lab_pin.sym} 20 1660 0 1 {name=l148 lab=vss}
T {3 fins: latch stack} 180 1650 0 0 0.2 0.2 {}
C {nfet.sym} 800 1660 0 0 {name=N38 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1630 0 1 {name=l149 lab=db_s1}
C {lab_pin.sym} 780 1660 0 0 {name=l150 lab=dc}
C {lab_pin.sym} 820 1690 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 820 1660 0 1 {name=l152 lab=vss}
T {3 fins: latch stack} 980 1650 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1660 0 0 {name=N39 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1630 0 1 {name=l153 lab=dc}
C {lab_pin.sym} 1580 1660 0 0 {name=l154 lab=db}
C {lab_pin.sym} 1620 1690 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1620 1660 0 1 {name=l156 lab=vdd}
T {2 fins: latch} 1780 1650 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1660 0 0 {name=N40 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 1630 0 1 {name=l157 lab=dc}
C {lab_pin.sym} 2380 1660 0 0 {name=l158 lab=rst_d}
C {lab_pin.sym} 2420 1690 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 2420 1660 0 1 {name=l160 lab=vdd}
T {2 fins: latch} 2580 1650 0 0 0.2 0.2 {}
C {nfet.sym} 0 1820 0 0 {name=N41 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1790 0 1 {name=l161 lab=dc}
C {lab_pin.sym} -20 1820 0 0 {name=l162 lab=db}
C {lab_pin.sym} 20 1850 0 1 {name=l163 lab=dc_s1}
C {lab_pin.sym} 20 1820 0 1 {name=l164 lab=vss}
T {3 fins: latch stack} 180 1810 0 0 0.2 0.2 {}
C {nfet.sym} 800 1820 0 0 {name=N42 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1790 0 1 {name=l165 lab=dc_s1}
C {lab_pin.sym} 780 1820 0 0 {name=l166 lab=rst_d}
C {lab_pin.sym} 820 1850 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 820 1820 0 1 {name=l168 lab=vss}
T {3 fins: latch stack} 980 1810 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1820 0 0 {name=N43 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1790 0 1 {name=l169 lab=dn_n}
C {lab_pin.sym} 1580 1820 0 0 {name=l170 lab=rst_d}
C {lab_pin.sym} 1620 1850 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1620 1820 0 1 {name=l172 lab=vdd}
T {2 fins: drives output pair} 1780 1810 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1820 0 0 {name=N44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 1790 0 1 {name=l173 lab=dn_n}
C {lab_pin.sym} 2380 1820 0 0 {name=l174 lab=db}
C {lab_pin.sym} 2420 1850 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2420 1820 0 1 {name=l176 lab=vdd}
T {2 fins: drives output pair} 2580 1810 0 0 0.2 0.2 {}
C {pfet.sym} 0 1980 0 0 {name=N45 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1950 0 1 {name=l177 lab=dn_n}
C {lab_pin.sym} -20 1980 0 0 {name=l178 lab=da}
C {lab_pin.sym} 20 2010 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 20 1980 0 1 {name=l180 lab=vdd}
T {2 fins: drives output pair} 180 1970 0 0 0.2 0.2 {}
C {nfet.sym} 800 1980 0 0 {name=N46 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1950 0 1 {name=l181 lab=dn_n}
C {lab_pin.sym} 780 1980 0 0 {name=l182 lab=rst_d}
C {lab_pin.sym} 820 2010 0 1 {name=l183 lab=dn_n_s1}
C {lab_pin.sym} 820 1980 0 1 {name=l184 lab=vss}
T {3 fins: three-high stack} 980 1970 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1980 0 0 {name=N47 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 1950 0 1 {name=l185 lab=dn_n_s1}
C {lab_pin.sym} 1580 1980 0 0 {name=l186 lab=db}
C {lab_pin.sym} 1620 2010 0 1 {name=l187 lab=dn_n_s2}
C {lab_pin.sym} 1620 1980 0 1 {name=l188 lab=vss}
T {3 fins: three-high stack} 1780 1970 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1980 0 0 {name=N48 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2420 1950 0 1 {name=l189 lab=dn_n_s2}
C {lab_pin.sym} 2380 1980 0 0 {name=l190 lab=da}
C {lab_pin.sym} 2420 2010 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 2420 1980 0 1 {name=l192 lab=vss}
T {3 fins: three-high stack} 2580 1970 0 0 0.2 0.2 {}
C {pfet.sym} 0 2140 0 0 {name=N49 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2110 0 1 {name=l193 lab=dn_x}
C {lab_pin.sym} -20 2140 0 0 {name=l194 lab=dn_n}
C {lab_pin.sym} 20 2170 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 2140 0 1 {name=l196 lab=vdd}
T {2 fins: matched to pass gate} 180 2130 0 0 0.2 0.2 {}
C {nfet.sym} 800 2140 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 2110 0 1 {name=l197 lab=dn_x}
C {lab_pin.sym} 780 2140 0 0 {name=l198 lab=dn_n}
C {lab_pin.sym} 820 2170 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 820 2140 0 1 {name=l200 lab=vss}
T {2 fins: matched to pass gate} 980 2130 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2140 0 0 {name=N51 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2110 0 1 {name=l201 lab=dn_y}
C {lab_pin.sym} 1580 2140 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 1620 2170 0 1 {name=l203 lab=dn_n}
C {lab_pin.sym} 1620 2140 0 1 {name=l204 lab=vss}
T {2 fins: delay of one inverter} 1780 2130 0 0 0.2 0.2 {}
C {pfet.sym} 2400 2140 0 0 {name=N52 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 2110 0 1 {name=l205 lab=dn_y}
C {lab_pin.sym} 2380 2140 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 2420 2170 0 1 {name=l207 lab=dn_n}
C {lab_pin.sym} 2420 2140 0 1 {name=l208 lab=vdd}
T {2 fins: delay of one inverter} 2580 2130 0 0 0.2 0.2 {}
C {pfet.sym} 0 2300 0 0 {name=N53 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 2270 0 1 {name=l209 lab=dn}
C {lab_pin.sym} -20 2300 0 0 {name=l210 lab=dn_y}
C {lab_pin.sym} 20 2330 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 20 2300 0 1 {name=l212 lab=vdd}
T {4 fins: pump gate and lock detector} 180 2290 0 0 0.2 0.2 {}
C {nfet.sym} 800 2300 0 0 {name=N54 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 2270 0 1 {name=l213 lab=dn}
C {lab_pin.sym} 780 2300 0 0 {name=l214 lab=dn_y}
C {lab_pin.sym} 820 2330 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 820 2300 0 1 {name=l216 lab=vss}
T {3 fins: pump gate and lock detector} 980 2290 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2300 0 0 {name=N55 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 2270 0 1 {name=l217 lab=dn_b}
C {lab_pin.sym} 1580 2300 0 0 {name=l218 lab=dn_x}
C {lab_pin.sym} 1620 2330 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1620 2300 0 1 {name=l220 lab=vdd}
T {4 fins: dummy switch gate} 1780 2290 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2300 0 0 {name=N56 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2420 2270 0 1 {name=l221 lab=dn_b}
C {lab_pin.sym} 2380 2300 0 0 {name=l222 lab=dn_x}
C {lab_pin.sym} 2420 2330 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2420 2300 0 1 {name=l224 lab=vss}
T {3 fins: dummy switch gate} 2580 2290 0 0 0.2 0.2 {}
T {reset} 0 2460 0 0 0.3 0.3 {}
C {pfet.sym} 0 2570 0 0 {name=N57 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2540 0 1 {name=l225 lab=rst}
C {lab_pin.sym} -20 2570 0 0 {name=l226 lab=ua}
C {lab_pin.sym} 20 2600 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 2570 0 1 {name=l228 lab=vdd}
T {2 fins: both latches set} 180 2560 0 0 0.2 0.2 {}
C {pfet.sym} 800 2570 0 0 {name=N58 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 2540 0 1 {name=l229 lab=rst}
C {lab_pin.sym} 780 2570 0 0 {name=l230 lab=ub}
C {lab_pin.sym} 820 2600 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 820 2570 0 1 {name=l232 lab=vdd}
T {2 fins: both latches set} 980 2560 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2570 0 0 {name=N59 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2540 0 1 {name=l233 lab=rst}
C {lab_pin.sym} 1580 2570 0 0 {name=l234 lab=da}
C {lab_pin.sym} 1620 2600 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1620 2570 0 1 {name=l236 lab=vdd}
T {2 fins: both latches set} 1780 2560 0 0 0.2 0.2 {}
C {pfet.sym} 2400 2570 0 0 {name=N60 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 2540 0 1 {name=l237 lab=rst}
C {lab_pin.sym} 2380 2570 0 0 {name=l238 lab=db}
C {lab_pin.sym} 2420 2600 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 2420 2570 0 1 {name=l240 lab=vdd}
T {2 fins: both latches set} 2580 2560 0 0 0.2 0.2 {}
C {nfet.sym} 0 2730 0 0 {name=N61 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2700 0 1 {name=l241 lab=rst}
C {lab_pin.sym} -20 2730 0 0 {name=l242 lab=ua}
C {lab_pin.sym} 20 2760 0 1 {name=l243 lab=rst_a1}
C {lab_pin.sym} 20 2730 0 1 {name=l244 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 180 2720 0 0 0.2 0.2 {}
C {nfet.sym} 800 2730 0 0 {name=N62 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 2700 0 1 {name=l245 lab=rst_a1}
C {lab_pin.sym} 780 2730 0 0 {name=l246 lab=ub}
C {lab_pin.sym} 820 2760 0 1 {name=l247 lab=rst_a2}
C {lab_pin.sym} 820 2730 0 1 {name=l248 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 980 2720 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2730 0 0 {name=N63 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2700 0 1 {name=l249 lab=rst_a2}
C {lab_pin.sym} 1580 2730 0 0 {name=l250 lab=da}
C {lab_pin.sym} 1620 2760 0 1 {name=l251 lab=rst_a3}
C {lab_pin.sym} 1620 2730 0 1 {name=l252 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1780 2720 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2730 0 0 {name=N64 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 2700 0 1 {name=l253 lab=rst_a3}
C {lab_pin.sym} 2380 2730 0 0 {name=l254 lab=db}
C {lab_pin.sym} 2420 2760 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 2420 2730 0 1 {name=l256 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 2580 2720 0 0 0.2 0.2 {}
C {nfet.sym} 0 2890 0 0 {name=N65 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2860 0 1 {name=l257 lab=rst}
C {lab_pin.sym} -20 2890 0 0 {name=l258 lab=da}
C {lab_pin.sym} 20 2920 0 1 {name=l259 lab=rst_b1}
C {lab_pin.sym} 20 2890 0 1 {name=l260 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 180 2880 0 0 0.2 0.2 {}
C {nfet.sym} 800 2890 0 0 {name=N66 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 2860 0 1 {name=l261 lab=rst_b1}
C {lab_pin.sym} 780 2890 0 0 {name=l262 lab=db}
C {lab_pin.sym} 820 2920 0 1 {name=l263 lab=rst_b2}
C {lab_pin.sym} 820 2890 0 1 {name=l264 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 980 2880 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2890 0 0 {name=N67 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2860 0 1 {name=l265 lab=rst_b2}
C {lab_pin.sym} 1580 2890 0 0 {name=l266 lab=ua}
C {lab_pin.sym} 1620 2920 0 1 {name=l267 lab=rst_b3}
C {lab_pin.sym} 1620 2890 0 1 {name=l268 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1780 2880 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2890 0 0 {name=N68 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 2860 0 1 {name=l269 lab=rst_b3}
C {lab_pin.sym} 2380 2890 0 0 {name=l270 lab=ub}
C {lab_pin.sym} 2420 2920 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 2420 2890 0 1 {name=l272 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 2580 2880 0 0 0.2 0.2 {}
C {pfet.sym} 0 3050 0 0 {name=N69 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 3020 0 1 {name=l273 lab=rst_1}
C {lab_pin.sym} -20 3050 0 0 {name=l274 lab=rst}
C {lab_pin.sym} 20 3080 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 20 3050 0 1 {name=l276 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 180 3040 0 0 0.2 0.2 {}
C {nfet.sym} 800 3050 0 0 {name=N70 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 820 3020 0 1 {name=l277 lab=rst_1}
C {lab_pin.sym} 780 3050 0 0 {name=l278 lab=rst}
C {lab_pin.sym} 820 3080 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 820 3050 0 1 {name=l280 lab=vss}
T {slvt, l=44n: sets the reset pulse} 980 3040 0 0 0.2 0.2 {}
C {pfet.sym} 1600 3050 0 0 {name=N71 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 1620 3020 0 1 {name=l281 lab=rst_2}
C {lab_pin.sym} 1580 3050 0 0 {name=l282 lab=rst_1}
C {lab_pin.sym} 1620 3080 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 1620 3050 0 1 {name=l284 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 1780 3040 0 0 0.2 0.2 {}
C {nfet.sym} 2400 3050 0 0 {name=N72 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 2420 3020 0 1 {name=l285 lab=rst_2}
C {lab_pin.sym} 2380 3050 0 0 {name=l286 lab=rst_1}
C {lab_pin.sym} 2420 3080 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 2420 3050 0 1 {name=l288 lab=vss}
T {slvt, l=44n: sets the reset pulse} 2580 3040 0 0 0.2 0.2 {}
C {pfet.sym} 0 3210 0 0 {name=N73 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 3180 0 1 {name=l289 lab=rst_3}
C {lab_pin.sym} -20 3210 0 0 {name=l290 lab=rst_2}
C {lab_pin.sym} 20 3240 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20 3210 0 1 {name=l292 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 180 3200 0 0 0.2 0.2 {}
C {nfet.sym} 800 3210 0 0 {name=N74 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 820 3180 0 1 {name=l293 lab=rst_3}
C {lab_pin.sym} 780 3210 0 0 {name=l294 lab=rst_2}
C {lab_pin.sym} 820 3240 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 820 3210 0 1 {name=l296 lab=vss}
T {slvt, l=44n: sets the reset pulse} 980 3200 0 0 0.2 0.2 {}
C {pfet.sym} 1600 3210 0 0 {name=N75 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 1620 3180 0 1 {name=l297 lab=rst_d}
C {lab_pin.sym} 1580 3210 0 0 {name=l298 lab=rst_3}
C {lab_pin.sym} 1620 3240 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 1620 3210 0 1 {name=l300 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 1780 3200 0 0 0.2 0.2 {}
C {nfet.sym} 2400 3210 0 0 {name=N76 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 2420 3180 0 1 {name=l301 lab=rst_d}
C {lab_pin.sym} 2380 3210 0 0 {name=l302 lab=rst_3}
C {lab_pin.sym} 2420 3240 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2420 3210 0 1 {name=l304 lab=vss}
T {slvt, l=44n: sets the reset pulse} 2580 3200 0 0 0.2 0.2 {}
