v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
div23.sch    TSPC 2/3 divider cell with end-of-cycle logic
------------------------------------------------------------------------------} -400 -390 0 0 0.4 0.4 {}
C {iopin.sym} -400 -210 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -150 0 0 {name=p3 lab=fin}
C {opin.sym} -400 -120 0 0 {name=p4 lab=fout}
C {ipin.sym} -400 -90 0 0 {name=p5 lab=mod_in}
C {opin.sym} -400 -60 0 0 {name=p6 lab=mod_out}
C {ipin.sym} -400 -30 0 0 {name=p7 lab=p}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=toggle}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=toggle_up1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 180 -10 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=toggle_up1}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=swallow}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=toggle_up2}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 980 -10 0 0 0.2 0.2 {}
C {pfet.sym} 1600 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=toggle_up2}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=fin}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=toggle_latch}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=vdd}
T {2 fins: latch pull-up within the low clock phase} 1780 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2400 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 lab=toggle_latch}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=toggle}
C {lab_pin.sym} 2420 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l16 lab=vss}
T {1 fin: pull-down is not timed by the clock} 2580 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=toggle_latch}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=swallow}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vss}
T {1 fin: pull-down is not timed by the clock} 180 150 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 130 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 780 160 0 0 {name=l22 lab=fin}
C {lab_pin.sym} 820 190 0 1 {name=l23 lab=toggle_pre}
C {lab_pin.sym} 820 160 0 1 {name=l24 lab=vdd}
T {2 fins: precharge in the low clock phase} 980 150 0 0 0.2 0.2 {}
C {nfet.sym} 1600 160 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 130 0 1 {name=l25 lab=toggle_pre}
C {lab_pin.sym} 1580 160 0 0 {name=l26 lab=toggle_latch}
C {lab_pin.sym} 1620 190 0 1 {name=l27 lab=toggle_foot}
C {lab_pin.sym} 1620 160 0 1 {name=l28 lab=vss}
T {2 fins: evaluate before the output stage races} 1780 150 0 0 0.2 0.2 {}
C {nfet.sym} 2400 160 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 130 0 1 {name=l29 lab=toggle_foot}
C {lab_pin.sym} 2380 160 0 0 {name=l30 lab=fin}
C {lab_pin.sym} 2420 190 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2420 160 0 1 {name=l32 lab=vss}
T {2 fins: shares the evaluate current} 2580 150 0 0 0.2 0.2 {}
C {pfet.sym} 0 320 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=toggle_pre}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=toggle}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vdd}
T {2 fins: drives the buffer and next-cell gates} 180 310 0 0 0.2 0.2 {}
C {nfet.sym} 800 320 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 290 0 1 {name=l37 lab=toggle}
C {lab_pin.sym} 780 320 0 0 {name=l38 lab=fin}
C {lab_pin.sym} 820 350 0 1 {name=l39 lab=toggle_hold}
C {lab_pin.sym} 820 320 0 1 {name=l40 lab=vss}
T {2 fins: output pull-down in series} 980 310 0 0 0.2 0.2 {}
C {nfet.sym} 1600 320 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 290 0 1 {name=l41 lab=toggle_hold}
C {lab_pin.sym} 1580 320 0 0 {name=l42 lab=toggle_pre}
C {lab_pin.sym} 1620 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 320 0 1 {name=l44 lab=vss}
T {2 fins: output pull-down in series} 1780 310 0 0 0.2 0.2 {}
C {pfet.sym} 2400 320 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 290 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2380 320 0 0 {name=l46 lab=swallow_en_n}
C {lab_pin.sym} 2420 350 0 1 {name=l47 lab=swallow_up1}
C {lab_pin.sym} 2420 320 0 1 {name=l48 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 2580 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 450 0 1 {name=l49 lab=swallow_up1}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=toggle_n}
C {lab_pin.sym} 20 510 0 1 {name=l51 lab=swallow_up2}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 180 470 0 0 0.2 0.2 {}
C {pfet.sym} 800 480 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 450 0 1 {name=l53 lab=swallow_up2}
C {lab_pin.sym} 780 480 0 0 {name=l54 lab=fin}
C {lab_pin.sym} 820 510 0 1 {name=l55 lab=swallow_latch}
C {lab_pin.sym} 820 480 0 1 {name=l56 lab=vdd}
T {2 fins: latch pull-up within the low clock phase} 980 470 0 0 0.2 0.2 {}
C {nfet.sym} 1600 480 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 450 0 1 {name=l57 lab=swallow_latch}
C {lab_pin.sym} 1580 480 0 0 {name=l58 lab=swallow_en_n}
C {lab_pin.sym} 1620 510 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1620 480 0 1 {name=l60 lab=vss}
T {1 fin: pull-down is not timed by the clock} 1780 470 0 0 0.2 0.2 {}
C {nfet.sym} 2400 480 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 450 0 1 {name=l61 lab=swallow_latch}
C {lab_pin.sym} 2380 480 0 0 {name=l62 lab=toggle_n}
C {lab_pin.sym} 2420 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2420 480 0 1 {name=l64 lab=vss}
T {1 fin: pull-down is not timed by the clock} 2580 470 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=fin}
C {lab_pin.sym} 20 670 0 1 {name=l67 lab=swallow_pre}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vdd}
T {2 fins: precharge in the low clock phase} 180 630 0 0 0.2 0.2 {}
C {nfet.sym} 800 640 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 610 0 1 {name=l69 lab=swallow_pre}
C {lab_pin.sym} 780 640 0 0 {name=l70 lab=swallow_latch}
C {lab_pin.sym} 820 670 0 1 {name=l71 lab=swallow_foot}
C {lab_pin.sym} 820 640 0 1 {name=l72 lab=vss}
T {2 fins: evaluate before the output stage races} 980 630 0 0 0.2 0.2 {}
C {nfet.sym} 1600 640 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 610 0 1 {name=l73 lab=swallow_foot}
C {lab_pin.sym} 1580 640 0 0 {name=l74 lab=fin}
C {lab_pin.sym} 1620 670 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1620 640 0 1 {name=l76 lab=vss}
T {2 fins: shares the evaluate current} 1780 630 0 0 0.2 0.2 {}
C {pfet.sym} 2400 640 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 610 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2380 640 0 0 {name=l78 lab=swallow_pre}
C {lab_pin.sym} 2420 670 0 1 {name=l79 lab=swallow}
C {lab_pin.sym} 2420 640 0 1 {name=l80 lab=vdd}
T {2 fins: drives the buffer and next-cell gates} 2580 630 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=swallow}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=fin}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=swallow_hold}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vss}
T {2 fins: output pull-down in series} 180 790 0 0 0.2 0.2 {}
C {nfet.sym} 800 800 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 770 0 1 {name=l85 lab=swallow_hold}
C {lab_pin.sym} 780 800 0 0 {name=l86 lab=swallow_pre}
C {lab_pin.sym} 820 830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l88 lab=vss}
T {2 fins: output pull-down in series} 980 790 0 0 0.2 0.2 {}
C {pfet.sym} 1600 800 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 770 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l90 lab=mod_in_n}
C {lab_pin.sym} 1620 830 0 1 {name=l91 lab=mod_up1}
C {lab_pin.sym} 1620 800 0 1 {name=l92 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 1780 790 0 0 0.2 0.2 {}
C {pfet.sym} 2400 800 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 770 0 1 {name=l93 lab=mod_up1}
C {lab_pin.sym} 2380 800 0 0 {name=l94 lab=toggle}
C {lab_pin.sym} 2420 830 0 1 {name=l95 lab=mod_up2}
C {lab_pin.sym} 2420 800 0 1 {name=l96 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 2580 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 960 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=mod_up2}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=swallow}
C {lab_pin.sym} 20 990 0 1 {name=l99 lab=mod_up3}
C {lab_pin.sym} 20 960 0 1 {name=l100 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 180 950 0 0 0.2 0.2 {}
C {pfet.sym} 800 960 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 930 0 1 {name=l101 lab=mod_up3}
C {lab_pin.sym} 780 960 0 0 {name=l102 lab=fin}
C {lab_pin.sym} 820 990 0 1 {name=l103 lab=mod_latch}
C {lab_pin.sym} 820 960 0 1 {name=l104 lab=vdd}
T {2 fins: latch pull-up within the low clock phase} 980 950 0 0 0.2 0.2 {}
C {nfet.sym} 1600 960 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 930 0 1 {name=l105 lab=mod_latch}
C {lab_pin.sym} 1580 960 0 0 {name=l106 lab=mod_in_n}
C {lab_pin.sym} 1620 990 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 960 0 1 {name=l108 lab=vss}
T {1 fin: pull-down is not timed by the clock} 1780 950 0 0 0.2 0.2 {}
C {nfet.sym} 2400 960 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 930 0 1 {name=l109 lab=mod_latch}
C {lab_pin.sym} 2380 960 0 0 {name=l110 lab=toggle}
C {lab_pin.sym} 2420 990 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2420 960 0 1 {name=l112 lab=vss}
T {1 fin: pull-down is not timed by the clock} 2580 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1120 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1090 0 1 {name=l113 lab=mod_latch}
C {lab_pin.sym} -20 1120 0 0 {name=l114 lab=swallow}
C {lab_pin.sym} 20 1150 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l116 lab=vss}
T {1 fin: pull-down is not timed by the clock} 180 1110 0 0 0.2 0.2 {}
C {pfet.sym} 800 1120 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1090 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 780 1120 0 0 {name=l118 lab=fin}
C {lab_pin.sym} 820 1150 0 1 {name=l119 lab=mod_pre}
C {lab_pin.sym} 820 1120 0 1 {name=l120 lab=vdd}
T {2 fins: precharge in the low clock phase} 980 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1120 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1090 0 1 {name=l121 lab=mod_pre}
C {lab_pin.sym} 1580 1120 0 0 {name=l122 lab=mod_latch}
C {lab_pin.sym} 1620 1150 0 1 {name=l123 lab=mod_foot}
C {lab_pin.sym} 1620 1120 0 1 {name=l124 lab=vss}
T {2 fins: evaluate before the output stage races} 1780 1110 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1120 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 1090 0 1 {name=l125 lab=mod_foot}
C {lab_pin.sym} 2380 1120 0 0 {name=l126 lab=fin}
C {lab_pin.sym} 2420 1150 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2420 1120 0 1 {name=l128 lab=vss}
T {2 fins: shares the evaluate current} 2580 1110 0 0 0.2 0.2 {}
C {pfet.sym} 0 1280 0 0 {name=N33 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1250 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l130 lab=mod_pre}
C {lab_pin.sym} 20 1310 0 1 {name=l131 lab=mod_out}
C {lab_pin.sym} 20 1280 0 1 {name=l132 lab=vdd}
T {2 fins: drives the buffer and next-cell gates} 180 1270 0 0 0.2 0.2 {}
C {nfet.sym} 800 1280 0 0 {name=N34 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1250 0 1 {name=l133 lab=mod_out}
C {lab_pin.sym} 780 1280 0 0 {name=l134 lab=fin}
C {lab_pin.sym} 820 1310 0 1 {name=l135 lab=mod_hold}
C {lab_pin.sym} 820 1280 0 1 {name=l136 lab=vss}
T {2 fins: output pull-down in series} 980 1270 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1280 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1250 0 1 {name=l137 lab=mod_hold}
C {lab_pin.sym} 1580 1280 0 0 {name=l138 lab=mod_pre}
C {lab_pin.sym} 1620 1310 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1620 1280 0 1 {name=l140 lab=vss}
T {2 fins: output pull-down in series} 1780 1270 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1280 0 0 {name=N36 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 1250 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 2380 1280 0 0 {name=l142 lab=toggle}
C {lab_pin.sym} 2420 1310 0 1 {name=l143 lab=toggle_n}
C {lab_pin.sym} 2420 1280 0 1 {name=l144 lab=vdd}
T {2 fins: complement for the swallow latch} 2580 1270 0 0 0.2 0.2 {}
C {nfet.sym} 0 1440 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1410 0 1 {name=l145 lab=toggle_n}
C {lab_pin.sym} -20 1440 0 0 {name=l146 lab=toggle}
C {lab_pin.sym} 20 1470 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l148 lab=vss}
T {2 fins: matches the pull-up} 180 1430 0 0 0.2 0.2 {}
C {pfet.sym} 800 1440 0 0 {name=N38 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1410 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 780 1440 0 0 {name=l150 lab=toggle_n}
C {lab_pin.sym} 820 1470 0 1 {name=l151 lab=fout}
C {lab_pin.sym} 820 1440 0 1 {name=l152 lab=vdd}
T {3 fins: clocks the twelve gates of the next cell} 980 1430 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1440 0 0 {name=N39 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1620 1410 0 1 {name=l153 lab=fout}
C {lab_pin.sym} 1580 1440 0 0 {name=l154 lab=toggle_n}
C {lab_pin.sym} 1620 1470 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1620 1440 0 1 {name=l156 lab=vss}
T {3 fins: symmetric edges into the next cell} 1780 1430 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1440 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 1410 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 2380 1440 0 0 {name=l158 lab=p}
C {lab_pin.sym} 2420 1470 0 1 {name=l159 lab=swallow_en_n}
C {lab_pin.sym} 2420 1440 0 1 {name=l160 lab=vdd}
T {1 fin: static program input} 2580 1430 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=N41 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l162 lab=mod_out}
C {lab_pin.sym} 20 1630 0 1 {name=l163 lab=swallow_en_n}
C {lab_pin.sym} 20 1600 0 1 {name=l164 lab=vdd}
T {1 fin: light load on mod_out} 180 1590 0 0 0.2 0.2 {}
C {nfet.sym} 800 1600 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 1570 0 1 {name=l165 lab=swallow_en_n}
C {lab_pin.sym} 780 1600 0 0 {name=l166 lab=mod_out}
C {lab_pin.sym} 820 1630 0 1 {name=l167 lab=swallow_en_mid}
C {lab_pin.sym} 820 1600 0 1 {name=l168 lab=vss}
T {2 fins: two in series} 980 1590 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1600 0 0 {name=N43 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1570 0 1 {name=l169 lab=swallow_en_mid}
C {lab_pin.sym} 1580 1600 0 0 {name=l170 lab=p}
C {lab_pin.sym} 1620 1630 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1620 1600 0 1 {name=l172 lab=vss}
T {2 fins: two in series} 1780 1590 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1600 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 1570 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2380 1600 0 0 {name=l174 lab=mod_in}
C {lab_pin.sym} 2420 1630 0 1 {name=l175 lab=mod_in_n}
C {lab_pin.sym} 2420 1600 0 1 {name=l176 lab=vdd}
T {1 fin: mod_in is early by two input cycles} 2580 1590 0 0 0.2 0.2 {}
C {nfet.sym} 0 1760 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1730 0 1 {name=l177 lab=mod_in_n}
C {lab_pin.sym} -20 1760 0 0 {name=l178 lab=mod_in}
C {lab_pin.sym} 20 1790 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l180 lab=vss}
T {1 fin: light load on the next cell} 180 1750 0 0 0.2 0.2 {}
