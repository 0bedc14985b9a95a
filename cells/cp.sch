v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
cp.sch    four-leg cascoded charge pump
------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=vbn}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=up}
C {ipin.sym} -400 -170 0 0 {name=p6 lab=up_b}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=dn}
C {ipin.sym} -400 -110 0 0 {name=p8 lab=dn_b}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=cp_hi}
C {ipin.sym} -400 -50 0 0 {name=p10 lab=pump_en}
C {opin.sym} -400 -20 0 0 {name=p11 lab=out}
C {pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=bn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {short of a unit: runs at higher Vsd than the bias} 70 -20 0 0 0.2 0.2 {}
C {nfet.sym} 320 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=bn}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=casn}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=rep_n}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=vss}
T {replica of the cascode switch} 390 -20 0 0 0.2 0.2 {}
C {nfet.sym} 640 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=rep_n}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=bn}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=vss}
T {replica of the leg source} 710 -20 0 0 0.2 0.2 {}
C {pfet.sym} 960 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=casn}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=vdd}
T {unit: 20 uA from vbp} 1030 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=casn}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=casn}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=vss}
T {sets 70 mV under the cascodes} 1350 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1600 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=bp}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=vss}
T {short of a unit: runs at higher Vds than the bias} 1670 -20 0 0 0.2 0.2 {}
C {pfet.sym} 0 220 0 0 {name=N7 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 20 190 0 1 {name=l25 lab=bp}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=casp}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=rep_p}
C {lab_pin.sym} 20 220 0 1 {name=l28 lab=vdd}
T {replica of the switch} 70 200 0 0 0.2 0.2 {}
C {pfet.sym} 320 220 0 0 {name=N8 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 340 190 0 1 {name=l29 lab=rep_p}
C {lab_pin.sym} 300 220 0 0 {name=l30 lab=bp}
C {lab_pin.sym} 340 250 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 340 220 0 1 {name=l32 lab=vdd}
T {replica of the leg source} 390 200 0 0 0.2 0.2 {}
C {nfet.sym} 640 220 0 0 {name=N9 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 660 190 0 1 {name=l33 lab=casp}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 660 250 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 660 220 0 1 {name=l36 lab=vss}
T {unit: 20 uA from vbn} 710 200 0 0 0.2 0.2 {}
C {pfet.sym} 960 220 0 0 {name=N10 model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} 980 190 0 1 {name=l37 lab=casp}
C {lab_pin.sym} 940 220 0 0 {name=l38 lab=casp}
C {lab_pin.sym} 980 250 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 980 220 0 1 {name=l40 lab=vdd}
T {sets 70 mV over the cascodes} 1030 200 0 0 0.2 0.2 {}
C {nfet.sym} 1280 220 0 0 {name=N11 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1300 190 0 1 {name=l41 lab=xn1}
C {lab_pin.sym} 1260 220 0 0 {name=l42 lab=bn}
C {lab_pin.sym} 1300 250 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1300 220 0 1 {name=l44 lab=vss}
T {leg 1 sink, 20 uA} 1350 200 0 0 0.2 0.2 {}
C {nfet.sym} 1600 220 0 0 {name=N12 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1620 190 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1580 220 0 0 {name=l46 lab=dn_on1}
C {lab_pin.sym} 1620 250 0 1 {name=l47 lab=xn1}
C {lab_pin.sym} 1620 220 0 1 {name=l48 lab=vss}
T {24 fins: weak inversion, low Vdsat} 1670 200 0 0 0.2 0.2 {}
C {nfet.sym} 0 440 0 0 {name=N13 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 410 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=dn_off1}
C {lab_pin.sym} 20 470 0 1 {name=l51 lab=xn1}
C {lab_pin.sym} 20 440 0 1 {name=l52 lab=vss}
T {dummy, dumps to vdd} 70 420 0 0 0.2 0.2 {}
C {pfet.sym} 320 440 0 0 {name=N14 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 340 410 0 1 {name=l53 lab=xp1}
C {lab_pin.sym} 300 440 0 0 {name=l54 lab=bp}
C {lab_pin.sym} 340 470 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 340 440 0 1 {name=l56 lab=vdd}
T {leg 1 source, 20 uA} 390 420 0 0 0.2 0.2 {}
C {pfet.sym} 640 440 0 0 {name=N15 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 660 410 0 1 {name=l57 lab=out}
C {lab_pin.sym} 620 440 0 0 {name=l58 lab=up_on1}
C {lab_pin.sym} 660 470 0 1 {name=l59 lab=xp1}
C {lab_pin.sym} 660 440 0 1 {name=l60 lab=vdd}
T {30 fins: weak inversion, low Vdsat} 710 420 0 0 0.2 0.2 {}
C {pfet.sym} 960 440 0 0 {name=N16 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 980 410 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 940 440 0 0 {name=l62 lab=up_off1}
C {lab_pin.sym} 980 470 0 1 {name=l63 lab=xp1}
C {lab_pin.sym} 980 440 0 1 {name=l64 lab=vdd}
T {dummy, dumps to vss} 1030 420 0 0 0.2 0.2 {}
C {nfet.sym} 1280 440 0 0 {name=N17 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1300 410 0 1 {name=l65 lab=xn2}
C {lab_pin.sym} 1260 440 0 0 {name=l66 lab=bn}
C {lab_pin.sym} 1300 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1300 440 0 1 {name=l68 lab=vss}
T {leg 2 sink, 20 uA} 1350 420 0 0 0.2 0.2 {}
C {nfet.sym} 1600 440 0 0 {name=N18 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1620 410 0 1 {name=l69 lab=out}
C {lab_pin.sym} 1580 440 0 0 {name=l70 lab=dn_on4}
C {lab_pin.sym} 1620 470 0 1 {name=l71 lab=xn2}
C {lab_pin.sym} 1620 440 0 1 {name=l72 lab=vss}
T {24 fins: weak inversion, low Vdsat} 1670 420 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=N19 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=dn_off4}
C {lab_pin.sym} 20 690 0 1 {name=l75 lab=xn2}
C {lab_pin.sym} 20 660 0 1 {name=l76 lab=vss}
T {dummy, dumps to vdd} 70 640 0 0 0.2 0.2 {}
C {pfet.sym} 320 660 0 0 {name=N20 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 340 630 0 1 {name=l77 lab=xp2}
C {lab_pin.sym} 300 660 0 0 {name=l78 lab=bp}
C {lab_pin.sym} 340 690 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 340 660 0 1 {name=l80 lab=vdd}
T {leg 2 source, 20 uA} 390 640 0 0 0.2 0.2 {}
C {pfet.sym} 640 660 0 0 {name=N21 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 660 630 0 1 {name=l81 lab=out}
C {lab_pin.sym} 620 660 0 0 {name=l82 lab=up_on4}
C {lab_pin.sym} 660 690 0 1 {name=l83 lab=xp2}
C {lab_pin.sym} 660 660 0 1 {name=l84 lab=vdd}
T {30 fins: weak inversion, low Vdsat} 710 640 0 0 0.2 0.2 {}
C {pfet.sym} 960 660 0 0 {name=N22 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 980 630 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 940 660 0 0 {name=l86 lab=up_off4}
C {lab_pin.sym} 980 690 0 1 {name=l87 lab=xp2}
C {lab_pin.sym} 980 660 0 1 {name=l88 lab=vdd}
T {dummy, dumps to vss} 1030 640 0 0 0.2 0.2 {}
C {nfet.sym} 1280 660 0 0 {name=N23 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1300 630 0 1 {name=l89 lab=xn3}
C {lab_pin.sym} 1260 660 0 0 {name=l90 lab=bn}
C {lab_pin.sym} 1300 690 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1300 660 0 1 {name=l92 lab=vss}
T {leg 3 sink, 20 uA} 1350 640 0 0 0.2 0.2 {}
C {nfet.sym} 1600 660 0 0 {name=N24 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1620 630 0 1 {name=l93 lab=out}
C {lab_pin.sym} 1580 660 0 0 {name=l94 lab=dn_on4}
C {lab_pin.sym} 1620 690 0 1 {name=l95 lab=xn3}
C {lab_pin.sym} 1620 660 0 1 {name=l96 lab=vss}
T {24 fins: weak inversion, low Vdsat} 1670 640 0 0 0.2 0.2 {}
C {nfet.sym} 0 880 0 0 {name=N25 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 850 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=dn_off4}
C {lab_pin.sym} 20 910 0 1 {name=l99 lab=xn3}
C {lab_pin.sym} 20 880 0 1 {name=l100 lab=vss}
T {dummy, dumps to vdd} 70 860 0 0 0.2 0.2 {}
C {pfet.sym} 320 880 0 0 {name=N26 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 340 850 0 1 {name=l101 lab=xp3}
C {lab_pin.sym} 300 880 0 0 {name=l102 lab=bp}
C {lab_pin.sym} 340 910 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 340 880 0 1 {name=l104 lab=vdd}
T {leg 3 source, 20 uA} 390 860 0 0 0.2 0.2 {}
C {pfet.sym} 640 880 0 0 {name=N27 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 660 850 0 1 {name=l105 lab=out}
C {lab_pin.sym} 620 880 0 0 {name=l106 lab=up_on4}
C {lab_pin.sym} 660 910 0 1 {name=l107 lab=xp3}
C {lab_pin.sym} 660 880 0 1 {name=l108 lab=vdd}
T {30 fins: weak inversion, low Vdsat} 710 860 0 0 0.2 0.2 {}
C {pfet.sym} 960 880 0 0 {name=N28 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 980 850 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 940 880 0 0 {name=l110 lab=up_off4}
C {lab_pin.sym} 980 910 0 1 {name=l111 lab=xp3}
C {lab_pin.sym} 980 880 0 1 {name=l112 lab=vdd}
T {dummy, dumps to vss} 1030 860 0 0 0.2 0.2 {}
C {nfet.sym} 1280 880 0 0 {name=N29 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1300 850 0 1 {name=l113 lab=xn4}
C {lab_pin.sym} 1260 880 0 0 {name=l114 lab=bn}
C {lab_pin.sym} 1300 910 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1300 880 0 1 {name=l116 lab=vss}
T {leg 4 sink, 20 uA} 1350 860 0 0 0.2 0.2 {}
C {nfet.sym} 1600 880 0 0 {name=N30 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1620 850 0 1 {name=l117 lab=out}
C {lab_pin.sym} 1580 880 0 0 {name=l118 lab=dn_on4}
C {lab_pin.sym} 1620 910 0 1 {name=l119 lab=xn4}
C {lab_pin.sym} 1620 880 0 1 {name=l120 lab=vss}
T {24 fins: weak inversion, low Vdsat} 1670 860 0 0 0.2 0.2 {}
C {nfet.sym} 0 1100 0 0 {name=N31 model=nmos_lvt l=20n nfin=24}
C {lab_pin.sym} 20 1070 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=dn_off4}
C {lab_pin.sym} 20 1130 0 1 {name=l123 lab=xn4}
C {lab_pin.sym} 20 1100 0 1 {name=l124 lab=vss}
T {dummy, dumps to vdd} 70 1080 0 0 0.2 0.2 {}
C {pfet.sym} 320 1100 0 0 {name=N32 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 340 1070 0 1 {name=l125 lab=xp4}
C {lab_pin.sym} 300 1100 0 0 {name=l126 lab=bp}
C {lab_pin.sym} 340 1130 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 340 1100 0 1 {name=l128 lab=vdd}
T {leg 4 source, 20 uA} 390 1080 0 0 0.2 0.2 {}
C {pfet.sym} 640 1100 0 0 {name=N33 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 660 1070 0 1 {name=l129 lab=out}
C {lab_pin.sym} 620 1100 0 0 {name=l130 lab=up_on4}
C {lab_pin.sym} 660 1130 0 1 {name=l131 lab=xp4}
C {lab_pin.sym} 660 1100 0 1 {name=l132 lab=vdd}
T {30 fins: weak inversion, low Vdsat} 710 1080 0 0 0.2 0.2 {}
C {pfet.sym} 960 1100 0 0 {name=N34 model=pmos_lvt l=20n nfin=30}
C {lab_pin.sym} 980 1070 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 940 1100 0 0 {name=l134 lab=up_off4}
C {lab_pin.sym} 980 1130 0 1 {name=l135 lab=xp4}
C {lab_pin.sym} 980 1100 0 1 {name=l136 lab=vdd}
T {dummy, dumps to vss} 1030 1080 0 0 0.2 0.2 {}
C {pfet.sym} 1280 1100 0 0 {name=N35 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1300 1070 0 1 {name=l137 lab=dn_on1}
C {lab_pin.sym} 1260 1100 0 0 {name=l138 lab=dn_b}
C {lab_pin.sym} 1300 1130 0 1 {name=l139 lab=sn1}
C {lab_pin.sym} 1300 1100 0 1 {name=l140 lab=vdd}
T {slvt: on before the dummy is off} 1350 1080 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1100 0 0 {name=N36 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1620 1070 0 1 {name=l141 lab=dn_on1}
C {lab_pin.sym} 1580 1100 0 0 {name=l142 lab=dn_b}
C {lab_pin.sym} 1620 1130 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1620 1100 0 1 {name=l144 lab=vss}
T {rvt, small: slow to turn off} 1670 1080 0 0 0.2 0.2 {}
C {pfet.sym} 0 1320 0 0 {name=N37 model=pmos_slvt l=20n nfin=6}
C {lab_pin.sym} 20 1290 0 1 {name=l145 lab=dn_off1}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=dn}
C {lab_pin.sym} 20 1350 0 1 {name=l147 lab=sn1}
C {lab_pin.sym} 20 1320 0 1 {name=l148 lab=vdd}
T {slvt: on before the dummy is off} 70 1300 0 0 0.2 0.2 {}
C {nfet.sym} 320 1320 0 0 {name=N38 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 1290 0 1 {name=l149 lab=dn_off1}
C {lab_pin.sym} 300 1320 0 0 {name=l150 lab=dn}
C {lab_pin.sym} 340 1350 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 340 1320 0 1 {name=l152 lab=vss}
T {rvt, small: slow to turn off} 390 1300 0 0 0.2 0.2 {}
C {pfet.sym} 640 1320 0 0 {name=N39 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 660 1290 0 1 {name=l153 lab=up_on1}
C {lab_pin.sym} 620 1320 0 0 {name=l154 lab=up}
C {lab_pin.sym} 660 1350 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 660 1320 0 1 {name=l156 lab=vdd}
T {rvt, small: slow to turn off} 710 1300 0 0 0.2 0.2 {}
C {nfet.sym} 960 1320 0 0 {name=N40 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 980 1290 0 1 {name=l157 lab=up_on1}
C {lab_pin.sym} 940 1320 0 0 {name=l158 lab=up}
C {lab_pin.sym} 980 1350 0 1 {name=l159 lab=sp1}
C {lab_pin.sym} 980 1320 0 1 {name=l160 lab=vss}
T {slvt: on before the dummy is off} 1030 1300 0 0 0.2 0.2 {}
C {pfet.sym} 1280 1320 0 0 {name=N41 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1300 1290 0 1 {name=l161 lab=up_off1}
C {lab_pin.sym} 1260 1320 0 0 {name=l162 lab=up_b}
C {lab_pin.sym} 1300 1350 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1300 1320 0 1 {name=l164 lab=vdd}
T {rvt, small: slow to turn off} 1350 1300 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1320 0 0 {name=N42 model=nmos_slvt l=20n nfin=6}
C {lab_pin.sym} 1620 1290 0 1 {name=l165 lab=up_off1}
C {lab_pin.sym} 1580 1320 0 0 {name=l166 lab=up_b}
C {lab_pin.sym} 1620 1350 0 1 {name=l167 lab=sp1}
C {lab_pin.sym} 1620 1320 0 1 {name=l168 lab=vss}
T {slvt: on before the dummy is off} 1670 1300 0 0 0.2 0.2 {}
C {pfet.sym} 0 1540 0 0 {name=N43 model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 20 1510 0 1 {name=l169 lab=dn_on4}
C {lab_pin.sym} -20 1540 0 0 {name=l170 lab=dn_b}
C {lab_pin.sym} 20 1570 0 1 {name=l171 lab=sn4}
C {lab_pin.sym} 20 1540 0 1 {name=l172 lab=vdd}
T {slvt: on before the dummy is off} 70 1520 0 0 0.2 0.2 {}
C {nfet.sym} 320 1540 0 0 {name=N44 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 340 1510 0 1 {name=l173 lab=dn_on4}
C {lab_pin.sym} 300 1540 0 0 {name=l174 lab=dn_b}
C {lab_pin.sym} 340 1570 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 340 1540 0 1 {name=l176 lab=vss}
T {rvt, small: slow to turn off} 390 1520 0 0 0.2 0.2 {}
C {pfet.sym} 640 1540 0 0 {name=N45 model=pmos_slvt l=20n nfin=18}
C {lab_pin.sym} 660 1510 0 1 {name=l177 lab=dn_off4}
C {lab_pin.sym} 620 1540 0 0 {name=l178 lab=dn}
C {lab_pin.sym} 660 1570 0 1 {name=l179 lab=sn4}
C {lab_pin.sym} 660 1540 0 1 {name=l180 lab=vdd}
T {slvt: on before the dummy is off} 710 1520 0 0 0.2 0.2 {}
C {nfet.sym} 960 1540 0 0 {name=N46 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 980 1510 0 1 {name=l181 lab=dn_off4}
C {lab_pin.sym} 940 1540 0 0 {name=l182 lab=dn}
C {lab_pin.sym} 980 1570 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 980 1540 0 1 {name=l184 lab=vss}
T {rvt, small: slow to turn off} 1030 1520 0 0 0.2 0.2 {}
C {pfet.sym} 1280 1540 0 0 {name=N47 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1300 1510 0 1 {name=l185 lab=up_on4}
C {lab_pin.sym} 1260 1540 0 0 {name=l186 lab=up}
C {lab_pin.sym} 1300 1570 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1300 1540 0 1 {name=l188 lab=vdd}
T {rvt, small: slow to turn off} 1350 1520 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1540 0 0 {name=N48 model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} 1620 1510 0 1 {name=l189 lab=up_on4}
C {lab_pin.sym} 1580 1540 0 0 {name=l190 lab=up}
C {lab_pin.sym} 1620 1570 0 1 {name=l191 lab=sp4}
C {lab_pin.sym} 1620 1540 0 1 {name=l192 lab=vss}
T {slvt: on before the dummy is off} 1670 1520 0 0 0.2 0.2 {}
C {pfet.sym} 0 1760 0 0 {name=N49 model=pmos_rvt l=20n nfin=3}
C {lab_pin.sym} 20 1730 0 1 {name=l193 lab=up_off4}
C {lab_pin.sym} -20 1760 0 0 {name=l194 lab=up_b}
C {lab_pin.sym} 20 1790 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1760 0 1 {name=l196 lab=vdd}
T {rvt, small: slow to turn off} 70 1740 0 0 0.2 0.2 {}
C {nfet.sym} 320 1760 0 0 {name=N50 model=nmos_slvt l=20n nfin=18}
C {lab_pin.sym} 340 1730 0 1 {name=l197 lab=up_off4}
C {lab_pin.sym} 300 1760 0 0 {name=l198 lab=up_b}
C {lab_pin.sym} 340 1790 0 1 {name=l199 lab=sp4}
C {lab_pin.sym} 340 1760 0 1 {name=l200 lab=vss}
T {slvt: on before the dummy is off} 390 1740 0 0 0.2 0.2 {}
C {pfet.sym} 640 1760 0 0 {name=N51 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 1730 0 1 {name=l201 lab=en1_b}
C {lab_pin.sym} 620 1760 0 0 {name=l202 lab=pump_en}
C {lab_pin.sym} 660 1790 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 660 1760 0 1 {name=l204 lab=vdd}
T {static} 710 1740 0 0 0.2 0.2 {}
C {nfet.sym} 960 1760 0 0 {name=N52 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 1730 0 1 {name=l205 lab=en1_b}
C {lab_pin.sym} 940 1760 0 0 {name=l206 lab=pump_en}
C {lab_pin.sym} 980 1790 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 980 1760 0 1 {name=l208 lab=vss}
T {static} 1030 1740 0 0 0.2 0.2 {}
C {pfet.sym} 1280 1760 0 0 {name=N53 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 1730 0 1 {name=l209 lab=en4_b}
C {lab_pin.sym} 1260 1760 0 0 {name=l210 lab=pump_en}
C {lab_pin.sym} 1300 1790 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1300 1760 0 1 {name=l212 lab=vdd}
T {nand} 1350 1740 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1760 0 0 {name=N54 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 1730 0 1 {name=l213 lab=en4_b}
C {lab_pin.sym} 1580 1760 0 0 {name=l214 lab=cp_hi}
C {lab_pin.sym} 1620 1790 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 1620 1760 0 1 {name=l216 lab=vdd}
T {nand} 1670 1740 0 0 0.2 0.2 {}
C {nfet.sym} 0 1980 0 0 {name=N55 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1950 0 1 {name=l217 lab=en4_b}
C {lab_pin.sym} -20 1980 0 0 {name=l218 lab=pump_en}
C {lab_pin.sym} 20 2010 0 1 {name=l219 lab=nand_x}
C {lab_pin.sym} 20 1980 0 1 {name=l220 lab=vss}
T {nand} 70 1960 0 0 0.2 0.2 {}
C {nfet.sym} 320 1980 0 0 {name=N56 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 1950 0 1 {name=l221 lab=nand_x}
C {lab_pin.sym} 300 1980 0 0 {name=l222 lab=cp_hi}
C {lab_pin.sym} 340 2010 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 340 1980 0 1 {name=l224 lab=vss}
T {nand} 390 1960 0 0 0.2 0.2 {}
C {pfet.sym} 640 1980 0 0 {name=N57 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 1950 0 1 {name=l225 lab=en4}
C {lab_pin.sym} 620 1980 0 0 {name=l226 lab=en4_b}
C {lab_pin.sym} 660 2010 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 660 1980 0 1 {name=l228 lab=vdd}
T {static} 710 1960 0 0 0.2 0.2 {}
C {nfet.sym} 960 1980 0 0 {name=N58 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 1950 0 1 {name=l229 lab=en4}
C {lab_pin.sym} 940 1980 0 0 {name=l230 lab=en4_b}
C {lab_pin.sym} 980 2010 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 980 1980 0 1 {name=l232 lab=vss}
T {static} 1030 1960 0 0 0.2 0.2 {}
C {nfet.sym} 1280 1980 0 0 {name=N59 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1300 1950 0 1 {name=l233 lab=sn1}
C {lab_pin.sym} 1260 1980 0 0 {name=l234 lab=pump_en}
C {lab_pin.sym} 1300 2010 0 1 {name=l235 lab=casn}
C {lab_pin.sym} 1300 1980 0 1 {name=l236 lab=vss}
T {pass casn} 1350 1960 0 0 0.2 0.2 {}
C {pfet.sym} 1600 1980 0 0 {name=N60 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 1950 0 1 {name=l237 lab=sn1}
C {lab_pin.sym} 1580 1980 0 0 {name=l238 lab=en1_b}
C {lab_pin.sym} 1620 2010 0 1 {name=l239 lab=casn}
C {lab_pin.sym} 1620 1980 0 1 {name=l240 lab=vdd}
T {pass casn} 1670 1960 0 0 0.2 0.2 {}
C {nfet.sym} 0 2200 0 0 {name=N61 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2170 0 1 {name=l241 lab=sn1}
C {lab_pin.sym} -20 2200 0 0 {name=l242 lab=en1_b}
C {lab_pin.sym} 20 2230 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l244 lab=vss}
T {legs off: switches off} 70 2180 0 0 0.2 0.2 {}
C {nfet.sym} 320 2200 0 0 {name=N62 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 340 2170 0 1 {name=l245 lab=sp1}
C {lab_pin.sym} 300 2200 0 0 {name=l246 lab=pump_en}
C {lab_pin.sym} 340 2230 0 1 {name=l247 lab=casp}
C {lab_pin.sym} 340 2200 0 1 {name=l248 lab=vss}
T {pass casp} 390 2180 0 0 0.2 0.2 {}
C {pfet.sym} 640 2200 0 0 {name=N63 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 2170 0 1 {name=l249 lab=sp1}
C {lab_pin.sym} 620 2200 0 0 {name=l250 lab=en1_b}
C {lab_pin.sym} 660 2230 0 1 {name=l251 lab=casp}
C {lab_pin.sym} 660 2200 0 1 {name=l252 lab=vdd}
T {pass casp} 710 2180 0 0 0.2 0.2 {}
C {pfet.sym} 960 2200 0 0 {name=N64 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 2170 0 1 {name=l253 lab=sp1}
C {lab_pin.sym} 940 2200 0 0 {name=l254 lab=pump_en}
C {lab_pin.sym} 980 2230 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 980 2200 0 1 {name=l256 lab=vdd}
T {legs off: switches off} 1030 2180 0 0 0.2 0.2 {}
C {nfet.sym} 1280 2200 0 0 {name=N65 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 2170 0 1 {name=l257 lab=dn_on1}
C {lab_pin.sym} 1260 2200 0 0 {name=l258 lab=en1_b}
C {lab_pin.sym} 1300 2230 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 1300 2200 0 1 {name=l260 lab=vss}
T {holds the gate, else it floats} 1350 2180 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2200 0 0 {name=N66 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 2170 0 1 {name=l261 lab=dn_off1}
C {lab_pin.sym} 1580 2200 0 0 {name=l262 lab=en1_b}
C {lab_pin.sym} 1620 2230 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 1620 2200 0 1 {name=l264 lab=vss}
T {holds the gate, else it floats} 1670 2180 0 0 0.2 0.2 {}
C {pfet.sym} 0 2420 0 0 {name=N67 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2390 0 1 {name=l265 lab=up_on1}
C {lab_pin.sym} -20 2420 0 0 {name=l266 lab=pump_en}
C {lab_pin.sym} 20 2450 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 20 2420 0 1 {name=l268 lab=vdd}
T {holds the gate, else it floats} 70 2400 0 0 0.2 0.2 {}
C {pfet.sym} 320 2420 0 0 {name=N68 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2390 0 1 {name=l269 lab=up_off1}
C {lab_pin.sym} 300 2420 0 0 {name=l270 lab=pump_en}
C {lab_pin.sym} 340 2450 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 340 2420 0 1 {name=l272 lab=vdd}
T {holds the gate, else it floats} 390 2400 0 0 0.2 0.2 {}
C {nfet.sym} 640 2420 0 0 {name=N69 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 660 2390 0 1 {name=l273 lab=sn4}
C {lab_pin.sym} 620 2420 0 0 {name=l274 lab=en4}
C {lab_pin.sym} 660 2450 0 1 {name=l275 lab=casn}
C {lab_pin.sym} 660 2420 0 1 {name=l276 lab=vss}
T {pass casn} 710 2400 0 0 0.2 0.2 {}
C {pfet.sym} 960 2420 0 0 {name=N70 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 2390 0 1 {name=l277 lab=sn4}
C {lab_pin.sym} 940 2420 0 0 {name=l278 lab=en4_b}
C {lab_pin.sym} 980 2450 0 1 {name=l279 lab=casn}
C {lab_pin.sym} 980 2420 0 1 {name=l280 lab=vdd}
T {pass casn} 1030 2400 0 0 0.2 0.2 {}
C {nfet.sym} 1280 2420 0 0 {name=N71 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 2390 0 1 {name=l281 lab=sn4}
C {lab_pin.sym} 1260 2420 0 0 {name=l282 lab=en4_b}
C {lab_pin.sym} 1300 2450 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 1300 2420 0 1 {name=l284 lab=vss}
T {legs off: switches off} 1350 2400 0 0 0.2 0.2 {}
C {nfet.sym} 1600 2420 0 0 {name=N72 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 2390 0 1 {name=l285 lab=sp4}
C {lab_pin.sym} 1580 2420 0 0 {name=l286 lab=en4}
C {lab_pin.sym} 1620 2450 0 1 {name=l287 lab=casp}
C {lab_pin.sym} 1620 2420 0 1 {name=l288 lab=vss}
T {pass casp} 1670 2400 0 0 0.2 0.2 {}
C {pfet.sym} 0 2640 0 0 {name=N73 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2610 0 1 {name=l289 lab=sp4}
C {lab_pin.sym} -20 2640 0 0 {name=l290 lab=en4_b}
C {lab_pin.sym} 20 2670 0 1 {name=l291 lab=casp}
C {lab_pin.sym} 20 2640 0 1 {name=l292 lab=vdd}
T {pass casp} 70 2620 0 0 0.2 0.2 {}
C {pfet.sym} 320 2640 0 0 {name=N74 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 340 2610 0 1 {name=l293 lab=sp4}
C {lab_pin.sym} 300 2640 0 0 {name=l294 lab=en4}
C {lab_pin.sym} 340 2670 0 1 {name=l295 lab=vdd}
C {lab_pin.sym} 340 2640 0 1 {name=l296 lab=vdd}
T {legs off: switches off} 390 2620 0 0 0.2 0.2 {}
C {nfet.sym} 640 2640 0 0 {name=N75 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 660 2610 0 1 {name=l297 lab=dn_on4}
C {lab_pin.sym} 620 2640 0 0 {name=l298 lab=en4_b}
C {lab_pin.sym} 660 2670 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 660 2640 0 1 {name=l300 lab=vss}
T {holds the gate, else it floats} 710 2620 0 0 0.2 0.2 {}
C {nfet.sym} 960 2640 0 0 {name=N76 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 2610 0 1 {name=l301 lab=dn_off4}
C {lab_pin.sym} 940 2640 0 0 {name=l302 lab=en4_b}
C {lab_pin.sym} 980 2670 0 1 {name=l303 lab=vss}
C {lab_pin.sym} 980 2640 0 1 {name=l304 lab=vss}
T {holds the gate, else it floats} 1030 2620 0 0 0.2 0.2 {}
C {pfet.sym} 1280 2640 0 0 {name=N77 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 2610 0 1 {name=l305 lab=up_on4}
C {lab_pin.sym} 1260 2640 0 0 {name=l306 lab=en4}
C {lab_pin.sym} 1300 2670 0 1 {name=l307 lab=vdd}
C {lab_pin.sym} 1300 2640 0 1 {name=l308 lab=vdd}
T {holds the gate, else it floats} 1350 2620 0 0 0.2 0.2 {}
C {pfet.sym} 1600 2640 0 0 {name=N78 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1620 2610 0 1 {name=l309 lab=up_off4}
C {lab_pin.sym} 1580 2640 0 0 {name=l310 lab=en4}
C {lab_pin.sym} 1620 2670 0 1 {name=l311 lab=vdd}
C {lab_pin.sym} 1620 2640 0 1 {name=l312 lab=vdd}
T {holds the gate, else it floats} 1670 2620 0 0 0.2 0.2 {}
C {capa.sym} 0 2860 0 0 {name=C1 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 0 2830 0 1 {name=l313 lab=casn}
C {lab_pin.sym} 0 2890 0 1 {name=l314 lab=vss}
T {holds casn against driver edges} 50 2840 0 0 0.2 0.2 {}
C {capa.sym} 320 2860 0 0 {name=C2 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 320 2830 0 1 {name=l315 lab=casp}
C {lab_pin.sym} 320 2890 0 1 {name=l316 lab=vdd}
T {holds casp against driver edges} 370 2840 0 0 0.2 0.2 {}
C {capa.sym} 640 2860 0 0 {name=C3 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 640 2830 0 1 {name=l317 lab=sn1}
C {lab_pin.sym} 640 2890 0 1 {name=l318 lab=vss}
T {driver supply} 690 2840 0 0 0.2 0.2 {}
C {capa.sym} 960 2860 0 0 {name=C4 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 960 2830 0 1 {name=l319 lab=sn4}
C {lab_pin.sym} 960 2890 0 1 {name=l320 lab=vss}
T {driver supply} 1010 2840 0 0 0.2 0.2 {}
C {capa.sym} 1280 2860 0 0 {name=C5 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 1280 2830 0 1 {name=l321 lab=sp1}
C {lab_pin.sym} 1280 2890 0 1 {name=l322 lab=vdd}
T {driver supply} 1330 2840 0 0 0.2 0.2 {}
C {capa.sym} 1600 2860 0 0 {name=C6 value="\{200f*cscale\}" m=1}
C {lab_pin.sym} 1600 2830 0 1 {name=l323 lab=sp4}
C {lab_pin.sym} 1600 2890 0 1 {name=l324 lab=vdd}
T {driver supply} 1650 2840 0 0 0.2 0.2 {}
