v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
div23.sch    TSPC 2/3 divider cell with end-of-cycle logic
------------------------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -390 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -360 0 0 {name=p3 lab=fin}
C {opin.sym} 2000 1700 0 0 {name=p4 lab=fout}
C {ipin.sym} 0 1700 0 0 {name=p5 lab=mod_in}
C {opin.sym} 1660 1230 0 0 {name=p6 lab=mod_out}
C {ipin.sym} 0 -330 0 0 {name=p7 lab=p}
T {Toggle flip-flop} 200 -290 0 0 0.3 0.3 {}
N 220 -200 220 -180 {lab=vdd}
N 220 -120 220 -90 {lab=toggle_up1}
N 220 -30 220 0 {lab=toggle_up2}
N 220 60 220 120 {lab=toggle_latch}
N 220 90 960 90 {lab=toggle_latch}
N 480 90 480 120 {lab=toggle_latch}
N 220 180 220 200 {lab=vss}
N 480 180 480 200 {lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l1 lab=vdd}
C {lab_wire.sym} 220 -105 0 1 {name=l2 lab=toggle_up1}
C {lab_wire.sym} 220 -15 0 1 {name=l3 lab=toggle_up2}
C {lab_wire.sym} 860 90 0 0 {name=l4 lab=toggle_latch}
C {lab_pin.sym} 220 200 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 480 200 0 1 {name=l6 lab=vss}
C {pfet.sym} 200 -150 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 -150 0 0 {name=l7 lab=toggle}
C {lab_pin.sym} 220 -150 0 1 {name=l8 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 240 -175 0 0 0.2 0.2 {}
C {pfet.sym} 200 -60 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 -60 0 0 {name=l9 lab=swallow}
C {lab_pin.sym} 220 -60 0 1 {name=l10 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 240 -85 0 0 0.2 0.2 {}
C {pfet.sym} 200 30 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 30 0 0 {name=l11 lab=fin}
C {lab_pin.sym} 220 30 0 1 {name=l12 lab=vdd}
T {2 fins: latch pull-up within the low clock phase} 240 5 0 0 0.2 0.2 {}
C {nfet.sym} 200 150 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 150 0 0 {name=l13 lab=toggle}
C {lab_pin.sym} 220 150 0 1 {name=l14 lab=vss}
T {1 fin: pull-down is not timed by the clock} 240 125 0 0 0.2 0.2 {}
C {nfet.sym} 460 150 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 150 0 0 {name=l15 lab=swallow}
C {lab_pin.sym} 480 150 0 1 {name=l16 lab=vss}
T {1 fin: pull-down is not timed by the clock} 500 125 0 0 0.2 0.2 {}
N 1000 -80 1000 -60 {lab=vdd}
N 1000 0 1000 60 {lab=toggle_pre}
N 1000 30 1260 30 {lab=toggle_pre}
N 1000 120 1000 150 {lab=toggle_foot}
N 1000 210 1000 230 {lab=vss}
C {lab_pin.sym} 1000 -80 0 1 {name=l17 lab=vdd}
C {lab_wire.sym} 1160 30 0 0 {name=l18 lab=toggle_pre}
C {lab_wire.sym} 1000 135 0 1 {name=l19 lab=toggle_foot}
C {lab_pin.sym} 1000 230 0 1 {name=l20 lab=vss}
C {pfet.sym} 980 -30 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 960 -30 0 0 {name=l21 lab=fin}
C {lab_pin.sym} 1000 -30 0 1 {name=l22 lab=vdd}
T {2 fins: precharge in the low clock phase} 1020 -55 0 0 0.2 0.2 {}
C {nfet.sym} 980 90 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 90 0 1 {name=l23 lab=vss}
T {2 fins: evaluate before the output stage races} 1020 65 0 0 0.2 0.2 {}
C {nfet.sym} 980 180 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 960 180 0 0 {name=l24 lab=fin}
C {lab_pin.sym} 1000 180 0 1 {name=l25 lab=vss}
T {2 fins: shares the evaluate current} 1020 155 0 0 0.2 0.2 {}
N 1260 -30 1260 180 {lab=toggle_pre}
N 1260 -30 1320 -30 {lab=toggle_pre}
N 1260 180 1320 180 {lab=toggle_pre}
N 1360 -80 1360 -60 {lab=vdd}
N 1360 0 1360 60 {lab=toggle}
N 1360 30 1660 30 {lab=toggle}
N 1360 120 1360 150 {lab=toggle_hold}
N 1360 210 1360 230 {lab=vss}
C {lab_pin.sym} 1360 -80 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1660 30 0 1 {name=l27 lab=toggle}
C {lab_wire.sym} 1360 135 0 1 {name=l28 lab=toggle_hold}
C {lab_pin.sym} 1360 230 0 1 {name=l29 lab=vss}
C {pfet.sym} 1340 -30 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 -30 0 1 {name=l30 lab=vdd}
T {2 fins: drives the buffer and next-cell gates} 1380 -55 0 0 0.2 0.2 {}
C {nfet.sym} 1340 90 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 90 0 0 {name=l31 lab=fin}
C {lab_pin.sym} 1360 90 0 1 {name=l32 lab=vss}
T {2 fins: output pull-down in series} 1380 65 0 0 0.2 0.2 {}
C {nfet.sym} 1340 180 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 180 0 1 {name=l33 lab=vss}
T {2 fins: output pull-down in series} 1380 155 0 0 0.2 0.2 {}
T {Swallow flip-flop} 200 270 0 0 0.3 0.3 {}
N 220 360 220 380 {lab=vdd}
N 220 440 220 470 {lab=swallow_up1}
N 220 530 220 560 {lab=swallow_up2}
N 220 620 220 680 {lab=swallow_latch}
N 220 650 960 650 {lab=swallow_latch}
N 480 650 480 680 {lab=swallow_latch}
N 220 740 220 760 {lab=vss}
N 480 740 480 760 {lab=vss}
C {lab_pin.sym} 220 360 0 1 {name=l34 lab=vdd}
C {lab_wire.sym} 220 455 0 1 {name=l35 lab=swallow_up1}
C {lab_wire.sym} 220 545 0 1 {name=l36 lab=swallow_up2}
C {lab_wire.sym} 860 650 0 0 {name=l37 lab=swallow_latch}
C {lab_pin.sym} 220 760 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 480 760 0 1 {name=l39 lab=vss}
C {pfet.sym} 200 410 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 410 0 0 {name=l40 lab=swallow_en_n}
C {lab_pin.sym} 220 410 0 1 {name=l41 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 240 385 0 0 0.2 0.2 {}
C {pfet.sym} 200 500 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 500 0 0 {name=l42 lab=toggle_n}
C {lab_pin.sym} 220 500 0 1 {name=l43 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 240 475 0 0 0.2 0.2 {}
C {pfet.sym} 200 590 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 590 0 0 {name=l44 lab=fin}
C {lab_pin.sym} 220 590 0 1 {name=l45 lab=vdd}
T {2 fins: latch pull-up within the low clock phase} 240 565 0 0 0.2 0.2 {}
C {nfet.sym} 200 710 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 710 0 0 {name=l46 lab=swallow_en_n}
C {lab_pin.sym} 220 710 0 1 {name=l47 lab=vss}
T {1 fin: pull-down is not timed by the clock} 240 685 0 0 0.2 0.2 {}
C {nfet.sym} 460 710 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 710 0 0 {name=l48 lab=toggle_n}
C {lab_pin.sym} 480 710 0 1 {name=l49 lab=vss}
T {1 fin: pull-down is not timed by the clock} 500 685 0 0 0.2 0.2 {}
N 1000 480 1000 500 {lab=vdd}
N 1000 560 1000 620 {lab=swallow_pre}
N 1000 590 1260 590 {lab=swallow_pre}
N 1000 680 1000 710 {lab=swallow_foot}
N 1000 770 1000 790 {lab=vss}
C {lab_pin.sym} 1000 480 0 1 {name=l50 lab=vdd}
C {lab_wire.sym} 1160 590 0 0 {name=l51 lab=swallow_pre}
C {lab_wire.sym} 1000 695 0 1 {name=l52 lab=swallow_foot}
C {lab_pin.sym} 1000 790 0 1 {name=l53 lab=vss}
C {pfet.sym} 980 530 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 960 530 0 0 {name=l54 lab=fin}
C {lab_pin.sym} 1000 530 0 1 {name=l55 lab=vdd}
T {2 fins: precharge in the low clock phase} 1020 505 0 0 0.2 0.2 {}
C {nfet.sym} 980 650 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 650 0 1 {name=l56 lab=vss}
T {2 fins: evaluate before the output stage races} 1020 625 0 0 0.2 0.2 {}
C {nfet.sym} 980 740 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 960 740 0 0 {name=l57 lab=fin}
C {lab_pin.sym} 1000 740 0 1 {name=l58 lab=vss}
T {2 fins: shares the evaluate current} 1020 715 0 0 0.2 0.2 {}
N 1260 530 1260 740 {lab=swallow_pre}
N 1260 530 1320 530 {lab=swallow_pre}
N 1260 740 1320 740 {lab=swallow_pre}
N 1360 480 1360 500 {lab=vdd}
N 1360 560 1360 620 {lab=swallow}
N 1360 590 1660 590 {lab=swallow}
N 1360 680 1360 710 {lab=swallow_hold}
N 1360 770 1360 790 {lab=vss}
C {lab_pin.sym} 1360 480 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1660 590 0 1 {name=l60 lab=swallow}
C {lab_wire.sym} 1360 695 0 1 {name=l61 lab=swallow_hold}
C {lab_pin.sym} 1360 790 0 1 {name=l62 lab=vss}
C {pfet.sym} 1340 530 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 530 0 1 {name=l63 lab=vdd}
T {2 fins: drives the buffer and next-cell gates} 1380 505 0 0 0.2 0.2 {}
C {nfet.sym} 1340 650 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 650 0 0 {name=l64 lab=fin}
C {lab_pin.sym} 1360 650 0 1 {name=l65 lab=vss}
T {2 fins: output pull-down in series} 1380 625 0 0 0.2 0.2 {}
C {nfet.sym} 1340 740 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 740 0 1 {name=l66 lab=vss}
T {2 fins: output pull-down in series} 1380 715 0 0 0.2 0.2 {}
T {Mod flip-flop} 200 830 0 0 0.3 0.3 {}
N 220 910 220 930 {lab=vdd}
N 220 990 220 1020 {lab=mod_up1}
N 220 1080 220 1110 {lab=mod_up2}
N 220 1170 220 1200 {lab=mod_up3}
N 220 1260 220 1320 {lab=mod_latch}
N 220 1290 960 1290 {lab=mod_latch}
N 480 1290 480 1320 {lab=mod_latch}
N 740 1290 740 1320 {lab=mod_latch}
N 220 1380 220 1400 {lab=vss}
N 480 1380 480 1400 {lab=vss}
N 740 1380 740 1400 {lab=vss}
C {lab_pin.sym} 220 910 0 1 {name=l67 lab=vdd}
C {lab_wire.sym} 220 1005 0 1 {name=l68 lab=mod_up1}
C {lab_wire.sym} 220 1095 0 1 {name=l69 lab=mod_up2}
C {lab_wire.sym} 220 1185 0 1 {name=l70 lab=mod_up3}
C {lab_wire.sym} 880 1290 0 0 {name=l71 lab=mod_latch}
C {lab_pin.sym} 220 1400 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 480 1400 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 740 1400 0 1 {name=l74 lab=vss}
C {pfet.sym} 200 960 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 960 0 0 {name=l75 lab=mod_in_n}
C {lab_pin.sym} 220 960 0 1 {name=l76 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 240 935 0 0 0.2 0.2 {}
C {pfet.sym} 200 1050 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 1050 0 0 {name=l77 lab=toggle}
C {lab_pin.sym} 220 1050 0 1 {name=l78 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 240 1025 0 0 0.2 0.2 {}
C {pfet.sym} 200 1140 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 1140 0 0 {name=l79 lab=swallow}
C {lab_pin.sym} 220 1140 0 1 {name=l80 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 240 1115 0 0 0.2 0.2 {}
C {pfet.sym} 200 1230 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 180 1230 0 0 {name=l81 lab=fin}
C {lab_pin.sym} 220 1230 0 1 {name=l82 lab=vdd}
T {2 fins: latch pull-up within the low clock phase} 240 1205 0 0 0.2 0.2 {}
C {nfet.sym} 200 1350 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 180 1350 0 0 {name=l83 lab=mod_in_n}
C {lab_pin.sym} 220 1350 0 1 {name=l84 lab=vss}
T {1 fin: pull-down is not timed by the clock} 240 1325 0 0 0.2 0.2 {}
C {nfet.sym} 460 1350 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1350 0 0 {name=l85 lab=toggle}
C {lab_pin.sym} 480 1350 0 1 {name=l86 lab=vss}
T {1 fin: pull-down is not timed by the clock} 500 1325 0 0 0.2 0.2 {}
C {nfet.sym} 720 1350 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 700 1350 0 0 {name=l87 lab=swallow}
C {lab_pin.sym} 740 1350 0 1 {name=l88 lab=vss}
T {1 fin: pull-down is not timed by the clock} 760 1325 0 0 0.2 0.2 {}
N 1000 1120 1000 1140 {lab=vdd}
N 1000 1200 1000 1260 {lab=mod_pre}
N 1000 1230 1260 1230 {lab=mod_pre}
N 1000 1320 1000 1350 {lab=mod_foot}
N 1000 1410 1000 1430 {lab=vss}
C {lab_pin.sym} 1000 1120 0 1 {name=l89 lab=vdd}
C {lab_wire.sym} 1160 1230 0 0 {name=l90 lab=mod_pre}
C {lab_wire.sym} 1000 1335 0 1 {name=l91 lab=mod_foot}
C {lab_pin.sym} 1000 1430 0 1 {name=l92 lab=vss}
C {pfet.sym} 980 1170 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 960 1170 0 0 {name=l93 lab=fin}
C {lab_pin.sym} 1000 1170 0 1 {name=l94 lab=vdd}
T {2 fins: precharge in the low clock phase} 1020 1145 0 0 0.2 0.2 {}
C {nfet.sym} 980 1290 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 1290 0 1 {name=l95 lab=vss}
T {2 fins: evaluate before the output stage races} 1020 1265 0 0 0.2 0.2 {}
C {nfet.sym} 980 1380 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 960 1380 0 0 {name=l96 lab=fin}
C {lab_pin.sym} 1000 1380 0 1 {name=l97 lab=vss}
T {2 fins: shares the evaluate current} 1020 1355 0 0 0.2 0.2 {}
N 1260 1170 1260 1380 {lab=mod_pre}
N 1260 1170 1320 1170 {lab=mod_pre}
N 1260 1380 1320 1380 {lab=mod_pre}
N 1360 1120 1360 1140 {lab=vdd}
N 1360 1200 1360 1260 {lab=mod_out}
N 1360 1230 1660 1230 {lab=mod_out}
N 1360 1320 1360 1350 {lab=mod_hold}
N 1360 1410 1360 1430 {lab=vss}
C {lab_pin.sym} 1360 1120 0 1 {name=l98 lab=vdd}
C {lab_wire.sym} 1360 1335 0 1 {name=l99 lab=mod_hold}
C {lab_pin.sym} 1360 1430 0 1 {name=l100 lab=vss}
C {pfet.sym} 1340 1170 0 0 {name=N33 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 1170 0 1 {name=l101 lab=vdd}
T {2 fins: drives the buffer and next-cell gates} 1380 1145 0 0 0.2 0.2 {}
C {nfet.sym} 1340 1290 0 0 {name=N34 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 1290 0 0 {name=l102 lab=fin}
C {lab_pin.sym} 1360 1290 0 1 {name=l103 lab=vss}
T {2 fins: output pull-down in series} 1380 1265 0 0 0.2 0.2 {}
C {nfet.sym} 1340 1380 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1360 1380 0 1 {name=l104 lab=vss}
T {2 fins: output pull-down in series} 1380 1355 0 0 0.2 0.2 {}
T {Output and control} 200 1480 0 0 0.3 0.3 {}
N 0 1700 180 1700 {lab=mod_in}
N 180 1640 180 1760 {lab=mod_in}
N 220 1670 220 1730 {lab=mod_in_n}
N 220 1700 400 1700 {lab=mod_in_n}
N 220 1590 220 1610 {lab=vdd}
N 220 1790 220 1810 {lab=vss}
C {lab_pin.sym} 400 1700 0 1 {name=l105 lab=mod_in_n}
C {lab_pin.sym} 220 1590 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 220 1810 0 1 {name=l107 lab=vss}
C {pfet.sym} 200 1640 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1640 0 1 {name=l108 lab=vdd}
T {1 fin: mod_in is early by two input cycles} 240 1615 0 0 0.2 0.2 {}
C {nfet.sym} 200 1760 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 1760 0 1 {name=l109 lab=vss}
T {1 fin: light load on the next cell} 240 1735 0 0 0.2 0.2 {}
N 600 1720 680 1720 {lab=mod_out}
N 680 1620 680 1740 {lab=mod_out}
N 680 1740 880 1740 {lab=mod_out}
N 720 1650 720 1680 {lab=swallow_en_n}
N 920 1650 920 1710 {lab=swallow_en_n}
N 720 1680 920 1680 {lab=swallow_en_n}
N 920 1680 1100 1680 {lab=swallow_en_n}
N 920 1770 920 1800 {lab=swallow_en_mid}
N 720 1570 720 1590 {lab=vdd}
N 920 1570 920 1590 {lab=vdd}
N 920 1860 920 1880 {lab=vss}
C {lab_pin.sym} 600 1720 0 0 {name=l110 lab=mod_out}
C {lab_pin.sym} 1100 1680 0 1 {name=l111 lab=swallow_en_n}
C {lab_wire.sym} 920 1785 0 1 {name=l112 lab=swallow_en_mid}
C {lab_pin.sym} 720 1570 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 920 1570 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 920 1880 0 1 {name=l115 lab=vss}
C {pfet.sym} 700 1620 0 0 {name=N41 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 720 1620 0 1 {name=l116 lab=vdd}
T {1 fin: light load on mod_out} 740 1595 0 0 0.2 0.2 {}
C {pfet.sym} 900 1620 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 880 1620 0 0 {name=l117 lab=p}
C {lab_pin.sym} 920 1620 0 1 {name=l118 lab=vdd}
T {1 fin: static program input} 940 1595 0 0 0.2 0.2 {}
C {nfet.sym} 900 1740 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 920 1740 0 1 {name=l119 lab=vss}
T {2 fins: two in series} 940 1715 0 0 0.2 0.2 {}
C {nfet.sym} 900 1830 0 0 {name=N43 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 880 1830 0 0 {name=l120 lab=p}
C {lab_pin.sym} 920 1830 0 1 {name=l121 lab=vss}
T {2 fins: two in series} 940 1805 0 0 0.2 0.2 {}
N 1320 1700 1380 1700 {lab=toggle}
N 1380 1640 1380 1760 {lab=toggle}
N 1420 1670 1420 1730 {lab=toggle_n}
N 1420 1700 1720 1700 {lab=toggle_n}
N 1420 1590 1420 1610 {lab=vdd}
N 1420 1790 1420 1810 {lab=vss}
C {lab_pin.sym} 1320 1700 0 0 {name=l122 lab=toggle}
C {lab_wire.sym} 1600 1700 0 0 {name=l123 lab=toggle_n}
C {lab_pin.sym} 1420 1590 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 1420 1810 0 1 {name=l125 lab=vss}
C {pfet.sym} 1400 1640 0 0 {name=N36 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1640 0 1 {name=l126 lab=vdd}
T {2 fins: complement for the swallow latch} 1440 1615 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1760 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 1760 0 1 {name=l127 lab=vss}
T {2 fins: matches the pull-up} 1440 1735 0 0 0.2 0.2 {}
N 1720 1640 1720 1760 {lab=toggle_n}
N 1760 1670 1760 1730 {lab=fout}
N 1760 1700 2000 1700 {lab=fout}
N 1760 1590 1760 1610 {lab=vdd}
N 1760 1790 1760 1810 {lab=vss}
C {lab_pin.sym} 1760 1590 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 1760 1810 0 1 {name=l129 lab=vss}
C {pfet.sym} 1740 1640 0 0 {name=N38 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1760 1640 0 1 {name=l130 lab=vdd}
T {3 fins: clocks the twelve gates of the next cell} 1780 1615 0 0 0.2 0.2 {}
C {nfet.sym} 1740 1760 0 0 {name=N39 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1760 1760 0 1 {name=l131 lab=vss}
T {3 fins: symmetric edges into the next cell} 1780 1735 0 0 0.2 0.2 {}
