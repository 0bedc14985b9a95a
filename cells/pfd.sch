v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pfd.sch    tri-state NAND PFD with delayed reset
------------------------------------------------------------} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=div}
C {opin.sym} -400 -150 0 0 {name=p5 lab=up}
C {opin.sym} -400 -120 0 0 {name=p6 lab=up_b}
C {opin.sym} -400 -90 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -60 0 0 {name=p8 lab=dn_b}
T {ref side} -400 -60 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ref_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {3 fins: one NAND load} 40 -50 0 0 0.2 0.2 {}
C {nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=ref_b}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
T {2 fins: edge kept under 10 ps} 300 -50 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 130 0 1 {name=l9 lab=ua}
C {lab_pin.sym} -20 160 0 0 {name=l10 lab=ref_b}
C {lab_pin.sym} 20 190 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l12 lab=vdd}
T {2 fins: input NAND} 40 110 0 0 0.2 0.2 {}
C {pfet.sym} 260 160 0 0 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 130 0 1 {name=l13 lab=ua}
C {lab_pin.sym} 240 160 0 0 {name=l14 lab=up_n}
C {lab_pin.sym} 280 190 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 280 160 0 1 {name=l16 lab=vdd}
T {2 fins: input NAND} 300 110 0 0 0.2 0.2 {}
C {nfet.sym} 520 160 0 0 {name=N5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 130 0 1 {name=l17 lab=ua}
C {lab_pin.sym} 500 160 0 0 {name=l18 lab=ref_b}
C {lab_pin.sym} 540 190 0 1 {name=l19 lab=ua_s1}
C {lab_pin.sym} 540 160 0 1 {name=l20 lab=vss}
T {3 fins: series stack} 560 110 0 0 0.2 0.2 {}
C {nfet.sym} 780 160 0 0 {name=N6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 130 0 1 {name=l21 lab=ua_s1}
C {lab_pin.sym} 760 160 0 0 {name=l22 lab=up_n}
C {lab_pin.sym} 800 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 800 160 0 1 {name=l24 lab=vss}
T {3 fins: series stack} 820 110 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 290 0 1 {name=l25 lab=ub}
C {lab_pin.sym} -20 320 0 0 {name=l26 lab=ua}
C {lab_pin.sym} 20 350 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 320 0 1 {name=l28 lab=vdd}
T {2 fins: latch} 40 270 0 0 0.2 0.2 {}
C {pfet.sym} 260 320 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 290 0 1 {name=l29 lab=ub}
C {lab_pin.sym} 240 320 0 0 {name=l30 lab=uc}
C {lab_pin.sym} 280 350 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 280 320 0 1 {name=l32 lab=vdd}
T {2 fins: latch} 300 270 0 0 0.2 0.2 {}
C {nfet.sym} 520 320 0 0 {name=N9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 290 0 1 {name=l33 lab=ub}
C {lab_pin.sym} 500 320 0 0 {name=l34 lab=ua}
C {lab_pin.sym} 540 350 0 1 {name=l35 lab=ub_s1}
C {lab_pin.sym} 540 320 0 1 {name=l36 lab=vss}
T {3 fins: latch stack} 560 270 0 0 0.2 0.2 {}
C {nfet.sym} 780 320 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 290 0 1 {name=l37 lab=ub_s1}
C {lab_pin.sym} 760 320 0 0 {name=l38 lab=uc}
C {lab_pin.sym} 800 350 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 800 320 0 1 {name=l40 lab=vss}
T {3 fins: latch stack} 820 270 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=uc}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=ub}
C {lab_pin.sym} 20 510 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l44 lab=vdd}
T {2 fins: latch} 40 430 0 0 0.2 0.2 {}
C {pfet.sym} 260 480 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 450 0 1 {name=l45 lab=uc}
C {lab_pin.sym} 240 480 0 0 {name=l46 lab=rst_d}
C {lab_pin.sym} 280 510 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 280 480 0 1 {name=l48 lab=vdd}
T {2 fins: latch} 300 430 0 0 0.2 0.2 {}
C {nfet.sym} 520 480 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 450 0 1 {name=l49 lab=uc}
C {lab_pin.sym} 500 480 0 0 {name=l50 lab=ub}
C {lab_pin.sym} 540 510 0 1 {name=l51 lab=uc_s1}
C {lab_pin.sym} 540 480 0 1 {name=l52 lab=vss}
T {3 fins: latch stack} 560 430 0 0 0.2 0.2 {}
C {nfet.sym} 780 480 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 450 0 1 {name=l53 lab=uc_s1}
C {lab_pin.sym} 760 480 0 0 {name=l54 lab=rst_d}
C {lab_pin.sym} 800 510 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 800 480 0 1 {name=l56 lab=vss}
T {3 fins: latch stack} 820 430 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 610 0 1 {name=l57 lab=up_n}
C {lab_pin.sym} -20 640 0 0 {name=l58 lab=rst_d}
C {lab_pin.sym} 20 670 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l60 lab=vdd}
T {2 fins: drives output pair} 40 590 0 0 0.2 0.2 {}
C {pfet.sym} 260 640 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 610 0 1 {name=l61 lab=up_n}
C {lab_pin.sym} 240 640 0 0 {name=l62 lab=ub}
C {lab_pin.sym} 280 670 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 280 640 0 1 {name=l64 lab=vdd}
T {2 fins: drives output pair} 300 590 0 0 0.2 0.2 {}
C {pfet.sym} 520 640 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 610 0 1 {name=l65 lab=up_n}
C {lab_pin.sym} 500 640 0 0 {name=l66 lab=ua}
C {lab_pin.sym} 540 670 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 540 640 0 1 {name=l68 lab=vdd}
T {2 fins: drives output pair} 560 590 0 0 0.2 0.2 {}
C {nfet.sym} 780 640 0 0 {name=N18 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 610 0 1 {name=l69 lab=up_n}
C {lab_pin.sym} 760 640 0 0 {name=l70 lab=rst_d}
C {lab_pin.sym} 800 670 0 1 {name=l71 lab=up_n_s1}
C {lab_pin.sym} 800 640 0 1 {name=l72 lab=vss}
T {3 fins: three-high stack} 820 590 0 0 0.2 0.2 {}
C {nfet.sym} 1040 640 0 0 {name=N19 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 610 0 1 {name=l73 lab=up_n_s1}
C {lab_pin.sym} 1020 640 0 0 {name=l74 lab=ub}
C {lab_pin.sym} 1060 670 0 1 {name=l75 lab=up_n_s2}
C {lab_pin.sym} 1060 640 0 1 {name=l76 lab=vss}
T {3 fins: three-high stack} 1080 590 0 0 0.2 0.2 {}
C {nfet.sym} 1300 640 0 0 {name=N20 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 610 0 1 {name=l77 lab=up_n_s2}
C {lab_pin.sym} 1280 640 0 0 {name=l78 lab=ua}
C {lab_pin.sym} 1320 670 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1320 640 0 1 {name=l80 lab=vss}
T {3 fins: three-high stack} 1340 590 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=up_x}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=up_n}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vdd}
T {2 fins: matched to pass gate} 40 750 0 0 0.2 0.2 {}
C {nfet.sym} 260 800 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 770 0 1 {name=l85 lab=up_x}
C {lab_pin.sym} 240 800 0 0 {name=l86 lab=up_n}
C {lab_pin.sym} 280 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 280 800 0 1 {name=l88 lab=vss}
T {2 fins: matched to pass gate} 300 750 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 930 0 1 {name=l89 lab=up_y}
C {lab_pin.sym} -20 960 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 20 990 0 1 {name=l91 lab=up_n}
C {lab_pin.sym} 20 960 0 1 {name=l92 lab=vss}
T {2 fins: delay of one inverter} 40 910 0 0 0.2 0.2 {}
C {pfet.sym} 260 960 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 930 0 1 {name=l93 lab=up_y}
C {lab_pin.sym} 240 960 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 280 990 0 1 {name=l95 lab=up_n}
C {lab_pin.sym} 280 960 0 1 {name=l96 lab=vdd}
T {2 fins: delay of one inverter} 300 910 0 0 0.2 0.2 {}
C {pfet.sym} 0 1120 0 0 {name=N25 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1090 0 1 {name=l97 lab=up}
C {lab_pin.sym} -20 1120 0 0 {name=l98 lab=up_y}
C {lab_pin.sym} 20 1150 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1120 0 1 {name=l100 lab=vdd}
T {4 fins: pump gate and lock detector} 40 1070 0 0 0.2 0.2 {}
C {nfet.sym} 260 1120 0 0 {name=N26 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 1090 0 1 {name=l101 lab=up}
C {lab_pin.sym} 240 1120 0 0 {name=l102 lab=up_y}
C {lab_pin.sym} 280 1150 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 280 1120 0 1 {name=l104 lab=vss}
T {3 fins: pump gate and lock detector} 300 1070 0 0 0.2 0.2 {}
C {pfet.sym} 0 1280 0 0 {name=N27 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1250 0 1 {name=l105 lab=up_b}
C {lab_pin.sym} -20 1280 0 0 {name=l106 lab=up_x}
C {lab_pin.sym} 20 1310 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 20 1280 0 1 {name=l108 lab=vdd}
T {4 fins: dummy switch gate} 40 1230 0 0 0.2 0.2 {}
C {nfet.sym} 260 1280 0 0 {name=N28 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 1250 0 1 {name=l109 lab=up_b}
C {lab_pin.sym} 240 1280 0 0 {name=l110 lab=up_x}
C {lab_pin.sym} 280 1310 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 280 1280 0 1 {name=l112 lab=vss}
T {3 fins: dummy switch gate} 300 1230 0 0 0.2 0.2 {}
T {div side} -400 1380 0 0 0.4 0.4 {}
C {pfet.sym} 0 1440 0 0 {name=N29 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1410 0 1 {name=l113 lab=div_b}
C {lab_pin.sym} -20 1440 0 0 {name=l114 lab=div}
C {lab_pin.sym} 20 1470 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 1440 0 1 {name=l116 lab=vdd}
T {3 fins: one NAND load} 40 1390 0 0 0.2 0.2 {}
C {nfet.sym} 260 1440 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1410 0 1 {name=l117 lab=div_b}
C {lab_pin.sym} 240 1440 0 0 {name=l118 lab=div}
C {lab_pin.sym} 280 1470 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 280 1440 0 1 {name=l120 lab=vss}
T {2 fins: edge kept under 10 ps} 300 1390 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=N31 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1570 0 1 {name=l121 lab=da}
C {lab_pin.sym} -20 1600 0 0 {name=l122 lab=div_b}
C {lab_pin.sym} 20 1630 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l124 lab=vdd}
T {2 fins: input NAND} 40 1550 0 0 0.2 0.2 {}
C {pfet.sym} 260 1600 0 0 {name=N32 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1570 0 1 {name=l125 lab=da}
C {lab_pin.sym} 240 1600 0 0 {name=l126 lab=dn_n}
C {lab_pin.sym} 280 1630 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 280 1600 0 1 {name=l128 lab=vdd}
T {2 fins: input NAND} 300 1550 0 0 0.2 0.2 {}
C {nfet.sym} 520 1600 0 0 {name=N33 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 1570 0 1 {name=l129 lab=da}
C {lab_pin.sym} 500 1600 0 0 {name=l130 lab=div_b}
C {lab_pin.sym} 540 1630 0 1 {name=l131 lab=da_s1}
C {lab_pin.sym} 540 1600 0 1 {name=l132 lab=vss}
T {3 fins: series stack} 560 1550 0 0 0.2 0.2 {}
C {nfet.sym} 780 1600 0 0 {name=N34 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 1570 0 1 {name=l133 lab=da_s1}
C {lab_pin.sym} 760 1600 0 0 {name=l134 lab=dn_n}
C {lab_pin.sym} 800 1630 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 800 1600 0 1 {name=l136 lab=vss}
T {3 fins: series stack} 820 1550 0 0 0.2 0.2 {}
C {pfet.sym} 0 1760 0 0 {name=N35 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1730 0 1 {name=l137 lab=db}
C {lab_pin.sym} -20 1760 0 0 {name=l138 lab=da}
C {lab_pin.sym} 20 1790 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l140 lab=vdd}
T {2 fins: latch} 40 1710 0 0 0.2 0.2 {}
C {pfet.sym} 260 1760 0 0 {name=N36 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1730 0 1 {name=l141 lab=db}
C {lab_pin.sym} 240 1760 0 0 {name=l142 lab=dc}
C {lab_pin.sym} 280 1790 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 280 1760 0 1 {name=l144 lab=vdd}
T {2 fins: latch} 300 1710 0 0 0.2 0.2 {}
C {nfet.sym} 520 1760 0 0 {name=N37 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 1730 0 1 {name=l145 lab=db}
C {lab_pin.sym} 500 1760 0 0 {name=l146 lab=da}
C {lab_pin.sym} 540 1790 0 1 {name=l147 lab=db_s1}
C {lab_pin.sym} 540 1760 0 1 {name=l148 lab=vss}
T {3 fins: latch stack} 560 1710 0 0 0.2 0.2 {}
C {nfet.sym} 780 1760 0 0 {name=N38 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 1730 0 1 {name=l149 lab=db_s1}
C {lab_pin.sym} 760 1760 0 0 {name=l150 lab=dc}
C {lab_pin.sym} 800 1790 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 800 1760 0 1 {name=l152 lab=vss}
T {3 fins: latch stack} 820 1710 0 0 0.2 0.2 {}
C {pfet.sym} 0 1920 0 0 {name=N39 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1890 0 1 {name=l153 lab=dc}
C {lab_pin.sym} -20 1920 0 0 {name=l154 lab=db}
C {lab_pin.sym} 20 1950 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l156 lab=vdd}
T {2 fins: latch} 40 1870 0 0 0.2 0.2 {}
C {pfet.sym} 260 1920 0 0 {name=N40 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 1890 0 1 {name=l157 lab=dc}
C {lab_pin.sym} 240 1920 0 0 {name=l158 lab=rst_d}
C {lab_pin.sym} 280 1950 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 280 1920 0 1 {name=l160 lab=vdd}
T {2 fins: latch} 300 1870 0 0 0.2 0.2 {}
C {nfet.sym} 520 1920 0 0 {name=N41 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 1890 0 1 {name=l161 lab=dc}
C {lab_pin.sym} 500 1920 0 0 {name=l162 lab=db}
C {lab_pin.sym} 540 1950 0 1 {name=l163 lab=dc_s1}
C {lab_pin.sym} 540 1920 0 1 {name=l164 lab=vss}
T {3 fins: latch stack} 560 1870 0 0 0.2 0.2 {}
C {nfet.sym} 780 1920 0 0 {name=N42 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 1890 0 1 {name=l165 lab=dc_s1}
C {lab_pin.sym} 760 1920 0 0 {name=l166 lab=rst_d}
C {lab_pin.sym} 800 1950 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 800 1920 0 1 {name=l168 lab=vss}
T {3 fins: latch stack} 820 1870 0 0 0.2 0.2 {}
C {pfet.sym} 0 2080 0 0 {name=N43 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2050 0 1 {name=l169 lab=dn_n}
C {lab_pin.sym} -20 2080 0 0 {name=l170 lab=rst_d}
C {lab_pin.sym} 20 2110 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l172 lab=vdd}
T {2 fins: drives output pair} 40 2030 0 0 0.2 0.2 {}
C {pfet.sym} 260 2080 0 0 {name=N44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 2050 0 1 {name=l173 lab=dn_n}
C {lab_pin.sym} 240 2080 0 0 {name=l174 lab=db}
C {lab_pin.sym} 280 2110 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 280 2080 0 1 {name=l176 lab=vdd}
T {2 fins: drives output pair} 300 2030 0 0 0.2 0.2 {}
C {pfet.sym} 520 2080 0 0 {name=N45 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 2050 0 1 {name=l177 lab=dn_n}
C {lab_pin.sym} 500 2080 0 0 {name=l178 lab=da}
C {lab_pin.sym} 540 2110 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 540 2080 0 1 {name=l180 lab=vdd}
T {2 fins: drives output pair} 560 2030 0 0 0.2 0.2 {}
C {nfet.sym} 780 2080 0 0 {name=N46 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 2050 0 1 {name=l181 lab=dn_n}
C {lab_pin.sym} 760 2080 0 0 {name=l182 lab=rst_d}
C {lab_pin.sym} 800 2110 0 1 {name=l183 lab=dn_n_s1}
C {lab_pin.sym} 800 2080 0 1 {name=l184 lab=vss}
T {3 fins: three-high stack} 820 2030 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2080 0 0 {name=N47 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 2050 0 1 {name=l185 lab=dn_n_s1}
C {lab_pin.sym} 1020 2080 0 0 {name=l186 lab=db}
C {lab_pin.sym} 1060 2110 0 1 {name=l187 lab=dn_n_s2}
C {lab_pin.sym} 1060 2080 0 1 {name=l188 lab=vss}
T {3 fins: three-high stack} 1080 2030 0 0 0.2 0.2 {}
C {nfet.sym} 1300 2080 0 0 {name=N48 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 2050 0 1 {name=l189 lab=dn_n_s2}
C {lab_pin.sym} 1280 2080 0 0 {name=l190 lab=da}
C {lab_pin.sym} 1320 2110 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 1320 2080 0 1 {name=l192 lab=vss}
T {3 fins: three-high stack} 1340 2030 0 0 0.2 0.2 {}
C {pfet.sym} 0 2240 0 0 {name=N49 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2210 0 1 {name=l193 lab=dn_x}
C {lab_pin.sym} -20 2240 0 0 {name=l194 lab=dn_n}
C {lab_pin.sym} 20 2270 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l196 lab=vdd}
T {2 fins: matched to pass gate} 40 2190 0 0 0.2 0.2 {}
C {nfet.sym} 260 2240 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 2210 0 1 {name=l197 lab=dn_x}
C {lab_pin.sym} 240 2240 0 0 {name=l198 lab=dn_n}
C {lab_pin.sym} 280 2270 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 280 2240 0 1 {name=l200 lab=vss}
T {2 fins: matched to pass gate} 300 2190 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=N51 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2370 0 1 {name=l201 lab=dn_y}
C {lab_pin.sym} -20 2400 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l203 lab=dn_n}
C {lab_pin.sym} 20 2400 0 1 {name=l204 lab=vss}
T {2 fins: delay of one inverter} 40 2350 0 0 0.2 0.2 {}
C {pfet.sym} 260 2400 0 0 {name=N52 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 2370 0 1 {name=l205 lab=dn_y}
C {lab_pin.sym} 240 2400 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 280 2430 0 1 {name=l207 lab=dn_n}
C {lab_pin.sym} 280 2400 0 1 {name=l208 lab=vdd}
T {2 fins: delay of one inverter} 300 2350 0 0 0.2 0.2 {}
C {pfet.sym} 0 2560 0 0 {name=N53 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 2530 0 1 {name=l209 lab=dn}
C {lab_pin.sym} -20 2560 0 0 {name=l210 lab=dn_y}
C {lab_pin.sym} 20 2590 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 20 2560 0 1 {name=l212 lab=vdd}
T {4 fins: pump gate and lock detector} 40 2510 0 0 0.2 0.2 {}
C {nfet.sym} 260 2560 0 0 {name=N54 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 2530 0 1 {name=l213 lab=dn}
C {lab_pin.sym} 240 2560 0 0 {name=l214 lab=dn_y}
C {lab_pin.sym} 280 2590 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 280 2560 0 1 {name=l216 lab=vss}
T {3 fins: pump gate and lock detector} 300 2510 0 0 0.2 0.2 {}
C {pfet.sym} 0 2720 0 0 {name=N55 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 2690 0 1 {name=l217 lab=dn_b}
C {lab_pin.sym} -20 2720 0 0 {name=l218 lab=dn_x}
C {lab_pin.sym} 20 2750 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 20 2720 0 1 {name=l220 lab=vdd}
T {4 fins: dummy switch gate} 40 2670 0 0 0.2 0.2 {}
C {nfet.sym} 260 2720 0 0 {name=N56 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 2690 0 1 {name=l221 lab=dn_b}
C {lab_pin.sym} 240 2720 0 0 {name=l222 lab=dn_x}
C {lab_pin.sym} 280 2750 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 280 2720 0 1 {name=l224 lab=vss}
T {3 fins: dummy switch gate} 300 2670 0 0 0.2 0.2 {}
T {reset} -400 2820 0 0 0.4 0.4 {}
C {pfet.sym} 0 2880 0 0 {name=N57 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2850 0 1 {name=l225 lab=rst}
C {lab_pin.sym} -20 2880 0 0 {name=l226 lab=ua}
C {lab_pin.sym} 20 2910 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 2880 0 1 {name=l228 lab=vdd}
T {2 fins: both latches set} 40 2830 0 0 0.2 0.2 {}
C {pfet.sym} 260 2880 0 0 {name=N58 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 2850 0 1 {name=l229 lab=rst}
C {lab_pin.sym} 240 2880 0 0 {name=l230 lab=ub}
C {lab_pin.sym} 280 2910 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 280 2880 0 1 {name=l232 lab=vdd}
T {2 fins: both latches set} 300 2830 0 0 0.2 0.2 {}
C {pfet.sym} 520 2880 0 0 {name=N59 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 2850 0 1 {name=l233 lab=rst}
C {lab_pin.sym} 500 2880 0 0 {name=l234 lab=da}
C {lab_pin.sym} 540 2910 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 540 2880 0 1 {name=l236 lab=vdd}
T {2 fins: both latches set} 560 2830 0 0 0.2 0.2 {}
C {pfet.sym} 780 2880 0 0 {name=N60 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 2850 0 1 {name=l237 lab=rst}
C {lab_pin.sym} 760 2880 0 0 {name=l238 lab=db}
C {lab_pin.sym} 800 2910 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 800 2880 0 1 {name=l240 lab=vdd}
T {2 fins: both latches set} 820 2830 0 0 0.2 0.2 {}
C {nfet.sym} 1040 2880 0 0 {name=N61 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 2850 0 1 {name=l241 lab=rst}
C {lab_pin.sym} 1020 2880 0 0 {name=l242 lab=ua}
C {lab_pin.sym} 1060 2910 0 1 {name=l243 lab=rst_a1}
C {lab_pin.sym} 1060 2880 0 1 {name=l244 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1080 2830 0 0 0.2 0.2 {}
C {nfet.sym} 1300 2880 0 0 {name=N62 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 2850 0 1 {name=l245 lab=rst_a1}
C {lab_pin.sym} 1280 2880 0 0 {name=l246 lab=ub}
C {lab_pin.sym} 1320 2910 0 1 {name=l247 lab=rst_a2}
C {lab_pin.sym} 1320 2880 0 1 {name=l248 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1340 2830 0 0 0.2 0.2 {}
C {nfet.sym} 1560 2880 0 0 {name=N63 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 2850 0 1 {name=l249 lab=rst_a2}
C {lab_pin.sym} 1540 2880 0 0 {name=l250 lab=da}
C {lab_pin.sym} 1580 2910 0 1 {name=l251 lab=rst_a3}
C {lab_pin.sym} 1580 2880 0 1 {name=l252 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1600 2830 0 0 0.2 0.2 {}
C {nfet.sym} 1820 2880 0 0 {name=N64 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1840 2850 0 1 {name=l253 lab=rst_a3}
C {lab_pin.sym} 1800 2880 0 0 {name=l254 lab=db}
C {lab_pin.sym} 1840 2910 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 1840 2880 0 1 {name=l256 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1860 2830 0 0 0.2 0.2 {}
C {nfet.sym} 0 3040 0 0 {name=N65 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 3010 0 1 {name=l257 lab=rst}
C {lab_pin.sym} -20 3040 0 0 {name=l258 lab=da}
C {lab_pin.sym} 20 3070 0 1 {name=l259 lab=rst_b1}
C {lab_pin.sym} 20 3040 0 1 {name=l260 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 40 2990 0 0 0.2 0.2 {}
C {nfet.sym} 260 3040 0 0 {name=N66 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 3010 0 1 {name=l261 lab=rst_b1}
C {lab_pin.sym} 240 3040 0 0 {name=l262 lab=db}
C {lab_pin.sym} 280 3070 0 1 {name=l263 lab=rst_b2}
C {lab_pin.sym} 280 3040 0 1 {name=l264 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 300 2990 0 0 0.2 0.2 {}
C {nfet.sym} 520 3040 0 0 {name=N67 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 3010 0 1 {name=l265 lab=rst_b2}
C {lab_pin.sym} 500 3040 0 0 {name=l266 lab=ua}
C {lab_pin.sym} 540 3070 0 1 {name=l267 lab=rst_b3}
C {lab_pin.sym} 540 3040 0 1 {name=l268 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 560 2990 0 0 0.2 0.2 {}
C {nfet.sym} 780 3040 0 0 {name=N68 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 3010 0 1 {name=l269 lab=rst_b3}
C {lab_pin.sym} 760 3040 0 0 {name=l270 lab=ub}
C {lab_pin.sym} 800 3070 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 800 3040 0 1 {name=l272 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 820 2990 0 0 0.2 0.2 {}
C {pfet.sym} 0 3200 0 0 {name=N69 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 3170 0 1 {name=l273 lab=rst_1}
C {lab_pin.sym} -20 3200 0 0 {name=l274 lab=rst}
C {lab_pin.sym} 20 3230 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=l276 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 40 3150 0 0 0.2 0.2 {}
C {nfet.sym} 260 3200 0 0 {name=N70 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 280 3170 0 1 {name=l277 lab=rst_1}
C {lab_pin.sym} 240 3200 0 0 {name=l278 lab=rst}
C {lab_pin.sym} 280 3230 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 280 3200 0 1 {name=l280 lab=vss}
T {slvt, l=44n: sets the reset pulse} 300 3150 0 0 0.2 0.2 {}
C {pfet.sym} 0 3360 0 0 {name=N71 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 3330 0 1 {name=l281 lab=rst_2}
C {lab_pin.sym} -20 3360 0 0 {name=l282 lab=rst_1}
C {lab_pin.sym} 20 3390 0 1 {name=l283 lab=vdd}
C {lab_pin.sym} 20 3360 0 1 {name=l284 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 40 3310 0 0 0.2 0.2 {}
C {nfet.sym} 260 3360 0 0 {name=N72 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 280 3330 0 1 {name=l285 lab=rst_2}
C {lab_pin.sym} 240 3360 0 0 {name=l286 lab=rst_1}
C {lab_pin.sym} 280 3390 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 280 3360 0 1 {name=l288 lab=vss}
T {slvt, l=44n: sets the reset pulse} 300 3310 0 0 0.2 0.2 {}
C {pfet.sym} 0 3520 0 0 {name=N73 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 3490 0 1 {name=l289 lab=rst_3}
C {lab_pin.sym} -20 3520 0 0 {name=l290 lab=rst_2}
C {lab_pin.sym} 20 3550 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 20 3520 0 1 {name=l292 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 40 3470 0 0 0.2 0.2 {}
C {nfet.sym} 260 3520 0 0 {name=N74 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 280 3490 0 1 {name=l293 lab=rst_3}
C {lab_pin.sym} 240 3520 0 0 {name=l294 lab=rst_2}
C {lab_pin.sym} 280 3550 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 280 3520 0 1 {name=l296 lab=vss}
T {slvt, l=44n: sets the reset pulse} 300 3470 0 0 0.2 0.2 {}
C {pfet.sym} 0 3680 0 0 {name=N75 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 20 3650 0 1 {name=l297 lab=rst_d}
C {lab_pin.sym} -20 3680 0 0 {name=l298 lab=rst_3}
C {lab_pin.sym} 20 3710 0 1 {name=l299 lab=vdd}
C {lab_pin.sym} 20 3680 0 1 {name=l300 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 40 3630 0 0 0.2 0.2 {}
C {nfet.sym} 260 3680 0 0 {name=N76 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 280 3650 0 1 {name=l301 lab=rst_d}
C {lab_pin.sym} 240 3680 0 0 {name=l302 lab=rst_3}
C {lab_pin.sym} 280 3710 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 280 3680 0 1 {name=l304 lab=vss}
T {slvt, l=44n: sets the reset pulse} 300 3630 0 0 0.2 0.2 {}
