v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
outbuf.sch    clock output buffer with duty trim
------------------------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -390 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 0 0 0 {name=p3 lab=in}
C {ipin.sym} 0 -360 0 0 {name=p4 lab=t0}
C {ipin.sym} 0 -330 0 0 {name=p5 lab=t1}
C {ipin.sym} 0 -300 0 0 {name=p6 lab=t2}
C {ipin.sym} 0 -270 0 0 {name=p7 lab=t3}
C {ipin.sym} 0 -240 0 0 {name=p8 lab=t4}
C {opin.sym} 2700 0 0 0 {name=p9 lab=clk_t}
C {opin.sym} 2700 460 0 0 {name=p10 lab=clk_c}
T {input inverter} 160 -200 0 0 0.3 0.3 {}
N 0 0 180 0 {lab=in}
N 180 -60 180 60 {lab=in}
N 220 -30 220 30 {lab=x0}
N 220 0 580 0 {lab=x0}
N 220 -110 220 -90 {lab=vdd}
N 220 90 220 110 {lab=vss}
C {lab_wire.sym} 400 0 0 0 {name=l1 lab=x0}
C {lab_pin.sym} 220 -110 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 110 0 1 {name=l3 lab=vss}
C {pfet.sym} 200 -60 2 1 {name=N1 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 220 -60 0 1 {name=l4 lab=vdd}
T {5/4 fins: sharp edges into the trim gates, 0.6 fF on the ring} 240 -85 0 0 0.2 0.2 {}
C {nfet.sym} 200 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 60 0 1 {name=l5 lab=vss}
T {5/4 fins: sharp edges into the trim gates, 0.6 fF on the ring} 240 35 0 0 0.2 0.2 {}
T {duty trim stage} 560 -200 0 0 0.3 0.3 {}
N 580 -60 580 60 {lab=x0}
N 620 -30 620 30 {lab=x1}
N 620 0 980 0 {lab=x1}
N 620 -110 620 -90 {lab=vdd}
N 620 90 620 110 {lab=vss}
C {lab_wire.sym} 880 0 0 0 {name=l6 lab=x1}
C {lab_pin.sym} 620 -110 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 620 110 0 1 {name=l8 lab=vss}
C {pfet.sym} 600 -60 2 1 {name=N3 model=pmos_lvt l=40n nfin=5}
C {lab_pin.sym} 620 -60 0 1 {name=l9 lab=vdd}
T {5 fins at 40 nm: code 16 centres the duty} 640 -85 0 0 0.2 0.2 {}
C {nfet.sym} 600 60 0 0 {name=N4 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 620 60 0 1 {name=l10 lab=vss}
T {4 fins at 40 nm: code 16 centres the duty} 640 35 0 0 0.2 0.2 {}
T {split} 960 -200 0 0 0.3 0.3 {}
N 980 -60 980 60 {lab=x1}
N 1020 -30 1020 30 {lab=x2}
N 1020 0 1480 0 {lab=x2}
N 1360 0 1360 340 {lab=x2}
N 1280 340 1460 340 {lab=x2}
N 1280 340 1280 370 {lab=x2}
N 1460 340 1460 370 {lab=x2}
N 1020 -110 1020 -90 {lab=vdd}
N 1020 90 1020 110 {lab=vss}
C {lab_wire.sym} 1120 0 0 0 {name=l11 lab=x2}
C {lab_pin.sym} 1020 -110 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1020 110 0 1 {name=l13 lab=vss}
C {pfet.sym} 1000 -60 2 1 {name=N25 model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} 1020 -60 0 1 {name=l14 lab=vdd}
T {7/6 fins: drives the split without a large load on the trim node} 1040 -85 0 0 0.2 0.2 {}
C {nfet.sym} 1000 60 0 0 {name=N26 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1020 60 0 1 {name=l15 lab=vss}
T {7/6 fins: drives the split without a large load on the trim node} 1040 35 0 0 0.2 0.2 {}
N 1480 -60 1480 60 {lab=x2}
N 1520 -30 1520 30 {lab=x3}
N 1520 0 2380 0 {lab=x3}
N 1520 -110 1520 -90 {lab=vdd}
N 1520 90 1520 110 {lab=vss}
C {lab_wire.sym} 1700 0 0 0 {name=l16 lab=x3}
C {lab_pin.sym} 1520 -110 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1520 110 0 1 {name=l18 lab=vss}
C {pfet.sym} 1500 -60 2 1 {name=N27 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1520 -60 0 1 {name=l19 lab=vdd}
T {10/9 fins: taper of 3 into the clk_t driver} 1540 -85 0 0 0.2 0.2 {}
C {nfet.sym} 1500 60 0 0 {name=N28 model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 1520 60 0 1 {name=l20 lab=vss}
T {10/9 fins: taper of 3 into the clk_t driver} 1540 35 0 0 0.2 0.2 {}
N 1280 430 1280 460 {lab=x4}
N 1460 430 1460 460 {lab=x4}
N 1280 460 2380 460 {lab=x4}
C {lab_wire.sym} 1620 460 0 0 {name=l21 lab=x4}
C {nfet.sym} 1260 400 0 0 {name=N29 model=nmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1240 400 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1280 400 0 1 {name=l23 lab=vss}
T {10 fins: delay matches the true-path inverter} 1240 480 0 0 0.2 0.2 {}
C {pfet.sym} 1440 400 0 0 {name=N30 model=pmos_lvt l=20n nfin=10}
C {lab_pin.sym} 1420 400 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l25 lab=vdd}
T {10 fins: delay matches the true-path inverter} 1240 505 0 0 0.2 0.2 {}
T {crossing lock} 1760 60 0 0 0.3 0.3 {}
N 1780 0 1780 170 {lab=x3}
N 1780 170 1780 290 {lab=x3}
N 1820 200 1820 260 {lab=x4}
N 1820 230 1860 230 {lab=x4}
N 1860 230 1860 460 {lab=x4}
N 1820 120 1820 140 {lab=vdd}
N 1820 320 1820 340 {lab=vss}
C {lab_pin.sym} 1820 120 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1820 340 0 1 {name=l27 lab=vss}
C {pfet.sym} 1800 170 2 1 {name=N31 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 170 0 1 {name=l28 lab=vdd}
T {3 fins: weak, aligns the clk_t and clk_c crossings} 1520 135 0 0 0.2 0.2 {}
C {nfet.sym} 1800 290 0 0 {name=N32 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1820 290 0 1 {name=l29 lab=vss}
T {3 fins: weak, aligns the clk_t and clk_c crossings} 1520 305 0 0 0.2 0.2 {}
N 1980 170 1980 290 {lab=x4}
N 1980 290 1980 460 {lab=x4}
N 2020 200 2020 260 {lab=x3}
N 2020 230 2060 230 {lab=x3}
N 2060 0 2060 230 {lab=x3}
N 2020 120 2020 140 {lab=vdd}
N 2020 320 2020 340 {lab=vss}
C {lab_pin.sym} 2020 120 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 2020 340 0 1 {name=l31 lab=vss}
C {pfet.sym} 2000 170 2 1 {name=N33 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 170 0 1 {name=l32 lab=vdd}
T {3 fins: weak, aligns the clk_t and clk_c crossings} 2080 145 0 0 0.2 0.2 {}
C {nfet.sym} 2000 290 0 0 {name=N34 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 290 0 1 {name=l33 lab=vss}
T {3 fins: weak, aligns the clk_t and clk_c crossings} 2080 265 0 0 0.2 0.2 {}
T {output drivers} 2360 -200 0 0 0.3 0.3 {}
N 2380 -60 2380 60 {lab=x3}
N 2420 -30 2420 30 {lab=clk_t}
N 2420 0 2700 0 {lab=clk_t}
N 2420 -110 2420 -90 {lab=vdd}
N 2420 90 2420 110 {lab=vss}
C {lab_pin.sym} 2420 -110 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2420 110 0 1 {name=l35 lab=vss}
C {pfet.sym} 2400 -60 2 1 {name=N35 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2420 -60 0 1 {name=l36 lab=vdd}
T {32/28 fins: 20 fF serializer load, balanced edges} 2440 -85 0 0 0.2 0.2 {}
C {nfet.sym} 2400 60 0 0 {name=N36 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 2420 60 0 1 {name=l37 lab=vss}
T {32/28 fins: 20 fF serializer load, balanced edges} 2440 35 0 0 0.2 0.2 {}
N 2380 400 2380 520 {lab=x4}
N 2420 430 2420 490 {lab=clk_c}
N 2420 460 2700 460 {lab=clk_c}
N 2420 350 2420 370 {lab=vdd}
N 2420 550 2420 570 {lab=vss}
C {lab_pin.sym} 2420 350 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 2420 570 0 1 {name=l39 lab=vss}
C {pfet.sym} 2400 400 2 1 {name=N37 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2420 400 0 1 {name=l40 lab=vdd}
T {32/28 fins: 20 fF serializer load, balanced edges} 2440 375 0 0 0.2 0.2 {}
C {nfet.sym} 2400 520 0 0 {name=N38 model=nmos_lvt l=20n nfin=28}
C {lab_pin.sym} 2420 520 0 1 {name=l41 lab=vss}
T {32/28 fins: 20 fF serializer load, balanced edges} 2440 495 0 0 0.2 0.2 {}
T {trim legs} 160 640 0 0 0.3 0.3 {}
N 220 700 220 720 {lab=vdd}
N 220 780 220 810 {lab=up0}
N 220 870 220 930 {lab=x1}
N 220 900 260 900 {lab=x1}
N 220 990 220 1020 {lab=dn0}
N 220 1080 220 1100 {lab=vss}
N 180 840 180 960 {lab=x0}
N 140 900 180 900 {lab=x0}
C {lab_pin.sym} 220 700 0 1 {name=l42 lab=vdd}
C {lab_wire.sym} 220 795 0 1 {name=l43 lab=up0}
C {lab_pin.sym} 260 900 0 1 {name=l44 lab=x1}
C {lab_wire.sym} 220 1005 0 1 {name=l45 lab=dn0}
C {lab_pin.sym} 220 1100 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 140 900 0 0 {name=l47 lab=x0}
C {pfet.sym} 200 750 2 1 {name=N5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 750 0 0 {name=l48 lab=t0}
C {lab_pin.sym} 220 750 0 1 {name=l49 lab=vdd}
T {1 fins: pull-up weight 1, on while t0 low} 240 725 0 0 0.2 0.2 {}
C {pfet.sym} 200 840 2 1 {name=N6 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 220 840 0 1 {name=l50 lab=vdd}
T {40 nm keeps the code steps even} 240 815 0 0 0.2 0.2 {}
C {nfet.sym} 200 960 0 0 {name=N8 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 220 960 0 1 {name=l51 lab=vss}
T {40 nm keeps the code steps even} 240 935 0 0 0.2 0.2 {}
C {nfet.sym} 200 1050 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 1050 0 0 {name=l52 lab=t0}
C {lab_pin.sym} 220 1050 0 1 {name=l53 lab=vss}
T {1 fins: pull-down weight 1, on while t0 high} 240 1025 0 0 0.2 0.2 {}
N 620 700 620 720 {lab=vdd}
N 620 780 620 810 {lab=up1}
N 620 870 620 930 {lab=x1}
N 620 900 660 900 {lab=x1}
N 620 990 620 1020 {lab=dn1}
N 620 1080 620 1100 {lab=vss}
N 580 840 580 960 {lab=x0}
N 540 900 580 900 {lab=x0}
C {lab_pin.sym} 620 700 0 1 {name=l54 lab=vdd}
C {lab_wire.sym} 620 795 0 1 {name=l55 lab=up1}
C {lab_pin.sym} 660 900 0 1 {name=l56 lab=x1}
C {lab_wire.sym} 620 1005 0 1 {name=l57 lab=dn1}
C {lab_pin.sym} 620 1100 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 540 900 0 0 {name=l59 lab=x0}
C {pfet.sym} 600 750 2 1 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 580 750 0 0 {name=l60 lab=t1}
C {lab_pin.sym} 620 750 0 1 {name=l61 lab=vdd}
T {2 fins: pull-up weight 2, on while t1 low} 640 725 0 0 0.2 0.2 {}
C {pfet.sym} 600 840 2 1 {name=N10 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 620 840 0 1 {name=l62 lab=vdd}
T {40 nm keeps the code steps even} 640 815 0 0 0.2 0.2 {}
C {nfet.sym} 600 960 0 0 {name=N12 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 620 960 0 1 {name=l63 lab=vss}
T {40 nm keeps the code steps even} 640 935 0 0 0.2 0.2 {}
C {nfet.sym} 600 1050 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 580 1050 0 0 {name=l64 lab=t1}
C {lab_pin.sym} 620 1050 0 1 {name=l65 lab=vss}
T {2 fins: pull-down weight 2, on while t1 high} 640 1025 0 0 0.2 0.2 {}
N 1020 700 1020 720 {lab=vdd}
N 1020 780 1020 810 {lab=up2}
N 1020 870 1020 930 {lab=x1}
N 1020 900 1060 900 {lab=x1}
N 1020 990 1020 1020 {lab=dn2}
N 1020 1080 1020 1100 {lab=vss}
N 980 840 980 960 {lab=x0}
N 940 900 980 900 {lab=x0}
C {lab_pin.sym} 1020 700 0 1 {name=l66 lab=vdd}
C {lab_wire.sym} 1020 795 0 1 {name=l67 lab=up2}
C {lab_pin.sym} 1060 900 0 1 {name=l68 lab=x1}
C {lab_wire.sym} 1020 1005 0 1 {name=l69 lab=dn2}
C {lab_pin.sym} 1020 1100 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 940 900 0 0 {name=l71 lab=x0}
C {pfet.sym} 1000 750 2 1 {name=N13 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 980 750 0 0 {name=l72 lab=t2}
C {lab_pin.sym} 1020 750 0 1 {name=l73 lab=vdd}
T {4 fins: pull-up weight 4, on while t2 low} 1040 725 0 0 0.2 0.2 {}
C {pfet.sym} 1000 840 2 1 {name=N14 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1020 840 0 1 {name=l74 lab=vdd}
T {40 nm keeps the code steps even} 1040 815 0 0 0.2 0.2 {}
C {nfet.sym} 1000 960 0 0 {name=N16 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1020 960 0 1 {name=l75 lab=vss}
T {40 nm keeps the code steps even} 1040 935 0 0 0.2 0.2 {}
C {nfet.sym} 1000 1050 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 980 1050 0 0 {name=l76 lab=t2}
C {lab_pin.sym} 1020 1050 0 1 {name=l77 lab=vss}
T {4 fins: pull-down weight 4, on while t2 high} 1040 1025 0 0 0.2 0.2 {}
N 1420 700 1420 720 {lab=vdd}
N 1420 780 1420 810 {lab=up3}
N 1420 870 1420 930 {lab=x1}
N 1420 900 1460 900 {lab=x1}
N 1420 990 1420 1020 {lab=dn3}
N 1420 1080 1420 1100 {lab=vss}
N 1380 840 1380 960 {lab=x0}
N 1340 900 1380 900 {lab=x0}
C {lab_pin.sym} 1420 700 0 1 {name=l78 lab=vdd}
C {lab_wire.sym} 1420 795 0 1 {name=l79 lab=up3}
C {lab_pin.sym} 1460 900 0 1 {name=l80 lab=x1}
C {lab_wire.sym} 1420 1005 0 1 {name=l81 lab=dn3}
C {lab_pin.sym} 1420 1100 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1340 900 0 0 {name=l83 lab=x0}
C {pfet.sym} 1400 750 2 1 {name=N17 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1380 750 0 0 {name=l84 lab=t3}
C {lab_pin.sym} 1420 750 0 1 {name=l85 lab=vdd}
T {8 fins: pull-up weight 8, on while t3 low} 1440 725 0 0 0.2 0.2 {}
C {pfet.sym} 1400 840 2 1 {name=N18 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1420 840 0 1 {name=l86 lab=vdd}
T {40 nm keeps the code steps even} 1440 815 0 0 0.2 0.2 {}
C {nfet.sym} 1400 960 0 0 {name=N20 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1420 960 0 1 {name=l87 lab=vss}
T {40 nm keeps the code steps even} 1440 935 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1050 0 0 {name=N19 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1380 1050 0 0 {name=l88 lab=t3}
C {lab_pin.sym} 1420 1050 0 1 {name=l89 lab=vss}
T {8 fins: pull-down weight 8, on while t3 high} 1440 1025 0 0 0.2 0.2 {}
N 1820 700 1820 720 {lab=vdd}
N 1820 780 1820 810 {lab=up4}
N 1820 870 1820 930 {lab=x1}
N 1820 900 1860 900 {lab=x1}
N 1820 990 1820 1020 {lab=dn4}
N 1820 1080 1820 1100 {lab=vss}
N 1780 840 1780 960 {lab=x0}
N 1740 900 1780 900 {lab=x0}
C {lab_pin.sym} 1820 700 0 1 {name=l90 lab=vdd}
C {lab_wire.sym} 1820 795 0 1 {name=l91 lab=up4}
C {lab_pin.sym} 1860 900 0 1 {name=l92 lab=x1}
C {lab_wire.sym} 1820 1005 0 1 {name=l93 lab=dn4}
C {lab_pin.sym} 1820 1100 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1740 900 0 0 {name=l95 lab=x0}
C {pfet.sym} 1800 750 2 1 {name=N21 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1780 750 0 0 {name=l96 lab=t4}
C {lab_pin.sym} 1820 750 0 1 {name=l97 lab=vdd}
T {16 fins: pull-up weight 16, on while t4 low} 1840 725 0 0 0.2 0.2 {}
C {pfet.sym} 1800 840 2 1 {name=N22 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 1820 840 0 1 {name=l98 lab=vdd}
T {40 nm keeps the code steps even} 1840 815 0 0 0.2 0.2 {}
C {nfet.sym} 1800 960 0 0 {name=N24 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 1820 960 0 1 {name=l99 lab=vss}
T {40 nm keeps the code steps even} 1840 935 0 0 0.2 0.2 {}
C {nfet.sym} 1800 1050 0 0 {name=N23 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1780 1050 0 0 {name=l100 lab=t4}
C {lab_pin.sym} 1820 1050 0 1 {name=l101 lab=vss}
T {16 fins: pull-down weight 16, on while t4 high} 1840 1025 0 0 0.2 0.2 {}
