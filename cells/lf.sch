v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
lf.sch    passive loop filter with preset
------------------------------------------------------------------------------} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=preset_en}
C {res.sym} 0 0 0 0 {name=R1 value="\{2.2k*rscale\}" m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vctrl}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=zero}
T {loop zero} 180 -10 0 0 0.2 0.2 {}
C {capa.sym} 800 0 0 0 {name=C1 value="\{100p*cscale\}" m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l3 lab=zero}
C {lab_pin.sym} 800 30 0 1 {name=l4 lab=vss}
T {integrating capacitor} 980 -10 0 0 0.2 0.2 {}
C {capa.sym} 1600 0 0 0 {name=C2 value="\{3.5p*cscale\}" m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l5 lab=vctrl}
C {lab_pin.sym} 1600 30 0 1 {name=l6 lab=vss}
T {ripple capacitor, C1/C2 = 29} 1780 -10 0 0 0.2 0.2 {}
T {Preset drivers} -400 80 0 0 0.3 0.3 {}
C {pfet.sym} 2400 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2420 -30 0 1 {name=l7 lab=preset_x}
C {lab_pin.sym} 2380 0 0 0 {name=l8 lab=preset_en}
C {lab_pin.sym} 2420 30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l10 lab=vdd}
T {small load on the pin} 2580 -10 0 0 0.2 0.2 {}
C {nfet.sym} 0 160 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 130 0 1 {name=l11 lab=preset_x}
C {lab_pin.sym} -20 160 0 0 {name=l12 lab=preset_en}
C {lab_pin.sym} 20 190 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l14 lab=vss}
T {small load on the pin} 180 150 0 0 0.2 0.2 {}
C {pfet.sym} 800 160 0 0 {name=N9 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 820 130 0 1 {name=l15 lab=preset_on}
C {lab_pin.sym} 780 160 0 0 {name=l16 lab=preset_x}
C {lab_pin.sym} 820 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 820 160 0 1 {name=l18 lab=vdd}
T {drives about 600 fins of gate} 980 150 0 0 0.2 0.2 {}
C {nfet.sym} 1600 160 0 0 {name=N10 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1620 130 0 1 {name=l19 lab=preset_on}
C {lab_pin.sym} 1580 160 0 0 {name=l20 lab=preset_x}
C {lab_pin.sym} 1620 190 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1620 160 0 1 {name=l22 lab=vss}
T {drives about 600 fins of gate} 1780 150 0 0 0.2 0.2 {}
C {pfet.sym} 2400 160 0 0 {name=N11 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 2420 130 0 1 {name=l23 lab=preset_b}
C {lab_pin.sym} 2380 160 0 0 {name=l24 lab=preset_on}
C {lab_pin.sym} 2420 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2420 160 0 1 {name=l26 lab=vdd}
T {drives about 700 fins of gate} 2580 150 0 0 0.2 0.2 {}
C {nfet.sym} 0 320 0 0 {name=N12 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=preset_b}
C {lab_pin.sym} -20 320 0 0 {name=l28 lab=preset_on}
C {lab_pin.sym} 20 350 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l30 lab=vss}
T {drives about 700 fins of gate} 180 310 0 0 0.2 0.2 {}
T {Divider} -400 400 0 0 0.3 0.3 {}
C {pfet.sym} 800 320 0 0 {name=N3 model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 820 290 0 1 {name=l31 lab=top}
C {lab_pin.sym} 780 320 0 0 {name=l32 lab=preset_b}
C {lab_pin.sym} 820 350 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 320 0 1 {name=l34 lab=vdd}
T {under 20 Ohm: keeps the divider centred} 980 310 0 0 0.2 0.2 {}
C {res.sym} 1600 320 0 0 {name=R2 value="\{240*rscale\}" m=1}
C {lab_pin.sym} 1600 290 0 1 {name=l35 lab=top}
C {lab_pin.sym} 1600 350 0 1 {name=l36 lab=mid}
T {upper half of the divider} 1780 310 0 0 0.2 0.2 {}
C {res.sym} 2400 320 0 0 {name=R3 value="\{240*rscale\}" m=1}
C {lab_pin.sym} 2400 290 0 1 {name=l37 lab=mid}
C {lab_pin.sym} 2400 350 0 1 {name=l38 lab=bottom}
T {lower half of the divider} 2580 310 0 0 0.2 0.2 {}
C {nfet.sym} 0 480 0 0 {name=N4 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 20 450 0 1 {name=l39 lab=bottom}
C {lab_pin.sym} -20 480 0 0 {name=l40 lab=preset_on}
C {lab_pin.sym} 20 510 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l42 lab=vss}
T {under 20 Ohm: keeps the divider centred} 180 470 0 0 0.2 0.2 {}
T {Preset switches} -400 560 0 0 0.3 0.3 {}
C {nfet.sym} 800 480 0 0 {name=N5 model=nmos_rvt l=40n nfin=120}
C {lab_pin.sym} 820 450 0 1 {name=l43 lab=vctrl}
C {lab_pin.sym} 780 480 0 0 {name=l44 lab=preset_on}
C {lab_pin.sym} 820 510 0 1 {name=l45 lab=stack_v}
C {lab_pin.sym} 820 480 0 1 {name=l46 lab=vss}
T {rvt, l=40n and stacked: the single lvt switch leaked 190 nA at ss} 980 470 0 0 0.2 0.2 {}
C {nfet.sym} 1600 480 0 0 {name=N13 model=nmos_rvt l=40n nfin=120}
C {lab_pin.sym} 1620 450 0 1 {name=l59 lab=stack_v}
C {lab_pin.sym} 1580 480 0 0 {name=l60 lab=preset_on}
C {lab_pin.sym} 1620 510 0 1 {name=l61 lab=mid}
C {lab_pin.sym} 1620 480 0 1 {name=l62 lab=vss}
T {lower half of the stack} 1780 470 0 0 0.2 0.2 {}
C {pfet.sym} 2400 480 0 0 {name=N6 model=pmos_rvt l=40n nfin=144}
C {lab_pin.sym} 2420 450 0 1 {name=l47 lab=vctrl}
C {lab_pin.sym} 2380 480 0 0 {name=l48 lab=preset_b}
C {lab_pin.sym} 2420 510 0 1 {name=l49 lab=stack_v}
C {lab_pin.sym} 2420 480 0 1 {name=l50 lab=vdd}
T {PMOS half: mid-rail needs both types} 2580 470 0 0 0.2 0.2 {}
C {pfet.sym} 0 640 0 0 {name=N14 model=pmos_rvt l=40n nfin=144}
C {lab_pin.sym} 20 610 0 1 {name=l63 lab=stack_v}
C {lab_pin.sym} -20 640 0 0 {name=l64 lab=preset_b}
C {lab_pin.sym} 20 670 0 1 {name=l65 lab=mid}
C {lab_pin.sym} 20 640 0 1 {name=l66 lab=vdd}
T {lower half of the stack} 180 630 0 0 0.2 0.2 {}
C {nfet.sym} 800 640 0 0 {name=N7 model=nmos_rvt l=40n nfin=120}
C {lab_pin.sym} 820 610 0 1 {name=l51 lab=zero}
C {lab_pin.sym} 780 640 0 0 {name=l52 lab=preset_on}
C {lab_pin.sym} 820 670 0 1 {name=l53 lab=stack_z}
C {lab_pin.sym} 820 640 0 1 {name=l54 lab=vss}
T {charges C1 directly} 980 630 0 0 0.2 0.2 {}
C {nfet.sym} 1600 640 0 0 {name=N15 model=nmos_rvt l=40n nfin=120}
C {lab_pin.sym} 1620 610 0 1 {name=l67 lab=stack_z}
C {lab_pin.sym} 1580 640 0 0 {name=l68 lab=preset_on}
C {lab_pin.sym} 1620 670 0 1 {name=l69 lab=mid}
C {lab_pin.sym} 1620 640 0 1 {name=l70 lab=vss}
T {lower half of the stack} 1780 630 0 0 0.2 0.2 {}
C {pfet.sym} 2400 640 0 0 {name=N8 model=pmos_rvt l=40n nfin=144}
C {lab_pin.sym} 2420 610 0 1 {name=l55 lab=zero}
C {lab_pin.sym} 2380 640 0 0 {name=l56 lab=preset_b}
C {lab_pin.sym} 2420 670 0 1 {name=l57 lab=stack_z}
C {lab_pin.sym} 2420 640 0 1 {name=l58 lab=vdd}
T {charges C1 directly} 2580 630 0 0 0.2 0.2 {}
C {pfet.sym} 0 800 0 0 {name=N16 model=pmos_rvt l=40n nfin=144}
C {lab_pin.sym} 20 770 0 1 {name=l71 lab=stack_z}
C {lab_pin.sym} -20 800 0 0 {name=l72 lab=preset_b}
C {lab_pin.sym} 20 830 0 1 {name=l73 lab=mid}
C {lab_pin.sym} 20 800 0 1 {name=l74 lab=vdd}
T {lower half of the stack} 180 790 0 0 0.2 0.2 {}
