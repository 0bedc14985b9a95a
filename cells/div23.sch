v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
div23.sch    TSPC 2/3 divider cell with end-of-cycle logic
------------------------------------------------------------------------------} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=fin}
C {opin.sym} -400 -210 0 0 {name=p4 lab=fout}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=mod_in}
C {opin.sym} -400 -150 0 0 {name=p6 lab=mod_out}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=p}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=toggle}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=toggle_up1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 60 -50 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=toggle_up1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=swallow}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=toggle_up2}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 460 -50 0 0 0.2 0.2 {}
C {pfet.sym} 800 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=toggle_up2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=fin}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=toggle_latch}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {2 fins: latch pull-up within the low clock phase} 860 -50 0 0 0.2 0.2 {}
C {nfet.sym} 1200 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=toggle_latch}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=toggle}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {1 fin: pull-down is not timed by the clock} 1260 -50 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=toggle_latch}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=swallow}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {1 fin: pull-down is not timed by the clock} 1660 -50 0 0 0.2 0.2 {}
C {pfet.sym} 2000 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=fin}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=toggle_pre}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vdd}
T {2 fins: precharge in the low clock phase} 2060 -50 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=toggle_pre}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=toggle_latch}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=toggle_foot}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=vss}
T {2 fins: evaluate before the output stage races} 60 150 0 0 0.2 0.2 {}
C {nfet.sym} 400 200 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 170 0 1 {name=l29 lab=toggle_foot}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=fin}
C {lab_pin.sym} 420 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l32 lab=vss}
T {2 fins: shares the evaluate current} 460 150 0 0 0.2 0.2 {}
C {pfet.sym} 800 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=toggle_pre}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=toggle}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=vdd}
T {2 fins: drives the buffer and next-cell gates} 860 150 0 0 0.2 0.2 {}
C {nfet.sym} 1200 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 170 0 1 {name=l37 lab=toggle}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=fin}
C {lab_pin.sym} 1220 230 0 1 {name=l39 lab=toggle_hold}
C {lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {2 fins: output pull-down in series} 1260 150 0 0 0.2 0.2 {}
C {nfet.sym} 1600 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 170 0 1 {name=l41 lab=toggle_hold}
C {lab_pin.sym} 1580 200 0 0 {name=l42 lab=toggle_pre}
C {lab_pin.sym} 1620 230 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=l44 lab=vss}
T {2 fins: output pull-down in series} 1660 150 0 0 0.2 0.2 {}
C {pfet.sym} 2000 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l46 lab=swallow_en_n}
C {lab_pin.sym} 2020 230 0 1 {name=l47 lab=swallow_up1}
C {lab_pin.sym} 2020 200 0 1 {name=l48 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 2060 150 0 0 0.2 0.2 {}
C {pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=swallow_up1}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=toggle_n}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=swallow_up2}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 60 350 0 0 0.2 0.2 {}
C {pfet.sym} 400 400 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 370 0 1 {name=l53 lab=swallow_up2}
C {lab_pin.sym} 380 400 0 0 {name=l54 lab=fin}
C {lab_pin.sym} 420 430 0 1 {name=l55 lab=swallow_latch}
C {lab_pin.sym} 420 400 0 1 {name=l56 lab=vdd}
T {2 fins: latch pull-up within the low clock phase} 460 350 0 0 0.2 0.2 {}
C {nfet.sym} 800 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 370 0 1 {name=l57 lab=swallow_latch}
C {lab_pin.sym} 780 400 0 0 {name=l58 lab=swallow_en_n}
C {lab_pin.sym} 820 430 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l60 lab=vss}
T {1 fin: pull-down is not timed by the clock} 860 350 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=N16 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 1 {name=l61 lab=swallow_latch}
C {lab_pin.sym} 1180 400 0 0 {name=l62 lab=toggle_n}
C {lab_pin.sym} 1220 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l64 lab=vss}
T {1 fin: pull-down is not timed by the clock} 1260 350 0 0 0.2 0.2 {}
C {pfet.sym} 1600 400 0 0 {name=N17 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l66 lab=fin}
C {lab_pin.sym} 1620 430 0 1 {name=l67 lab=swallow_pre}
C {lab_pin.sym} 1620 400 0 1 {name=l68 lab=vdd}
T {2 fins: precharge in the low clock phase} 1660 350 0 0 0.2 0.2 {}
C {nfet.sym} 2000 400 0 0 {name=N18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 370 0 1 {name=l69 lab=swallow_pre}
C {lab_pin.sym} 1980 400 0 0 {name=l70 lab=swallow_latch}
C {lab_pin.sym} 2020 430 0 1 {name=l71 lab=swallow_foot}
C {lab_pin.sym} 2020 400 0 1 {name=l72 lab=vss}
T {2 fins: evaluate before the output stage races} 2060 350 0 0 0.2 0.2 {}
C {nfet.sym} 0 600 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=swallow_foot}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=fin}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=vss}
T {2 fins: shares the evaluate current} 60 550 0 0 0.2 0.2 {}
C {pfet.sym} 400 600 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l78 lab=swallow_pre}
C {lab_pin.sym} 420 630 0 1 {name=l79 lab=swallow}
C {lab_pin.sym} 420 600 0 1 {name=l80 lab=vdd}
T {2 fins: drives the buffer and next-cell gates} 460 550 0 0 0.2 0.2 {}
C {nfet.sym} 800 600 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 570 0 1 {name=l81 lab=swallow}
C {lab_pin.sym} 780 600 0 0 {name=l82 lab=fin}
C {lab_pin.sym} 820 630 0 1 {name=l83 lab=swallow_hold}
C {lab_pin.sym} 820 600 0 1 {name=l84 lab=vss}
T {2 fins: output pull-down in series} 860 550 0 0 0.2 0.2 {}
C {nfet.sym} 1200 600 0 0 {name=N22 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 570 0 1 {name=l85 lab=swallow_hold}
C {lab_pin.sym} 1180 600 0 0 {name=l86 lab=swallow_pre}
C {lab_pin.sym} 1220 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l88 lab=vss}
T {2 fins: output pull-down in series} 1260 550 0 0 0.2 0.2 {}
C {pfet.sym} 1600 600 0 0 {name=N23 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l90 lab=mod_in_n}
C {lab_pin.sym} 1620 630 0 1 {name=l91 lab=mod_up1}
C {lab_pin.sym} 1620 600 0 1 {name=l92 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 1660 550 0 0 0.2 0.2 {}
C {pfet.sym} 2000 600 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 570 0 1 {name=l93 lab=mod_up1}
C {lab_pin.sym} 1980 600 0 0 {name=l94 lab=toggle}
C {lab_pin.sym} 2020 630 0 1 {name=l95 lab=mod_up2}
C {lab_pin.sym} 2020 600 0 1 {name=l96 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 2060 550 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=mod_up2}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=swallow}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=mod_up3}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=vdd}
T {2 fins: series pull-up settles in half a 12 GHz cycle} 60 750 0 0 0.2 0.2 {}
C {pfet.sym} 400 800 0 0 {name=N26 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 1 {name=l101 lab=mod_up3}
C {lab_pin.sym} 380 800 0 0 {name=l102 lab=fin}
C {lab_pin.sym} 420 830 0 1 {name=l103 lab=mod_latch}
C {lab_pin.sym} 420 800 0 1 {name=l104 lab=vdd}
T {2 fins: latch pull-up within the low clock phase} 460 750 0 0 0.2 0.2 {}
C {nfet.sym} 800 800 0 0 {name=N27 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 770 0 1 {name=l105 lab=mod_latch}
C {lab_pin.sym} 780 800 0 0 {name=l106 lab=mod_in_n}
C {lab_pin.sym} 820 830 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=l108 lab=vss}
T {1 fin: pull-down is not timed by the clock} 860 750 0 0 0.2 0.2 {}
C {nfet.sym} 1200 800 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 770 0 1 {name=l109 lab=mod_latch}
C {lab_pin.sym} 1180 800 0 0 {name=l110 lab=toggle}
C {lab_pin.sym} 1220 830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l112 lab=vss}
T {1 fin: pull-down is not timed by the clock} 1260 750 0 0 0.2 0.2 {}
C {nfet.sym} 1600 800 0 0 {name=N29 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 770 0 1 {name=l113 lab=mod_latch}
C {lab_pin.sym} 1580 800 0 0 {name=l114 lab=swallow}
C {lab_pin.sym} 1620 830 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l116 lab=vss}
T {1 fin: pull-down is not timed by the clock} 1660 750 0 0 0.2 0.2 {}
C {pfet.sym} 2000 800 0 0 {name=N30 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 770 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l118 lab=fin}
C {lab_pin.sym} 2020 830 0 1 {name=l119 lab=mod_pre}
C {lab_pin.sym} 2020 800 0 1 {name=l120 lab=vdd}
T {2 fins: precharge in the low clock phase} 2060 750 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=N31 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l121 lab=mod_pre}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=mod_latch}
C {lab_pin.sym} 20 1030 0 1 {name=l123 lab=mod_foot}
C {lab_pin.sym} 20 1000 0 1 {name=l124 lab=vss}
T {2 fins: evaluate before the output stage races} 60 950 0 0 0.2 0.2 {}
C {nfet.sym} 400 1000 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 970 0 1 {name=l125 lab=mod_foot}
C {lab_pin.sym} 380 1000 0 0 {name=l126 lab=fin}
C {lab_pin.sym} 420 1030 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l128 lab=vss}
T {2 fins: shares the evaluate current} 460 950 0 0 0.2 0.2 {}
C {pfet.sym} 800 1000 0 0 {name=N33 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 970 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l130 lab=mod_pre}
C {lab_pin.sym} 820 1030 0 1 {name=l131 lab=mod_out}
C {lab_pin.sym} 820 1000 0 1 {name=l132 lab=vdd}
T {2 fins: drives the buffer and next-cell gates} 860 950 0 0 0.2 0.2 {}
C {nfet.sym} 1200 1000 0 0 {name=N34 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 970 0 1 {name=l133 lab=mod_out}
C {lab_pin.sym} 1180 1000 0 0 {name=l134 lab=fin}
C {lab_pin.sym} 1220 1030 0 1 {name=l135 lab=mod_hold}
C {lab_pin.sym} 1220 1000 0 1 {name=l136 lab=vss}
T {2 fins: output pull-down in series} 1260 950 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1000 0 0 {name=N35 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 970 0 1 {name=l137 lab=mod_hold}
C {lab_pin.sym} 1580 1000 0 0 {name=l138 lab=mod_pre}
C {lab_pin.sym} 1620 1030 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l140 lab=vss}
T {2 fins: output pull-down in series} 1660 950 0 0 0.2 0.2 {}
C {pfet.sym} 2000 1000 0 0 {name=N36 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 970 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l142 lab=toggle}
C {lab_pin.sym} 2020 1030 0 1 {name=l143 lab=toggle_n}
C {lab_pin.sym} 2020 1000 0 1 {name=l144 lab=vdd}
T {2 fins: complement for the swallow latch} 2060 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l145 lab=toggle_n}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=toggle}
C {lab_pin.sym} 20 1230 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l148 lab=vss}
T {2 fins: matches the pull-up} 60 1150 0 0 0.2 0.2 {}
C {pfet.sym} 400 1200 0 0 {name=N38 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 420 1170 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l150 lab=toggle_n}
C {lab_pin.sym} 420 1230 0 1 {name=l151 lab=fout}
C {lab_pin.sym} 420 1200 0 1 {name=l152 lab=vdd}
T {3 fins: clocks the twelve gates of the next cell} 460 1150 0 0 0.2 0.2 {}
C {nfet.sym} 800 1200 0 0 {name=N39 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 820 1170 0 1 {name=l153 lab=fout}
C {lab_pin.sym} 780 1200 0 0 {name=l154 lab=toggle_n}
C {lab_pin.sym} 820 1230 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l156 lab=vss}
T {3 fins: symmetric edges into the next cell} 860 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1200 1200 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 1170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l158 lab=p}
C {lab_pin.sym} 1220 1230 0 1 {name=l159 lab=swallow_en_n}
C {lab_pin.sym} 1220 1200 0 1 {name=l160 lab=vdd}
T {1 fin: static program input} 1260 1150 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1200 0 0 {name=N41 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1170 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1580 1200 0 0 {name=l162 lab=mod_out}
C {lab_pin.sym} 1620 1230 0 1 {name=l163 lab=swallow_en_n}
C {lab_pin.sym} 1620 1200 0 1 {name=l164 lab=vdd}
T {1 fin: light load on mod_out} 1660 1150 0 0 0.2 0.2 {}
C {nfet.sym} 2000 1200 0 0 {name=N42 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 1170 0 1 {name=l165 lab=swallow_en_n}
C {lab_pin.sym} 1980 1200 0 0 {name=l166 lab=mod_out}
C {lab_pin.sym} 2020 1230 0 1 {name=l167 lab=swallow_en_mid}
C {lab_pin.sym} 2020 1200 0 1 {name=l168 lab=vss}
T {2 fins: two in series} 2060 1150 0 0 0.2 0.2 {}
C {nfet.sym} 0 1400 0 0 {name=N43 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1370 0 1 {name=l169 lab=swallow_en_mid}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=p}
C {lab_pin.sym} 20 1430 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 20 1400 0 1 {name=l172 lab=vss}
T {2 fins: two in series} 60 1350 0 0 0.2 0.2 {}
C {pfet.sym} 400 1400 0 0 {name=N44 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 420 1370 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l174 lab=mod_in}
C {lab_pin.sym} 420 1430 0 1 {name=l175 lab=mod_in_n}
C {lab_pin.sym} 420 1400 0 1 {name=l176 lab=vdd}
T {1 fin: mod_in is early by two input cycles} 460 1350 0 0 0.2 0.2 {}
C {nfet.sym} 800 1400 0 0 {name=N45 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 1370 0 1 {name=l177 lab=mod_in_n}
C {lab_pin.sym} 780 1400 0 0 {name=l178 lab=mod_in}
C {lab_pin.sym} 820 1430 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 820 1400 0 1 {name=l180 lab=vss}
T {1 fin: light load on the next cell} 860 1350 0 0 0.2 0.2 {}
