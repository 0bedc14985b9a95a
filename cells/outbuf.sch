v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
outbuf.sch    clock output buffer with duty trim
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=in}
C {ipin.sym} -700 -410 0 0 {name=p4 lab=t0}
C {ipin.sym} -700 -380 0 0 {name=p5 lab=t1}
C {ipin.sym} -700 -350 0 0 {name=p6 lab=t2}
C {ipin.sym} -700 -320 0 0 {name=p7 lab=t3}
C {ipin.sym} -700 -290 0 0 {name=p8 lab=t4}
C {opin.sym} -700 -260 0 0 {name=p9 lab=clk_t}
C {opin.sym} -700 -230 0 0 {name=p10 lab=clk_c}
T {input inverter} -400 -400 0 0 0.3 0.3 {}
C {pfet.sym} -200 -300 0 0 {name=N1 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} -180 -330 0 1 {name=l1 lab=x0}
C {lab_pin.sym} -220 -300 0 0 {name=l2 lab=in}
C {lab_pin.sym} -180 -270 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -180 -300 0 1 {name=l4 lab=vdd}
T {5/4 fins: sharp edges into the trim gates, 0.6 fF on the ring} -160 -360 0 0 0.15 0.15 {}
C {nfet.sym} 20 -300 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 40 -330 0 1 {name=l5 lab=x0}
C {lab_pin.sym} 0 -300 0 0 {name=l6 lab=in}
C {lab_pin.sym} 40 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 40 -300 0 1 {name=l8 lab=vss}
T {5/4 fins: sharp edges into the trim gates, 0.6 fF on the ring} 60 -360 0 0 0.15 0.15 {}
T {duty trim stage} -400 -140 0 0 0.3 0.3 {}
C {pfet.sym} -200 -40 0 0 {name=N3 model=pmos_lvt l=40n nfin=5}
C {lab_pin.sym} -180 -70 0 1 {name=l9 lab=x1}
C {lab_pin.sym} -220 -40 0 0 {name=l10 lab=x0}
C {lab_pin.sym} -180 -10 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} -180 -40 0 1 {name=l12 lab=vdd}
T {5 fins at 40 nm: code 16 centres the duty} -160 -100 0 0 0.15 0.15 {}
C {nfet.sym} 20 -40 0 0 {name=N4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 40 -70 0 1 {name=l13 lab=x1}
C {lab_pin.sym} 0 -40 0 0 {name=l14 lab=x0}
C {lab_pin.sym} 40 -10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 40 -40 0 1 {name=l16 lab=vss}
T {4 fins at 40 nm: code 16 centres the duty} 60 -100 0 0 0.15 0.15 {}
C {pfet.sym} 240 -40 0 0 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 -70 0 1 {name=l17 lab=up0}
C {lab_pin.sym} 220 -40 0 0 {name=l18 lab=t0}
C {lab_pin.sym} 260 -10 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 260 -40 0 1 {name=l20 lab=vdd}
T {1 fins: pull-up weight 1, on while t0 low} 280 -100 0 0 0.15 0.15 {}
C {pfet.sym} 460 -40 0 0 {name=N6 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 480 -70 0 1 {name=l21 lab=x1}
C {lab_pin.sym} 440 -40 0 0 {name=l22 lab=x0}
C {lab_pin.sym} 480 -10 0 1 {name=l23 lab=up0}
C {lab_pin.sym} 480 -40 0 1 {name=l24 lab=vdd}
T {40 nm keeps the code steps even} 500 -100 0 0 0.15 0.15 {}
C {nfet.sym} 680 -40 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 -70 0 1 {name=l25 lab=dn0}
C {lab_pin.sym} 660 -40 0 0 {name=l26 lab=t0}
C {lab_pin.sym} 700 -10 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 700 -40 0 1 {name=l28 lab=vss}
T {1 fins: pull-down weight 1, on while t0 high} 720 -100 0 0 0.15 0.15 {}
C {nfet.sym} 900 -40 0 0 {name=N8 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 920 -70 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 880 -40 0 0 {name=l30 lab=x0}
C {lab_pin.sym} 920 -10 0 1 {name=l31 lab=dn0}
C {lab_pin.sym} 920 -40 0 1 {name=l32 lab=vss}
T {40 nm keeps the code steps even} 940 -100 0 0 0.15 0.15 {}
C {pfet.sym} 1120 -40 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 -70 0 1 {name=l33 lab=up1}
C {lab_pin.sym} 1100 -40 0 0 {name=l34 lab=t1}
C {lab_pin.sym} 1140 -10 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1140 -40 0 1 {name=l36 lab=vdd}
T {2 fins: pull-up weight 2, on while t1 low} 1160 -100 0 0 0.15 0.15 {}
C {pfet.sym} 1340 -40 0 0 {name=N10 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1360 -70 0 1 {name=l37 lab=x1}
C {lab_pin.sym} 1320 -40 0 0 {name=l38 lab=x0}
C {lab_pin.sym} 1360 -10 0 1 {name=l39 lab=up1}
C {lab_pin.sym} 1360 -40 0 1 {name=l40 lab=vdd}
T {40 nm keeps the code steps even} 1380 -100 0 0 0.15 0.15 {}
C {nfet.sym} 1560 -40 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 -70 0 1 {name=l41 lab=dn1}
C {lab_pin.sym} 1540 -40 0 0 {name=l42 lab=t1}
C {lab_pin.sym} 1580 -10 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1580 -40 0 1 {name=l44 lab=vss}
T {2 fins: pull-down weight 2, on while t1 high} 1600 -100 0 0 0.15 0.15 {}
C {nfet.sym} 1780 -40 0 0 {name=N12 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1800 -70 0 1 {name=l45 lab=x1}
C {lab_pin.sym} 1760 -40 0 0 {name=l46 lab=x0}
C {lab_pin.sym} 1800 -10 0 1 {name=l47 lab=dn1}
C {lab_pin.sym} 1800 -40 0 1 {name=l48 lab=vss}
T {40 nm keeps the code steps even} 1820 -100 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -40 0 0 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 -70 0 1 {name=l49 lab=up2}
C {lab_pin.sym} 1980 -40 0 0 {name=l50 lab=t2}
C {lab_pin.sym} 2020 -10 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2020 -40 0 1 {name=l52 lab=vdd}
T {4 fins: pull-up weight 4, on while t2 low} 2040 -100 0 0 0.15 0.15 {}
C {pfet.sym} 2220 -40 0 0 {name=N14 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2240 -70 0 1 {name=l53 lab=x1}
C {lab_pin.sym} 2200 -40 0 0 {name=l54 lab=x0}
C {lab_pin.sym} 2240 -10 0 1 {name=l55 lab=up2}
C {lab_pin.sym} 2240 -40 0 1 {name=l56 lab=vdd}
T {40 nm keeps the code steps even} 2260 -100 0 0 0.15 0.15 {}
C {nfet.sym} 2440 -40 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2460 -70 0 1 {name=l57 lab=dn2}
C {lab_pin.sym} 2420 -40 0 0 {name=l58 lab=t2}
C {lab_pin.sym} 2460 -10 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2460 -40 0 1 {name=l60 lab=vss}
T {4 fins: pull-down weight 4, on while t2 high} 2480 -100 0 0 0.15 0.15 {}
C {nfet.sym} 2660 -40 0 0 {name=N16 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2680 -70 0 1 {name=l61 lab=x1}
C {lab_pin.sym} 2640 -40 0 0 {name=l62 lab=x0}
C {lab_pin.sym} 2680 -10 0 1 {name=l63 lab=dn2}
C {lab_pin.sym} 2680 -40 0 1 {name=l64 lab=vss}
T {40 nm keeps the code steps even} 2700 -100 0 0 0.15 0.15 {}
C {pfet.sym} 2880 -40 0 0 {name=N17 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2900 -70 0 1 {name=l65 lab=up3}
C {lab_pin.sym} 2860 -40 0 0 {name=l66 lab=t3}
C {lab_pin.sym} 2900 -10 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2900 -40 0 1 {name=l68 lab=vdd}
T {8 fins: pull-up weight 8, on while t3 low} 2920 -100 0 0 0.15 0.15 {}
C {pfet.sym} 3100 -40 0 0 {name=N18 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 3120 -70 0 1 {name=l69 lab=x1}
C {lab_pin.sym} 3080 -40 0 0 {name=l70 lab=x0}
C {lab_pin.sym} 3120 -10 0 1 {name=l71 lab=up3}
C {lab_pin.sym} 3120 -40 0 1 {name=l72 lab=vdd}
T {40 nm keeps the code steps even} 3140 -100 0 0 0.15 0.15 {}
C {nfet.sym} 3320 -40 0 0 {name=N19 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3340 -70 0 1 {name=l73 lab=dn3}
C {lab_pin.sym} 3300 -40 0 0 {name=l74 lab=t3}
C {lab_pin.sym} 3340 -10 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 3340 -40 0 1 {name=l76 lab=vss}
T {8 fins: pull-down weight 8, on while t3 high} 3360 -100 0 0 0.15 0.15 {}
C {nfet.sym} 3540 -40 0 0 {name=N20 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 3560 -70 0 1 {name=l77 lab=x1}
C {lab_pin.sym} 3520 -40 0 0 {name=l78 lab=x0}
C {lab_pin.sym} 3560 -10 0 1 {name=l79 lab=dn3}
C {lab_pin.sym} 3560 -40 0 1 {name=l80 lab=vss}
T {40 nm keeps the code steps even} 3580 -100 0 0 0.15 0.15 {}
C {pfet.sym} 3760 -40 0 0 {name=N21 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3780 -70 0 1 {name=l81 lab=up4}
C {lab_pin.sym} 3740 -40 0 0 {name=l82 lab=t4}
C {lab_pin.sym} 3780 -10 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 3780 -40 0 1 {name=l84 lab=vdd}
T {16 fins: pull-up weight 16, on while t4 low} 3800 -100 0 0 0.15 0.15 {}
C {pfet.sym} 3980 -40 0 0 {name=N22 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 4000 -70 0 1 {name=l85 lab=x1}
C {lab_pin.sym} 3960 -40 0 0 {name=l86 lab=x0}
C {lab_pin.sym} 4000 -10 0 1 {name=l87 lab=up4}
C {lab_pin.sym} 4000 -40 0 1 {name=l88 lab=vdd}
T {40 nm keeps the code steps even} 4020 -100 0 0 0.15 0.15 {}
C {nfet.sym} 4200 -40 0 0 {name=N23 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 4220 -70 0 1 {name=l89 lab=dn4}
C {lab_pin.sym} 4180 -40 0 0 {name=l90 lab=t4}
C {lab_pin.sym} 4220 -10 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 4220 -40 0 1 {name=l92 lab=vss}
T {16 fins: pull-down weight 16, on while t4 high} 4240 -100 0 0 0.15 0.15 {}
C {nfet.sym} 4420 -40 0 0 {name=N24 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 4440 -70 0 1 {name=l93 lab=x1}
C {lab_pin.sym} 4400 -40 0 0 {name=l94 lab=x0}
C {lab_pin.sym} 4440 -10 0 1 {name=l95 lab=dn4}
C {lab_pin.sym} 4440 -40 0 1 {name=l96 lab=vss}
T {40 nm keeps the code steps even} 4460 -100 0 0 0.15 0.15 {}
T {split} -400 120 0 0 0.3 0.3 {}
C {pfet.sym} -200 220 0 0 {name=N25 model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} -180 190 0 1 {name=l97 lab=x2}
C {lab_pin.sym} -220 220 0 0 {name=l98 lab=x1}
C {lab_pin.sym} -180 250 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} -180 220 0 1 {name=l100 lab=vdd}
T {7/6 fins: drives the split without a large load on the trim node} -160 160 0 0 0.15 0.15 {}
C {nfet.sym} 20 220 0 0 {name=N26 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 40 190 0 1 {name=l101 lab=x2}
C {lab_pin.sym} 0 220 0 0 {name=l102 lab=x1}
C {lab_pin.sym} 40 250 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 40 220 0 1 {name=l104 lab=vss}
T {7/6 fins: drives the split without a large load on the trim node} 60 160 0 0 0.15 0.15 {}
C {pfet.sym} 240 220 0 0 {name=N27 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 260 190 0 1 {name=l105 lab=x3}
C {lab_pin.sym} 220 220 0 0 {name=l106 lab=x2}
C {lab_pin.sym} 260 250 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 260 220 0 1 {name=l108 lab=vdd}
T {10/9 fins: taper of 3 into the clk_t driver} 280 160 0 0 0.15 0.15 {}
C {nfet.sym} 460 220 0 0 {name=N28 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 480 190 0 1 {name=l109 lab=x3}
C {lab_pin.sym} 440 220 0 0 {name=l110 lab=x2}
C {lab_pin.sym} 480 250 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 480 220 0 1 {name=l112 lab=vss}
T {10/9 fins: taper of 3 into the clk_t driver} 500 160 0 0 0.15 0.15 {}
C {nfet.sym} 680 220 0 0 {name=N29 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 700 190 0 1 {name=l113 lab=x2}
C {lab_pin.sym} 660 220 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 700 250 0 1 {name=l115 lab=x4}
C {lab_pin.sym} 700 220 0 1 {name=l116 lab=vss}
T {10 fins: delay matches the true-path inverter} 720 160 0 0 0.15 0.15 {}
C {pfet.sym} 900 220 0 0 {name=N30 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 920 190 0 1 {name=l117 lab=x2}
C {lab_pin.sym} 880 220 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 920 250 0 1 {name=l119 lab=x4}
C {lab_pin.sym} 920 220 0 1 {name=l120 lab=vdd}
T {10 fins: delay matches the true-path inverter} 940 160 0 0 0.15 0.15 {}
T {crossing lock} -400 380 0 0 0.3 0.3 {}
C {pfet.sym} -200 480 0 0 {name=N31 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} -180 450 0 1 {name=l121 lab=x4}
C {lab_pin.sym} -220 480 0 0 {name=l122 lab=x3}
C {lab_pin.sym} -180 510 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} -180 480 0 1 {name=l124 lab=vdd}
T {3 fins: weak, aligns the clk_t and clk_c crossings} -160 420 0 0 0.15 0.15 {}
C {nfet.sym} 20 480 0 0 {name=N32 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 40 450 0 1 {name=l125 lab=x4}
C {lab_pin.sym} 0 480 0 0 {name=l126 lab=x3}
C {lab_pin.sym} 40 510 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 40 480 0 1 {name=l128 lab=vss}
T {3 fins: weak, aligns the clk_t and clk_c crossings} 60 420 0 0 0.15 0.15 {}
C {pfet.sym} 240 480 0 0 {name=N33 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 260 450 0 1 {name=l129 lab=x3}
C {lab_pin.sym} 220 480 0 0 {name=l130 lab=x4}
C {lab_pin.sym} 260 510 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 260 480 0 1 {name=l132 lab=vdd}
T {3 fins: weak, aligns the clk_t and clk_c crossings} 280 420 0 0 0.15 0.15 {}
C {nfet.sym} 460 480 0 0 {name=N34 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 450 0 1 {name=l133 lab=x3}
C {lab_pin.sym} 440 480 0 0 {name=l134 lab=x4}
C {lab_pin.sym} 480 510 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 480 480 0 1 {name=l136 lab=vss}
T {3 fins: weak, aligns the clk_t and clk_c crossings} 500 420 0 0 0.15 0.15 {}
T {output drivers} -400 640 0 0 0.3 0.3 {}
C {pfet.sym} -200 740 0 0 {name=N35 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} -180 710 0 1 {name=l137 lab=clk_t}
C {lab_pin.sym} -220 740 0 0 {name=l138 lab=x3}
C {lab_pin.sym} -180 770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} -180 740 0 1 {name=l140 lab=vdd}
T {32/28 fins: 20 fF serializer load, balanced edges} -160 680 0 0 0.15 0.15 {}
C {nfet.sym} 20 740 0 0 {name=N36 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 40 710 0 1 {name=l141 lab=clk_t}
C {lab_pin.sym} 0 740 0 0 {name=l142 lab=x3}
C {lab_pin.sym} 40 770 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 40 740 0 1 {name=l144 lab=vss}
T {32/28 fins: 20 fF serializer load, balanced edges} 60 680 0 0 0.15 0.15 {}
C {pfet.sym} 240 740 0 0 {name=N37 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 260 710 0 1 {name=l145 lab=clk_c}
C {lab_pin.sym} 220 740 0 0 {name=l146 lab=x4}
C {lab_pin.sym} 260 770 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 260 740 0 1 {name=l148 lab=vdd}
T {32/28 fins: 20 fF serializer load, balanced edges} 280 680 0 0 0.15 0.15 {}
C {nfet.sym} 460 740 0 0 {name=N38 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 480 710 0 1 {name=l149 lab=clk_c}
C {lab_pin.sym} 440 740 0 0 {name=l150 lab=x4}
C {lab_pin.sym} 480 770 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 480 740 0 1 {name=l152 lab=vss}
T {32/28 fins: 20 fF serializer load, balanced edges} 500 680 0 0 0.15 0.15 {}
