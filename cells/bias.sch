v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bias.sch    PTAT plus CTAT pump reference, 20 uA
------------------------------------------------------------------------------} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 -120 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -60 0 0 {name=p3 lab=icp}
C {opin.sym} -400 -30 0 0 {name=p4 lab=ild}
T {PTAT core} -400 -200 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=core_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=core_n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {weak inversion at 3.6 uA} 180 -10 0 0 0.2 0.2 {}
C {nfet.sym} 800 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=core_p}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=core_n}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=core_r}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vss}
T {K = 8: about 60 mV across R1} 980 -10 0 0 0.2 0.2 {}
C {res.sym} 1600 0 0 0 {name=R1 value="\{16.9k*rscale\}" m=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l9 lab=core_r}
C {lab_pin.sym} 1600 30 0 1 {name=l10 lab=vss}
T {sets the PTAT current} 1780 -10 0 0 0.2 0.2 {}
C {pfet.sym} 2400 0 0 0 {name=N3 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 2420 -30 0 1 {name=l11 lab=core_n}
C {lab_pin.sym} 2380 0 0 0 {name=l12 lab=core_p}
C {lab_pin.sym} 2420 30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l14 lab=vdd}
T {1:1 core mirror} 2580 -10 0 0 0.2 0.2 {}
C {pfet.sym} 0 160 0 0 {name=N4 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=core_p}
C {lab_pin.sym} -20 160 0 0 {name=l16 lab=core_p}
C {lab_pin.sym} 20 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 160 0 1 {name=l18 lab=vdd}
T {1:1 core mirror} 180 150 0 0 0.2 0.2 {}
T {CTAT loop} -400 240 0 0 0.3 0.3 {}
C {nfet.sym} 800 320 0 0 {name=N5 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 820 290 0 1 {name=l19 lab=ct_y}
C {lab_pin.sym} 780 320 0 0 {name=l20 lab=ct_x}
C {lab_pin.sym} 820 350 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 820 320 0 1 {name=l22 lab=vss}
T {weak inversion: its Vgs, and so the R2 current, falls with temperature} 980 310 0 0 0.2 0.2 {}
C {nfet.sym} 1600 320 0 0 {name=N6 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1620 290 0 1 {name=l23 lab=ct_p}
C {lab_pin.sym} 1580 320 0 0 {name=l24 lab=ct_y}
C {lab_pin.sym} 1620 350 0 1 {name=l25 lab=ct_x}
C {lab_pin.sym} 1620 320 0 1 {name=l26 lab=vss}
T {closes the Vgs/R loop} 1780 310 0 0 0.2 0.2 {}
C {res.sym} 2400 320 0 0 {name=R2 value="\{84k*rscale\}" m=1}
C {lab_pin.sym} 2400 290 0 1 {name=l27 lab=ct_x}
C {lab_pin.sym} 2400 350 0 1 {name=l28 lab=vss}
T {2.8 uA at tt, scales with R1 so rscale cancels in Icp x R1} 2580 310 0 0 0.2 0.2 {}
C {pfet.sym} 0 480 0 0 {name=N7 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 20 450 0 1 {name=l29 lab=ct_p}
C {lab_pin.sym} -20 480 0 0 {name=l30 lab=ct_p}
C {lab_pin.sym} 20 510 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 20 480 0 1 {name=l32 lab=vdd}
T {1:1 loop mirror, short L for headroom at ss_cold} 180 470 0 0 0.2 0.2 {}
C {pfet.sym} 800 480 0 0 {name=N8 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 820 450 0 1 {name=l33 lab=ct_y}
C {lab_pin.sym} 780 480 0 0 {name=l34 lab=ct_p}
C {lab_pin.sym} 820 510 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 820 480 0 1 {name=l36 lab=vdd}
T {1:1 loop mirror} 980 470 0 0 0.2 0.2 {}
T {Start-up, one for each loop} -400 560 0 0 0.3 0.3 {}
C {pfet.sym} 0 640 0 0 {name=N9 model=pmos_lvt l=400n nfin=1}
C {lab_pin.sym} 20 610 0 1 {name=l37 lab=start}
C {lab_pin.sym} -20 640 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 20 670 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 640 0 1 {name=l40 lab=vdd}
T {long and weak: start-up pull-up} 180 630 0 0 0.2 0.2 {}
C {nfet.sym} 800 640 0 0 {name=N10 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 820 610 0 1 {name=l41 lab=start}
C {lab_pin.sym} 780 640 0 0 {name=l42 lab=core_n}
C {lab_pin.sym} 820 670 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 640 0 1 {name=l44 lab=vss}
T {4x core: holds start low} 980 630 0 0 0.2 0.2 {}
C {nfet.sym} 1600 640 0 0 {name=N11 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1620 610 0 1 {name=l45 lab=core_p}
C {lab_pin.sym} 1580 640 0 0 {name=l46 lab=start}
C {lab_pin.sym} 1620 670 0 1 {name=l47 lab=core_n}
C {lab_pin.sym} 1620 640 0 1 {name=l48 lab=vss}
T {kicks the core on, l=60n: at l=200n the ss_cold ramp stopped on the time step} 1780 630 0 0 0.2 0.2 {}
C {pfet.sym} 2400 640 0 0 {name=N12 model=pmos_lvt l=400n nfin=1}
C {lab_pin.sym} 2420 610 0 1 {name=l49 lab=kick}
C {lab_pin.sym} 2380 640 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 2420 670 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2420 640 0 1 {name=l52 lab=vdd}
T {long and weak: start-up pull-up} 2580 630 0 0 0.2 0.2 {}
C {nfet.sym} 0 800 0 0 {name=N13 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 20 770 0 1 {name=l53 lab=kick}
C {lab_pin.sym} -20 800 0 0 {name=l54 lab=ct_x}
C {lab_pin.sym} 20 830 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l56 lab=vss}
T {holds kick low once R2 carries current} 180 790 0 0 0.2 0.2 {}
C {nfet.sym} 800 800 0 0 {name=N14 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 820 770 0 1 {name=l57 lab=ct_p}
C {lab_pin.sym} 780 800 0 0 {name=l58 lab=kick}
C {lab_pin.sym} 820 830 0 1 {name=l59 lab=ct_y}
C {lab_pin.sym} 820 800 0 1 {name=l60 lab=vss}
T {kicks the loop on} 980 790 0 0 0.2 0.2 {}
T {Outputs: one third PTAT, two thirds CTAT} -400 880 0 0 0.3 0.3 {}
C {pfet.sym} 0 960 0 0 {name=N15 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 20 930 0 1 {name=l61 lab=icp}
C {lab_pin.sym} -20 960 0 0 {name=l62 lab=core_p}
C {lab_pin.sym} 20 990 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 20 960 0 1 {name=l64 lab=vdd}
T {2x PTAT: 7.2 uA} 180 950 0 0 0.2 0.2 {}
C {pfet.sym} 800 960 0 0 {name=N16 model=pmos_lvt l=40n nfin=9}
C {lab_pin.sym} 820 930 0 1 {name=l65 lab=icp}
C {lab_pin.sym} 780 960 0 0 {name=l66 lab=ct_p}
C {lab_pin.sym} 820 990 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 820 960 0 1 {name=l68 lab=vdd}
T {4.5x CTAT: 12.7 uA} 980 950 0 0 0.2 0.2 {}
C {pfet.sym} 1600 960 0 0 {name=N17 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1620 930 0 1 {name=l69 lab=ild}
C {lab_pin.sym} 1580 960 0 0 {name=l70 lab=core_p}
C {lab_pin.sym} 1620 990 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1620 960 0 1 {name=l72 lab=vdd}
T {lock detector copy, PTAT part} 1780 950 0 0 0.2 0.2 {}
C {pfet.sym} 2400 960 0 0 {name=N18 model=pmos_lvt l=40n nfin=9}
C {lab_pin.sym} 2420 930 0 1 {name=l73 lab=ild}
C {lab_pin.sym} 2380 960 0 0 {name=l74 lab=ct_p}
C {lab_pin.sym} 2420 990 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2420 960 0 1 {name=l76 lab=vdd}
T {lock detector copy, CTAT part} 2580 950 0 0 0.2 0.2 {}
