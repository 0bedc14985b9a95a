v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
cp.sch    four-leg cascoded charge pump
------------------------------------------------------------------------------} -400 -510 0 0 0.4 0.4 {}
C {iopin.sym} -400 -330 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -270 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 -210 0 0 {name=p5 lab=up}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=up_b}
C {ipin.sym} -400 -150 0 0 {name=p7 lab=dn}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=dn_b}
C {ipin.sym} -400 -90 0 0 {name=p9 lab=cp_hi}
C {ipin.sym} -400 -60 0 0 {name=p10 lab=pump_en}
C {opin.sym} -400 -30 0 0 {name=p11 lab=out}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=bn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {short of a unit: runs at higher Vsd than the bias} 180 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=bn}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=casn}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=rep_n}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vss}
T {replica of the cascode switch} 980 -10 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 -30 0 1 {name=l9 lab=rep_n}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 1620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l12 lab=vss}
T {replica of the leg source} 1780 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2420 -30 0 1 {name=l13 lab=casn}
C {lab_pin.sym} 2380 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 2420 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l16 lab=vdd}
T {unit: 20 uA from vbp} 2580 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N5 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 20 130 0 1 {name=l17 lab=casn}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=casn}
C {lab_pin.sym} 20 190 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l20 lab=vss}
T {sets 70 mV under the cascodes} 180 150 0 0 0.2 0.2 {}
C {nfet.sym} 800 160 0 0 {name=N6 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 820 130 0 1 {name=l21 lab=bp}
C {lab_pin.sym} 780 160 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 820 190 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 820 160 0 1 {name=l24 lab=vss}
T {short of a unit: runs at higher Vds than the bias} 980 150 0 0 0.2 0.2 {}
C {pfet.sym} 1600 160 0 0 {name=N7 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 1620 130 0 1 {name=l25 lab=bp}
C {lab_pin.sym} 1580 160 0 0 {name=l26 lab=casp}
C {lab_pin.sym} 1620 190 0 1 {name=l27 lab=rep_p}
C {lab_pin.sym} 1620 160 0 1 {name=l28 lab=vdd}
T {replica of the switch} 1780 150 0 0 0.2 0.2 {}
C {pfet.sym} 2400 160 0 0 {name=N8 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2420 130 0 1 {name=l29 lab=rep_p}
C {lab_pin.sym} 2380 160 0 0 {name=l30 lab=bp}
C {lab_pin.sym} 2420 190 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 2420 160 0 1 {name=l32 lab=vdd}
T {replica of the leg source} 2580 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=N9 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 290 0 1 {name=l33 lab=casp}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 20 350 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l36 lab=vss}
T {unit: 20 uA from vbn} 180 310 0 0 0.2 0.2 {}
C {pfet.sym} 800 320 0 0 {name=N10 model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} 820 290 0 1 {name=l37 lab=casp}
C {lab_pin.sym} 780 320 0 0 {name=l38 lab=casp}
C {lab_pin.sym} 820 350 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 820 320 0 1 {name=l40 lab=vdd}
T {sets 70 mV over the cascodes} 980 310 0 0 0.2 0.2 {}
C {nfet.sym} 1600 320 0 0 {name=N11 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 290 0 1 {name=l41 lab=xn1}
C {lab_pin.sym} 1580 320 0 0 {name=l42 lab=bn}
C {lab_pin.sym} 1620 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1620 320 0 1 {name=l44 lab=vss}
T {leg 1 sink, 20 uA} 1780 310 0 0 0.2 0.2 {}
C {nfet.sym} 2400 320 0 0 {name=N12 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2420 290 0 1 {name=l45 lab=out}
C {lab_pin.sym} 2380 320 0 0 {name=l46 lab=dn_on1}
C {lab_pin.sym} 2420 350 0 1 {name=l47 lab=xn1}
C {lab_pin.sym} 2420 320 0 1 {name=l48 lab=vss}
T {24 fins: weak inversion, low Vdsat} 2580 310 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=N13 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 450 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l50 lab=dn_off1}
C {lab_pin.sym} 20 510 0 1 {name=l51 lab=xn1}
C {lab_pin.sym} 20 480 0 1 {name=l52 lab=vss}
T {dummy, dumps to vdd} 180 470 0 0 0.2 0.2 {}
C {pfet.sym} 800 480 0 0 {name=N14 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 820 450 0 1 {name=l53 lab=xp1}
C {lab_pin.sym} 780 480 0 0 {name=l54 lab=bp}
C {lab_pin.sym} 820 510 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 820 480 0 1 {name=l56 lab=vdd}
T {leg 1 source, 20 uA} 980 470 0 0 0.2 0.2 {}
C {pfet.sym} 1600 480 0 0 {name=N15 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 1620 450 0 1 {name=l57 lab=out}
C {lab_pin.sym} 1580 480 0 0 {name=l58 lab=up_on1}
C {lab_pin.sym} 1620 510 0 1 {name=l59 lab=xp1}
C {lab_pin.sym} 1620 480 0 1 {name=l60 lab=vdd}
T {30 fins: weak inversion, low Vdsat} 1780 470 0 0 0.2 0.2 {}
C {pfet.sym} 2400 480 0 0 {name=N16 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 2420 450 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2380 480 0 0 {name=l62 lab=up_off1}
C {lab_pin.sym} 2420 510 0 1 {name=l63 lab=xp1}
C {lab_pin.sym} 2420 480 0 1 {name=l64 lab=vdd}
T {dummy, dumps to vss} 2580 470 0 0 0.2 0.2 {}
C {nfet.sym} 0 640 0 0 {name=N17 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 610 0 1 {name=l65 lab=xn2}
C {lab_pin.sym} -20 640 0 0 {name=l66 lab=bn}
C {lab_pin.sym} 20 670 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 640 0 1 {name=l68 lab=vss}
T {leg 2 sink, 20 uA} 180 630 0 0 0.2 0.2 {}
C {nfet.sym} 800 640 0 0 {name=N18 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 820 610 0 1 {name=l69 lab=out}
C {lab_pin.sym} 780 640 0 0 {name=l70 lab=dn_on4}
C {lab_pin.sym} 820 670 0 1 {name=l71 lab=xn2}
C {lab_pin.sym} 820 640 0 1 {name=l72 lab=vss}
T {24 fins: weak inversion, low Vdsat} 980 630 0 0 0.2 0.2 {}
C {nfet.sym} 1600 640 0 0 {name=N19 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1620 610 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1580 640 0 0 {name=l74 lab=dn_off4}
C {lab_pin.sym} 1620 670 0 1 {name=l75 lab=xn2}
C {lab_pin.sym} 1620 640 0 1 {name=l76 lab=vss}
T {dummy, dumps to vdd} 1780 630 0 0 0.2 0.2 {}
C {pfet.sym} 2400 640 0 0 {name=N20 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2420 610 0 1 {name=l77 lab=xp2}
C {lab_pin.sym} 2380 640 0 0 {name=l78 lab=bp}
C {lab_pin.sym} 2420 670 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 2420 640 0 1 {name=l80 lab=vdd}
T {leg 2 source, 20 uA} 2580 630 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N21 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 20 770 0 1 {name=l81 lab=out}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=up_on4}
C {lab_pin.sym} 20 830 0 1 {name=l83 lab=xp2}
C {lab_pin.sym} 20 800 0 1 {name=l84 lab=vdd}
T {30 fins: weak inversion, low Vdsat} 180 790 0 0 0.2 0.2 {}
C {pfet.sym} 800 800 0 0 {name=N22 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 820 770 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 780 800 0 0 {name=l86 lab=up_off4}
C {lab_pin.sym} 820 830 0 1 {name=l87 lab=xp2}
C {lab_pin.sym} 820 800 0 1 {name=l88 lab=vdd}
T {dummy, dumps to vss} 980 790 0 0 0.2 0.2 {}
C {nfet.sym} 1600 800 0 0 {name=N23 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 770 0 1 {name=l89 lab=xn3}
C {lab_pin.sym} 1580 800 0 0 {name=l90 lab=bn}
C {lab_pin.sym} 1620 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l92 lab=vss}
T {leg 3 sink, 20 uA} 1780 790 0 0 0.2 0.2 {}
C {nfet.sym} 2400 800 0 0 {name=N24 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2420 770 0 1 {name=l93 lab=out}
C {lab_pin.sym} 2380 800 0 0 {name=l94 lab=dn_on4}
C {lab_pin.sym} 2420 830 0 1 {name=l95 lab=xn3}
C {lab_pin.sym} 2420 800 0 1 {name=l96 lab=vss}
T {24 fins: weak inversion, low Vdsat} 2580 790 0 0 0.2 0.2 {}
C {nfet.sym} 0 960 0 0 {name=N25 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 930 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 960 0 0 {name=l98 lab=dn_off4}
C {lab_pin.sym} 20 990 0 1 {name=l99 lab=xn3}
C {lab_pin.sym} 20 960 0 1 {name=l100 lab=vss}
T {dummy, dumps to vdd} 180 950 0 0 0.2 0.2 {}
C {pfet.sym} 800 960 0 0 {name=N26 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 820 930 0 1 {name=l101 lab=xp3}
C {lab_pin.sym} 780 960 0 0 {name=l102 lab=bp}
C {lab_pin.sym} 820 990 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 820 960 0 1 {name=l104 lab=vdd}
T {leg 3 source, 20 uA} 980 950 0 0 0.2 0.2 {}
C {pfet.sym} 1600 960 0 0 {name=N27 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 1620 930 0 1 {name=l105 lab=out}
C {lab_pin.sym} 1580 960 0 0 {name=l106 lab=up_on4}
C {lab_pin.sym} 1620 990 0 1 {name=l107 lab=xp3}
C {lab_pin.sym} 1620 960 0 1 {name=l108 lab=vdd}
T {30 fins: weak inversion, low Vdsat} 1780 950 0 0 0.2 0.2 {}
C {pfet.sym} 2400 960 0 0 {name=N28 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 2420 930 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 2380 960 0 0 {name=l110 lab=up_off4}
C {lab_pin.sym} 2420 990 0 1 {name=l111 lab=xp3}
C {lab_pin.sym} 2420 960 0 1 {name=l112 lab=vdd}
T {dummy, dumps to vss} 2580 950 0 0 0.2 0.2 {}
C {nfet.sym} 0 1120 0 0 {name=N29 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 1090 0 1 {name=l113 lab=xn4}
C {lab_pin.sym} -20 1120 0 0 {name=l114 lab=bn}
C {lab_pin.sym} 20 1150 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 1120 0 1 {name=l116 lab=vss}
T {leg 4 sink, 20 uA} 180 1110 0 0 0.2 0.2 {}
C {nfet.sym} 800 1120 0 0 {name=N30 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 820 1090 0 1 {name=l117 lab=out}
C {lab_pin.sym} 780 1120 0 0 {name=l118 lab=dn_on4}
C {lab_pin.sym} 820 1150 0 1 {name=l119 lab=xn4}
C {lab_pin.sym} 820 1120 0 1 {name=l120 lab=vss}
T {24 fins: weak inversion, low Vdsat} 980 1110 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1120 0 0 {name=N31 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1620 1090 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1580 1120 0 0 {name=l122 lab=dn_off4}
C {lab_pin.sym} 1620 1150 0 1 {name=l123 lab=xn4}
C {lab_pin.sym} 1620 1120 0 1 {name=l124 lab=vss}
T {dummy, dumps to vdd} 1780 1110 0 0 0.2 0.2 {}
C {pfet.sym} 2400 1120 0 0 {name=N32 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2420 1090 0 1 {name=l125 lab=xp4}
C {lab_pin.sym} 2380 1120 0 0 {name=l126 lab=bp}
C {lab_pin.sym} 2420 1150 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2420 1120 0 1 {name=l128 lab=vdd}
T {leg 4 source, 20 uA} 2580 1110 0 0 0.2 0.2 {}
C {pfet.sym} 0 1280 0 0 {name=N33 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 20 1250 0 1 {name=l129 lab=out}
C {lab_pin.sym} -20 1280 0 0 {name=l130 lab=up_on4}
C {lab_pin.sym} 20 1310 0 1 {name=l131 lab=xp4}
C {lab_pin.sym} 20 1280 0 1 {name=l132 lab=vdd}
T {30 fins: weak inversion, low Vdsat} 180 1270 0 0 0.2 0.2 {}
C {pfet.sym} 800 1280 0 0 {name=N34 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 820 1250 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 780 1280 0 0 {name=l134 lab=up_off4}
C {lab_pin.sym} 820 1310 0 1 {name=l135 lab=xp4}
C {lab_pin.sym} 820 1280 0 1 {name=l136 lab=vdd}
T {dummy, dumps to vss} 980 1270 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1280 0 0 {name=N35 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1620 1250 0 1 {name=l137 lab=dn_on1}
C {lab_pin.sym} 1580 1280 0 0 {name=l138 lab=dn_b}
C {lab_pin.sym} 1620 1310 0 1 {name=l139 lab=sn1}
C {lab_pin.sym} 1620 1280 0 1 {name=l140 lab=vdd}
T {slvt: on before the dummy is off} 1780 1270 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1280 0 0 {name=N36 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 2420 1250 0 1 {name=l141 lab=dn_on1}
C {lab_pin.sym} 2380 1280 0 0 {name=l142 lab=dn_b}
C {lab_pin.sym} 2420 1310 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2420 1280 0 1 {name=l144 lab=vss}
T {rvt, small: slow to turn off} 2580 1270 0 0 0.2 0.2 {}
C {pfet.sym} 0 1440 0 0 {name=N37 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 20 1410 0 1 {name=l145 lab=dn_off1}
C {lab_pin.sym} -20 1440 0 0 {name=l146 lab=dn}
C {lab_pin.sym} 20 1470 0 1 {name=l147 lab=sn1}
C {lab_pin.sym} 20 1440 0 1 {name=l148 lab=vdd}
T {slvt: on before the dummy is off} 180 1430 0 0 0.2 0.2 {}
C {nfet.sym} 800 1440 0 0 {name=N38 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 1410 0 1 {name=l149 lab=dn_off1}
C {lab_pin.sym} 780 1440 0 0 {name=l150 lab=dn}
C {lab_pin.sym} 820 1470 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 820 1440 0 1 {name=l152 lab=vss}
T {rvt, small: slow to turn off} 980 1430 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1440 0 0 {name=N39 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 1410 0 1 {name=l153 lab=up_on1}
C {lab_pin.sym} 1580 1440 0 0 {name=l154 lab=up}
C {lab_pin.sym} 1620 1470 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1620 1440 0 1 {name=l156 lab=vdd}
T {rvt, small: slow to turn off} 1780 1430 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1440 0 0 {name=N40 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 2420 1410 0 1 {name=l157 lab=up_on1}
C {lab_pin.sym} 2380 1440 0 0 {name=l158 lab=up}
C {lab_pin.sym} 2420 1470 0 1 {name=l159 lab=sp1}
C {lab_pin.sym} 2420 1440 0 1 {name=l160 lab=vss}
T {slvt: on before the dummy is off} 2580 1430 0 0 0.2 0.2 {}
C {pfet.sym} 0 1600 0 0 {name=N41 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l161 lab=up_off1}
C {lab_pin.sym} -20 1600 0 0 {name=l162 lab=up_b}
C {lab_pin.sym} 20 1630 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l164 lab=vdd}
T {rvt, small: slow to turn off} 180 1590 0 0 0.2 0.2 {}
C {nfet.sym} 800 1600 0 0 {name=N42 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 820 1570 0 1 {name=l165 lab=up_off1}
C {lab_pin.sym} 780 1600 0 0 {name=l166 lab=up_b}
C {lab_pin.sym} 820 1630 0 1 {name=l167 lab=sp1}
C {lab_pin.sym} 820 1600 0 1 {name=l168 lab=vss}
T {slvt: on before the dummy is off} 980 1590 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1600 0 0 {name=N43 model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 1620 1570 0 1 {name=l169 lab=dn_on4}
C {lab_pin.sym} 1580 1600 0 0 {name=l170 lab=dn_b}
C {lab_pin.sym} 1620 1630 0 1 {name=l171 lab=sn4}
C {lab_pin.sym} 1620 1600 0 1 {name=l172 lab=vdd}
T {slvt: on before the dummy is off} 1780 1590 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1600 0 0 {name=N44 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2420 1570 0 1 {name=l173 lab=dn_on4}
C {lab_pin.sym} 2380 1600 0 0 {name=l174 lab=dn_b}
C {lab_pin.sym} 2420 1630 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2420 1600 0 1 {name=l176 lab=vss}
T {rvt, small: slow to turn off} 2580 1590 0 0 0.2 0.2 {}
C {pfet.sym} 0 1760 0 0 {name=N45 model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 20 1730 0 1 {name=l177 lab=dn_off4}
C {lab_pin.sym} -20 1760 0 0 {name=l178 lab=dn}
C {lab_pin.sym} 20 1790 0 1 {name=l179 lab=sn4}
C {lab_pin.sym} 20 1760 0 1 {name=l180 lab=vdd}
T {slvt: on before the dummy is off} 180 1750 0 0 0.2 0.2 {}
C {nfet.sym} 800 1760 0 0 {name=N46 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 820 1730 0 1 {name=l181 lab=dn_off4}
C {lab_pin.sym} 780 1760 0 0 {name=l182 lab=dn}
C {lab_pin.sym} 820 1790 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 820 1760 0 1 {name=l184 lab=vss}
T {rvt, small: slow to turn off} 980 1750 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1760 0 0 {name=N47 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1620 1730 0 1 {name=l185 lab=up_on4}
C {lab_pin.sym} 1580 1760 0 0 {name=l186 lab=up}
C {lab_pin.sym} 1620 1790 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1620 1760 0 1 {name=l188 lab=vdd}
T {rvt, small: slow to turn off} 1780 1750 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1760 0 0 {name=N48 model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} 2420 1730 0 1 {name=l189 lab=up_on4}
C {lab_pin.sym} 2380 1760 0 0 {name=l190 lab=up}
C {lab_pin.sym} 2420 1790 0 1 {name=l191 lab=sp4}
C {lab_pin.sym} 2420 1760 0 1 {name=l192 lab=vss}
T {slvt: on before the dummy is off} 2580 1750 0 0 0.2 0.2 {}
C {pfet.sym} 0 1920 0 0 {name=N49 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 1890 0 1 {name=l193 lab=up_off4}
C {lab_pin.sym} -20 1920 0 0 {name=l194 lab=up_b}
C {lab_pin.sym} 20 1950 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1920 0 1 {name=l196 lab=vdd}
T {rvt, small: slow to turn off} 180 1910 0 0 0.2 0.2 {}
C {nfet.sym} 800 1920 0 0 {name=N50 model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} 820 1890 0 1 {name=l197 lab=up_off4}
C {lab_pin.sym} 780 1920 0 0 {name=l198 lab=up_b}
C {lab_pin.sym} 820 1950 0 1 {name=l199 lab=sp4}
C {lab_pin.sym} 820 1920 0 1 {name=l200 lab=vss}
T {slvt: on before the dummy is off} 980 1910 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1920 0 0 {name=N51 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1890 0 1 {name=l201 lab=en1_b}
C {lab_pin.sym} 1580 1920 0 0 {name=l202 lab=pump_en}
C {lab_pin.sym} 1620 1950 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1620 1920 0 1 {name=l204 lab=vdd}
T {static} 1780 1910 0 0 0.2 0.2 {}
C {nfet.sym} 2400 1920 0 0 {name=N52 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 1890 0 1 {name=l205 lab=en1_b}
C {lab_pin.sym} 2380 1920 0 0 {name=l206 lab=pump_en}
C {lab_pin.sym} 2420 1950 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 2420 1920 0 1 {name=l208 lab=vss}
T {static} 2580 1910 0 0 0.2 0.2 {}
C {pfet.sym} 0 2080 0 0 {name=N53 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2050 0 1 {name=l209 lab=en4_b}
C {lab_pin.sym} -20 2080 0 0 {name=l210 lab=pump_en}
C {lab_pin.sym} 20 2110 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 20 2080 0 1 {name=l212 lab=vdd}
T {nand} 180 2070 0 0 0.2 0.2 {}
C {pfet.sym} 800 2080 0 0 {name=N54 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 2050 0 1 {name=l213 lab=en4_b}
C {lab_pin.sym} 780 2080 0 0 {name=l214 lab=cp_hi}
C {lab_pin.sym} 820 2110 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 820 2080 0 1 {name=l216 lab=vdd}
T {nand} 980 2070 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2080 0 0 {name=N55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 2050 0 1 {name=l217 lab=en4_b}
C {lab_pin.sym} 1580 2080 0 0 {name=l218 lab=pump_en}
C {lab_pin.sym} 1620 2110 0 1 {name=l219 lab=nand_x}
C {lab_pin.sym} 1620 2080 0 1 {name=l220 lab=vss}
T {nand} 1780 2070 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2080 0 0 {name=N56 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 2050 0 1 {name=l221 lab=nand_x}
C {lab_pin.sym} 2380 2080 0 0 {name=l222 lab=cp_hi}
C {lab_pin.sym} 2420 2110 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2420 2080 0 1 {name=l224 lab=vss}
T {nand} 2580 2070 0 0 0.2 0.2 {}
C {pfet.sym} 0 2240 0 0 {name=N57 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2210 0 1 {name=l225 lab=en4}
C {lab_pin.sym} -20 2240 0 0 {name=l226 lab=en4_b}
C {lab_pin.sym} 20 2270 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 20 2240 0 1 {name=l228 lab=vdd}
T {static} 180 2230 0 0 0.2 0.2 {}
C {nfet.sym} 800 2240 0 0 {name=N58 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 2210 0 1 {name=l229 lab=en4}
C {lab_pin.sym} 780 2240 0 0 {name=l230 lab=en4_b}
C {lab_pin.sym} 820 2270 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 820 2240 0 1 {name=l232 lab=vss}
T {static} 980 2230 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2240 0 0 {name=N59 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2210 0 1 {name=l233 lab=sn1}
C {lab_pin.sym} 1580 2240 0 0 {name=l234 lab=pump_en}
C {lab_pin.sym} 1620 2270 0 1 {name=l235 lab=casn}
C {lab_pin.sym} 1620 2240 0 1 {name=l236 lab=vss}
T {pass casn} 1780 2230 0 0 0.2 0.2 {}
C {pfet.sym} 2400 2240 0 0 {name=N60 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 2210 0 1 {name=l237 lab=sn1}
C {lab_pin.sym} 2380 2240 0 0 {name=l238 lab=en1_b}
C {lab_pin.sym} 2420 2270 0 1 {name=l239 lab=casn}
C {lab_pin.sym} 2420 2240 0 1 {name=l240 lab=vdd}
T {pass casn} 2580 2230 0 0 0.2 0.2 {}
C {nfet.sym} 0 2400 0 0 {name=N61 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 1 {name=l241 lab=sn1}
C {lab_pin.sym} -20 2400 0 0 {name=l242 lab=en1_b}
C {lab_pin.sym} 20 2430 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l244 lab=vss}
T {legs off: switches off} 180 2390 0 0 0.2 0.2 {}
C {nfet.sym} 800 2400 0 0 {name=N62 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 2370 0 1 {name=l245 lab=sp1}
C {lab_pin.sym} 780 2400 0 0 {name=l246 lab=pump_en}
C {lab_pin.sym} 820 2430 0 1 {name=l247 lab=casp}
C {lab_pin.sym} 820 2400 0 1 {name=l248 lab=vss}
T {pass casp} 980 2390 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2400 0 0 {name=N63 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2370 0 1 {name=l249 lab=sp1}
C {lab_pin.sym} 1580 2400 0 0 {name=l250 lab=en1_b}
C {lab_pin.sym} 1620 2430 0 1 {name=l251 lab=casp}
C {lab_pin.sym} 1620 2400 0 1 {name=l252 lab=vdd}
T {pass casp} 1780 2390 0 0 0.2 0.2 {}
C {pfet.sym} 2400 2400 0 0 {name=N64 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 2370 0 1 {name=l253 lab=sp1}
C {lab_pin.sym} 2380 2400 0 0 {name=l254 lab=pump_en}
C {lab_pin.sym} 2420 2430 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 2420 2400 0 1 {name=l256 lab=vdd}
T {legs off: switches off} 2580 2390 0 0 0.2 0.2 {}
C {nfet.sym} 0 2560 0 0 {name=N65 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2530 0 1 {name=l257 lab=dn_on1}
C {lab_pin.sym} -20 2560 0 0 {name=l258 lab=en1_b}
C {lab_pin.sym} 20 2590 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 20 2560 0 1 {name=l260 lab=vss}
T {holds the gate, else it floats} 180 2550 0 0 0.2 0.2 {}
C {nfet.sym} 800 2560 0 0 {name=N66 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 2530 0 1 {name=l261 lab=dn_off1}
C {lab_pin.sym} 780 2560 0 0 {name=l262 lab=en1_b}
C {lab_pin.sym} 820 2590 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 820 2560 0 1 {name=l264 lab=vss}
T {holds the gate, else it floats} 980 2550 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2560 0 0 {name=N67 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 2530 0 1 {name=l265 lab=up_on1}
C {lab_pin.sym} 1580 2560 0 0 {name=l266 lab=pump_en}
C {lab_pin.sym} 1620 2590 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 1620 2560 0 1 {name=l268 lab=vdd}
T {holds the gate, else it floats} 1780 2550 0 0 0.2 0.2 {}
C {pfet.sym} 2400 2560 0 0 {name=N68 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 2530 0 1 {name=l269 lab=up_off1}
C {lab_pin.sym} 2380 2560 0 0 {name=l270 lab=pump_en}
C {lab_pin.sym} 2420 2590 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 2420 2560 0 1 {name=l272 lab=vdd}
T {holds the gate, else it floats} 2580 2550 0 0 0.2 0.2 {}
C {nfet.sym} 0 2720 0 0 {name=N69 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2690 0 1 {name=l273 lab=sn4}
C {lab_pin.sym} -20 2720 0 0 {name=l274 lab=en4}
C {lab_pin.sym} 20 2750 0 1 {name=l275 lab=casn}
C {lab_pin.sym} 20 2720 0 1 {name=l276 lab=vss}
T {pass casn} 180 2710 0 0 0.2 0.2 {}
C {pfet.sym} 800 2720 0 0 {name=N70 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 2690 0 1 {name=l277 lab=sn4}
C {lab_pin.sym} 780 2720 0 0 {name=l278 lab=en4_b}
C {lab_pin.sym} 820 2750 0 1 {name=l279 lab=casn}
C {lab_pin.sym} 820 2720 0 1 {name=l280 lab=vdd}
T {pass casn} 980 2710 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2720 0 0 {name=N71 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 2690 0 1 {name=l281 lab=sn4}
C {lab_pin.sym} 1580 2720 0 0 {name=l282 lab=en4_b}
C {lab_pin.sym} 1620 2750 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1620 2720 0 1 {name=l284 lab=vss}
T {legs off: switches off} 1780 2710 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2720 0 0 {name=N72 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2420 2690 0 1 {name=l285 lab=sp4}
C {lab_pin.sym} 2380 2720 0 0 {name=l286 lab=en4}
C {lab_pin.sym} 2420 2750 0 1 {name=l287 lab=casp}
C {lab_pin.sym} 2420 2720 0 1 {name=l288 lab=vss}
T {pass casp} 2580 2710 0 0 0.2 0.2 {}
C {pfet.sym} 0 2880 0 0 {name=N73 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2850 0 1 {name=l289 lab=sp4}
C {lab_pin.sym} -20 2880 0 0 {name=l290 lab=en4_b}
C {lab_pin.sym} 20 2910 0 1 {name=l291 lab=casp}
C {lab_pin.sym} 20 2880 0 1 {name=l292 lab=vdd}
T {pass casp} 180 2870 0 0 0.2 0.2 {}
C {pfet.sym} 800 2880 0 0 {name=N74 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 2850 0 1 {name=l293 lab=sp4}
C {lab_pin.sym} 780 2880 0 0 {name=l294 lab=en4}
C {lab_pin.sym} 820 2910 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 820 2880 0 1 {name=l296 lab=vdd}
T {legs off: switches off} 980 2870 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2880 0 0 {name=N75 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 2850 0 1 {name=l297 lab=dn_on4}
C {lab_pin.sym} 1580 2880 0 0 {name=l298 lab=en4_b}
C {lab_pin.sym} 1620 2910 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 1620 2880 0 1 {name=l300 lab=vss}
T {holds the gate, else it floats} 1780 2870 0 0 0.2 0.2 {}
C {nfet.sym} 2400 2880 0 0 {name=N76 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 2850 0 1 {name=l301 lab=dn_off4}
C {lab_pin.sym} 2380 2880 0 0 {name=l302 lab=en4_b}
C {lab_pin.sym} 2420 2910 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 2420 2880 0 1 {name=l304 lab=vss}
T {holds the gate, else it floats} 2580 2870 0 0 0.2 0.2 {}
C {pfet.sym} 0 3040 0 0 {name=N77 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3010 0 1 {name=l305 lab=up_on4}
C {lab_pin.sym} -20 3040 0 0 {name=l306 lab=en4}
C {lab_pin.sym} 20 3070 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 20 3040 0 1 {name=l308 lab=vdd}
T {holds the gate, else it floats} 180 3030 0 0 0.2 0.2 {}
C {pfet.sym} 800 3040 0 0 {name=N78 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 820 3010 0 1 {name=l309 lab=up_off4}
C {lab_pin.sym} 780 3040 0 0 {name=l310 lab=en4}
C {lab_pin.sym} 820 3070 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 820 3040 0 1 {name=l312 lab=vdd}
T {holds the gate, else it floats} 980 3030 0 0 0.2 0.2 {}
C {capa.sym} 1600 3040 0 0 {name=C1 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 1600 3010 0 1 {name=l313 lab=casn}
C {lab_pin.sym} 1600 3070 0 1 {name=l314 lab=vss}
T {holds casn against driver edges} 1780 3030 0 0 0.2 0.2 {}
C {capa.sym} 2400 3040 0 0 {name=C2 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 2400 3010 0 1 {name=l315 lab=casp}
C {lab_pin.sym} 2400 3070 0 1 {name=l316 lab=vdd}
T {holds casp against driver edges} 2580 3030 0 0 0.2 0.2 {}
C {capa.sym} 0 3200 0 0 {name=C3 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 0 3170 0 1 {name=l317 lab=sn1}
C {lab_pin.sym} 0 3230 0 1 {name=l318 lab=vss}
T {driver supply} 180 3190 0 0 0.2 0.2 {}
C {capa.sym} 800 3200 0 0 {name=C4 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 800 3170 0 1 {name=l319 lab=sn4}
C {lab_pin.sym} 800 3230 0 1 {name=l320 lab=vss}
T {driver supply} 980 3190 0 0 0.2 0.2 {}
C {capa.sym} 1600 3200 0 0 {name=C5 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 1600 3170 0 1 {name=l321 lab=sp1}
C {lab_pin.sym} 1600 3230 0 1 {name=l322 lab=vdd}
T {driver supply} 1780 3190 0 0 0.2 0.2 {}
C {capa.sym} 2400 3200 0 0 {name=C6 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 2400 3170 0 1 {name=l323 lab=sp4}
C {lab_pin.sym} 2400 3230 0 1 {name=l324 lab=vdd}
T {driver supply} 2580 3190 0 0 0.2 0.2 {}
