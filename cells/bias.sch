v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
bias.sch    PTAT plus CTAT pump reference, 20 uA
------------------------------------------------------------------------------} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} 0 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -390 0 0 {name=p2 lab=vss}
C {opin.sym} 1000 1320 0 0 {name=p3 lab=icp}
C {opin.sym} 1000 1520 0 0 {name=p4 lab=ild}
C {opin.sym} 1000 1820 0 0 {name=p5 lab=itrack}
T {PTAT core} 160 -200 0 0 0.3 0.3 {}
C {pfet.sym} 240 -60 2 0 {name=N3[7:0] model=pmos_lvt l=320n nfin=2}
C {lab_pin.sym} 220 -60 0 0 {name=l1 lab=vdd}
T {1:1 core mirror, N4's length in eight pairs of fins} 160 -85 0 1 0.2 0.2 {}
C {nfet.sym} 240 60 0 1 {name=N1[15:0] model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 220 60 0 0 {name=l2 lab=vss}
T {weak inversion at 3.6 uA. Sixteen instances, because its offset adds straight to the 60 mV on R1} 160 35 0 1 0.2 0.2 {}
C {pfet.sym} 600 -60 2 1 {name=N4[15:0] model=pmos_lvt l=320n nfin=1}
C {lab_pin.sym} 620 -60 0 1 {name=l3 lab=vdd}
T {1:1 core mirror and reference of the PTAT outputs. Sixteen 1-fin instances at l=320n keep the density of one 2-fin l=40n device} 660 -85 0 0 0.2 0.2 {}
C {nfet.sym} 600 60 0 0 {name=N2[15:0] model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 620 60 0 1 {name=l4 lab=vss}
T {K = 8 against N1: about 60 mV across R1, sixteen instances} 660 35 0 0 0.2 0.2 {}
N 220 -110 220 -90 {lab=vdd}
C {lab_pin.sym} 220 -110 0 1 {name=l5 lab=vdd}
N 620 -110 620 -90 {lab=vdd}
C {lab_pin.sym} 620 -110 0 1 {name=l6 lab=vdd}
N 220 90 220 110 {lab=vss}
C {lab_pin.sym} 220 110 0 1 {name=l7 lab=vss}
N 220 -30 220 30 {lab=core_n}
C {lab_wire.sym} 220 -15 0 0 {name=l8 lab=core_n}
N 620 -30 620 30 {lab=core_p}
N 260 -60 580 -60 {lab=core_p}
N 620 0 540 0 {lab=core_p}
N 540 0 540 -60 {lab=core_p}
C {lab_wire.sym} 620 -15 0 1 {name=l9 lab=core_p}
N 260 60 580 60 {lab=core_n}
N 220 0 300 0 {lab=core_n}
N 300 0 300 60 {lab=core_n}
N 620 90 620 120 {lab=core_r}
C {lab_wire.sym} 620 105 0 1 {name=l10 lab=core_r}
C {res.sym} 620 150 0 0 {name=R1 value="\{16.9k*rscale\}" m=1}
T {sets the PTAT current} 660 125 0 0 0.2 0.2 {}
N 620 180 620 200 {lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l11 lab=vss}
T {CTAT loop} 160 260 0 0 0.3 0.3 {}
C {pfet.sym} 240 400 2 0 {name=N8[7:0] model=pmos_lvt l=320n nfin=2}
C {lab_pin.sym} 220 400 0 0 {name=l12 lab=vdd}
T {1:1 loop mirror, N7's length in eight pairs of fins} 160 375 0 1 0.2 0.2 {}
C {nfet.sym} 240 520 0 1 {name=N5[7:0] model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 220 520 0 0 {name=l13 lab=vss}
T {weak inversion: its Vgs, and so the R2 current, falls with temperature. Eight instances, because its offset is a share of that Vgs} 160 495 0 1 0.2 0.2 {}
C {pfet.sym} 600 400 2 1 {name=N7[15:0] model=pmos_lvt l=320n nfin=1}
C {lab_pin.sym} 620 400 0 1 {name=l14 lab=vdd}
T {1:1 loop mirror and reference of the CTAT outputs, the largest share of the spread. Sixteen 1-fin instances at l=320n keep the density of one 2-fin l=40n device, so Vsg and the headroom of N6 at ss_cold stay} 660 375 0 0 0.2 0.2 {}
C {nfet.sym} 600 520 0 0 {name=N6 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 620 520 0 1 {name=l15 lab=vss}
T {closes the Vgs/R loop} 660 495 0 0 0.2 0.2 {}
N 220 350 220 370 {lab=vdd}
C {lab_pin.sym} 220 350 0 1 {name=l16 lab=vdd}
N 620 350 620 370 {lab=vdd}
C {lab_pin.sym} 620 350 0 1 {name=l17 lab=vdd}
N 220 550 220 570 {lab=vss}
C {lab_pin.sym} 220 570 0 1 {name=l18 lab=vss}
N 220 430 220 490 {lab=ct_y}
C {lab_wire.sym} 220 445 0 0 {name=l19 lab=ct_y}
N 620 430 620 490 {lab=ct_p}
N 260 400 580 400 {lab=ct_p}
N 620 460 540 460 {lab=ct_p}
N 540 460 540 400 {lab=ct_p}
C {lab_wire.sym} 620 445 0 1 {name=l20 lab=ct_p}
N 220 460 400 460 {lab=ct_y}
N 400 460 400 520 {lab=ct_y}
N 400 520 580 520 {lab=ct_y}
N 620 550 620 580 {lab=ct_x}
C {res.sym} 620 610 0 0 {name=R2 value="\{84k*rscale\}" m=1}
T {2.8 uA at tt, scales with R1 so rscale cancels in Icp x R1} 660 585 0 0 0.2 0.2 {}
N 620 640 620 660 {lab=vss}
C {lab_pin.sym} 620 660 0 1 {name=l21 lab=vss}
N 620 565 720 565 {lab=ct_x}
N 720 565 720 700 {lab=ct_x}
N 720 700 300 700 {lab=ct_x}
N 300 700 300 520 {lab=ct_x}
N 260 520 300 520 {lab=ct_x}
C {lab_wire.sym} 500 700 0 1 {name=l22 lab=ct_x}
T {Start-up, one for each loop} 160 760 0 0 0.3 0.3 {}
C {pfet.sym} 200 900 2 1 {name=N9 model=pmos_lvt l=400n nfin=1}
C {lab_pin.sym} 220 900 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 180 900 0 0 {name=l24 lab=vss}
T {long and weak: start-up pull-up} 240 875 0 0 0.2 0.2 {}
C {nfet.sym} 200 1020 0 0 {name=N10 model=nmos_lvt l=40n nfin=64}
C {lab_pin.sym} 220 1020 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 180 1020 0 0 {name=l26 lab=core_n}
T {4x N1: holds start low. At 2x, with N1 in sixteen fins, start rose to 0.5 V at ff and N11 stayed on} 240 995 0 0 0.2 0.2 {}
N 220 850 220 870 {lab=vdd}
C {lab_pin.sym} 220 850 0 1 {name=l27 lab=vdd}
N 220 1050 220 1070 {lab=vss}
C {lab_pin.sym} 220 1070 0 1 {name=l28 lab=vss}
N 220 930 220 990 {lab=start}
N 220 960 540 960 {lab=start}
C {lab_wire.sym} 400 960 0 1 {name=l29 lab=start}
C {nfet.sym} 560 960 0 0 {name=N11 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 580 960 0 1 {name=l30 lab=vss}
T {kicks the core on, l=60n: at l=200n the ss_cold ramp stopped on the time step} 600 935 0 0 0.2 0.2 {}
N 580 910 580 930 {lab=core_p}
C {lab_pin.sym} 580 910 0 1 {name=l31 lab=core_p}
N 580 990 580 1010 {lab=core_n}
C {lab_pin.sym} 580 1010 0 1 {name=l32 lab=core_n}
C {pfet.sym} 1400 900 2 1 {name=N12 model=pmos_lvt l=400n nfin=1}
C {lab_pin.sym} 1420 900 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l34 lab=vss}
T {long and weak: start-up pull-up} 1440 875 0 0 0.2 0.2 {}
C {nfet.sym} 1400 1020 0 0 {name=N13 model=nmos_lvt l=40n nfin=32}
C {lab_pin.sym} 1420 1020 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1380 1020 0 0 {name=l36 lab=ct_x}
T {holds kick low once R2 carries current} 1440 995 0 0 0.2 0.2 {}
N 1420 850 1420 870 {lab=vdd}
C {lab_pin.sym} 1420 850 0 1 {name=l37 lab=vdd}
N 1420 1050 1420 1070 {lab=vss}
C {lab_pin.sym} 1420 1070 0 1 {name=l38 lab=vss}
N 1420 930 1420 990 {lab=kick}
N 1420 960 1740 960 {lab=kick}
C {lab_wire.sym} 1600 960 0 1 {name=l39 lab=kick}
C {nfet.sym} 1760 960 0 0 {name=N14 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1780 960 0 1 {name=l40 lab=vss}
T {kicks the loop on} 1800 935 0 0 0.2 0.2 {}
N 1780 910 1780 930 {lab=ct_p}
C {lab_pin.sym} 1780 910 0 1 {name=l41 lab=ct_p}
N 1780 990 1780 1010 {lab=ct_y}
C {lab_pin.sym} 1780 1010 0 1 {name=l42 lab=ct_y}
T {Outputs: one third PTAT, two thirds CTAT} 160 1140 0 0 0.3 0.3 {}
C {pfet.sym} 200 1260 2 1 {name=N15[15:0] model=pmos_lvt l=320n nfin=2}
C {lab_pin.sym} 220 1260 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 180 1260 0 0 {name=l44 lab=core_p}
T {2x PTAT: 7.2 uA, sixteen 2-fin instances at N4's length} 240 1235 0 0 0.2 0.2 {}
N 220 1210 220 1230 {lab=vdd}
C {lab_pin.sym} 220 1210 0 1 {name=l45 lab=vdd}
N 220 1290 220 1320 {lab=icp}
C {pfet.sym} 600 1260 2 1 {name=N16[17:0] model=pmos_lvt l=320n nfin=4}
C {lab_pin.sym} 620 1260 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 580 1260 0 0 {name=l47 lab=ct_p}
T {4.5x CTAT: 12.7 uA, eighteen 4-fin instances at N7's length} 640 1235 0 0 0.2 0.2 {}
N 620 1210 620 1230 {lab=vdd}
C {lab_pin.sym} 620 1210 0 1 {name=l48 lab=vdd}
N 620 1290 620 1320 {lab=icp}
N 220 1320 1000 1320 {lab=icp}
C {pfet.sym} 200 1460 2 1 {name=N17[1:0] model=pmos_lvt l=320n nfin=16}
C {lab_pin.sym} 220 1460 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 180 1460 0 0 {name=l50 lab=core_p}
T {lock detector copy, PTAT part, at the units' length} 240 1435 0 0 0.2 0.2 {}
N 220 1410 220 1430 {lab=vdd}
C {lab_pin.sym} 220 1410 0 1 {name=l51 lab=vdd}
N 220 1490 220 1520 {lab=ild}
C {pfet.sym} 600 1460 2 1 {name=N18[2:0] model=pmos_lvt l=320n nfin=24}
C {lab_pin.sym} 620 1460 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 580 1460 0 0 {name=l53 lab=ct_p}
T {lock detector copy, CTAT part, at the units' length} 640 1435 0 0 0.2 0.2 {}
N 620 1410 620 1430 {lab=vdd}
C {lab_pin.sym} 620 1410 0 1 {name=l54 lab=vdd}
N 620 1490 620 1520 {lab=ild}
N 220 1520 1000 1520 {lab=ild}
T {Tracking path leg, 64 nA} 160 1640 0 0 0.3 0.3 {}
T {CTAT share only. With a PTAT share as well, the leg ran 43% above tt at ff 125 C,
and the tracking path's slew, which loads the pump, rises with it.} 160 1670 0 0 0.2 0.2 {}
C {pfet.sym} 400 1760 2 1 {name=N20 model=pmos_lvt l=40n nfin=18}
C {lab_pin.sym} 420 1760 0 1 {name=l55 lab=vdd}
T {18 fins: diode of the 1.05 uA share} 440 1735 0 0 0.2 0.2 {}
N 420 1710 420 1730 {lab=vdd}
C {lab_pin.sym} 420 1710 0 1 {name=l56 lab=vdd}
N 420 1790 420 1840 {lab=tr_d}
N 380 1760 380 1810 {lab=tr_d}
N 380 1810 420 1810 {lab=tr_d}
C {lab_wire.sym} 420 1825 0 1 {name=l57 lab=tr_d}
N 420 1840 620 1840 {lab=tr_d}
N 620 1840 620 1870 {lab=tr_d}
C {nfet.sym} 600 1900 0 0 {name=N19 model=nmos_lvt l=40n nfin=3}
C {lab_pin.sym} 580 1900 0 0 {name=l61 lab=ct_x}
C {lab_pin.sym} 620 1900 0 1 {name=l62 lab=vss}
T {3/8 of N5: 1.05 uA CTAT} 640 1915 0 0 0.2 0.2 {}
N 620 1930 620 1950 {lab=vss}
C {lab_pin.sym} 620 1950 0 1 {name=l63 lab=vss}
C {pfet.sym} 800 1760 2 1 {name=N21 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 780 1760 0 0 {name=l64 lab=tr_d}
C {lab_pin.sym} 820 1760 0 1 {name=l65 lab=vdd}
T {1/18 of N20: 64 nA at tt, 50 at ss, 86 at ff, into the tracking leaf's tail diode} 840 1735 0 0 0.2 0.2 {}
N 820 1710 820 1730 {lab=vdd}
C {lab_pin.sym} 820 1710 0 1 {name=l66 lab=vdd}
N 820 1790 820 1820 {lab=itrack}
N 820 1820 1000 1820 {lab=itrack}
