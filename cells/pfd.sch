v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
pfd.sch    tri-state NAND PFD with delayed reset
------------------------------------------------------------------------------} 0 -470 0 0 0.4 0.4 {}
C {iopin.sym} 0 -330 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -20 0 0 {name=p3 lab=ref}
C {ipin.sym} 0 680 0 0 {name=p4 lab=div}
C {opin.sym} 3200 280 0 0 {name=p5 lab=up}
C {opin.sym} 3200 -20 0 0 {name=p6 lab=up_b}
C {opin.sym} 3200 980 0 0 {name=p7 lab=dn}
C {opin.sym} 3200 680 0 0 {name=p8 lab=dn_b}
T {ref side} 200 -230 0 0 0.3 0.3 {}
N 0 -20 180 -20 {lab=ref}
N 180 -80 180 40 {lab=ref}
N 220 -50 220 10 {lab=ref_b}
N 220 -20 480 -20 {lab=ref_b}
N 220 -130 220 -110 {lab=vdd}
N 220 70 220 90 {lab=vss}
C {lab_wire.sym} 360 -20 0 0 {name=l1 lab=ref_b}
C {lab_pin.sym} 220 -130 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 90 0 1 {name=l3 lab=vss}
C {pfet.sym} 200 -80 2 1 {name=N1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 -80 0 1 {name=l4 lab=vdd}
T {3 fins: one NAND load} 240 -105 0 0 0.2 0.2 {}
C {nfet.sym} 200 40 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 40 0 1 {name=l5 lab=vss}
T {2 fins: edge kept under 10 ps} 240 15 0 0 0.2 0.2 {}
N 480 -80 480 40 {lab=ref_b}
N 480 40 680 40 {lab=ref_b}
N 520 -50 520 -20 {lab=ua}
N 720 -50 720 10 {lab=ua}
N 520 -20 720 -20 {lab=ua}
N 720 -20 940 -20 {lab=ua}
N 720 70 720 100 {lab=ua_s1}
N 520 -130 520 -110 {lab=vdd}
N 720 -130 720 -110 {lab=vdd}
N 720 160 720 180 {lab=vss}
C {lab_wire.sym} 840 -20 0 0 {name=l6 lab=ua}
C {lab_wire.sym} 720 85 0 1 {name=l7 lab=ua_s1}
C {lab_pin.sym} 520 -130 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 720 -130 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 720 180 0 1 {name=l10 lab=vss}
C {pfet.sym} 500 -80 2 1 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 -80 0 1 {name=l11 lab=vdd}
T {2 fins: input NAND} 540 -105 0 0 0.2 0.2 {}
C {pfet.sym} 700 -80 2 1 {name=N4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 -80 0 0 {name=l12 lab=up_n}
C {lab_pin.sym} 720 -80 0 1 {name=l13 lab=vdd}
T {2 fins: input NAND} 740 -105 0 0 0.2 0.2 {}
C {nfet.sym} 700 40 0 0 {name=N5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 720 40 0 1 {name=l14 lab=vss}
T {3 fins: series stack} 740 15 0 0 0.2 0.2 {}
C {nfet.sym} 700 130 0 0 {name=N6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 680 130 0 0 {name=l15 lab=up_n}
C {lab_pin.sym} 720 130 0 1 {name=l16 lab=vss}
T {3 fins: series stack} 740 105 0 0 0.2 0.2 {}
N 940 -80 940 40 {lab=ua}
N 940 40 1140 40 {lab=ua}
N 980 -50 980 -20 {lab=ub}
N 1180 -50 1180 10 {lab=ub}
N 980 -20 1180 -20 {lab=ub}
N 1180 -20 1400 -20 {lab=ub}
N 1180 70 1180 100 {lab=ub_s1}
N 980 -130 980 -110 {lab=vdd}
N 1180 -130 1180 -110 {lab=vdd}
N 1180 160 1180 180 {lab=vss}
C {lab_wire.sym} 1300 -20 0 0 {name=l17 lab=ub}
C {lab_wire.sym} 1180 85 0 1 {name=l18 lab=ub_s1}
C {lab_pin.sym} 980 -130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1180 -130 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1180 180 0 1 {name=l21 lab=vss}
C {pfet.sym} 960 -80 2 1 {name=N7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 -80 0 1 {name=l22 lab=vdd}
T {2 fins: latch} 1000 -105 0 0 0.2 0.2 {}
C {pfet.sym} 1160 -80 2 1 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 -80 0 0 {name=l23 lab=uc}
C {lab_pin.sym} 1180 -80 0 1 {name=l24 lab=vdd}
T {2 fins: latch} 1200 -105 0 0 0.2 0.2 {}
C {nfet.sym} 1160 40 0 0 {name=N9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1180 40 0 1 {name=l25 lab=vss}
T {3 fins: latch stack} 1200 15 0 0 0.2 0.2 {}
C {nfet.sym} 1160 130 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1140 130 0 0 {name=l26 lab=uc}
C {lab_pin.sym} 1180 130 0 1 {name=l27 lab=vss}
T {3 fins: latch stack} 1200 105 0 0 0.2 0.2 {}
N 1400 -80 1400 40 {lab=ub}
N 1400 40 1600 40 {lab=ub}
N 1440 -50 1440 -20 {lab=uc}
N 1640 -50 1640 10 {lab=uc}
N 1440 -20 1640 -20 {lab=uc}
N 1640 -20 1780 -20 {lab=uc}
N 1640 70 1640 100 {lab=uc_s1}
N 1440 -130 1440 -110 {lab=vdd}
N 1640 -130 1640 -110 {lab=vdd}
N 1640 160 1640 180 {lab=vss}
C {lab_pin.sym} 1780 -20 0 1 {name=l28 lab=uc}
C {lab_wire.sym} 1640 85 0 1 {name=l29 lab=uc_s1}
C {lab_pin.sym} 1440 -130 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1640 -130 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1640 180 0 1 {name=l32 lab=vss}
C {pfet.sym} 1420 -80 2 1 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 -80 0 1 {name=l33 lab=vdd}
T {2 fins: latch} 1460 -105 0 0 0.2 0.2 {}
C {pfet.sym} 1620 -80 2 1 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1600 -80 0 0 {name=l34 lab=rst_d}
C {lab_pin.sym} 1640 -80 0 1 {name=l35 lab=vdd}
T {2 fins: latch} 1660 -105 0 0 0.2 0.2 {}
C {nfet.sym} 1620 40 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1640 40 0 1 {name=l36 lab=vss}
T {3 fins: latch stack} 1660 15 0 0 0.2 0.2 {}
C {nfet.sym} 1620 130 0 0 {name=N14 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1600 130 0 0 {name=l37 lab=rst_d}
C {lab_pin.sym} 1640 130 0 1 {name=l38 lab=vss}
T {3 fins: latch stack} 1660 105 0 0 0.2 0.2 {}
N 1920 -50 1920 -20 {lab=up_n}
N 2120 -50 2120 -20 {lab=up_n}
N 2320 -50 2320 10 {lab=up_n}
N 1920 -20 2120 -20 {lab=up_n}
N 2120 -20 2320 -20 {lab=up_n}
N 2320 -20 2540 -20 {lab=up_n}
N 2320 70 2320 100 {lab=up_n_s1}
N 2320 160 2320 190 {lab=up_n_s2}
N 1920 -130 1920 -110 {lab=vdd}
N 2120 -130 2120 -110 {lab=vdd}
N 2320 -130 2320 -110 {lab=vdd}
N 2320 250 2320 270 {lab=vss}
C {lab_wire.sym} 2440 -20 0 0 {name=l39 lab=up_n}
C {lab_wire.sym} 2320 85 0 1 {name=l40 lab=up_n_s1}
C {lab_wire.sym} 2320 175 0 1 {name=l41 lab=up_n_s2}
C {lab_pin.sym} 1920 -130 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2120 -130 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2320 -130 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2320 270 0 1 {name=l45 lab=vss}
C {pfet.sym} 1900 -80 2 1 {name=N15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 -80 0 0 {name=l46 lab=rst_d}
C {lab_pin.sym} 1920 -80 0 1 {name=l47 lab=vdd}
T {2 fins: drives output pair} 1940 -105 0 0 0.2 0.2 {}
C {pfet.sym} 2100 -80 2 1 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2080 -80 0 0 {name=l48 lab=ub}
C {lab_pin.sym} 2120 -80 0 1 {name=l49 lab=vdd}
T {2 fins: drives output pair} 2140 -105 0 0 0.2 0.2 {}
C {pfet.sym} 2300 -80 2 1 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2280 -80 0 0 {name=l50 lab=ua}
C {lab_pin.sym} 2320 -80 0 1 {name=l51 lab=vdd}
T {2 fins: drives output pair} 2340 -105 0 0 0.2 0.2 {}
C {nfet.sym} 2300 40 0 0 {name=N18 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2280 40 0 0 {name=l52 lab=rst_d}
C {lab_pin.sym} 2320 40 0 1 {name=l53 lab=vss}
T {3 fins: three-high stack} 2340 15 0 0 0.2 0.2 {}
C {nfet.sym} 2300 130 0 0 {name=N19 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2280 130 0 0 {name=l54 lab=ub}
C {lab_pin.sym} 2320 130 0 1 {name=l55 lab=vss}
T {3 fins: three-high stack} 2340 105 0 0 0.2 0.2 {}
C {nfet.sym} 2300 220 0 0 {name=N20 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2280 220 0 0 {name=l56 lab=ua}
C {lab_pin.sym} 2320 220 0 1 {name=l57 lab=vss}
T {3 fins: three-high stack} 2340 195 0 0 0.2 0.2 {}
N 2540 -80 2540 40 {lab=up_n}
N 2580 -50 2580 10 {lab=up_x}
N 2580 -20 2940 -20 {lab=up_x}
N 2580 -130 2580 -110 {lab=vdd}
N 2580 70 2580 90 {lab=vss}
C {lab_wire.sym} 2760 -20 0 0 {name=l58 lab=up_x}
C {lab_pin.sym} 2580 -130 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2580 90 0 1 {name=l60 lab=vss}
C {pfet.sym} 2560 -80 2 1 {name=N21 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 -80 0 1 {name=l61 lab=vdd}
T {2 fins: matched to pass gate} 2600 -105 0 0 0.2 0.2 {}
C {nfet.sym} 2560 40 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 40 0 1 {name=l62 lab=vss}
T {2 fins: matched to pass gate} 2600 15 0 0 0.2 0.2 {}
N 2500 -20 2500 400 {lab=up_n}
N 2500 400 2860 400 {lab=up_n}
N 2620 370 2620 400 {lab=up_n}
N 2860 370 2860 400 {lab=up_n}
N 2620 280 2620 310 {lab=up_y}
N 2860 280 2860 310 {lab=up_y}
N 2620 280 2860 280 {lab=up_y}
N 2860 280 2940 280 {lab=up_y}
C {lab_wire.sym} 2740 280 0 0 {name=l63 lab=up_y}
C {nfet.sym} 2600 340 0 0 {name=N23 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 340 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 2620 340 0 1 {name=l65 lab=vss}
T {2 fins: delay of one inverter} 2600 415 0 0 0.2 0.2 {}
C {pfet.sym} 2840 340 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 340 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2860 340 0 1 {name=l67 lab=vdd}
T {2 fins: delay of one inverter} 2840 415 0 0 0.2 0.2 {}
N 2940 -80 2940 40 {lab=up_x}
N 2980 -50 2980 10 {lab=up_b}
N 2980 -20 3200 -20 {lab=up_b}
N 2980 -130 2980 -110 {lab=vdd}
N 2980 70 2980 90 {lab=vss}
C {lab_pin.sym} 2980 -130 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 2980 90 0 1 {name=l69 lab=vss}
C {pfet.sym} 2960 -80 2 1 {name=N27 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2980 -80 0 1 {name=l70 lab=vdd}
T {4 fins: dummy switch gate} 3000 -105 0 0 0.2 0.2 {}
C {nfet.sym} 2960 40 0 0 {name=N28 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2980 40 0 1 {name=l71 lab=vss}
T {3 fins: dummy switch gate} 3000 15 0 0 0.2 0.2 {}
N 2940 220 2940 340 {lab=up_y}
N 2980 250 2980 310 {lab=up}
N 2980 280 3200 280 {lab=up}
N 2980 170 2980 190 {lab=vdd}
N 2980 370 2980 390 {lab=vss}
C {lab_pin.sym} 2980 170 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 2980 390 0 1 {name=l73 lab=vss}
C {pfet.sym} 2960 220 2 1 {name=N25 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2980 220 0 1 {name=l74 lab=vdd}
T {4 fins: pump gate and lock detector} 3000 195 0 0 0.2 0.2 {}
C {nfet.sym} 2960 340 0 0 {name=N26 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2980 340 0 1 {name=l75 lab=vss}
T {3 fins: pump gate and lock detector} 3000 315 0 0 0.2 0.2 {}
T {div side} 200 470 0 0 0.3 0.3 {}
N 0 680 180 680 {lab=div}
N 180 620 180 740 {lab=div}
N 220 650 220 710 {lab=div_b}
N 220 680 480 680 {lab=div_b}
N 220 570 220 590 {lab=vdd}
N 220 770 220 790 {lab=vss}
C {lab_wire.sym} 360 680 0 0 {name=l76 lab=div_b}
C {lab_pin.sym} 220 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 220 790 0 1 {name=l78 lab=vss}
C {pfet.sym} 200 620 2 1 {name=N29 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 620 0 1 {name=l79 lab=vdd}
T {3 fins: one NAND load} 240 595 0 0 0.2 0.2 {}
C {nfet.sym} 200 740 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 740 0 1 {name=l80 lab=vss}
T {2 fins: edge kept under 10 ps} 240 715 0 0 0.2 0.2 {}
N 480 620 480 740 {lab=div_b}
N 480 740 680 740 {lab=div_b}
N 520 650 520 680 {lab=da}
N 720 650 720 710 {lab=da}
N 520 680 720 680 {lab=da}
N 720 680 940 680 {lab=da}
N 720 770 720 800 {lab=da_s1}
N 520 570 520 590 {lab=vdd}
N 720 570 720 590 {lab=vdd}
N 720 860 720 880 {lab=vss}
C {lab_wire.sym} 840 680 0 0 {name=l81 lab=da}
C {lab_wire.sym} 720 785 0 1 {name=l82 lab=da_s1}
C {lab_pin.sym} 520 570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 720 570 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 720 880 0 1 {name=l85 lab=vss}
C {pfet.sym} 500 620 2 1 {name=N31 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 620 0 1 {name=l86 lab=vdd}
T {2 fins: input NAND} 540 595 0 0 0.2 0.2 {}
C {pfet.sym} 700 620 2 1 {name=N32 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 680 620 0 0 {name=l87 lab=dn_n}
C {lab_pin.sym} 720 620 0 1 {name=l88 lab=vdd}
T {2 fins: input NAND} 740 595 0 0 0.2 0.2 {}
C {nfet.sym} 700 740 0 0 {name=N33 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 720 740 0 1 {name=l89 lab=vss}
T {3 fins: series stack} 740 715 0 0 0.2 0.2 {}
C {nfet.sym} 700 830 0 0 {name=N34 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 680 830 0 0 {name=l90 lab=dn_n}
C {lab_pin.sym} 720 830 0 1 {name=l91 lab=vss}
T {3 fins: series stack} 740 805 0 0 0.2 0.2 {}
N 940 620 940 740 {lab=da}
N 940 740 1140 740 {lab=da}
N 980 650 980 680 {lab=db}
N 1180 650 1180 710 {lab=db}
N 980 680 1180 680 {lab=db}
N 1180 680 1400 680 {lab=db}
N 1180 770 1180 800 {lab=db_s1}
N 980 570 980 590 {lab=vdd}
N 1180 570 1180 590 {lab=vdd}
N 1180 860 1180 880 {lab=vss}
C {lab_wire.sym} 1300 680 0 0 {name=l92 lab=db}
C {lab_wire.sym} 1180 785 0 1 {name=l93 lab=db_s1}
C {lab_pin.sym} 980 570 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1180 570 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1180 880 0 1 {name=l96 lab=vss}
C {pfet.sym} 960 620 2 1 {name=N35 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 620 0 1 {name=l97 lab=vdd}
T {2 fins: latch} 1000 595 0 0 0.2 0.2 {}
C {pfet.sym} 1160 620 2 1 {name=N36 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1140 620 0 0 {name=l98 lab=dc}
C {lab_pin.sym} 1180 620 0 1 {name=l99 lab=vdd}
T {2 fins: latch} 1200 595 0 0 0.2 0.2 {}
C {nfet.sym} 1160 740 0 0 {name=N37 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1180 740 0 1 {name=l100 lab=vss}
T {3 fins: latch stack} 1200 715 0 0 0.2 0.2 {}
C {nfet.sym} 1160 830 0 0 {name=N38 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1140 830 0 0 {name=l101 lab=dc}
C {lab_pin.sym} 1180 830 0 1 {name=l102 lab=vss}
T {3 fins: latch stack} 1200 805 0 0 0.2 0.2 {}
N 1400 620 1400 740 {lab=db}
N 1400 740 1600 740 {lab=db}
N 1440 650 1440 680 {lab=dc}
N 1640 650 1640 710 {lab=dc}
N 1440 680 1640 680 {lab=dc}
N 1640 680 1780 680 {lab=dc}
N 1640 770 1640 800 {lab=dc_s1}
N 1440 570 1440 590 {lab=vdd}
N 1640 570 1640 590 {lab=vdd}
N 1640 860 1640 880 {lab=vss}
C {lab_pin.sym} 1780 680 0 1 {name=l103 lab=dc}
C {lab_wire.sym} 1640 785 0 1 {name=l104 lab=dc_s1}
C {lab_pin.sym} 1440 570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1640 570 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 1640 880 0 1 {name=l107 lab=vss}
C {pfet.sym} 1420 620 2 1 {name=N39 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1440 620 0 1 {name=l108 lab=vdd}
T {2 fins: latch} 1460 595 0 0 0.2 0.2 {}
C {pfet.sym} 1620 620 2 1 {name=N40 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1600 620 0 0 {name=l109 lab=rst_d}
C {lab_pin.sym} 1640 620 0 1 {name=l110 lab=vdd}
T {2 fins: latch} 1660 595 0 0 0.2 0.2 {}
C {nfet.sym} 1620 740 0 0 {name=N41 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1640 740 0 1 {name=l111 lab=vss}
T {3 fins: latch stack} 1660 715 0 0 0.2 0.2 {}
C {nfet.sym} 1620 830 0 0 {name=N42 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1600 830 0 0 {name=l112 lab=rst_d}
C {lab_pin.sym} 1640 830 0 1 {name=l113 lab=vss}
T {3 fins: latch stack} 1660 805 0 0 0.2 0.2 {}
N 1920 650 1920 680 {lab=dn_n}
N 2120 650 2120 680 {lab=dn_n}
N 2320 650 2320 710 {lab=dn_n}
N 1920 680 2120 680 {lab=dn_n}
N 2120 680 2320 680 {lab=dn_n}
N 2320 680 2540 680 {lab=dn_n}
N 2320 770 2320 800 {lab=dn_n_s1}
N 2320 860 2320 890 {lab=dn_n_s2}
N 1920 570 1920 590 {lab=vdd}
N 2120 570 2120 590 {lab=vdd}
N 2320 570 2320 590 {lab=vdd}
N 2320 950 2320 970 {lab=vss}
C {lab_wire.sym} 2440 680 0 0 {name=l114 lab=dn_n}
C {lab_wire.sym} 2320 785 0 1 {name=l115 lab=dn_n_s1}
C {lab_wire.sym} 2320 875 0 1 {name=l116 lab=dn_n_s2}
C {lab_pin.sym} 1920 570 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2120 570 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 2320 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 2320 970 0 1 {name=l120 lab=vss}
C {pfet.sym} 1900 620 2 1 {name=N43 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1880 620 0 0 {name=l121 lab=rst_d}
C {lab_pin.sym} 1920 620 0 1 {name=l122 lab=vdd}
T {2 fins: drives output pair} 1940 595 0 0 0.2 0.2 {}
C {pfet.sym} 2100 620 2 1 {name=N44 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2080 620 0 0 {name=l123 lab=db}
C {lab_pin.sym} 2120 620 0 1 {name=l124 lab=vdd}
T {2 fins: drives output pair} 2140 595 0 0 0.2 0.2 {}
C {pfet.sym} 2300 620 2 1 {name=N45 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2280 620 0 0 {name=l125 lab=da}
C {lab_pin.sym} 2320 620 0 1 {name=l126 lab=vdd}
T {2 fins: drives output pair} 2340 595 0 0 0.2 0.2 {}
C {nfet.sym} 2300 740 0 0 {name=N46 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2280 740 0 0 {name=l127 lab=rst_d}
C {lab_pin.sym} 2320 740 0 1 {name=l128 lab=vss}
T {3 fins: three-high stack} 2340 715 0 0 0.2 0.2 {}
C {nfet.sym} 2300 830 0 0 {name=N47 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2280 830 0 0 {name=l129 lab=db}
C {lab_pin.sym} 2320 830 0 1 {name=l130 lab=vss}
T {3 fins: three-high stack} 2340 805 0 0 0.2 0.2 {}
C {nfet.sym} 2300 920 0 0 {name=N48 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2280 920 0 0 {name=l131 lab=da}
C {lab_pin.sym} 2320 920 0 1 {name=l132 lab=vss}
T {3 fins: three-high stack} 2340 895 0 0 0.2 0.2 {}
N 2540 620 2540 740 {lab=dn_n}
N 2580 650 2580 710 {lab=dn_x}
N 2580 680 2940 680 {lab=dn_x}
N 2580 570 2580 590 {lab=vdd}
N 2580 770 2580 790 {lab=vss}
C {lab_wire.sym} 2760 680 0 0 {name=l133 lab=dn_x}
C {lab_pin.sym} 2580 570 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 2580 790 0 1 {name=l135 lab=vss}
C {pfet.sym} 2560 620 2 1 {name=N49 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 620 0 1 {name=l136 lab=vdd}
T {2 fins: matched to pass gate} 2600 595 0 0 0.2 0.2 {}
C {nfet.sym} 2560 740 0 0 {name=N50 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 740 0 1 {name=l137 lab=vss}
T {2 fins: matched to pass gate} 2600 715 0 0 0.2 0.2 {}
N 2500 680 2500 1100 {lab=dn_n}
N 2500 1100 2860 1100 {lab=dn_n}
N 2620 1070 2620 1100 {lab=dn_n}
N 2860 1070 2860 1100 {lab=dn_n}
N 2620 980 2620 1010 {lab=dn_y}
N 2860 980 2860 1010 {lab=dn_y}
N 2620 980 2860 980 {lab=dn_y}
N 2860 980 2940 980 {lab=dn_y}
C {lab_wire.sym} 2740 980 0 0 {name=l138 lab=dn_y}
C {nfet.sym} 2600 1040 0 0 {name=N51 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2580 1040 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2620 1040 0 1 {name=l140 lab=vss}
T {2 fins: delay of one inverter} 2600 1115 0 0 0.2 0.2 {}
C {pfet.sym} 2840 1040 0 0 {name=N52 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2820 1040 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 2860 1040 0 1 {name=l142 lab=vdd}
T {2 fins: delay of one inverter} 2840 1115 0 0 0.2 0.2 {}
N 2940 620 2940 740 {lab=dn_x}
N 2980 650 2980 710 {lab=dn_b}
N 2980 680 3200 680 {lab=dn_b}
N 2980 570 2980 590 {lab=vdd}
N 2980 770 2980 790 {lab=vss}
C {lab_pin.sym} 2980 570 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 2980 790 0 1 {name=l144 lab=vss}
C {pfet.sym} 2960 620 2 1 {name=N55 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2980 620 0 1 {name=l145 lab=vdd}
T {4 fins: dummy switch gate} 3000 595 0 0 0.2 0.2 {}
C {nfet.sym} 2960 740 0 0 {name=N56 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2980 740 0 1 {name=l146 lab=vss}
T {3 fins: dummy switch gate} 3000 715 0 0 0.2 0.2 {}
N 2940 920 2940 1040 {lab=dn_y}
N 2980 950 2980 1010 {lab=dn}
N 2980 980 3200 980 {lab=dn}
N 2980 870 2980 890 {lab=vdd}
N 2980 1070 2980 1090 {lab=vss}
C {lab_pin.sym} 2980 870 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 2980 1090 0 1 {name=l148 lab=vss}
C {pfet.sym} 2960 920 2 1 {name=N53 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2980 920 0 1 {name=l149 lab=vdd}
T {4 fins: pump gate and lock detector} 3000 895 0 0 0.2 0.2 {}
C {nfet.sym} 2960 1040 0 0 {name=N54 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2980 1040 0 1 {name=l150 lab=vss}
T {3 fins: pump gate and lock detector} 3000 1015 0 0 0.2 0.2 {}
T {reset} 200 1170 0 0 0.3 0.3 {}
N 220 1380 1420 1380 {lab=rst}
N 220 1350 220 1380 {lab=rst}
N 420 1350 420 1380 {lab=rst}
N 620 1350 620 1380 {lab=rst}
N 820 1350 820 1380 {lab=rst}
N 1020 1380 1020 1410 {lab=rst}
N 1420 1380 1420 1410 {lab=rst}
N 1420 1380 1780 1380 {lab=rst}
N 220 1270 220 1290 {lab=vdd}
N 420 1270 420 1290 {lab=vdd}
N 620 1270 620 1290 {lab=vdd}
N 820 1270 820 1290 {lab=vdd}
C {lab_wire.sym} 1620 1380 0 0 {name=l151 lab=rst}
C {lab_pin.sym} 220 1270 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 420 1270 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 620 1270 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 820 1270 0 1 {name=l155 lab=vdd}
C {pfet.sym} 200 1320 2 1 {name=N57 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 1320 0 0 {name=l156 lab=ua}
C {lab_pin.sym} 220 1320 0 1 {name=l157 lab=vdd}
T {2 fins: both latches set} 240 1295 0 0 0.2 0.2 {}
C {pfet.sym} 400 1320 2 1 {name=N58 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 380 1320 0 0 {name=l158 lab=ub}
C {lab_pin.sym} 420 1320 0 1 {name=l159 lab=vdd}
T {2 fins: both latches set} 440 1295 0 0 0.2 0.2 {}
C {pfet.sym} 600 1320 2 1 {name=N59 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 580 1320 0 0 {name=l160 lab=da}
C {lab_pin.sym} 620 1320 0 1 {name=l161 lab=vdd}
T {2 fins: both latches set} 640 1295 0 0 0.2 0.2 {}
C {pfet.sym} 800 1320 2 1 {name=N60 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 780 1320 0 0 {name=l162 lab=db}
C {lab_pin.sym} 820 1320 0 1 {name=l163 lab=vdd}
T {2 fins: both latches set} 840 1295 0 0 0.2 0.2 {}
N 1020 1470 1020 1500 {lab=rst_a1}
N 1020 1560 1020 1590 {lab=rst_a2}
N 1020 1650 1020 1680 {lab=rst_a3}
N 1020 1740 1020 1760 {lab=vss}
C {lab_wire.sym} 1020 1485 0 1 {name=l164 lab=rst_a1}
C {lab_wire.sym} 1020 1575 0 1 {name=l165 lab=rst_a2}
C {lab_wire.sym} 1020 1665 0 1 {name=l166 lab=rst_a3}
C {lab_pin.sym} 1020 1760 0 1 {name=l167 lab=vss}
C {nfet.sym} 1000 1440 0 0 {name=N61 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 1440 0 0 {name=l168 lab=ua}
C {lab_pin.sym} 1020 1440 0 1 {name=l169 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1060 1415 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1530 0 0 {name=N62 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 1530 0 0 {name=l170 lab=ub}
C {lab_pin.sym} 1020 1530 0 1 {name=l171 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1060 1505 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1620 0 0 {name=N63 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 1620 0 0 {name=l172 lab=da}
C {lab_pin.sym} 1020 1620 0 1 {name=l173 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1060 1595 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1710 0 0 {name=N64 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 1710 0 0 {name=l174 lab=db}
C {lab_pin.sym} 1020 1710 0 1 {name=l175 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1060 1685 0 0 0.2 0.2 {}
N 1420 1470 1420 1500 {lab=rst_b1}
N 1420 1560 1420 1590 {lab=rst_b2}
N 1420 1650 1420 1680 {lab=rst_b3}
N 1420 1740 1420 1760 {lab=vss}
C {lab_wire.sym} 1420 1485 0 1 {name=l176 lab=rst_b1}
C {lab_wire.sym} 1420 1575 0 1 {name=l177 lab=rst_b2}
C {lab_wire.sym} 1420 1665 0 1 {name=l178 lab=rst_b3}
C {lab_pin.sym} 1420 1760 0 1 {name=l179 lab=vss}
C {nfet.sym} 1400 1440 0 0 {name=N65 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 1440 0 0 {name=l180 lab=da}
C {lab_pin.sym} 1420 1440 0 1 {name=l181 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1460 1415 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1530 0 0 {name=N66 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 1530 0 0 {name=l182 lab=db}
C {lab_pin.sym} 1420 1530 0 1 {name=l183 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1460 1505 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1620 0 0 {name=N67 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 1620 0 0 {name=l184 lab=ua}
C {lab_pin.sym} 1420 1620 0 1 {name=l185 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1460 1595 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1710 0 0 {name=N68 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1380 1710 0 0 {name=l186 lab=ub}
C {lab_pin.sym} 1420 1710 0 1 {name=l187 lab=vss}
T {2 fins: mirrored stack, side-independent delay} 1460 1685 0 0 0.2 0.2 {}
N 1780 1320 1780 1440 {lab=rst}
N 1820 1350 1820 1410 {lab=rst_1}
N 1820 1380 2180 1380 {lab=rst_1}
N 1820 1270 1820 1290 {lab=vdd}
N 1820 1470 1820 1490 {lab=vss}
C {lab_wire.sym} 2000 1380 0 0 {name=l188 lab=rst_1}
C {lab_pin.sym} 1820 1270 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 1820 1490 0 1 {name=l190 lab=vss}
C {pfet.sym} 1800 1320 2 1 {name=N69 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 1820 1320 0 1 {name=l191 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 1840 1295 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1440 0 0 {name=N70 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 1820 1440 0 1 {name=l192 lab=vss}
T {slvt, l=44n: sets the reset pulse} 1840 1415 0 0 0.2 0.2 {}
N 2180 1320 2180 1440 {lab=rst_1}
N 2220 1350 2220 1410 {lab=rst_2}
N 2220 1380 2580 1380 {lab=rst_2}
N 2220 1270 2220 1290 {lab=vdd}
N 2220 1470 2220 1490 {lab=vss}
C {lab_wire.sym} 2400 1380 0 0 {name=l193 lab=rst_2}
C {lab_pin.sym} 2220 1270 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 2220 1490 0 1 {name=l195 lab=vss}
C {pfet.sym} 2200 1320 2 1 {name=N71 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 2220 1320 0 1 {name=l196 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 2240 1295 0 0 0.2 0.2 {}
C {nfet.sym} 2200 1440 0 0 {name=N72 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 2220 1440 0 1 {name=l197 lab=vss}
T {slvt, l=44n: sets the reset pulse} 2240 1415 0 0 0.2 0.2 {}
N 2580 1320 2580 1440 {lab=rst_2}
N 2620 1350 2620 1410 {lab=rst_3}
N 2620 1380 2980 1380 {lab=rst_3}
N 2620 1270 2620 1290 {lab=vdd}
N 2620 1470 2620 1490 {lab=vss}
C {lab_wire.sym} 2800 1380 0 0 {name=l198 lab=rst_3}
C {lab_pin.sym} 2620 1270 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 2620 1490 0 1 {name=l200 lab=vss}
C {pfet.sym} 2600 1320 2 1 {name=N73 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 2620 1320 0 1 {name=l201 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 2640 1295 0 0 0.2 0.2 {}
C {nfet.sym} 2600 1440 0 0 {name=N74 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 2620 1440 0 1 {name=l202 lab=vss}
T {slvt, l=44n: sets the reset pulse} 2640 1415 0 0 0.2 0.2 {}
N 2980 1320 2980 1440 {lab=rst_3}
N 3020 1350 3020 1410 {lab=rst_d}
N 3020 1380 3200 1380 {lab=rst_d}
N 3020 1270 3020 1290 {lab=vdd}
N 3020 1470 3020 1490 {lab=vss}
C {lab_pin.sym} 3200 1380 0 1 {name=l203 lab=rst_d}
C {lab_pin.sym} 3020 1270 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 3020 1490 0 1 {name=l205 lab=vss}
C {pfet.sym} 3000 1320 2 1 {name=N75 model=pmos_slvt l=44n nfin=1}
C {lab_pin.sym} 3020 1320 0 1 {name=l206 lab=vdd}
T {slvt, l=44n: sets the reset pulse} 3040 1295 0 0 0.2 0.2 {}
C {nfet.sym} 3000 1440 0 0 {name=N76 model=nmos_slvt l=44n nfin=1}
C {lab_pin.sym} 3020 1440 0 1 {name=l207 lab=vss}
T {slvt, l=44n: sets the reset pulse} 3040 1415 0 0 0.2 0.2 {}
