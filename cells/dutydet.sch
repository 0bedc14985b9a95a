v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
dutydet.sch    RC duty detector with swapped StrongARM
------------------------------------------------------------------------------} 0 -460 0 0 0.4 0.4 {}
C {iopin.sym} 0 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=clk_t}
C {ipin.sym} 0 300 0 0 {name=p4 lab=clk_c}
C {ipin.sym} 0 -260 0 0 {name=p5 lab=cmp_clk}
C {ipin.sym} 800 150 0 0 {name=p6 lab=cmp_swap}
C {opin.sym} 1600 1280 0 0 {name=p7 lab=cmp_out}
T {low-pass filters} 100 -150 0 0 0.3 0.3 {}
N 0 0 170 0 {lab=clk_t}
N 230 0 470 0 {lab=ft1}
N 350 0 350 30 {lab=ft1}
N 530 0 1940 0 {lab=ft2}
N 620 0 620 30 {lab=ft2}
N 350 90 350 110 {lab=vss}
N 620 90 620 110 {lab=vss}
C {lab_wire.sym} 290 0 0 0 {name=l1 lab=ft1}
C {lab_wire.sym} 760 0 0 0 {name=l2 lab=ft2}
C {lab_pin.sym} 350 110 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 620 110 0 1 {name=l4 lab=vss}
C {res.sym} 200 0 3 0 {name=R1 value="\{100k*rscale\}" m=1}
T {100 kOhm: at most 5 uA from clk_t} 130 -50 0 0 0.2 0.2 {}
C {capa.sym} 350 60 0 0 {name=C1 value="\{30f*cscale\}" m=1}
T {30 fF: 3 ns with R1} 370 128 0 0 0.2 0.2 {}
C {res.sym} 500 0 3 0 {name=R2 value="\{100k*rscale\}" m=1}
T {second pole: 64 to 318 uV of ripple on inp - inn} 430 -50 0 0 0.2 0.2 {}
C {capa.sym} 620 60 0 0 {name=C2 value="\{30f*cscale\}" m=1}
T {30 fF: 0.1% of duty in 21 cycles at ss} 640 128 0 0 0.2 0.2 {}
N 0 300 170 300 {lab=clk_c}
N 230 300 470 300 {lab=fc1}
N 350 300 350 330 {lab=fc1}
N 530 300 1940 300 {lab=fc2}
N 620 300 620 330 {lab=fc2}
N 350 390 350 410 {lab=vss}
N 620 390 620 410 {lab=vss}
C {lab_wire.sym} 290 300 0 0 {name=l5 lab=fc1}
C {lab_wire.sym} 760 300 0 0 {name=l6 lab=fc2}
C {lab_pin.sym} 350 410 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 410 0 1 {name=l8 lab=vss}
C {res.sym} 200 300 3 0 {name=R3 value="\{100k*rscale\}" m=1}
T {100 kOhm: at most 5 uA from clk_c} 130 250 0 0 0.2 0.2 {}
C {capa.sym} 350 360 0 0 {name=C3 value="\{30f*cscale\}" m=1}
T {30 fF: 3 ns with R3} 370 428 0 0 0.2 0.2 {}
C {res.sym} 500 300 3 0 {name=R4 value="\{100k*rscale\}" m=1}
T {second pole: 64 to 318 uV of ripple on inp - inn} 430 250 0 0 0.2 0.2 {}
C {capa.sym} 620 360 0 0 {name=C4 value="\{30f*cscale\}" m=1}
T {30 fF: 0.1% of duty in 21 cycles at ss} 640 428 0 0 0.2 0.2 {}
T {input swap} 880 -150 0 0 0.3 0.3 {}
N 800 150 880 150 {lab=cmp_swap}
N 880 90 880 210 {lab=cmp_swap}
N 920 120 920 180 {lab=swap_n}
N 920 150 1000 150 {lab=swap_n}
N 920 40 920 60 {lab=vdd}
N 920 240 920 260 {lab=vss}
C {lab_pin.sym} 1000 150 0 1 {name=l9 lab=swap_n}
C {lab_pin.sym} 920 40 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 920 260 0 1 {name=l11 lab=vss}
C {pfet.sym} 900 90 2 1 {name=N1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 90 0 1 {name=l12 lab=vdd}
T {1 fin: static select} 940 55 0 0 0.2 0.2 {}
C {nfet.sym} 900 210 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 210 0 1 {name=l13 lab=vss}
T {1 fin: static select} 940 225 0 0 0.2 0.2 {}
N 1220 0 1220 30 {lab=ft2}
N 1440 0 1440 30 {lab=ft2}
N 1220 270 1220 300 {lab=fc2}
N 1440 270 1440 300 {lab=fc2}
N 1220 90 1220 210 {lab=inp}
N 1440 90 1440 210 {lab=inp}
N 1120 150 1220 150 {lab=inp}
N 1220 150 1440 150 {lab=inp}
C {lab_pin.sym} 1120 150 0 0 {name=l14 lab=inp}
C {nfet.sym} 1200 60 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 60 0 0 {name=l15 lab=swap_n}
C {lab_pin.sym} 1220 60 0 1 {name=l16 lab=vss}
T {1 fin: carries no DC current} 1240 35 0 0 0.2 0.2 {}
C {pfet.sym} 1420 60 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 60 0 0 {name=l17 lab=cmp_swap}
C {lab_pin.sym} 1440 60 0 1 {name=l18 lab=vdd}
T {1 fin: carries no DC current} 1460 35 0 0 0.2 0.2 {}
C {nfet.sym} 1200 240 2 1 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1180 240 0 0 {name=l19 lab=cmp_swap}
C {lab_pin.sym} 1220 240 0 1 {name=l20 lab=vss}
T {1 fin: carries no DC current} 1240 255 0 0 0.2 0.2 {}
C {pfet.sym} 1420 240 2 1 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1400 240 0 0 {name=l21 lab=swap_n}
C {lab_pin.sym} 1440 240 0 1 {name=l22 lab=vdd}
T {1 fin: carries no DC current} 1460 255 0 0 0.2 0.2 {}
N 1720 0 1720 30 {lab=ft2}
N 1940 0 1940 30 {lab=ft2}
N 1720 270 1720 300 {lab=fc2}
N 1940 270 1940 300 {lab=fc2}
N 1720 90 1720 210 {lab=inn}
N 1940 90 1940 210 {lab=inn}
N 1720 150 1940 150 {lab=inn}
N 1940 150 2060 150 {lab=inn}
C {lab_pin.sym} 2060 150 0 1 {name=l23 lab=inn}
C {nfet.sym} 1700 60 0 0 {name=N9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1680 60 0 0 {name=l24 lab=cmp_swap}
C {lab_pin.sym} 1720 60 0 1 {name=l25 lab=vss}
T {1 fin: carries no DC current} 1740 35 0 0 0.2 0.2 {}
C {pfet.sym} 1920 60 0 0 {name=N10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1900 60 0 0 {name=l26 lab=swap_n}
C {lab_pin.sym} 1940 60 0 1 {name=l27 lab=vdd}
T {1 fin: carries no DC current} 1960 35 0 0 0.2 0.2 {}
C {nfet.sym} 1700 240 2 1 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1680 240 0 0 {name=l28 lab=swap_n}
C {lab_pin.sym} 1720 240 0 1 {name=l29 lab=vss}
T {1 fin: carries no DC current} 1740 255 0 0 0.2 0.2 {}
C {pfet.sym} 1920 240 2 1 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1900 240 0 0 {name=l30 lab=cmp_swap}
C {lab_pin.sym} 1940 240 0 1 {name=l31 lab=vdd}
T {1 fin: carries no DC current} 1960 255 0 0 0.2 0.2 {}
T {strongarm comparator} 880 520 0 0 0.3 0.3 {}
N 1520 680 1520 740 {lab=outn}
N 1780 680 1780 740 {lab=outp}
N 1300 680 1300 730 {lab=outn}
N 1300 730 1520 730 {lab=outn}
N 2000 680 2000 730 {lab=outp}
N 1780 730 2000 730 {lab=outp}
N 1560 650 1560 770 {lab=outp}
N 1740 650 1740 770 {lab=outn}
N 1520 690 1740 690 {lab=outn}
N 1560 710 1780 710 {lab=outp}
N 1520 800 1520 860 {lab=di1}
N 1780 800 1780 860 {lab=di2}
N 1100 800 1100 830 {lab=di1}
N 1100 830 1520 830 {lab=di1}
N 2200 800 2200 830 {lab=di2}
N 1780 830 2200 830 {lab=di2}
N 1520 920 1520 950 {lab=tail}
N 1780 920 1780 950 {lab=tail}
N 1520 950 1780 950 {lab=tail}
N 1650 950 1650 980 {lab=tail}
N 1520 600 1520 620 {lab=vdd}
N 1780 600 1780 620 {lab=vdd}
N 1300 600 1300 620 {lab=vdd}
N 2000 600 2000 620 {lab=vdd}
N 1100 720 1100 740 {lab=vdd}
N 2200 720 2200 740 {lab=vdd}
N 1650 1040 1650 1060 {lab=vss}
C {lab_wire.sym} 1420 730 0 0 {name=l32 lab=outn}
C {lab_wire.sym} 1900 730 0 0 {name=l33 lab=outp}
C {lab_wire.sym} 1300 830 0 0 {name=l34 lab=di1}
C {lab_wire.sym} 2000 830 0 0 {name=l35 lab=di2}
C {lab_wire.sym} 1620 950 0 0 {name=l36 lab=tail}
C {lab_pin.sym} 1520 600 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1780 600 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1300 600 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2000 600 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1100 720 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2200 720 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1650 1060 0 1 {name=l43 lab=vss}
C {nfet.sym} 1630 1010 0 0 {name=N11 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1610 1010 0 0 {name=l44 lab=cmp_clk}
C {lab_pin.sym} 1650 1010 0 1 {name=l45 lab=vss}
T {6 fins: decision within 70 ps at ss} 1680 980 0 0 0.2 0.2 {}
C {nfet.sym} 1500 890 0 0 {name=N12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1480 890 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 1520 890 0 1 {name=l47 lab=vss}
T {4 fins: gain at the vdd/2 common mode} 1240 865 0 0 0.2 0.2 {}
C {nfet.sym} 1800 890 0 1 {name=N13 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1820 890 0 1 {name=l48 lab=inn}
C {lab_pin.sym} 1780 890 0 0 {name=l49 lab=vss}
T {4 fins: gain at the vdd/2 common mode} 1860 865 0 0 0.2 0.2 {}
C {nfet.sym} 1540 770 0 1 {name=N14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 770 0 0 {name=l50 lab=vss}
T {regenerates in 30 ps at ss} 1345 745 0 0 0.2 0.2 {}
C {nfet.sym} 1760 770 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1780 770 0 1 {name=l51 lab=vss}
T {regenerates in 30 ps at ss} 1820 745 0 0 0.2 0.2 {}
C {pfet.sym} 1540 650 2 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 650 0 0 {name=l52 lab=vdd}
T {regenerates in 30 ps at ss} 1345 625 0 0 0.2 0.2 {}
C {pfet.sym} 1760 650 2 1 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1780 650 0 1 {name=l53 lab=vdd}
T {regenerates in 30 ps at ss} 1820 625 0 0 0.2 0.2 {}
C {pfet.sym} 1280 650 2 1 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 650 0 0 {name=l54 lab=cmp_clk}
C {lab_pin.sym} 1300 650 0 1 {name=l55 lab=vdd}
T {2 fins: precharge while cmp_clk is low} 1080 615 0 0 0.2 0.2 {}
C {pfet.sym} 2020 650 2 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2040 650 0 1 {name=l56 lab=cmp_clk}
C {lab_pin.sym} 2000 650 0 0 {name=l57 lab=vdd}
T {2 fins: precharge while cmp_clk is low} 2060 615 0 0 0.2 0.2 {}
C {pfet.sym} 1080 770 2 1 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 770 0 0 {name=l58 lab=cmp_clk}
C {lab_pin.sym} 1100 770 0 1 {name=l59 lab=vdd}
T {2 fins: clears the pair drains, no memory} 850 745 0 0 0.2 0.2 {}
C {pfet.sym} 2220 770 2 0 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2240 770 0 1 {name=l60 lab=cmp_clk}
C {lab_pin.sym} 2200 770 0 0 {name=l61 lab=vdd}
T {2 fins: clears the pair drains, no memory} 2260 745 0 0 0.2 0.2 {}
T {output latch} 100 1120 0 0 0.3 0.3 {}
N 100 1310 180 1310 {lab=outn}
N 180 1220 180 1340 {lab=outn}
N 180 1340 420 1340 {lab=outn}
N 220 1250 220 1280 {lab=q}
N 460 1250 460 1310 {lab=q}
N 220 1280 460 1280 {lab=q}
N 460 1280 600 1280 {lab=q}
N 460 1370 460 1400 {lab=sr1}
N 220 1170 220 1190 {lab=vdd}
N 460 1170 460 1190 {lab=vdd}
N 460 1460 460 1480 {lab=vss}
C {lab_pin.sym} 100 1310 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 600 1280 0 1 {name=l63 lab=q}
C {lab_wire.sym} 460 1385 0 1 {name=l64 lab=sr1}
C {lab_pin.sym} 220 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 460 1170 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 460 1480 0 1 {name=l67 lab=vss}
C {pfet.sym} 200 1220 2 1 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 1220 0 1 {name=l68 lab=vdd}
T {2 fins: NAND latch, set by outn low} 240 1195 0 0 0.2 0.2 {}
C {pfet.sym} 440 1220 2 1 {name=N23 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1220 0 0 {name=l69 lab=q_n}
C {lab_pin.sym} 460 1220 0 1 {name=l70 lab=vdd}
T {2 fins: holds while both are high} 480 1195 0 0 0.2 0.2 {}
C {nfet.sym} 440 1340 0 0 {name=N24 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 460 1340 0 1 {name=l71 lab=vss}
T {2 fins: equal load on outn and outp} 480 1315 0 0 0.2 0.2 {}
C {nfet.sym} 440 1430 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1430 0 0 {name=l72 lab=q_n}
C {lab_pin.sym} 460 1430 0 1 {name=l73 lab=vss}
T {2 fins} 480 1405 0 0 0.2 0.2 {}
N 800 1310 880 1310 {lab=outp}
N 880 1220 880 1340 {lab=outp}
N 880 1340 1120 1340 {lab=outp}
N 920 1250 920 1280 {lab=q_n}
N 1160 1250 1160 1310 {lab=q_n}
N 920 1280 1160 1280 {lab=q_n}
N 1160 1280 1380 1280 {lab=q_n}
N 1160 1370 1160 1400 {lab=sr2}
N 920 1170 920 1190 {lab=vdd}
N 1160 1170 1160 1190 {lab=vdd}
N 1160 1460 1160 1480 {lab=vss}
C {lab_pin.sym} 800 1310 0 0 {name=l74 lab=outp}
C {lab_wire.sym} 1280 1280 0 0 {name=l75 lab=q_n}
C {lab_wire.sym} 1160 1385 0 1 {name=l76 lab=sr2}
C {lab_pin.sym} 920 1170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1160 1170 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1160 1480 0 1 {name=l79 lab=vss}
C {pfet.sym} 900 1220 2 1 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1220 0 1 {name=l80 lab=vdd}
T {2 fins: NAND latch, reset by outp low} 940 1195 0 0 0.2 0.2 {}
C {pfet.sym} 1140 1220 2 1 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 1220 0 0 {name=l81 lab=q}
C {lab_pin.sym} 1160 1220 0 1 {name=l82 lab=vdd}
T {2 fins: holds while both are high} 1180 1195 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1340 0 0 {name=N28 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1160 1340 0 1 {name=l83 lab=vss}
T {2 fins: equal load on outn and outp} 1180 1315 0 0 0.2 0.2 {}
C {nfet.sym} 1140 1430 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 1430 0 0 {name=l84 lab=q}
C {lab_pin.sym} 1160 1430 0 1 {name=l85 lab=vss}
T {2 fins} 1180 1405 0 0 0.2 0.2 {}
N 1380 1220 1380 1340 {lab=q_n}
N 1420 1250 1420 1310 {lab=cmp_out}
N 1420 1280 1600 1280 {lab=cmp_out}
N 1420 1170 1420 1190 {lab=vdd}
N 1420 1370 1420 1390 {lab=vss}
C {lab_pin.sym} 1420 1170 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 1420 1390 0 1 {name=l87 lab=vss}
C {pfet.sym} 1400 1220 2 1 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1220 0 1 {name=l88 lab=vdd}
T {2 fins: drives a kit flip-flop} 1440 1195 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1340 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1340 0 1 {name=l89 lab=vss}
T {2 fins: drives a kit flip-flop} 1440 1315 0 0 0.2 0.2 {}
