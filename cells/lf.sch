v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lf.sch    passive loop filter with preset
------------------------------------------------------------} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -230 0 0 {name=p4 lab=preset_en}
C {res.sym} 0 0 0 0 {name=R1 value="\{2.2k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=zero}
T {loop zero} 50 -20 0 0 0.2 0.2 {}
C {capa.sym} 320 0 0 0 {name=C1 value="\{100p*cscale\}" m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=zero}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=vss}
T {integrating capacitor} 370 -20 0 0 0.2 0.2 {}
C {capa.sym} 640 0 0 0 {name=C2 value="\{3.5p*cscale\}" m=1}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 640 30 0 1 {name=l6 lab=vss}
T {ripple capacitor, C1/C2 = 29} 690 -20 0 0 0.2 0.2 {}
C {pfet.sym} 960 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 980 -30 0 1 {name=l7 lab=preset_x}
C {lab_pin.sym} 940 0 0 0 {name=l8 lab=preset_en}
C {lab_pin.sym} 980 30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 980 0 0 1 {name=l10 lab=vdd}
T {small load on the pin} 1030 -20 0 0 0.2 0.2 {}
C {nfet.sym} 1280 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l11 lab=preset_x}
C {lab_pin.sym} 1260 0 0 0 {name=l12 lab=preset_en}
C {lab_pin.sym} 1300 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l14 lab=vss}
T {small load on the pin} 1350 -20 0 0 0.2 0.2 {}
C {pfet.sym} 0 220 0 0 {name=N9 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=preset_on}
C {lab_pin.sym} -20 220 0 0 {name=l16 lab=preset_x}
C {lab_pin.sym} 20 250 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 220 0 1 {name=l18 lab=vdd}
T {drives about 300 fins of gate} 70 200 0 0 0.2 0.2 {}
C {nfet.sym} 320 220 0 0 {name=N10 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 340 190 0 1 {name=l19 lab=preset_on}
C {lab_pin.sym} 300 220 0 0 {name=l20 lab=preset_x}
C {lab_pin.sym} 340 250 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 340 220 0 1 {name=l22 lab=vss}
T {drives about 300 fins of gate} 390 200 0 0 0.2 0.2 {}
C {pfet.sym} 640 220 0 0 {name=N11 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 660 190 0 1 {name=l23 lab=preset_b}
C {lab_pin.sym} 620 220 0 0 {name=l24 lab=preset_on}
C {lab_pin.sym} 660 250 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 660 220 0 1 {name=l26 lab=vdd}
T {drives about 300 fins of gate} 710 200 0 0 0.2 0.2 {}
C {nfet.sym} 960 220 0 0 {name=N12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 980 190 0 1 {name=l27 lab=preset_b}
C {lab_pin.sym} 940 220 0 0 {name=l28 lab=preset_on}
C {lab_pin.sym} 980 250 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 980 220 0 1 {name=l30 lab=vss}
T {drives about 300 fins of gate} 1030 200 0 0 0.2 0.2 {}
C {pfet.sym} 1280 220 0 0 {name=N3 model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1300 190 0 1 {name=l31 lab=top}
C {lab_pin.sym} 1260 220 0 0 {name=l32 lab=preset_b}
C {lab_pin.sym} 1300 250 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1300 220 0 1 {name=l34 lab=vdd}
T {under 20 Ohm: keeps the divider centred} 1350 200 0 0 0.2 0.2 {}
C {res.sym} 0 440 0 0 {name=R2 value="\{240*rscale\}" m=1}
C {lab_pin.sym} 0 410 0 1 {name=l35 lab=top}
C {lab_pin.sym} 0 470 0 1 {name=l36 lab=mid}
T {upper half of the divider} 50 420 0 0 0.2 0.2 {}
C {res.sym} 320 440 0 0 {name=R3 value="\{240*rscale\}" m=1}
C {lab_pin.sym} 320 410 0 1 {name=l37 lab=mid}
C {lab_pin.sym} 320 470 0 1 {name=l38 lab=bottom}
T {lower half of the divider} 370 420 0 0 0.2 0.2 {}
C {nfet.sym} 640 440 0 0 {name=N4 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 660 410 0 1 {name=l39 lab=bottom}
C {lab_pin.sym} 620 440 0 0 {name=l40 lab=preset_on}
C {lab_pin.sym} 660 470 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 660 440 0 1 {name=l42 lab=vss}
T {under 20 Ohm: keeps the divider centred} 710 420 0 0 0.2 0.2 {}
C {nfet.sym} 960 440 0 0 {name=N5 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 980 410 0 1 {name=l43 lab=vctrl}
C {lab_pin.sym} 940 440 0 0 {name=l44 lab=preset_on}
C {lab_pin.sym} 980 470 0 1 {name=l45 lab=mid}
C {lab_pin.sym} 980 440 0 1 {name=l46 lab=vss}
T {lvt: leaks less than slvt for its Ron} 1030 420 0 0 0.2 0.2 {}
C {pfet.sym} 1280 440 0 0 {name=N6 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1300 410 0 1 {name=l47 lab=vctrl}
C {lab_pin.sym} 1260 440 0 0 {name=l48 lab=preset_b}
C {lab_pin.sym} 1300 470 0 1 {name=l49 lab=mid}
C {lab_pin.sym} 1300 440 0 1 {name=l50 lab=vdd}
T {lvt: leaks less than slvt for its Ron} 1350 420 0 0 0.2 0.2 {}
C {nfet.sym} 0 660 0 0 {name=N7 model=nmos_lvt l=20n nfin=80}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=zero}
C {lab_pin.sym} -20 660 0 0 {name=l52 lab=preset_on}
C {lab_pin.sym} 20 690 0 1 {name=l53 lab=mid}
C {lab_pin.sym} 20 660 0 1 {name=l54 lab=vss}
T {charges C1 directly} 70 640 0 0 0.2 0.2 {}
C {pfet.sym} 320 660 0 0 {name=N8 model=pmos_lvt l=20n nfin=96}
C {lab_pin.sym} 340 630 0 1 {name=l55 lab=zero}
C {lab_pin.sym} 300 660 0 0 {name=l56 lab=preset_b}
C {lab_pin.sym} 340 690 0 1 {name=l57 lab=mid}
C {lab_pin.sym} 340 660 0 1 {name=l58 lab=vdd}
T {charges C1 directly} 390 640 0 0 0.2 0.2 {}
