v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
lockdet.sch    lock window detector on up OR dn
------------------------------------------------------------------------------} 0 -660 0 0 0.4 0.4 {}
C {iopin.sym} 0 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -490 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=up}
C {ipin.sym} 0 -150 0 0 {name=p4 lab=dn}
C {ipin.sym} 0 2000 0 0 {name=p5 lab=clk}
C {opin.sym} 2000 1500 0 0 {name=p6 lab=lock_sample}
T {up or dn} 160 -300 0 0 0.3 0.3 {}
C {pfet.sym} 200 -150 2 1 {name=N2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 -150 0 1 {name=l1 lab=vdd}
T {3 fins: two-high stack} 240 -175 0 0 0.2 0.2 {}
C {pfet.sym} 200 -60 2 1 {name=N1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 -60 0 1 {name=l2 lab=vdd}
T {3 fins: two-high stack} 240 -85 0 0 0.2 0.2 {}
N 220 -200 220 -180 {lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=l3 lab=vdd}
N 220 -120 220 -90 {lab=idle_s1}
C {lab_wire.sym} 220 -105 0 1 {name=l4 lab=idle_s1}
N 0 -150 180 -150 {lab=dn}
N 180 -60 180 60 {lab=up}
N 0 0 180 0 {lab=up}
C {nfet.sym} 200 60 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 60 0 1 {name=l5 lab=vss}
T {2 fins: light load on up and dn} 240 35 0 0 0.2 0.2 {}
C {nfet.sym} 480 60 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 60 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 460 60 0 0 {name=l7 lab=dn}
T {2 fins: light load on up and dn} 520 35 0 0 0.2 0.2 {}
N 220 90 220 110 {lab=vss}
C {lab_pin.sym} 220 110 0 1 {name=l8 lab=vss}
N 500 90 500 110 {lab=vss}
C {lab_pin.sym} 500 110 0 1 {name=l9 lab=vss}
N 220 -30 220 30 {lab=idle}
N 220 0 500 0 {lab=idle}
N 500 0 500 30 {lab=idle}
N 500 0 780 0 {lab=idle}
C {lab_wire.sym} 640 0 0 1 {name=l10 lab=idle}
C {pfet.sym} 800 -60 2 1 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -60 0 1 {name=l11 lab=vdd}
T {2 fins: flop D and replica} 840 -85 0 0 0.2 0.2 {}
C {nfet.sym} 800 60 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 60 0 1 {name=l12 lab=vss}
T {2 fins: flop D and replica} 840 35 0 0 0.2 0.2 {}
N 780 -60 780 60 {lab=idle}
N 820 -30 820 30 {lab=any}
N 820 0 1100 0 {lab=any}
N 820 -110 820 -90 {lab=vdd}
C {lab_pin.sym} 820 -110 0 1 {name=l13 lab=vdd}
N 820 90 820 110 {lab=vss}
C {lab_pin.sym} 820 110 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1100 0 0 1 {name=l15 lab=any}
T {reset replica} 160 200 0 0 0.3 0.3 {}
C {pfet.sym} 200 340 2 1 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 340 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 180 340 0 0 {name=l17 lab=any}
T {copy of PFD reset NAND} 240 315 0 0 0.2 0.2 {}
N 220 290 220 310 {lab=vdd}
C {lab_pin.sym} 220 290 0 1 {name=l18 lab=vdd}
C {pfet.sym} 480 340 2 1 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 340 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 460 340 0 0 {name=l20 lab=vdd}
T {copy of PFD reset NAND} 520 315 0 0 0.2 0.2 {}
N 500 290 500 310 {lab=vdd}
C {lab_pin.sym} 500 290 0 1 {name=l21 lab=vdd}
C {pfet.sym} 760 340 2 1 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 340 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 740 340 0 0 {name=l23 lab=vdd}
T {copy of PFD reset NAND} 800 315 0 0 0.2 0.2 {}
N 780 290 780 310 {lab=vdd}
C {lab_pin.sym} 780 290 0 1 {name=l24 lab=vdd}
C {pfet.sym} 1040 340 2 1 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1060 340 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 340 0 0 {name=l26 lab=vdd}
T {copy of PFD reset NAND} 1080 315 0 0 0.2 0.2 {}
N 1060 290 1060 310 {lab=vdd}
C {lab_pin.sym} 1060 290 0 1 {name=l27 lab=vdd}
N 220 370 220 430 {lab=rep_a}
N 500 370 500 400 {lab=rep_a}
N 500 400 500 430 {lab=rep_a}
N 780 370 780 400 {lab=rep_a}
N 1060 370 1060 400 {lab=rep_a}
N 220 400 1380 400 {lab=rep_a}
C {lab_wire.sym} 1220 400 0 1 {name=l28 lab=rep_a}
C {nfet.sym} 200 460 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 460 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 180 460 0 0 {name=l30 lab=any}
T {copy of PFD reset NAND} 240 435 0 0 0.2 0.2 {}
N 220 490 220 520 {lab=rep_a_a1}
C {lab_wire.sym} 220 505 0 1 {name=l31 lab=rep_a_a1}
C {nfet.sym} 200 550 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 550 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 180 550 0 0 {name=l33 lab=vdd}
T {copy of PFD reset NAND} 240 525 0 0 0.2 0.2 {}
N 220 580 220 610 {lab=rep_a_a2}
C {lab_wire.sym} 220 595 0 1 {name=l34 lab=rep_a_a2}
C {nfet.sym} 200 640 0 0 {name=N13 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 640 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 180 640 0 0 {name=l36 lab=vdd}
T {copy of PFD reset NAND} 240 615 0 0 0.2 0.2 {}
N 220 670 220 700 {lab=rep_a_a3}
C {lab_wire.sym} 220 685 0 1 {name=l37 lab=rep_a_a3}
C {nfet.sym} 200 730 0 0 {name=N14 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 730 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 180 730 0 0 {name=l39 lab=vdd}
T {copy of PFD reset NAND} 240 705 0 0 0.2 0.2 {}
N 220 760 220 780 {lab=vss}
C {lab_pin.sym} 220 780 0 1 {name=l40 lab=vss}
C {nfet.sym} 480 460 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 460 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 460 460 0 0 {name=l42 lab=vdd}
T {copy of PFD reset NAND} 520 435 0 0 0.2 0.2 {}
N 500 490 500 520 {lab=rep_a_b1}
C {lab_wire.sym} 500 505 0 1 {name=l43 lab=rep_a_b1}
C {nfet.sym} 480 550 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 550 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 460 550 0 0 {name=l45 lab=vdd}
T {copy of PFD reset NAND} 520 525 0 0 0.2 0.2 {}
N 500 580 500 610 {lab=rep_a_b2}
C {lab_wire.sym} 500 595 0 1 {name=l46 lab=rep_a_b2}
C {nfet.sym} 480 640 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 640 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 460 640 0 0 {name=l48 lab=any}
T {copy of PFD reset NAND} 520 615 0 0 0.2 0.2 {}
N 500 670 500 700 {lab=rep_a_b3}
C {lab_wire.sym} 500 685 0 1 {name=l49 lab=rep_a_b3}
C {nfet.sym} 480 730 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 500 730 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 460 730 0 0 {name=l51 lab=vdd}
T {copy of PFD reset NAND} 520 705 0 0 0.2 0.2 {}
N 500 760 500 780 {lab=vss}
C {lab_pin.sym} 500 780 0 1 {name=l52 lab=vss}
N 1380 400 2980 400 {lab=rep_a}
T {The PFD's four-inverter reset delay is left out here: the stretch, start and sample gates and the flop's clock path take its place, so the gate delays cancel at every corner and the ramp alone sets the window.} 1440 300 0 0 0.2 0.2 {}
N 2980 340 2980 400 {lab=rep_a}
N 2900 400 2900 640 {lab=rep_a}
N 2900 640 2980 640 {lab=rep_a}
C {pfet.sym} 3000 340 2 1 {name=N29 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3020 340 0 1 {name=l73 lab=vdd}
T {copy of PFD output NAND} 3040 315 0 0 0.2 0.2 {}
N 3020 290 3020 310 {lab=vdd}
C {lab_pin.sym} 3020 290 0 1 {name=l74 lab=vdd}
C {pfet.sym} 3280 340 2 1 {name=N27 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3300 340 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3260 340 0 0 {name=l76 lab=vdd}
T {copy of PFD output NAND} 3320 315 0 0 0.2 0.2 {}
N 3300 290 3300 310 {lab=vdd}
C {lab_pin.sym} 3300 290 0 1 {name=l77 lab=vdd}
C {pfet.sym} 3560 340 2 1 {name=N28 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 3580 340 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 3540 340 0 0 {name=l79 lab=vdd}
T {copy of PFD output NAND} 3600 315 0 0 0.2 0.2 {}
N 3580 290 3580 310 {lab=vdd}
C {lab_pin.sym} 3580 290 0 1 {name=l80 lab=vdd}
N 3020 370 3020 430 {lab=rep_b}
N 3300 370 3300 400 {lab=rep_b}
N 3580 370 3580 400 {lab=rep_b}
N 3020 400 3800 400 {lab=rep_b}
C {lab_pin.sym} 3800 400 0 1 {name=l81 lab=rep_b}
C {nfet.sym} 3000 460 0 0 {name=N30 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3020 460 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2980 460 0 0 {name=l83 lab=vdd}
T {copy of PFD output NAND} 3040 435 0 0 0.2 0.2 {}
C {nfet.sym} 3000 550 0 0 {name=N31 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3020 550 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 2980 550 0 0 {name=l85 lab=vdd}
T {copy of PFD output NAND} 3040 525 0 0 0.2 0.2 {}
C {nfet.sym} 3000 640 0 0 {name=N32 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 3020 640 0 1 {name=l86 lab=vss}
T {copy of PFD output NAND} 3040 615 0 0 0.2 0.2 {}
N 3020 490 3020 520 {lab=rep_b_s1}
C {lab_wire.sym} 3020 505 0 1 {name=l87 lab=rep_b_s1}
N 3020 580 3020 610 {lab=rep_b_s2}
C {lab_wire.sym} 3020 595 0 1 {name=l88 lab=rep_b_s2}
N 3020 670 3020 690 {lab=vss}
C {lab_pin.sym} 3020 690 0 1 {name=l89 lab=vss}
T {pulse stretch} 160 800 0 0 0.3 0.3 {}
C {lab_pin.sym} 0 980 0 0 {name=l90 lab=rep_b}
N 0 980 180 980 {lab=rep_b}
C {pfet.sym} 200 900 2 1 {name=N33 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 900 0 1 {name=l91 lab=vdd}
T {1 fin: slow return widens the pulse} 240 875 0 0 0.2 0.2 {}
N 220 850 220 870 {lab=vdd}
C {lab_pin.sym} 220 850 0 1 {name=l92 lab=vdd}
N 180 900 180 1060 {lab=rep_b}
N 220 930 220 950 {lab=stretch_r}
C {lab_wire.sym} 220 940 0 1 {name=l93 lab=stretch_r}
C {res.sym} 220 980 0 0 {name=R1 value="\{160k*rscale\}" m=1}
T {holds the start until the ramp has crossed: 60 ps of flop clock at ff and zero error} 260 955 0 0 0.2 0.2 {}
N 220 1010 220 1030 {lab=stretch}
C {nfet.sym} 200 1060 0 0 {name=N34 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 1060 0 1 {name=l94 lab=vss}
T {3 fins: fast leading edge} 240 1035 0 0 0.2 0.2 {}
N 220 1090 220 1110 {lab=vss}
C {lab_pin.sym} 220 1110 0 1 {name=l95 lab=vss}
N 220 1020 900 1020 {lab=stretch}
C {lab_pin.sym} 900 1020 0 1 {name=l96 lab=stretch}
N 680 960 680 1020 {lab=stretch}
N 680 1020 680 1080 {lab=stretch}
C {pfet.sym} 700 960 2 1 {name=N36 model=pmos_lvt l=20n nfin=1}
T {1 fin: gate capacitance of the stretch} 760 935 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 930 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 720 960 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 720 990 0 1 {name=l99 lab=vdd}
C {nfet.sym} 700 1080 0 0 {name=N35 model=nmos_lvt l=20n nfin=1}
T {1 fin: gate capacitance of the stretch} 760 1105 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1050 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 720 1080 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 720 1110 0 1 {name=l102 lab=vss}
T {window ramp} 160 1260 0 0 0.3 0.3 {}
T {Without clk the ramp never falls, the flop is never clocked and lock_sample holds its last value.} 160 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1500 0 0 {name=l103 lab=stretch}
N 0 1500 180 1500 {lab=stretch}
C {pfet.sym} 200 1440 2 1 {name=N39 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 1440 0 1 {name=l104 lab=vdd}
T {2 fins: fast start edge} 240 1415 0 0 0.2 0.2 {}
C {nfet.sym} 200 1560 0 0 {name=N40 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1560 0 1 {name=l105 lab=vss}
T {1 fin: return edge is not timed} 240 1535 0 0 0.2 0.2 {}
N 180 1440 180 1560 {lab=stretch}
N 220 1470 220 1530 {lab=start}
N 220 1500 580 1500 {lab=start}
N 220 1390 220 1410 {lab=vdd}
C {lab_pin.sym} 220 1390 0 1 {name=l106 lab=vdd}
N 220 1590 220 1610 {lab=vss}
C {lab_pin.sym} 220 1610 0 1 {name=l107 lab=vss}
C {lab_wire.sym} 400 1500 0 1 {name=l108 lab=start}
C {pfet.sym} 600 1440 2 1 {name=N41 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1440 0 1 {name=l109 lab=vdd}
T {2 fins: precharges the ramp between cycles} 640 1415 0 0 0.2 0.2 {}
C {nfet.sym} 600 1560 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 1560 0 1 {name=l110 lab=vss}
T {2 fins: switch, small drop above the source} 640 1535 0 0 0.2 0.2 {}
N 580 1440 580 1560 {lab=start}
N 620 1390 620 1410 {lab=vdd}
C {lab_pin.sym} 620 1390 0 1 {name=l111 lab=vdd}
N 620 1470 620 1530 {lab=ramp}
N 620 1500 1380 1500 {lab=ramp}
C {lab_wire.sym} 1000 1500 0 1 {name=l112 lab=ramp}
N 620 1590 620 1670 {lab=tail}
C {lab_wire.sym} 620 1630 0 1 {name=l113 lab=tail}
C {lab_pin.sym} 620 1670 0 1 {name=l114 lab=tail}
N 800 1500 800 1600 {lab=ramp}
C {capa.sym} 800 1630 0 0 {name=C3 value="\{3.7f*cscale\}" m=1}
C {lab_pin.sym} 800 1660 0 1 {name=l115 lab=vss}
T {ramp capacitor: 16 ps at the TA input at tt} 860 1620 0 0 0.2 0.2 {}
C {pfet.sym} 1400 1440 2 1 {name=N44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1440 0 1 {name=l121 lab=vdd}
T {2 fins: flop clock rises as the ramp crosses} 1440 1415 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1560 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1420 1560 0 1 {name=l122 lab=vss}
T {1 fin: return edge is not timed} 1440 1535 0 0 0.2 0.2 {}
N 1380 1440 1380 1560 {lab=ramp}
N 1420 1470 1420 1530 {lab=sample}
N 1420 1500 1780 1500 {lab=sample}
N 1420 1390 1420 1410 {lab=vdd}
C {lab_pin.sym} 1420 1390 0 1 {name=l123 lab=vdd}
N 1420 1590 1420 1610 {lab=vss}
C {lab_pin.sym} 1420 1610 0 1 {name=l124 lab=vss}
C {lab_wire.sym} 1600 1500 0 1 {name=l125 lab=sample}
T {sampling flop} 1760 1260 0 0 0.3 0.3 {}
C {DFFHQNx1_ASAP7_75t_R.sym} 1800 1500 0 0 {name=X1}
N 1740 1460 1780 1460 {lab=vss}
C {lab_pin.sym} 1740 1460 0 0 {name=l126 lab=vss}
N 1740 1480 1780 1480 {lab=vdd}
C {lab_pin.sym} 1740 1480 0 0 {name=l127 lab=vdd}
N 1740 1520 1780 1520 {lab=any}
C {lab_pin.sym} 1740 1520 0 0 {name=l128 lab=any}
N 1900 1500 2000 1500 {lab=lock_sample}
T {QN high: last sample in window} 1780 1560 0 0 0.2 0.2 {}
T {ramp current from the reference} 160 1860 0 0 0.3 0.3 {}
T {C1 charges to the supply while clk is high and empties into bias_n while clk is low. Between ramps the copy devices are diodes on bias_n and take that charge, and during the ramp they sink the same current from the ramp with their gates held on C2. Each device copies itself, so the window holds no mirror ratio, only C3 / C1 times the reference period and a share of the supply. The ramp runs half a period after the dump.} 160 1900 0 0 0.2 0.2 {}
N 0 2000 180 2000 {lab=clk}
C {pfet.sym} 200 1970 2 1 {name=N46 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 1940 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 220 1970 0 1 {name=l131 lab=vdd}
C {nfet.sym} 200 2090 0 0 {name=N47 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 2090 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 220 2120 0 1 {name=l133 lab=vss}
N 180 1970 180 2090 {lab=clk}
N 220 2000 220 2060 {lab=clk_b}
C {lab_wire.sym} 220 2030 0 1 {name=l134 lab=clk_b}
T {3 fins: drives 20 switch fins} 240 1945 0 0 0.2 0.2 {}
C {pfet.sym} 600 1970 2 1 {name=N48 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 1940 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 620 1970 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 580 1970 0 0 {name=l137 lab=clk_b}
T {10 fins: C1 settles to 0.1% in half a period} 640 1945 0 0 0.2 0.2 {}
C {nfet.sym} 600 2090 0 0 {name=N49 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 620 2090 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 620 2120 0 1 {name=l139 lab=bias_n}
C {lab_pin.sym} 580 2090 0 0 {name=l140 lab=clk_b}
T {10 fins: dump switch, with N68} 640 2065 0 0 0.2 0.2 {}
C {pfet.sym} 800 2090 2 1 {name=N68 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 820 2060 0 1 {name=l141 lab=sc}
C {lab_pin.sym} 820 2090 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 820 2120 0 1 {name=l143 lab=bias_n}
C {lab_pin.sym} 780 2090 0 0 {name=l144 lab=clk}
T {10 fins: an NMOS alone stops short while C1 is high and leaves charge behind at ss} 840 2110 0 0 0.2 0.2 {}
N 620 2000 620 2060 {lab=sc}
C {lab_wire.sym} 620 2030 0 1 {name=l145 lab=sc}
C {capa.sym} 1200 2060 0 0 {name=C1 value="\{180f*cscale\}" m=1}
C {lab_pin.sym} 1200 2030 0 1 {name=l146 lab=sc}
C {lab_pin.sym} 1200 2090 0 1 {name=l147 lab=vss}
T {switched capacitor: about 23 uA at tt} 1260 2050 0 0 0.2 0.2 {}
C {capa.sym} 1600 2060 0 0 {name=C2 value="\{2p*cscale\}" m=1}
C {lab_pin.sym} 1600 2030 0 1 {name=l148 lab=bias_n}
C {lab_pin.sym} 1600 2090 0 1 {name=l149 lab=vss}
T {holds the copy gates: each dump lifts bias_n by about 35 mV} 1660 2050 0 0 0.2 0.2 {}
T {copy devices} 160 2200 0 0 0.3 0.3 {}
T {6 fins at l=40n and about 0.5 uA a fin: weak inversion puts bias_n at 0.25 V, where the colder and faster corners meet the hotter and slower ones.} 160 2240 0 0 0.2 0.2 {}
C {nfet.sym} 200 2330 0 0 {name=N69 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 180 2330 0 0 {name=l150 lab=stretch}
C {lab_pin.sym} 220 2300 0 1 {name=l151 lab=tail}
C {lab_pin.sym} 220 2330 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 220 2360 0 1 {name=l153 lab=bias_n}
T {4 fins: makes the copy devices diodes between ramps, and opens one gate delay before N42 closes} 240 2380 0 0 0.2 0.2 {}
C {nfet.sym} 200 2560 0 0 {name=N70 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 180 2560 0 0 {name=l154 lab=bias_n}
C {lab_pin.sym} 220 2530 0 1 {name=l155 lab=tail}
C {lab_pin.sym} 220 2560 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 220 2590 0 1 {name=l157 lab=vss}
C {nfet.sym} 400 2560 0 0 {name=N71 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 380 2560 0 0 {name=l158 lab=bias_n}
C {lab_pin.sym} 420 2530 0 1 {name=l159 lab=tail}
C {lab_pin.sym} 420 2560 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 420 2590 0 1 {name=l161 lab=vss}
C {nfet.sym} 600 2560 0 0 {name=N72 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 580 2560 0 0 {name=l162 lab=bias_n}
C {lab_pin.sym} 620 2530 0 1 {name=l163 lab=tail}
C {lab_pin.sym} 620 2560 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 620 2590 0 1 {name=l165 lab=vss}
C {nfet.sym} 800 2560 0 0 {name=N73 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 780 2560 0 0 {name=l166 lab=bias_n}
C {lab_pin.sym} 820 2530 0 1 {name=l167 lab=tail}
C {lab_pin.sym} 820 2560 0 1 {name=l168 lab=vss}
C {lab_pin.sym} 820 2590 0 1 {name=l169 lab=vss}
C {nfet.sym} 1000 2560 0 0 {name=N74 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 980 2560 0 0 {name=l170 lab=bias_n}
C {lab_pin.sym} 1020 2530 0 1 {name=l171 lab=tail}
C {lab_pin.sym} 1020 2560 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 1020 2590 0 1 {name=l173 lab=vss}
C {nfet.sym} 1200 2560 0 0 {name=N75 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 1180 2560 0 0 {name=l174 lab=bias_n}
C {lab_pin.sym} 1220 2530 0 1 {name=l175 lab=tail}
C {lab_pin.sym} 1220 2560 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 1220 2590 0 1 {name=l177 lab=vss}
C {nfet.sym} 1400 2560 0 0 {name=N76 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 1380 2560 0 0 {name=l178 lab=bias_n}
C {lab_pin.sym} 1420 2530 0 1 {name=l179 lab=tail}
C {lab_pin.sym} 1420 2560 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 1420 2590 0 1 {name=l181 lab=vss}
C {nfet.sym} 1600 2560 0 0 {name=N77 model=nmos_lvt l=40n nfin=6}
C {lab_pin.sym} 1580 2560 0 0 {name=l182 lab=bias_n}
C {lab_pin.sym} 1620 2530 0 1 {name=l183 lab=tail}
C {lab_pin.sym} 1620 2560 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1620 2590 0 1 {name=l185 lab=vss}
