v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
dutydet.sch    RC duty detector with swapped StrongARM
------------------------------------------------------------------------------} -400 -390 0 0 0.4 0.4 {}
C {iopin.sym} -400 -210 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -150 0 0 {name=p3 lab=clk_t}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=clk_c}
C {ipin.sym} -400 -90 0 0 {name=p5 lab=cmp_clk}
C {ipin.sym} -400 -60 0 0 {name=p6 lab=cmp_swap}
C {opin.sym} -400 -30 0 0 {name=p7 lab=cmp_out}
T {low-pass filters} 0 0 0 0 0.3 0.3 {}
C {res.sym} 0 110 0 0 {name=R1 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 0 80 0 1 {name=l1 lab=clk_t}
C {lab_pin.sym} 0 140 0 1 {name=l2 lab=ft1}
T {100 kOhm: at most 5 uA from clk_t} 180 100 0 0 0.2 0.2 {}
C {capa.sym} 800 110 0 0 {name=C1 value="\{120f*cscale\}" m=1}
C {lab_pin.sym} 800 80 0 1 {name=l3 lab=ft1}
C {lab_pin.sym} 800 140 0 1 {name=l4 lab=vss}
T {120 fF: 12 ns with R1} 980 100 0 0 0.2 0.2 {}
C {res.sym} 1600 110 0 0 {name=R2 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 1600 80 0 1 {name=l5 lab=ft1}
C {lab_pin.sym} 1600 140 0 1 {name=l6 lab=ft2}
T {second pole: 5 to 45 uV of ripple} 1780 100 0 0 0.2 0.2 {}
C {capa.sym} 2400 110 0 0 {name=C2 value="\{120f*cscale\}" m=1}
C {lab_pin.sym} 2400 80 0 1 {name=l7 lab=ft2}
C {lab_pin.sym} 2400 140 0 1 {name=l8 lab=vss}
T {120 fF: settles to 0.1% of duty in 220 ns at ss} 2580 100 0 0 0.2 0.2 {}
C {res.sym} 0 270 0 0 {name=R3 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 0 240 0 1 {name=l9 lab=clk_c}
C {lab_pin.sym} 0 300 0 1 {name=l10 lab=fc1}
T {100 kOhm: at most 5 uA from clk_c} 180 260 0 0 0.2 0.2 {}
C {capa.sym} 800 270 0 0 {name=C3 value="\{120f*cscale\}" m=1}
C {lab_pin.sym} 800 240 0 1 {name=l11 lab=fc1}
C {lab_pin.sym} 800 300 0 1 {name=l12 lab=vss}
T {120 fF: 12 ns with R3} 980 260 0 0 0.2 0.2 {}
C {res.sym} 1600 270 0 0 {name=R4 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 1600 240 0 1 {name=l13 lab=fc1}
C {lab_pin.sym} 1600 300 0 1 {name=l14 lab=fc2}
T {second pole: 5 to 45 uV of ripple} 1780 260 0 0 0.2 0.2 {}
C {capa.sym} 2400 270 0 0 {name=C4 value="\{120f*cscale\}" m=1}
C {lab_pin.sym} 2400 240 0 1 {name=l15 lab=fc2}
C {lab_pin.sym} 2400 300 0 1 {name=l16 lab=vss}
T {120 fF: settles to 0.1% of duty in 220 ns at ss} 2580 260 0 0 0.2 0.2 {}
T {input swap} 0 430 0 0 0.3 0.3 {}
C {pfet.sym} 0 540 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 510 0 1 {name=l17 lab=swap_n}
C {lab_pin.sym} -20 540 0 0 {name=l18 lab=cmp_swap}
C {lab_pin.sym} 20 570 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 540 0 1 {name=l20 lab=vdd}
T {1 fin: static select} 180 530 0 0 0.2 0.2 {}
C {nfet.sym} 800 540 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 510 0 1 {name=l21 lab=swap_n}
C {lab_pin.sym} 780 540 0 0 {name=l22 lab=cmp_swap}
C {lab_pin.sym} 820 570 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 540 0 1 {name=l24 lab=vss}
T {1 fin: static select} 980 530 0 0 0.2 0.2 {}
C {nfet.sym} 1600 540 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 510 0 1 {name=l25 lab=ft2}
C {lab_pin.sym} 1580 540 0 0 {name=l26 lab=swap_n}
C {lab_pin.sym} 1620 570 0 1 {name=l27 lab=inp}
C {lab_pin.sym} 1620 540 0 1 {name=l28 lab=vss}
T {1 fin: carries no DC current} 1780 530 0 0 0.2 0.2 {}
C {pfet.sym} 2400 540 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 510 0 1 {name=l29 lab=ft2}
C {lab_pin.sym} 2380 540 0 0 {name=l30 lab=cmp_swap}
C {lab_pin.sym} 2420 570 0 1 {name=l31 lab=inp}
C {lab_pin.sym} 2420 540 0 1 {name=l32 lab=vdd}
T {1 fin: carries no DC current} 2580 530 0 0 0.2 0.2 {}
C {nfet.sym} 0 700 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 670 0 1 {name=l33 lab=fc2}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=swap_n}
C {lab_pin.sym} 20 730 0 1 {name=l35 lab=inn}
C {lab_pin.sym} 20 700 0 1 {name=l36 lab=vss}
T {1 fin: carries no DC current} 180 690 0 0 0.2 0.2 {}
C {pfet.sym} 800 700 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 670 0 1 {name=l37 lab=fc2}
C {lab_pin.sym} 780 700 0 0 {name=l38 lab=cmp_swap}
C {lab_pin.sym} 820 730 0 1 {name=l39 lab=inn}
C {lab_pin.sym} 820 700 0 1 {name=l40 lab=vdd}
T {1 fin: carries no DC current} 980 690 0 0 0.2 0.2 {}
C {nfet.sym} 1600 700 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 670 0 1 {name=l41 lab=fc2}
C {lab_pin.sym} 1580 700 0 0 {name=l42 lab=cmp_swap}
C {lab_pin.sym} 1620 730 0 1 {name=l43 lab=inp}
C {lab_pin.sym} 1620 700 0 1 {name=l44 lab=vss}
T {1 fin: carries no DC current} 1780 690 0 0 0.2 0.2 {}
C {pfet.sym} 2400 700 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 670 0 1 {name=l45 lab=fc2}
C {lab_pin.sym} 2380 700 0 0 {name=l46 lab=swap_n}
C {lab_pin.sym} 2420 730 0 1 {name=l47 lab=inp}
C {lab_pin.sym} 2420 700 0 1 {name=l48 lab=vdd}
T {1 fin: carries no DC current} 2580 690 0 0 0.2 0.2 {}
C {nfet.sym} 0 860 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 830 0 1 {name=l49 lab=ft2}
C {lab_pin.sym} -20 860 0 0 {name=l50 lab=cmp_swap}
C {lab_pin.sym} 20 890 0 1 {name=l51 lab=inn}
C {lab_pin.sym} 20 860 0 1 {name=l52 lab=vss}
T {1 fin: carries no DC current} 180 850 0 0 0.2 0.2 {}
C {pfet.sym} 800 860 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 830 0 1 {name=l53 lab=ft2}
C {lab_pin.sym} 780 860 0 0 {name=l54 lab=swap_n}
C {lab_pin.sym} 820 890 0 1 {name=l55 lab=inn}
C {lab_pin.sym} 820 860 0 1 {name=l56 lab=vdd}
T {1 fin: carries no DC current} 980 850 0 0 0.2 0.2 {}
T {strongarm comparator} 0 1020 0 0 0.3 0.3 {}
C {nfet.sym} 0 1130 0 0 {name=N11 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 1100 0 1 {name=l57 lab=tail}
C {lab_pin.sym} -20 1130 0 0 {name=l58 lab=cmp_clk}
C {lab_pin.sym} 20 1160 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 1130 0 1 {name=l60 lab=vss}
T {6 fins: decision within 70 ps at ss} 180 1120 0 0 0.2 0.2 {}
C {nfet.sym} 800 1130 0 0 {name=N12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 1100 0 1 {name=l61 lab=di1}
C {lab_pin.sym} 780 1130 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 820 1160 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 820 1130 0 1 {name=l64 lab=vss}
T {4 fins: gain at the vdd/2 common mode} 980 1120 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1130 0 0 {name=N13 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 1100 0 1 {name=l65 lab=di2}
C {lab_pin.sym} 1580 1130 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 1620 1160 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 1620 1130 0 1 {name=l68 lab=vss}
T {4 fins: gain at the vdd/2 common mode} 1780 1120 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1130 0 0 {name=N14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 1100 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 2380 1130 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 2420 1160 0 1 {name=l71 lab=di1}
C {lab_pin.sym} 2420 1130 0 1 {name=l72 lab=vss}
T {regenerates in 30 ps at ss} 2580 1120 0 0 0.2 0.2 {}
C {nfet.sym} 0 1290 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1260 0 1 {name=l73 lab=outp}
C {lab_pin.sym} -20 1290 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 20 1320 0 1 {name=l75 lab=di2}
C {lab_pin.sym} 20 1290 0 1 {name=l76 lab=vss}
T {regenerates in 30 ps at ss} 180 1280 0 0 0.2 0.2 {}
C {pfet.sym} 800 1290 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1260 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 780 1290 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 820 1320 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 820 1290 0 1 {name=l80 lab=vdd}
T {regenerates in 30 ps at ss} 980 1280 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1290 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1260 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 1580 1290 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 1620 1320 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 1290 0 1 {name=l84 lab=vdd}
T {regenerates in 30 ps at ss} 1780 1280 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1290 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 1260 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 2380 1290 0 0 {name=l86 lab=cmp_clk}
C {lab_pin.sym} 2420 1320 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2420 1290 0 1 {name=l88 lab=vdd}
T {2 fins: precharge while cmp_clk is low} 2580 1280 0 0 0.2 0.2 {}
C {pfet.sym} 0 1450 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1420 0 1 {name=l89 lab=outp}
C {lab_pin.sym} -20 1450 0 0 {name=l90 lab=cmp_clk}
C {lab_pin.sym} 20 1480 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 1450 0 1 {name=l92 lab=vdd}
T {2 fins: precharge while cmp_clk is low} 180 1440 0 0 0.2 0.2 {}
C {pfet.sym} 800 1450 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1420 0 1 {name=l93 lab=di1}
C {lab_pin.sym} 780 1450 0 0 {name=l94 lab=cmp_clk}
C {lab_pin.sym} 820 1480 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 820 1450 0 1 {name=l96 lab=vdd}
T {2 fins: clears the pair drains, no memory} 980 1440 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1450 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1420 0 1 {name=l97 lab=di2}
C {lab_pin.sym} 1580 1450 0 0 {name=l98 lab=cmp_clk}
C {lab_pin.sym} 1620 1480 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1620 1450 0 1 {name=l100 lab=vdd}
T {2 fins: clears the pair drains, no memory} 1780 1440 0 0 0.2 0.2 {}
T {output latch} 0 1610 0 0 0.3 0.3 {}
C {pfet.sym} 0 1720 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1690 0 1 {name=l101 lab=q}
C {lab_pin.sym} -20 1720 0 0 {name=l102 lab=outn}
C {lab_pin.sym} 20 1750 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 20 1720 0 1 {name=l104 lab=vdd}
T {2 fins: NAND latch, set by outn low} 180 1710 0 0 0.2 0.2 {}
C {pfet.sym} 800 1720 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1690 0 1 {name=l105 lab=q}
C {lab_pin.sym} 780 1720 0 0 {name=l106 lab=q_n}
C {lab_pin.sym} 820 1750 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 820 1720 0 1 {name=l108 lab=vdd}
T {2 fins: holds while both are high} 980 1710 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1720 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1690 0 1 {name=l109 lab=q}
C {lab_pin.sym} 1580 1720 0 0 {name=l110 lab=outn}
C {lab_pin.sym} 1620 1750 0 1 {name=l111 lab=sr1}
C {lab_pin.sym} 1620 1720 0 1 {name=l112 lab=vss}
T {2 fins: equal load on outn and outp} 1780 1710 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1720 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 1690 0 1 {name=l113 lab=sr1}
C {lab_pin.sym} 2380 1720 0 0 {name=l114 lab=q_n}
C {lab_pin.sym} 2420 1750 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2420 1720 0 1 {name=l116 lab=vss}
T {2 fins} 2580 1710 0 0 0.2 0.2 {}
C {pfet.sym} 0 1880 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1850 0 1 {name=l117 lab=q_n}
C {lab_pin.sym} -20 1880 0 0 {name=l118 lab=outp}
C {lab_pin.sym} 20 1910 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 20 1880 0 1 {name=l120 lab=vdd}
T {2 fins: NAND latch, reset by outp low} 180 1870 0 0 0.2 0.2 {}
C {pfet.sym} 800 1880 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1850 0 1 {name=l121 lab=q_n}
C {lab_pin.sym} 780 1880 0 0 {name=l122 lab=q}
C {lab_pin.sym} 820 1910 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 820 1880 0 1 {name=l124 lab=vdd}
T {2 fins: holds while both are high} 980 1870 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1880 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1850 0 1 {name=l125 lab=q_n}
C {lab_pin.sym} 1580 1880 0 0 {name=l126 lab=outp}
C {lab_pin.sym} 1620 1910 0 1 {name=l127 lab=sr2}
C {lab_pin.sym} 1620 1880 0 1 {name=l128 lab=vss}
T {2 fins: equal load on outn and outp} 1780 1870 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1880 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 1850 0 1 {name=l129 lab=sr2}
C {lab_pin.sym} 2380 1880 0 0 {name=l130 lab=q}
C {lab_pin.sym} 2420 1910 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2420 1880 0 1 {name=l132 lab=vss}
T {2 fins} 2580 1870 0 0 0.2 0.2 {}
C {pfet.sym} 0 2040 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2010 0 1 {name=l133 lab=cmp_out}
C {lab_pin.sym} -20 2040 0 0 {name=l134 lab=q_n}
C {lab_pin.sym} 20 2070 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 20 2040 0 1 {name=l136 lab=vdd}
T {2 fins: drives a kit flip-flop} 180 2030 0 0 0.2 0.2 {}
C {nfet.sym} 800 2040 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 2010 0 1 {name=l137 lab=cmp_out}
C {lab_pin.sym} 780 2040 0 0 {name=l138 lab=q_n}
C {lab_pin.sym} 820 2070 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 820 2040 0 1 {name=l140 lab=vss}
T {2 fins: drives a kit flip-flop} 980 2030 0 0 0.2 0.2 {}
