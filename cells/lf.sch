v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
lf.sch    passive loop filter with preset
------------------------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -390 0 0 {name=p2 lab=vss}
C {iopin.sym} 2700 400 0 0 {name=p3 lab=vctrl}
C {ipin.sym} 0 0 0 0 {name=p4 lab=preset_en}
T {Preset drivers} 160 -200 0 0 0.3 0.3 {}
N 0 0 180 0 {lab=preset_en}
N 180 -60 180 60 {lab=preset_en}
N 220 -30 220 30 {lab=preset_x}
N 220 0 580 0 {lab=preset_x}
N 220 -110 220 -90 {lab=vdd}
N 220 90 220 110 {lab=vss}
C {lab_wire.sym} 400 0 0 1 {name=l1 lab=preset_x}
C {lab_pin.sym} 220 -110 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 110 0 1 {name=l3 lab=vss}
C {pfet.sym} 200 -60 2 1 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 -60 0 1 {name=l4 lab=vdd}
T {small load on the pin} 240 -85 0 0 0.2 0.2 {}
C {nfet.sym} 200 60 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 60 0 1 {name=l5 lab=vss}
T {small load on the pin} 240 35 0 0 0.2 0.2 {}
N 580 -60 580 60 {lab=preset_x}
N 620 -30 620 30 {lab=preset_on}
N 620 0 980 0 {lab=preset_on}
N 620 -110 620 -90 {lab=vdd}
N 620 90 620 110 {lab=vss}
C {lab_wire.sym} 800 0 0 1 {name=l6 lab=preset_on}
C {lab_pin.sym} 620 -110 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 620 110 0 1 {name=l8 lab=vss}
C {pfet.sym} 600 -60 2 1 {name=N9 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 620 -60 0 1 {name=l9 lab=vdd}
T {drives about 600 fins of gate} 640 -85 0 0 0.2 0.2 {}
C {nfet.sym} 600 60 0 0 {name=N10 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 620 60 0 1 {name=l10 lab=vss}
T {drives about 600 fins of gate} 640 35 0 0 0.2 0.2 {}
N 980 -60 980 60 {lab=preset_on}
N 1020 -30 1020 30 {lab=preset_b}
N 1020 0 1300 0 {lab=preset_b}
N 1020 -110 1020 -90 {lab=vdd}
N 1020 90 1020 110 {lab=vss}
C {lab_pin.sym} 1300 0 0 1 {name=l11 lab=preset_b}
C {lab_pin.sym} 1020 -110 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1020 110 0 1 {name=l13 lab=vss}
C {pfet.sym} 1000 -60 2 1 {name=N11 model=pmos_lvt l=20n nfin=24}
C {lab_pin.sym} 1020 -60 0 1 {name=l14 lab=vdd}
T {drives about 700 fins of gate} 1040 -85 0 0 0.2 0.2 {}
C {nfet.sym} 1000 60 0 0 {name=N12 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 1020 60 0 1 {name=l15 lab=vss}
T {drives about 700 fins of gate} 1040 35 0 0 0.2 0.2 {}
T {Loop filter} 160 300 0 0 0.3 0.3 {}
N 300 400 2700 400 {lab=vctrl}
N 300 400 300 450 {lab=vctrl}
C {res.sym} 300 480 0 0 {name=R1 value="\{2.2k*rscale\}" m=1}
T {loop zero} 340 455 0 0 0.2 0.2 {}
N 300 510 300 560 {lab=zero}
C {capa.sym} 300 590 0 0 {name=C1 value="\{100p*cscale\}" m=1}
T {integrating capacitor} 340 565 0 0 0.2 0.2 {}
N 300 620 300 640 {lab=vss}
C {lab_pin.sym} 300 640 0 1 {name=l16 lab=vss}
N 560 400 560 420 {lab=vctrl}
C {capa.sym} 560 450 0 0 {name=C2 value="\{3.5p*cscale\}" m=1}
T {ripple capacitor, C1/C2 = 29} 600 425 0 0 0.2 0.2 {}
N 560 480 560 500 {lab=vss}
C {lab_pin.sym} 560 500 0 1 {name=l17 lab=vss}
N 300 530 1320 530 {lab=zero}
C {lab_wire.sym} 660 530 0 1 {name=l18 lab=zero}
T {Preset switches} 780 300 0 0 0.3 0.3 {}
N 800 530 800 560 {lab=zero}
N 1320 530 1320 560 {lab=zero}
N 800 620 800 650 {lab=stack_z}
N 1320 620 1320 650 {lab=stack_z}
N 800 635 1320 635 {lab=stack_z}
C {lab_wire.sym} 1100 635 0 1 {name=l19 lab=stack_z}
N 800 710 800 760 {lab=mid}
N 1320 710 1320 760 {lab=mid}
C {nfet.sym} 780 590 0 0 {name=N7 model=nmos_rvt l=40n nfin=120}
C {lab_pin.sym} 760 590 0 0 {name=l20 lab=preset_on}
C {lab_pin.sym} 800 590 0 1 {name=l21 lab=vss}
T {charges C1 directly} 840 565 0 0 0.2 0.2 {}
C {nfet.sym} 780 680 0 0 {name=N15 model=nmos_rvt l=40n nfin=120}
C {lab_pin.sym} 760 680 0 0 {name=l22 lab=preset_on}
C {lab_pin.sym} 800 680 0 1 {name=l23 lab=vss}
T {lower half of the stack} 840 655 0 0 0.2 0.2 {}
C {pfet.sym} 1300 590 0 0 {name=N8 model=pmos_rvt l=40n nfin=144}
C {lab_pin.sym} 1280 590 0 0 {name=l24 lab=preset_b}
C {lab_pin.sym} 1320 590 0 1 {name=l25 lab=vdd}
T {charges C1 directly} 1360 565 0 0 0.2 0.2 {}
C {pfet.sym} 1300 680 0 0 {name=N16 model=pmos_rvt l=40n nfin=144}
C {lab_pin.sym} 1280 680 0 0 {name=l26 lab=preset_b}
C {lab_pin.sym} 1320 680 0 1 {name=l27 lab=vdd}
T {lower half of the stack} 1360 655 0 0 0.2 0.2 {}
N 2060 400 2060 560 {lab=vctrl}
N 2580 400 2580 560 {lab=vctrl}
N 2060 620 2060 650 {lab=stack_v}
N 2580 620 2580 650 {lab=stack_v}
N 2060 635 2580 635 {lab=stack_v}
C {lab_wire.sym} 2360 635 0 1 {name=l28 lab=stack_v}
N 2060 710 2060 760 {lab=mid}
N 2580 710 2580 760 {lab=mid}
C {nfet.sym} 2040 590 0 0 {name=N5 model=nmos_rvt l=40n nfin=120}
C {lab_pin.sym} 2020 590 0 0 {name=l29 lab=preset_on}
C {lab_pin.sym} 2060 590 0 1 {name=l30 lab=vss}
T {rvt, l=40n and stacked: the single lvt switch leaked 190 nA at ss} 2100 565 0 0 0.2 0.2 {}
C {nfet.sym} 2040 680 0 0 {name=N13 model=nmos_rvt l=40n nfin=120}
C {lab_pin.sym} 2020 680 0 0 {name=l31 lab=preset_on}
C {lab_pin.sym} 2060 680 0 1 {name=l32 lab=vss}
T {lower half of the stack} 2100 655 0 0 0.2 0.2 {}
C {pfet.sym} 2560 590 0 0 {name=N6 model=pmos_rvt l=40n nfin=144}
C {lab_pin.sym} 2540 590 0 0 {name=l33 lab=preset_b}
C {lab_pin.sym} 2580 590 0 1 {name=l34 lab=vdd}
T {PMOS half: mid-rail needs both types} 2620 565 0 0 0.2 0.2 {}
C {pfet.sym} 2560 680 0 0 {name=N14 model=pmos_rvt l=40n nfin=144}
C {lab_pin.sym} 2540 680 0 0 {name=l35 lab=preset_b}
C {lab_pin.sym} 2580 680 0 1 {name=l36 lab=vdd}
T {lower half of the stack} 2620 655 0 0 0.2 0.2 {}
N 800 760 2580 760 {lab=mid}
C {lab_wire.sym} 1200 760 0 1 {name=l37 lab=mid}
T {Divider} 1560 300 0 0 0.3 0.3 {}
N 1620 510 1620 530 {lab=vdd}
C {lab_pin.sym} 1620 510 0 1 {name=l38 lab=vdd}
C {pfet.sym} 1600 560 2 1 {name=N3 model=pmos_lvt l=20n nfin=128}
C {lab_pin.sym} 1580 560 0 0 {name=l39 lab=preset_b}
C {lab_pin.sym} 1620 560 0 1 {name=l40 lab=vdd}
T {under 20 Ohm: keeps the divider centred} 1660 535 0 0 0.2 0.2 {}
N 1620 590 1620 620 {lab=top}
C {lab_wire.sym} 1620 605 0 1 {name=l41 lab=top}
C {res.sym} 1620 650 0 0 {name=R2 value="\{240*rscale\}" m=1}
T {upper half of the divider} 1660 625 0 0 0.2 0.2 {}
N 1620 680 1620 760 {lab=mid}
N 1620 760 1620 790 {lab=mid}
C {res.sym} 1620 820 0 0 {name=R3 value="\{240*rscale\}" m=1}
T {lower half of the divider} 1660 795 0 0 0.2 0.2 {}
N 1620 850 1620 880 {lab=bottom}
C {lab_wire.sym} 1620 865 0 1 {name=l42 lab=bottom}
C {nfet.sym} 1600 910 0 0 {name=N4 model=nmos_lvt l=20n nfin=96}
C {lab_pin.sym} 1580 910 0 0 {name=l43 lab=preset_on}
C {lab_pin.sym} 1620 910 0 1 {name=l44 lab=vss}
T {under 20 Ohm: keeps the divider centred} 1660 885 0 0 0.2 0.2 {}
N 1620 940 1620 960 {lab=vss}
C {lab_pin.sym} 1620 960 0 1 {name=l45 lab=vss}
