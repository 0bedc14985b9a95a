v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
dutydet.sch    RC duty detector with swapped StrongARM
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -700 -500 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -470 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -440 0 0 {name=p3 lab=clk_t}
C {ipin.sym} -700 -410 0 0 {name=p4 lab=clk_c}
C {ipin.sym} -700 -380 0 0 {name=p5 lab=cmp_clk}
C {ipin.sym} -700 -350 0 0 {name=p6 lab=cmp_swap}
C {opin.sym} -700 -320 0 0 {name=p7 lab=cmp_out}
T {low-pass filters} -400 -400 0 0 0.3 0.3 {}
C {res.sym} -200 -300 0 0 {name=R1 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} -200 -330 0 1 {name=l1 lab=clk_t}
C {lab_pin.sym} -200 -270 0 1 {name=l2 lab=ft1}
T {100 kOhm: at most 5 uA from clk_t} -160 -360 0 0 0.15 0.15 {}
C {capa.sym} 20 -300 0 0 {name=C1 value="\{120f*cscale\}" m=1}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=ft1}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=vss}
T {120 fF: 12 ns with R1} 60 -360 0 0 0.15 0.15 {}
C {res.sym} 240 -300 0 0 {name=R2 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 240 -330 0 1 {name=l5 lab=ft1}
C {lab_pin.sym} 240 -270 0 1 {name=l6 lab=ft2}
T {second pole: 5 to 45 uV of ripple} 280 -360 0 0 0.15 0.15 {}
C {capa.sym} 460 -300 0 0 {name=C2 value="\{120f*cscale\}" m=1}
C {lab_pin.sym} 460 -330 0 1 {name=l7 lab=ft2}
C {lab_pin.sym} 460 -270 0 1 {name=l8 lab=vss}
T {120 fF: settles to 0.1% of duty in 220 ns at ss} 500 -360 0 0 0.15 0.15 {}
C {res.sym} 680 -300 0 0 {name=R3 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 680 -330 0 1 {name=l9 lab=clk_c}
C {lab_pin.sym} 680 -270 0 1 {name=l10 lab=fc1}
T {100 kOhm: at most 5 uA from clk_c} 720 -360 0 0 0.15 0.15 {}
C {capa.sym} 900 -300 0 0 {name=C3 value="\{120f*cscale\}" m=1}
C {lab_pin.sym} 900 -330 0 1 {name=l11 lab=fc1}
C {lab_pin.sym} 900 -270 0 1 {name=l12 lab=vss}
T {120 fF: 12 ns with R3} 940 -360 0 0 0.15 0.15 {}
C {res.sym} 1120 -300 0 0 {name=R4 value="\{100k*rscale\}" m=1}
C {lab_pin.sym} 1120 -330 0 1 {name=l13 lab=fc1}
C {lab_pin.sym} 1120 -270 0 1 {name=l14 lab=fc2}
T {second pole: 5 to 45 uV of ripple} 1160 -360 0 0 0.15 0.15 {}
C {capa.sym} 1340 -300 0 0 {name=C4 value="\{120f*cscale\}" m=1}
C {lab_pin.sym} 1340 -330 0 1 {name=l15 lab=fc2}
C {lab_pin.sym} 1340 -270 0 1 {name=l16 lab=vss}
T {120 fF: settles to 0.1% of duty in 220 ns at ss} 1380 -360 0 0 0.15 0.15 {}
T {input swap} -400 -140 0 0 0.3 0.3 {}
C {pfet.sym} -200 -40 0 0 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -180 -70 0 1 {name=l17 lab=swap_n}
C {lab_pin.sym} -220 -40 0 0 {name=l18 lab=cmp_swap}
C {lab_pin.sym} -180 -10 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -180 -40 0 1 {name=l20 lab=vdd}
T {1 fin: static select} -160 -100 0 0 0.15 0.15 {}
C {nfet.sym} 20 -40 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 40 -70 0 1 {name=l21 lab=swap_n}
C {lab_pin.sym} 0 -40 0 0 {name=l22 lab=cmp_swap}
C {lab_pin.sym} 40 -10 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 40 -40 0 1 {name=l24 lab=vss}
T {1 fin: static select} 60 -100 0 0 0.15 0.15 {}
C {nfet.sym} 240 -40 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 -70 0 1 {name=l25 lab=ft2}
C {lab_pin.sym} 220 -40 0 0 {name=l26 lab=swap_n}
C {lab_pin.sym} 260 -10 0 1 {name=l27 lab=inp}
C {lab_pin.sym} 260 -40 0 1 {name=l28 lab=vss}
T {1 fin: carries no DC current} 280 -100 0 0 0.15 0.15 {}
C {pfet.sym} 460 -40 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 -70 0 1 {name=l29 lab=ft2}
C {lab_pin.sym} 440 -40 0 0 {name=l30 lab=cmp_swap}
C {lab_pin.sym} 480 -10 0 1 {name=l31 lab=inp}
C {lab_pin.sym} 480 -40 0 1 {name=l32 lab=vdd}
T {1 fin: carries no DC current} 500 -100 0 0 0.15 0.15 {}
C {nfet.sym} 680 -40 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 -70 0 1 {name=l33 lab=fc2}
C {lab_pin.sym} 660 -40 0 0 {name=l34 lab=swap_n}
C {lab_pin.sym} 700 -10 0 1 {name=l35 lab=inn}
C {lab_pin.sym} 700 -40 0 1 {name=l36 lab=vss}
T {1 fin: carries no DC current} 720 -100 0 0 0.15 0.15 {}
C {pfet.sym} 900 -40 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 -70 0 1 {name=l37 lab=fc2}
C {lab_pin.sym} 880 -40 0 0 {name=l38 lab=cmp_swap}
C {lab_pin.sym} 920 -10 0 1 {name=l39 lab=inn}
C {lab_pin.sym} 920 -40 0 1 {name=l40 lab=vdd}
T {1 fin: carries no DC current} 940 -100 0 0 0.15 0.15 {}
C {nfet.sym} 1120 -40 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1140 -70 0 1 {name=l41 lab=fc2}
C {lab_pin.sym} 1100 -40 0 0 {name=l42 lab=cmp_swap}
C {lab_pin.sym} 1140 -10 0 1 {name=l43 lab=inp}
C {lab_pin.sym} 1140 -40 0 1 {name=l44 lab=vss}
T {1 fin: carries no DC current} 1160 -100 0 0 0.15 0.15 {}
C {pfet.sym} 1340 -40 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1360 -70 0 1 {name=l45 lab=fc2}
C {lab_pin.sym} 1320 -40 0 0 {name=l46 lab=swap_n}
C {lab_pin.sym} 1360 -10 0 1 {name=l47 lab=inp}
C {lab_pin.sym} 1360 -40 0 1 {name=l48 lab=vdd}
T {1 fin: carries no DC current} 1380 -100 0 0 0.15 0.15 {}
C {nfet.sym} 1560 -40 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1580 -70 0 1 {name=l49 lab=ft2}
C {lab_pin.sym} 1540 -40 0 0 {name=l50 lab=cmp_swap}
C {lab_pin.sym} 1580 -10 0 1 {name=l51 lab=inn}
C {lab_pin.sym} 1580 -40 0 1 {name=l52 lab=vss}
T {1 fin: carries no DC current} 1600 -100 0 0 0.15 0.15 {}
C {pfet.sym} 1780 -40 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1800 -70 0 1 {name=l53 lab=ft2}
C {lab_pin.sym} 1760 -40 0 0 {name=l54 lab=swap_n}
C {lab_pin.sym} 1800 -10 0 1 {name=l55 lab=inn}
C {lab_pin.sym} 1800 -40 0 1 {name=l56 lab=vdd}
T {1 fin: carries no DC current} 1820 -100 0 0 0.15 0.15 {}
T {strongarm comparator} -400 120 0 0 0.3 0.3 {}
C {nfet.sym} -200 220 0 0 {name=N11 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} -180 190 0 1 {name=l57 lab=tail}
C {lab_pin.sym} -220 220 0 0 {name=l58 lab=cmp_clk}
C {lab_pin.sym} -180 250 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -180 220 0 1 {name=l60 lab=vss}
T {6 fins: decision within 70 ps at ss} -160 160 0 0 0.15 0.15 {}
C {nfet.sym} 20 220 0 0 {name=N12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 40 190 0 1 {name=l61 lab=di1}
C {lab_pin.sym} 0 220 0 0 {name=l62 lab=inp}
C {lab_pin.sym} 40 250 0 1 {name=l63 lab=tail}
C {lab_pin.sym} 40 220 0 1 {name=l64 lab=vss}
T {4 fins: gain at the vdd/2 common mode} 60 160 0 0 0.15 0.15 {}
C {nfet.sym} 240 220 0 0 {name=N13 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 260 190 0 1 {name=l65 lab=di2}
C {lab_pin.sym} 220 220 0 0 {name=l66 lab=inn}
C {lab_pin.sym} 260 250 0 1 {name=l67 lab=tail}
C {lab_pin.sym} 260 220 0 1 {name=l68 lab=vss}
T {4 fins: gain at the vdd/2 common mode} 280 160 0 0 0.15 0.15 {}
C {nfet.sym} 460 220 0 0 {name=N14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 480 190 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 440 220 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 480 250 0 1 {name=l71 lab=di1}
C {lab_pin.sym} 480 220 0 1 {name=l72 lab=vss}
T {regenerates in 30 ps at ss} 500 160 0 0 0.15 0.15 {}
C {nfet.sym} 680 220 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 700 190 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 660 220 0 0 {name=l74 lab=outn}
C {lab_pin.sym} 700 250 0 1 {name=l75 lab=di2}
C {lab_pin.sym} 700 220 0 1 {name=l76 lab=vss}
T {regenerates in 30 ps at ss} 720 160 0 0 0.15 0.15 {}
C {pfet.sym} 900 220 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 190 0 1 {name=l77 lab=outn}
C {lab_pin.sym} 880 220 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 920 250 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 920 220 0 1 {name=l80 lab=vdd}
T {regenerates in 30 ps at ss} 940 160 0 0 0.15 0.15 {}
C {pfet.sym} 1120 220 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 190 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 1100 220 0 0 {name=l82 lab=outn}
C {lab_pin.sym} 1140 250 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1140 220 0 1 {name=l84 lab=vdd}
T {regenerates in 30 ps at ss} 1160 160 0 0 0.15 0.15 {}
C {pfet.sym} 1340 220 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 190 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1320 220 0 0 {name=l86 lab=cmp_clk}
C {lab_pin.sym} 1360 250 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1360 220 0 1 {name=l88 lab=vdd}
T {2 fins: precharge while cmp_clk is low} 1380 160 0 0 0.15 0.15 {}
C {pfet.sym} 1560 220 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 190 0 1 {name=l89 lab=outp}
C {lab_pin.sym} 1540 220 0 0 {name=l90 lab=cmp_clk}
C {lab_pin.sym} 1580 250 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1580 220 0 1 {name=l92 lab=vdd}
T {2 fins: precharge while cmp_clk is low} 1600 160 0 0 0.15 0.15 {}
C {pfet.sym} 1780 220 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1800 190 0 1 {name=l93 lab=di1}
C {lab_pin.sym} 1760 220 0 0 {name=l94 lab=cmp_clk}
C {lab_pin.sym} 1800 250 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1800 220 0 1 {name=l96 lab=vdd}
T {2 fins: clears the pair drains, no memory} 1820 160 0 0 0.15 0.15 {}
C {pfet.sym} 2000 220 0 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 190 0 1 {name=l97 lab=di2}
C {lab_pin.sym} 1980 220 0 0 {name=l98 lab=cmp_clk}
C {lab_pin.sym} 2020 250 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2020 220 0 1 {name=l100 lab=vdd}
T {2 fins: clears the pair drains, no memory} 2040 160 0 0 0.15 0.15 {}
T {output latch} -400 380 0 0 0.3 0.3 {}
C {pfet.sym} -200 480 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -180 450 0 1 {name=l101 lab=q}
C {lab_pin.sym} -220 480 0 0 {name=l102 lab=outn}
C {lab_pin.sym} -180 510 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} -180 480 0 1 {name=l104 lab=vdd}
T {2 fins: NAND latch, set by outn low} -160 420 0 0 0.15 0.15 {}
C {pfet.sym} 20 480 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 40 450 0 1 {name=l105 lab=q}
C {lab_pin.sym} 0 480 0 0 {name=l106 lab=q_n}
C {lab_pin.sym} 40 510 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 40 480 0 1 {name=l108 lab=vdd}
T {2 fins: holds while both are high} 60 420 0 0 0.15 0.15 {}
C {nfet.sym} 240 480 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 260 450 0 1 {name=l109 lab=q}
C {lab_pin.sym} 220 480 0 0 {name=l110 lab=outn}
C {lab_pin.sym} 260 510 0 1 {name=l111 lab=sr1}
C {lab_pin.sym} 260 480 0 1 {name=l112 lab=vss}
T {2 fins: equal load on outn and outp} 280 420 0 0 0.15 0.15 {}
C {nfet.sym} 460 480 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 450 0 1 {name=l113 lab=sr1}
C {lab_pin.sym} 440 480 0 0 {name=l114 lab=q_n}
C {lab_pin.sym} 480 510 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 480 480 0 1 {name=l116 lab=vss}
T {2 fins} 500 420 0 0 0.15 0.15 {}
C {pfet.sym} 680 480 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 700 450 0 1 {name=l117 lab=q_n}
C {lab_pin.sym} 660 480 0 0 {name=l118 lab=outp}
C {lab_pin.sym} 700 510 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 700 480 0 1 {name=l120 lab=vdd}
T {2 fins: NAND latch, reset by outp low} 720 420 0 0 0.15 0.15 {}
C {pfet.sym} 900 480 0 0 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 450 0 1 {name=l121 lab=q_n}
C {lab_pin.sym} 880 480 0 0 {name=l122 lab=q}
C {lab_pin.sym} 920 510 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 920 480 0 1 {name=l124 lab=vdd}
T {2 fins: holds while both are high} 940 420 0 0 0.15 0.15 {}
C {nfet.sym} 1120 480 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 450 0 1 {name=l125 lab=q_n}
C {lab_pin.sym} 1100 480 0 0 {name=l126 lab=outp}
C {lab_pin.sym} 1140 510 0 1 {name=l127 lab=sr2}
C {lab_pin.sym} 1140 480 0 1 {name=l128 lab=vss}
T {2 fins: equal load on outn and outp} 1160 420 0 0 0.15 0.15 {}
C {nfet.sym} 1340 480 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 450 0 1 {name=l129 lab=sr2}
C {lab_pin.sym} 1320 480 0 0 {name=l130 lab=q}
C {lab_pin.sym} 1360 510 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1360 480 0 1 {name=l132 lab=vss}
T {2 fins} 1380 420 0 0 0.15 0.15 {}
C {pfet.sym} 1560 480 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1580 450 0 1 {name=l133 lab=cmp_out}
C {lab_pin.sym} 1540 480 0 0 {name=l134 lab=q_n}
C {lab_pin.sym} 1580 510 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 1580 480 0 1 {name=l136 lab=vdd}
T {2 fins: drives a kit flip-flop} 1600 420 0 0 0.15 0.15 {}
C {nfet.sym} 1780 480 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1800 450 0 1 {name=l137 lab=cmp_out}
C {lab_pin.sym} 1760 480 0 0 {name=l138 lab=q_n}
C {lab_pin.sym} 1800 510 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1800 480 0 1 {name=l140 lab=vss}
T {2 fins: drives a kit flip-flop} 1820 420 0 0 0.15 0.15 {}
