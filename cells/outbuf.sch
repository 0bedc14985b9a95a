v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
outbuf.sch    clock output buffer with duty trim
------------------------------------------------------------------------------} -400 -480 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=t0}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=t1}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=t2}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=t3}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=t4}
C {opin.sym} -400 -60 0 0 {name=p9 lab=clk_t}
C {opin.sym} -400 -30 0 0 {name=p10 lab=clk_c}
T {input inverter} 0 0 0 0 0.3 0.3 {}
C {pfet.sym} 0 110 0 0 {name=N1 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 20 80 0 1 {name=l1 lab=x0}
C {lab_pin.sym} -20 110 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 140 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 110 0 1 {name=l4 lab=vdd}
T {5/4 fins: sharp edges into the trim gates, 0.6 fF on the ring} 180 100 0 0 0.2 0.2 {}
C {nfet.sym} 800 110 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 80 0 1 {name=l5 lab=x0}
C {lab_pin.sym} 780 110 0 0 {name=l6 lab=in}
C {lab_pin.sym} 820 140 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 820 110 0 1 {name=l8 lab=vss}
T {5/4 fins: sharp edges into the trim gates, 0.6 fF on the ring} 980 100 0 0 0.2 0.2 {}
T {duty trim stage} 0 270 0 0 0.3 0.3 {}
C {pfet.sym} 0 380 0 0 {name=N3 model=pmos_lvt l=40n nfin=5}
C {lab_pin.sym} 20 350 0 1 {name=l9 lab=x1}
C {lab_pin.sym} -20 380 0 0 {name=l10 lab=x0}
C {lab_pin.sym} 20 410 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 380 0 1 {name=l12 lab=vdd}
T {5 fins at 40 nm: code 16 centres the duty} 180 370 0 0 0.2 0.2 {}
C {nfet.sym} 800 380 0 0 {name=N4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 820 350 0 1 {name=l13 lab=x1}
C {lab_pin.sym} 780 380 0 0 {name=l14 lab=x0}
C {lab_pin.sym} 820 410 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 820 380 0 1 {name=l16 lab=vss}
T {4 fins at 40 nm: code 16 centres the duty} 980 370 0 0 0.2 0.2 {}
C {pfet.sym} 1600 380 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 350 0 1 {name=l17 lab=up0}
C {lab_pin.sym} 1580 380 0 0 {name=l18 lab=t0}
C {lab_pin.sym} 1620 410 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1620 380 0 1 {name=l20 lab=vdd}
T {1 fins: pull-up weight 1, on while t0 low} 1780 370 0 0 0.2 0.2 {}
C {pfet.sym} 2400 380 0 0 {name=N6 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 2420 350 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 2380 380 0 0 {name=l22 lab=x0}
C {lab_pin.sym} 2420 410 0 1 {name=l23 lab=up0}
C {lab_pin.sym} 2420 380 0 1 {name=l24 lab=vdd}
T {40 nm keeps the code steps even} 2580 370 0 0 0.2 0.2 {}
C {nfet.sym} 0 540 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 510 0 1 {name=l25 lab=dn0}
C {lab_pin.sym} -20 540 0 0 {name=l26 lab=t0}
C {lab_pin.sym} 20 570 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 540 0 1 {name=l28 lab=vss}
T {1 fins: pull-down weight 1, on while t0 high} 180 530 0 0 0.2 0.2 {}
C {nfet.sym} 800 540 0 0 {name=N8 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 820 510 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 780 540 0 0 {name=l30 lab=x0}
C {lab_pin.sym} 820 570 0 1 {name=l31 lab=dn0}
C {lab_pin.sym} 820 540 0 1 {name=l32 lab=vss}
T {40 nm keeps the code steps even} 980 530 0 0 0.2 0.2 {}
C {pfet.sym} 1600 540 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 510 0 1 {name=l33 lab=up1}
C {lab_pin.sym} 1580 540 0 0 {name=l34 lab=t1}
C {lab_pin.sym} 1620 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1620 540 0 1 {name=l36 lab=vdd}
T {2 fins: pull-up weight 2, on while t1 low} 1780 530 0 0 0.2 0.2 {}
C {pfet.sym} 2400 540 0 0 {name=N10 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2420 510 0 1 {name=l37 lab=x1}
C {lab_pin.sym} 2380 540 0 0 {name=l38 lab=x0}
C {lab_pin.sym} 2420 570 0 1 {name=l39 lab=up1}
C {lab_pin.sym} 2420 540 0 1 {name=l40 lab=vdd}
T {40 nm keeps the code steps even} 2580 530 0 0 0.2 0.2 {}
C {nfet.sym} 0 700 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 670 0 1 {name=l41 lab=dn1}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=t1}
C {lab_pin.sym} 20 730 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=vss}
T {2 fins: pull-down weight 2, on while t1 high} 180 690 0 0 0.2 0.2 {}
C {nfet.sym} 800 700 0 0 {name=N12 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 820 670 0 1 {name=l45 lab=x1}
C {lab_pin.sym} 780 700 0 0 {name=l46 lab=x0}
C {lab_pin.sym} 820 730 0 1 {name=l47 lab=dn1}
C {lab_pin.sym} 820 700 0 1 {name=l48 lab=vss}
T {40 nm keeps the code steps even} 980 690 0 0 0.2 0.2 {}
C {pfet.sym} 1600 700 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 670 0 1 {name=l49 lab=up2}
C {lab_pin.sym} 1580 700 0 0 {name=l50 lab=t2}
C {lab_pin.sym} 1620 730 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 700 0 1 {name=l52 lab=vdd}
T {4 fins: pull-up weight 4, on while t2 low} 1780 690 0 0 0.2 0.2 {}
C {pfet.sym} 2400 700 0 0 {name=N14 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2420 670 0 1 {name=l53 lab=x1}
C {lab_pin.sym} 2380 700 0 0 {name=l54 lab=x0}
C {lab_pin.sym} 2420 730 0 1 {name=l55 lab=up2}
C {lab_pin.sym} 2420 700 0 1 {name=l56 lab=vdd}
T {40 nm keeps the code steps even} 2580 690 0 0 0.2 0.2 {}
C {nfet.sym} 0 860 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 830 0 1 {name=l57 lab=dn2}
C {lab_pin.sym} -20 860 0 0 {name=l58 lab=t2}
C {lab_pin.sym} 20 890 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 860 0 1 {name=l60 lab=vss}
T {4 fins: pull-down weight 4, on while t2 high} 180 850 0 0 0.2 0.2 {}
C {nfet.sym} 800 860 0 0 {name=N16 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 820 830 0 1 {name=l61 lab=x1}
C {lab_pin.sym} 780 860 0 0 {name=l62 lab=x0}
C {lab_pin.sym} 820 890 0 1 {name=l63 lab=dn2}
C {lab_pin.sym} 820 860 0 1 {name=l64 lab=vss}
T {40 nm keeps the code steps even} 980 850 0 0 0.2 0.2 {}
C {pfet.sym} 1600 860 0 0 {name=N17 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 830 0 1 {name=l65 lab=up3}
C {lab_pin.sym} 1580 860 0 0 {name=l66 lab=t3}
C {lab_pin.sym} 1620 890 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1620 860 0 1 {name=l68 lab=vdd}
T {8 fins: pull-up weight 8, on while t3 low} 1780 850 0 0 0.2 0.2 {}
C {pfet.sym} 2400 860 0 0 {name=N18 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2420 830 0 1 {name=l69 lab=x1}
C {lab_pin.sym} 2380 860 0 0 {name=l70 lab=x0}
C {lab_pin.sym} 2420 890 0 1 {name=l71 lab=up3}
C {lab_pin.sym} 2420 860 0 1 {name=l72 lab=vdd}
T {40 nm keeps the code steps even} 2580 850 0 0 0.2 0.2 {}
C {nfet.sym} 0 1020 0 0 {name=N19 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 990 0 1 {name=l73 lab=dn3}
C {lab_pin.sym} -20 1020 0 0 {name=l74 lab=t3}
C {lab_pin.sym} 20 1050 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 1020 0 1 {name=l76 lab=vss}
T {8 fins: pull-down weight 8, on while t3 high} 180 1010 0 0 0.2 0.2 {}
C {nfet.sym} 800 1020 0 0 {name=N20 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 820 990 0 1 {name=l77 lab=x1}
C {lab_pin.sym} 780 1020 0 0 {name=l78 lab=x0}
C {lab_pin.sym} 820 1050 0 1 {name=l79 lab=dn3}
C {lab_pin.sym} 820 1020 0 1 {name=l80 lab=vss}
T {40 nm keeps the code steps even} 980 1010 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1020 0 0 {name=N21 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 990 0 1 {name=l81 lab=up4}
C {lab_pin.sym} 1580 1020 0 0 {name=l82 lab=t4}
C {lab_pin.sym} 1620 1050 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1620 1020 0 1 {name=l84 lab=vdd}
T {16 fins: pull-up weight 16, on while t4 low} 1780 1010 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1020 0 0 {name=N22 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2420 990 0 1 {name=l85 lab=x1}
C {lab_pin.sym} 2380 1020 0 0 {name=l86 lab=x0}
C {lab_pin.sym} 2420 1050 0 1 {name=l87 lab=up4}
C {lab_pin.sym} 2420 1020 0 1 {name=l88 lab=vdd}
T {40 nm keeps the code steps even} 2580 1010 0 0 0.2 0.2 {}
C {nfet.sym} 0 1180 0 0 {name=N23 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 1150 0 1 {name=l89 lab=dn4}
C {lab_pin.sym} -20 1180 0 0 {name=l90 lab=t4}
C {lab_pin.sym} 20 1210 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 1180 0 1 {name=l92 lab=vss}
T {16 fins: pull-down weight 16, on while t4 high} 180 1170 0 0 0.2 0.2 {}
C {nfet.sym} 800 1180 0 0 {name=N24 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 820 1150 0 1 {name=l93 lab=x1}
C {lab_pin.sym} 780 1180 0 0 {name=l94 lab=x0}
C {lab_pin.sym} 820 1210 0 1 {name=l95 lab=dn4}
C {lab_pin.sym} 820 1180 0 1 {name=l96 lab=vss}
T {40 nm keeps the code steps even} 980 1170 0 0 0.2 0.2 {}
T {split} 0 1340 0 0 0.3 0.3 {}
C {pfet.sym} 0 1450 0 0 {name=N25 model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} 20 1420 0 1 {name=l97 lab=x2}
C {lab_pin.sym} -20 1450 0 0 {name=l98 lab=x1}
C {lab_pin.sym} 20 1480 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1450 0 1 {name=l100 lab=vdd}
T {7/6 fins: drives the split without a large load on the trim node} 180 1440 0 0 0.2 0.2 {}
C {nfet.sym} 800 1450 0 0 {name=N26 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 820 1420 0 1 {name=l101 lab=x2}
C {lab_pin.sym} 780 1450 0 0 {name=l102 lab=x1}
C {lab_pin.sym} 820 1480 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 820 1450 0 1 {name=l104 lab=vss}
T {7/6 fins: drives the split without a large load on the trim node} 980 1440 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1450 0 0 {name=N27 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1620 1420 0 1 {name=l105 lab=x3}
C {lab_pin.sym} 1580 1450 0 0 {name=l106 lab=x2}
C {lab_pin.sym} 1620 1480 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 1450 0 1 {name=l108 lab=vdd}
T {10/9 fins: taper of 3 into the clk_t driver} 1780 1440 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1450 0 0 {name=N28 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 2420 1420 0 1 {name=l109 lab=x3}
C {lab_pin.sym} 2380 1450 0 0 {name=l110 lab=x2}
C {lab_pin.sym} 2420 1480 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2420 1450 0 1 {name=l112 lab=vss}
T {10/9 fins: taper of 3 into the clk_t driver} 2580 1440 0 0 0.2 0.2 {}
C {nfet.sym} 0 1610 0 0 {name=N29 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 20 1580 0 1 {name=l113 lab=x2}
C {lab_pin.sym} -20 1610 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 20 1640 0 1 {name=l115 lab=x4}
C {lab_pin.sym} 20 1610 0 1 {name=l116 lab=vss}
T {10 fins: delay matches the true-path inverter} 180 1600 0 0 0.2 0.2 {}
C {pfet.sym} 800 1610 0 0 {name=N30 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 820 1580 0 1 {name=l117 lab=x2}
C {lab_pin.sym} 780 1610 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 820 1640 0 1 {name=l119 lab=x4}
C {lab_pin.sym} 820 1610 0 1 {name=l120 lab=vdd}
T {10 fins: delay matches the true-path inverter} 980 1600 0 0 0.2 0.2 {}
T {crossing lock} 0 1770 0 0 0.3 0.3 {}
C {pfet.sym} 0 1880 0 0 {name=N31 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1850 0 1 {name=l121 lab=x4}
C {lab_pin.sym} -20 1880 0 0 {name=l122 lab=x3}
C {lab_pin.sym} 20 1910 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1880 0 1 {name=l124 lab=vdd}
T {3 fins: weak, aligns the clk_t and clk_c crossings} 180 1870 0 0 0.2 0.2 {}
C {nfet.sym} 800 1880 0 0 {name=N32 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1850 0 1 {name=l125 lab=x4}
C {lab_pin.sym} 780 1880 0 0 {name=l126 lab=x3}
C {lab_pin.sym} 820 1910 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 820 1880 0 1 {name=l128 lab=vss}
T {3 fins: weak, aligns the clk_t and clk_c crossings} 980 1870 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1880 0 0 {name=N33 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 1850 0 1 {name=l129 lab=x3}
C {lab_pin.sym} 1580 1880 0 0 {name=l130 lab=x4}
C {lab_pin.sym} 1620 1910 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 1880 0 1 {name=l132 lab=vdd}
T {3 fins: weak, aligns the clk_t and clk_c crossings} 1780 1870 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1880 0 0 {name=N34 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2420 1850 0 1 {name=l133 lab=x3}
C {lab_pin.sym} 2380 1880 0 0 {name=l134 lab=x4}
C {lab_pin.sym} 2420 1910 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2420 1880 0 1 {name=l136 lab=vss}
T {3 fins: weak, aligns the clk_t and clk_c crossings} 2580 1870 0 0 0.2 0.2 {}
T {output drivers} 0 2040 0 0 0.3 0.3 {}
C {pfet.sym} 0 2150 0 0 {name=N35 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 2120 0 1 {name=l137 lab=clk_t}
C {lab_pin.sym} -20 2150 0 0 {name=l138 lab=x3}
C {lab_pin.sym} 20 2180 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 2150 0 1 {name=l140 lab=vdd}
T {32/28 fins: 20 fF serializer load, balanced edges} 180 2140 0 0 0.2 0.2 {}
C {nfet.sym} 800 2150 0 0 {name=N36 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 820 2120 0 1 {name=l141 lab=clk_t}
C {lab_pin.sym} 780 2150 0 0 {name=l142 lab=x3}
C {lab_pin.sym} 820 2180 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 820 2150 0 1 {name=l144 lab=vss}
T {32/28 fins: 20 fF serializer load, balanced edges} 980 2140 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2150 0 0 {name=N37 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1620 2120 0 1 {name=l145 lab=clk_c}
C {lab_pin.sym} 1580 2150 0 0 {name=l146 lab=x4}
C {lab_pin.sym} 1620 2180 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1620 2150 0 1 {name=l148 lab=vdd}
T {32/28 fins: 20 fF serializer load, balanced edges} 1780 2140 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2150 0 0 {name=N38 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 2420 2120 0 1 {name=l149 lab=clk_c}
C {lab_pin.sym} 2380 2150 0 0 {name=l150 lab=x4}
C {lab_pin.sym} 2420 2180 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 2420 2150 0 1 {name=l152 lab=vss}
T {32/28 fins: 20 fF serializer load, balanced edges} 2580 2140 0 0 0.2 0.2 {}
